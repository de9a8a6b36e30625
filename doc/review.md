# BOBLET review table

Each finding of the design review (design_review.rst) is closed by a test or a run. This table
gives, for each, the test, the figure it gave, the run that made it and its status. Figures are
from the schematic unless a row says otherwise; no block is drawn yet. "CI" is the `signoff run`
of the last CI run (the README names it), "sim" is a `signoff sim` run of one bench while
designing.

| id | test or run | figure | run | status |
|---|---|---|---|---|
| R1 | pm_full at zero load, every corner; ota_saturation_noload (own row) at fast_hot | PM_R1; OTA margin at zero load, fast_hot: OTA_NOLOAD | CI | PM_R1_STATUS |
| R2 | pm_full at 200 uA, 2 mA and 20 mA | PM_R2 | CI | PM_R2_STATUS |
| R3 | every pm_low point; range_switch | PM_R3; range_switch RS_WORST | CI | open: range_switch unmet |
| R4 | diff_blk: fast_path_sign and fast_path_sink (own rows); overshoot rows | pg falls SIGN as Vout falls 150 mV in 40 ns; sink SINK within 40 ns (50 uA needed) | CI | open: sign shown, sink short of 50 uA |
| R5 | pass_saturation and loop_gain_dc at slow_cold; pm_full at 200 uA and 2 mA | pass margin PASS_SAT, loop gain LG_DC, OTA margin OTA_SAT at 1.8 V, 20 mA, slow_cold | CI | open: OTA out of saturation at that point |
| R6 | range_switch at 10 and 100 pF on every corner | RS_ALL | CI | open |
| R7 | startup_overshoot (own row, 60 mV) at 10 and 100 pF; startup rows | overshoot SU_OVER; start-up SU_FULL full range, SU_LOW low range | CI | SU_STATUS |
| R8 | a recorded SOA run at vin 3.6 V, fast_hot | not run | none | pending (soa-run) |
| R9 | trim bench: step_min_pct and step_max_pct over the 16 codes | STEPS | CI | closed |
| R10 | CI's sign-off time in the README | CI_TIME | CI | CI_STATUS |

The trim bench became two short transients instead of DC points (design notes), because DC
points do not converge in this circuit. R10's time budget is read against that bench.
