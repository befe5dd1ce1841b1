# the bias cell first, then the other macros by name, in bands filled from the
# left and stacked from the top of the core down
set block [ord::get_db_block]
set core [$block getCoreArea]
set site [[lindex [$block getRows] 0] getSite]
set site_width [$site getWidth]
set row_height [$site getHeight]
set micron [$block getDbUnitsPerMicron]

proc round_up { value step } {
  expr { (($value + $step - 1) / $step) * $step }
}
set gap_x [round_up [expr { round($::env(MCML_HALO) * $micron) }] $site_width]
set gap_y [expr { [round_up [expr { round($::env(MCML_HALO) * $micron) }] $row_height] + $row_height }]

set bias {}
set logic {}
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { $master eq "MCML_BIAS" } {
    lappend bias $inst
  } elseif { [string match MCML_* $master] } {
    dict set logic [$inst getName] $inst
  }
}
if { [llength $bias] != 1 || [dict size $logic] == 0 } {
  error "expected one MCML_BIAS and some MCML logic cells, found [llength $bias] and [dict size $logic]"
}
set ordered $bias
foreach name [lsort -dictionary [dict keys $logic]] {
  lappend ordered [dict get $logic $name]
}

set x [$core xMin]
set top [$core yMax]
set band_height 0
foreach inst $ordered {
  set master [$inst getMaster]
  set width [$master getWidth]
  set height [$master getHeight]
  if { $width % $site_width || $height % $row_height } {
    error "[$master getName] is not a whole number of sites by rows"
  }
  if { $x > [$core xMin] && $x + $width > [$core xMax] } {
    set x [$core xMin]
    set top [expr { $top - $band_height - $gap_y }]
    set band_height 0
  }
  if { $x + $width > [$core xMax] || $top - $height < [$core yMin] } {
    error "[$inst getName] does not fit in the core"
  }
  $inst setOrient R0
  $inst setLocation $x [expr { $top - $height }]
  $inst setPlacementStatus LOCKED
  puts "placed [$inst getName] ([$master getName]) at\
    [expr { double($x) / $micron }] [expr { double($top - $height) / $micron }]"
  set x [expr { $x + $width + $gap_x }]
  set band_height [expr { max($band_height, $height) }]
}
