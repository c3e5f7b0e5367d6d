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

LOOP_TEXT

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
