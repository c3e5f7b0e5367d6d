==========================
torpor-clock datasheet
==========================

1. Description
==============

torpor-clock is an integer-N clock generator IP in IHP SG13G2 at 1.2 V. It is
a type-II, third-order charge-pump PLL that multiplies a 20 to 30 MHz
reference by 16, giving 320 to 480 MHz. The oscillator is a four-stage
differential ring with symmetric loads, tuned coarsely by a 3-bit band bank
and finely by the control voltage. Its frequency falls as vctrl rises.

The charge pump steers two always-on currents between the filter and a dump
node (vdump). A unity-gain OTA holds vdump at the filter's integrating node
(vcref), and a replica-bias OTA matches the down current to the up current.
Standby can therefore stop the ring and the pump sources while the filter
keeps its charge and the logic keeps the band code. The pump current is
Iu x (5 + band), which follows the band's capacitance and holds the loop gain
within a narrow spread over the bands.

The control logic, torpor_ctrl, runs on the reference clock. It sequences
start-up, searches the band by counting the divided clock, detects lock,
handles standby and the wake check, and holds the register block.

The block diagram is shown below.

::

                 up/dn                    vctrl
    ref_clk ─► pfd ─────► charge_pump ───────┬──► vco ─────────────► clk_out (200 fF)
      fb ───►       (pump, ota_replica,      │   (vco_bias, 4 x vco_stage,
       ▲             ota_follower, preset,   │    band bank, out_buffer)
       │             loop_filter)            │          │ clk_div
       │                  ▲ ibias, vmid      │          ▼
       └──────────────────┼───────────────── divider (4 x tspc_div2) ──► div2, div4
                       bias_gen                         │
                                                        ▼
                torpor_ctrl (sequencer, band search, lock detect, standby, wake check, registers)

The following table gives the main figures as the specification sets them.
The figures measured at each corner are given in section 5.

.. list-table:: Key figures
   :header-rows: 1
   :widths: 40 60

   * - Feature
     - Value
   * - Process and supply
     - IHP SG13G2, sg13_lv devices, 1.2 V +-5 %
   * - Junction temperature
     - -40 to 125 C
   * - Reference
     - 20 to 30 MHz, CMOS levels, from a kit sg13g2_buf_4 fed with 100 ps
       edges, as the benches drive it. The static phase error holds for that
       drive. A slower edge delays the PFD's sampling of the reference.
   * - Output
     - 320 to 480 MHz (16 x reference) into up to 200 fF
   * - Loop
     - Type II, third order, bandwidth 0.7 to 2.0 MHz, phase margin at
       least 50 deg at every band and lock point
   * - Integrated jitter, 10 kHz to 10 MHz at 480 MHz
     - At most 15 ps rms (estimate), stretch 10 ps
   * - Reference spur at 480 MHz
     - At most -35 dBc
   * - Static phase error
     - Within +-60 ps without trim, 3 sigma of mismatch included
   * - Power at 480 MHz, typical
     - At most 24 mW
   * - Standby current, typical
     - Under 50 uA (stretch)
   * - Cold start to lock, 20 MHz reference
     - At most 20 us, band search included
   * - Relock after 100 us of standby at 125 C, 20 MHz reference
     - At most 6 us, with no band search

2. Ports
========

The ports of the IP are listed in the following table. The register port
and the status outputs are synchronous to ref_clk. The analog core and the
control logic have supplies of their own, so that the logic's switching on
each reference edge can be kept off the ring's supply, and the signals
between them swing between the grounds and their own supplies.

.. list-table:: IP ports
   :header-rows: 1
   :widths: 18 10 18 54

   * - Port
     - Direction
     - Domain
     - Description
   * - vdda
     - supply
     -
     - Analog core (pll_core), 1.2 V +-5 %
   * - vssa
     - ground
     -
     - Analog core
   * - vddd
     - supply
     -
     - Control logic (torpor_ctrl), 1.2 V +-5 %
   * - vssd
     - ground
     -
     - Control logic. It must be joined to vssa outside the IP.
   * - ref_clk
     - input
     - reference
     - Reference clock, 20 to 30 MHz, CMOS levels. It also clocks
       torpor_ctrl. It reaches the PFD with no buffer, so the static phase
       error holds for a drive as sharp as a kit sg13g2_buf_4 fed with
       100 ps edges. A slower edge delays the PFD's sampling of the
       reference.
   * - clk_out
     - output
     - output clock
     - 16 x ref_clk when locked, drives up to 200 fF
   * - rst_n
     - input
     - asynchronous
     - Reset, active low. It is asserted at once and released through a
       two-flop synchroniser on the second rising ref_clk edge.
   * - standby
     - input
     - asynchronous
     - High enters standby, low wakes. Read through a two-flop synchroniser.
   * - reg_addr[3:0]
     - input
     - ref_clk
     - Register address
   * - reg_wdata[7:0]
     - input
     - ref_clk
     - Write data
   * - reg_we
     - input
     - ref_clk
     - Write strobe, sampled on the rising edge
   * - reg_rdata[7:0]
     - output
     - ref_clk
     - Read data, registered, valid one cycle after reg_addr
   * - lock
     - output
     - ref_clk
     - Lock detected. It falls at once when the reference is lost.
   * - cal_fail
     - output
     - ref_clk
     - Band search failed

torpor_ctrl drives the analog core, pll_core, through the signals in the
following table. They matter to whoever joins the two at the top level. The
last column gives each signal's level in standby.

.. list-table:: Signals between torpor_ctrl and pll_core
   :header-rows: 1
   :widths: 12 14 14 46 14

   * - Signal
     - Direction
     - Domain
     - Function
     - In standby
   * - band[2:0]
     - to pll_core
     - ref_clk
     - Band code of the ring's bank and of the pump current (band0 to band2
       on pll_core)
     - held
   * - bias_en
     - to pll_core
     - ref_clk
     - Main currents of bias_gen. Its core stays on.
     - low
   * - preset
     - to pll_core
     - ref_clk
     - T-switch from vmid to vcref, closed from a start or preset until the
       search ends, and in the failed state
     - held
   * - presetb
     - to pll_core
     - ref_clk
     - Complement of preset, from an inverter in torpor_ctrl
     - held
   * - vco_en
     - to pll_core
     - ref_clk
     - Runs the ring and the first two divider stages
     - low
   * - kick
     - to pll_core
     - ref_clk
     - Gives the ring a defined start, for 24 cycles each time it starts
     - low
   * - pump_en
     - to pll_core
     - ref_clk
     - Pump sources on. Low leaves both switches on the dump side.
     - low
   * - hold
     - to pll_core
     - ref_clk
     - Follower in its low-current hold mode
     - high
   * - pfd_rst
     - to pll_core
     - ref_clk, falling edge
     - Holds the PFD cleared. It is released on a falling reference edge and
       asserted at once when the reference is lost.
     - high
   * - div_rstb
     - to pll_core
     - div4
     - Releases the last two divider stages, aligned to the reference
     - low
   * - div4_rstb
     - to pll_core
     - div2
     - Releases the first two divider stages. It follows vco_en, with a slip
       of one div2 period when the release needs one.
     - low
   * - up, dn
     - to torpor_ctrl
     - PFD pulses
     - Lock detection, against a window of 1.16 ns at the fast library
       and 2.65 ns at the slow one (section 4.2)
     - low
   * - div2
     - to torpor_ctrl
     - ring / 2
     - Samples the reference for the divider release
     - stopped
   * - div4
     - to torpor_ctrl
     - ring / 4
     - Frequency counter, reference watchdog, ring activity
     - stopped
   * - fb
     - to torpor_ctrl
     - ring / 16
     - Feedback clock. The logic does not use it.
     - stopped

