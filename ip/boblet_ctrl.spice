* boblet_ctrl: enable, soft start and range sequence
.subckt boblet_ctrl vin vss en range vref vrs bon pu fen swg

* en input Schmitt
XPen1 en_px en vin vin sg13_hv_pmos w=2u l=0.5u ; L 0.5u for the 3.3 V VGS rating
XPen2 en_b en en_px vin sg13_hv_pmos w=2u l=0.5u
XPen3 vss en_b en_px vin sg13_hv_pmos w=1u l=0.5u ; hysteresis, VT- about 0.4 vin
XNen1 en_nx en vss vss sg13_hv_nmos w=1u l=0.6u ; L 0.6u, gate at vin
XNen2 en_b en en_nx vss sg13_hv_nmos w=1u l=0.6u
XNen3 vin en_b en_nx vss sg13_hv_nmos w=1u l=0.6u ; hysteresis, VT+ about 0.63 vin

* en buffers
XPeon en_on en_b vin vin sg13_hv_pmos w=4u l=0.5u ; fan-out of five gates
XNeon en_on en_b vss vss sg13_hv_nmos w=2u l=0.6u
XPbon bon en_b vin vin sg13_hv_pmos w=4u l=0.5u ; bias block switch gates, under 1 pF
XNbon bon en_b vss vss sg13_hv_nmos w=2u l=0.6u

* range input Schmitt
XPrg1 range_px range vin vin sg13_hv_pmos w=2u l=0.5u
XPrg2 range_b range range_px vin sg13_hv_pmos w=2u l=0.5u
XPrg3 vss range_b range_px vin sg13_hv_pmos w=1u l=0.5u
XNrg1 range_nx range vss vss sg13_hv_nmos w=1u l=0.6u
XNrg2 range_b range range_nx vss sg13_hv_nmos w=1u l=0.6u
XNrg3 vin range_b range_nx vss sg13_hv_nmos w=1u l=0.6u

XPron range_on range_b vin vin sg13_hv_pmos w=2u l=0.5u
XNron range_on range_b vss vss sg13_hv_nmos w=1u l=0.6u

* soft start
* The series switch opens while en = 0, so the reset switch draws nothing from vref.
XNss vref en_on ss_in vss sg13_hv_nmos w=4u l=0.6u ; a few kohm at 1.8 V, ss, -40 C
XRss1 ss_in ss_1 vss rppd w=2u l=125u b=0 ; 4 x 16.2 kohm, with the 10 kohm source tau 2.2 us
XRss2 ss_1 ss_2 vss rppd w=2u l=125u b=0
XRss3 ss_2 ss_3 vss rppd w=2u l=125u b=0
XRss4 ss_3 vrs vss rppd w=2u l=125u b=0
XCss1 vrs vss cap_cmim w=70u l=70u ; 4 x 7.35 pF, about 18 uVrms at vout to 100 kHz
XCss2 vrs vss cap_cmim w=70u l=70u
XCss3 vrs vss cap_cmim w=70u l=70u
XCss4 vrs vss cap_cmim w=70u l=70u
XNrst vrs en_b vss vss sg13_hv_nmos w=2u l=1u ; leaks 3 pA at ff, 85 C, under 1 uV offset

* pull-up release timer
XPput pu_r en_b vin vin sg13_hv_pmos w=2u l=0.5u
XRpu1 pu_r pu_r1 vss rppd w=0.5u l=150u b=0 ; 4 x 76 kohm, 0.59 us with 1.94 pF
XRpu2 pu_r1 pu_r2 vss rppd w=0.5u l=150u b=0
XRpu3 pu_r2 pu_r3 vss rppd w=0.5u l=150u b=0
XRpu4 pu_r3 pu_timer vss rppd w=0.5u l=150u b=0
XNput pu_timer en_b vss vss sg13_hv_nmos w=2u l=0.6u ; resets in a few ns
XCpu pu_timer vss cap_cmim w=36u l=36u

* Timer Schmitts are long-channel to cap the current while their inputs sit mid-rail.
XPpu1 pu_px pu_timer vin vin sg13_hv_pmos w=1u l=2u
XPpu2 pu_ready_b pu_timer pu_px vin sg13_hv_pmos w=1u l=2u
XPpu3 vss pu_ready_b pu_px vin sg13_hv_pmos w=0.5u l=2u
XNpu1 pu_nx pu_timer vss vss sg13_hv_nmos w=0.5u l=4u
XNpu2 pu_ready_b pu_timer pu_nx vss sg13_hv_nmos w=0.5u l=4u
XNpu3 vin pu_ready_b pu_nx vss sg13_hv_nmos w=0.5u l=4u

* pu, en and timer done
XPpuo1 pu_py en_b vin vin sg13_hv_pmos w=8u l=0.5u ; series pair into the pull-up gate
XPpuo2 pu pu_ready_b pu_py vin sg13_hv_pmos w=8u l=0.5u
XNpuo1 pu en_b vss vss sg13_hv_nmos w=2u l=0.6u ; pull-up on within 5 ns of en falling
XNpuo2 pu pu_ready_b vss vss sg13_hv_nmos w=2u l=0.6u

* full range request
XPfr1 full_b en_on vin vin sg13_hv_pmos w=2u l=0.5u
XPfr2 full_b range_on vin vin sg13_hv_pmos w=2u l=0.5u
XNfr1 full_b en_on full_nx vss sg13_hv_nmos w=2u l=0.6u
XNfr2 full_nx range_on vss vss sg13_hv_nmos w=2u l=0.6u

