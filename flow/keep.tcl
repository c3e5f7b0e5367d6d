# ------------------------------------------------------------------------------
# keep.tcl    dont_touch on the lock window delay cells
# ------------------------------------------------------------------------------

# The delay lines carry no timed path, so buffer removal and repair would take
# them out or resize them. Synthesis keeps them by their (* keep *) attribute,
# and dont_touch on each cell and on the net it drives keeps them from here to
# the final database, where the bench counts them again.
set delay_cells {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == "sg13g2_dlygate4sd3_1"
       && [string match "*delay_cell*" [$inst getName]] } {
    lappend delay_cells $inst
  }
}

if { [llength $delay_cells] != 10 } {
  error "found [llength $delay_cells] lock window delay cells in the netlist, not 10"
}

foreach inst $delay_cells {
  $inst setDoNotTouch 1
  [[$inst findITerm X] getNet] setDoNotTouch 1
}
puts "dont_touch on [llength $delay_cells] lock window delay cells"
