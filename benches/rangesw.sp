BOBLET range switch at 1 mA: full -> low -> full
.param vdd=3.3 iload=1m cload=100p trim3=0 trim2=0 trim1=0 trim0=0
.include pins.inc
.include ../ip/boblet_ldo.spice

* enable at 1 us in the full range; low at 40 us, full again at 60 us
Ven ens 0 PWL(0 0 1u 0 1.01u {vdd})
Ren ens en 1k
Vrg rgs 0 PWL(0 {vdd} 40u {vdd} 40.01u 0 60u 0 60.01u {vdd})
Rrg rgs range 1k

Xdut vin 0 vout vsns vref ibias en range trim3 trim2 trim1 trim0 boblet_ldo
Vsns vout vsns 0
Cl vsns 0 {cload}
* the load rises once the regulator is up
Il vsns 0 PWL(0 0 20u 0 21u {iload})

.control
set num_threads=1
save v(vsns)
tran 5n 80u 0 50n
meas tran vbefore avg v(vsns) from=35u to=40u
meas tran vmin min v(vsns) from=35u to=40u
meas tran vmax max v(vsns) from=35u to=40u
let dev = abs(v(vsns) - vbefore)
meas tran worst max dev from=40u to=80u
let disturb = worst*1000

* the disturbance is measured from a level that must have settled near 1.200 V
let settled = abs(vmin/1.2 - 1)*100
let stray = abs(vmax/1.2 - 1)*100
if stray > settled
  let settled = stray
end
echo disturb_mv = $&disturb
echo vout_before_v = $&vbefore
echo vout_settled_pct = $&settled
.endc
.end
