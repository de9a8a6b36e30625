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
the EKV interpolation with n = 1.4. With the pass block's 7 pF Miller capacitor Cm beside the
fast path, the effective Miller capacitance is Cc = Cm + Ai x Cf (Ai = 12, Cf = 0.92 pF full and
1.09 pF low). C1 is 3.5 pF of gates and wire, and the split pole uses the full two-stage form
gm2 Cc / (C1 CL + Cc (C1 + CL)), since Cc is now larger than C1.

| range | load | CL | gm1 (uS) | Cc (pF) | gm2 (mS) | slow UGF (MHz) | output pole (MHz) | CG pole (MHz) | pole / UGF | CG / UGF | PM estimate (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| full | 0mA | 10pF | 85 | 18.0 | 0.93 | 0.38 | 9.55 | 10.0 | 25.4 | 26.4 | 86 |
| full | 0mA | 100pF | 85 | 18.0 | 0.93 | 0.38 | 1.20 | 10.0 | 3.2 | 26.4 | 70 |
| full | 0.2mA | 10pF | 96 | 18.0 | 5.12 | 0.43 | 52.80 | 11.9 | 124.1 | 27.9 | 87 |
| full | 0.2mA | 100pF | 96 | 18.0 | 5.12 | 0.43 | 6.63 | 11.9 | 15.6 | 27.9 | 84 |
| full | 2mA | 10pF | 196 | 18.0 | 24.45 | 0.87 | 252.05 | 29.2 | 290.8 | 33.7 | 88 |
| full | 2mA | 100pF | 196 | 18.0 | 24.45 | 0.87 | 31.66 | 29.2 | 36.5 | 33.7 | 87 |
| full | 20mA | 10pF | 1197 | 18.0 | 92.94 | 5.28 | 958.04 | 202.3 | 181.4 | 38.3 | 88 |
| full | 20mA | 100pF | 1197 | 18.0 | 92.94 | 5.28 | 120.36 | 202.3 | 22.8 | 38.3 | 86 |
| low | 0mA | 10pF | 22 | 20.1 | 0.13 | 0.09 | 1.36 | 2.1 | 15.9 | 24.7 | 84 |
| low | 0mA | 100pF | 22 | 20.1 | 0.13 | 0.09 | 0.17 | 2.1 | 2.0 | 24.7 | 61 |
| low | 0.2mA | 10pF | 49 | 20.1 | 2.46 | 0.20 | 25.65 | 5.4 | 131.2 | 27.4 | 87 |
| low | 0.2mA | 100pF | 49 | 20.1 | 2.46 | 0.20 | 3.23 | 5.4 | 16.5 | 27.4 | 84 |
| low | 2mA | 10pF | 299 | 20.1 | 9.30 | 1.19 | 97.08 | 34.6 | 81.8 | 29.1 | 87 |
| low | 2mA | 100pF | 299 | 20.1 | 9.30 | 1.19 | 12.24 | 34.6 | 10.3 | 29.1 | 82 |

## Against the stab bench

Phase margin in degrees at tt, hand estimate from the table against the stab bench (schematic,
the CI run named in the README):

| range | CL | 0 | 200 uA | 2 mA | 20 mA |
|---|---|---|---|---|---|
| full | 10 pF | 86 / 91.2 | 87 / 99.0 | 88 / 118.8 | 88 / 137.0 |
| full | 100 pF | 70 / 100.9 | 84 / 100.1 | 87 / 107.1 | 86 / 128.1 |
| low | 10 pF | 84 / 70.9 | 87 / 58.3 | 87 / 52.1 | |
| low | 100 pF | 61 / 89.4 | 84 / 84.8 | 82 / 76.4 | |

The hand table follows the slow loop only. The stab bench cuts both loops at once, and its
crossing is set by the fast path (its unity-gain frequency is 1 to 30 MHz, against 0.1 to 5 MHz
for the slow loop above), so margins above 90 degrees appear where the fast path's Ai Cf / Cm
plateau crosses 0 dB. The worst measured points are the low range at 10 pF and 200 uA to 2 mA,
where the table misses the common-gate path's roll-off near the fast crossover. The low range
at 10 pF has only 5.1 to 6.4 dB of gain margin at tt (stab bench, same run).

The first sizing (Ai = 8, Cf = 0.15 pF low and 0.38 pF full, a 6 pF pg capacitor and no Cm)
gave a table with 2 to 22 degrees in the low range at 100 pF, and the stab bench measured 1 to
21 degrees there; that agreement led to the present sizes (design notes).
