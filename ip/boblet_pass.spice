* boblet_pass: pass array
.subckt boblet_pass vin vss vout pg swg pu

* segment 0, always on: the low range
XMp0 vout pg vin vin sg13_hv_pmos w=300u l=0.5u ng=30

* segments 1-9 behind their source switches
XMp1 vout pg s1 vin sg13_hv_pmos w=300u l=0.5u ng=30
XMp2 vout pg s2 vin sg13_hv_pmos w=300u l=0.5u ng=30
XMp3 vout pg s3 vin sg13_hv_pmos w=300u l=0.5u ng=30
XMp4 vout pg s4 vin sg13_hv_pmos w=300u l=0.5u ng=30
XMp5 vout pg s5 vin sg13_hv_pmos w=300u l=0.5u ng=30
XMp6 vout pg s6 vin sg13_hv_pmos w=300u l=0.5u ng=30
XMp7 vout pg s7 vin sg13_hv_pmos w=300u l=0.5u ng=30
XMp8 vout pg s8 vin sg13_hv_pmos w=300u l=0.5u ng=30
XMp9 vout pg s9 vin sg13_hv_pmos w=300u l=0.5u ng=30

* source switches, 45 ohm each at ss, -40 C, 1.8 V: 5 ohm for the nine
XMs1 s1 swg vin vin sg13_hv_pmos w=400u l=0.4u ng=40
XMs2 s2 swg vin vin sg13_hv_pmos w=400u l=0.4u ng=40
XMs3 s3 swg vin vin sg13_hv_pmos w=400u l=0.4u ng=40
XMs4 s4 swg vin vin sg13_hv_pmos w=400u l=0.4u ng=40
XMs5 s5 swg vin vin sg13_hv_pmos w=400u l=0.4u ng=40
XMs6 s6 swg vin vin sg13_hv_pmos w=400u l=0.4u ng=40
XMs7 s7 swg vin vin sg13_hv_pmos w=400u l=0.4u ng=40
XMs8 s8 swg vin vin sg13_hv_pmos w=400u l=0.4u ng=40
XMs9 s9 swg vin vin sg13_hv_pmos w=400u l=0.4u ng=40

* Miller cmim across the array, gate to drains, 7.0 pF: where gm2 >> s CL the array
* with Cm is a local integrator, so the loop gain levels off at Ai Cf / Cm (1.6 full,
* 1.9 low) instead of rising with gm2/CL, and the CG path's roll-off sets the crossover;
* it replaces the 6 pF pg-vin cmim, which only slowed pg (C1 now 3-4 pF of gates, wire)
XCm pg vout cap_cmim w=68.3u l=68.3u

* power-down pull-up on pg
XMpu pg pu vin vin sg13_hv_pmos w=20u l=0.5u ng=2

* wire load: pg and vout run the length of the array
XCwg pg vss cparasitic c=0.5p
XCwo vout vss cparasitic c=1p
.ends boblet_pass
