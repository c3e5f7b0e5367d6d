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
                    bias_gen
```

## 1. Results

Every figure below was printed by the sign-off command's benches on the
schematic netlists (no block is drawn yet). The loop figures come from the
`loop` bench, which splits the loop as the specification allows because the
whole transistor loop needs about 90 CPU minutes for acquisition and the
frequency step (section 3). The table below gives each figure at the typical,
slow and fast corners of the specification, with the run that made it.

| Figure | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Lowest band frequency (MHz) | at most 320 | 231.6 | 188.6 | 297.4 | vco bench |
| Highest band frequency (MHz) | at least 480 | 715.0 | 530.5 | 963.0 | vco bench |
| Least adjacent band overlap (%) | at least 5 | 35.7 | 22.6 | 45.1 | vco bench |
| Lock spread, last 16 cycles (ps) | at most 20 | 4.84 | 7.25 | 1.26 | loop bench, settling run |
| Static phase error (ps) | within +-60 | -22.5 | -24.4 | -17.5 | loop bench, settling run |
| Pump phase offset, sigma of 20 mismatch samples (ps) | at most 20 | 7.23 | | | pump bench, typical |
| Static phase error plus 3 sigma (ps) | at most 60 | 46.1 (worst corner) | | | goal over the two rows above |
| Reference spur at 480 MHz (dBc) | at most -35 | -51.0 | -45.4 | -51.3 | loop bench, transistor run |
| Power at 480 MHz (mW) | at most 24 | 5.39 | 5.16 | 6.08 | loop bench, transistor run |
| Standby current (uA) | stretch, under 50 | 21.9 | 20.9 | 25.1 | loop bench, standby point |
| Clock edges in each fb period | 16 | 16 | 16 | 16 | loop bench, transistor run |
| Band hold over temperature and supply (%) | at least 0 | -53.9 | no value | -55.9 | drift bench, unmet |
| vco_bias pole (MHz) | at least 100 | 228.9 | 180.0 | 280.3 | vco bench |
| Divider top clock (MHz) | at least 1100 | 4500 | 3000 | 5000 (top of the sweep) | divider bench |
| PFD reset pulse (ps) | 200 to 350 | 268.4 | 340.8 | 216.3 | pfd bench |
| Hold leakage onto the filter at 125 C (nA) | at most 5 | 0.36 | 0.33 | 0.36 | pump bench |

The rows of the model (bandwidth, phase margin, jitter, cold start, relock and
the model's agreement with the transistors), of the logic and of its flow are
not built yet. At slow the drift bench stops because the ring does not
oscillate in band 0 at the fast end of the window at -40 C and 1.14 V.

Two plots were made by `tools/plots.py` (`make plots`) from the runs above.
![Tuning curves](doc/plots/tuning_curves.png)
![Lock transient](doc/plots/lock_transient.png)

Rows of the specification that are not met or not built yet are listed, with
their reasons, in `signoff/pending`, which CI prints.

## 2. Set-up and commands

The project needs ngspice, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
with pip, and `signoff`, the project's sign-off command. Only a run whose last
line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item stands in `signoff/pending`.

Each of these commands does all of its own set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make signoff` | Installs the Python packages, netlists every schematic and runs `signoff run` on each configuration in `signoff/` |
| `make test` | Installs the Python packages and runs the tests of the measurement code |

CI (`.ci/run`) runs `make test`, then `make signoff`, then prints `signoff/pending`.

## 3. Loop runs and CPU time

The `loop` bench runs three kinds of simulation at each corner, and every
figure it prints names its run in its own name or in this section.

| Run | Blocks on transistors | What it shows |
|---|---|---|
| Oscillator points | vco level and bias_gen | The band nearest 480 MHz at vdd/2, as the band search picks it, and f(vctrl) of that band fitted through vdd/2 and vdd/2 +- 0.1 V |
| Settling run | bias_gen, pfd, pump, OTAs, preset, loop_filter | Acquisition from a 2 ns phase error with the preset band and vctrl, then a 1 % reference frequency step. The oscillator and divider are a behavioural model fitted to the oscillator points of the same corner. Gives `lock_spread_ps` and `static_phase_error_ps` over the last 16 reference cycles |
| Transistor run | every block | The whole core started in lock for 20 reference cycles. Gives the count of clock edges in each fb period, the sign of the first correction, `reference_spur_dbc` and `power_mw` over the last 16 cycles |
| Standby point | every block | Operating point of the whole core in the standby state, giving `standby_current_ua` |

The reference is 30 MHz (480 MHz out) through a kit buffer, and the controls
come through 2 k of rppd. div_rstb is released just after a rising reference
edge and pfd_rst on the next falling edge. clk_out drives 200 fF of cap_cmim.

The whole transistor loop was timed first. A 0.3 us run of every block on
transistors at typical took 195 CPU seconds, so the 8 us that acquisition and
the frequency step need would take about 90 CPU minutes at each corner, past
the 30 minutes the specification allows for one run. The loop is therefore
split as the specification allows. The settling run takes about 7 CPU minutes and the
transistor run about 10 at each corner (`settling_cpu_s` and
`transistor_cpu_s` in the bench's output).

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | One schematic for each leaf block |
| `spice/` | Hand-written levels above the leaves (vco, divider, charge_pump, pll_core) |
| `benches/` | Command benches run by `signoff`, and `benches/dev/` with the behavioural stand-ins used to close the first loop |
| `torpor/` | Deck writing and waveform measurement used by the benches |
| `tests/` | Tests of the measurement code |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and notes on design failures |
