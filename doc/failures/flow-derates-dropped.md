# Derates lost after the floorplan

The constraint file sets 5 % early and late derates, but the flow's own copies of the constraints (2_floorplan.sdc onwards, and 6_final.sdc) carry no set_timing_derate, because OpenROAD's write_sdc leaves derates out. Every step after the floorplan then repaired against underated timing, and the first corner script, which read 6_final.sdc, would have judged it so as well. That first script also printed its slack from the timer's internal value, in seconds, so every slack read 0.0000 (first run of `flow/run.sh`).

The flow now reads `flow/derate.tcl` at every step, through LAYER_PARASITICS_FILE, which sets the platform's wire RC and the derates after each step's constraints are loaded. The corner script reads the committed constraint file instead of the flow's copy, so the derates and the corner's div2 bound are set as written, and it prints the slack in ns.