Note that div2 clocks four flip-flops of the divider release at up to about
500 MHz. No other logic may be clocked from it.

3. Register map
===============

The register port is synchronous to ref_clk. A write is taken on a rising
edge with reg_we high. Read data is registered and appears one cycle after
reg_addr. Because rst_n is released through a synchroniser, the port answers
from the third rising edge after rst_n rises. The registers are listed in the
following table. Bits that are not listed read 0, and writes to them are
ignored.

.. list-table:: Registers
   :header-rows: 1
   :widths: 9 12 7 44 8 20

   * - Address
     - Register
     - Bits
     - Field
     - Reset
     - Access
   * - 0x0
     - control
     - 0
     - enable
     - 1
     - RW
   * - 0x0
     - control
     - 1
     - band override, applied at the next start or preset
     - 0
     - RW
   * - 0x0
     - control
     - 2
     - recalibrate, kept pending (through standby too) until a preset or
       start runs
     - 0
     - W, reads 0
   * - 0x0
     - control
     - 3
     - auto-recalibration
     - 1
     - RW
   * - 0x1
     - override
     - 2:0
     - override band (a write above 7 is ignored)
     - 0
     - RW
   * - 0x2
     - status
     - 0
     - lock
     - 0
     - RO
   * - 0x2
     - status
     - 1
     - calibration failure (cal_fail)
     - 0
     - RO
   * - 0x2
     - status
     - 2
     - reference lost, set only while the loop is closed
     - 0
     - RO, write 1 to clear
   * - 0x2
     - status
     - 7:4
     - state (table below)
     - 0
     - RO
   * - 0x3
     - band
     - 2:0
     - band in use
     - 0
     - RO
   * - 0x4
     - count low
     - 7:0
     - last count [7:0]
     - 0
     - RO
   * - 0x5
     - count high
     - 1:0
     - last count [9:8]
     - 0
     - RO
   * - 0x6 to 0xF
     - reserved
     -
     -
     - 0
     - reads 0

Every write to the control register sets enable, band override and
auto-recalibration from the written byte. A recalibration request must
therefore carry the other bits as wanted (0x0D keeps the IP enabled with
auto-recalibration on). The last count is the count of both div4 edges over
32 reference cycles from the latest band search step or wake check. It is 256
at the target, saturates at 1023, and reads 0 when no count returned.

The state field reads as in the following table.

.. list-table:: State codes
   :header-rows: 1
   :widths: 10 15 75

   * - Code
     - State
     - Meaning
   * - 0
     - off
     - Disabled or leaving reset
   * - 1
     - start
     - Bias and preset after enable
   * - 2
     - search
     - Band search
   * - 3
     - failed
     - Calibration failed, loop open
   * - 4
     - release
     - Divider and PFD being released
   * - 5
     - acquire
     - Loop closed, waiting for lock
   * - 6
     - locked
     - Lock detected
   * - 7
     - standby
     - Ring and pump sources off, band and filter charge held
   * - 8
     - wake
     - Wake check with the loop open
   * - 9
     - preset
     - Preset before a new search, or before the override band is applied

4. Operating modes and sequences
================================

4.1 Cold start
--------------

After reset, or when enable is set, the sequence below runs and the loop
locks with no register access. All times are in reference cycles. The table
gives each step in the order it runs.

.. list-table:: Cold start
   :header-rows: 1
   :widths: 18 10 14 58

   * - Step
     - State
     - Cycles
     - Action
   * - Reset release
     - off
     - 3
     - The internal reset ends on the second rising edge after rst_n rises,
       and off is left on the next.
   * - Bias and preset
     - start
     - 64
     - bias_en and preset are asserted. bias_gen starts and vcref is
       preset to vmid. The ring, the pump and the divider are off.
   * - Kick
     - search
     - 24
     - vco_en, pump_en and kick rise. The ring starts from a defined
       state while its bias filters charge. The first two divider stages run
       from here on, and the PFD and last two stages stay held.
   * - Band search
     - search
     - 8 + 32 and a few more a count, up to 4 counts
     - The search starts at band 4. Each count waits 8 cycles after kick
       has fallen, then counts both div4 edges over a window of 32 cycles
       (256 at the target). A higher count means a fast ring, which needs a
       higher code. Three binary steps are followed by a count of the
       neighbouring band on the other side of 256, and the nearer of the two
       is kept.
   * - Release
     - release
     - a few
     - The preset opens. div_rstb rises in the div4 domain, so that the
       first fb edge lands within a div2 period of a reference edge, and
       pfd_rst falls on the next falling reference edge.
   * - Acquisition and lock
     - acquire, locked
     - at least 16
     - Lock is declared after 16 consecutive cycles in which neither up
       nor dn is wider than the lock window (section 4.2).

A count whose done flag has not returned 48 cycles after its window reads
as 0, so a dead ring ends in a calibration failure and never stalls the
sequencer. A count during which the reference stopped is taken again.

4.2 Lock and loss of lock
-------------------------

In the locked state lock is high. Lock is lost after 4 consecutive cycles
with a pulse wider than the window, or when the ring has stopped (a count of
div4 edges stands still for 8 cycles). Acquisition that reaches no lock within
256 cycles, and a release that does not complete within 512 cycles, are
treated the same way. With auto-recalibration on, each of these presets vcref
for 32 cycles and searches again. With it off, the loop is released again
with the same band and no search.

The window is the delay of five kit delay cells (sg13g2_dlygate4sd3_1) on
each of up and dn: a pulse is read as wide when it is still high as its
delayed copy rises. The kit's Verilog models give these cells no delay, so the
width comes from the routed block's timing (flow bench, `flow/corners.tcl`,
with the finish step's SPEF and without the constraints' derates). It is
2.648 ns on up and 2.642 ns on dn at the slow library (1.08 V, 125 C) and
1.158 ns and 1.156 ns at the fast one (1.32 V, -40 C), in the clean-clone CI
run of commit c4c02c4. The logic bench's models take 2 ns. A locked pulse is the PFD's reset
pulse, at most 0.34 ns, plus the static phase error.

