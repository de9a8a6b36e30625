# BOBLET loop plan

The regulator has two loops that share the pass gate pg. The slow loop runs from the divider tap
fb through the OTA to pg and through the pass array to Vout. The fast loop runs from Vout through
the differentiator capacitor Cf into the current amplifier boblet_diff, whose class-AB output
pushes into pg as Vout rises and sinks from it as Vout falls. Its gain Ai Cf is a charge per volt
at Vout. Seen from the slow loop the pass stage is a Miller stage with Cc = Cm + Ai Cf, where Cm
is the pass block's 7 pF from pg to the drains.

## Slow loop

With gm1 the OTA transconductance, gm2 that of the enabled pass array, C1 the capacitance at pg,
CL the load and beta = 0.5 the divider ratio, the slow-loop unity gain is beta gm1 / Cc and the
split output pole gm2 Cc / (C1 CL + Cc (C1 + CL)). A current load leaves the output node with the
pass array's ro, so no resistive output pole helps, and zero load is the hardest case.

The tables below are printed by doc/loop_plan.tcl from the sizes in that script, at the typical
corner. Its gm values use the EKV interpolation with slopes and specific currents fitted to the
sg13_hv models, and its node capacitances use 1.3 fF/um2 (NMOS) and 2.1 fF/um2 (PMOS) of gate in
weak to moderate inversion plus 0.8 fF/um of drain junction.

| range | load | CL | gm1 (uS) | Cc (pF) | gm2 (mS) | slow UGF (MHz) | output pole (MHz) | pole / UGF | PM estimate (deg) |
|---|---|---|---|---|---|---|---|---|---|
| full | 0mA | 10pF | 54 | 18.6 | 0.86 | 0.23 | 8.92 | 38.8 | 89 |
| full | 0mA | 100pF | 54 | 18.6 | 0.86 | 0.23 | 1.12 | 4.9 | 78 |
| full | 0.2mA | 10pF | 64 | 18.6 | 4.73 | 0.27 | 48.92 | 178.3 | 90 |
| full | 0.2mA | 100pF | 64 | 18.6 | 4.73 | 0.27 | 6.15 | 22.4 | 87 |
| full | 2mA | 10pF | 157 | 18.6 | 22.32 | 0.67 | 230.88 | 342.5 | 90 |
| full | 2mA | 100pF | 157 | 18.6 | 22.32 | 0.67 | 29.03 | 43.1 | 89 |
| full | 20mA | 10pF | 1091 | 18.6 | 84.35 | 4.67 | 872.69 | 186.8 | 90 |
| full | 20mA | 100pF | 1091 | 18.6 | 84.35 | 4.67 | 109.74 | 23.5 | 88 |
| low | 0mA | 10pF | 14 | 14.6 | 0.12 | 0.07 | 1.21 | 16.3 | 86 |
| low | 0mA | 100pF | 14 | 14.6 | 0.12 | 0.07 | 0.15 | 2.0 | 64 |
| low | 0.2mA | 10pF | 40 | 14.6 | 2.24 | 0.22 | 22.45 | 104.3 | 89 |
| low | 0.2mA | 100pF | 40 | 14.6 | 2.24 | 0.22 | 2.80 | 13.0 | 86 |
| low | 2mA | 10pF | 273 | 14.6 | 8.44 | 1.49 | 84.50 | 56.9 | 89 |
| low | 2mA | 100pF | 273 | 14.6 | 8.44 | 1.49 | 10.54 | 7.1 | 82 |

## Fast path

The current amplifier's input x is the source node of a complementary common gate (MN, MP). An
NMOS amplifier MA1/MA2 with its gate on x drives both common-gate gates, through the diodes MBN
and MBP, so x is regulated with a local loop gain k. At frequencies below the gate nodes' poles
x sees (1 + alpha)(gm_a1 + gm_a2); above them it falls back to the bare common gate. Each side
then has two mirrors: the sink path a 1:1 PMOS mirror (dn) and a 1:6 NMOS mirror (nd2), the push
path a 3/4 NMOS mirror (dp) and a 1:6 PMOS mirror (pd2). The table lists every node of the fast
path with its current and gate area.

