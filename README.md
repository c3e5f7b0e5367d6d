# torpor-clock

torpor-clock is an integer-N clock generator IP for IHP SG13G2 at 1.2 V. It is a
type-II, third-order charge-pump PLL that multiplies a 20 to 30 MHz reference by
16, giving 320 to 480 MHz. The pump steers two always-on currents between the
filter and a dump node held at the filter's integrating node, so standby can
stop the ring and the pump sources while the filter keeps its charge and the
logic keeps the band code.

```
             up/dn                    vctrl
 ref_clk ─► pfd ─────► charge_pump ───────┬──► vco ─────────────► clk_out (200 fF)
   fb ───►       (pump, ota_replica,      │   (vco_bias, 4 x vco_stage,
    ▲             ota_follower, preset,   │    band bank, out_buffer)
    │             loop_filter)            │          │ clk_div
    │                  ▲ ibias, vmid      │          ▼
    └──────────────────┼───────────────── divider (4 x tspc_div2) ──► div4
                    bias_gen                         │
                                                     ▼
             torpor_ctrl (sequencer, band search, lock detect, standby, wake check, registers)
```

The control logic, torpor_ctrl, runs on the reference clock. It raises the
bias, presets the filter to vmid, starts the ring with a kick held for 24
reference cycles while the ring's bias filters charge, and searches the band by
counting both edges of div4 over 32 reference cycles, then releases the divider
from the div2 domain, so that fb lands within a div2 period of the reference
edge, and closes the loop. Standby turns the pump sources off,
stops the ring and keeps the band code and the filter's charge. Wake counts the
ring with the loop open and searches again only at a count 7 or more away
from 256.

## 1. Results

The [torpor-clock datasheet](doc/datasheet.rst), section 5 (Electrical characteristics), gives every row
of the sign-off configuration at each corner with its status, source and run, written by
`tools/datasheet_table.py` from the whole sign-off run that it names.

The table gives each figure of the specification at the typical, slow and
fast corners, with its source and the run that made it. Every figure was
printed by the sign-off command's benches in one clean-clone CI run (`.ci/run`
on a clean clone of commit 952aa9a with an empty HOME), and the table was
written from that run by `tools/results_table.py`. The pump and its two OTAs
are simulated from their extracted layouts in every bench that holds them, and
every other block from its schematic netlist. A model figure comes from the
SystemVerilog real-number model or the linear loop, fitted at the same corner
to block runs on those netlists. The jitter is an estimate from .noise and the
ring's impulse sensitivity.

