BOBLET design review
====================

The plan was reviewed twice before and during the first circuit. Each review worked concrete
cases through the plan by hand, at the worst corner and with real loads, and kept only the faults
it could show. The tables below keep each failing case, how severe it is, the fix that went into
the plan or the circuit, and the test or run that covers it. The status of each case, with the
figure that closes it, is kept in the review table (review.md).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Full range at zero load, 100 pF: the split output pole lies far below the slow-loop
       crossover when only a 5 uA bleed flows through the pass array; at ff, 85 C the OTA
       output is pushed into triode.
     - High
     - A 30 uA rppd bleed leg joined in the full range; the OTA held to 16 uA full, 4 uA low.
     - Loop plan table; pm_full at zero load on every corner; OTA margin at zero load.
   * - R2
     - Full range at 2 and 20 mA: the output pole taken as 50 ohm x 100 pF, while a current
       load leaves only ro; the common-gate input pole below the fast-loop crossover.
     - High
     - The common-gate bias follows the load through a sense PMOS on pg.
     - pm_full at 200 uA, 2 mA and 20 mA.
   * - R3
     - Low range: Cf and Ai kept their full-range values while C1 and the bias fell tenfold.
     - High
     - Cf split per range, its full-range section joined at the common-gate source by an hv
       NMOS, the parted plate held at that node's DC level.
     - Every pm_low point; range_switch.
   * - R4
     - The fast path's sign: a single PMOS mirror into pg pushes pg up when Vout falls.
     - High
     - Common-gate drain through a PMOS mirror into an NMOS mirror that sinks from pg; a
       matched push source.
     - diff_blk: pg falls as Vout falls, sink current within 40 ns.
   * - R5
     - Transmission gates from pg to the segment gates stall in subthreshold at slow_cold,
       1.8 V.
     - High
     - Every segment gate on pg; segments 1-9 switched at their sources by PMOS switches.
     - pass_saturation and loop_gain_dc at slow_cold; pm_full at 200 uA and 2 mA.
   * - R6
     - Low to full range at 1 mA: parked gates dump 2.5-4 pC onto pg within 50 ns.
     - High
     - Ordered range sequence with 2 us ramps of the source switches.
     - range_switch at 10 and 100 pF on every corner.
   * - R7
     - Start-up at zero load: 0.5-1.5 V overshoot onto the 1.2 V core.
     - High
     - Soft start of the reference inside the IP; pg pull-up released after the bias is up.
     - startup_overshoot (own row, 60 mV); startup rows.
   * - R8
     - At 3.6 V, hv gates beyond their 3.3 V rating.
     - Medium
     - hv NMOS L >= 0.6 um wherever its gate swings to vin; OTA output floor.
     - A recorded SOA run at 3.6 V, fast_hot.
   * - R9
     - Two's-complement code into a binary mux: code -1 lands beside +7.
     - Medium
     - trim3 inverted at the mux's top level.
     - div_blk prints step_min_pct and step_max_pct over all 16 codes, judged by the rows
       trim_step_min and trim_step_max.
   * - R10
     - CI time: trim rows as transients take 1-2 hours.
     - Medium
     - Trim search and hold as DC points in one ngspice process.
     - CI's sign-off time in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - At 20 mA the sense PMOS adds tracking current to both the push and the sink of the
       current amplifier, tens of times the OTA's output current. A fraction of a percent of
       mismatch between them then needs millivolts at the OTA input, and the code chosen at
       1 mA, where the tracking current is small, cannot remove it.
     - High
     - The OTA tail tracks the load as well (a sense PMOS of 1/250 of the enabled pass
       width), so the OTA's gm and output current rise with the tracking current. The sink is
       cascoded and the push is a replica common-gate stage, so their DC currents match over
       vin.
     - vout_trim_mc (code held at 1 mA, judged at 0 to 20 mA over vin and temperature, 20
       mismatch seeds at each corner).
   * - S2
     - Nothing says when 20 mA may be drawn after range rises. Until the source switches have
       ramped, only segment 0 conducts, and a 20 mA load drawn within 1 us browns the core out.
       The range-switch bench held the load at 1 mA, so it could not show this.
     - High
     - The datasheet states that the load stays at or below 2 mA until 3 us after range rises,
       and falls to 2 mA before range falls.
     - range_ready (own row): a 1 to 20 mA step with 1 us edges, starting 3 us after range
       rises, 100 pF, undershoot at most 150 mV at every corner.

   * - S3
     - With 10 pF and no load left, a 20 mA (2 mA) release lifts Vout to 1.61 V (1.64 V), and
       in the full range the sink-only boost then fires on the fast fall of Vout while it is
       0.3 V above target, so a 0.2 us cycle follows. The step rows use 100 pF only, so no row
       saw it.
     - High
     - Open. The sink boost needs a level condition, for instance the OTA's rise detector
       holding it off while Vout is above target.
     - release_settled_full and release_settled_low (own rows): Vout within 2 % 9 to 14 us
       after the release, 10 pF, no load.
   * - S4
     - The sign-off's 1e12 ohm shunt turns ngspice's first Newton step from a settled state
       into NaN at some points, and the fallbacks either fail or stop in the servo's reset,
       so stab gave no value there. servo_blk's operating points at some seeds are no
       equilibrium, so their figure means nothing.
     - Medium
     - The settled analyses try a 1e15 ohm shunt first and the sign-off's second; servo_blk
       takes figures only from a point whose pg current holds to 10 nA over 2 us.
     - pm_full and loop_minimum_phase_full give a value at every point; diff_balance rows
       report the seeds without a holding point as not measured.

