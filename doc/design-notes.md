# BOBLET design notes

Each entry is a failure met while building the circuit or its benches, with its cause and the fix
that went in. Figures are from the schematic at the typical corner (tt, 3.3 V, 27 C) unless an
entry says otherwise.

## Circuit, first cut

**Bias tree, mirror error.** The first bias tree was a plain NMOS mirror. Its outputs moved by
more than the 5 % budget between 1.8 V and 3.6 V, because the output devices saw the full supply
change on their drains. The tree is now cascoded, with the cascode gate taken from the 1 uA
reference through 250 kohm of rppd. The block bench (bias_blk) reads 4.1 % worst error over the
three corners.

**Control block, late pull-up release and crowbar current.** In the first control block the pg
pull-up let go after Vout had already started to rise, and the timer Schmitt triggers drew
current while their inputs sat mid-rail. The release timer now fires 0.55 to 0.94 us after enable,
and the timer Schmitt triggers use long devices (L = 2 and 4 um) to cap the current.

**Divider, phase lag at fb.** The string's own spread capacitance (about 1 pF) against its
240 kohm lagged fb by 23 degrees at 1 MHz, inside the loop's bandwidth. Two cmim now make fb a
capacitive 0.5 divider of Vout above about 250 kHz (5.0 pF from Vout, 4.67 pF to ground, the
difference being the fb load), so the divider stays flat through the unity-gain frequency.

**Divider, simulation time.** The string was first written as 2046 unit resistors. Every bench
ran about five times slower. The generator now merges the units between two taps into one bar of
the same total length (head length 0.2709 um per merged unit), so the ratios are unchanged and the
string has 17 elements.

**Push and sink mismatch in the current amplifier.** The first current amplifier took its push
source from a plain PMOS mirror and its sink from a plain NMOS mirror. Channel-length modulation
made their DC currents differ by several percent of the OTA output current, which moved Vout with
load. The first cut then cascoded the sink, with the cascode gate from a stacked diode, and took
the push source from a replica common-gate stage at the same bias. The old diff_blk read a DC
balance of 0.3 nA at one seed, but mismatch still left microamps (next section).

**Missing ibd wire.** The differentiator's fixed bias input was left unconnected in the first top
level. The common-gate stage then ran on the tracking current alone and the loop had no fast path
at light load. The top now wires ibd from the bias block.

**Positive loop through the tracking bias.** The load-tracking bias raises the sink through the
fast common-gate path, but the push through its slower replica. A bias step therefore pulled pg
down before the push caught up, which raised the load current and the bias further. A 1 us RC
filter (2 x 240 squares of rppd and 1.9 pF of cmim) now sits between the sense device and both
tracking sinks.

**Operating point stuck at 20 mA.** With the OTA tail fixed at 4 uA, the OTA output branches could
not supply the DC error left by the 20 mA tracking currents, and the full load latched the output
low. The OTA then got a load-tracking tail (1/250 of the enabled pass width), so its gm and output
current rose with load. That tail has since been removed (Load-tracking tail removed, below).

**Output collapse at low vin and 20 mA.** The trim bench's held walk showed Vout falling to
0.67 V at 2.4 V and 20 mA at tt, and to about zero at 1.8 V. Two causes stacked up. The OTA's
diode loads (2 x 4 um) carried 26 uA from the load-tracking tail, so their Vgs rose to within
50 mV of the tail node and the input pair went into triode; the OTA then could not steer its
tail. The current amplifier's reference cascode was a stacked diode, two Vgs above ground, which
left the PMOS mirror feeding it near triode and made the sink's floor about 1 V, while pg sits
near 0.7 V at 20 mA and 1.8 V; the push then exceeded the sink by 13 uA. The OTA loads and output
mirrors are now 8 x 4 um (two fingers), and every mirror of the current amplifier is a wide-swing
cascode: cascode gates from diodes of about a fifth of the W/L, fed by the fixed bias plus a copy
of the common-gate current, so they follow the load and start up. The push source's replica now
has the same PMOS cascode mirror as the sink's path, so both common-gate stages see the same drain
level. In the final circuit the trim bench's held walk (CI run, tt, schematic) reads 1.202, 1.192 and 1.177 V at 1.8 V and 20 mA at -40, 27 and 85 C, and the whole bench 0.85 % worst at 3.3 V. A first wide-swing version with
the cascode bias at a quarter W/L left the bottom devices so near triode that a 10 mV difference
between nd and kc put the sink 2 % above the push, and Vout 2.9 % high.

**Low range and light load unstable.** The stab bench first read 1 to 21 degrees of phase margin
in the low range. The hand pole table gave the cause: Ai x Cf was 1.2 pF in the low range, while
2.5 pF at 1 mA and more than 10 pF at zero load with 100 pF were needed against about 9 pF at pg.
Three changes closed it at tt. The 6 pF pg-vin capacitor went, since it only slowed pg (C1 is now
3 to 4 pF of gates and wire). Ai rose from 8 to 12 and Cf to 0.92 pF, with a 0.17 pF section
joined in the low range, so Ai x Cf is 11 pF full and 13 pF low. A 7 pF cmim (Cm) from pg to the
pass drains makes the array a local integrator where gm2 is much larger than s CL, so the loop
gain levels off at Ai Cf / Cm (1.6 full, 1.9 low) instead of rising with gm2 / CL.

**Miller capacitor on the wrong side.** Cm first went from pg to vsns, on the load side of the
Tian probe. With the pass drains cut, divider, OTA, pg and Cm then formed a positive loop, and the
cut loop gain had right-half-plane poles. Cm now sits on the pass drains, like the array's own
gate-drain capacitance, and the probe cuts the OTA and common-gate loops.

**Ai x Cf close to Cm.** With the two nearly equal, the loop gain lay flat near 0 dB over a decade,
and the phase margin jumped between 25 and 124 degrees with a few tens of femtofarads at vout.
Ai x Cf / Cm is now held between about 1.5 and 2. At 2.4 the crossover fell into the common-gate
path's roll-off, and the low-range margin at 2 mA, 10 pF dropped to 53 degrees.

**OTA tracking tail too large in the full range.** At 1/100 of the array the tracking tail put the
OTA loads' drains above the pair's common source at 20 mA, and Vout rose to 1.47 V. The tracking
tail was then cut to 1/100 of segment 0 in the low range, for the low-range undershoot, and 1/250
of the array in the full range. It has since been removed.

**Push source too slow or too fast.** The push source follows the tracking bias through its
replica, the sink through the fast common-gate path. With 13 x 128 um2 of gate on dq the push
lagged on load release, drove pg up, and Vout fell 0.59 V after the release edge. With a fast push
(16u/2u) the overshoot rose to 165 mV; with W/L 2 (8u/4u) the DC balance at 20 mA was 0.4 % off.
The first cut kept its push devices at 19u/2.4u (W/L 8).

**Offset from a smaller low-range tail.** Halving the OTA tail in the low range helped the phase
margin, but the remaining push and sink mismatch then put Vout 2 % high at 10 uA. The tail has two
bias units (4 uA full, 1 uA low), as before. A third unit would shrink that error, but it costs the
1 uA left in the low-range ground-current budget, so the error is left to the current amplifier's
DC servo.

**Load-tracking tail removed.** The OTA's tracking tail (gate on pg) closed a local loop around pg:
a lower pg raised the tail, and the tail raised whatever net current the OTA was giving pg. Its
gain is gm of the sense device times the resistance at pg times the share of the tail that reaches
the output. A hand estimate at 20 mA with the present current amplifier gives 0.37 mS times about
45 kohm (the 449 uA push at an Early voltage of about 20 V) times 1.4 % (1.15 uA of net OTA current
against 84 uA of tail), about 0.23 before any mismatch of the output mirrors, and a few percent of
that mismatch takes it past 0.3. The tail is now two fixed bias units and nothing that follows pg
reaches it. The price is paid at load while the present current amplifier is in place. The OTA must
supply the amplifier's net DC current into pg (1.15 uA at 20 mA, 0.16 uA at 2 mA in the low range,
printed by the previous OTA in by-hand runs of the start-up deck at tt) from 2.7 uA or 0.7 uA of
output range instead of 84 or 21 uA, so Vout settles 6.8 % high at 20 mA and 2.8 % high at 2 mA
(startup bench), the whole bench reads 6.37 %, loop_gain_dc reads 27.2 dB at slow_cold (Vout 1.154
V), and undershoot_full, undershoot_low and overshoot_low read 170.5, 187.4 and 161.3 mV (each
`signoff sim` at tt unless named, schematic). These stay open until the rebuilt current amplifier's
servo nulls the OTA's output current.

