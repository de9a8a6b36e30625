BOBLET load step: ilo -> ihi -> ilo with 1 us edges, 100 pF
.param vdd=3.3 range=1 ilo=100u ihi=20m cload=100p trim3=0 trim2=0 trim1=0 trim0=0
.include pins.inc
.include ../ip/boblet_ldo.spice

* enable at 1 us, range held; the load rises to ilo once the regulator is up
* (a current drawn from an unregulated output pulls it far below ground),
* steps to ihi at 35 us and back to ilo at 45 us, and is watched until 60 us
Ven ens 0 PWL(0 0 1u 0 1.01u {vdd})
Ren ens en 1k
Vrg rgs 0 {range*vdd}
Rrg rgs range 1k

Xdut vin 0 vout vsns vref ibias en range trim3 trim2 trim1 trim0 boblet_ldo
Vsns vout vsns 0
Cl vsns 0 {cload}
Il vsns 0 PWL(0 0 20u 0 21u {ilo} 35u {ilo} 36u {ihi} 45u {ihi} 46u {ilo})

.control
set num_threads=1
save v(vsns)
tran 2n 60u 0 20n
meas tran vlo avg v(vsns) from=31u to=35u
meas tran minlo min v(vsns) from=31u to=35u
meas tran maxlo max v(vsns) from=31u to=35u
meas tran minup min v(vsns) from=35u to=45u
meas tran maxup max v(vsns) from=35u to=45u
meas tran vhi avg v(vsns) from=42u to=45u
meas tran minhi min v(vsns) from=42u to=45u
meas tran maxhi max v(vsns) from=42u to=45u
meas tran mindown min v(vsns) from=45u to=55u
meas tran maxdown max v(vsns) from=45u to=55u
meas tran minafter min v(vsns) from=55u to=60u
meas tran maxafter max v(vsns) from=55u to=60u

* each edge against the level settled before it: a dip below it is undershoot,
* a rise above it overshoot, on the load edge and on its release alike
let under_up = (vlo - minup)*1000
let under_down = (vhi - mindown)*1000
let over_up = (maxup - vlo)*1000
let over_down = (maxdown - vhi)*1000
let under = under_up
if under_down > under
  let under = under_down
end
let over = over_down
if over_up > over
  let over = over_up
end

* the settled levels those figures rest on: the farthest from 1.200 V that
* Vout strays in the windows before each edge
let settled = abs(minlo/1.2 - 1)*100
foreach level $&maxlo $&minhi $&maxhi
  let stray = abs($level/1.2 - 1)*100
  if stray > settled
    let settled = stray
  end
end
* after the release: the highest Vout, and whether it has settled 9 us later
* (with 10 pF and no load a release can start a relaxation cycle)
let peak = maxup
if maxdown > peak
  let peak = maxdown
end
let after = abs(minafter/1.2 - 1)*100
if abs(maxafter/1.2 - 1)*100 > after
  let after = abs(maxafter/1.2 - 1)*100
end
echo undershoot_mv = $&under
echo overshoot_mv = $&over
echo undershoot_load_mv = $&under_up
echo overshoot_release_mv = $&over_down
echo vout_lo_v = $&vlo
echo vout_hi_v = $&vhi
echo vout_settled_pct = $&settled
echo vout_peak_v = $&peak
echo vout_after_release_pct = $&after
.endc
.end
