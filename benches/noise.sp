BOBLET output noise, 10 Hz to 100 kHz, from .noise
* runs through benches/settled.tcl, which starts it from the settled state
.param vdd=3.3 range=1 iload=10m cload=100p trim3=0 trim2=0 trim1=0 trim0=0
.include pins.inc
.include ../ip/boblet_ldo.spice

* enabled, range held
Ven ens 0 {vdd}
Ren ens en 1k
Vrg rgs 0 {range*vdd}
Rrg rgs range 1k

Xdut vin 0 vout vsns vref ibias en range trim3 trim2 trim1 trim0 boblet_ldo
Vsns vout vsns 0
Cl vsns 0 {cload}
Il vsns 0 {iload}

* the noise input source; the output noise does not depend on it
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

.control
set num_threads=1
noise v(vsns) Vnin dec 20 10 100k
setplot noise2
let vn = onoise_total*1e6
echo vn_uvrms = $&vn
.endc
.end
