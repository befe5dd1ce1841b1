# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# MCML bands, keyed by the top edge that the macros of one band share
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set bands {}
foreach inst [$block getInsts] {
  if { [string match MCML_* [[$inst getMaster] getName]] } {
    set box [$inst getBBox]
    set bottom [$box yMin]
    if { [dict exists $bands [$box yMax]] } {
      set bottom [expr { max($bottom, [dict get $bands [$box yMax]]) }]
    }
    dict set bands [$box yMax] $bottom
  }
}

# ring and straps
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

# one TopMetal2 pair across each band, centred on the part that every macro of
# the band covers. The pitch is the core height, so each call makes one pair.
set pair_width 2.2
set pair_spacing 2.0
set core_height [expr { double([$core dy]) / $micron }]
dict for {band_top band_bottom} $bands {
  set middle [expr { ($band_top + $band_bottom) / 2.0 / $micron }]
  set offset [expr { $middle - $pair_width - $pair_spacing / 2.0 - double([$core yMin]) / $micron }]
  add_pdn_stripe -grid {grid} -layer {TopMetal2} -width $pair_width -spacing $pair_spacing \
    -pitch $core_height -offset $offset -extend_to_core_ring
}

# MCML macros
# the Metal3 supply stripes of the macros reach the TopMetal2 pair through Metal4
# stripes. A stack from Metal3 straight to TopMetal1 got no via (PDN-0110) where
# a TopMetal2 stripe lay over the same spot.
define_pdn_grid -name {mcml} -voltage_domains {CORE} -macro -cells {MCML_INV MCML_AND2 MCML_DLAT MCML_BIAS} \
  -grid_over_boundary -halo [lrepeat 4 $::env(MCML_HALO)]
add_pdn_stripe -grid {mcml} -layer {Metal4} -width {2.200} -spacing {2.000} -pitch {9.6} -offset {1.2}
add_pdn_connect -grid {mcml} -layers {Metal3 Metal4}
add_pdn_connect -grid {mcml} -layers {Metal4 TopMetal2}