Third review: the first circuit and Revision 2
----------------------------------------------

The first circuit was run at tt on the schematic (trim, noise, stab at one point, step with parts
removed, one mismatch seed), its benches were read line by line, and the revised current
amplifier and OTA were worked by hand. Revision 2 of the plan carries each fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - Class-A current amplifier with load-tracking bias: push and sink put 26, 51 and 449 uA
       into pg at 0, 1 and 20 mA from separate x12 mirrors, and their Pelgrom difference (2.5,
       4.0 and 17 uA sigma) exceeds what the OTA can absorb. Seed 13 at tt locks out at zero
       load with pg at vin - 0.12 V and Vout at 0; five of 20 seeds do.
     - High
     - Class-AB current amplifier with a small constant quiescent and no tracking current into
       pg; DC balance held by a slow servo (R18).
     - Own row on the net DC current into pg over 20 seeds at 0, 1 and 20 mA; vout_trim_mc.
   * - R12
     - The loop broken at the output is not minimum-phase: 81 dB at -180 degrees at 1 Hz with
       the phase rising, a right-half-plane pole near 200 Hz from the tracking loops around pg.
       The stab bench reads only the first 0 dB crossing.
     - High
     - No bias that follows pg closes a local loop near one; the servo has a finite DC gain.
     - stab prints phase_1hz_deg and judges every 0 dB crossing; own row on the phase at 1 Hz.
   * - R13
     - Noise 1.33 mVrms at vout, 99.9 % from the current amplifier, 98 % of it flicker of its
       mirrors at a gain of 12.
     - Medium
     - Small constant quiescent; 40 uVrms budget for the fast path.
     - noise at every corner, leading devices in the design notes.
   * - R14
     - The 1 uA low-range OTA tail slews pg too slowly: start-up 30.5 us, range switch up to
       293 mV, 12-13 us to settle after a vin step.
     - High
     - Feed-forward class-AB output boost in the OTA, factor 6 or more in the low range, no
       adaptive-tail loop.
     - Own OTA row on the pg slew, low range, zero load; startup_low; range_switch.
   * - R15
     - 40 of 60 mismatch runs of the trim bench stop with a time-step collapse where a Schmitt
       trigger of the control block switches (en_on rises in 0.4 ns).
     - High
     - Mended at its cause in the control block or the integration settings (design notes).
     - Every run of vout_trim_mc gives a value.
   * - R16
     - The trim bench judged held levels 7.75 us after a vin step, before they settled.
     - Medium
     - Each held point judged settled, as a static figure.
     - vout_trim at every corner.
   * - R17
     - Benches that fail open: the measurement library ignored ngspice's exit status once a
       log existed; step, iq and rangesw never judged Vout; diff_blk held pg at 2.2 V at every
       corner, 0.4 V above vin at slow_cold.
     - High
     - Fail on a non-zero exit; judge the settled Vout in every transient bench; pg biased per
       corner from the real load level.
     - Unit tests that fail on the old behaviour; own rows on the settled Vout; fast_path_sign
       and fast_path_sink at the real bias.
   * - R18
     - Matching alone cannot hold the DC balance: each 1:12 mirror would have to match to
       0.57 %, about 100 um2 a unit, with mirror poles at 0.4-0.8 MHz and a 290 ns sink slew.
     - High
     - A slow servo on the push quiescent nulls the OTA's output-branch current difference
       through few-uA replicas (DC gain about 30, pole 0.1-1 kHz); mirrors sized for speed.
     - The row of R11; undershoot rows; phase at 1 Hz.
   * - R19
     - The input node's bare pole is 10 MHz full and 1.6 MHz low at the budget, and the loop
       crosses on the fast path's own roll-off, so a pole-ratio rule cannot hold.
     - High
     - Regulated common gate with a local gain of at most 4; a 125 degree phase budget at the
       fast-loop crossover over input node, mirrors and pg.
     - Pole table in the loop plan beside the stab figures; pm_full, pm_low.
   * - R20
     - At 0 mA, fast_hot, vin - pg is only 0.34-0.40 V, so a cascoded push falls into triode.
     - Medium
     - The servo nulls the loss; push and servo devices sized to need 0.25 V or less.
     - Own row on the saturation margin of the current amplifier at 0 mA, fast_hot.
   * - R21
     - A linear class-AB stage of this quiescent reaches at most 41 uA within 40 ns, short of
       the 50 uA that fast_path_sink asks.
     - Medium
     - A sink-only boost that conducts above about three times its quiescent.
     - fast_path_sink.
   * - R22
     - CI time: 2441 s on 8 cores, about 5 CPU-hours, so a 2-core CI machine runs past its
       120 minutes.
     - High
     - 150 CPU-minutes in all, with budgets for each bench.
     - CI's wall and CPU time and each bench's share in the README.