| Figure | Limit | Typical | Slow | Fast | Source | Run |
|---|---|---|---|---|---|---|
| Lowest band frequency (MHz) | at most 320 | 185.37 | 146.94 | 267.32 | schematic | vco bench |
| Highest band frequency (MHz) | at least 480 | 691.68 | 536.56 | 949.97 | schematic | vco bench |
| Least adjacent band overlap (%) | at least 5 | 16.43 | 11.46 | 16.11 | schematic | vco bench |
| Points from 0.25 V to vdd - 0.25 V where the ring stops | 0 (project row) | 0 | 0 | 0 | schematic | vco bench |
| vco_bias pole (MHz) | at least 100 | 207.6 | 146.0 | 283.6 | schematic | vco bench |
| Least loop bandwidth over bands and lock points (MHz) | at least 0.7 | 1.142 | 0.870 | 1.529 | model (linear loop on block figures, pump and OTAs extracted) | model bench |
| Greatest loop bandwidth over bands and lock points (MHz) | at most 2.0 | 1.384 | 1.094 | 1.768 | model (linear loop on block figures, pump and OTAs extracted) | model bench |
| Least phase margin (deg) | at least 50 | 56.55 | 59.21 | 53.20 | model (linear loop on block figures, pump and OTAs extracted) | model bench |
| Bandwidth at 480 MHz, searched band (MHz) |  | 1.312 | 0.978 | 1.707 | model (linear loop on block figures, pump and OTAs extracted) | model bench |
| Integrated jitter, 10 kHz to 10 MHz at 480 MHz (ps rms) | at most 15 | 9.267 | 11.469 | 6.847 | model (estimate from .noise and impulse sensitivity) | model bench, noise budget |
| Share of that jitter from the ring's bias chain (%) |  | 74.639 | 71.863 | 74.613 | model (estimate) | model bench, noise budget |
| Cold start to lock with band search, 20 MHz (us) | at most 20 | 15.525 | 14.675 | 12.625 | model (real-number) | model bench |
| Relock after 100 us of standby at 125 C, 20 MHz (us) | at most 6 | 4.625 | 4.875 | 4.875 | model (real-number) | model bench at 125 C |
| Band searches in that relock | 0 | 0 | 0 | 0 | model (real-number) | model bench at 125 C |
| Static phase error (ps) | within +-60 | -9.05 | -20.58 | -1.70 | schematic, pump and OTAs extracted | loop bench, settling run |
| Static phase error, whole transistor loop (ps) |  | 3.25 | 12.44 | 11.31 | schematic, pump and OTAs extracted | loop bench, transistor run |
| Lock spread, last 16 cycles of the acquisition (ps) | at most 20 | 3.19 | 6.33 | 2.59 | schematic, pump and OTAs extracted | loop bench, settling run |
| Lock spread, whole transistor loop (ps) |  | 6.75 | 2.40 | 15.63 | schematic, pump and OTAs extracted | loop bench, transistor run |
| Reference spur at 480 MHz (dBc) | at most -35 | -65.1 | -79.1 | -60.6 | schematic, pump and OTAs extracted | loop bench, transistor run |
| Power at 480 MHz (mW) | at most 24 (typical) | 9.73 | 7.98 | 12.82 | schematic, pump and OTAs extracted | loop bench, transistor run |
| Standby current (uA) | stretch, under 50 (typical) | 22.14 | 24.16 | 25.11 | schematic, pump and OTAs extracted | loop bench, standby point |
| Standby current, 20 MHz reference running (uA) |  | 22.43 | 25.73 | 25.40 | schematic, pump and OTAs extracted | loop bench, standby run at 20 MHz |
| Standby current, 30 MHz reference running (uA) |  | 22.56 | 25.87 | 25.54 | schematic, pump and OTAs extracted | loop bench, standby run at 30 MHz |
| Clock edges in each fb period | 16 | 16 | 16 | 16 | schematic, pump and OTAs extracted | loop bench, transistor run |
| Correction of a 100 ps phase step of the right sign (1 yes) | 1 | 1 | 1 | 1 | schematic, pump and OTAs extracted | loop bench, transistor run |
| Model against transistors, phase step (%) | at most 20 | 5.85 | 7.25 | 4.39 | model against transistors (pump and OTAs extracted) | loop bench, model comparison |
| Model against transistors, frequency step (%) | at most 20 | 1.87 | 1.91 | 1.39 | model against transistors (pump and OTAs extracted) | loop bench, model comparison |
| Hold leakage onto the filter at 125 C (nA) | at most 5 | 0.2302 | 0.2130 | 0.2040 | schematic, pump and OTAs extracted | pump bench |
| Up and down current difference, codes 0 and 7 over the lock window, -40 C (%) | at most 2 (project row) | 0.744 | 0.767 | 0.838 | schematic, pump and OTAs extracted | pump bench |
| Up and down current difference, codes 0 and 7 over the lock window, 125 C (%) | at most 2 (project row) | 0.695 | 0.602 | 1.139 | schematic, pump and OTAs extracted | pump bench |
| Divider top clock (MHz) | at least 1100 | 4500 | 3000 | 4800 | schematic | divider bench |
| div4 edges with stage 2 held (count) | 0 (project row) | 0 | 0 | 0 | schematic | divider bench |
| div4 slip from one div2 period of stage 2 held (div2 periods) | 0.95 to 1.05 (project row) | 1.00251 | 1.00337 | 1.00186 | schematic | divider bench |
| PFD reset pulse (ps) | 200 to 350 | 263.08 | 334.58 | 211.62 | schematic | pfd bench |
| Change of vctrl or vcref 1 us after standby ends, -40 C (mV) | at most 5 (project row) | 0.2629 | 0.1121 | 0.4442 | schematic, pump and OTAs extracted | wake bench |
| Change of vctrl or vcref 1 us after standby ends, 125 C (mV) | at most 5 (project row) | 0.4392 | 0.2540 | 0.6852 | schematic, pump and OTAs extracted | wake bench |
| Ring error over the wake count's first two cycles, -40 C (%) | -1 to 1 (project row) | 0.128 | 0.039 | 0.288 | schematic, pump and OTAs extracted | wake bench |
| Ring error over the wake count's first two cycles, 125 C (%) | -1 to 1 (project row) | 0.080 | -0.056 | 0.427 | schematic, pump and OTAs extracted | wake bench |
| Band hold over temperature and supply (%) | at least 0 (project row) | -8.29 | -11.14 | -3.70 | schematic | drift bench |
| Band covering 320 and 480 MHz at each temperature and supply end (%) | at least 0 (project row) | 7.68 | 6.11 | 5.13 | schematic | drift bench |
| Supply pushing at 480 MHz, vctrl following vdd (MHz/V) | at most 60 (project row) | 216.6 | 269.3 | 204.7 | schematic | vco bench |
| Supply pushing at 480 MHz, vctrl held to ground (MHz/V) |  | 595.9 | 579.4 | 588.5 | schematic | vco bench |
| Spur from 5 mV of ripple at a 20 MHz reference (dBc) |  | -31.35 | -29.46 | -31.84 | schematic | vco bench |
| Jitter from 10 nV/sqrt(Hz) of white supply noise (ps rms) |  | 0.903 | 1.238 | 0.772 | model (estimate) | model bench, noise budget |
| Pump phase offset, sigma of 20 mismatch samples (ps) | at most 20 | 4.97 | | | schematic, pump and OTAs extracted | pump bench |
| Failed cases of the logic bench | 0 | 0 | | | model and RTL | logic bench |
| Cases of the logic bench | at least 6 | 67 | | | model and RTL | logic bench |
| Outputs unknown after reset | 0 | 0 | | | model and RTL | logic bench |
| Core controls off their reference edge, rst_n to the first search count (project row) | 0 | 0 | | | schematic, pump and OTAs extracted, routed logic co-simulated | top_start bench |
| First search count on the top level, band 4 | | 165 | | | schematic, pump and OTAs extracted, routed logic co-simulated | top_start bench |
| Routing violations of torpor_ctrl | 0 | 0 | | | OpenROAD flow | flow bench |
| Worst setup slack, slow and fast libraries, 5 % derate (ns) | at least 0 | 0.0312 | | | OpenROAD flow | flow bench |
| Worst hold slack, slow and fast libraries, 5 % derate (ns) | at least 0 | 0.0463 | | | OpenROAD flow | flow bench |
| Standby power of torpor_ctrl, 20 MHz reference (uW) | | 20.73 | | | routed torpor_ctrl with SPEF, typical library, clock gate's output still | flow bench |
| Standby power of torpor_ctrl, 30 MHz reference (uW) | | 30.93 | | | routed torpor_ctrl with SPEF, typical library, clock gate's output still | flow bench |
| Standby current of the whole IP, core and logic, 20 MHz reference (uA) | stretch, under 50 (typical) | 39.70 | | | core: schematic, pump and OTAs extracted; logic: routed torpor_ctrl with SPEF, typical library, clock gate's output still | loop bench standby run at 20 MHz and flow bench |
| Standby current of the whole IP, core and logic, 30 MHz reference (uA) | stretch, under 50 (typical) | 48.33 | | | core: schematic, pump and OTAs extracted; logic: routed torpor_ctrl with SPEF, typical library, clock gate's output still | loop bench standby run at 30 MHz and flow bench |