**Output boost that rang at zero load.** The first boost had a dead zone of 15 mV at the inputs and
one x75 mirror into pg. In the whole circuit at tt, low range and no load, it set up a relaxation
cycle, Vout swinging from 1.14 to 1.29 V with 100 pF (period about 25 us). With the faster mirrors
of the next entry the 100 pF case settled, but 10 pF still cycled by about 200 mV (period 1.5 us).
Inside the dead zone the OTA gives under 0.15 uA, so pg stayed wherever a boost event left it, and
the source boost drove pg all the way to vin; Vout then drifted across the dead zone on the bleed
current before pg came back, and the other boost fired. The dead zone is now nUT ln 6, about 60 mV
at the inputs (the clamps copy the far side's load at 3x), so an event's rebound no longer reaches
the other threshold. With the wider dead zone the start-up at tt settles in 15.8 us (100 pF) and
18.1 us (10 pF) without a cycle.

**Boost slow to let go.** With one x50 mirror, about 100 um2 of gate sat on the boost device's
drain against its 0.33 uA, so the boost decayed hyperbolically once the error reversed: 164 ns to a
tenth in the sink direction, while pg kept slewing at 2 V/us. The sink boost is now three small
mirrors (5 x 2 x 5) and lets go in 66 ns, the source boost (5 x 10) in 64 ns (block deck run by
hand at tt, input back to balance in 10 ns).

**Boost strength spread over corners.** A 1 um diode against 5 um fingers, at L = 0.5 um, gave a
mirror gain of 64 at tt and 32 at slow_cold (40 drawn), from narrow-width and drain-induced
effects. The fall slew at slow_cold was then half that at tt (0.91 against 1.78 V/us), and a boost
strong enough for slow_cold was strong enough at tt to set up the cycle above. Every boost mirror
is now of equal 2 um fingers, NMOS at L = 1 um. ota_blk reads 2.27 and 1.96 V/us (fall, rise) at
tt, 1.46 and 1.42 at slow_cold and 2.43 and 2.10 at fast_hot.

**OTA output source out of saturation at vin - 0.15 V.** At 16u/2u the PMOS output source had Vsd -
Vdsat = -1.7 mV at vin - 0.15 V on the full-range current at fast_hot. The source and its diode are
32u/2u, +12 mV at that point.

**Start-up overshoot at 10 pF in the low range (closed).** startup_overshoot reads 224.8 mV at tt, 10
pF, range 0 (5.9 mV at 100 pF). About 0.8 us after en rises, the current amplifier's sink mirror
wakes with a pulse of about 120 uA x 12 for some 10 ns. With the 1 uA OTA, pg was still near vin
then; the pulse took it to the pass threshold and Vout rose to 0.6 V, under its final value. With
the boost, pg is already near the threshold, the pulse takes it well past it, and Vout rises to
1.43 V. The fix belongs to the current amplifier's start-up.
In the clean-clone CI run of 56e1afa (core extracted) startup_overshoot reads 59.0 mV at worst, at fast_hot, 100 pF, low range.

**Range switch not limited by the OTA (open).** range_switch reads 277 mV (100 pF) and 295 mV (10
pF) at tt with the boost, against 217 mV (100 pF) with the previous OTA in a by-hand rerun of the
same deck. The worst moments are the fen edges, which kick Vout by about 120 mV at once (Cf
section, bleed leg, bias step), and the nine segments joining while pg still sits at its low-range
level. The errors at fb stay near the 60 mV threshold, so the boost adds little, and without the
tracking tail the OTA has 1 uA instead of 10 uA at 1 mA to recover with.

## Current amplifier, Revision 2

Figures in this section are from `signoff sim` runs of one bench at a time on the schematic.

**PMOS common gate cut off by its body.** The first operating point of the class-AB input had
every common-gate device off and x floating at 0.78 V. With its body on vin and its source on x,
the PMOS common gate's threshold rose by the body effect beyond the gate drive it had. MP and
MBP now sit in a well of their own tied to x, whose junction is counted in the wire load on x.

**Servo reset switch that could not pass its level.** A PMOS reset switch on srv passed the
reset level of about 0.5 V at 1.8 V, ss, -40 C with 0.5 V of gate drive, against a threshold
near 0.8 V, so srv sank to ground. Every switch on the servo node is now a transmission gate.

**Servo device with no headroom at 1.8 V.** The servo was first a PMOS with rhigh degeneration
from vin, feeding the push diode. At 1.8 V, ss, -40 C its resistor drop and Vsg left its replica's
current sink in triode. The servo is an NMOS with its degeneration to ground, adding current to
the push path's PMOS diode; srv then sits 0.9 to 1.45 V above ground at the three corners.

**Mirrors with short devices.** With 0.5 um copies the fast path was 25 % faster, but the NMOS
copy of the push path carried 1.7 times its diode instead of 0.75 times (drain-induced barrier
lowering at 2.4 V against 0.6 V on the diode), and a copy with a longer channel than its diode
carried 56 % of it. The push then exceeded the sink by 4 to 6 uA at the servo's reset state, more
than the servo's range. It sat at its rail and Vout stopped at 1.09 V after enable. Every mirror
now has one length, NMOS copies 1 um, PMOS 0.8 um, the common-gate pair 0.7 um; the push and sink
then agree within 0.7 uA over 1.8 to 3.6 V and the three corners with the servo held.

**Faster fast path, smaller phase margin.** The 0.5 um mirrors also raised Ai Cf to 16 pF. The
loop crossed at 10 to 24 MHz, where every pole of the path lags, and the stab bench read 4.8
degrees at 10 pF, 200 uA in the low range (25 degrees at 10 pF, 2 mA). The plateau Ai Cf / Cm
decides where the loop crosses, so the low range, which runs a quarter of the current, now has
two thirds of Cf (1.50 pF against 2.28 pF). pm_low then reads 66 to 122 degrees at tt.

**Parked Cf section on the bias line.** The Cf section that is out in the low range was first
parked on the ibd diode. Its current then modulated every bias of the block, and the fast path's
phase turned by 39 degrees at 1 MHz. The park node is now a copy of the ibd voltage behind
rhigh and 1 pF of cmim.

**Servo windup at start-up.** While the OTA slews pg down after enable, the sink replica wins,
so srv fell to ground, the servo switched off, and it came back only at the OTA's small residual
current over 10 pF. Start-up overshot by 83 to 85 mV and took 23 us (full) and 44 us (low) at no
load. Holding srv at a weak replica of the servo device while pu was low did not help, since the
replicas pulled the replica node to ground as well. The replicas are now cut off the integrating
node during reset, which is precharged from a 12x copy of the servo device and its resistor,
fed 4 uA only while reset lasts; reset ends about 10 us after pu rises, through an rhigh and
cmim delay. Start-up then takes 8.9 to 11.2 us in the full range with 7.6 mV of overshoot. In
the low range, where the 1 uA OTA tail slews pg for about 14 us, the servo is released before
regulation and still winds; startup_low reads 27.3 us and the overshoot 54.5 mV at no load.

**Boost too late at slow_cold.** The first sink-only boost compared a copy of the sink path's
input with a fixed sink from ibd. At slow_cold the quiescent is lower against ibd, so the
threshold lay at 4.3 times it, and the boost node had to rise from ground to the cold threshold
of about 0.75 V with less than 1 uA. fast_path_sink read 25.5 uA at 40 ns. The threshold is now
three quarters of the push path's input current, which falls as the sink path's rises, with a
half copy of the sink input against it and 24x of the excess sunk from pg. diff_blk reads 123.5
(tt), 62.4 (slow_cold) and 123.4 uA (fast_hot). With a quarter copy against three quarters, a
margin of 3x at rest, it read 25.5 uA at slow_cold, so the boost now starts once the sink input
is about 1.4 times its quiescent on an edge that the input splits 4:1, not at 3 times.

**Block bench without the pass array.** The old diff_blk held pg at 2.2 V at every corner, 0.4 V
above vin at slow_cold. pg is now the real pass gate, set by a slow bench integrator to the
level at which the array carries 20 mA (0.58 V at slow_cold, 2.20 V at tt, 2.61 V at fast_hot).
The integrator also supplies the block's DC current through its 10 kohm, so its first gain of
1e-4 left 3.2 mA of load error; it now has unity gain into 10 uF. The divider-side 10 ohm at vsns
let the array's milliamps halve the 150 mV edge, so the bench now drives vsns through 0.1 ohm.

**Operating-point figures lost in the balance bench.** servo_blk prints figures from its
operating point and then runs a short transient. Vectors made after `op` belong to its plot, so
they vanished once the transient opened a new one. The op figures are printed before the
transient, and the drift refers to them through `op1`.

**Start-up cycle at zero load, 10 pF, full range.** After enable with no load and 10 pF, Vout
peaked at 1.522 V and ended at 1.386 V at 50 us (startup, tt, range 1, 10 pF, schematic; 48.9 us
to settle, 135.2 mV of overshoot), and the stab bench's settling transient at that point ended at
1.450 V. The waveform is a relaxation cycle of about 200 ns that begins with the first edges after
enable, long before the servo is released. Each time pg comes up to vin the bleed pulls Vout down
at about 3 V/us, the differentiator reads that as a load step, and the sink boost drives pg to
2.67 V. The pass then lifts Vout by some 300 mV, past the OTA's source-boost threshold, and the
OTA drives pg back to vin. The servo is not the cause. With sv frozen at its reset level the same
run cycles exactly as before (Vout 1.205 to 1.516 V from 10 us on), with the boost's drain taken
off pg it settles at 1.197 V, and with the boost held off until 20 us and then released it stays
settled. The servo only winds to its rail (sv at 3.29 V) because Vout sits high on average. The
sink boost is now held off from the release of the pg pull-up to the release of the servo, by a
series pair on nb gated by pu and relb. With pu low the pair is off, so the block bench, which
holds pu low, still sees the boost. startup at tt now reads 9.3 us and 5.4 mV at 10 pF in the full
range, and Vout ends at 1.196 V. The low range is unchanged by the hold (22.0 against 22.1 us at
100 pF, 23.9 against 24.2 us at 600 ohm, each startup at tt, schematic, before and after).
fast_path_sink reads 62.3 uA at slow_cold against 63.3 uA before, the cost of one drain on nb
(diff_blk, schematic).

**Kick at the servo's release.** Once the boost was held, the release itself moved Vout by 22 mV
at 10 pF (1.196 to 1.175 V within 100 ns) and lifted nb to 0.27 V. The precharge switch cut
XMpre1's 4 uA at once, pre1 jumped from 1.66 V to vin, and XMpre1's gate charge lifted the bias
line pb by 33 mV for some 50 ns, so the push dropped. The switch's gate now follows rel through
1.1 Mohm of rhigh into 0.5 pF of cmim and opens over about 0.5 us, after the replica switches
have moved. pb then moves by 2 mV and Vout by under 2 mV (startup deck at tt, 10 pF, full range,
run by hand on the schematic).

**Boost hold on the drawn block.** On the extracted layout the hold costs sink current,
because the block is redrawn around the new devices and every fast-path net gains 2 to 3 fF,
and because the bench holds pu low, which leaves the pair's middle node (19 fF) on nb.
fast_path_sink reads 38.3, 23.8 and 46.3 uA at tt, slow_cold and fast_hot against 53.9, 24.5
and 70.2 uA before (signoff run of the boblet_diff configuration, extracted; DRC and LVS clean).
A single hold device on nb driven by a NOR of pub and rel read 45.0, 24.2 and 59.8 uA, but one
mismatch seed of servo_blk at 1 mA then lost its operating point (source stepping failed, the
transient operating point stopped with the reset timer half charged) and diff_balance_1ma read
0.262 uA, so the series pair stays. The next entry closes this row.

**Boost node on the drawn block.** Before the attempts below, fast_path_sink read 37.4, 23.1 and
46.3 uA at tt, slow_cold and fast_hot on the extracted block (`signoff run
signoff/boblet_diff.toml`, as every figure of this entry unless it says otherwise). Removing the
extracted capacitances of one net at a time from the bench's netlist, by hand at tt, showed that
nb alone held it back: without nb's 93 fF of wiring the row read 117.6 uA against 125.0 uA with
no wiring at all. At slow_cold the pair's middle node bh (19 fF) counted as well. The boost fires
once the excess of XMbc over XMbt has charged nb to the threshold of XMbd, about 0.85 V at ss and
-40 C, so its delay grows with every femtofarad on nb.

| attempt | change | tt | slow_cold | fast_hot | nb wiring |
|---|---|---|---|---|---|
| 1 | boost, hold pair and sink mirror first in the lower band | 69.3 | 22.8 | 83.2 | 63 fF |
| 2 | sink path's PMOS beside them, fast nets' tracks anchored at their devices | 100.1 | 21.5 | 103.8 | 42 fF |
| 3 | copies of 1 and 1.5 times the input currents (XMbc 12.8u, XMbt 36u), XMbo in 12 fingers | 200.1 | 96.7 | 193.8 | 38 fF |
| 4 | as 3, XMbo 12u in 6 fingers (kept) | 119.3 | 65.1 | 115.8 | 32 fF |
| 5 | as 4, edge detector and rise boost together at the end of each band (kept) | 117.5 | 64.0 | 114.0 | 32 fF |

Figures are fast_path_sink in uA. Attempt 1 brought bh to 3.6 fF. After attempt 2, the diff_blk
deck of that run with its netlist edited by hand gave 58.8 uA at slow_cold with nb's wiring
removed and 39.5 uA with a quarter of it (16 fF), so the layout alone would have to keep nb under
about 8 fF, less than the drops of XMbo's gates. In attempt 3 the row read 187.2, 55.0 and
184.1 uA while XMbo still had 24 fingers and the capacitors lay right of the strings, and the same
layout with the first copies (XMbc 6.4u, XMbt 18u) read 121.9, 23.2 and 118.2 uA. Attempt 3 met
the row but doubled the boost's gain from the input (24x of a doubled excess). With it the step
bench on the whole circuit (`signoff sim step`, tt, boblet_diff extracted) read 320.8 mV of
overshoot in the full range against 125.9 mV on the old schematic, and the low range did not
settle (vout_settled_pct 31.1 %).

Attempt 4 keeps the doubled copies and halves the output, so nb is charged twice as fast through
half the gate while the gain from the input stays 24x. On the schematic it reads 120.9, 68.3 and
117.6 uA against 123.8, 61.4 and 123.6 uA before (`signoff sim signoff/boblet_diff.toml diff_blk
--schematic`). The copies add about 0.8 uA of ground current in the full range (the table of the
Layout section). Where a node is charged to a threshold, the size of its copies sets the delay and
the size of its output the strength, so the two can be traded against the wiring of the drawn
block.

Attempt 5 is for the step rows. With attempt 4 the step bench at fast_hot read 160.1 mV of
full-range overshoot and 4.41 % for step_settled_low against 136.2 mV and 1.23 % before (`signoff
sim step`, boblet_diff extracted against its old schematic). The new circuit from its schematic
read 137.1 mV and 1.78 %, so the layout was the cause. Removing the wiring of the rise boost's nr
(132 fF) and the edge detector's y (175 fF) from the extracted netlist, by hand, brought the
overshoot to 131.3 mV. With those devices placed together and nr and y anchored, nr carries
56 fF and y 112 fF, and the bench reads 143.8 mV and 2.35 % at fast_hot. undershoot_low there
reads 157.0 mV against 144.8 mV before and 134.6 mV on the new schematic. That row and
step_settled_low at fast_hot stay open on the extracted block.

**Release at 10 pF (closed by the level flag below).** The hold covers start-up only. A 20 mA load released with a 1 us edge
to no load at 10 pF starts the same cycle, and it lasts: Vout peaks at 1.606 V and is still 20.6 %
off 1.200 V 9 to 14 us after the release in the full range, and in the low range, after 2 mA,
it peaks at 1.635 V and is 25.1 % off in the same window (`signoff sim step`, tt, schematic diff,
10 pF, no load left). With 100 pF the same windows read 0.55 and 0.69 %. With 10 pF the output
rises 2 V/us for every 20 mA the pass device carries beyond the load, and afterwards only the
bleed and the sink path discharge it. Probes of the full-range case show a cycle of about 0.2 us. With the pass
device off, Vout falls at up to 3.7 V/us into 10 pF, which the sink-only boost takes for a load
edge: nb rises to 0.79 V, pg falls from 3.29 to 2.7 V, the pass device turns on hard and Vout
climbs back to 1.5 V, while the OTA's rise boost (risegate down to 2.4 V) drives pg up again. The
boost reacts to the slope of Vout alone and so fires while Vout is 0.3 V above its target. With
10 pF a real load edge falls just as fast, so no slope threshold separates the two. The sink
boost needs a level condition, for instance the OTA's rise detector holding it off while Vout is
above target. The step bench now watches Vout until 60 us, and the rows release_settled_full and
release_settled_low judge that window. Since the sink boost's copies were doubled and its output halved for the
drawn block, a cycle of the same kind also shows where no load is released: the stab bench's
settling transient at fast_hot, 10 pF, 200 uA, low range ends at 1.418 V, so that pm_low point
gives no value (80.5 degrees on the earlier circuit), and trim's fast_hot seed 5 has not settled
120 us after the switch to the low range at 27 C (1.138 V, clean-clone CI run, schematic diff).

**Level flag, attempt 1: threshold against a copy of ibd (not kept).** The boost was given a level
condition from the OTA, the one inter-block port that Revision 2 does not have. A copy of the OTA's
output source (XMh3, 0.4x) met a third of ibd in boblet_diff (XMhq), and the excess, which flows
while the OTA sources 1.25x its balanced current, entered a diode that holds nb down (13x), pushes
16x into pg and takes 2.5x from the servo node so the servo does not wind up. On the schematic
release_settled_full read 0.22 / 0.52 / 1.10 % and release_settled_low 1.43 / 1.22 / 2.09 % at tt,
fast_hot and slow_cold (`signoff sim step`), against 20.8 and 24.1 % at tt before; range_switch fell
from 425-499 to 110-214 mV. With the core extracted release_settled_low read 22.7 % at tt: the
cycle was slower (about 3 us), with the flag releasing about 1 us after Vout crossed its target
while pg still sat at vin, so Vout fell to 0.97 V before the boost fired. Removing the 16x push or
cutting it to 4x left 23.5 and 23.3 % (same deck, edited extracted netlist), and taking the flag
from the OTA's rise-boost gate instead left 31 %. The review of the change found the fault that
decided it: the threshold compared devices in two blocks, about 2 sigma from the balance in the
low range, and once an offset let the flag conduct at rest the 2.5x servo sink had no balance
left. An 11 mV offset on XMhq held sv at its rail and Vout 22 to 33 mV high (by-hand deck, tt,
low range, no load, 200 us).

**Level flag, attempt 2: threshold inside the OTA (kept).** The flag is now a copy of the OTA's
source (XMh3, 0.4x) against a copy of its sink (XMh1), both in one block, where the servo holds
their ratio at 1 at rest. The servo sink XMkc was cut from 2.5x to 0.6x of the flag. At the gain
where it cancels the replicas' slope (the sink copy's ratio over 0.4) a flag that conducts at
rest leaves the servo no balance; below it an offset only moves the balance. The sizes were set
by these runs (`signoff sim`, schematic unless marked extracted):