Fourth review: the level flag
-----------------------------

The level flag adds one port to Revision 2, from boblet_ota to boblet_diff, so the change was
reviewed against the specification before it was kept. The review read the netlists, ran the
schematic with offsets forced on the flag's devices (by-hand decks, 200 us), and worked the
matching by hand. The change it read set the threshold with a copy of ibd in boblet_diff; the
fixes below are in the kept circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Servo lock: an 11 mV offset on the threshold device (XMhq, about 2 sigma against ibd's
       diode in the low range) lets the flag conduct at rest, and the 2.5x servo sink then holds
       sv at its rail and Vout 22 to 33 mV high (tt, low range, no load, 100 pF; full range at
       16 mV). The step and iq windows are too short to see it.
     - High
     - Threshold set inside the OTA, 0.4x of its source against 0.55x of its sink (1.375x,
       about 5.5 sigma); servo sink cut to 0.6x of the flag, under the 1.375x at which it
       cancels the replicas' slope, so an offset only moves the servo's balance.
     - By-hand decks with -8, -16 and -24 mV on the sink copy, 250 us, tt, slow_cold and
       fast_hot, low and full range, no load and after a 2 mA release; vout_trim_mc.
   * - L2
     - The rest ratio of the old threshold drifts from 0.79 to 0.88 over corners and supply
       (design 0.80), so the lock of L1 comes within 1.5 sigma in the low range at 2 mA.
     - Medium
     - As L1: both copies in one block, where the servo sets the rest ratio to 1.
     - As L1.
   * - L3
     - The flag's copies draw 0.57 uA more in the full range and 0.14 uA in the low range.
     - Low
     - None.
     - iq_low.
   * - L4
     - The flag does not close range_switch (110 to 214 mV on the schematic): on the switch to
       the low range it stays off and the dip comes from the sink path.
     - Low
     - None in this change.
     - range_switch.
   * - L5
     - nb is the boost's fast node, and the layout placed XMhl, whose drain is on nb, among the
       NMOS not yet placed, away from the boost group; 16 fF more on nb once cut fast_path_sink
       at slow_cold from 58.8 to 39.5 uA.
     - Medium
     - XMhl placed in the boost group at the start of the lower band.
     - fast_path_sink on the extracted block (boblet_diff configuration).
   * - L6
     - The flag is a new path from the OTA's output current to pg, and XMh3 adds about 16 % to
       the gate area on the OTA's mirror node, lowering that pole by about 14 %.
     - Medium
     - None; the path is open at every rest point.
     - pm_full, pm_low and the phase at 1 Hz on the extracted core.
   * - L7
     - With the flag off XMh3 holds about 3.5 V across its channel at vin 3.6 V.
     - Low
     - None.
     - The recorded SOA run (`make soa`).
   * - L8
     - Low range, 10 pF, ff, 3.6 V, -40 C: after a light-load release the common gate's NMOS
       side, cut off by each boost pulse, fires the next as it recovers.
     - High
     - Follower floor under gn, low range.
     - release_settled_low_cold.
   * - L9
     - Low range, 2 mA edge from 10 uA, 100 pF: the sink boost lowers pg in bursts; after the
       servo change the last dip fell 155.9 mV.
     - Medium
     - Sink boost raised to 13x.
     - undershoot_low at tt and fast_hot.