Rows of the specification that are not met or not built yet are listed, with
their reasons, in `signoff/pending`, which CI prints. Of the rows measured so
far, two of the project's own rows miss. The band hold misses by 3.40, 12.59
and 1.39 % at typical, slow and fast, because a band still moves about 1.19
times over the temperature and supply ends, mostly with the supply. The
ring's supply pushing is 217.2, 269.3 and 203.6 MHz/V against at most 60, so
5 mV of reference-rate ripple on the core's supply would give a spur of about
-31 dBc. Some band holds 320 and 480 MHz inside the control window at every
temperature and supply end (row band_cover_ends), the slow, cold end
included. The logic bench passes all 67 cases, and the top level's first
part, from rst_n to the first search count with the routed logic
co-simulated, puts every control on its expected reference edge.

In standby the core draws the current of the standby runs above, with the
reference running at 20 and 30 MHz, and torpor_ctrl, whose clock is gated
there, takes the power of the flow bench's routed block. Their sum, the whole
IP's standby current, is 39.70 uA at 20 MHz and 48.34 uA at 30 MHz, under the
specification's 50 uA stretch figure at both.

The transistor run's own static phase error and spread are printed and not
gated. Its ring starts after one trim by the fitted slope, up to 0.01 % off
480 MHz (479.968, 479.986 and 479.996 MHz at typical, slow and fast), so its
phase error drifts by a few picoseconds a cycle over its ten cycles. The rows of lock and static phase
error are the settling run's, as the specification allows for the split loop.
That frequency error also leaves the carrier off its bin over the reference
spur's five-cycle window, so each reference spur figure is bounded by the
carrier's leakage into the spur bins. It shows the row met but not the spur
at that corner.

