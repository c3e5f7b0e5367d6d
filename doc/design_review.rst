=====================================
torpor-clock design review findings
=====================================

1. Findings
===========

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. They worked concrete cases through it and
reported faults they could show. A second reading of the plan added cases
S1 and S2. Each finding below is listed with the run or test that covers it
now, or the later work that will.

.. list-table:: Findings, fixes and coverage
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band search and wake check counted div4 while the whole divider was
       held in reset, so every count was 0 and the synchroniser could hang.
     - Blocks cold start, relock, lock
     - The first two divider stages run whenever the ring runs. div_rstb
       holds only the last two. A missing done flag reads as count 0.
     - divider bench (``div4_toggles_reset``, ``fb_toggles_reset``, schematic,
       every corner). The logic's dead-ring case waits for the logic bench.
   * - R2
     - A bit-by-bit search ends on the faster neighbour of the target and
       failed calibration for 13 to 31 % of references.
     - Blocks cold start over the reference range
     - After three steps the neighbouring code is counted and the nearer kept.
       cal_fail is judged on the kept band's count (32 of 256).
     - Not built yet: logic bench sweep from 20 to 30 MHz in 0.1 MHz steps.
   * - R3
     - A band-coded pump current tracks frequency within one corner only, so
       the loop gain spread reached 3.1 to 3.3 to 1.
     - Blocks bandwidth and phase margin
     - Iu is the overdrive of a replica symmetric load over rppd, so it falls
       as the ring speeds up.
     - bias bench (``ibias_pump_ua`` at every corner). The bandwidth rows
       wait for the model bench.
   * - R4
     - Kvco of 0.75 f per volt over a 0.35 V window gave 4.6 % overlap at a
       low-gain corner.
     - Blocks band overlap
     - Control window of at least 0.45 V, each band tuning at least 15 %.
     - vco bench (``band_overlap_pct`` and each band's range, every corner).
   * - R5
     - The sampling delay and a vco_bias pole at 40 MHz took the phase margin
       to 49 degrees.
     - Blocks phase margin
     - fp near 16 MHz and the vco_bias pole above 100 MHz.
     - vco bench (``bias_pole_mhz``, row ``bias_pole``). The margin itself
       waits for the model bench.
   * - R6
     - A preset gate strong enough to charge C1 in 1 us leaks 70 nA in
       standby at fast and 125 C.
     - Blocks relock without search
     - T-switched preset onto vcref with its middle node held at vdump by the
       follower in hold mode. Leakage counted with every block on the filter
       in standby.
     - pump bench (``hold_leak_na`` at 125 C, row ``hold_leakage``).
   * - R7
     - With the reference stopped, lock stayed asserted and vctrl ran to the
       rail.
     - Blocks loss-of-lock detection
     - Watchdog in the div4 domain clears lock and holds pfd_rst.
     - Not built yet: logic bench case with the reference stopped for 10 us.
   * - R8
     - Counting one edge of div4 left 3.05 % errors undetected by the wake
       check.
     - Blocks the wake check
     - Both edges of div4 are counted, threshold at a difference of 7.
     - Not built yet: logic bench with the ring offset by 2.3, 3.05 and
       3.2 %. Case S2 changes the threshold.
   * - R9
     - The jitter budget was taken at the nominal loop and 27 C.
     - Blocks the stretch limit, jitter row at risk
     - Budget at the slow corner with the lowest fitted gain, flicker corner
       from .noise.
     - Not built yet: Python noise budget at every corner.
   * - R10
     - The loop bench had no CPU margin, and releasing div_rstb and pfd_rst
       on the same edge could leave dn on for a whole period.
     - Erodes the CI aim and relock
     - The transistor loop is timed and split. div_rstb is released on a
       rising reference edge and pfd_rst on the next falling edge.
     - loop bench (release order in both runs, ``settling_cpu_s`` and
       ``transistor_cpu_s``).
   * - S1
     - A band chosen at -40 C runs out of control range when the die warms
       to 125 C while locked, because no row holds a band across temperature.
     - Blocks lock inside the junction range
     - Still open. The drift bench confirms it at every corner (about -54 %
       margin), from the PTAT bias current and the ring's own drift. A
       temperature-compensated ibias_vco and a ring less sensitive to supply
       are needed.
     - drift bench (``drift_margin_pct``, row ``band_temperature_hold``),
       unmet and listed as pending.
   * - S2
     - The wake-check window opens and closes on one edge polarity of div4,
       so counts are even and a threshold of 7 acts as 8 (3.125 %).
     - Blocks the wake check above 3 %
     - The wake check must rerun the search at a difference of 6 or more.
     - Not built yet: the rule is in the pending row of the logic, with a
       logic bench sweep of the clock phase.