4.3 Standby and wake
--------------------

Standby is entered from any state except off, on the third rising reference
edge after standby rises. A reset released or an enable written while
standby is high leaves the IP in off, with the core at its standby levels and
the clock gate shut, and the cold start begins on the third rising edge after
standby falls. lock, bias_en, vco_en and pump_en fall, hold
rises, and the divider and the PFD are held. The band code stays in its register and
vcref and vctrl float on the filter, while the follower in hold mode keeps
vdump and the preset's middle node at vcref.

Wake starts on the third rising edge after standby falls. The bias, the
OTAs and the ring are started with a kick of 24 cycles, while the pump still
steers to vdump. A wake check then counts the ring over 32 cycles with the
loop open. If the count is within 6 of 256, the divider and the PFD are
released as after a search and the loop closes on the held filter charge. A
count 7 or more away from 256 presets vcref for 32 cycles and runs the band
search. The search always runs at a difference above 3.0 % and never below
2.34 %.

The held voltages are not disturbed by the wake. The wake bench runs the
whole core on transistors from its standby operating point with the filter
at vdd/2, and the wake sequence arrives through kit inverters. vctrl and
vcref 1 us after standby ends are held to within 5 mV of their values before
it (row ``wake_step``), at every corner and at -40 C and 125 C. vctrl dips
by 1.1 to 2.9 mV shortly after vco_en rises, while the ring's bias
followers charge their gate nodes, and recovers before the wake check starts
(wake bench in the clean-clone CI run of commit c4c02c4, schematic with the
pump and OTAs extracted). Once kick falls, the ring runs at its held
frequency. Over the first two cycles of the wake check's count it is within
-0.056 to +0.427 % of the same ring free-running at the held voltage (row
``wake_ring_error``, at most 1 % either way at every corner and at -40 C and
125 C, wake bench in the clean-clone CI run of commit 952aa9a). The I0
mirror's gate filter in vco_bias has a short resistor and a large capacitor,
so the mirror's gate leakage sets no offset across it for kick's bypass to
clear, and while kick is high the reference diode and its sink run four times
their current at the same density, so the filter's capacitor slews from vdd
within the kick. The model's ring carries the error that the model bench
measures after a wake from kick's fall to the end of the wake check's count.

In standby the sequencer, the registers and every synchroniser from the
divider domains run on the output of one kit clock gate (sg13g2_lgcp_1),
which shuts four reference edges after the sequencer has entered standby with
no kick left. It opens for the edge of a register write and the edge after
it, and for the edge after a new read address, so that the registers answer
in standby exactly as when locked, and from the next edge on when standby
falls or enable is cleared. Only twelve flops stay on ref_clk: the reset and
standby synchronisers, the gate's own count, the last read address and the
write flag. With enable cleared the gate stays open, in standby or
not, so the logic is not gated when the IP is disabled. The
whole IP's standby current is the core's and the logic's, in the following
table (typical, clean-clone CI run of commit 6672263).

.. list-table:: Standby current of the IP, typical
   :header-rows: 1
   :widths: 40 15 15 30

   * - Part
     - 20 MHz reference
     - 30 MHz reference
     - Source and run
   * - pll_core in standby (uA)
     - 22.43
     - 22.57
     - schematic, pump and OTAs extracted; loop bench, standby runs with
       the reference running, averaged over eight whole cycles
   * - torpor_ctrl in standby (uA)
     - 17.27
     - 25.77
     - routed block with SPEF, typical library, the clock gate's output and
       every input but ref_clk still; flow bench, power run at 1.2 V
   * - Whole IP (uA)
     - 39.70
     - 48.34
     - sum of the two; stretch limit under 50 uA

With the reference stopped, pll_core draws 22.15 uA (loop bench, standby
point). torpor_ctrl takes 20.73 uW at 20 MHz and 30.93 uW at 30 MHz in
standby, against 261.3 and 391.8 uW with its clock running.

A wake check is made only when the band was calibrated before standby. If
standby was entered during a start, a preset or a search, or if band override
is set or a recalibration is pending, the wake presets vcref for 64 cycles
and then searches (or applies the override band).

4.4 Recalibration and band override
-----------------------------------

Writing 1 to control bit 2 opens the loop, presets vcref for 32 cycles,
clears cal_fail and runs the band search as at cold start. A request written
during standby is served at the wake. With band override set, the next
start or preset takes the band from the override register, skips the search
and goes straight to release.

4.5 Calibration failure
-----------------------

If the kept band's count differs from 256 by more than 32 (12.5 %), cal_fail
is set, the state becomes failed and the loop stays open with the ring at
the preset voltage. With auto-recalibration on, the sequencer presets and
searches again after a hold-off of 512 cycles and clears cal_fail as it does
so. With it off, the failed state is kept until a recalibration is
requested, a standby ends or enable is cleared. Each of these clears
cal_fail.

4.6 Reference-lost watchdog
---------------------------

A watchdog in the div4 domain fires when 8 rising div4 edges pass with no
reference edge, which is about two reference periods at lock. lock falls
and pfd_rst is asserted at once, with no reference edge needed. When the loop
is closed, status bit 2 is set and the sequencer returns to release, which
realigns the divider once the reference is back. The watchdog's flag is
kept for three reference edges after the reference returns.

4.7 Disable
-----------

Clearing enable turns every block off at once (state off), clears lock,
cal_fail and the calibration, and keeps the band register. Setting enable
again starts the cold start of section 4.1.

5. Electrical characteristics
=============================

Every figure in this section was printed by the sign-off command's benches
in one whole run (``make signoff``) and copied from that run's folder by
``tools/datasheet_table.py``. Its source says whether it comes from the
model, the schematic or the extracted layout. The sign-off configuration
adds rows of the project's own to those of the specification, and every row
is given. A run whose verdict reads OPEN has every failing row on the
pending list. The tables are regenerated from a later whole run with the
command below.

::

    python3 tools/datasheet_table.py build/signoff/torpor_clock \
        --name "clean-clone CI run" --commit COMMIT

.. begin tables written by tools/datasheet_table.py

The figures below were printed by the clean-clone CI run of commit 952aa9a
(verdict OPEN), and written here from that run's folder by
``tools/datasheet_table.py``.

The run simulated each corner with the following kit sections, supply and
temperature.

.. list-table:: Corners of the run
   :header-rows: 1
   :widths: 14 14 14 14 14 14 16

   * - Corner
     - MOS
     - Resistors
     - Capacitors
     - HBT
     - vdd (V)
     - Temperature (C)
   * - typical
     - mos_tt
     - res_typ
     - cap_typ
     - hbt_typ
     - 1.2
     - 27
   * - slow
     - mos_ss
     - res_wcs
     - cap_wcs
     - hbt_wcs
     - 1.14
     - 125
   * - fast
     - mos_ff
     - res_bcs
     - cap_bcs
     - hbt_bcs
     - 1.26
     - -40

