* boblet_ota: error amplifier
.subckt boblet_ota vin vss inp inn out vbp srv high

* tail, two bias units: 4 uA full, 1 uA low
* The tail is fixed. No current that follows pg reaches it, because any such
* current closes a local loop around pg through the OTA's output imbalance.
XMt1 tail vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
XMt2 tail vbp vin vin sg13_hv_pmos w=4u l=2u ng=1

* input pair, two halves a side for the common centroid
* weak inversion, area for the offset
XMa1 da inp tail vin sg13_hv_pmos w=20u l=1u ng=4
XMa2 da inp tail vin sg13_hv_pmos w=20u l=1u ng=4
XMb1 db inn tail vin sg13_hv_pmos w=20u l=1u ng=4
XMb2 db inn tail vin sg13_hv_pmos w=20u l=1u ng=4

* boost pair on the same tail, a third of it
* Sized as one half of the input pair, so the six devices share one common
* centroid. It costs no quiescent current, only a third of the pair's gm.
XMxa fall inp tail vin sg13_hv_pmos w=20u l=1u ng=4
XMxb rise inn tail vin sg13_hv_pmos w=20u l=1u ng=4

* diode loads
XMla da da vss vss sg13_hv_nmos w=8u l=4u ng=2
XMlb db db vss vss sg13_hv_nmos w=8u l=4u ng=2

* output sink copies the inp side, B = 1
XMo1 out da vss vss sg13_hv_nmos w=8u l=4u ng=2

* inn side turned round through a PMOS mirror to source into out
* PMOS wide enough to stay saturated at vin - 0.15 V on the full-range current at 85 C
XMo2 dc db vss vss sg13_hv_nmos w=8u l=4u ng=2
XMpc dc dc vin vin sg13_hv_pmos w=32u l=2u ng=4
XMo3 out dc vin vin sg13_hv_pmos w=32u l=2u ng=4

* boost thresholds
* Each clamp copies the far side's load at 3x, six times the boost device on
* its side at balance. The node stays at ground (clamp in triode, boost off)
* until the near side carries six times the far side, an input error of
* nUT ln 6, about 60 mV at 27 C (55 mV at -40 C, 75 mV at 85 C). A 15 mV dead
* zone let the boost ring against the zero-load output pole.
XMcf fall db vss vss sg13_hv_nmos w=24u l=4u ng=6
XMcr rise da vss vss sg13_hv_nmos w=24u l=4u ng=6

* sink boost: 5 x 2 x 5 from the boost device
* Three small mirrors rather than one of 50 keep the gate charge at each node
* small against its current, so the boost lets go in about 70 ns, not 160 ns.
XMdf fall fall vss vss sg13_hv_nmos w=2u l=1u ng=1
XMgf fallturn fall vss vss sg13_hv_nmos w=10u l=1u ng=5
XMqf fallturn fallturn vin vin sg13_hv_pmos w=2u l=0.5u ng=1
XMhf fallgate fallturn vin vin sg13_hv_pmos w=4u l=0.5u ng=2
XMef fallgate fallgate vss vss sg13_hv_nmos w=2u l=1u ng=1
XMbf out fallgate vss vss sg13_hv_nmos w=10u l=1u ng=5

* source boost: 5 x 10 from the boost device
* NMOS L 1u against drain-induced gain spread between corners
XMdr rise rise vss vss sg13_hv_nmos w=2u l=1u ng=1
XMfr risegate rise vss vss sg13_hv_nmos w=10u l=1u ng=5
XMpr risegate risegate vin vin sg13_hv_pmos w=2u l=0.5u ng=1
XMbr out risegate vin vin sg13_hv_pmos w=20u l=0.5u ng=10

* servo replicas of the output sink and source
* Each is half the device it copies, so half its current. The current
* amplifier's servo nulls their difference on srv, and so the output's.
XMr1 srv da vss vss sg13_hv_nmos w=4u l=4u ng=1
XMr3 srv dc vin vin sg13_hv_pmos w=16u l=2u ng=2

* level flag for the current amplifier: source copy against sink copy
* The flag carries 0.4 Isource - 0.55 Isink, so it conducts once the output
* sources 1.375x what it sinks, Vout some 25 mV or more above target. Both
* copies sit in this block, so the threshold rests on matching within it;
* set against a copy of ibd in boblet_diff it lay within 2 sigma of the
* balance in the low range.
XMh3 high dc vin vin sg13_hv_pmos w=12.8u l=2u ng=2
XMh1 high da vss vss sg13_hv_nmos w=4.4u l=4u ng=1
.ends boblet_ota
