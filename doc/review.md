# BOBLET review table

Each finding of the design review (design_review.rst) is closed by a test or a run. This table
gives, for each, the test, the figure it gave, the run that made it and its status. Figures are
from the schematic unless a row says otherwise; no block is drawn yet. "CI" is the `signoff run`
of the last CI run (the README names it), "sim" is a `signoff sim` run of one bench while
designing.

| id | test or run | figure | run | status |
|---|---|---|---|---|
| R1 | pm_full at zero load, every corner; ota_saturation_noload (own row) at fast_hot | pm_full at zero load 89.8 deg worst (slow_cold, 10 pF); OTA margin at zero load, fast_hot: 192 mV | CI | closed on the schematic |
| R2 | pm_full at 200 uA, 2 mA and 20 mA | pm_full 99.0 to 138 deg at 200 uA to 20 mA, every corner | CI | closed on the schematic |
| R3 | every pm_low point; range_switch | pm_low 51.2 deg worst on 17 of 18 points (one gave no value); range_switch 293 mV (limit 40) | CI | open: range_switch unmet |
| R4 | diff_blk: fast_path_sign and fast_path_sink (own rows); overshoot rows | pg falls 37.8 to 94.9 mV as Vout falls 150 mV in 40 ns; sink 15.3 to 36.8 uA within 40 ns (50 uA needed) | CI | open: sign shown, sink short of 50 uA |
| R5 | pass_saturation and loop_gain_dc at slow_cold; pm_full at 200 uA and 2 mA | pass margin 270 mV, loop gain 42.0 dB, OTA margin -156 mV at 1.8 V, 20 mA, slow_cold | CI | open: OTA out of saturation at that point |
| R6 | range_switch at 10 and 100 pF on every corner | 124 to 293 mV over the three corners, 10 and 100 pF | CI | open |
| R7 | startup_overshoot (own row, 60 mV) at 10 and 100 pF; startup rows | overshoot 0.24 mV worst; start-up 11.5 us worst full range, 30.5 us worst (slow_cold, no load) low range | CI | open: overshoot closed, startup_low unmet |
| R8 | a recorded SOA run at vin 3.6 V, fast_hot | not run | none | pending (soa-run) |
| R9 | trim bench: step_min_pct and step_max_pct over the 16 codes | 0.92 to 1.05 % a code (tt and slow_cold; fast_hot gave no value) | CI | closed |
| R10 | CI's sign-off time in the README | 2441 s for make test on 8 cores | CI | closed (under 120 minutes; above the 30-minute aim) |

The trim bench became two short transients instead of DC points (design notes), because DC
points do not converge in this circuit. R10's time budget is read against that bench.
