# ------------------------------------------------------------------------------
# derate.tcl    wire RC and timing derates at every step
# ------------------------------------------------------------------------------

# Each step reads this after its SDC, in place of the platform's RC file.
# write_sdc leaves set_timing_derate out, so without it every step after the
# floorplan would repair against underated timing.
source $::env(PLATFORM_DIR)/setRC.tcl

set_timing_derate -early 0.95
set_timing_derate -late  1.05
