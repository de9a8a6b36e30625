* boblet_diff: differentiator and current amplifier
.subckt boblet_diff vin vss vout pg ibd fen swg

* gate bias stack on ibd: y is the DC level of the CG source
XMg1 ibd ibd y vss sg13_hv_nmos w=40u l=0.5u ng=4
XMg2 y y vss vss sg13_hv_nmos w=4u l=2u ng=1

* load sense: 1/250 of segment 0 in the low range (2 mA gives 8 uA of tracking bias),
* 6u/3000u = 1/500 of the array in the full range; the full-range part follows
* the pass source switches on swg
XMse0 nt pg vin vin sg13_hv_pmos w=1.2u l=0.5u ng=1
XMse1 nt pg ss vin sg13_hv_pmos w=4.8u l=0.5u ng=1
XMss ss swg vin vin sg13_hv_pmos w=2u l=0.4u ng=1
XMnt nt nt vss vss sg13_hv_nmos w=20u l=1u ng=2

* tracking filter, 1 us: the sink follows the load through the fast CG path
* but the push through its slow replica, so an unfiltered bias step would
* open a local positive loop through pg
XRt1 nt rt1 vss rppd w=0.5u l=240u b=0
XRt2 rt1 ntf vss rppd w=0.5u l=240u b=0
XCt ntf vss cap_cmim w=36u l=36u

* CG source bias: fixed copy of ibd plus the tracking copy
XMx0 x y vss vss sg13_hv_nmos w=4u l=2u ng=1
XMx1 x ntf vss vss sg13_hv_nmos w=20u l=1u ng=2

* common-gate input, sized as the stack's top so x sits at y
XMcg dg ibd x vss sg13_hv_nmos w=40u l=0.5u ng=4

* Cf: a section always on x, a second joined at x in the low range only
* Ai x Cf is the fast path's charge into pg per volt at vout: 13 pF low, 11 pF full,
* enough to move pg 0.2 V within a 130-mV dip; with the pass block's Cm (7 pF) the
* loop gain's high-frequency plateau Ai Cf / Cm stays under 6 dB
XCf0 vout x cap_cmim w=24.8u l=24.8u ; 0.92 pF, both ranges
XCf1 vout xf cap_cmim w=10.6u l=10.6u ; 0.17 pF, low range
XMj xf fenb x vss sg13_hv_nmos w=4u l=0.6u ng=1 ; joins in the low range
XMh xf fen y vss sg13_hv_nmos w=1u l=0.6u ng=1 ; parked at the CG source level in the full range

* fen inverter
XMip fenb fen vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XMin fenb fen vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* current gain: PMOS mirror x1, NMOS mirror x12 sinking from pg
* (x12, not x8: more charge per volt at vout for the low-range step, 2 uA more ground current)
* Both mirrors are wide-swing cascodes, so each bottom device sees the same
* small Vds as its reference: the DC sink follows the push at any vin, and it
* works down to pg of about 0.5 V (20 mA at vin 1.8 V). PMOS at W/L 8 like the
* push replica, so both CG drains sit at the same level; L 1u keeps dg light.
XMd dd dg vin vin sg13_hv_pmos w=8u l=1u ng=2
XMdc dg vcp dd vin sg13_hv_pmos w=8u l=1u ng=2
XMm mm dg vin vin sg13_hv_pmos w=8u l=1u ng=2
XMmc ndc vcp mm vin sg13_hv_pmos w=8u l=1u ng=2
XMndc ndc vbc nd vss sg13_hv_nmos w=14u l=2u ng=1
XMnd nd ndc vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMk1 kc ndc vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMk2 kc ndc vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMk3 kc ndc vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMk4 kc ndc vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMk5 kc ndc vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMk6 kc ndc vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMk7 kc ndc vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMk8 kc ndc vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMk9 kc ndc vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMk10 kc ndc vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMk11 kc ndc vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMk12 kc ndc vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMkc1 pg vbc kc vss sg13_hv_nmos w=14u l=2u ng=1
XMkc2 pg vbc kc vss sg13_hv_nmos w=14u l=2u ng=1
XMkc3 pg vbc kc vss sg13_hv_nmos w=14u l=2u ng=1
XMkc4 pg vbc kc vss sg13_hv_nmos w=14u l=2u ng=1
XMkc5 pg vbc kc vss sg13_hv_nmos w=14u l=2u ng=1
XMkc6 pg vbc kc vss sg13_hv_nmos w=14u l=2u ng=1
XMkc7 pg vbc kc vss sg13_hv_nmos w=14u l=2u ng=1
XMkc8 pg vbc kc vss sg13_hv_nmos w=14u l=2u ng=1
XMkc9 pg vbc kc vss sg13_hv_nmos w=14u l=2u ng=1
XMkc10 pg vbc kc vss sg13_hv_nmos w=14u l=2u ng=1
XMkc11 pg vbc kc vss sg13_hv_nmos w=14u l=2u ng=1
XMkc12 pg vbc kc vss sg13_hv_nmos w=14u l=2u ng=1