Each row of the sign-off configuration is given in the following table with
its figure at every corner. Where a row is held at some corners only, the
figure that its bench printed at the others is shown in italics.

.. list-table:: Specification rows at every corner
   :header-rows: 1
   :widths: 24 10 6 8 8 8 9 13 12

   * - Parameter
     - Limit
     - Unit
     - Typical
     - Slow
     - Fast
     - Status
     - Source
     - Run
   * - Lowest frequency of the eight bands (``band_low``)
     - at most 320
     - MHz
     - 185.37
     - 146.94
     - 267.32
     - met
     - schematic
     - vco bench
   * - Highest frequency of the eight bands (``band_high``)
     - at least 480
     - MHz
     - 691.68
     - 536.56
     - 949.97
     - met
     - schematic
     - vco bench
   * - Least overlap of adjacent bands (``band_overlap``)
     - at least 5
     - %
     - 16.43
     - 11.46
     - 16.11
     - met
     - schematic
     - vco bench
   * - Least loop bandwidth over bands and lock points (``bandwidth_low``)
     - at least 0.7
     - MHz
     - 1.142
     - 0.87
     - 1.529
     - met
     - model (linear loop on the block figures)
     - model bench
   * - Greatest loop bandwidth over bands and lock points (``bandwidth_high``)
     - at most 2
     - MHz
     - 1.384
     - 1.094
     - 1.768
     - met
     - model (linear loop on the block figures)
     - model bench
   * - Least phase margin over bands and lock points (``phase_margin``)
     - at least 50
     - deg
     - 56.55
     - 59.21
     - 53.2
     - met
     - model (linear loop on the block figures)
     - model bench
   * - Static phase error of the locked transistor loop (``phase_error_loop``)
     - -60 to 60
     - ps
     - -9.05
     - -20.58
     - -1.7
     - met
     - schematic and extracted layout
     - loop bench, settling run
   * - Sigma of the pump's phase offset over mismatch (``phase_error_mismatch``)
     - at most 20
     - ps
     - 4.9706
     - not measured
     - not measured
     - met
     - schematic and extracted layout
     - pump bench, sigma of 20 samples
   * - Reference spur at 480 MHz (``reference_spur``)
     - at most -35
     - dBc
     - -65.1
     - -79.1
     - -60.6
     - met
     - schematic and extracted layout
     - loop bench, transistor run
   * - Integrated jitter, 10 kHz to 10 MHz at 480 MHz, estimated from .noise and the ring's impulse sensitivity (``jitter``)
     - at most 15
     - ps
     - 9.267
     - 11.469
     - 6.847
     - met
     - model (noise budget)
     - model bench, noise budget
   * - Integrated jitter, stretch limit (``jitter_stretch``)
     - at most 10
     - ps
     - 9.267
     - 11.469
     - 6.847
     - stretch, missed
     - model (noise budget)
     - model bench, noise budget
   * - Power at 480 MHz (``power``)
     - at most 24 at typical
     - mW
     - 9.73
     - *7.98*
     - *12.82*
     - met
     - schematic and extracted layout
     - loop bench, transistor run
   * - Standby current, stretch limit (``standby_current``)
     - at most 50 at typical
     - uA
     - 22.14
     - *24.16*
     - *25.11*
     - stretch, met
     - schematic and extracted layout
     - loop bench, standby point
   * - Cold start to lock detect with band search, 20 MHz reference (``cold_start``)
     - at most 20
     - us
     - 15.525
     - 14.675
     - 12.625
     - met
     - model (SystemVerilog real-number model)
     - model bench, cold start
   * - Relock after 100 us of standby at 125 C, 20 MHz reference (``relock``)
     - at most 6
     - us
     - 4.625
     - 4.875
     - 4.875
     - met
     - model (SystemVerilog real-number model)
     - model bench, relock, 125 C
   * - Band searches during that relock (``relock_without_search``)
     - at most 0
     -
     - 0
     - 0
     - 0
     - met
     - model (SystemVerilog real-number model)
     - model bench, relock, 125 C
   * - Spread of the phase error over the last 16 reference cycles, typical corner (``lock_typical``)
     - at most 20 at typical
     - ps
     - 3.19
     - *6.33*
     - *2.59*
     - met
     - schematic and extracted layout
     - loop bench, settling run
   * - Spread of the phase error over the last 16 reference cycles (``lock``)
     - at most 20
     - ps
     - 3.19
     - 6.33
     - 2.59
     - met
     - schematic and extracted layout
     - loop bench, settling run
   * - Fewest clock edges in an fb period of the transistor run started in lock (``lock_count_low``)
     - at least 16
     -
     - 16
     - 16
     - 16
     - met
     - schematic and extracted layout
     - loop bench, transistor run
   * - Most clock edges in an fb period of the transistor run started in lock (``lock_count_high``)
     - at most 16
     -
     - 16
     - 16
     - 16
     - met
     - schematic and extracted layout
     - loop bench, transistor run
   * - The first correction of the transistor run reduces the phase error: 1 yes, 0 no (``lock_correction``)
     - at least 1
     -
     - 1
     - 1
     - 1
     - met
     - schematic and extracted layout
     - loop bench, transistor run
   * - Model against transistors, response to a reference phase step (``model_phase_step``)
     - at most 20
     - %
     - 5.85
     - 7.25
     - 4.39
     - met
     - schematic and extracted layout
     - loop bench, model comparison
   * - Model against transistors, response to a reference frequency step (``model_frequency_step``)
     - at most 20
     - %
     - 1.87
     - 1.91
     - 1.39
     - met
     - schematic and extracted layout
     - loop bench, model comparison
   * - Failed checks of the self-checking logic bench (``logic_failures``)
     - at most 0 at typical
     -
     - 0
     -
     -
     - met
     - RTL and model
     - logic bench
   * - Cases run by the logic bench (``logic_cases``)
     - at least 6 at typical
     -
     - 67
     -
     -
     - met
     - RTL and model
     - logic bench
   * - Outputs unknown after reset (``reset_unknowns``)
     - at most 0 at typical
     -
     - 0
     -
     -
     - met
     - RTL and model
     - logic bench
   * - Routing violations after the stock OpenROAD flow (``route_violations``)
     - at most 0 at typical
     -
     - 0
     -
     -
     - met
     - the stock OpenROAD flow on torpor_ctrl, timed at its own slow and fast library corners
     - flow bench
   * - Worst setup slack at the slow and fast corners with a 5% derate (``setup_slack``)
     - at least 0 at typical
     - ns
     - 0.0312
     -
     -
     - met
     - the stock OpenROAD flow on torpor_ctrl, timed at its own slow and fast library corners
     - flow bench
   * - Worst hold slack at the slow and fast corners with a 5% derate (``hold_slack``)
     - at least 0 at typical
     - ns
     - 0.0463
     -
     -
     - met
     - the stock OpenROAD flow on torpor_ctrl, timed at its own slow and fast library corners
     - flow bench
   * - Pole of vco_bias from vctrl to the ring current (``bias_pole``)
     - at least 100
     - MHz
     - 207.6
     - 146
     - 283.6
     - met
     - schematic
     - vco bench
   * - Band and control points from 0.25 V to vdd - 0.25 V where the ring gives no steady frequency (``ring_runs``)
     - at most 0
     -
     - 0
     - 0
     - 0
     - met
     - schematic
     - vco bench
   * - Frequency change per volt of vdd in the band that holds 480 MHz, the whole supply 2.5 % either side with vctrl at a fixed offset from vdd, larger of the two half-steps (``supply_pushing``)
     - at most 60
     - MHz/V
     - 216.6
     - 269.3
     - 204.7
     - unmet, pending
     - schematic
     - vco bench
   * - Wake cases with the ring 3.05 or 3.2 % off, at 20 clock phases each, in which the search did not start (``logic_wake_search``)
     - at most 0 at typical
     -
     - 0
     -
     -
     - met
     - RTL and model
     - logic bench
   * - A band chosen at any temperature and supply end still holds 320, 400 and 480 MHz inside the control window at the others (``band_temperature_hold``)
     - at least 0
     - %
     - -8.29
     - -11.14
     - -3.7
     - unmet, pending
     - schematic
     - drift bench
   * - At each temperature and supply end, the band that the search picks there holds 320 and 480 MHz inside the control window; the slow corner's ends include ss, -40 C and 1.14 V (``band_cover_ends``)
     - at least 0
     - %
     - 7.68
     - 6.11
     - 5.13
     - met
     - schematic
     - drift bench
   * - Highest clock the divider divides by 16 exactly (``divider_speed``)
     - at least 1100
     - MHz
     - 4500
     - 3000
     - 4800
     - met
     - schematic
     - divider bench
   * - div4 edges in 1 us with div_rstb low and the ring running (``div4_in_reset``)
     - at least 1
     -
     - 240
     - 240
     - 240
     - met
     - schematic
     - divider bench
   * - fb edges in 1 us with div_rstb low (``fb_in_reset``)
     - at most 0
     -
     - 0
     - 0
     - 0
     - met
     - schematic
     - divider bench
   * - div4 edges over six clock periods with div4_rstb low and the ring running (``div4_held``)
     - at most 0
     -
     - 0
     - 0
     - 0
     - met
     - schematic
     - divider bench
   * - Delay of div4 after div4_rstb is held low over one div2 period, in div2 periods (``div4_slip``)
     - 0.95 to 1.05
     -
     - 1.0025
     - 1.0034
     - 1.0019
     - met
     - schematic
     - divider bench
   * - Width of the coincident up and dn pulses (``pfd_reset_low``)
     - at least 200
     - ps
     - 263.08
     - 334.58
     - 211.62
     - met
     - schematic
     - pfd bench
   * - Width of the coincident up and dn pulses (``pfd_reset_high``)
     - at most 350
     - ps
     - 263.08
     - 334.58
     - 211.62
     - met
     - schematic
     - pfd bench
   * - Leakage onto vcref and vctrl in standby at 125 C (``hold_leakage``)
     - at most 5
     - nA
     - 0.2302
     - 0.213
     - 0.204
     - met
     - schematic and extracted layout
     - pump bench
   * - Change of vctrl or vcref 1 us after standby ends, whole core on transistors (``wake_step``)
     - at most 5
     - mV
     - 0.2629 / 0.4392
     - 0.1121 / 0.254
     - 0.4442 / 0.6852
     - met
     - schematic and extracted layout
     - wake bench, wake run, -40 C, 125 C
   * - Ring frequency over the first two cycles of the wake check's count, from the eighth edge after kick falls, against the ring free-running at the held voltage (``wake_ring_error``)
     - -1 to 1
     - %
     - 0.128 / 0.08
     - 0.039 / -0.056
     - 0.288 / 0.427
     - met
     - schematic and extracted layout
     - wake bench, -40 C, 125 C
   * - Largest difference of the up and down currents at codes 0 and 7 over the lock window (``pump_mismatch``)
     - at most 2
     - %
     - 0.744 / 0.695
     - 0.767 / 0.602
     - 0.838 / 1.139
     - met
     - schematic and extracted layout
     - pump bench, -40 C, 125 C
   * - bias_gen supply current in standby (``bias_standby``)
     - at most 20
     - uA
     - 12.3582
     - 13.9363
     - 12.0042
     - met
     - schematic
     - bias bench
   * - Core controls off their expected reference edge from rst_n to the first band search count, IP top level with torpor_ctrl's routed netlist co-simulated (``top_start_controls``)
     - at most 0 at typical
     -
     - 0
     -
     -
     - met
     - schematic and extracted layout
     - top_start bench
   * - Outputs unknown after reset, routed netlist of torpor_ctrl (``routed_reset_unknowns``)
     - at most 0 at typical
     -
     - 0
     -
     -
     - met
     - the stock OpenROAD flow on torpor_ctrl, timed at its own slow and fast library corners
     - flow bench

