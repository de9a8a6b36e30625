# BOBLET review table

Each finding of the design review (design_review.rst) is closed by a test or a run. The table
gives, for each, the test, its figure, the run that made it and the status. "CI" is the
`signoff run` of the last CI run named in the README, on boblet_diff, boblet_pass, boblet_div and
boblet_ctrl from their schematics and boblet_bias and boblet_ota from their extracted layouts.
"sim" is a `signoff sim` run of one bench on the same netlists.

| id | test or run | figure | run | status |
|---|---|---|---|---|
| R1 | pm_full at zero load, every corner; ota_saturation_noload (own row) at fast_hot | pm_full at zero load -46 to -112 deg, or no value where the settling transient ends off regulation (10 pF); OTA margin at zero load, fast_hot: -161 mV | CI | open: the Revision 2 loop is not minimum-phase at zero load |
| R2 | pm_full at 200 uA, 2 mA and 20 mA | 58 to 126 deg at every corner and load | CI | closed on the schematic |
| R3 | every pm_low point; range_switch | pm_low 98 to 157 deg at 200 uA and 2 mA, -99 deg at zero load; range_switch 456 mV (limit 40) | CI | open |
| R4 | diff_blk: fast_path_sign and fast_path_sink (own rows); overshoot rows | pg falls 220 to 360 mV; sink 63.3 uA worst (slow_cold) on the schematic, 24.5 uA extracted (signoff/boblet_diff.toml); overshoot_full 324 mV | CI; boblet_diff configuration | open: the sink is met on the schematic only, the overshoot rows are missed |
| R5 | pass_saturation and loop_gain_dc at slow_cold | pass margin 262 mV, loop gain 88.3 dB, OTA margin -123 mV at 1.8 V, 20 mA, slow_cold | CI | open: ota_saturation |
| R6 | range_switch at 10 and 100 pF on every corner | 203 to 456 mV | CI | open |
| R7 | startup_overshoot at 10 and 100 pF; startup rows | overshoot 118 mV (fast_hot, 10 pF); start-up 30.7 us full, 31.0 us low (slow_cold) | CI | open |
| R8 | a recorded SOA run at vin 3.6 V, fast_hot | doc/soa.md | `make soa`, schematic | recorded |
| R9 | trim_step_min and trim_step_max (own rows on div_blk, all 16 codes) | 0.94 to 1.07 % a code, three corners | CI | closed on the schematic |
| R10 | CI's sign-off time in the README | see R22 | CI | see R22 |
| S1 | vout_trim_mc: code held at 1 mA, judged at 0 to 20 mA over vin and temperature, 20 seeds | see the README | CI | see the README |
| S2 | range_ready (own row) | 144.5 mV (slow_cold) | CI | closed on the schematic |
| R11 | diff_balance_0ma, _1ma, _20ma (own rows, sigma over 20 seeds at tt); vout_trim_mc | 0.042 / 0.042 / 0.042 uA sigma (limits 0.12 / 0.19 / 0.68) | CI | closed on the schematic |
| R12 | stab prints phase_1hz_deg and judges every 0 dB crossing; loop_minimum_phase_full and _low (own rows) | phase at 1 Hz within 2.3 deg of 0 wherever the bench gives a value; at zero load the phase then rises by up to 250 deg above 1 Hz (poles in the right half-plane near 0.1 and a few kHz), which the 1 Hz row does not see and pm_full and pm_low do | CI | open (R1) |
| R13 | noise, every corner (stretch row) | 191 to 287 uVrms (80 uVrms aim) | CI | open: stretch row, printed |
| R14 | ota_slew_fall and ota_slew_rise (own rows); startup_low; range_switch | 1.42 / 1.49 V/us worst (slow_cold) on the schematic, met extracted; start-up and range switch as R6, R7 | CI; boblet_ota configuration | slew closed; start-up and range switch open |
| R15 | every run of vout_trim_mc gives a value | see the README | CI | see the README |
| R16 | vout_trim at every corner, each held level read once it moves under 0.05 % in 5 us | 0.55 to 0.62 % (sim, three corners) | CI | see the README |
| R17 | unit tests of the exit status and the settled-Vout rows (step_settled_full and _low, iq_settled, range_switch_settled) | step and iq settled within 1.6 %; range_switch_settled 13.1 % (fast_hot, 10 pF) | CI; tests/measure.test | closed, except range_switch_settled (R6) |
| R18 | the rows of R11; undershoot rows; phase at 1 Hz | balance as R11; undershoot_full 182 mV, undershoot_low 211 mV (slow_cold) | CI | open: undershoot |
| R19 | pole table in doc/loop-plan.md beside pm_full and pm_low | worst fast-path lag 127 deg against the 125 deg budget (loop plan) | loop plan; CI | open: 2 deg over the budget |
| R20 | diff_saturation_noload (own row) | 133 mV (fast_hot) | CI | closed on the schematic |
| R21 | fast_path_sink | as R4 | CI | as R4 |
| R22 | CI's wall and CPU time and each bench's share in the README | see the README | CI | see the README |