Three plots are made by `tools/plots.py` (`make plots`) from a sign-off run.
The ones below come from the clean-clone CI run of commit 952aa9a.
![Tuning curves](doc/plots/tuning_curves.png)
![Lock transient](doc/plots/lock_transient.png)
![Phase noise by source](doc/plots/phase_noise.png)

## 2. Drawn blocks

The pump and its two OTAs are drawn, because their static offset, matching and
standby leakage are what a layout can spoil. Each is placed by a short Magic
script of its own in `layout/` from the kit's device generators (`make layout`
writes `build/gds/CELL.gds`), with the procs that the three share in
`layout/common.tcl`. The up source, its diode and the replica source are 2 um
unit devices in two mirrored rows with dummies, and the sinks are drawn as
dummy, MNK, MRNK, MNK, dummy, each group inside its own tap ring. The band legs
are one array of identical units. Each switch has its two gate drivers beside
it, and vctrl and vdump run side by side between vss shields, away from the
gate lines. The replica's input pairs and mirrors are split into halves in
ABBA order with dummies at the row ends, except its 0.3 um NMOS pair, which
stays one finger a side because a 0.15 um half would not carry half the
current. The follower is drawn from the kit's multi-finger devices in four
rows. Its input pairs and mirrors are in ABBA order with dummies at the pairs'
ends alone, no finger is wider than 8 um, and its tails keep the schematic's
2 um and 4 um fingers, because their currents are ratios to narrow bias
diodes. Every bench of both configurations simulates these cells from their
extracted netlists (capacitance only). The other blocks are still schematics.
Magic writes one transistor for each finger, so `make layout` also writes
`build/merged/CELL.spice` from Magic's netlist (`signoff extract`) with
`tools/merge_fingers.py`, which gives the fingers of one device with the same
nets and size a single instance with m. The kit's model passes m on as its
multiplier, so the merged netlist has the same operating point at every
corner. Its mismatch is not quite the drawn cell's: the kit scales the
threshold and mobility deviations of an instance by 1/sqrt(m), but draws one
width and length deviation for all m fingers, where Magic's netlist draws one
a finger. The pump bench's 20 samples at typical on Magic's own netlists
(`signoff sim` with the three cells' extracted netlists pointed at
`build/extracted/`, the change of 1f698b7) gave a phase offset sigma of
10.08 ps, against 8.71 ps on the merged ones, at twice the CPU time; the two
differ by less than the spread of a sigma from 20 samples, about 16 %, so
that run shows no bias either way. The three cells then hold 94
devices in place of 279, and the configurations name these netlists as the
project's own extraction, which signoff holds to the schematic and to Magic's
capacitance beside the LVS of the layout itself.

The drawn cells' own configuration, `signoff/charge_pump.toml`, holds them to
zero DRC errors in the kit's KLayout deck, an LVS match and the `pump_offset`
row on the extracted netlist. The following table gives the figures of
`signoff run signoff/charge_pump.toml` in the clean-clone CI run of commit
6672263, which printed SIGNOFF PASS.

| Cell | Area (um2) | Wiring (fF) | DRC | LVS |
|---|---|---|---|---|
| pump | 10,954 | 602.8 | 0 errors | match |
| ota_replica | 1,097 | 77.3 | 0 errors | match |
| ota_follower | 11,608 | 793.1 | 0 errors | match |

