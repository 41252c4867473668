# The library has no buffer until buf_2 is drawn, and repair_design stops without one
# (RSZ-0022). The repair is replaced by a report of what it would have fixed.
proc repair_design_helper {} {
  puts "repair_design skipped: the library has no buffer"
  report_check_types -max_slew -max_capacitance -max_fanout -violators
}