In this run 2 rows are unmet (``supply_pushing``, ``band_temperature_hold``).
Each stands in the pending list (``signoff/pending``) with its reason.

The transistor run's ring keeps a small residual frequency error, so over the
window of ``reference_spur``, 5 reference cycles, the carrier lies off its bin
and leaks into the spur bins. Each figure of that row is bounded by this
leakage. It shows the row met but not the spur at that corner.

The following goal combines rows of the table above.

.. list-table:: Goals over the rows
   :header-rows: 1
   :widths: 22 40 12 12 14

   * - Goal
     - Value
     - Limit
     - Figure
     - Status
   * - ``static_phase_error_ps``
     - ``abs(spec.phase_error_loop) + 3 * spec.phase_error_mismatch``
     - at most 60
     - 35.4918
     - met

The goal takes the mismatch sigma of the typical corner, the only one
measured, with the largest loop figure.

The same run printed the following figures, which hold no limit of their own.

.. list-table:: Figures that hold no limit
   :header-rows: 1
   :widths: 30 8 9 9 9 16 14

   * - Figure
     - Unit
     - Typical
     - Slow
     - Fast
     - Source
     - Run
   * - clk_out duty cycle, band 2 at vdd/2
     - %
     - 50.6
     - 50.6
     - 50.8
     - schematic
     - vco bench
   * - Oscillator gain at 480 MHz, searched band
     - MHz/V
     - -379.1
     - -308.6
     - -386.5
     - schematic
     - model bench
   * - Loop bandwidth at 480 MHz, searched band
     - MHz
     - 1.312
     - 0.978
     - 1.707
     - model (linear loop on the block figures)
     - model bench
   * - Phase margin at 480 MHz, searched band
     - deg
     - 60.63
     - 63.11
     - 57.89
     - model (linear loop on the block figures)
     - model bench
   * - Share of the jitter from the ring's bias chain
     - %
     - 74.639
     - 71.863
     - 74.613
     - model (noise budget)
     - model bench, noise budget
   * - Static phase error, whole transistor loop
     - ps
     - 3.25
     - 12.44
     - 11.31
     - schematic and extracted layout
     - loop bench, transistor run
   * - Phase error spread, whole transistor loop
     - ps
     - 6.75
     - 2.4
     - 15.63
     - schematic and extracted layout
     - loop bench, transistor run
   * - Cold start to lock, 30 MHz reference
     - us
     - 10.65
     -
     -
     - RTL and model
     - logic bench
   * - Lock cleared after the reference stops, 25 MHz
     - ns
     - 129.6
     -
     -
     - RTL and model
     - logic bench
   * - Relock after the reference returns, 25 MHz
     - us
     - 1.86
     -
     -
     - RTL and model
     - logic bench
   * - torpor_ctrl in standby, 20 MHz reference
     - uW
     - 20.728
     -
     -
     - the stock OpenROAD flow on torpor_ctrl, timed at its own slow and fast library corners
     - flow bench, power run, typical library
   * - torpor_ctrl in standby, 30 MHz reference
     - uW
     - 30.928
     -
     -
     - the stock OpenROAD flow on torpor_ctrl, timed at its own slow and fast library corners
     - flow bench, power run, typical library
   * - pll_core in standby, 20 MHz reference running
     - uA
     - 22.43
     - 25.73
     - 25.4
     - schematic and extracted layout
     - loop bench, standby run at 20 MHz
   * - pll_core in standby, 30 MHz reference running
     - uA
     - 22.56
     - 25.87
     - 25.54
     - schematic and extracted layout
     - loop bench, standby run at 30 MHz
   * - Whole IP in standby, core and logic, 20 MHz
     - uA
     - 39.704
     -
     -
     - schematic and extracted layout, the stock OpenROAD flow on torpor_ctrl, timed at its own slow and fast library corners
     - loop bench, standby run at 20 MHz; flow bench, power run, typical library
   * - Whole IP in standby, core and logic, 30 MHz
     - uA
     - 48.333
     -
     -
     - schematic and extracted layout, the stock OpenROAD flow on torpor_ctrl, timed at its own slow and fast library corners
     - loop bench, standby run at 30 MHz; flow bench, power run, typical library

