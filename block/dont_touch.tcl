# nets on MCML pins
set mcml_nets {}
foreach inst [[ord::get_db_block] getInsts] {
  if { ![string match MCML_* [[$inst getMaster] getName]] } {
    continue
  }
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net != "NULL" && [$net getSigType] ni {POWER GROUND} } {
      lappend mcml_nets [$net getName]
    }
  }
}
set mcml_nets [lsort -unique $mcml_nets]

if { [llength $mcml_nets] == 0 } {
  error "no net on an MCML pin"
}
set_dont_touch [get_nets $mcml_nets]
puts "dont_touch on [llength $mcml_nets] MCML nets: $mcml_nets"
