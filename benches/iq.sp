BOBLET ground current at zero load, from a transient
.param vdd=3.3 range=1 cload=100p trim3=0 trim2=0 trim1=0 trim0=0
.include pins.inc
.include ../ip/boblet_ldo.spice

* enable at 1 us; no load but the capacitor
Ven ens 0 PWL(0 0 1u 0 1.01u {vdd})
Ren ens en 1k
Vrg rgs 0 {range*vdd}
Rrg rgs range 1k

Xdut vin 0 vout vsns vref ibias en range trim3 trim2 trim1 trim0 boblet_ldo
Vsns vout vsns 0
Cl vsns 0 {cload}

.control
set num_threads=1
save v(vsns) i(vin)
tran 10n 40u 0 100n
meas tran isup avg i(vin) from=35u to=40u
meas tran vo avg v(vsns) from=35u to=40u
meas tran vmin min v(vsns) from=35u to=40u
meas tran vmax max v(vsns) from=35u to=40u
let ignd = -isup*1e6

* the current is that of a regulating circuit only if Vout stays near 1.200 V
* through the window
let settled = abs(vmin/1.2 - 1)*100
let stray = abs(vmax/1.2 - 1)*100
if stray > settled
  let settled = stray
end
echo ignd_ua = $&ignd
echo vout_v = $&vo
echo vout_settled_pct = $&settled
.endc
.end