| threshold, hold, push, servo sink | figures |
|---|---|
| 1.5x, 13x, 16x, 1.25x | release_settled_low 1.85 / 1.85 / 2.66 % (tt, fast_hot, slow_cold): Vout hung 23 to 32 mV high in the wider dead zone |
| 1.25x, 13x, 16x, 1.25x | release_settled_low 1.14 / 1.24 / 1.56 %; with -16 mV on XMh1 sv drifted to 0.38 V and Vout to 1.210 V at 250 us, still moving |
| 1.25x, 13x, 16x, 0.6x | extracted: release rows met at every corner; range_ready 151.8 mV at slow_cold; startup_low 32.4 us at fast_hot, a slow cycle through the flag at zero load in the low range (period about 8 us) |
| 1.25x, 13x, 4x, 0.6x | extracted: startup_low 25.6 us at fast_hot; range_ready 153.7 mV at slow_cold, where the 20 mA edge 3 us after the switch met Vout 27 mV high and nb held at 18 mV, so the boost fired 0.5 us late |
| 1.5x, 13x, 4x, 0.6x | extracted: range_ready 146.6 mV; startup_overshoot 60.04 mV at fast_hot (limit 60) |
| 1.25x, 2x, 4x, 0.6x | extracted: range_ready 149.8 mV; startup_overshoot 57.3 mV |
| 1.375x, 4x, 4x, 0.6x (kept) | extracted: range_ready 147.0 mV at slow_cold; startup_overshoot 59.0 mV at fast_hot; release_settled_full 0.26 / 0.84 / 0.85 %, release_settled_low 1.19 / 1.34 / 1.60 % |

The kept threshold sits ln 1.375 / (gm/I) = 11.4 mV from the balance on XMh1's gate, about 5.5
sigma of XMh1 against its diode (2.1 mV for 17.6 against 32 um2, with the matching constant of the
fourth design review). range_ready and startup_overshoot pull the threshold opposite ways, and both keep only a
few millivolts of margin. With offsets forced on XMh1's gate (by-hand decks on the schematic,
low range, no load, 100 pF, 250 us), -8 mV changes nothing. At -16 mV the flag conducts at rest
and Vout reads 1.1952 V at tt against 1.1949 V without the offset, 1.1981 V at slow_cold,
1.1973 V at fast_hot and 1.8 V, and 1.1952 V after a 2 mA release at 10 pF. At -24 mV it reads
1.2044 V with sv at 0.70 V, away from its rail. range_switch reads 285 mV at fast_hot in the
clean-clone CI run of 56e1afa (498.6 mV before the flag, extracted); startup_low stays open.

**Light-load release at ff, 3.6 V, -40 C (closed by a floor under gn; one mismatch run open).** A 2 mA release to 10 uA
or to no load in the low range with 10 pF left Vout cycling between about 0.95 and 1.49 V at ff,
3.6 V and -40 C: 22.9 and 18.7 % off 1.200 V 9 to 14 us after the release (`signoff sim`, core
extracted), a case that no sign-off corner reached. Probes show a ring near 3 MHz. A boost pulse
lifts Vout, Cf lifts x, XMa1 pulls gn to ground and cuts off XMbn and XMn, and XMtop's 0.5 uA
needs about 0.3 us to bring gn back while the push side drains x some 100 mV below its rest
level. XMn then returns with that much extra Vgs and its spike fires the boost again, each time
from a higher Vout, until the OTA's rise boost lifts pg to vin and the next fall starts over. The
flag reads as high at the dip below target as at the false firings above it (0.6 to 0.7 V), so
no hold on it can part the two. With the old core a 16x or 64x hold, a 2.25x boost threshold, no
flag push and a doubled XMtop all still cycled (by-hand decks on the extracted netlist), and a
boost of 8x instead of 12x settled but raised undershoot_low at tt from 149 to 192 mV. A follower
from vin on gn (XMgf), with its gate on two diodes fed from pb, ends the ring. Its diodes were
first 0.5 um by 4 um: the nominal runs settled, but 4 of the 40 mismatch runs at -40 C still
cycled (the row's two loads at fast_hot, at -40 and 85 C, with 20 fixed seeds: `signoff sim` on a
copy of the configuration with samples, not part of CI), with gn stopping 0.5 to 0.7 V under its
rest level. At 10 um it stops 0.3 to 0.5 V under (0.75 V at slow_cold, where the diodes run out
of headroom) and recovers sooner. The same 80 runs, drawn anew because the redraw renumbers the devices,
then leave one cycling: seed 17 at -40 C with 10 uA, 12.4 %, between 1.18 and 1.34 V. Six more
end 2.0 to 3.7 % off with code 0000 (seeds 2, 3, 11, 17, 18); the two probed, seed 2 at -40 C and
seed 3 at 85 C, settle low without a cycle, seed 2 with sv at its lower rail before the step. The
follower is off in the full range, where it raised undershoot_full at fast_hot from 146.5 to
157.1 mV.

**Start-up overshoot after the floor was drawn (soft start slowed).** The redrawn boblet_diff read
startup_overshoot 60.7 to 61.2 mV at fast_hot, 100 pF, low range (59.0 mV before), about 1 mV from
longer wiring of other nets and 0.7 mV from the floor's devices. Vout there catches up with the soft
start at about 33 mV/us while the OTA's 1 uA tail lifts pg a few millivolts a microsecond, so the
overshoot follows the soft start's rate. Its resistors went from 4 x 12.9 to 4 x 16.2 kohm (tau
1.85 to 2.2 us), which gives 49.1 mV at that point and 53.9 mV at 10 pF, the new worst
(`signoff sim startup`, final circuit).

**Mismatch on the extracted core (no miss in the current draw).** The sign-off renumbers the devices of an extracted
netlist, so a seed draws a different mismatch on the drawn blocks than on their schematics. In the
clean-clone CI run of 6a6a773 (level flag, core extracted), seeds 3 and 7 (up to 5.64 % on the
schematic diff) read 0.51 to 0.66 %, while seeds 5 and 20 read 2.09 to 2.42 % at tt and slow_cold,
each at -40 C in the low range at 2 mA, 1.8 V, with Vout 25 to 29 mV low, and 7 of 60 runs give no
value. Seed 18 fails at every corner. A by-hand run of its low-range deck at tt (the trim bench's,
with current probes at the OTA's and boblet_diff's pg pins) shows why. After the switch from the
full range sv starts at 1.52 V and climbs to 2.02 V. Between boosts boblet_diff pushes 5 to 9 uA
net into pg, the OTA's output stays within 0.3 uA of zero, and Vout falls about 22 mV/us until the
sink boost fires at 1.09 to 1.14 V, sinking 50 to 63 uA for about a fifth of each 10 us period.
Averaged over 100 to 120 us the two pins carry 0.07 uA. The boost pulses make the DC sink that the
servo should have made, so the servo, which nulls only the OTA's output current, is satisfied by
the cycle. Vout swings 1.09 to 1.27 V. A servo that sees boblet_diff's own net current, or a
boost that cannot repeat within the servo's time constant, would break this.

**Boost seen by the servo, three attempts (not kept).** A small copy of the boost (XMbs, gate on
nb) took its share from sv, as the OTA's sink replica does for the OTA, so that boosts which
repeat would pull the servo's push down. A new device renumbers the extracted netlist, so each
seed then draws a new mismatch and only the counts compare. Without XMbs the CI run above had 11
bad trim runs of 60 (7 without a value, 4 over 2 %). Each attempt below is `signoff sim trim` at
the three corners on the extracted core, with the step rows checked at slow_cold.

| XMbs | trim runs | other figures |
|---|---|---|
| 0.3 um by 5 um, about 1/400 of the boost | 5 bad of 60: seed 14 cycles in the low range at 27 C at every corner, worst value 2.03 % (slow_cold seed 15) | step rows unchanged; fast_path_sink 62.0 uA at slow_cold; two Metal1 islands under the kit's 0.09 um2 minimum area, so boblet_diff failed DRC in a clean-clone CI run (276059f) |
| 0.3 um by 1.25 um, about 1/100 | 3 bad of 20 at tt (seed 14 at 1.109 V and still moving at -40 C, low range, 2 mA, 3.6 V; seed 18 cycling at 27 C; seed 2 drifting) | step_settled_low 1.62 % at fast_hot, release_settled_low 1.66 % at slow_cold |
| 0.6 um by 10 um, about 1/400, drawable | 10 bad of 60: no cycle, 7 runs still drifting 0.06 to 0.11 % in 5 us or stopped, 3 over 2 % (up to 3.03 %, seed 1, -40 C, low range, 2 mA) | fast_path_sink 56.8 uA at slow_cold, against 63.6 uA without XMbs, from 6 um2 more gate on nb |

The probe of seed 14 with the first size (tt) shows the cycle of seed 18 with the level flag
conducting throughout (high 0.58 to 0.67 V), the OTA sourcing 0.1 to 0.7 uA and sv climbing from
1.67 to 2.37 V over 120 us: the OTA's answer to a Vout that the boosts lift on average still winds
the servo up, and 1/400 of the boost is a few times too weak to turn it. The counts move within
what 20 seeds can tell apart, and the drawable size costs a tenth of the boost, so boblet_diff
stays without XMbs. The cycle needs a servo that sees boblet_diff's own net current rather than
a copy of its boost.

**Servo at its lower rail under a new draw (closed by the seventh attempt).** With the floor under
gn drawn, the clean-clone CI run of 2026-12-26 draws every seed anew. Seed 7 then leaves sv at
0.06 V, with XMsv off, at tt, full range, no load: boblet_diff leaves 0.67 uA net at pg, Vout
sits at 1.159 V, and diff_balance_0ma reads 0.139 uA sigma (0.039 uA in the previous draw).
Seed 2 of the trim bench reads 5.9 to 7.1 % low at -40 C, low range, 2 mA, 3.6 V; a probe of its
hold deck at tt shows sv at 0.01 to 0.03 V throughout. Operating points of servo_blk (by hand,
tt, 20 seeds, and the nominal circuit at seven corner, supply and temperature points, extracted
core) show the cause. The servo supplies only what the 3/4 mirror XMnc leaves, 14 to 27 % of the
push diode's current, while the weak-inversion mirrors (XMnd/XMnc and XMnd2/XMsk about 6 %
sigma each, the dn/dp split about 3 %) move the need by about 9 % sigma, so the servo's range
below its rest is some 2 sigma. Seed 7 would need the servo to take 7 % of the push diode's
current away; seed 5 sits at 1 %. The servo's range above its rest is set by XMsv's headroom at
1.8 V: sv tops out at 1.76 V at ss, -40 C. Every attempt below widened the lower range; each is a
new draw, judged by `signoff sim` on the extracted core, by hand:

