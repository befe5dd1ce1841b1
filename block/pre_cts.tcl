# the block has no clock and the library no clock buffer
proc repair_clock_inverters { } {
  puts "repair_clock_inverters skipped"
}

proc clock_tree_synthesis { args } {
  puts "clock_tree_synthesis skipped"
}

proc repair_timing_helper { args } {
  puts "repair_timing skipped"
}
