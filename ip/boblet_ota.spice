* boblet_ota: error amplifier
.subckt boblet_ota vin vss inp inn out vbp swg srv

* tail, two bias units: 4 uA full, 1 uA low at no load
* a third unit would lower the offset, but costs the 1 uA left of the low-range
* ground-current budget
XMt1 tail vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
XMt2 tail vbp vin vin sg13_hv_pmos w=4u l=2u ng=1

* load-tracking tail: 1/100 of segment 0 in the low range (20 uA at 2 mA, for the
* low-range undershoot), 12u/3000u = 1/250 of the array in the full range (more
* would push the diode loads' drains above the pair's source at 20 mA)
XMtr0 tail out vin vin sg13_hv_pmos w=3u l=0.5u ng=1
XMtr1 tail out st vin sg13_hv_pmos w=9u l=0.5u ng=1
XMts st swg vin vin sg13_hv_pmos w=1u l=0.4u ng=1

* input pair, two halves a side for the common centroid
* 40 um x 1 um a side: weak inversion at 2 uA a side (full, no load) for gm,
* area for a 2 mV offset sigma
XMa1 da inp tail vin sg13_hv_pmos w=20u l=1u ng=4
XMa2 da inp tail vin sg13_hv_pmos w=20u l=1u ng=4
XMb1 db inn tail vin sg13_hv_pmos w=20u l=1u ng=4
XMb2 db inn tail vin sg13_hv_pmos w=20u l=1u ng=4

* diode loads: long for matching, wide enough that at the 40 uA a side of a
* 20 mA load their Vgs stays 0.4 V under the tail node, keeping the pair saturated
XMla da da vss vss sg13_hv_nmos w=8u l=4u ng=2
XMlb db db vss vss sg13_hv_nmos w=8u l=4u ng=2

* output sink copies the inp side, B = 1
XMo1 out da vss vss sg13_hv_nmos w=8u l=4u ng=2

* inn side turned round through a PMOS mirror to source into out
XMo2 dc db vss vss sg13_hv_nmos w=8u l=4u ng=2
XMpc dc dc vin vin sg13_hv_pmos w=16u l=2u ng=2
XMo3 out dc vin vin sg13_hv_pmos w=16u l=2u ng=2

* wire load of the drawn core
XCw1 tail vss cparasitic c=20f
XCw2 out vss cparasitic c=30f

* servo replicas of the output sink and source
* Each is one finger of the device it copies, half its current. The current
* amplifier's servo nulls their difference on srv, and so the output's.
XMr1 srv da vss vss sg13_hv_nmos w=4u l=4u ng=1
XMr3 srv dc vin vin sg13_hv_pmos w=8u l=2u ng=1
.ends boblet_ota