The sources named in both tables are listed below in the words the benches
printed.

.. list-table:: Sources
   :header-rows: 1
   :widths: 25 75

   * - Source
     - As printed by the run
   * - RTL and model
     - RTL of torpor_ctrl closed around the real-number block models, which no transistor corner bears on
   * - model (SystemVerilog real-number model)
     - model (SystemVerilog real-number model)
   * - model (linear loop on the block figures)
     - model (linear loop on the block figures, schematic, with ota_follower, ota_replica and pump extracted)
   * - model (noise budget)
     - model (noise budget: an estimate from .noise and the ring's impulse sensitivity, schematic, with ota_follower, ota_replica and pump extracted)
   * - schematic
     - schematic
   * - schematic and extracted layout
     - schematic, with ota_follower, ota_replica and pump extracted
   * - the stock OpenROAD flow on torpor_ctrl, timed at its own slow and fast library corners
     - the stock OpenROAD flow on torpor_ctrl, timed at its own slow and fast library corners

The drawn cells' own configuration, run beside it in the same clean-clone CI
run (verdict PASS), gave the following area, wiring capacitance, DRC and LVS.

.. list-table:: Drawn cells
   :header-rows: 1
   :widths: 16 14 14 22 34

   * - Cell
     - Area (um2)
     - Wiring (fF)
     - DRC
     - LVS
   * - ota_follower
     - 11,608
     - 793.1
     - no violation
     - 25 devices and 7 ports match
   * - ota_replica
     - 1,097
     - 77.3
     - no violation
     - 18 devices and 7 ports match
   * - pump
     - 10,954
     - 602.8
     - no violation
     - 44 devices and 15 ports match

.. end tables written by tools/datasheet_table.py

6. Sources of the figures
=========================

The pump, ota_replica and ota_follower are drawn in Magic and simulated from
their extracted netlists (capacitance only) in every bench that holds them,
with the parallel fingers of each device merged into one instance with m.
A merged instance draws one width and length deviation for all its fingers,
where the kit scales its threshold and mobility deviations by 1/sqrt(m). On
Magic's own netlists, one instance a finger, the pump bench's 20 samples at
typical gave a phase offset sigma of 10.08 ps against 8.71 ps merged, within
the spread of a sigma from 20 samples (about 16 %), at twice the CPU time;
the merged netlists' samples are therefore not shown to be pessimistic, nor
the reverse. Every other block is simulated from its schematic netlist, with junction
areas and estimated wire loads. A model figure comes from the linear loop,
the SystemVerilog real-number model or the noise budget, each fitted at the
same corner to block runs on those netlists. ngspice has no periodic noise
analysis, so the jitter and phase noise are estimates from .noise and the
ring's impulse sensitivity.

The benches that print the figures are listed in the following table.

.. list-table:: Benches
   :header-rows: 1
   :widths: 12 28 60

   * - Bench
     - Netlists
     - What it gives
   * - vco
     - schematic
     - Every band over the control window, each oscillator point a whole vco
       level on its own bias_gen. Band rows, the vco_bias pole and the points
       where the ring stops.
   * - drift
     - schematic
     - Bands chosen at one temperature and supply end and held at the others
   * - divider, pfd, bias
     - schematic
     - Top clock of the divider, the PFD's reset pulse, bias_gen's currents
       and standby current
   * - pump
     - extracted pump and OTAs, schematic filter, preset and bias_gen
     - Hold leakage onto the filter at 125 C, and the pump's phase offset
       over 20 mismatch samples at typical
   * - loop
     - extracted pump and OTAs, every other block schematic
     - Settling run, model comparison, transistor run and standby point
       (below)
   * - model
     - extracted pump and OTAs, every other block schematic
     - Every block measured at the corner, then the linear loop at every band
       and lock point, the real-number model's cold start and relock, and the
       noise budget at 480 MHz
   * - logic
     - RTL and block models
     - torpor_ctrl in Verilator, closed around the real-number block models
       in 63 cases, and a reset test in Icarus

The whole transistor loop costs about 810 CPU seconds per microsecond at
typical, so the loop bench splits it as the specification allows. Each of
its figures names its run, as described in the following table.

.. list-table:: Runs of the loop bench
   :header-rows: 1
   :widths: 18 82

   * - Run
     - What it does
   * - Settling run
     - bias_gen, PFD, pump, OTAs, preset and filter on transistors, with the
       ring and divider a behavioural model fitted to the corner's
       oscillator points. It acquires from a 2 ns phase error at 30 MHz, then
       takes a 1 % reference frequency step. Lock spread and static phase
       error are taken over the last 16 cycles of the acquisition.
   * - Model comparison
     - The real-number model, fitted to the same corner and driven by the
       settling run's reference edges, against the settling run's phase
       error after the phase and frequency steps
   * - Transistor run
     - The whole core on transistors for ten reference cycles, started in
       lock at 480 MHz. It gives the spur, the power, the edge count of each
       fb period and the sign of the correction after a 100 ps phase step.
   * - Standby point
     - Operating point of the whole core in standby

The transistor run's ten cycles show the phase error still moving from its
start trim. ``make loop-long`` (``benches/loop.py --long``, outside CI) runs
the whole core on transistors the same way but holds lock for 60 reference
cycles before a window of 16. The following table gives its static phase
error beside the settling run's (pump and OTAs extracted, every other block
from its schematic).