* cascode gate bias: diodes of a small W/L, fed by half the fixed bias plus
* half a copy of the common-gate current, so the cascodes follow the load and
* the loop of mirror and bias starts from the fixed part
* NMOS cascodes long (14u/2u) for gain: the sink reference's drain sits at ndc,
* the outputs' at pg, and with short cascodes the 1.2 V between them put the
* sink 1 % above the push at 20 mA
XMpb vcp vcp vin vin sg13_hv_pmos w=1u l=1u ng=1
XMpf vcp y vss vss sg13_hv_nmos w=2u l=2u ng=1
XMpt vcp ndc vss vss sg13_hv_nmos w=2u l=0.6u ng=1
XMbc vbc vcp vin vin sg13_hv_pmos w=1u l=1u ng=1
XMb vbc vbc vss vss sg13_hv_nmos w=0.5u l=1.2u ng=1

* push source: a replica CG at the same bias, x12 into pg
* 19u/2.4u: W/L 8, so the diode's Vsg at 20 mA sits near the copies' Vsd; the
* gate area on dq sets how fast the push follows the tracking bias: a slow
* push (32u/4u x4) drove pg up on load release and Vout fell 0.6 V, a fast one
* (16u/2u) gave 165 mV overshoot
XMq0 xq y vss vss sg13_hv_nmos w=4u l=2u ng=1
XMq1 xq ntf vss vss sg13_hv_nmos w=20u l=1u ng=2
XMcq dq ibd xq vss sg13_hv_nmos w=40u l=0.5u ng=4
XMq dq dq vin vin sg13_hv_pmos w=19u l=2.4u ng=2
XMu1 pg dq vin vin sg13_hv_pmos w=19u l=2.4u ng=2
XMu2 pg dq vin vin sg13_hv_pmos w=19u l=2.4u ng=2
XMu3 pg dq vin vin sg13_hv_pmos w=19u l=2.4u ng=2
XMu4 pg dq vin vin sg13_hv_pmos w=19u l=2.4u ng=2
XMu5 pg dq vin vin sg13_hv_pmos w=19u l=2.4u ng=2
XMu6 pg dq vin vin sg13_hv_pmos w=19u l=2.4u ng=2
XMu7 pg dq vin vin sg13_hv_pmos w=19u l=2.4u ng=2
XMu8 pg dq vin vin sg13_hv_pmos w=19u l=2.4u ng=2
XMu9 pg dq vin vin sg13_hv_pmos w=19u l=2.4u ng=2
XMu10 pg dq vin vin sg13_hv_pmos w=19u l=2.4u ng=2
XMu11 pg dq vin vin sg13_hv_pmos w=19u l=2.4u ng=2
XMu12 pg dq vin vin sg13_hv_pmos w=19u l=2.4u ng=2

* wire load of the drawn core
XCwx x vss cparasitic c=30f
XCwd dg vss cparasitic c=10f
.ends boblet_diff