| range | node | devices | current (uA) | gate area (um2) | C (fF) | gm (uS) | pole (MHz) |
|---|---|---|---|---|---|---|---|
| full | gn | BN, MN | 0.33 | 9.8 | 21 | 8.2 | 62.4 |
| full | gp | BP, MP | 0.33 | 16.0 | 39 | 7.6 | 30.7 |
| full | dn | PD, PC, BC | 1.60 | 25.6 | 63 | 26.0 | 65.4 |
| full | nd2 | ND2, SK | 1.60 | 10.5 | 24 | 16.1 | 108.1 |
| full | dp | ND, NC, BT | 1.60 | 60.0 | 89 | 40.4 | 71.8 |
| full | pd2 | PD2, PU | 1.60 | 14.0 | 41 | 12.6 | 49.0 |
| full | x | Cf, MA1, MA2 | 2.00 | 18.0 | 2380 | 139.1 | 9.3 |
| full | k | MA against MBN, MBP | | | | 1.76 | |
| full | input pair | w0 21.1 MHz, Q 0.59, zero 85 MHz | | | | | |
| low | gn | BN, MN | 0.08 | 9.8 | 21 | 2.3 | 17.3 |
| low | gp | BP, MP | 0.08 | 16.0 | 39 | 2.1 | 8.4 |
| low | dn | PD, PC, BC | 0.40 | 25.6 | 63 | 8.7 | 21.8 |
| low | nd2 | ND2, SK | 0.40 | 10.5 | 24 | 6.5 | 43.8 |
| low | dp | ND, NC, BT | 0.40 | 60.0 | 89 | 11.0 | 19.6 |
| low | pd2 | PD2, PU | 0.40 | 14.0 | 41 | 5.3 | 20.6 |
| low | x | Cf, MA1, MA2 | 0.50 | 18.0 | 1600 | 51.3 | 5.1 |
| low | k | MA against MBN, MBP | | | | 2.36 | |
| low | input pair | w0 7.8 MHz, Q 0.74, zero 28 MHz | | | | | |

The input node is the dominant pole of the amplifier in both ranges. Its regulation gain k is
1.8 (full) and 2.4 (low), because MA runs in moderate inversion to place x one Vgs above ground.
Closed, the input pair is second order with Q 0.59 (full) and 0.74 (low), taking the slower gate
node as the amplifier's pole, and a zero at (1 + k) times that pole; the table carries the pair
as one lag.

## Phase budget at the crossover

The loop gain used here is the OTA's current beta gm1 / s beside the fast path's, through the
pass stage (its pole gm2 Cm / (C1 CL + Cm (C1 + CL)) and its right-half-plane zero gm2 / Cm), over
Cm. The lags are read at the crossover of that whole loop, every pm_full and pm_low case. The
sink and push mirror columns are each path's two poles; the input column holds what the mirrors
and pg leave, which is the input node, its gate nodes and the OTA path.

