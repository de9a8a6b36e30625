# BOBLET review table

Each finding of the design review (design_review.rst) is closed by a test or a run. The table
gives, for each, the test, its figure, the run that made it and the status. "CI" is the
`signoff run` of the last CI run named in the README, with boblet_bias, boblet_ota and boblet_diff
simulated from their extracted layouts (fingers joined) and boblet_pass, boblet_div and boblet_ctrl
from their schematics. "By hand" marks an ngspice deck run outside CI, on the schematic, which the
design notes describe.

| id | test or run | figure | run | status |
|---|---|---|---|---|
| R1 | pm_full at zero load, every corner; ota_saturation_noload (own row) at fast_hot | pm_full at zero load 99.7 deg or more at every corner; OTA margin at zero load, fast_hot: 220 mV | CI | closed |
| R2 | pm_full at 200 uA, 2 mA and 20 mA | 64.9 to 136.1 deg on all 18 points | CI | closed |
| R3 | every pm_low point; range_switch | pm_low 67.8 deg or more on all 18 points; range_switch 284 mV (limit 40) | CI | pm_low closed; range_switch open |
| R4 | diff_blk: fast_path_sign and fast_path_sink (own rows); overshoot rows | pg falls 231 to 353 mV; sink 65.8 uA worst (slow_cold), extracted block; overshoot_full 146.3 mV, overshoot_low 370.9 mV | CI | open: overshoot_low |
| R5 | pass_saturation and loop_gain_dc at slow_cold | pass margin 261 mV, loop gain 94.9 dB, OTA margin 131 mV at 1.8 V, 20 mA, slow_cold | CI | closed |
| R6 | range_switch at 10 and 100 pF on every corner | 192 to 284 mV | CI | open |
| R7 | startup_overshoot at 10 and 100 pF; startup_settled (own row); startup rows | overshoot 49.1 mV worst (fast_hot, 10 pF, low range); settled within 0.62 %; start-up 31.9 us full, 32.0 us low (slow_cold) | CI | overshoot closed; start-up time open |
| R8 | a recorded SOA run at vin 3.6 V, fast_hot | doc/soa.md lists the devices beyond the kit's SOA parameters | `make soa`, schematic, this circuit | recorded |
| R9 | trim_step_min and trim_step_max (own rows on div_blk, all 16 codes) | 0.94 to 1.07 % a code, three corners | CI | closed on the schematic divider |
| R10 | CI's sign-off time in the README | see R22 | CI | see R22 |
| S1 | vout_trim_mc: code held at 1 mA, judged at 0 to 20 mA over vin and temperature, 20 seeds | 0.85 % worst (tt seed 16), all 60 runs with a value | CI | closed |
| S2 | range_ready (own row) | 94.5 mV (slow_cold) | CI | closed |
| R11 | diff_balance_0ma, _1ma, _20ma (own rows, sigma over 20 seeds at tt); vout_trim_mc | 0.044 / 0.044 / 0.044 uA sigma (limits 0.12 / 0.19 / 0.68), with the servo offset of a sixth of ibd; vout_trim_mc as S1 | CI | closed |
| R12 | stab prints phase_1hz_deg and judges every 0 dB crossing; loop_minimum_phase_full and _low (own rows) | phase at 1 Hz within 2.9 deg of 0 on all 42 points | CI | closed |
| R13 | noise, every corner (stretch row) | 203 to 302 uVrms (80 uVrms aim) | CI | open: stretch row, printed |
| R14 | ota_slew_fall and ota_slew_rise (own rows); startup_low; range_switch | 1.41 / 1.48 V/us worst (slow_cold); start-up and range switch as R6, R7 | CI; boblet_ota configuration | slew closed; start-up and range switch open |
| R15 | every run of vout_trim_mc gives a value | 60 of 60, with a fourth try (gear, steps of up to 20 ns) in the settling decks | CI | closed |
| R16 | vout_trim at every corner, each held level read once it moves under 0.05 % in 5 us | 0.54 to 0.62 % | CI | closed |
| R17 | unit tests of the exit status and the settled-Vout rows (step_settled_full and _low, iq_settled, startup_settled, range_switch_settled) | every settled row within 1.01 % | CI; tests/measure.test | closed |
| R18 | the rows of R11; undershoot rows; phase at 1 Hz | balance as R11; undershoot_full 179.4 mV, undershoot_low 215.1 mV (slow_cold) | CI | open: undershoot |
| R19 | pole table in doc/loop-plan.md beside pm_full and pm_low | worst fast-path lag 127 deg against the 125 deg budget (loop plan) | loop plan; CI | open: 2 deg over the budget |
| R20 | diff_saturation_noload (own row) | 133 mV (fast_hot) | CI | closed |
| R21 | fast_path_sink | as R4 | CI; boblet_diff configuration | closed, extracted block |
| R22 | CI's wall and CPU time and each bench's share in the README | 202 CPU-minutes (limit 150), 2218 s wall on 8 cores with at most six runs at once, trim 64.7 % of the bench time; every bench, unchanged ones too, at 1.6 to 2.5 times its CPU-seconds of the run of 3dc5c09 in the run of 8ee6be0 (181) | CI | open: over the limit on this machine |
| S3 | release_settled_full and release_settled_low (own rows), 10 pF, no load after the release | 0.99 / 1.71 % worst (slow_cold), with the level flag | CI | closed |
| S4 | pm_full and loop_minimum_phase_full give a value at every point; servo_blk judges only operating points that hold | every stab point gives a value; all 61 servo_blk runs give a value | CI | closed |
| L1 | offsets forced on the flag's sink copy XMh1, 250 us, low range, no load, 100 pF, and after a 2 mA release at 10 pF; vout_trim_mc | -8 mV: no change; -16 mV: Vout 1.1952 V (tt, 1.1949 V without the offset), 1.1981 V (slow_cold), 1.1973 V (fast_hot, 1.8 V), 1.1952 V after the release; -24 mV: 1.2044 V, sv 0.70 V; vout_trim_mc as S1 | by hand; CI | lock closed; S1 open |
| L2 | as L1 | as L1 | by hand | closed |
| L3 | iq_low | 15.2 uA (limit 20) | CI | closed |
| L4 | range_switch | as R6 | CI | open |
| L5 | fast_path_sink on the extracted block | 65.8 uA at slow_cold (limit 50) | CI; boblet_diff configuration | closed |
| L6 | pm_full, pm_low and the phase at 1 Hz on the extracted core | as R2, R3 and R12 | CI | closed |
| L7 | a recorded SOA run at vin 3.6 V, fast_hot | doc/soa.md | `make soa`, schematic, this circuit | recorded |
| L8 | release_settled_low_cold (own row: fast_hot at -40 C, 10 pF, 2 mA released to none and to 10 uA); the same release under 20 mismatch seeds at -40 and 85 C | 0.85 % worst; 5 of 80 mismatch runs still cycle (seeds 6, 7, 8 and 15 at -40 C, up to 19.5 %), 3 more end 2.6 to 3.1 % off | CI; mismatch runs by hand (`signoff sim`) | row closed; mismatch open |
| L9 | undershoot_low at tt and fast_hot; release_settled_low; the mismatch release of L8 | 143.4 / 140.5 mV; 1.71 % worst (slow_cold); mismatch as L8 | CI; mismatch runs by hand (`signoff sim`) | closed |
