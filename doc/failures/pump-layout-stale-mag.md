# Pump layout: rebuild over an earlier run's cell

A second `make layout` stopped with `key "D" not known in dictionary` while the first had written a clean GDS. The script's first step loads the top cell by name, so Magic read the pump.mag that the first run had saved in build/gds. That file refers to the generated device cells, which are kept only in memory and were never saved, so Magic made empty placeholders under the same names, the new devices took those names, and their terminal labels could not be found.

The script now starts through `layout::start`, which deletes the saved top cell before it loads it. `layout::begin` is unchanged for the other drawn cells, which meet the same failure on a rebuild unless they start the same way.
