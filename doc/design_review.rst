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
     - trim prints step_min_pct and step_max_pct.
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
