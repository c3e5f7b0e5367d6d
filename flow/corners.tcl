# ------------------------------------------------------------------------------
# corners.tcl    worst slack of the routed block at one corner
# ------------------------------------------------------------------------------

# The committed SDC is read again rather than the flow's copy, because it
# sets this corner's div2 bound and the derates, which write_sdc leaves out.
read_liberty $::env(CORNER_LIBERTY)
read_db      $::env(RESULTS)/6_final.odb
read_sdc     $::env(SDC)
read_spef    $::env(RESULTS)/6_final.spef

set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# ==============================================================================
# Lock window cells
# ==============================================================================

set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == "sg13g2_dlygate4sd3_1"
       && [string match "*delay_cell*" [$inst getName]] && [$inst isDoNotTouch] } {
    incr kept
  }
}

# ==============================================================================
# Slack
# ==============================================================================

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

puts "delay_cells = $kept"
puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f"  [sta::worst_slack -min]]
