# BOBLET review table

Each finding of the design review (design_review.rst) is closed by a test or a run. The table
gives, for each, the test, its figure, the run that made it and the status. "CI" is the
`signoff run` of the last CI run named in the README, on boblet_diff, boblet_pass, boblet_div and
boblet_ctrl from their schematics and boblet_bias and boblet_ota from their extracted layouts.
"CI, extracted diff" is the clean-clone CI run of the same circuit with boblet_diff extracted as
well, which the design notes describe.

| id | test or run | figure | run | status |
|---|---|---|---|---|
| R1 | pm_full at zero load, every corner; ota_saturation_noload (own row) at fast_hot | pm_full at zero load 100.9 deg or more at every corner; OTA margin at zero load, fast_hot: 220 mV | CI | closed on the schematic diff |
| R2 | pm_full at 200 uA, 2 mA and 20 mA | 82.8 to 135.8 deg on all 24 points | CI | closed on the schematic diff |
| R3 | every pm_low point; range_switch | pm_low 73.8 deg or more on 17 of 18 points, no value at fast_hot, 10 pF, 200 uA (a cycle, S3); range_switch 389 mV (limit 40) | CI | open |
| R4 | diff_blk: fast_path_sign and fast_path_sink (own rows); overshoot rows | pg falls 244 to 362 mV; sink 68.3 uA worst (slow_cold) on the schematic, 64.0 uA on the extracted block (signoff/boblet_diff.toml); overshoot_full 137 mV, overshoot_low 346 mV | CI | open: overshoot_low |
| R5 | pass_saturation and loop_gain_dc at slow_cold | pass margin 262 mV, loop gain 88.3 dB, OTA margin 131 mV at 1.8 V, 20 mA, slow_cold | CI | closed with the OTA extracted |
| R6 | range_switch at 10 and 100 pF on every corner | 104 to 389 mV | CI | open |
| R7 | startup_overshoot at 10 and 100 pF; startup_settled (own row); startup rows | overshoot 52.0 mV worst; settled within 0.64 %; start-up 30.7 us full, 31.1 us low (slow_cold) | CI | overshoot closed; start-up time open |
| R8 | a recorded SOA run at vin 3.6 V, fast_hot | doc/soa.md lists the devices beyond the kit's SOA parameters | `make soa`, schematic, this circuit | recorded |
| R9 | trim_step_min and trim_step_max (own rows on div_blk, all 16 codes) | 0.94 to 1.07 % a code, three corners | CI | closed on the schematic |
| R10 | CI's sign-off time in the README | see R22 | CI | see R22 |
| S1 | vout_trim_mc: code held at 1 mA, judged at 0 to 20 mA over vin and temperature, 20 seeds | 5.64 % worst (seeds 3 and 7 at -40 C, low range, 2 mA, 3.6 V, every corner); 4 of 60 runs no value | CI | open, seven recorded attempts |
| S2 | range_ready (own row) | 133.2 mV (slow_cold) | CI | closed on the schematic diff |
| R11 | diff_balance_0ma, _1ma, _20ma (own rows, sigma over 20 seeds at tt); vout_trim_mc | 0.042 / 0.042 / 0.042 uA sigma (limits 0.12 / 0.19 / 0.68), every seed from an operating point that holds; vout_trim_mc as S1 | CI | closed on the schematic diff; S1 open |
| R12 | stab prints phase_1hz_deg and judges every 0 dB crossing; loop_minimum_phase_full and _low (own rows) | phase at 1 Hz within 2.5 deg of 0 wherever the bench gives a value (41 of 42 points) | CI | closed where the bench gives a value |
| R13 | noise, every corner (stretch row) | 191 to 286 uVrms (80 uVrms aim) | CI | open: stretch row, printed |
| R14 | ota_slew_fall and ota_slew_rise (own rows); startup_low; range_switch | 1.42 / 1.49 V/us worst (slow_cold); start-up and range switch as R6, R7 | CI; boblet_ota configuration | slew closed; start-up and range switch open |
| R15 | every run of vout_trim_mc gives a value | 56 of 60 (three low-range levels still drifting at -40 C, one low range not settled at 27 C, fast_hot seed 5); no run stops on a collapsed timestep | CI | open: four runs |
| R16 | vout_trim at every corner, each held level read once it moves under 0.05 % in 5 us | 0.55 to 0.62 % | CI | closed on the schematic |
| R17 | unit tests of the exit status and the settled-Vout rows (step_settled_full and _low, iq_settled, startup_settled, range_switch_settled) | every settled row within 1.78 % | CI; tests/measure.test | closed |
| R18 | the rows of R11; undershoot rows; phase at 1 Hz | balance as R11; undershoot_full 177.3 mV, undershoot_low 193.6 mV (slow_cold) | CI | open: undershoot |
| R19 | pole table in doc/loop-plan.md beside pm_full and pm_low | worst fast-path lag 127 deg against the 125 deg budget (loop plan) | loop plan; CI | open: 2 deg over the budget |
| R20 | diff_saturation_noload (own row) | 134 mV (fast_hot) | CI | closed on the schematic |
| R21 | fast_path_sink | as R4 | CI; boblet_diff configuration | closed, schematic and extracted block |
| R22 | CI's wall and CPU time and each bench's share in the README | 116 CPU-minutes (limit 150), trim 53.1 % of the bench time; with boblet_diff extracted 337 | CI; CI, extracted diff | closed on the schematic diff; open for the extracted diff |
| S3 | release_settled_full and release_settled_low (own rows), 10 pF, no load after the release | 22.5 / 25.6 % (limit 2 %) | CI | open, not yet attempted |
| S4 | pm_full and loop_minimum_phase_full give a value at every point; servo_blk judges only operating points that hold | every pm_full point gives a value; all 61 servo_blk runs give a value | CI | closed on the schematic diff |