The `pump_alone` deck drives up and dn through kit inverters with coincident
250 ps pulses at 30 MHz and prints the worst charge per cycle over the pump
current at codes 2, 0 and 7 and three control voltages each. The pump and both
OTAs take their bias currents from a bias_gen instance, as in the core, whose
schematic netlist the configuration includes. The figures below come from the
clean-clone CI run of c4c02c4, before bias_gen's degeneration took its rsil
share, on the extracted cells with 2u/0.13u
steering switches and the follower's pairs and mirrors 1 um long. Those of the
earlier 4u switches and 0.5 um follower come from the same deck on commit
844e7aa.

| pump_offset (ps), limit +-25, at vdd/2 - 0.225 V, vdd/2, vdd/2 + 0.225 V | Typical | Slow | Fast |
|---|---|---|---|
| Code 2 | -0.10, -8.56, -12.30 | -10.07, -15.25, -15.79 | 5.63, -1.59, -6.58 |
| Code 0 | 1.78, -8.33, -11.43 | -14.30, -15.24, -14.32 | 9.38, -0.95, -7.71 |
| Code 7 | -1.96, -7.66, -10.95 | 6.37, -6.77, -13.62 | 2.08, -1.31, -4.87 |
| Code 0, 4u switches | 12.00, -5.60, -16.23 | 3.12, -6.79, -8.94 | 24.23, 4.04, -13.72 |
| Pump bias from bias_gen (uA) | 4.54 | 4.98 | 4.42 |

