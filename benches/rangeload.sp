BOBLET full load drawn the ready time after the range pin rises
.param vdd=3.3 iload=1m ihi=20m cload=100p tready=3u trim3=0 trim2=0 trim1=0 trim0=0
.include pins.inc
.include ../ip/boblet_ldo.spice

* enable at 1 us in the low range; full range at 40 us
Ven ens 0 PWL(0 0 1u 0 1.01u {vdd})
Ren ens en 1k
Vrg rgs 0 PWL(0 0 40u 0 40.01u {vdd})
Rrg rgs range 1k

* the load rises to iload once the regulator is up, then from iload to ihi
* over 1 us, tready after the range edge
Xdut vin 0 vout vsns vref ibias en range trim3 trim2 trim1 trim0 boblet_ldo
Vsns vout vsns 0
Cl vsns 0 {cload}
Il vsns 0 PWL(0 0 20u 0 21u {iload} {40u+tready} {iload} {41u+tready} {ihi})

.control
set num_threads=1
tran 2n 55u 0 20n
meas tran vbefore avg v(vsns) from=35u to=40u
meas tran vmin min v(vsns) from=40u to=55u
let under = (vbefore - vmin)*1000
echo undershoot_mv = $&under
echo vout_before_v = $&vbefore
.endc
.end
