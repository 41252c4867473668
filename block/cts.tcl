# The block is timed against a virtual clock and has no clock net, and clock_tree_synthesis
# stops when the library has no buffer (RSZ-0110), so it is replaced by a check that no clock
# reaches a pin.
rename clock_tree_synthesis {}
proc clock_tree_synthesis {args} {
  foreach clock [all_clocks] {
    if {[llength [get_property $clock sources]] > 0} {
      error "cts: clock [get_name $clock] has a source, and the library has no buffer for its tree"
    }
  }
  puts "clock_tree_synthesis skipped: no clock net"
}
