# BOBLET loop plan

The regulator has two loops that share the pass gate pg. The slow loop runs from the divider tap
fb through the OTA to pg and through the pass array to Vout. The fast loop runs from Vout through
the differentiator capacitor Cf into the common-gate stage, whose current is mirrored with gain Ai
into a sink on pg. Seen from the slow loop, the fast loop makes the pass stage a Miller stage with
an effective capacitance Cc = Ai x Cf from Vout to pg, so the OTA output pole splits away from the
output pole.

## Pole estimates

With gm1 the OTA transconductance, gm2 that of the enabled pass array, C1 the capacitance at pg,
CL the load capacitance and beta = 0.5 the divider ratio:

| quantity | estimate |
|---|---|
| slow-loop unity gain | beta x gm1 / Cc |
| split output pole, also the fast loop's crossover | gm2 x Cc / (C1 x CL) |
| common-gate input pole | gm_cg / Cf |
| phase margin | 90 deg - atan(UGF / output pole) - atan(output pole / CG pole) |

For 45 degrees the split output pole must lie well above the slow-loop unity gain, so
Cc^2 >= 2 beta gm1 C1 CL / gm2 is needed, and the common-gate pole must lie at least three times
above the fast loop's crossover. Zero load is the hardest case, because gm2 is then that of the
bleed current alone (35 uA full range, 5 uA low range). A current load leaves the output node with
the pass array's ro, so no resistive output pole helps.

## Table

The table below is printed by doc/loop_plan.tcl from the sizes in that script; its gm values use
the EKV interpolation with n = 1.4. C1 is 11 pF in the script (the 6 pF pg capacitor plus the
gates of the enabled segments); the stab bench sees more, because the gates of disabled segments
stay on pg.

TABLE

## Against the stab bench

COMPARISON
