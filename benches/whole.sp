BOBLET whole circuit: enable, then load 0 -> 1 -> 20 -> 0.1 mA
.param vdd=3.3 range=1 cload=100p trim3=0 trim2=0 trim1=0 trim0=0
.include pins.inc
.include ../ip/boblet_ldo.spice

* enable at 1 us, full range
Ven ens 0 PWL(0 0 1u 0 1.01u {vdd})
Ren ens en 1k
Vrg rgs 0 {range*vdd}
Rrg rgs range 1k

Xdut vin 0 vout vsns vref ibias en range trim3 trim2 trim1 trim0 boblet_ldo
Vsns vout vsns 0
Cl vsns 0 {cload}
Il vsns 0 PWL(0 0 30u 0 31u 1m 50u 1m 51u 20m 70u 20m 71u 0.1m)

.control
set num_threads=1
tran 10n 90u 0 200n
meas tran v1 avg v(vsns) from=27u to=30u
meas tran v2 avg v(vsns) from=47u to=50u
meas tran v3 avg v(vsns) from=67u to=70u
meas tran v4 avg v(vsns) from=87u to=90u
let e1 = abs(v1/1.2-1)*100
let e2 = abs(v2/1.2-1)*100
let e3 = abs(v3/1.2-1)*100
let e4 = abs(v4/1.2-1)*100
let worst = e1
if e2 > worst
  let worst = e2
end
if e3 > worst
  let worst = e3
end
if e4 > worst
  let worst = e4
end
echo vout_0ma_v = $&v1
echo vout_1ma_v = $&v2
echo vout_20ma_v = $&v3
echo vout_100ua_v = $&v4
echo vout_error_pct = $&worst
.endc
.end
