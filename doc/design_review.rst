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
       every corner). Logic bench case ``dead_ring`` (model): cal_fail with
       a count of 0 and no hang.
   * - R2
     - A bit-by-bit search ends on the faster neighbour of the target and
       failed calibration for 13 to 31 % of references.
     - Blocks cold start over the reference range
     - After three steps the neighbouring code is counted and the nearer kept.
       cal_fail is judged on the kept band's count (32 of 256).
     - Logic bench ``sweep_*`` cases on each corner's fitted bands (model).
       Typical and slow pass. At fast, 20.0 to 22.4 MHz still ends in
       cal_fail, because band 7 runs 13 to 27 % fast at vmid while it holds
       the target inside the window; listed as a miss.
   * - R3
     - A band-coded pump current tracks frequency within one corner only, so
       the loop gain spread reached 3.1 to 3.3 to 1.
     - Blocks bandwidth and phase margin
     - Iu is the overdrive of a replica symmetric load over rppd, so it falls
       as the ring speeds up.
     - bias bench (``ibias_pump_ua`` at every corner). Model bench rows
       ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` over every
       band and lock point.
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
     - vco bench (``bias_pole_mhz``, row ``bias_pole``). Model bench row
       ``phase_margin`` with the measured pole and the half-period delay.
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
     - Watchdog in the div4 domain clears lock and holds pfd_rst. It fires
       after 8 div4 cycles, because at 12 lock fell 245 ns after the last
       edge while dn held the ring slow.
     - Logic bench case ``reference_stop`` (model): lock falls within four
       reference periods, the status bit is set, and the loop relocks.
   * - R8
     - Counting one edge of div4 left 3.05 % errors undetected by the wake
       check.
     - Blocks the wake check
     - Both edges of div4 are counted, threshold at a difference of 7.
     - Logic bench ``wake_offset_*`` cases (model), 20 clock phases each: no
       search at 2.3 %, a search at every phase at 3.05 % and 3.2 %.
   * - R9
     - The jitter budget was taken at the nominal loop and 27 C.
     - Blocks the stretch limit, jitter row at risk
     - Budget at the slow corner with the lowest fitted gain, flicker corner
       from .noise.
     - Noise budget in the model bench at every corner (``jitter_rms_ps``
       and each source's share, an estimate from .noise and the ring's
       impulse sensitivity).
   * - R10
     - The loop bench had no CPU margin, and releasing div_rstb and pfd_rst
       on the same edge could leave dn on for a whole period.
     - Erodes the CI aim and relock
     - The transistor loop is timed and split. div_rstb is released on a
       rising reference edge and pfd_rst on the next falling edge. The
       logic samples the reference on div2 and, where the nearest edge is a
       falling div4 edge, holds the divider's second stage for one div2
       period, so fb lands within a div2 period of the reference edge.
     - loop bench (release order in both runs, ``settling_cpu_s`` and
       ``transistor_cpu_s``). Logic bench case ``release_phase`` (model):
       the first PFD pulse is at most 2.85, 2.46 and 2.06 ns at 20, 25 and
       30 MHz, against 5 ns.
   * - S1
     - A band chosen at -40 C runs out of control range when the die warms
       to 125 C while locked, because no row holds a band across temperature.
     - Blocks lock inside the junction range
     - Still open. ibias_vco now falls with temperature (rsil in bias_gen)
       and vco_bias takes the pair's two drains, so the tail's supply step
       cancels at the centre of the window. A band now moves about 1.19 times
       over the temperature and supply ends at typical, against 1.43 before,
       and the drift bench's margin rose from about -22 % to -3.40 %,
       -12.72 % and -1.39 % at typical, slow and fast (schematic, the
       clean-clone CI run that the README names). A supply step of about
       12 % is what is left.
     - drift bench (``drift_margin_pct``, row ``band_temperature_hold``),
       unmet and listed as pending with four recorded attempts.
   * - S2
     - The wake-check window opens and closes on one edge polarity of div4,
       so counts are even and a threshold of 7 acts as 8 (3.125 %).
     - Blocks the wake check above 3 %
     - Each div4 edge polarity has its own window synchroniser, so odd
       counts occur and the threshold stays at 7: a search is certain above
       2.73 % and impossible below 2.34 %. A threshold of 6 on even counts
       searched at 2.3 % at 94 % of clock phases.
     - Logic bench ``wake_offset_*`` cases at 20 clock phases each (model).

2. Findings on the first loop
=============================

The first closed loop was reviewed from its netlists, the waveforms of a
clean-clone sign-off run at all three corners, and a separate phase-noise
estimate of the ring at 480 MHz. Its findings are listed below with the run
that covers each one.

.. list-table:: Findings on the first loop, fixes and coverage
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - L(1 MHz) near -84.5 dBc/Hz at typical and -85.3 at slow, the bias
       chain 15 dB above the ring's own noise, about 26 and 36 ps through a
       loop of the plan's shape.
     - Blocks the jitter row
     - Fixed by the second cut of vco_bias and vco_stage: a filtered
       reference and I0 gate, a filtered pair tail gate, a larger and longer
       bias chain and ring loads at twice the minimum length (bias chain
       -97.3 dBc/Hz at 1 MHz at typical, from -77.3). The filters are
       bypassed while kick is high, and the logic holds kick for 24
       reference cycles at every start and wake. The budget now meets the
       jitter row at every corner; the bias chain still gives most of it.
     - Model bench noise budget at every corner (``jitter_rms_ps`` and each
       source's share, an estimate); row ``jitter`` unmet and pending.
   * - F2
     - Kvco of -276, -459 and -564 MHz/V at 480 MHz (slow, typical, fast),
       so the unity-gain frequency spreads from 1.0 to 2.7 MHz.
     - Blocks bandwidth_high and bandwidth_low
     - Fixed by a new band plan (band bank 1.84 times larger, span about 2.5
       at vdd/2), ibias_vco from the replica overdrive, which spreads less
       over process than the core current, followers that keep the control
       pair linear over the window, 0.3 k of degeneration, and R1 raised to
       13.2 k. C2 was then enlarged so that vctrl stays inside the pump's
       compliance while the loop pulls in at fast and 125 C. Every band and
       lock point lies inside 0.7 to 2.0 MHz with at least 50 degrees at the
       three corners.
     - Model bench rows ``bandwidth_low``, ``bandwidth_high`` and
       ``phase_margin``, with the 480 and 320 MHz cases named.
   * - F3
     - The vco bench fed the ring from an ideal 20 uA mirror and measured
       start-up cycles.
     - Band rows judged another oscillator
     - Every point of the vco bench is a whole vco level fed by its own
       bias_gen, measured over a settled window with a steadiness check.
     - vco bench (band rows at every corner).
   * - F4
     - The transistor run's count and correction were printed but judged by
       no row.
     - Lock on transistors unjudged
     - Rows ``lock_count_low``, ``lock_count_high`` and
       ``lock_correction``.
     - loop bench, transistor run, every corner.
   * - F5
     - The transistor run started 190 to 230 ps off and read its spur and
       power in a transient.
     - Spur and static error read in a transient
     - The run starts from the settling run's state behind the reference
       buffer, waits eight cycles, takes 16 settled cycles, then a 100 ps
       reference phase step shows the correction. fb now leaves the divider
       through a kit buffer like the reference, which took the static phase
       error from -22.5 to -3.6 ps at typical.
     - loop bench (``transistor_lock_spread_ps``,
       ``transistor_static_phase_error_ps``, ``reference_spur_dbc``,
       ``power_mw``, ``transistor_correction_right``).
   * - F6
     - At ss, -40 C and 1.14 V band 0 stops at vdd/2 - 0.225 V, and a dead
       ring holds the loop dead.
     - Lock-up at a crossing
     - The logic re-presets vcref and reruns the search when the ring stops
       or lock is lost. The second-cut ring, with loads at twice the minimum
       length, oscillates at every point of bands 0 and 7 at that crossing
       (scratch run of the oscillator module).
     - vco bench row ``ring_runs`` (dead points over 0.25 V to vdd - 0.25 V
       at every corner); logic bench case ``dead_beyond`` (model). The
       crossing itself is listed as pending.
   * - F7
     - Block benches repeated the project's environment, run and waveform
       code.
     - Maintenance
     - The vco, loop, model, noise and logic code use torpor/spice.py,
       torpor/measure.py and torpor/oscillator.py. The drift bench keeps its
       own deck code, because on the shared module it ran past its time
       limit.
     - Test suite of the shared modules.

3. Findings on the drawn pump
=============================

The landed logic, model, noise budget, second-cut ring and drawn pump were
reviewed from a clean-clone sign-off run, the netlists and waveforms, short
runs on the extracted cells, the vco bench at two crossings, a wake run of the
whole core and a separate phase-noise estimate. Its findings are listed below
with the run that covers each one, or the later work that will.

.. list-table:: Findings on the drawn pump, fixes and coverage
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A clean-clone CI run took 111 of its 120 minutes on 8 cores and about
       25,000 CPU seconds, so a 2-core machine could not finish.
     - Blocks every landing
     - Oscillator points each in a transient of their own (eight free-running
       rings in one transient cost about 25 times one ring a step), sharing
       one ngspice session. The loop bench runs its settling run beside the
       transistor run, which now takes ten reference cycles after two
       probes, and judges lock before the frequency step, which is run only
       past its peak. The noise budget uses sixteen kicks and a 20 ps step.
       The follower OTA is drawn with multi-finger devices (131 transistors
       against 193), and every bench simulates the drawn cells from Magic's
       netlists with the parallel fingers of each device merged (94 devices
       against 255). The pump bench takes a 100 ps step between pulses and
       four reference cycles, the model blocks a 10 ns PFD clock and a
       2.5 ns start-up step, and the two configurations run side by side.
     - ``.ci/run`` prints the wall and CPU time of ``make signoff``; every
       command bench prints ``bench_cpu_s``. A second pass took the model's
       band table and the vco bench to seven periods from 10 ns, fitted the
       loop's ring on one time step and runs the model bench two decks at a
       time. With the flow bench and a third fault added, the clean-clone CI
       run of commit d6fdbb9 took 39 minutes and 13,186 CPU seconds, inside
       the 45 minutes but 1,186 seconds over the 12,000 that a 2-core machine
       needs. With the merged fingers, the clean-clone CI run of commit
       1bbe067 took 25 minutes and 8,900 CPU seconds for ``make signoff``
       (about 32 minutes for the whole of ``.ci/run``). The wake bench and
       the pump at codes 0 and 7 took the run of commit 238a67e to 14,531
       CPU seconds on a slower machine. The wake bench now stops at the
       hand-over, and the ring's restart is the standby characterisation's
       ``wake_ring`` bench. The clean-clone CI run of commit d6b83c1 took
       930 seconds and 5,815 CPU seconds for ``make signoff`` and 933
       seconds for the whole of ``.ci/run``, with each bench's CPU seconds
       in the README, section 5.
   * - D2
     - At ff, 125 C and 1.14 V, code 7, the sink current is 7.7 % under the
       source current at the lock window's end, because the replica OTA
       pins vbn near 0.75 V.
     - Erodes static phase error
     - The sink is drawn at W/L 4 (two 6u/3u units, replica 6u/3u), which
       keeps vbn between 0.36 and 0.58 V over the window at codes 0 and 7.
       W/L 6 moved the loss of regulation to code 0 at the window's top,
       where vbn would have to reach 0.31 V.
     - pump bench, row ``pump_mismatch`` (at most 2 %) at codes 0 and 7
       over the lock window, every corner, -40 C and 125 C, with the
       compliance ends printed beside it.
   * - D3
     - The pump benches fed the pump and OTAs from ideal 4.5, 5 and 5 uA
       sources, while bias_gen gives 3.57 to 5.92 uA over the corners.
     - Rows measured on another pump current
     - Both pump benches take their bias from bias_gen and print the
       currents they see.
     - pump bench and ``pump_alone`` (``ibias_*_ua`` figures).
   * - D4
     - The pump benches ran code 2 only, so D2 was invisible.
     - Coverage
     - The pump bench prints the up and down currents at codes 0 and 7 at
       the window's ends and middle and at the compliance ends, and
       ``pump_alone`` runs codes 2, 0 and 7.
     - pump bench and ``pump_alone`` (``pump_offset``, worst of nine points).
   * - D5
     - Standby exit was never simulated on transistors, so the claim that
       the held voltage is undisturbed at wake was unmeasured.
     - Unmeasured claim
     - A wake bench runs the whole core on transistors from the standby
       operating point, with the logic's wake sequence through kit
       inverters and the PFD and the fb stage held, and prints the change
       of vctrl and vcref 1 us after standby ends and the deepest excursion
       before then. The ring's frequency once it runs comes from the same
       wake continued at 40 ps steps. No step was seen, so the order of the
       controls is unchanged.
     - wake bench, row ``wake_step`` (at most 5 mV) at every corner, at
       -40 C and 125 C; the ring's restart in ``make standby-ring`` at the
       same corners and temperatures (``doc/standby.md``).
   * - D6
     - With auto-recalibration off, a reference jump while locked released
       the PFD with the divider held, because a stale release flag was
       trusted.
     - Lock-up of the loop
     - The release flag is trusted only after it has been seen low since the
       request was raised.
     - Logic bench ``jump_*`` cases (model): jumps of 3 and 10 % both ways
       at 20, 25 and 30 MHz with auto-recalibration off.
   * - D7
     - A 1 us reference stop during a search step kept the wrong band and
       ended in a FAILED state that nothing left.
     - Calibration lost after a glitch
     - A count during which the reference stopped for more than two periods
       is repeated, and auto-recalibration leaves FAILED for PRESET after
       512 reference cycles.
     - Logic bench ``search_stop_*`` cases (model): stops of 0.2 and 1 us in
       each of the four search steps at 20, 25 and 30 MHz; ``outside_low``
       and ``outside_high`` still end in cal_fail.
   * - D8
     - A recalibrate written with or during standby was dropped.
     - A host request lost
     - The request stays pending until a preset or start serves it.
     - Logic bench ``recal_with_standby`` and ``recal_in_standby`` (model).
   * - D9
     - cal_fail stayed set during a new search and after disable.
     - Wrong status
     - cal_fail is cleared on disable, on a recalibrate, at the end of the
       hold-off and on a wake from a failed state.
     - Logic bench ``cal_fail_cleared`` (model).
   * - D10
     - rst_n had no reset synchroniser, standby passed one flop and was also
       read raw, and ref_lost drove pfd_rst and lock unregistered.
     - Hazards in the flow and in silicon
     - Reset synchroniser, standby through two flops and read only there,
       ref_lost through a flop pair of the reference domain. The lock
       window's delay cells stay kit cell instances.
     - Logic bench ``reset_async`` and ``standby_anywhere`` (model); the
       flow bench, with dont_touch on the delay cells, is later work.
   * - D11
     - 2 dB more flicker in vco_bias's mirrors would take the jitter at slow
       to 15 ps; the margin is thin.
     - Thin margin on the jitter row
     - Fixed. The control mirrors M24 and M25 have four times the area,
       the new M40 and M41 carry half the old control current, the tail's
       noise cancels at the centre of the window, M7 and M8 have twice the
       area and C18 twice the capacitance. The jitter at slow fell from
       12.30 ps to 10.38 ps, 3.2 dB under 15 ps (model bench, schematic,
       the clean-clone CI run that the README names). The 10 ps stretch is
       still missed at slow.
     - Model bench noise budget at every corner, each source printed.
   * - D12
     - At ss, -40 C and 1.14 V the bands reach only 421 MHz, because the
       ring's current still rises 1.33 times from -40 to 125 C.
     - Blocks the output range at a crossing
     - Fixed. ibias_vco falls with temperature (R7 of rsil), MT2 keeps its
       headroom cold, and the stage's tail and pair are twice as wide so the
       larger cold current keeps the ring running. The top band reaches
       517.51 MHz at ss, -40 C and 1.14 V (vco bench at the slow_cold
       crossing, schematic). The flow's div2 periods were cut to 1.9 and
       3.2 ns for the faster fast corner.
     - Drift bench row ``band_cover_ends`` at every corner: at each
       temperature and supply end, the band the search picks holds 320 and
       480 MHz inside the control window; the slow corner's ends include
       ss, -40 C and 1.14 V. The crossing runs ("torpor-clock block
       benches at the range crossings", section 2).

Review of the repairs
=====================

The repairs of the drawn pump's review, the flow, the standby
characterisation and the crossings were reviewed from a clean-clone CI run,
the netlists and waveforms, short single-corner runs, logic cases written
around the project's harness and a gate-level run of the routed logic. Its
findings are listed below with the run or case that covers each one.

.. list-table:: Findings on the repairs, fixes and coverage
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The drawn pump alone at ff, 1.26 V, -40 C with the slow passives gave
       a pump_offset of 30.46 ps against ±25, at code 0 and
       vdd/2 - 0.225 V: a fixed switching charge of about 0.59 fC a cycle,
       read as time through the lowest pump current.
     - Blocks a row at a crossing
     - Fixed. The steering switches are 2u/0.13u in place of 4u/0.13u, the
       replica's switches 1u, and the follower's pairs and mirrors 1 um
       long. Over the three corners and six crossings, at codes 0, 2 and 7,
       pump_offset is -16.79 to +13.24 ps (failure note "Pump: switching
       charge at the lowest current"). Driver skew was tried and not taken:
       it moved the offset by up to ±40 ps with the corner.
     - Row ``pump_offset`` of the drawn cells' sign-off at the three
       corners in CI; the same row at the six crossings through
       ``make crossings`` ("torpor-clock block benches at the range
       crossings", section 7).
   * - E8
     - The PFD reset pulse was 340.8 ps at slow and 346.0 ps at ss, -40 C,
       1.14 V against at most 350.
     - Erodes margin
     - Fixed. The reset resistor is 5.5 um long in place of 5.8 um. The
       pulse is 211.6 to 339.1 ps over the three corners and six crossings,
       11.6 ps above the least and 10.9 ps under the most.
     - Rows ``pfd_reset_low`` and ``pfd_reset_high`` at the three corners in
       CI and at the six crossings through ``make crossings`` (section 7 of
       the crossings page).
   * - E2
     - The standby current of 21.97 uA was pll_core alone with the
       reference stopped, while torpor_ctrl kept all its reference-domain
       flops clocked: about 251 uW at 20 MHz on the routed block.
     - Misleads; the standby stretch is missed once the logic counts
     - Fixed. All but eleven flops run on the output of one kit clock gate
       (sg13g2_lgcp_1), shut in standby once the kick is over; it opens for
       a register write, a new read address, the wake and disable. Clock
       tree synthesis no longer balances the free tree against the gated
       one with delay buffers, which ran through standby. The routed block
       takes 19.68 uW at 20 MHz and 29.37 uW at 30 MHz in standby, against
       259.5 and 389.1 uW without the gate (failure note "Logic: the
       reference clock ran every flop through standby").
     - Logic bench case ``standby_clock_gate`` (RTL on the models); the
       flow bench's ``logic_standby_power_20mhz_uw`` and
       ``logic_standby_power_30mhz_uw`` (routed block with SPEF, typical
       library, the gate's output held still); the whole IP's standby
       current in the README and datasheet, from the loop bench's standby
       point and the flow bench.
   * - E5
     - The logic was verified at RTL only. The kit's cell models give the
       lock window's delay cells no delay, and the window's width over
       corners was not given.
     - Coverage
     - The flow bench runs the reset test in Icarus on the routed netlist
       with the kit's cell models, and gives the window's width at the slow
       and fast libraries from the routed block's timing: 2.648 and
       2.642 ns on up and dn at the slow library and 1.158 and 1.156 ns at
       the fast one (flow bench, clean-clone CI run of c4c02c4; datasheet,
       section 4.2).
     - Flow bench: project row ``routed_reset_unknowns`` (at most 0) and
       the figures ``lock_window_up_slow_ns``, ``lock_window_dn_slow_ns``,
       ``lock_window_up_fast_ns`` and ``lock_window_dn_fast_ns``; the
       logic bench's reset test on RTL as before.
   * - E3
     - The README's and datasheet's results named an older run than the
       landed commit's.
     - Misleads
     - Both are regenerated by ``tools/results_table.py`` and
       ``tools/datasheet_table.py`` from the clean-clone CI run of the
       landed commit, which they name.
     - The README's results section and the datasheet's tables.
   * - E4
     - The merged-finger netlists draw one width and length deviation for
       all m fingers, while the kit scales only the threshold and mobility
       deviations by 1/sqrt(m), so their mismatch samples are not the drawn
       cell's.
     - Misleads
     - The pump bench's 20 samples at typical were run on Magic's own
       netlists: sigma 10.08 ps against 8.71 ps merged, within the spread
       of a sigma from 20 samples, at twice the CPU time. The README's
       sentence that the merged netlist simulates the same circuit is
       corrected, and the datasheet states the comparison beside its
       sources.
     - The run named in the README's section on the drawn blocks and the
       datasheet's section 6; CI keeps the merged netlists.
   * - E6
     - The whole transistor run's phase error ramps over its ten cycles
       from its start trim, so the transistor loop's own static error was
       never seen settled.
     - Coverage of the split loop
     - ``make loop-long`` holds the whole transistor loop in lock for 60
       cycles before a window of 16, at typical and slow, outside CI: static
       phase error -4.28 ps at typical and -8.38 ps at slow, against the
       settling run's -4.33 and -12.54 ps (clean-clone CI runs of 1f698b7
       and c4c02c4, which printed the same).
     - ``make loop-long`` (``signoff/loop_long.toml``); the datasheet's
       table of the settled loop's static phase error.
   * - E7
     - No level joined torpor_ctrl and pll_core: pll_core needs presetb,
       which torpor_ctrl did not drive, so the IP had no top cell with the
       datasheet's ports.
     - Blocks integration
     - torpor_ctrl drives presetb. ``spice/torpor_clock.spice`` has the
       datasheet's ports and holds pll_core and torpor_ctrl. The first run
       with the routed netlist as 1,579 transistor-level kit cells did not
       end (operating point about 27 CPU minutes, transient over 85 CPU
       minutes). ``make top`` now runs the core on transistors, the pump and
       OTAs extracted, with the routed netlist co-simulated in Icarus on the
       kit's cell models through d_cosim (``tools/cosim_ctrl.py``). At
       typical with a 30 MHz reference, bias_en, preset and presetb change on
       the third reference edge after rst_n and vco_en, pump_en and kick on
       the 67th, with vcref preset to vmid, in 270 CPU seconds (datasheet,
       section 8.3).
     - ``make top`` (``signoff/top.toml``, ``benches/top.py``), outside CI,
       and the sign-off bench ``top_start`` (review row G8).

Review of the fourth repairs
============================

The repairs of the fourth review and the ring over temperature were reviewed
from a clean-clone CI run, a reading of the change, logic cases written around
the project's harness and runs at the range crossings. Its findings are
listed below with the run or case that covers each one, or the later work
that will.

.. list-table:: Findings on the fourth repairs, fixes and coverage
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - In standby with the clock gate shut, a register written and then read
       at the same address returned the value from before the write, because
       the gate passed only the write's own edge, on which the read data
       still took the old value.
     - Wrong register data in standby
     - Fixed. A flop on the free clock holds reg_we for one cycle and opens
       the gate for the edge after a write too (failure note "Logic: a
       read after a write in standby returned the old value").
     - Logic bench case ``standby_readback``: with the address held it
       writes and reads back the override, control and status registers,
       the reference-lost bit kept by a write of 0 and cleared by a write of
       1, once locked and then in gated standby with the first write on
       edges 7 to 13 after standby rises (the gate shuts on edge 8). On the
       logic before the fix the same case gave 9 stale reads at each of the
       7 edges.
   * - G7
     - With standby held high, releasing rst_n or writing enable passed the
       sequencer through its start state for an edge or two: bias_en and
       preset rose, and preset stayed high through standby.
     - Standby current and a preset not asked for
     - Fixed. In off the sequencer waits while standby is high, with the
       core at its standby levels and the clock gate shut, and starts on the
       third edge after standby falls. The standby synchroniser has no reset,
       so a standby held through reset is seen on the first edge out of it
       (failure note "Logic: reset or enable with standby held passed
       through the start state"). The datasheet's
       section 4.3 states the behaviour.
     - Logic bench cases ``reset_in_standby`` (rst_n released with standby
       held for 1 to 125 edges) and ``enable_in_standby`` (enable written
       in standby after a disable outside and inside standby): no core
       control rises, and the cold start comes on the third edge after
       standby falls and locks with one search.
   * - G2
     - The loop model had never run at the crossings, and at ss, -40 C,
       1.14 V its filter deck found no operating point. A copy that started
       there gave a least bandwidth of 0.697 MHz against at least 0.7.
     - A specification row missed inside the specification's ranges
     - Fixed. The divider's dynamic nodes, held only by leakage with its
       clock stopped, kept the operating point from converging: the filter
       deck leaves the divider off, and the ring start-up deck holds those
       nodes at 0 V for the operating point and releases them before kick
       falls. The model bench then ran at the six crossings and showed
       0.697 MHz at slow_cold and 48.74 degrees at ff, 1.26 V, 125 C. The
       pump's unit current rose with temperature, so bias_gen's
       degeneration is now about three tenths rsil, and C1 is 71 pF in
       place of 55 pF. Every model row then holds at the three corners, the
       six crossings and every 125 C run: bandwidth 0.722 to 1.891 MHz and
       phase margin at least 51.17 degrees (failure note "Loop bandwidth and
       margin at the range crossings"). The standby map at slow and -40 C
       now runs.
     - ``make crossings`` runs the model bench at the six crossings
       ("torpor-clock block benches at the range crossings", sections 8 and
       9); the model bench's rows at the three corners in CI;
       ``make standby`` at slow and -40 C.
   * - G5
     - The core's standby current was an operating point with the reference
       stopped, which leaves out the PFD's and the reference buffer's
       switching.
     - Unmeasured part of a stretch figure
     - The loop bench runs pll_core in its standby state with the reference
       running at 20 and 30 MHz and averages the supply current over eight
       whole reference cycles after two: 22.43 and 22.57 uA at typical
       against 22.15 uA at the operating point (``signoff sim`` of the loop
       bench at typical on commit 9a3d780, schematic with the pump and OTAs
       extracted). The whole IP's standby current is that figure and the
       routed logic's.
     - Loop bench figures ``standby_current_ref20mhz_ua`` and
       ``standby_current_ref30mhz_ua`` at every corner, in the README's and
       datasheet's tables with the flow bench's
       ``logic_standby_current_20mhz_ua`` and
       ``logic_standby_current_30mhz_ua``; row ``standby_current`` as before.
   * - G6
     - Three empty files were committed at the root.
     - Hygiene
     - Removed, and scratch output at the root (``*.out``, ``*.raw``,
       ``*.log``) is kept out of the tree by ``.gitignore``.
     -
   * - G3
     - The ring follows its supply: with vctrl following vdd, as the filter
       returned to vdd holds it above the loop bandwidth, about 215 MHz/V at
       480 MHz, so a few mV of reference-rate ripple on the shared supply
       breaks the spur row.
     - The reference spur row fails in an SoC with supply ripple
     - Not fixed. The vco bench measures the supply pushing in the band
       that holds 480 MHz (project row ``supply_pushing``, at most 60 MHz/V):
       217.5 / 269.3 / 203.9 MHz/V at typical / slow / fast on the present
       ring, and 5 mV of ripple at a 20 MHz reference then gives -31.31 /
       -29.46 / -31.87 dBc. Three attempts at current sources that ignore vdd
       are recorded (failure note "The ring's supply pushing"). The best gave
       68.6 / 55.0 / 99.8 MHz/V and lowered the band hold at typical to
       -14.63 %, so it was not landed. The IP's top level now has separate
       supplies for the core (vdda, vssa) and the logic (vddd, vssd), so
       the logic's switching can be kept off the ring's supply.
       In the clean-clone CI run of 952aa9a the row reads 216.6 / 269.3 /
       204.7 MHz/V. The transistor loop at typical with 5 mV at 30 MHz on
       the core's vdd gave a reference spur of -35.8 dBc against -85.7 dBc
       without, and -34.87 dBc predicted from the bench's gain at a 30 MHz
       reference (``make ripple`` on 952aa9a, document "torpor-clock
       reference-rate supply ripple").
     - Row ``supply_pushing`` at the three corners in CI, listed unmet in
       ``signoff/pending`` with its best figure; the datasheet's port table.
   * - G4
     - ``band_temperature_hold`` (-3.40 / -12.72 / -1.39 %) and the band
       overlap at ss, 125 C, 1.14 V with the fast passives (3.64 %) stay
       unmet, the first mostly from the supply step of G3.
     - Lock not held while the die warms; a band gap at a crossing
     - The band hold is not fixed, because the supply repair of G3 did not
       land, and stays in ``signoff/pending`` with its attempts. The wake's
       repair of G9 took away a leakage offset that had slowed I0 most at
       the hot end, so the hold now reads -8.29 / -11.14 / -3.70 % (drift
       bench, clean-clone CI run of 952aa9a). With I0 at 32 ibias the overlap
       at slow_fast_passives is 5.56 % (vco bench on a70197c, whose circuits
       are those of 952aa9a, document "torpor-clock block benches at the
       range crossings", section 11). A band plan for 40 fF more on each ring
       node was tried and not landed (failure note "Band plan for the ring's
       wiring margin").
     - Drift bench rows at the three corners in CI; vco bench at the six
       crossings (``make crossings``).
   * - G10
     - The noise budget left out supply noise, and its ring flicker term used
       the kicks' cycle mean of the impulse sensitivity, which a DC
       injection into a ring node puts about 1.5 times higher at typical.
     - Jitter margin overstated in an SoC
     - The budget measures the ring's gain to vdd in its own decks, with
       vctrl following vdd (210.4 / 253.1 / 205.6 MHz/V at typical / slow /
       fast), and adds a white supply noise of 10 nV/sqrt(Hz), stated as a
       clean on-chip analog supply, through the loop's high-pass transfer:
       0.92 / 1.23 / 0.84 ps. The flicker term takes the cycle mean from a
       DC injection of 10 uA (1.46 / 1.15 / 0.94 times the kicks' mean),
       which moves the ring's flicker by +1.0 dB at most. The jitter becomes
       8.75 / 10.51 / 6.21 ps against at most 15 (model bench on c0454fa,
       schematic with the pump and OTAs extracted; failure note "Noise
       budget without the supply, and ring flicker from the kicks' mean").
       After the wake repair of G9 the jitter is 9.267 / 11.469 / 6.847 ps
       (clean-clone CI run of 952aa9a), and the stretch of 10 ps is missed
       at slow.
     - Model bench figures ``jitter_supply_ps``, ``supply_gain_mhz_per_v``,
       ``isf_dc_mean`` and ``isf_kick_mean`` at the three corners, and row
       ``jitter`` in CI.
   * - G9
     - After a wake the ring ran fast while vco_bias's filters recovered
       from kick's fall: +0.63 to +3.90 % over two cycles from the eighth
       after kick falls, and +3.58 % over the wake check's 32 cycles at
       fast and 125 C, past the wake check's 7 counts.
     - The relock row without search fails on transistors
     - Fixed. The large mirror gates draw their leakage through the
       filters' resistors, which held p0f 6.7 mV (typical) to 17.1 mV
       (fast, 125 C) off its diode, and kick's bypass cleared that offset.
       R6 is now 96 um with C18 eight 80 um squares, so the I0 filter keeps
       its 30 kHz pole and the offset falls eightfold. While kick is high,
       three more of M6 and M7 run beside the reference diode (M42, M44) so
       C18 slews from vdd within the kick, and an always-on M46 gives M6 the
       boost switch's drain drop, so p0 does not move when the boost ends.
       I0 is 32 ibias (34 before), because the offset had held the fast
       corner's lowest band down, and the model's cold start at ff and 125 C
       otherwise left the pump's compliance. The wake bench now restarts the
       ring: -0.056 to +0.427 % over the count's first two cycles at every
       corner at -40 C and 125 C (clean-clone CI run of 952aa9a). The model
       bench measures the ring's error after a wake at each corner and the
       model's ring carries it over the wake check's count (failure note
       "Ring fast after a wake while the bias filters recover", sections 6
       and 7).
     - Row ``wake_ring_error`` at the three corners and both temperature
       ends in CI; ``make standby-ring`` over the whole 32-cycle count;
       ``make top-relock`` on the co-simulated top level.
   * - G8
     - The top level could not run with its logic as transistor-level kit
       cells: the operating point took about 27 CPU minutes and 2.4 us of
       transient did not end in 85 CPU minutes, so no run took the IP from
       rst_n to lock with its own logic.
     - No run of the whole IP
     - Fixed. The routed torpor_ctrl runs in Icarus on the kit's cell models
       through d_cosim behind a wrapper with scalar ports, with the core on
       transistors (``tools/cosim_ctrl.py``). The lock window's delay cells
       run on a stand-in with the typical library's delays, and the cosim's
       output delay of 1 ns stands in for the routed block's
       clock-to-output. ``make top`` at typical with a 30 MHz reference
       counts 173, 227, 270 and 227 against the model's 171, 225, 268 and
       225, keeps band 1 as the model does, and locks 11.118 us after rst_n
       against the model's 10.917 us, in 4,738 CPU seconds (``make top`` on
       a clean clone of 6672263, core from the schematic with the pump and
       OTAs extracted, model fitted to the same corner's block runs;
       datasheet, section 8.3). Standby, wake and relock on this top level have not
       been run.
     - Sign-off bench ``top_start`` with row ``top_start_controls`` at
       typical in CI (rst_n to the first search count, every control on its
       expected reference edge); ``make top`` outside CI; pending row
       ``standby_transistor_relock``.