With the 4u switches, code 0 read 24.23 ps at fast and 30.47 ps at ff,
1.26 V, -40 C with the slow passives, a crossing that missed the row. Each
steering edge moved a fixed charge onto vctrl from the switch nodes and from
the follower's offset, which reads as time through the lowest pump current.
In the clean-clone CI run of 6672263, with the rsil share, the worst
point is -12.35, -15.63 and 8.14 ps at typical, slow and fast, at pump
biases of 4.57, 4.66 and 4.71 uA. In the table's run the worst point was -15.79 ps at slow, and over the six crossings the row
holds from -16.79 to 12.39 ps ("torpor-clock block benches at the range
crossings", section 7; failure note "Pump: switching charge at the lowest
current"). The sink's sizing and the up and
down currents at codes 0 and 7 over the window are given in
`doc/failures/pump-sink-headroom.md`.

The following table sets the figures that a layout can move on the extracted
cells beside the schematic's. The schematic figures come from the clean-clone
CI run of commit 609e0b4, with the estimated wire loads, the pump's first
driver sizes and ideal bias sources on the pump bench. The extracted figures
come from the clean-clone CI run of commit 907704b (section 1), on the
multi-finger follower with the pump benches on bias_gen. In that run the
settling run judges lock over the last 16 cycles of its acquisition and the
transistor run takes ten cycles after one trim (section 5), while the
schematic run judged lock after the frequency step and started the transistor
run from two trims, so those rows compare runs of different plans.

| Figure | Schematic, typical / slow / fast | Extracted, typical / slow / fast | Run |
|---|---|---|---|
| Static phase error (ps) | -3.53 / 0.09 / -7.20 | -0.49 / -5.21 / 2.81 | loop bench, settling run |
| Static phase error, whole transistor loop (ps) | -1.88 / -7.94 / -9.39 | 32.54 / 41.33 / 10.09 | loop bench, transistor run |
| Lock spread (ps) | 1.69 / 2.31 / 1.43 | 3.60 / 5.79 / 1.41 | loop bench, settling run |
| Lock spread, whole transistor loop (ps) | 6.57 / 7.97 / 10.65 | 12.81 / 11.36 / 13.08 | loop bench, transistor run |
| Pump phase offset, sigma of 20 mismatch samples (ps) | 7.33 / - / - | 7.19 / - / - | pump bench |
| Hold leakage onto the filter at 125 C (nA) | 0.3584 / 0.3251 / 0.3552 | 0.3624 / 0.3257 / 0.3759 | pump bench |

The follower was first drawn from unit devices with dummies. Magic extracts
one transistor for each finger, so it was redrawn with few, wider fingers. It
now holds 131 transistors against its schematic's 25, and the three cells hold
255 against 87 in their schematics (netlists of `signoff run
signoff/charge_pump.toml` on commit 7a2ed8e), against 193 and 317 before. The
64 fingers of the tails remain, because wider ones would change the tail
currents. The pump bench's locked run took 101 CPU seconds on the redrawn
follower against 122 to 124 before (two `signoff sim` runs of the pump bench
at typical on a shared machine, each deck run twice).

![pump](doc/plots/pump_layout.png)
![ota_replica](doc/plots/ota_replica_layout.png)
![ota_follower](doc/plots/ota_follower_layout.png)

## 3. Register map

The register port is synchronous to the reference clock. Read data is
registered and appears one reference cycle after `reg_addr`. `rst_n` is released
through a synchroniser, so the port answers from the third rising reference
edge after `rst_n` rises.

| Address | Register | Bits | Field | Reset | Access |
|---|---|---|---|---|---|
| 0x0 | control | 0 | enable | 1 | RW |
| 0x0 | control | 1 | band override enable | 0 | RW |
| 0x0 | control | 2 | recalibrate (kept pending, through standby too, until a preset or start runs) | 0 | W, self-clearing, reads 0 |
| 0x0 | control | 3 | auto-recalibration (loss of lock, a stopped ring, no lock in 256 cycles or a failed calibration after 512 cycles re-presets and searches) | 1 | RW |
| 0x1 | override | 2:0 | override band (a write above 7 is ignored) | 0 | RW |
| 0x2 | status | 0 | lock | 0 | RO |
| 0x2 | status | 1 | calibration failure, cleared by the next preset or start and by disable | 0 | RO |
| 0x2 | status | 2 | reference lost, sticky while the loop is closed | 0 | RO, write 1 to clear |
| 0x2 | status | 7:4 | state: 0 off, 1 start, 2 search, 3 failed, 4 release, 5 acquire, 6 locked, 7 standby, 8 wake, 9 preset | 0 | RO |
| 0x3 | band | 2:0 | band in use | 0 | RO |
| 0x4 | count low | 7:0 | last count [7:0] | 0 | RO |
| 0x5 | count high | 1:0 | last count [9:8] | 0 | RO |
| 0x6 to 0xF | reserved | | | 0 | reads 0, writes ignored |

## 4. Set-up and commands

The project needs ngspice, xschem, Magic, Netgen, KLayout, Verilator, Icarus
Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, the IHP
SG13G2 PDK under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off
command. Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Each of these commands does all of its own set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make signoff` | Installs the Python packages, netlists every schematic, draws the pump and its two OTAs with Magic, builds the real-number model with Verilator and runs `signoff run` on each configuration in `signoff/`, side by side, printing each log when both have ended |
| `make test` | Installs the Python packages and runs the tests of the measurement, loop, noise and model code |

Five more targets run outside CI: `make flow` runs the OpenROAD flow on
torpor_ctrl alone, `make crossings` runs each block's shortest bench and the
model bench at the crossings of the specification's ranges, and `make standby`
maps relock against hold time. Their results are in `doc/flow.md`,
`doc/crossings.md` and `doc/standby.md`. `make top` runs the IP's top level,
`spice/torpor_clock.spice`, at typical from reset to lock, with pll_core on
transistors and torpor_ctrl's routed netlist co-simulated in Icarus through
ngspice's d_cosim, and compares its band and lock time with the model's cold
start. The first part of that run, from reset to the first band search count,
is the sign-off bench `top_start`. `make loop-long` holds the whole transistor
loop in lock for 60 cycles at typical and slow. The datasheet gives both.

CI (`.ci/run`) runs `make test`, then `make signoff` with its wall and CPU
time, then prints `signoff/pending`. The loop analysis can be run on any charge-pump loop with
`python3 -m torpor.loop --icp A --r1 OHM --c1 F --c2 F --kvco HZ_PER_V --n N --fref HZ`.
`make cases` regenerates the logic bench's band tables from the vco bench, and
`python3 tools/results_table.py build/signoff/torpor_clock` prints the results
and CPU tables below from a whole sign-off run.

## 5. Runs and CPU time

The whole transistor loop costs about 810 CPU seconds per microsecond at
typical, so the 8 us that acquisition and the frequency step need would take
about 90 CPU minutes at each corner. The `loop` bench therefore splits the loop
as the specification allows, and each of its figures names its run. The
settling run and the transistor run start from the same oscillator points and
share nothing else, so the bench runs them side by side on two threads, with
the standby point and the comparison's block runs after the transistor run.

| Run | Blocks on transistors | What it shows |
|---|---|---|
| Oscillator points | vco level and bias_gen | f(vctrl) at vdd/2 of each band from band 0 down to the first one below 480 MHz, the nearest of those as the band search picks it, and its f(vctrl) through vdd/2 and vdd/2 +- 0.1 V |
| Settling run | bias_gen, pfd, pump, OTAs, preset, loop_filter | Acquisition from a 2 ns phase error at 30 MHz over 110 reference cycles, then a 1 % reference frequency step run for 48 cycles, past its peak and nine tenths of its decay. The oscillator and divider are a behavioural model fitted to the oscillator points. Gives `lock_spread_ps` and `static_phase_error_ps` over the last 16 cycles of the acquisition |
| Model comparison | the same blocks, measured | The real-number model, fitted to this corner's pump, PFD, filter, bias and the settling run's ring, driven by the settling run's own reference edges. Gives `phase_step_error_pct` and `frequency_step_error_pct`: the largest difference of the phase error, once a reference cycle, as a share of the transistor response's peak excursion from its settled value |
| Transistor run | every block | The whole core at the fitted control voltage, the ring started from unequal first-stage outputs. A probe measures the ring in the core before the release and its control voltage is trimmed by the fitted slope. A ring more than 0.2 % off is probed again at the trimmed voltage and trimmed by the slope between the two probes. The first fb edge at the last trim is predicted from the last probe. Ten reference cycles follow in lock: two to settle, five for the spur, power and static phase error, then a 100 ps reference phase step and three cycles of correction. Gives the count of clock edges in each fb period and the sign of the correction |
| Standby point | every block | Operating point of the whole core in standby, giving `standby_current_ua` |

The reference is 30 MHz (480 MHz out) through a kit buffer, and the controls
come through 2 k of rppd. clk_out drives 200 fF of cap_cmim, and up, dn, div2,
div4 and fb each drive a kit inverter.

Every oscillator point, in the vco, loop and model benches, is a whole vco
level on its own bias_gen in a transient of its own, because free-running
rings in one transient hold each other's time step at every edge. The ring
starts from unequal first-stage outputs with kick low and its bias at the
operating point, which is the bias of a locked ring.

The `wake` bench runs the whole core on transistors from its standby
operating point, with vctrl and vcref held at vdd/2 and band 3, at 20 MHz.
The logic's wake sequence arrives through kit inverters: bias_en, vco_en,
pump_en and div4_rstb rise and hold falls on one reference edge, kick stays
high for 24 cycles, and the PFD and the fb stage stay in reset as during the
wake count. It runs at steps of up to 0.5 ns while kick holds the ring and
prints the change of vctrl and vcref 1 us after standby ends
(`wake_step_mv`, row `wake_step` at -40 C and 125 C at every corner) and
their deepest excursion before then. The ring then restarts. Every node
voltage is handed over through .ic, 20 ns before kick falls, to a run at 40 ps
steps in which the ring starts, and its frequency over the first two reference
cycles of the wake check's count (from the eighth after kick falls) is
compared with a points deck of the same ring at the held voltage
(`wake_ring_error_pct`, row `wake_ring_error`, at most 1 % either way at -40 C
and 125 C at every corner). `make standby-ring` (bench `wake_ring` of
`signoff/standby.toml`) counts the wake check's whole 32 cycles. At typical
the two runs read the held voltages and the ring within 1 uV and 0.01 MHz of
one run at 40 ps over four cycles, for 55 % of its CPU time.

The `model` bench measures every block at the corner (band table over the
control window, pump currents of every band, PFD reset, hold leakage with every
block on the filter in standby, filter values, vco_bias pole, start-up times,
and the ring's error after a wake from a vco level on its own bias_gen, which
the model's ring carries from kick's fall to the end of the wake check's count),
computes the loop's bandwidth and margin at every band and lock point from 320
to 480 MHz through `torpor/loop.py`, runs the real-number model for the cold
start and the relock, and runs the noise budget (`torpor/noise.py`) at the
480 MHz lock point. The `logic` bench builds torpor_ctrl with the block models
in Verilator, closes band search, standby and wake around them in 67 cases,
and runs the reset test in Icarus.

Every command bench prints `bench_cpu_s`, the CPU seconds of its own process
and of every simulation it ran. The plain decks (pfd, divider, bias) print no
CPU figure, and their runs are counted in the total only. The following table
gives the figures for each bench and corner in the clean-clone CI run of commit
952aa9a, with the model bench's relock runs at 125 C, the pump bench's 20
mismatch samples and its runs at -40 C and 125 C, and the wake bench's six
runs (every corner at -40 C and 125 C) under other runs.

| Bench | Typical | Slow | Fast | Other runs | Total |
|---|---|---|---|---|---|
| bias | no figure | no figure | no figure | | |
| divider | no figure | no figure | no figure | | |
| drift | 120 | 110 | 124 | 0 | 354 |
| flow | 420 |  |  | 0 | 420 |
| logic | 35 |  |  | 0 | 35 |
| loop | 382 | 342 | 418 | 0 | 1142 |
| model | 292 | 287 | 313 | 564 | 1456 |
| pfd | no figure | no figure | no figure | | |
| pump | 12 | 12 | 14 | 312 | 350 |
| top_start | 879 |  |  | 0 | 879 |
| vco | 180 | 175 | 189 | 0 | 544 |
| wake |  |  |  | 925 | 925 |
| all benches | | | | | 6105 |

In that run `make signoff` took 2,728 seconds of wall time (45 minutes) on 8
cores and 8,294 CPU seconds (8,214 user and 80 system), as `.ci/run` prints
them, and the whole of `.ci/run` 2,733 seconds. The machine also ran the top
level's relock at typical and fast, `make top`, and for their first minutes
`make ripple` and `make crossings`, during that run, so its wall time is
longer than the run alone would take. The clean-clone CI run of commit
6672263, before the wake bench restarted the ring and the model bench ran
the ring's wake, took 2,278 seconds and 6,909 CPU seconds beside other runs
at a lower priority. The wake bench's ring restart adds about 140 CPU seconds
to each of its six runs, and the model bench's wake run about 70 CPU seconds
to each of its runs. The spec check of the
analog core took 1,893 seconds and its three faults 395 seconds, while the
drawn cells' configuration passed beside them. The top_start bench takes 879 CPU seconds at typical, the longest of any bench. The
clean-clone CI run of commit c4c02c4 took 986 seconds of wall time and 5,624
CPU seconds, that of commit 730dbd3, before the pump's repair and the logic's
clock gate, 947 seconds and 5,803 CPU seconds, and that of commit d6b83c1,
before the ring's temperature-compensated cut, 930 seconds and
5,815 CPU seconds. A CPU second here is measured
with every core busy, and it depends on the machine as much as on the decks.
Decks of the earlier kind took 14,531 CPU seconds in the clean-clone run of
commit 238a67e on an earlier machine and 6,688 in the design review's run of
commit ed2b726. The history of the cuts is in
`doc/failures/ci-cpu-time.md`.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | One schematic for each leaf block |
| `spice/` | Hand-written levels above the leaves (vco, divider, charge_pump, pll_core) |
| `layout/` | Magic scripts that draw the pump and its two OTAs |
| `rtl/` | torpor_ctrl and its parts, synthesisable SystemVerilog |
| `flow/` | The stock OpenROAD flow's settings, constraints and hooks for torpor_ctrl, and `flow/run.sh` |
| `model/` | Real-number models of the analog blocks and the model's scenarios |
| `benches/` | Command benches and plain ngspice decks (pfd, divider, bias, pump_alone) run by `signoff`, and `benches/dev/` with the behavioural stand-ins used to close the first loop |
| `torpor/` | Deck writing, waveform measurement, block measurement, loop analysis, noise budget and the model's runner |
| `tests/` | Tests of the Python code, the logic testbenches, test cases and fault patches |
| `signoff/` | Sign-off configurations, the locked limits, the pending list, and the crossings' and standby characterisation's own configurations, which CI does not run |
| `tools/` | Results, datasheet and plot generators |
| `doc/` | Datasheet, design review table, flow, crossings and standby results, and notes on design failures |