| attempt | what changed | what it fixed | what it broke |
|---|---|---|---|
| 1 | XMst (3.2/0.8 um PMOS on dn) takes 1/4 of the sink input from the push diode, so the servo supplies 35 to 50 %; servo resistor 0.55 Mohm so XMsv still reaches twice its rest at 1.8 V | diff_balance 0.044 uA sigma | trim tt seed 7: a 5 MHz ring in the low range after the switch down, boost firing each cycle, 6.4 % still moving: sv rests 0.5 V higher in the full range, and the surplus push after the switch starts it (the same state with a fixed pb-derived steal rings for 28 us) |
| 2 | as 1, the resistor four times as long in the low range (switch XMrs), half the 10 pF switched out there | vout_trim_mc 0.83 % worst, all 60 runs with a value; diff_balance 0.046 uA; range_switch 251 mV (286) | CI-style run: startup_overshoot 86.5 mV (fast_hot, 100 pF, low range: the precharge sits 0.23 V under the low range's rest), step_settled_full 2.47 % (tt: a servo twice as fast winds down 0.17 V during the 20 mA step and leaves Vout 30 mV high), release_settled_low 2.56 % (slow_cold); the floating half of the capacitor made the stab operating points fail at 1e15 and 1e16 ohm, 220 CPU-minutes |
| 3 | as 2 with 21 pF (speed as before in both ranges), the switched 15 pF held at the precharge level in the low range, precharge fed there at all times | step_settled_full 0.95 % at tt | startup_low 42 us, startup_overshoot 125 mV (1 uA charges 21 pF in the low range), step_settled_full 2.31 % and release_settled_low 2.61 % at slow_cold |
| 4 | the committed circuit with only XMst at 1/8 (1.6/0.8 um) and a 10x precharge | diff_balance 0.046 uA | trim tt 2 of 20 runs ring after the switch down (3.9 %); startup_overshoot 87 mV, release_settled_low 2.16 % (slow_cold), range_switch 324 mV |
| 5 | XMst at 1/4 with the resistor of 1.1 Mohm in both ranges, XMsv 8 um wide for headroom, a 6x precharge | step_settled_full 0.44 % (slow_cold), 1.32 % (tt) | trim tt 2 of 20 runs ring after the switch down (3.5 %); startup_overshoot 82 mV, release_settled_low 2.39 % (slow_cold), range_switch 276 mV |

Every variant with XMst reads release_settled_low 2.2 to 2.6 % at slow_cold (1.64 % without) and
startup_overshoot 82 to 125 mV (53.9 mV without). The second comes from the precharge: it is a
copy of XMsv fed from pb, while the servo's rest current follows the class-AB quiescent and
spans 0.45 to 0.89 uA over the corners once the servo carries twice the share, so the precharge
misses by twice the current it did. A wider servo range needs a precharge that follows the
quiescent (or the push balance itself) and a rest level that a range switch keeps; the attempts
above are not kept, and boblet_diff is unchanged. They agree with the seven attempts under "Servo
cut off at -40 C, 3.6 V in the low range" below: widening the servo's range moves the precharge,
start-up and settled rows, so narrowing the mismatch spread itself was looked at next. A sweep by
hand of the servo_blk operating points (tt, full range, no load, 20 seeds, extracted core) with
the mismatch of one group of devices turned off (mm_ok=0, which also redraws the others, so a
change under about a point is noise) points at the push output mirror and the class-AB core:
the servo share's sigma is 7.7 % of the push diode's current with all mismatch, 5.1 % with
XMpd2/XMpu matched, 6.1 % with the core (MBN, MN, MBP, MP, MA1, MA2, XMtop) matched, 2.8 % with
both, and 6.4 to 7.2 % with XMnd/XMnc, XMnd2/XMsk or XMpd/XMpc matched.

That sweep redraws every seed with each group it turns off, so it cannot rank the devices. A
deterministic one can: the nominal servo_blk at tt, full range, no load, on the schematic block
with a 0.3 uA probe source from vin into pd2 so that the servo never reaches its rail (run by hand,
one deck per device with 5 mV in series with its gate). Each device's slope times the kit's
threshold sigma for its area (7 mV um for the HV NMOS, 4.5 mV um for the PMOS) predicts 0.149 uA
sigma for the servo's need, against 0.144 uA from 40 seeds of the same deck (signoff sim, the rest
of the core extracted), and the need's spread from the OTA and bias alone is 0.011 uA (boblet_diff
with mm_ok=0 on every device). No group dominates: XMnd2 gives 0.084 uA, XMnc 0.060, XMnd 0.046,
XMpd2 0.043, XMpd 0.041, XMpc 0.039, XMbn 0.039 and XMsk 0.036. Halving the spread needs four times
the area of most mirrors, all of them on the fast path, so attempt 6 widened the servo's range
instead, in both directions:

