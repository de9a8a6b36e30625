BOBLET supply rejection
* runs through benches/settled.tcl, which starts it from the settled state
.param vdd=3.3 range=1 iload=10m cload=100p trim3=0 trim2=0 trim1=0 trim0=0
.include pins.inc
.include ../ip/boblet_ldo.spice

* ripple on vin; enabled, range held
Vripple vin vins dc 0 ac 1
Ven ens 0 {vdd}
Ren ens en 1k
Vrg rgs 0 {range*vdd}
Rrg rgs range 1k

Xdut vins 0 vout vsns vref ibias en range trim3 trim2 trim1 trim0 boblet_ldo
Vsns vout vsns 0
Cl vsns 0 {cload}
Il vsns 0 {iload}

.control
set num_threads=1
ac dec 10 10 100meg
let rej = -db(v(vsns))
meas ac psrr_1k find rej at=1k
meas ac psrr_100k find rej at=100k
echo psrr_db = $&psrr_1k
echo psrr_100k_db = $&psrr_100k
.endc
.end