| range | load | CL | Ai Cf (pF) | plateau | pg pole (MHz) | crossover (MHz) | input and OTA (deg) | sink mirrors (deg) | push mirrors (deg) | pg and zero (deg) | sum (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| full | 0mA | 10pF | 11.6 | 1.66 | 7.4 | 8.9 | 39 | 12 | 17 | 74 | 127 |
| full | 0mA | 100pF | 11.6 | 1.66 | 0.9 | 1.3 | 21 | 2 | 3 | 60 | 83 |
| full | 0.2mA | 10pF | 11.6 | 1.66 | 40.7 | 15.9 | 57 | 22 | 31 | 30 | 111 |
| full | 0.2mA | 100pF | 11.6 | 1.66 | 4.9 | 6.0 | 30 | 8 | 12 | 54 | 93 |
| full | 2mA | 10pF | 11.6 | 1.66 | 192.0 | 18.5 | 61 | 25 | 35 | 8 | 97 |
| full | 2mA | 100pF | 11.6 | 1.66 | 23.1 | 14.7 | 55 | 20 | 28 | 34 | 111 |
| full | 20mA | 10pF | 11.6 | 1.66 | 725.7 | 28.6 | 65 | 38 | 52 | 3 | 110 |
| full | 20mA | 100pF | 11.6 | 1.66 | 87.5 | 27.5 | 64 | 37 | 50 | 18 | 123 |
| low | 0mA | 10pF | 7.6 | 1.09 | 1.0 | 0.6 | 17 | 3 | 4 | 45 | 65 |
| low | 0mA | 100pF | 7.6 | 1.09 | 0.1 | 0.1 | 44 | 1 | 1 | 53 | 98 |
| low | 0.2mA | 10pF | 7.6 | 1.09 | 19.3 | 4.5 | 40 | 18 | 26 | 18 | 78 |
| low | 0.2mA | 100pF | 7.6 | 1.09 | 2.3 | 1.6 | 26 | 6 | 9 | 35 | 68 |
| low | 2mA | 10pF | 7.6 | 1.09 | 72.6 | 8.8 | 61 | 33 | 47 | 10 | 107 |
| low | 2mA | 100pF | 7.6 | 1.09 | 8.7 | 6.7 | 56 | 26 | 37 | 39 | 124 |

By hand the worst sum of lags is 127 degrees, at zero load, 10 pF and the full range, where the
pass pole at 7 MHz alone takes 74 degrees. That is 2 degrees over the 125-degree budget. The stab
bench reads 62.9 degrees of phase margin at that point, so 117 degrees of lag, inside it. Every
other case is at 124 degrees or less by hand.

## Against the stab bench

Phase margin, hand (180 degrees less the sum of lags) against the stab bench at tt (schematic,
`signoff sim signoff/boblet.toml stab --corner tt` on the current netlist):

| range | load | CL | hand (deg) | stab bench (deg) |
|---|---|---|---|---|
| full | 0mA | 10pF | 53 | 62.9 |
| full | 0mA | 100pF | 97 | 102.2 |
| full | 0.2mA | 10pF | 69 | 62.0 |
| full | 0.2mA | 100pF | 87 | 81.3 |
| full | 2mA | 10pF | 83 | 71.6 |
| full | 2mA | 100pF | 69 | 60.1 |
| full | 20mA | 10pF | 70 | 69.0 |
| full | 20mA | 100pF | 57 | 60.4 |
| low | 0mA | 10pF | 115 | 116.8 |
| low | 0mA | 100pF | 82 | 66.3 |
| low | 0.2mA | 10pF | 102 | 95.4 |
| low | 0.2mA | 100pF | 112 | 121.7 |
| low | 2mA | 10pF | 73 | 72.9 |
| low | 2mA | 100pF | 56 | 67.3 |

The hand estimate is within 12 degrees of the bench at 13 of the 14 points. The exception is the
low range at zero load and 100 pF (hand 82, bench 66 degrees), where the slow loop crosses at
120 kHz and the servo's parallel path, whose unity gain lies near 30 kHz, adds a lag that the
table leaves out. The table also places the 20 mA crossovers at 28 MHz against the bench's
15 MHz, since it lets the OTA's gm1 act up to the crossover and has no OTA output pole; the
margins still agree there, because the fast path's lag dominates either way.

## Sizing history

Shorter mirror devices (0.5 um) made the fast path faster but raised Ai Cf to 16 pF through
drain-induced barrier lowering, which moved the crossover to 10-24 MHz and cut the phase margin
to 4.8 degrees at 10 pF and 200 uA in the low range. The plateau Ai Cf / Cm sets where the loop
crosses, so Cf was then split per range (2.28 pF full, 1.50 pF low), see the design notes.