.. list-table:: Static phase error of the settled loop
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Typical
     - Slow
     - Run
   * - Settling run, last 16 cycles of the acquisition (ps)
     - -9.05
     - -20.58
     - loop bench, clean-clone CI run of 952aa9a
   * - Whole transistor loop, cycles 60 to 75 in lock (ps)
     - -6.78
     - -10.87
     - ``make loop-long`` on a clean clone of 240308d
   * - Whole transistor loop, spread over those cycles (ps)
     - 4.93
     - 5.96
     - ``make loop-long`` on a clean clone of 240308d

The circuits of 240308d are those of 952aa9a. On 6672263, before the wake's
repair of vco_bias, the whole loop gave -4.02 and -10.37 ps. The settling
run's error grew with C1 at 71 pF, because the lower zero settles more slowly within its fixed 110 cycles, while the whole loop held in
lock for 60 cycles settles near the earlier figures (-4.28 and -8.38 ps on
the netlists of 1f698b7). The runs of 240308d took 769 and 668 CPU seconds.

7. Plots
========

The tuning curves, the lock transient and the phase noise were made by
``tools/plots.py`` (``make plots``) from the clean-clone CI run of commit
952aa9a, the run of section 5.

The tuning curves of every band at each corner come from the vco bench
(schematic).

.. figure:: plots/tuning_curves.png

   Tuning curves (vco bench, schematic)

The lock transient is the loop bench's settling run at typical (pump and
OTAs extracted, ring and divider behavioural).

.. figure:: plots/lock_transient.png

   Lock from a 2 ns phase error, then a 1 % reference step (loop bench,
   settling run)

The phase noise at 480 MHz is the model bench's noise budget, an estimate
from .noise and the ring's impulse sensitivity, split by source.

.. figure:: plots/phase_noise.png

   Phase noise by source (model bench, noise budget)

Relock time and the frequency error at the wake are plotted against hold
time below, from the standby characterisation of section 8 (model, make
standby).

.. figure:: plots/relock_hold.png

   Relock and wake error against hold time

The drawn cells are shown below. The pictures are made by
``tools/layout_png.py`` (``make layout-plots``) from the cells' GDS.

.. figure:: plots/pump_layout.png

   pump

.. figure:: plots/ota_replica_layout.png

   ota_replica

.. figure:: plots/ota_follower_layout.png

   ota_follower

8. Standby characterisation and crossings
=========================================

8.1 Standby characterisation
----------------------------

Relock time was mapped against hold time with the real-number model, fitted
at each corner and temperature to block runs with the pump and OTAs
extracted, and with the leakage onto the filter taken from the whole core in
its standby state (``make standby`` on a clean clone of commit 952aa9a).
Relock stays between 4.625 and 4.875 us with no band search up to 300 us of
hold at every corner and both temperature ends, until droop moves the ring
about 2.6 % from its lock frequency. The wake check then searches, and relock
takes 14.4 to 18.3 us. The following table gives the hold at which the first
search occurs.

.. list-table:: Hold time that forces a band search, at 20 MHz (model, make standby)
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Temperature (C)
     - Droop of vctrl (mV/ms)
     - First hold with a search
   * - typical
     - -40
     - 0.0879
     - 424.9 ms
   * - typical
     - 125
     - 2.79
     - 14.1 ms
   * - slow
     - -40
     - 0.00809
     - 3.144 s
   * - slow
     - 125
     - 2.64
     - 13.68 ms
   * - fast
     - -40
     - 0.108
     - 357 ms
   * - fast
     - 125
     - 2.05
     - 22.99 ms

The frequency error at the wake after 10 us of hold is within -0.030 to
+0.045 % at every corner and both temperature ends (model). One wake at
typical, 125 C and 100 us was run on the transistor core and gave a count of
256 against the model's 257, with an error of +0.150 % against +0.031 %. The
ring restart on the transistor core over the wake check's 32 cycles is
within -0.105 to +0.282 % of the held ring at every corner at -40 C and
125 C (``make standby-ring``, schematic, pump and OTAs extracted). The
relock on the co-simulated top level is given in section 8.4. Relock against
hold time is plotted in section 7.

8.2 Range crossings
-------------------

Each block's shortest bench and the model bench were run once, outside CI,
at six crossings of the specification's ranges (``make crossings`` on a clean
clone of commit 6672263): the slow process at -40 C and 1.14 V and the fast
process at 125 C and 1.14 V, each with its own and with the opposite
resistors and capacitors, and each process extreme with the resistors and
capacitors at the opposite one. The following table gives the rows that came
nearest to a limit. Every other row holds at every crossing, and the full
tables are in the crossings results.

.. list-table:: Rows at the six crossings (make crossings on commit 6672263; blocks from the schematic, pump and OTAs extracted; loop rows from the model fitted to them)
   :header-rows: 1
   :widths: 30 20 25 25

   * - Row
     - Limit
     - Worst crossing
     - Figure
   * - band_high (MHz)
     - at least 480
     - slow_cold
     - 517.51
   * - band_overlap (%)
     - at least 5
     - slow_fast_passives
     - 3.64 (unmet)
   * - supply_pushing (MHz/V)
     - at most 60
     - slow_fast_passives
     - 473 (unmet, 132.5 at best)
   * - pfd_reset (ps)
     - 200 to 350
     - fast_slow_passives, slow_cold
     - 234.32, 339.07
   * - pump_offset (ps)
     - within +-25
     - slow_fast_passives
     - -16.80 (greatest 11.75)
   * - pump_mismatch at 125 C (%)
     - at most 2
     - fast_slow_passives
     - 1.633
   * - bias_standby (uA)
     - at most 20
     - fast_hot_low
     - 18.77
   * - Least loop bandwidth (MHz)
     - at least 0.7
     - slow_cold
     - 0.722
   * - Least phase margin (deg)
     - at least 50
     - fast_hot_low
     - 53.58
   * - Jitter (ps rms)
     - at most 15 (stretch 10)
     - slow_cold
     - 12.562 (stretch missed)
   * - Cold start (us)
     - at most 20
     - slow_cold
     - 16.975
   * - Relock at 125 C (us), band searches
     - at most 6, none
     - slow_cold
     - 4.925, none

