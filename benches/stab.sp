BOBLET stability: Tian probe between the pass drains and vout
* runs through benches/settled.tcl, which starts it from the settled state
.param vdd=3.3 range=1 iload=1m cload=100p trim3=0 trim2=0 trim1=0 trim0=0
.include pins.inc
.include ../ip/boblet_ldo.spice

* enabled, range held
Ven ens 0 {vdd}
Ren ens en 1k
Vrg rgs 0 {range*vdd}
Rrg rgs range 1k

* copy a: voltage injected in series, ahead of Cf, divider and load
Xa vin 0 pda vsa vref ibias en range trim3 trim2 trim1 trim0 boblet_ldo
Via pda vsa dc 0 ac 1
Iia 0 pda dc 0 ac 0
Cla vsa 0 {cload}
Ila vsa 0 {iload}

* copy b: current injected at the same node, with its own bias reference
Bibiasb vin ibiasb I = 1u*min(1, max(0, (V(vin) - V(ibiasb))/0.2))
Ribiasb vin ibiasb 100meg
Xb vin 0 pdb vsb vref ibiasb en range trim3 trim2 trim1 trim0 boblet_ldo
Vib pdb vsb dc 0 ac 0
Iib 0 pdb dc 0 ac 1
Clb vsb 0 {cload}
Ilb vsb 0 {iload}

.control
set num_threads=1
ac dec 40 1 10g
let tl = -1/(1-1/(2*(i(via)*v(pdb) - v(pda)*i(vib)) + v(pda) + i(vib)))
let tm = db(tl)
let tp = 180/pi*cph(tl)
meas ac ugf when tm=0 fall=1
meas ac phu find tp at=ugf
meas ac a0 find tm at=1
let wrap = 360*floor((phu + 360)/360)
let pm = 180 + phu - wrap
let tpn = tp - wrap
let gmargin = 0
let f180 = 0
meas ac f180 when tpn=-180 cross=1 from=ugf
if f180 > ugf
  meas ac m180 find tm at=f180
  let gmargin = -m180
end
echo pm_deg = $&pm
echo ugf_hz = $&ugf
if gmargin > 0
  echo gm_db = $&gmargin
else
  echo gm_db: no -180 degree crossing above the unity-gain frequency
end
echo dc_gain_db = $&a0
.endc
.end
