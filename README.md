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
frequency step (section 3). The table gives the run that made each figure.

RESULTS_TABLE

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
split as the specification allows. CPU_TEXT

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
