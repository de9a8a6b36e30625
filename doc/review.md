# BOBLET review table

Each finding of the design review (design_review.rst) is closed by a test or a run. The table
gives, for each, the test, its figure, the run that made it and the status. "CI" is the
`signoff run` of the last CI run named in the README, on boblet_diff, boblet_pass, boblet_div and
boblet_ctrl from their schematics and boblet_bias and boblet_ota from their extracted layouts.
"stab rerun" is a `signoff sim` run of the stab and loopgain benches on the same netlists once
the probe's two copies had references of their own; the last CI run gave the same stab figures.

| id | test or run | figure | run | status |
|---|---|---|---|---|
| R1 | pm_full at zero load, every corner; ota_saturation_noload (own row) at fast_hot | pm_full at zero load 102 to 107 deg at tt and fast_hot, no value at slow_cold (the operating point lands at 1.149 V); OTA margin at zero load, fast_hot: 220 mV | stab rerun; CI | open: slow_cold gives no value |
| R2 | pm_full at 200 uA, 2 mA and 20 mA | 63.5 to 137 deg; no value at tt, 2 mA (the operating point does not converge) | stab rerun | open: two points give no value |
| R3 | every pm_low point; range_switch | pm_low 73.7 to 153 deg on all 18 points; range_switch 425 mV (limit 40) | stab rerun; CI | open: range_switch |
| R4 | diff_blk: fast_path_sign and fast_path_sink (own rows); overshoot rows | pg falls 216 to 354 mV; sink 61.4 uA worst (slow_cold) on the schematic, 23.1 uA extracted (signoff/boblet_diff.toml); overshoot_full 136 mV, overshoot_low 350 mV | CI | open: the sink is met on the schematic only, overshoot_low is missed |
| R5 | pass_saturation and loop_gain_dc at slow_cold | pass margin 262 mV, loop gain 88.3 dB, OTA margin 131 mV at 1.8 V, 20 mA, slow_cold | CI | closed with the OTA extracted |
| R6 | range_switch at 10 and 100 pF on every corner | 103 to 425 mV | CI | open |
| R7 | startup_overshoot at 10 and 100 pF; startup_settled (own row); startup rows | overshoot 52.2 mV worst; settled within 0.64 %; start-up 30.7 us full, 31.1 us low (slow_cold) | CI | overshoot closed; start-up time open |
| R8 | a recorded SOA run at vin 3.6 V, fast_hot | doc/soa.md | `make soa`, schematic of an earlier circuit | recorded, not rerun on this circuit |
| R9 | trim_step_min and trim_step_max (own rows on div_blk, all 16 codes) | 0.94 to 1.07 % a code, three corners | CI | closed on the schematic |
| R10 | CI's sign-off time in the README | 1598 s wall on 8 cores | CI | see R22 |
| S1 | vout_trim_mc: code held at 1 mA, judged at 0 to 20 mA over vin and temperature, 20 seeds | 5.64 % worst (seeds 3 and 7 at -40 C, low range, 2 mA, 3.6 V); 2 of 60 runs no value | CI | open |
| S2 | range_ready (own row) | 143.5 mV (slow_cold) | CI | closed on the schematic |
| R11 | diff_balance_0ma, _1ma, _20ma (own rows, sigma over 20 seeds at tt); vout_trim_mc | 0.042 / 0.175 uA sigma (limits 0.12 / 0.19); at 20 mA seed 2 gives no value; vout_trim_mc as S1 | CI | open: one seed gives no value |
| R12 | stab prints phase_1hz_deg and judges every 0 dB crossing; loop_minimum_phase_full and _low (own rows) | phase at 1 Hz within 2.5 deg of 0 wherever the bench gives a value. The CI run read -46 to -112 deg at zero load with the phase rising above 1 Hz; that came from the two probe copies sharing vref, which the extracted OTA couples into its input, and it is gone with a reference of their own (design notes) | stab rerun | closed where the bench gives a value (R1, R2) |
| R13 | noise, every corner (stretch row) | 191 to 286 uVrms (80 uVrms aim) | CI | open: stretch row, printed |
| R14 | ota_slew_fall and ota_slew_rise (own rows); startup_low; range_switch | 1.42 / 1.49 V/us worst (slow_cold); start-up and range switch as R6, R7 | CI; boblet_ota configuration | slew closed; start-up and range switch open |
| R15 | every run of vout_trim_mc gives a value | 58 of 60 (the two others: a low-range level still drifting at -40 C); no run stops on a collapsed timestep, which the bench meets by running a deck again | CI | open: two runs |
| R16 | vout_trim at every corner, each held level read once it moves under 0.05 % in 5 us | 0.55 to 0.62 % | CI | closed on the schematic |
| R17 | unit tests of the exit status and the settled-Vout rows (step_settled_full and _low, iq_settled, startup_settled, range_switch_settled) | every settled row within 1.32 % | CI; tests/measure.test | closed |
| R18 | the rows of R11; undershoot rows; phase at 1 Hz | balance as R11; undershoot_full 187 mV (tt), undershoot_low 213 mV (slow_cold) | CI | open: undershoot |
| R19 | pole table in doc/loop-plan.md beside pm_full and pm_low | worst fast-path lag 127 deg against the 125 deg budget (loop plan) | loop plan; CI | open: 2 deg over the budget |
| R20 | diff_saturation_noload (own row) | 133 mV (fast_hot) | CI | closed on the schematic |
| R21 | fast_path_sink | as R4 | CI | as R4 |
| R22 | CI's wall and CPU time and each bench's share in the README | 197 CPU-minutes (limit 150), trim 69.3 % of the bench time | CI | open |