* bias settling delay
XPst start_r full_b vin vin sg13_hv_pmos w=2u l=0.5u
XRst1 start_r start_r1 vss rppd w=0.5u l=150u b=0 ; 2 x 76 kohm, 150 ns with 1 pF
XRst2 start_r1 start_timer vss rppd w=0.5u l=150u b=0
XNst start_timer full_b vss vss sg13_hv_nmos w=2u l=0.6u ; ramp off at once on range falling
XCst start_timer vss cap_cmim w=26u l=26u

XPsts1 start_px start_timer vin vin sg13_hv_pmos w=1u l=2u
XPsts2 ramp_b start_timer start_px vin sg13_hv_pmos w=1u l=2u
XPsts3 vss ramp_b start_px vin sg13_hv_pmos w=0.5u l=2u
XNsts1 start_nx start_timer vss vss sg13_hv_nmos w=0.5u l=4u
XNsts2 ramp_b start_timer start_nx vss sg13_hv_nmos w=0.5u l=4u
XNsts3 vin ramp_b start_nx vss sg13_hv_nmos w=0.5u l=4u

* starved ramp driver
XPrn ramp_on ramp_b vin vin sg13_hv_pmos w=2u l=0.5u
XNrn ramp_on ramp_b vss vss sg13_hv_nmos w=1u l=0.6u
XPrd ramp_up ramp_on vin vin sg13_hv_pmos w=2u l=0.5u ; a few kohm, well under the rppd
XNrd ramp_down ramp_on vss vss sg13_hv_nmos w=1u l=0.6u
* Both ramps are RC with the switch gates, so they hardly move with vin.
* The segments conduct just after swg leaves vin, where an RC fall is fastest,
* so the falling edge has the larger resistor. The rising edge is slow near vin anyway.
XRrp1 ramp_down ramp_1 vss rppd w=0.5u l=320u b=0 ; 2 x 166 kohm into 7.5 pF, tau 2.5 us
XRrp2 ramp_1 swg vss rppd w=0.5u l=320u b=0
XRrp3 ramp_up ramp_2 vss rppd w=0.5u l=160u b=0 ; 2 x 83 kohm, tau 1.25 us
XRrp4 ramp_2 swg vss rppd w=0.5u l=160u b=0

* off-ramp hold timer
* Hold outlasts the 1.25 us off ramp, so the bias steps only once the segments are off.
XPhd hold_timer ramp_b vin vin sg13_hv_pmos w=2u l=0.5u ; charges in a few ns
XNhd hold_r ramp_b vss vss sg13_hv_nmos w=2u l=0.6u
XRhd1 hold_timer hold_r1 vss rppd w=0.5u l=300u b=0 ; 6 x 153 kohm, 5.6 us with 6.1 pF
XRhd2 hold_r1 hold_r2 vss rppd w=0.5u l=300u b=0
XRhd3 hold_r2 hold_r3 vss rppd w=0.5u l=300u b=0
XRhd4 hold_r3 hold_r4 vss rppd w=0.5u l=300u b=0
XRhd5 hold_r4 hold_r5 vss rppd w=0.5u l=300u b=0
XRhd6 hold_r5 hold_r vss rppd w=0.5u l=300u b=0
XChd hold_timer vss cap_cmim w=63.7u l=63.7u
XNhrst hold_timer en_b vss vss sg13_hv_nmos w=1u l=0.6u ; no slow mid-rail pass after en falls

XPhds1 hold_px hold_timer vin vin sg13_hv_pmos w=1u l=2u
XPhds2 hold_b hold_timer hold_px vin sg13_hv_pmos w=1u l=2u
XPhds3 vss hold_b hold_px vin sg13_hv_pmos w=0.5u l=2u
XNhds1 hold_nx hold_timer vss vss sg13_hv_nmos w=0.5u l=4u
XNhds2 hold_b hold_timer hold_nx vss sg13_hv_nmos w=0.5u l=4u
XNhds3 vin hold_b hold_nx vss sg13_hv_nmos w=0.5u l=4u

* swg clamp, disabled or hold over
XPcl1 clamp_py en_b vin vin sg13_hv_pmos w=4u l=0.5u
XPcl2 clamp_b hold_b clamp_py vin sg13_hv_pmos w=4u l=0.5u
XNcl1 clamp_b en_b vss vss sg13_hv_nmos w=1u l=0.6u
XNcl2 clamp_b hold_b vss vss sg13_hv_nmos w=1u l=0.6u
XPclamp swg clamp_b vin vin sg13_hv_pmos w=4u l=0.5u ; swg at vin within 30 ns

* fen, en and (range or hold)
* Two inverters put the clamp ahead of the fen fall.
XPhl1 hold_on hold_b vin vin sg13_hv_pmos w=2u l=0.5u
XNhl1 hold_on hold_b vss vss sg13_hv_nmos w=1u l=0.6u
XPhl2 hold_late_b hold_on vin vin sg13_hv_pmos w=2u l=0.5u
XNhl2 hold_late_b hold_on vss vss sg13_hv_nmos w=1u l=0.6u

XPfen1 fen_py en_b vin vin sg13_hv_pmos w=8u l=0.5u ; 0.5 pF in about 5 ns
XPfen2 fen range_b fen_py vin sg13_hv_pmos w=8u l=0.5u
XPfen3 fen hold_late_b fen_py vin sg13_hv_pmos w=8u l=0.5u
XNfen1 fen en_b vss vss sg13_hv_nmos w=2u l=0.6u
XNfen2 fen range_b fen_nx vss sg13_hv_nmos w=4u l=0.6u
XNfen3 fen_nx hold_late_b vss vss sg13_hv_nmos w=4u l=0.6u

.ends
