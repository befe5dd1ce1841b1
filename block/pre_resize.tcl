# the library has no buffer, so repair_design has nothing to insert
proc repair_design_helper { } {
  puts "repair_design skipped"
}
