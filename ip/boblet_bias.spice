* boblet_bias: bias mirror tree
.subckt boblet_bias vin vss ibias bon fen vbp ibd

* NMOS unit 0.5 uA: bottom w=2u l=8u, cascode w=4u l=2u
* bottom long and in strong inversion, for ro and matching
* cascode W/L eight times the bottom's: its low Vgs leaves the bottoms about 0.32 V

* cascode bias
* the 1 uA reference through 250 kohm holds the cascode gate (ibias) 0.25 V above nb
* rppd 4 x 240 squares, narrow
XR1 ibias r1 vss rppd w=0.5u l=120u b=0
XR2 r1 r2 vss rppd w=0.5u l=120u b=0
XR3 r2 r3 vss rppd w=0.5u l=120u b=0
XR4 r3 nb vss rppd w=0.5u l=120u b=0

* reference, two units
* cascoded too, so its bottoms sit at the outputs' Vds
XMrc1 nb ibias ny vss sg13_hv_nmos w=4u l=2u ng=1
XMrc2 nb ibias ny vss sg13_hv_nmos w=4u l=2u ng=1
XMr1 ny nb vss vss sg13_hv_nmos w=2u l=8u ng=1
XMr2 ny nb vss vss sg13_hv_nmos w=2u l=8u ng=1

* vbp sink, always on
* one unit, 0.5 uA
XMsc1 vbp ibias xa vss sg13_hv_nmos w=4u l=2u ng=1
XMs1 xa nb vss vss sg13_hv_nmos w=2u l=8u ng=1

* vbp sink, full range
* three units, 1.5 uA
XMsc2 vbp ibias xb vss sg13_hv_nmos w=4u l=2u ng=1
XMsc3 vbp ibias xb vss sg13_hv_nmos w=4u l=2u ng=1
XMsc4 vbp ibias xb vss sg13_hv_nmos w=4u l=2u ng=1
* range switch, gate at vin level: L 0.6u
* under the cascodes: 4 mV drop, and Vgs stays high at 1.8 V
XMsw xb fen xs vss sg13_hv_nmos w=1u l=0.6u ng=1
XMs2 xs nb vss vss sg13_hv_nmos w=2u l=8u ng=1
XMs3 xs nb vss vss sg13_hv_nmos w=2u l=8u ng=1
XMs4 xs nb vss vss sg13_hv_nmos w=2u l=8u ng=1

* vbp diode
* one OTA unit: 2.0 uA full, 0.5 uA low, as each OTA copy
XMp vbp vbp vin vin sg13_hv_pmos w=4u l=2u ng=1

* ibd source
* one unit copy: 2.0 / 0.5 uA
XMd ibd vbp vin vin sg13_hv_pmos w=4u l=2u ng=1

* bon inverter
* minimum hv devices, NMOS L 0.6u
XMi1 bonb bon vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XMi2 bonb bon vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* ibias to vss when off
* nb follows through the resistor
XMoff ibias bonb vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* vbp to vin when off
* every PMOS copy off
XMpu vbp bon vin vin sg13_hv_pmos w=1u l=0.5u ng=1
.ends boblet_bias