At the slow process, 125 C and 1.14 V with the fast passives, bands 0 and 1
overlap by only 3.64 %, because the ring's bias current is highest there and
its tuning narrows. Both bands lie above 480 MHz there. This and the supply
pushing are listed as unmet in the pending list of the sign-off.

8.3 Top level from reset
------------------------

The IP's top level (``spice/torpor_clock.spice``) was run at typical with
pll_core on transistors, the pump and its OTAs extracted, and torpor_ctrl's
routed netlist on the kit's Verilog cell models in Icarus, joined to the core
through ngspice's d_cosim. The reference runs at 30 MHz, which gives the
shortest search, from the start, rst_n rises at 200 ns, and the register
port reads the status, band and two count registers in turn, one each cycle.
The kit's cell models carry no delays, so the co-simulated block's outputs
change 1 ns after the clock edge, which stands in for the routed block's
clock-to-output (0.91 to 1.19 ns for the core's controls at the typical
library, from OpenSTA with the SPEF). The lock window's ten delay cells run
on a stand-in with the typical library's delays (0.355 ns rising and
0.371 ns falling a cell). Each output drives its pin through a kit buffer.
The logic's own supply current is not simulated.

The first part of the run, from rst_n to the end of the first band search
count, is the sign-off bench ``top_start``. The following table gives the
first change of each control at the core's pin, counted in rising reference
edges after rst_n rises, and the first count (bench ``top_start`` in the
clean-clone CI run of 952aa9a, 879 CPU seconds). The model's first count at
the same corner is 166.

.. list-table:: Controls from reset to the first search count (typical, core from the schematic with the pump and OTAs extracted)
   :header-rows: 1
   :widths: 30 15 25 30

   * - Control
     - Change
     - Reference edge
     - Time after rst_n (ns)
   * - bias_en, preset
     - rise
     - 3
     - 84.52, 84.57
   * - presetb
     - falls
     - 3
     - 84.55
   * - vco_en, pump_en, kick
     - rise
     - 67
     - 2217.9, 2218.0, 2217.9
   * - kick
     - falls
     - 91
     - 3017.9
   * - First count, band 4
     - lands
     - 139
     - 165 (166 at a 50 ps step limit)

``make top`` runs on from there to lock and 20 cycles beyond. The following
table compares it with the real-number model's cold start at 30 MHz, fitted
in the same bench to the corner's block runs (``make top`` at typical on a
clean clone of commit 240308d, whose circuits are those of 952aa9a,
3,994 CPU seconds).

.. list-table:: Reset to lock on the top level against the model (typical, 30 MHz reference)
   :header-rows: 1
   :widths: 40 30 30

   * - Step
     - Top level (transistor core, co-simulated logic)
     - Model (real-number)
   * - Count 1, band 4
     - 166
     - 166
   * - Count 2, band 2
     - 219
     - 219
   * - Count 3, band 1
     - 259
     - 260
   * - Count 4, band 2 (the neighbour)
     - 219
     - 219
   * - Band kept
     - 1
     - 1
   * - Lock after rst_n (us)
     - 9.818
     - 9.850

The preset opens on reference edge 273 after rst_n, div4_rstb rises on edge
275, div_rstb on edge 276 and pfd_rst falls on edge 279, and lock is declared
on edge 295. The bench also read a count of 475 on edge 227, between the
second and third counts: the register port read the count's low byte (219)
before the third count landed and its high byte after, which is a torn read
of the two 8-bit count registers that software must avoid by reading the
high byte again. Over the 19 cycles after lock the phase error averages
-756 ps with a spread of 555 ps, because lock is declared while the
acquisition still settles inside the lock window, as on the earlier
netlists. vctrl is then 0.620 V. The settled static phase error is given by
the settling run and ``make loop-long``. cal_fail stays low. On the netlists
of 6672263, before the wake's repair of vco_bias, the counts were
173/227/270/227 against the model's 171/225/268/225 and lock came at
11.118 us against 10.917 us.

8.4 Standby and relock on the top level
---------------------------------------

The same top level was run at 125 C through standby, the wake and the relock
(``make top-relock``, ``benches/top.py relock``, outside CI, in a clone at
commit b4c0f11, whose circuits and decks are those of 240308d and 952aa9a). The reference runs
at 30 MHz. The IP locks from rst_n as in section 8.3, holds lock for 8
cycles, and standby is then held for 150 cycles (5 us). When standby falls,
the wake check counts and the loop is released and locks again. The register
port reads the status, band and count registers throughout, and the model's
relock at the same corner and reference, after the same hold, is run in the
same bench. The following table gives both corners.

.. list-table:: Standby and relock on the top level at 125 C against the model (30 MHz reference, 5 us of standby)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - fast, top level
     - fast, model
     - typical, top level
     - typical, model
   * - Band chosen at the cold start
     - 4
     - 4
     - 2
     - 2
   * - Cold start to lock (us)
     - 10.218
     - 10.117
     - 11.418
     - 11.317
   * - Droop of vctrl over the standby (mV)
     - 2.249
     - 1.037
     - 2.759
     - 1.523
   * - Wake check's count
     - 256
     - 257
     - 256
     - 256
   * - Band searches after the wake
     - 0
     - 0
     - 0
     - 0
   * - Standby's fall to lock (us)
     - 3.085
     - 3.117
     - 3.285
     - 3.083

The top level's droop is about twice the model's, because the loop was still
settling when standby rose 8 cycles after lock (a phase error of 526 ps at
fast and 604 ps at typical), so vcref and vctrl move towards each other
through R1 during the hold.

vco_en, pump_en and kick rose on the third reference edge after standby
fell and kick fell on edge 27. After the wake check, div4_rstb fell on edge
73, div_rstb rose on edge 74 and pfd_rst fell on edge 77 at fast. The core
drew 139.4 uA (fast) and 106.4 uA (typical) in standby at 125 C with the
reference running. The phase error over the 19 cycles after the relock
averages 31.8 ps (fast) and -45.7 ps (typical). The runs took 6,996 and
7,423 CPU seconds. Further detail is in "torpor-clock standby
characterisation", section 10.