| 6 | what changed, in four whole sign-off runs by hand (`signoff run -j 6 signoff/boblet.toml` on the working tree, core extracted) | what it fixed | what it broke |
|---|---|---|---|
| a | servo resistor halved (2 rhigh bars) and Cs doubled to 20 pF, the same time constant; a fixed 1/3 uA drawn off pd2 by pb copies in both ranges (one copy, three more switched in by fen in the low range), so the servo carries the need plus the offset; the precharge copy fed for it; reset switches 8 um wide for 20 pF | diff_balance 0.044 uA at 0 mA; vout_trim_mc 0.86 % worst, all 60 runs with a value; startup_overshoot 53.1 mV | release_settled_low 3.46 % (fast_hot), release_settled_low_cold 2.35 %, range_ready 162.0 mV (slow_cold), diff_balance_1ma 0.245 uA from one seed whose operating point lay off its equilibrium (see the note on servo_blk below) |
| b | a with XMkc at 1.0x of the flag | release_settled_low_cold 1.43 % | the servo stalls while the flag is up: release_settled_low 3.05 % (slow_cold, Vout 37 mV high); pm_low and loop_minimum_phase_low without a value at tt, 10 pF, 2 mA, low range (Vout not settled 40 us after power-up) |
| c | a with the offset on pbo, a pb copy of its own (pb swings 40 mV in a 2 mA release through XMtop), two low-range copies instead of three, a 12x hold on nb in the low range, XMkc at 0.8x | release rows 0.59 to 1.68 %, range_ready 130.6 mV | step_settled_low 3.10 % (slow_cold: the precharge, fed for 5/12 uA, sat 0.1 uA over the low range's rest); 4 of 60 trim runs without a value; pm_low without a value at slow_cold, 10 pF, 2 mA |
| d | c with the precharge fed for 1/3 uA in the low range | diff_balance 0.043 uA; range_ready 138.9 mV; startup_overshoot 42.8 mV; step_settled_low 1.73 %; release_settled_low_cold 0.56 % | pm_low and loop_minimum_phase_low: no operating point at slow_cold, 10 pF, 2 mA, low range (NaN with the 1e15, 1e16 and 1e12 ohm shunts, and with 1e13, 1e14 or a lower gmin by hand); release_settled_low 2.0003 % (slow_cold); vout_trim_mc 2 of 60 runs stop (tt seed 19, timestep); diff_balance_20ma seed 8 holds at neither shunt |

An operating-point scan of form a on the schematic block (nominal, 24 corner, supply, temperature
and range points, by hand) puts the servo's rest at 0.55 to 0.87 uA in the full range and 0.41 to
0.57 uA in the low range, 4.8 sigma above its lower rail at tt (40 seeds) and 0.7 uA under its
top at slow_cold and 1.8 V, against 2.7 sigma and 0.26 uA in the committed circuit. The wider
range closes the mismatch rows, but the low range's slow settling after a light-load release
moves by 1 to 2 % of Vout with each redraw of the block (0.2 to 6.4 % at the same release points
over some twenty variants run by hand with `signoff sim step`, and one that scaled the offset with
the range cycled, 16 % at -40 C), and the last form loses an operating point that pm_low needs, so
attempt 6 is not kept either, and boblet_diff is unchanged. Its offset and wider servo range are
the likely cure once the low range's release settles with margin on its own.

Attempt 7 (kept) takes attempt 6's servo (0.55 Mohm, 20 pF) and its offset, and changes how both are
fed. The offset is one pb-sized copy on a diode of its own, pbo, fed a sixth of ibd, so it is 1/3 uA
in the full range and 1/12 uA in the low range, a fraction of the block's bias like the need it
covers, with no range switch and no extra hold on nb. The precharge is 24 copies of the servo device
and its resistor, fed by 48 copies of pbo (16 uA full, 4 uA low), so it follows the offset and
charges 20 pF before the servo's release in the low range too. A first form with the offset and half
the precharge switched in only in the full range, and the precharge's 48 gates on pb, read pm_full
57.1 degrees at fast_hot, 10 pF, 200 uA (63.3 before): those gates slow XMtop's gate line. On the
schematic that point read 82.4 degrees with the 12 precharge gates that pb carried before, 71.3 with
the 48 of the first form and 91.3 with all of them on pbo (`signoff sim stab --schematic`). With 12
precharge copies fed 1 uA in the low range, 20 pF was still 0.1 V short at the release and
startup_overshoot read 87.4 mV. Without the low range's offset, seed 15 sat 3.6 to 3.7 % low at -40
C, 2 mA, 3.6 V in the low range (its servo at the rail there), and 6 of 60 trim runs gave no value.
The kept form, in a whole `signoff run -j 3 signoff/boblet.toml` by hand on a worktree (core
extracted) and with the same figures in the clean-clone CI run of 838ec42 (and in that of 05d852b,
where the trim bench's fourth try below gives the last run a value, 60 of 60 within 0.85 %):
diff_balance 0.044 uA sigma at 0, 1 and 20 mA; vout_trim_mc 0.85 % worst over 59 of 60 runs; pm_full
64.9 and pm_low 67.9 degrees; release_settled_low 1.54 % (fast_hot), release_settled_low_cold 0.91
%; range_ready 94.6 mV; startup_overshoot 49.1 mV; range_switch 263.9 mV (285.7 before);
undershoot_low 222.4 mV at slow_cold and 155.9 / 153.9 mV at tt and fast_hot (213.4, 149.0 and 148.0
before). The one trim run without a value, tt seed 1, stops with a collapsed timestep in the low
range after the switch from the full range, with trap and gear at a largest step of 1 us and with
gear at 0.1 us; its deck
run by hand with 20 ns output steps settles at 1.198 V after Vout dips to 1.07 V for about 30 us
while sv comes down 0.39 V, and a fourth try in the trim bench's settling decks, gear with steps of
up to 20 ns, gets it through (0.27 % after trim, `signoff sim trim` at tt with two seeds). The
release of release_settled_low_cold under the 20 fixed seeds at -40 and 85 C (80 runs, `signoff sim`
on a copy of the configuration with samples, not part of CI) leaves seeds 8 and 10 cycling at -40 C
(11.2 and 13.3 %, 18.6 %) and five more runs 2.0 to 3.2 % off. A 12x hold on nb in the low range
(XMhl with a fen-switched 8x copy beside it, in the boost group) on top of this form made it worse:
16 of the 80 runs outside, 11 of them cycling at -40 C, up to 28.1 %, so it is not kept.

**Low-range undershoot lost with attempt 7 (closed by a 13x sink boost).** With attempt 7,
undershoot_low read 155.9 and 153.9 mV at tt and fast_hot (149.0 and 148.0 before). At 10 uA with
100 pF the sink boost lowers pg in bursts about 0.2 us apart: each burst lifts Vout, cuts off the
common gate's NMOS side, and Vout falls freely until it recovers, so the lowest point is the last
dip before the edge ends, and the old 0.4 mV of margin went with the new servo and its wiring.
Tried at tt and fast_hot with `signoff sim step` (core extracted, each variant redrawn): a higher
floor under gn (XMgf 2u, 4u, or XMgr doubled) read 156.3, 157.1 and 165.1 mV at tt; XMbd and XMbo
doubled at the same gain 156.0 and 151.9 mV. A larger boost output works: 14x read 135.6 and 128.7
mV, 16x 126.6 and 118.8 mV, but 14x left release_settled_low at 2.02 % at slow_cold (1.51 % before;
Vout held high after the last burst) and 16x also 2.36 % there, with overshoot_full 154.7 mV and
step_settled_full 2.46 % at fast_hot. 13x (XMbo 13.02u, six fingers of 2.17 um, so the extraction
keeps every device and its number) reads 143.4 and 140.6 mV, with release_settled_low 1.71 % at
slow_cold, overshoot_full 146.3 mV at fast_hot (145.2 before), step_settled_full 1.01 % at tt (0.69
before), undershoot_full 171.7 and 125.8 mV at tt and fast_hot (178.2 and 148.4), and every other
step row as before or better; it is kept. range_switch reads 280.9 mV at fast_hot, 100 pF (263.9
before), and 284.3 mV at tt in the CI run of the kept circuit. Under the same 20 fixed seeds at
fast_hot (80 runs, as above, same device numbers) 8 runs stay outside 2 % as before, but 5 of them
cycle at -40 C (seeds 6, 7, 15 with no load, seed 8 with both loads; up to 19.5 %) against 3, and
seed 10 no longer cycles. A 13x output in five fingers of 2.6 um, which renumbers the extraction,
read 23.8 % on its draw.

**Operating point off its equilibrium in servo_blk (closed).** With the 20 pF servo of attempt
6, seed 8 at 1 mA read 1.14 uA at pg and Vout 1.120 V, while a 200 us transient from that point
settles at 1.191 V and 0.07 uA. ngspice's op with the sign-off's shunt had found the right point,
but the hold transient's own operating point found the other, so the deck fell back to the 1e15
ohm shunt, whose op and transient agreed on the wrong point and moved pg only 7.8 nA in 2 us,
under the 10 nA hold limit. The deck now starts both from Vout at 1.2 V (a nodeset), and an
operating point also fails to hold when Vout moves more than 0.1 mV in the 2 us (good points move
0.01 mV or less). On the committed circuit the three diff_balance figures are unchanged (0.139,
0.166 and 0.229 uA, `signoff sim servo_blk` at tt by hand).

**Loop gain at zero load with the OTA extracted.** With the extracted OTA the stab bench reads a
loop gain that is not minimum-phase at zero load (phase +43 degrees at 100 Hz and +246 degrees at
100 kHz, pm_deg -60.9 at tt, low range, 100 pF), while the schematic OTA reads a minimum-phase loop
and 69.3 degrees. The circuit is not at fault. The two copies of the regulator in the bench share
the reference pin behind its 10 kohm, and the extracted OTA has 2.9 fF between inn and srv, so the
servo node of the copy that takes the voltage injection reaches the input of the copy that takes
the current injection. With that one capacitance removed from the extracted netlist the loop is
minimum-phase again (-60.9 degrees at 100 Hz, as on the schematic). With every capacitance kept
and a reference of its own for the second copy, as its bias source already has, the same point
reads 86.8 degrees, the full range at 100 pF 108.7 degrees and the low range at 10 pF 130.6
degrees, each with a phase within 1 degree of 0 at 1 Hz (stab from a corrected copy of the deck,
tt, OTA and bias extracted). The bench is left as it is, and its zero-load pm rows on the
extracted OTA stay open until it is corrected.

**Noise (open).** At tt, 10 mA, the output noise is 68.5 uVrms against the 80 uVrms stretch limit;
the current amplifier gives 46.3 uVrms of it against its budget of 40. The leading devices are
the sink mirror's diode XMnd2 (24.1 uV, flicker), the push path's first mirror XMnc and XMnd
(17.5 and 16.4 uV) and the OTA's two servo replicas (15.9 and 14.5 uV). At 10 mA the OTA's
tracking tail puts about 11 uA in each replica, so the servo's gain there is only about 3 and
it hardly shapes the flicker.

**Load steps, where the fast path runs out.** Before the changes below, the step bench read 172.4,
232.4, 167.3 and 307.7 mV (undershoot_full, overshoot_full, undershoot_low, overshoot_low;
`signoff sim` at tt, schematic). A copy of the step deck run by hand with device currents probed
shows why. Over a 1 us edge pg must move about 0.53 V, which takes 4 to 10 uA into about 8 pF of
effective capacitance, while Vout moves at only 0.1 to 0.2 V/us. That is 0.2 to 0.5 uA through Cf
against 1.3 uA of quiescent at the input. MA1 and MA2 split the input current 5:1 towards the sink,
so on a rise the push gains about 13 % of it and the net current into pg rose by only 2 uA. The
sink-only boost (threshold 1.5x at rest) fires above about 0.3 V/us and so only at the start of a
fall. On release pg reached 2.61 V of the 2.74 V it needed by the end of the edge.

**Push boost copied from the sink-only boost (attempt 1, not kept).** A PMOS copy of dn against an
NMOS copy of dp, with a PMOS diode and output mirror, made a push boost symmetric to the sink-only
one. At a threshold of 1.25x (5/8 of dn against 1/2 of dp) it conducted 1.3 uA into pg at rest in
the full range and 0.44 uA in the low range, because the NMOS copy at vin carries more than its
diode through drain-induced barrier lowering. At 1.5x it stayed off at rest and overshoot_full and
overshoot_low read 205.6 and 209.1 mV with a 24x output, 185.7 and 181.6 mV with 48x and 183.5 and
182.9 mV with 96x (by-hand runs of the step deck, tt, schematic). The output size stopped mattering
because the boost acts on the slope of Vout. Once it fires it holds Vout rising at its threshold
slope, about 0.15 V/us, for the whole edge, so the overshoot is about that slope times 1 us. A
lower threshold on the same currents is not possible, since the rest ratio must carry the copies'
drain-voltage error. Lowering the sink-only boost to 1.25x with a 48x output at the same time made
the two boosts fire in turns, and Vout sat 16 % high at 20 mA.

**Edge detector with rise and fall boosts (attempt 2, not kept).** A separate capacitor Ce
(1.5 pF) couples Vout onto y, a small NMOS diode fed a current Iq of 83 nA or 167 nA in the full
range. The diode current is Iq plus Ce times the slope after a high-pass of Ce nUT / Iq (0.3 to
0.6 us), so the threshold slope falls to some 30 to 60 mV/us while the rest ratio keeps a margin of
1.5x (rise) and 2x (fall). With a rise boost (fires above 1.5 Iq) and a fall boost (fires below
Iq / 2), both with 48x outputs, the step bench read 105.0, 138.9, 127.7 and 113.6 mV at 167 nA
(94.1, 129.1, 141.0 and 125.2 mV at 83 nA; `signoff sim` at tt, schematic). Two stab points then
failed their settling check, which the previous circuit passed: full range, 10 pF, 20 mA (Vout
1.176 V at the end of the settling transient) and low range, 10 pF, no load (1.21 V). With 10 pF
the threshold slope is a current of only 0.3 uA. The fall boost locked on a slow fall of Vout and
sank a steady 3 to 6 uA, which the servo, wound up by the zero-load cycle described below, met
with push, so Vout drifted through its target for tens of microseconds. In the low range Iq is a
quarter, and the rise boost fired on the slow loop's own settling after reset. A boost that is
triggered by slope must not be able to hold a DC current against the servo, and its threshold must
not follow the range.

**Sink-only boost threshold lowered (attempt 3, not kept).** With XMbt at 16u (threshold 1.33x)
beside the rise boost below, the step bench met all full-range rows and both low-range undershoot
rows at tt (140.7, 125.9, 134.9 mV; overshoot_low 308.7 mV), but undershoot_full and undershoot_low
read 159.3 and 173.3 mV at slow_cold, and step_settled_low read 2.09 % at fast_hot against 1.57 %
before (`signoff sim`, schematic). After the edge the boost left pg where the servo takes about
10 us to pull Vout back, and 15u (1.25x) read 2.06 %. The threshold stays at 1.5x.

**Rise boost in the full range (attempt 4).** The edge detector of attempt 2 is kept with its rise
boost only (XCe, XMyq, XMyd, XMrc, XMrt, XMrd, XMro). It is held off while the servo is reset
(XMrh), where it would fight the soft-started rise of Vout, and in the low range (XMrl). It keeps
every row of diff_blk, servo_blk and iq, and every stab point at tt, that the previous circuit met.
Its figures are from `signoff sim` on the schematic:

| row | tt | slow_cold | fast_hot | before, tt |
|---|---|---|---|---|
| undershoot_full (mV) | 176.5 | 164.9 | 147.5 | 172.4 |
| overshoot_full (mV) | 125.6 | 124.6 | 135.9 | 232.4 |
| undershoot_low (mV) | 162.6 | 178.0 | 142.8 | 167.3 |
| overshoot_low (mV) | 307.0 | 296.2 | 341.4 | 307.7 |
| step_settled_full / low (%) | 0.75 / 0.71 | 0.60 / 0.83 | 0.83 / 1.37 | 0.73 / 0.64 |
| fast_path_sign (mV) | -354.8 | -219.5 | -358.4 | |
| fast_path_sink (uA) | 123.9 | 62.5 | 123.7 | |

At tt the stab bench reads 106.5, 104.6 and 101.2 degrees (full range, 10 pF 20 mA, 100 pF no load,
100 pF 20 mA) and 110.6 and 69.1 degrees (low range, 10 and 100 pF, no load), with the phase at 1 Hz
within 1 degree. servo_blk reads 0.041 uA sigma at 0, 1 and 20 mA (tt, 20 seeds) and 133.5 mV of
saturation margin at fast_hot, and iq 67.6 and 14.5 uA. overshoot_full is met at every corner.
The other three rows stay open: the low range has no rise boost, and the undershoot is left to the
sink-only boost at its 1.5x threshold.
With bias and OTA simulated from their extracted layouts the step bench reads 186.6, 125.9, 164.1
and 326.1 mV at tt (`signoff sim step`, boblet_diff schematic), against 172.8, 292.0, 168.6 and
319.5 mV before, so the rise boost costs the full-range undershoot about 14 mV there.

With the new devices the drawn block first read dl shorted to vin in LVS. The longer upper band most likely put
a device's Metal2 drop at the x of a resistor string's drop, whose track lies lower in the same
channel. The strings were then started at -28 um instead of -10 um (the Layout section has the
placement that replaced this offset), where `signoff run
signoff/boblet_diff.toml` passed DRC and LVS and layout/rules.py found no violation. On that
extracted layout fast_path_sink reads 50.5, 23.6 and 68.8 uA (tt, slow_cold, fast_hot) against
62.5 uA at slow_cold on the schematic, and fast_path_sign -274.3, -158.4 and -284.7 mV.

**Zero-load cycle with 10 pF (closed by the level flag).** The stab bench's settling transient at 10 pF, no load, full
range ends at 1.399 V on the circuit before the rise boost and at 1.452 V with it, so that point
gives no margin (`signoff sim stab`, tt, schematic). A copy of the step deck run by hand with
10 pF shows a relaxation cycle between about 1.18 and 1.50 V with a period of 2 to 4 us. The OTA's
source boost drives pg towards vin, Vout then falls on the bleed until the sink-only boost fires,
and the servo winds up to vin meanwhile. The low range at 2 mA (10 and 100 pF) fails the same check
on both circuits (Vout 1.220 to 1.221 V at the end of the transient against 1.195 V at the
operating point). Neither comes from the boost, and neither is mended here.
With the level flag every stab point gives a value, 94.6 degrees or more at zero load in the full range (clean-clone CI run of 56e1afa, core extracted).

**Servo cut off at -40 C, 3.6 V in the low range (open).** vout_trim_mc reads 4.4 to 5.6 % for
mismatch seeds 3 and 7 at tt, slow_cold and fast_hot, each time at -40 C, low range, 2 mA and
3.6 V (CI run, boblet_bias and boblet_ota extracted). A short deck of that point, started from
the trim bench's kept state with code 1, reads 1.1367 V at tt for seed 3, as the bench did. With
device currents probed there, XMsv carries 2e-17 A and sv sits at 16 mV, so the servo is cut off.
XMnc carries 0.699 uA against 0.525 uA in XMnd, 1.33 times its diode where 0.75 is drawn (1.22
times at tt without mismatch). The push then gives pg 4.30 uA against 3.88 uA of sink, and the
low range's 1 uA OTA tail takes the difference with fb 38 mV under vrs. For seed 7 the servo stays
cut off through the whole -40 C low-range walk (1.143, 1.158, 1.186 and 1.178 V). The copy's drain
is at pd2, about vin - 0.8 V, and the diode's at 0.6 V. In weak inversion at -40 C, drain-induced
barrier lowering raises a 1 um copy by 1.71 times between those two drains, against 1.24 times at
2 um and 1.10 times at 4 um (a mirror deck at 0.36 uA, tt, run by hand). The servo can only add to
the fixed share, and at that point it has under a fifth of the push diode left to take back.

The servo's range runs from zero current to the top that sv reaches at 1.8 V, about 1.75 V. A
sweep of the trim bench's held walks ranks each change by both ends. It covers 20 seeds at each
corner, the -40 C low and full range and the 85 C full range, started from the nominal kept
state at the nominal code, with bias and OTA extracted. On the present circuit it repeats the CI
result (seeds 3 and 7 at 5.4 to 6.6 % at all three corners), and seeds 2, 9, 10 and 16 also reach
zero at slow_cold while staying within 1.2 %. Seed 20 sits at the other end, with the weakest
push. Each figure below is from that sweep unless a run is named.

| attempt | change | result |
|---|---|---|
| 1 | XMnd, XMnc and XMbt at 2 um | seeds 3 and 7 read 1.71 and 1.05 % at tt (trim bench run by hand), but still reach zero at 1.8 V, 2 mA (2.67 % at slow_cold). Start-up overshoots by 98 and 102 mV at tt, full and low range, against 6 and 26 mV before (startup deck by hand) |
| 2 | the same at 1.5 um | seeds 3 and 7 reach zero at both 1.8 V points |
| 3 | 2 um, XMnc 5/8 or 11/16 | at 5/8 no seed reaches zero, but seed 20 reaches the top at 1.8 V in the full range (3.58 % at tt, 4.25 % at slow_cold). At 11/16 seed 20 reads 2.58 % at slow_cold and seeds 3 and 7 reach zero there |
| 4 | 2 um, 5/8, three bars under XMsv, precharge copy scaled with them | every seed stays in range at every corner (least servo current 17 nA, sv at most 1.70 V at 1.8 V, worst 1.00 %, 179 of 180 walks, one stalled under gear). startup_overshoot reads 164.7 mV and startup_settled 18.1 % at tt (`signoff sim`), because the 12x precharge copy held XMsv at 0.37 uA against the 0.82 uA it settles to. 6x and 8x copies read 71 and 118 mV at tt, low range (by hand) |
| 5 | 1 um, XMnc 5/8, three bars, 8x precharge copy (XMpre 16u/1u, XRp1 3.71u x 277.5u) | every seed stays in range (seeds 3 and 7 keep 60 to 110 nA at 3.6 V, seed 16 touches zero at 1.8 V, 2 mA as before, worst 1.08 %, 179 of 180 walks). `signoff sim` reads startup_overshoot 53.2 mV (fast_hot), startup_settled 0.64 %, fast_path_sink 61.2 uA, diff_saturation_noload 133.5 mV, iq 67.7 and 14.6 uA, pm_low 76.5 deg at tt, and 0.57 % in the nominal run of the trim bench at tt. step_settled_low reads 2.14 % at tt (1.32 % before), and the stab bench loses its tt full-range points at no load and 200 uA (the operating point lands at 1.214 V against 1.197 V settled) |
| 6 | attempt 5 with four bars | step_settled_low reads 1.48 % and start-up overshoots by 28 and 43 mV at tt (by hand), but seed 20 reaches the top again (3.83 % at tt, 4.75 % at slow_cold) |
| 7 | 1 um, XMnc 11/16 (16.5u, 6 fingers), four bars, 10x precharge copy | step_settled_low 1.43 % and start-up 16 and 31 mV at tt (by hand), but seeds 3 and 7 reach zero again in the low range (2.58 % at tt, 3.08 % at slow_cold) and seed 20 reads 2.92 % at slow_cold |

None is kept. The fixed push share must drop by about an eighth of the push diode before seeds 3
and 7 keep servo current at -40 C. Seed 20 then needs a higher servo top at 1.8 V, which only a
smaller degeneration gives, and the faster servo then lifts Vout in the low range's step window.
The precharge copy must follow the servo's share at every corner. At 1 um the servo settles
about 1.5 times further above its reset level at tt than at slow_cold, as on the present circuit,
so one copy ratio serves both, but at 2 um it is about twice. In the -40 C full-range walks of
attempts 5 and 6 the servo current spans 0.07 to 1.1 uA over the seeds at tt, far more than the
push mirror's own mismatch. A cure that keeps every row will most likely have to narrow that
spread. The small devices of the class-AB core (MBN at 2.8 um x 0.7 um, MA2 at 1 um x 3 um) are
the first to probe.

In the CI run of the circuit with boblet_diff extracted, seeds 3 and 7 read 0.75 to 0.78 % where
they gave a value (tt seed 3, slow_cold seeds 3 and 7; the other three runs stopped in the low
range's settling). Every finger of the extracted block is a device with its own draw, so those are
other samples, and the cause above is not removed.

Note that the kit's mismatch draws follow the netlist order, and that mm_ok=0 on one device
moves the draws of every later one. With XMfp alone excluded, seed 3 reads 162 nA of servo
current instead of none, so the spread cannot be split among devices that way. Removing XRs4 in
attempts 4 and 5 likewise gave new draws to every device after it. There seeds 3, 7 and 20 keep
their draws in the control, bias and OTA blocks and in the current amplifier down to its servo
resistor, but not in the rest of the current amplifier, the pass array or the divider.

## Start-up and range switch, Revision 2

Figures in this section come from the schematic of every block. A "startup deck" or "range deck"
figure is a by-hand ngspice run of that bench's circuit with more nodes saved, which reproduces the
`signoff sim` figure of the unchanged circuit to the last digit.

**Limit cycle at 10 pF, no load, full range (closed by the level flag).** At tt and fast_hot with 10 pF and no load in
the full range, Vout never settles after enable. It cycles at about 5 MHz between 1.27 and 1.50 V
(tt), and the startup bench averages 1.386 V (tt) and 1.447 V (fast_hot) over 45 to 50 us, so its
startup_overshoot of 135.2 and 104.8 mV is measured against a level that is not regulated. The
cycle is a large-signal state, not a small-signal instability: the same point reached by ramping a
1 mA load down to zero stays at 1.196 V (startup deck, tt). Two mechanisms make it:
- With the pass array off, Cm couples about a third of a pg fall into Vout. The differentiator
  sees Vout fall, and the sink and its boost pull pg further down. This positive loop ends only
  when the array conducts hard, and Vout then jumps up.
- Once Vout is more than about 120 mV high, the OTA's rise boost (about 38 uA) and the push lift
  pg until the array turns off. The 35 uA of bleed then drops 10 pF at 2.2 V/us, which fires the
  sink boost (up to 160 uA), and the cycle repeats.

With the level flag (Revision 2 section) the startup bench settles at this point at every corner, startup_settled 0.59 % at worst (clean-clone CI run of 56e1afa, core extracted).

The stab bench gives no figure at tt and fast_hot, 10 pF, 0 mA, full range, because its settling
transient ends in the cycle (1.399 V and 1.312 V against operating points of 1.196 and 1.194 V).
With pg held at vin, the current amplifier sinks 11 uA (tt), because its push device has no
Vsd there, and its sink boost pulses 100 to 140 uA from 0.45 to 0.8 us after enable. Both act on pg
the moment the pull-up lets go.

**Start-up, attempt 1: second-order soft start (not kept).** The soft start was made a two-section
RC ladder (35.8 kohm with the source into 29.4 pF, then 77.4 kohm into 20 pF) and held in reset until
the pull-up let go, so the slope of vrs peaks at 0.14 V/us instead of 0.33 V/us. At 0.33 V/us the
push that the differentiator makes from a rising Vout (Ai Cf dVout/dt, about 9 uA) exceeds the
2.7 uA that the OTA gives without its boost. startup_overshoot read 119.2 mV at tt and 94.5 mV at
fast_hot, 10 pF, full range (startup deck), against 135.2 and 104.8 mV. The cycle began at the
first turn-on of the array, when the pull-up let go, so the ramp rate was not the cause.

**Start-up, attempt 2: slow pull-up release (not kept).** The pull-up gate was charged through
1 Mohm of rhigh into 1 pF so that pg would fall slowly onto the array's threshold. It read 128.5 mV
at tt and 101.3 mV at fast_hot (startup deck). The soft start's reset ended on the digital edge
ahead of the slow one, so vrs had reached 0.33 V when the pull-up let go, and the OTA boost slewed
pg down.

**Start-up, attempt 3: soft start released by pu itself (not kept).** The reset of vrs was taken
from an inverter on pu, and the release resistor halved. It read 126.4 mV at tt (startup deck). The
first turn-on still starts the cycle. The regenerative loop through Cm and the sink boost
exists whenever the array is off with 10 pF, so the start-up sequence can only delay it. The fix
needs the current amplifier (a sink boost that cannot fire on the zero-load bleed slope at 10 pF,
and a push that works with pg at vin) or a smaller Cm with a new pole table.

**Start-up time at slow_cold (open).** startup_full reads 30.75 us (60 ohm) and startup_low 31.31 us
(600 ohm) at slow_cold. The soft start is within 1 % at 11.5 us. Until the servo reset ends, about
18.5 us after enable at slow_cold (12 us at tt), Vout stays at 1.136 V (full) and 1.141 V (low),
because the push at the reset level exceeds the sink by more than the OTA can take, and the 30 mV
error at fb is under the boost threshold. After the reset ends, the servo moves sv from 1.39 to
0.99 V (full range), and Vout enters the 1 % band about 12 us later. The reset timer and its level
are in boblet_diff, so neither the control block nor the pass array can shorten this.

**Range switch, attempt 1: slower segment ramp (kept).** The segments start to conduct just after
swg leaves vin, which is where an RC fall is fastest, so with 2 x 41 kohm into the 7.5 pF of switch
gates (0.6 us) the nine segments joined within about 0.2 us. Both ramp resistors were first raised
to 2 x 166 kohm (2.5 us). That lowered every range_switch figure, but the off ramp then outlasted the
3.7 us hold timer, so fen would fall before the segments were off. A hold timer of 11 us kept the
order, but ctrl_blk then read 0.56 uA in the low range at tt (limit 0.5 uA), because the timer's
Schmitt trigger still sat near its threshold in the bench's current window. The ramp driver now
has separate resistors for each edge: 2 x 166 kohm on the falling edge (the join) and 2 x 83 kohm on
the rising edge, which an RC already makes slow near vin. The hold timer has 6.1 pF (5.6 us).
ctrl_blk reads swg off 2.96, 2.28 and 3.01 us after range falls, fen 2.08, 5.16 and 1.00 us after
that, and 0.0016, 0.0010 and 0.0022 uA in the low range (tt, slow_cold, fast_hot). range_switch
(`signoff sim rangesw`, schematic):

| corner | cload | before | both edges 2.5 us | kept |
|---|---|---|---|---|
| tt | 10 pF | 253.6 mV | 221.0 mV | 159.0 mV |
| tt | 100 pF | 325.2 mV | 184.0 mV | 198.0 mV |
| slow_cold | 10 pF | 200.0 mV | 125.4 mV | 116.5 mV |
| slow_cold | 100 pF | 205.4 mV | 132.7 mV | 123.2 mV |
| fast_hot | 10 pF | 449.5 mV | 316.3 mV | 334.3 mV |
| fast_hot | 100 pF | 398.7 mV | 383.3 mV | 384.7 mV |

With both edges at 2.5 us, range_ready read 141.4 mV at slow_cold against 145.3 mV before, and
function (0.39, 0.95 and 0.55 % at tt, slow_cold and fast_hot), iq_full and iq_low (66.9 and
14.4 uA) and pm_full at tt, 100 pF, 20 mA (75.2 degrees) were unchanged. At fast_hot, 10 pF, Vout is
still not settled before range falls (range_switch_settled 14.4 %), because the limit cycle above
runs until the load rises and winds the servo to its rail.

With boblet_bias and boblet_ota extracted (`signoff sim`), the kept circuit reads range_switch
159.8 / 215.4 mV (tt, 10 / 100 pF), 118.2 / 125.4 mV (slow_cold) and 354.9 / 387.4 mV (fast_hot),
range_switch_settled 13.1 % at fast_hot, 10 pF, and range_ready 15.7, 140.1 and 68.5 mV (tt, slow_cold,
fast_hot). function reads 0.38, 0.93 and 0.56 %, iq_full and iq_low 66.9 and 14.4 uA, and pm_full at
tt 74.9 degrees (100 pF, 20 mA) and 82.2 degrees (10 pF, 20 mA). startup_full is unchanged at
slow_cold (30.67 us at 60 ohm) and tt (9.21 and 14.43 us). At tt, full range, no load, the stab
bench gives no figure at 10 pF (the limit cycle) or at 100 pF (its operating point lands at
1.181 V against the settled 1.197 V), with the previous control block as well.

**Range switch, attempt 2: bias step isolated (circuit unchanged).** With the bias block's fen
input tied to vin in the range deck, and the ramp of attempt 1, range_switch reads 137.9 mV at tt,
100 pF (184.0 mV with the bias step). Going to the low range, Vout then rises by 33 mV instead of
falling by 160 mV for 15 us. The bias step moves the current amplifier's quiescent current by 4x,
and its servo takes 15 to 20 us to balance push and sink again, while the net current into pg
exceeds the OTA's range. What remains is the segment join on the way back to the full range
(about +100 mV). The fix needs a servo level that follows the range in boblet_diff or boblet_bias.

**Range switch, attempt 3: ramp time constant of 5 us (not kept).** Doubling the ramp resistors
again read 164.5 mV at tt, 100 pF (range deck), with the worst point now at the bias step. It was not
kept, because the switches would still be joining 3 us after range rises, where range_ready draws
20 mA. A linear join that ends within 3 us leaves about 1.5 uA for the OTA to move pg by 0.27 V
(about 3 pC at pg), which is about 50 mV at Vout by hand estimate. With the 40 mV limit, the join
needs a ramp shaped to be slow only across the window in which the segments start to conduct.

## Benches

**Shared bias reference in the Tian probe.** The two copies of the regulator in the stab bench
first shared one ibias source, so the injected AC current reached both copies. Each copy now has
its own 1 uA source with its 100 Mohm.

**Trim search by operating points.** The trim bench was planned as DC points in one ngspice
process (first one operating point per point, then DC sweeps of a code source through smooth bit
functions). Neither converges in this circuit: Newton iteration, gmin stepping and source
stepping fail on an operating point with en high, and a DC walk that starts with en low and
raises it loses convergence at load and range steps (at the first 2 mA step at -40 C, whichever
way the load was modelled). ngspice's transient operating point (`optran`) fails at some points
too, and its supply ramp leaves every later DC sweep at zero without an error. The trim bench is
now two short transients in one folder: the search steps the code every 3 us at 27 C, and the
held walk steps vin through 3.6, 3.0, 2.4 and 1.8 V at each range and load, once per
temperature. Each judged value is the mean of the last 0.5 us of its step. A run takes about
80 s at tt.

**Loop gain written without names.** The stab deck's analysis wrote its loop gain with
`wrdata` but without `set wr_vecnames`, so the measurement found no column and every stab run of
the CI run of 2026-12-24 gave no value. The deck now sets the vector names before writing.

**Start-up that cycles, read as an overshoot.** At zero load and 10 pF the regulator cycled
between about 1.27 and 1.50 V after start-up, and the start-up bench reported it as a 110 to
135 mV overshoot against the mean of the cycle. The bench now prints the farthest excursion from
1.200 V in its final window, judged by the own row startup_settled (at most 2 %).

**Measure tests after the exit.** New cases appended to tests/measure.test sat after its
`exit`, so they never ran and one wrong expected value went unseen. The cleanup and exit are
now the file's last lines.

**Shared reference in the Tian probe.** With boblet_ota extracted, the stab bench read phase
margins of -46 to -112 deg at zero load at every corner, with the phase rising by up to 250 deg
above 1 Hz. The two copies of the regulator shared the vref pin behind its 10 kohm, and the
extracted OTA's 2.9 fF from inn to srv let copy a's servo node reach copy b's input. Removing that
one coupling capacitance, or giving copy b its own reference, makes the loop minimum-phase again
(86.6 deg at tt, low range, 100 pF, zero load, `signoff sim`). Copy b of the stab and loopgain
benches now has its own 0.6 V source, 10 kohm and 2 pF, as it has its own bias source.

**Trim bench on Revision 2: the DC walk.** A later trim bench walked vin, load, code and
temperature by DC sweeps from the settled transient state. On the Revision 2 circuit its very
first point failed ("timestep too small", trouble with node xdut.fb, 60 of 63 runs in the CI run
of 2026-12-24), because an operating point with the servo's integrator and the two Schmitt
triggers does not converge even from nodesets, and each run took 300 to 680 s in retries. The
bench is transients again, at each temperature: start-up into the full range, the switch to
the low range, a few one-code decks for the search, and a held walk of the box corners in each
range, every deck after the first started from `.ic` on every node of the kept state. Three
findings set its form. A deck that starts at one temperature from the state of another rings
for tens of microseconds (ff at -40 C), so each temperature has its own start-up. A 10 us ramp
of vin at 20 mA pulls Vout 70 mV down and the slow loop takes 40 us to settle it, so vin and
the load move in 50 us ramps and each level is read once it has moved less than 0.05 % in 5 us.
Trap at reltol 1e-3 gets through most decks with a quarter of the time points of 1e-4 and moves
the levels by under 0.005 % (27 C, tt); where the timestep collapses at an enable or range edge
the deck runs again at 1e-4. The settling transient of the AC benches was held to 2 ns steps by
its own short output window (ngspice's default largest step is a fiftieth of that window); it
now sets its largest step, which took a stab point from 57 to 22 s.

**Operating points that do not converge.** The same failures left some AC operating points with
Vout pulled negative by the current load (loopgain at slow_cold printed -105 dB). ngspice's
transient operating point (`optran`) fixed some points and failed at others (most stab points at
2 and 20 mA), since it starts every node at zero with the supplies already up. The AC benches
(stab, psrr, noise, loopgain) now run through benches/settled.tcl: a 50 us transient that
enables the regulator at 1 us, whose last values become .nodeset values for the analysis. Every
transient bench starts with en low, where the plain operating point converges, and enables the
regulator at 1 us. The 1 uA ibias source now runs out of compliance 0.2 V below vin, so the pin
cannot float far above vin while the bias block is off. The settle transient was first run at
reltol 1e-3 to save time; that looser tolerance made it collapse at start-up at fast_hot, and it
now runs at the project's 1e-4.

**Current loads at power-up.** A bench whose current load draws from the first instant pulls an
output that is not yet regulated far below ground (-20 V in the stab bench at 2 mA), and the
time step then collapses. Every bench now raises its current load at 20 us, once the regulator
is up. A reverse clamp at vout was tried for this and dropped, since it only served the benches.

**Step bench, one direction an edge.** The step bench first measured the dip on the load edge and
the rise on the release edge only. A design with a slow push source dipped 0.59 V after the
release, unseen. The bench now measures dip and rise on both edges, each against the level settled
before the edge.

**Reference node too light.** With the reference fed through 10 kohm and nothing but junctions on
vref, the time step collapsed ("trouble with node vref") when the soft-start switch closed, in
about half of the trim runs and some whole-circuit runs. The benches now put 2 pF on the
reference line, as its wiring from the bandgap would. This removed some of the failures, not all
(next entry).

**Trim levels judged before they settled.** In the low range at no load the OTA tail is 1 uA, so
pg slews slowly after a vin step, and the first trim bench judged its 3 us levels before Vout had
settled (0.85 V at 1.8 V). Each held level now lasts 8 us, with 2 us vin edges.

**Time step collapse at control edges (open).** In the trim bench, and in some settle transients
of the AC benches, ngspice stops with "timestep too small" (reported at vref or ibias) at the
moments when the control block's Schmitt triggers and timers switch: about 0.6 us after en
rises, or about 3 us after range falls. A 2 pF reference-line capacitor, 20 ns maximum steps and
the project's own tolerance each removed some of the failures, but not all, and the cause in the
circuit is not found yet. Gear and trap fail on different cases (on Revision 2, gear on more
range edges, trap on more enable edges at -40 C and at fast_hot), so the trim bench and the AC
benches' settling transient now run a collapsed deck again with the other method (design notes,
trim bench on Revision 2). A run whose decks all collapse still gives no figure.

**No start-up at 1 mA on some mismatch seeds.** Five of the 20 mismatch seeds whose trim runs
completed (CI run, tt and slow_cold, schematic) left Vout near zero through the whole code search
at 1 mA, and others sat 8 to 20 % off. The cause was the first cut's push and sink, separate x12
mirrors whose difference (2.5 to 17 uA sigma) exceeded what the OTA could absorb. Revision 2 of
the current amplifier balances them with a servo (below). servo_blk regulates every one of its
20 seeds at 0, 1 and 20 mA (Vout 1.191 to 1.203 V, `signoff sim` at tt, schematic); the trim
bench's mismatch runs have not been run again on it.

**Servo devices found by their nets.** servo_blk judged the saturation of the push output and
the servo device through their names (@n.xdiff.xmpu, @n.xdiff.xmsv), which an extracted block
does not keep. It is now a command bench, benches/servo.tcl, that finds them in the netlist by
their nets with measure::judged_device (push output: PMOS with gate pd2 and its channel from pg
to vin; servo: NMOS with gate sv and its channel from pd2 to ssv), adds their probes to
benches/blocks/servo_tb.sp and judges every finger it finds. It exits with an error if either
device is missing. On the schematic it prints exactly the figures of the old deck: pg_net_ua
-0.0658 uA and diff_sat_mv 312.2 mV at tt, no load, 133.4 mV at fast_hot, and the same ranges over
two mismatch seeds at 0, 1 and 20 mA (`signoff sim servo_blk --schematic`, tt and fast_hot).

**Noise bench input.** `.noise` needs an input source with an AC value; the first deck named the
reference source, which carries none. The bench now has its own input source, and the output
noise does not depend on it.

**Split log lines.** ngspice writes its notes to stderr, which split printed values in a merged
log. The command benches now keep stdout and stderr apart and check both for errors.

**OTA margin with the output boost.** The loopgain bench judges every device of boblet_ota. With
the boost in place it read -136 mV at slow_cold, 20 mA (a threshold clamp, in triode by design) and
-68 mV at fast_hot with no load (an idle PMOS mirror diode floating up on leakage). The boost is
idle at every DC point, so the bench now leaves out every device with its drain or gate on a boost
net (fall, fallturn, fallgate, rise, risegate), as it already left out the source switches. The
signal path then reads 140 mV at slow_cold, 20 mA (tail) and 220 mV at fast_hot, no load (output
source), each `signoff sim`, schematic.

**OTA margin on the extracted OTA.** With boblet_ota extracted, the loopgain bench read -123 mV
at slow_cold, 20 mA and -161 mV at fast_hot with no load, at an idle boost device. Extraction
may name either end of a channel as the drain, so a boost device with its source on a boost net
passed the drain-or-gate test, and the pair's dummies (every terminal on vin) were judged too.
The test now looks at drain, source and gate, and leaves out devices whose drain and source are
one net (tests/measure.test). The extracted OTA then reads 131 mV at slow_cold, 20 mA and
220 mV at fast_hot with no load (`signoff sim`).

**Operating point from the settled state.** Four stab points gave no value in the last CI run:
full range with no load at slow_cold (the operating point landed at 1.149 V against the settled
1.198 V) and full range at 2 mA at tt (no operating point). In each, ngspice's first Newton step
from the nodesets gives NaN at every node, gmin and source stepping fail, and its transient
operating point either collapses its timestep or runs only 10 us from zero, where the servo's
reset timer has not released (dl at 0.52 V, rel low). A 1.5 ms transient of the same circuit stays
at 1.2006 V, so 1.149 V is no equilibrium. The fault follows the 1e12 ohm shunt of the sign-off
options: with 1e15 ohm the same decks converge at once and read the same loop (101.09 against
101.09 degrees at tt, 100 pF, 20 mA, where both converge), and so do they with no shunt in the
options at all. The shunt is not changed for every bench, because servo_blk at tt then
found non-stationary operating points for two seeds at no load (pg drifting 210 and 253 nA in
2 us). The settled analyses (stab, loopgain, psrr, noise) now seek the operating point with a 1e15 ohm
shunt first, and again with the sign-off's own when that one fails or lies more than 1 % from the
settled Vout. At tt the 14 stab points read as in the last CI run within 0.02 degrees, psrr_1k
51.27 against 51.28 dB and noise 269.8 against 269.8 uVrms, and stab takes 19 s a point against
45 s, since the fallbacks that failed took up to 6 minutes. The slow_cold
point then reads 108.1 degrees at 100 pF and 113.8 degrees at 10 pF, and the tt 2 mA points 97.2
and 101.1 degrees (`signoff sim stab`, schematic diff).

**Trim bench time.** The trim bench took 7910 of the 11811 CPU-seconds of the clean-clone CI run
(63 runs, 126 s a run), against a sign-off budget of 150 CPU-minutes. Most of a run went into its
six settling decks, the enable into the full range and the switch to the low range at each of 27,
-40 and 85 C, at 9 to 20 s each. Their time lies at the two edges, where the control block's gates
switch in steps under 0.1 ns: at tt, 1165 of the 1517 time points of the enable deck fall in the
microsecond after en rises, and about one a microsecond after 15 us. Decks that collapsed and ran
again added more (133 s for tt seed 3 with five decks run again, against 108 s for tt). The changes
below bring a run to under half its time.

The edges are passed at 27 C only. A hold deck at -40 or 85 C starts from the kept 27 C state of
its range, but not from .ic on every node. Released that way at the new temperature, the state rang
for about 20 us (48 mV at fast_hot, 85 C, low range), and at fast_hot seed 9, -40 C, full range,
1 mA, it threw the loop into a cycle between 1.22 and 1.51 V. Trap at reltol 1e-3 then collapsed at
13.6 us after 38 s, and trap at 1e-4 was stopped after 7 minutes. The deck now pins by .ic only the
control block's latches and timers and the servo's integrator and reset timer, and gives every
other node as a .nodeset, so its operating point solves the loop at the new temperature. Vout then
settles in about 15 us without ringing (fast_hot seed 9, -40 C, full range), and the first plateau
is 40 us longer than at 27 C. At -40 C this operating point needs gmin stepping, about 2 s a deck,
and with the whole control block pinned the deck took twice as long. A deck whose operating point
falls back to source stepping or a transient operating point fails, since its latches may no longer
hold the kept state.

The settling decks now try trap first, which gives gear's levels to 1 uV in three quarters of the
time. Two looser settings were tried there and dropped, since their collapses cost more than they
saved. Trap at reltol 1e-3 took 60 % of the time where it got through, but it collapsed on 6 of 14
settling decks, 4 to 10 s into the deck, against 3 of 16 at 1e-4. ngspice's own chgtol of 1e-14 in
place of the sign-off's 1e-16 halved the time points at the edges and moved the kept levels by
under 3 uV (tt), but trap then collapsed on 7 of 16 settling decks and gear after it on 5 of those.
The search runs the codes that it tries in one deck, which saves one reading of the models (1.1 s).
A later code holds 40 us, since it starts up to two codes away.

The held levels agree with the earlier bench's to 0.0014 % and the search levels to 0.0021 % (28
levels at each of tt, slow_cold, fast_hot and tt seeds 3, 7 and 12, both benches by hand from the
CI run's headers and netlists, bias and OTA extracted, the other blocks from their schematics).
Where a run gave no value it still gives none, at the same point and with the same drift. The CPU
time of a run rises with the shared machine's load by up to a factor of two, so the times below
come from both benches run side by side, case by case, at a load average of 4 to 6 on 8 cores. They
are CPU-seconds of the whole run (`/usr/bin/time`), and a run that stops on an unsettled level
stops after the -40 C low-range deck in both benches.

| case | vout_error_pct, earlier bench | vout_error_pct, now | CPU-s, earlier bench | CPU-s, now |
|---|---|---|---|---|
| tt | 0.5815 | 0.5815 | 108.5 | 54.3 |
| slow_cold | 0.5451 | 0.5451 | 92.7 | 40.6 |
| fast_hot | 0.6222 | 0.6222 | 102.2 | 46.4 |
| tt seed 3 | 5.271 | 5.272 | 133.0 | 55.1 |
| tt seed 7 | 4.731 | 4.733 | 98.2 | 44.0 |
| tt seed 12 | 0.2905 | 0.2905 | 117.4 | 44.9 |
| slow_cold seed 1 | no value (0.060 % in 5 us) | no value (0.060 % in 5 us) | 63.5 | 57.2 |
| fast_hot seed 9 | no value (0.078 % in 5 us) | no value (0.077 % in 5 us) | 81.9 | 38.1 |

The four tt runs take 49.6 s on average, against 114.3 s. In `signoff sim` at the three corners
(schematic, bias and OTA extracted) the bench prints the same figures as in the table.

The collapsed-timestep retry was written twice, in the trim bench and in measure::settle_and_run.
Both now call measure::run_tries, which writes a deck with each set of settings in turn until its
timestep no longer collapses and fails at once on any other error (tests/measure.test). The cycle
at fast_hot seed 9 is left open. It was reached by a temperature step, and whether a real
disturbance at -40 C can reach it is not known.

**servo_blk operating points that do not hold.** servo_blk reads the current amplifier's net
current into pg at an operating point and then runs 2 us of transient from it. With boblet_diff
extracted, every operating point there needs gmin and source stepping, some seeds' points are no
equilibrium (pg's current moves 36 to 494 nA in the 2 us, against about 1e-5 nA at a point that
holds), and some fail in ngspice's transient fallback at 20 mA. The bench now takes its figures
only from a point whose pg current moves under 10 nA in the 2 us, first with the sign-off's
shunt and then with 1e15 ohm, and fails otherwise. At tt over 20 seeds (`signoff sim servo_blk
--samples 20`, boblet_diff extracted) that leaves one seed at 1 mA (seed 12, -494 and -277 nA with
the two shunts) and three at 20 mA without a value, which diff_balance_1ma and diff_balance_20ma
then report as not measured, and 0.047 uA sigma at no load. A run takes about 15 s against 5 s on
the schematic block.

**The level flag in the headroom bench.** With the flag in place loopgain read ota_saturation
-71.6 mV and ota_saturation_noload -70.6 mV at slow_cold (`signoff sim loopgain`, extracted),
from XMh1, whose drain sits near ground at rest by design. The flag's copies carry no part of the
DC gain, like the boost devices, so the bench leaves out every OTA device on the net high as it
does those on the boost nets; the rows then read 131.3 and 131.2 mV at slow_cold and 408.3 and
220.5 mV at fast_hot.

**ibd below ground after disable (open).** doc/soa.md lists 4.15 V across the bias block's ibd
source XMd at vin 3.6 V, more than the supply. Probes of the SOA deck (fast_hot, schematic) show
ibd falling from 0.48 V to -0.55 V between 86 and 89 us, after the disable at 85 us, and staying
there until the run ends. With fen low the parked Cf section XCf1 hangs on xp through XMh, and xp
on ibd through XRp. As Vout decays to ground the section pulls xp and ibd down with it, and with
the bias off nothing holds ibd until the drain junction of XMbi clamps it at -0.55 V. The charge
is that of the section (22.8 um square, about 0.8 pF) over 1.2 V, so the junction conducts about 1 pC at each disable. A
switch that grounds xp while the block is off would remove it. No row judges it yet.

## Layout

**Guard rings that abut.** The first layout of boblet_bias gave every device the generator's
guard ring and abutted the rings. Each ring's contacts are cut in its own cell, so two rings on
one edge left overlapping contact squares that the kit's deck read as contact bars (CntB.a1,
CntB.b) and too close to each other. The hv guard ring also sat within 0.4 um of the gate's pSD
(pSD.i, pSD.j). The devices now have no rings; each NMOS group has one substrate tap strip under
it and each PMOS group one well with its tap strip over it.

**Drops beside gate contacts.** With drains, sources and gates all dropping to one channel, a
Metal2 drop from a 0.5 um device's drain passed 0.20 um from the gate contact's Metal2 pad
(M2.b, 0.21 um). Gates now drop to a channel under the row and drains and sources rise to one
over it.

**rppd without EXTBlock.** Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh
without its nSD, so the extraction found no resistor. layout/extblock.py draws both into every
resistor cell of the GDS that Magic writes. Drawn over the poly alone, the EXTBlock covered only
the two contact heads (the body is on the resistor layer), and the extraction found eight
resistors of 0.43 um; it now covers poly and body together.

**A layout read back.** Magic's `load` reads a layout of the same name left by an earlier run,
so a script run twice drew every device twice, and a planted fault in a copy of the project was
drawn over the old, unfaulted layout. Each script now deletes its cell's file before it starts.

**Resistor strings joined through a shared end.** The diff's two servo strings both end at vss,
and the first chaining took vss for an inner net of one eight-bar string; its jumper then tied
both strings' ends together and left them off the vss track. An inner net is now one that joins
exactly two resistors and nothing else.

**Placement of the current amplifier.** Every track of a channel runs from the columns at
the left edge to its net's farthest terminal, and the first drawing of boblet_diff placed each
band's devices in netlist order, so the boost devices, last in the netlist, sat some 130 um from
the columns and nb carried 93 fF of wiring. The script now places the boost, its hold pair and
the sink mirror at the start of the lower band, with the sink path's three PMOS in a well of their
own between them, and the push path and the well on x at the start of the upper band. The edge
detector and the rise boost go at the end of each band, next to the capacitors, and the other
devices between, in netlist order. The tracks and columns of the fast nets (nb, bh, nd2, dn, gn,
gp, dp, pd2, nr, y) start at their middle terminal (layout::anchors, empty for the other blocks) and not at
the left edge, so a Metal4 column such as nb's stands over its own devices. bias and OTA are drawn
exactly as before (their .mag files are unchanged).

**String ends dropped onto device drops.** The strings started at -28 um by hand after a string
end at -10 um had dropped onto a device's drop (dl shorted to vin). The capacitors now start 4 um
right of the last device terminal and the strings 4 um right of the capacitors, each string
starting 2 um for each of its bars plus 2 um left of the string below it, so no drop
from above crosses a device's drop and no string's drop crosses a lower string's bars. The
capacitors now lie next to the bands, and x had 183 fF of wiring against 295 fF with the
capacitors right of the strings (attempt 4 of the boost node).

The drawn boblet_diff passes DRC and LVS in signoff/boblet_diff.toml, and layout/rules.py finds no
LU.b or wide-metal fault. Its figures (`signoff run signoff/boblet_diff.toml`, extracted):

| figure | before | now |
|---|---|---|
| area | 146,654 um2 | 206,732 um2 |
| wiring capacitance | 2,622 fF | 2,589 fF |
| wiring on nb / bh / nd2 / dn | 93 / 19 / 66 / 69 fF | 32 / 3.4 / 23 / 35 fF |
| wiring on x / nr / y | 182 fF / not read / not read | 172 / 56 / 112 fF |
| fast_path_sink, tt / slow_cold / fast_hot | 37.4 / 23.1 / 46.3 uA | 117.5 / 64.0 / 114.0 uA |
| fast_path_sign, tt / slow_cold / fast_hot | -247.6 / -138.5 / -260.9 mV | -346.0 / -226.7 / -340.4 mV |

The area grew because the strings no longer lie over the bands. The circuit change that goes with
this layout is in the Revision 2 section (boost node on the drawn block).

**Whole circuit with boblet_diff extracted.** signoff/boblet.toml now simulates boblet_diff from
its layout, beside boblet_bias and boblet_ota. The table compares the circuit before this layout
(boblet_diff from its schematic) with the circuit now (boblet_diff extracted), each `signoff sim
signoff/boblet.toml` with bias and OTA extracted. Step figures are undershoot / overshoot /
vout_settled_pct, start-up figures settle_us.

| bench, point | corner | before, schematic | now, extracted |
|---|---|---|---|
| diff_blk fast_path_sink / fast_path_sign | tt | 123.8 uA / -350.1 mV | 117.5 uA / -346.0 mV |
| diff_blk fast_path_sink / fast_path_sign | slow_cold | 61.4 uA / -216.4 mV | 64.0 uA / -226.7 mV |
| servo_blk pg_net_ua sigma, 0 / 1 / 20 mA (20 seeds) | tt | 0.042 / 0.175 / 1 of 20 no value | 0.047 / 0.129 / 3 of 20 no value |
| servo_blk pg_net_ua sigma, 0 / 1 / 20 mA (20 seeds) | slow_cold | 0.197 / 0.083 / 0.151 | 0.367 / 0.053 / 0.107 (layout of attempt 4) |
| servo_blk diff_sat_mv, no load | tt / slow_cold | 312.2 / 438.9 mV | 312.2 / 438.8 mV (layout of attempt 4) |
| step, full range, 20 mA | tt | 187.1 / 125.9 mV / 0.49 % | 174.4 / 132.4 mV / 1.06 % |
| step, full range, 20 mA | slow_cold | 181.8 / 125.0 mV / 0.59 % | 177.3 / 132.3 mV / 0.93 % |
| step, full range, 20 mA | fast_hot | 150.1 / 136.2 mV / 0.90 % | 141.5 / 143.8 mV / 0.72 % |
| step, low range, 2 mA | tt | 165.0 / 325.4 mV / 1.32 % | 146.4 / 327.1 mV / 0.80 % |
| step, low range, 2 mA | slow_cold | 213.0 / 335.3 mV / 0.62 % | 201.9 / 341.7 mV / 0.75 % |
| step, low range, 2 mA | fast_hot | 144.8 / 349.8 mV / 1.23 % | 157.0 / 347.9 mV / 2.35 % |
| startup, full range, no load / 60 ohm | tt | 9.1 / 14.5 us | 9.2 / 14.4 us |
| startup, full range, no load / 60 ohm | slow_cold | 26.8 / 30.7 us | 28.9 / 32.8 us |
| startup, low range, no load / 600 ohm | tt | 22.6 / 13.5 us | 22.1 / 24.1 us |
| startup, low range, no load / 600 ohm | slow_cold | 24.9 / 31.1 us | 24.5 / 33.0 us |
| startup_overshoot, largest | tt | 26.0 mV | 27.9 mV |
| iq, full / low range | tt | 67.7 / 14.5 uA | 68.5 / 14.8 uA |
| iq, full / low range | slow_cold | 56.6 / 11.8 uA | 57.0 / 11.9 uA |
| stab pm_full / pm_low, least | tt | 63.5 deg (2 of 8 no value) / 86.6 deg | 57.4 deg (1 of 8 no value) / 86.7 deg |
| stab phase at 1 Hz, full / low, farthest | tt | -0.93 / -2.43 deg | -0.94 / -2.44 deg |

On the extracted block undershoot_low and step_settled_low miss at fast_hot, where they were met
(attempt 5 of the boost node), and overshoot_full comes within 6 mV of its limit there. The
start-up rows, already open, take about 2 us longer at slow_cold, and the low range at 600 ohm
takes 24.1 us at tt against 13.5 us; the cause of the second is not found yet. The least full-range
phase margin (10 pF, 200 uA) moves with the layout: 63.5 deg on the old schematic, 78.3 deg on
the layout of attempt 4 and 57.4 deg now, and the point at 100 pF, 200 uA gave no value now
(ngspice stopped) where the layout of attempt 4 gave 111.6 deg.

The servo_blk sigma at 1 mA, tt, comes from one seed whose operating point is not static (0.49 uA,
with pg's current drifting by 494 nA over the 2 us transient). The old circuit had the same fault
on one seed at 1 mA (0.71 uA, drift 218 nA), and the layout of attempt 4 on one seed at 0 mA
(sigma 0.125 uA, Vout at 1.154 V, drift 574 nA). The three failed runs at 20 mA stop at ngspice's transient operating point ("timestep too small"), as one did before.
The new circuit from its schematic has such a seed at 0 mA as well (sigma 0.201 uA, one seed at
0.83 uA with 933 nA of drift; servo_blk at tt with the old deck), so the fault lies in a bench
that starts from a plain operating point rather than in the layout.

**Whole circuit on the extracted block, in CI (closed).** The clean-clone CI run of the circuit
with boblet_diff extracted took 337 CPU-minutes (20206 s user) against 150. The extracted block
has 205 MOS instances against the schematic's 75, because every finger is its own device, and
543 capacitors; diff_blk took 48 s a run against 13 s, trim 191 s against about 55 s and stab
88 s against about 20 s. The same run failed rows that the circuit meets on the schematic block:
range_ready 389.4 mV at fast_hot (50.4 mV on the schematic), startup_overshoot 60.4 mV at
fast_hot, 100 pF, low range (51.1 mV), pm_low gave no value at fast_hot, 10 pF, 200 uA, low range
(its settling transient ended at 1.388 V), and 16 of 60 trim runs stopped because the low range
had not settled 120 us after the switch at 27 C (Vout at 1.27 to 1.30 V, still moving 4 to 16 %
in 5 us). The whole circuit therefore simulates boblet_diff from its schematic again, and the
drawn block is judged by its own configuration. The low range's settling on the drawn block is
the next thing to probe, beside its run time.
Since the fingers of each device are joined (next entry), the whole circuit runs on the extracted core in CI: 113 CPU-minutes in the clean-clone CI run of 56e1afa.

**Fingers joined for the whole circuit.** Most of that run time was the fingers, not the
wiring. The sign-off takes a project's own extracted netlist when it matches the schematic and
keeps Magic's capacitance, so `make fingers` runs `signoff extract` on each drawn block and
layout/fingers.py joins the fingers that share drain, gate, source, bulk, model and length into
one device with ng fingers (w, ad, as, pd and ps add, and a finger with drain and source
exchanged adds its areas to the other side). boblet_diff goes from 205 MOS to 52, the OTA from
105 to 26 and the bias from 19 to 13, and every capacitor stays. Each finger's mismatch is then
drawn once for the whole device, which has the same spread because the kit scales it with
1/sqrt(w l). On the joined netlist (`signoff sim`, bias, OTA and boblet_diff extracted) stab runs
13 s a point at fast_hot, step 25 s a run and trim 82 s a run at tt against 56 s on the schematic
block, and the figures of the per-finger netlist come back: range_ready 389.1 mV at fast_hot,
step_settled_low 2.33 % at fast_hot, startup_overshoot 59.6 mV at fast_hot (100 pF, low range)
and one of three trim runs at tt (seed 3) with its low range unsettled at 27 C.

**The low-range cycle on the drawn block (closed by the level flag).** Probes of the rangeload deck at fast_hot
(100 pF, low range, 1 mA from 20 us) show that range_ready's 389 mV is no undershoot of the
range switch. After the 1 mA edge the sink boost fires, as it should, and from then on Vout swings
between 1.27 and 1.48 V every 0.25 us, the cycle of the release at 10 pF (above). Averaged over
35 to 40 us Vout reads 1.379 V, which the deck takes for its level before the switch. The
schematic block settles at 1.200 V in the same deck. pg sits near 2.78 V throughout, with the OTA
sourcing 2 to 6 uA and the current amplifier swinging between +7 and -51 uA into pg within each
period.

**MIM plates above 30 um.** The generator clips cap_cmim to 30 um a side, so the 39 um Cf was
drawn with 59 % of its area. Its own arrays left the units after the first unconnected. A larger
capacitor is now drawn as equal square units, each with its own drops.
