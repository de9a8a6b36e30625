BOBLET start-up from the enable edge
.param vdd=3.3 range=1 rload=1e9 cload=100p trim3=0 trim2=0 trim1=0 trim0=0
.include pins.inc
.include ../ip/boblet_ldo.spice

* enable at 1 us
Ven ens 0 PWL(0 0 1u 0 1.01u {vdd})
Ren ens en 1k
Vrg rgs 0 {range*vdd}
Rrg rgs range 1k

Xdut vin 0 vout vsns vref ibias en range trim3 trim2 trim1 trim0 boblet_ldo
Vsns vout vsns 0
Cl vsns 0 {cload}
Rl vsns 0 {rload}

.control
set num_threads=1
tran 10n 50u 0 100n
meas tran vfin avg v(vsns) from=45u to=50u
meas tran vpk max v(vsns) from=1u to=50u
meas tran vlow min v(vsns) from=45u to=50u
meas tran vhigh max v(vsns) from=45u to=50u
let band = abs(v(vsns) - vfin) - 0.01*vfin
meas tran tin when band=0 cross=last
let settle = (tin - 1.01u)*1e6
let over = (vpk - vfin)*1000
echo settle_us = $&settle
echo overshoot_mv = $&over
echo vout_final_v = $&vfin

* the level those figures rest on: the farthest from 1.200 V that Vout
* strays in the window where the final level is read
let settled = abs(vlow/1.2 - 1)*100
let stray = abs(vhigh/1.2 - 1)*100
if stray > settled
  let settled = stray
end
echo vout_settled_pct = $&settled
.endc
.end
