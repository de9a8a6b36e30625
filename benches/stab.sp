BOBLET stability: Tian probe between the pass drains and vout
* runs through benches/stab.tcl, which starts it from the settled state and
* judges every 0 dB crossing of the loop gain tl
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

* twin: copy b, current injected at the same node, with its own bias and
* voltage references, so that no coupling inside one copy reaches the other
Bibiasb vin ibiasb I = 1u*min(1, max(0, (V(vin) - V(ibiasb))/0.2))
Ribiasb vin ibiasb 100meg
Vrefb vrefsb 0 0.6
Rrefb vrefsb vrefb 10k
Crefb vrefb 0 2p
Xb vin 0 pdb vsb vrefb ibiasb en range trim3 trim2 trim1 trim0 boblet_ldo
Vib pdb vsb dc 0 ac 0
Iib 0 pdb dc 0 ac 1
Clb vsb 0 {cload}
Ilb vsb 0 {iload}
* twin end

.control
ac dec 40 1 10g
let tl = -1/(1-1/(2*(i(via)*v(pdb) - v(pda)*i(vib)) + v(pda) + i(vib)))
let tm = db(tl)
let tp = 180/pi*cph(tl)
.endc
.end
