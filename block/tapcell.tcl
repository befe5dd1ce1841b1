# a row that touches a macro is cut whole, whatever its flip, because a row cell's NWell and taps reach past its
# edge into the macro's ring; a halo under one row height left such rows in place
set block [ord::get_db_block]
set site [[lindex [$block getRows] 0] getSite]
set row_height [expr { double([$site getHeight]) / [$block getDbUnitsPerMicron] }]
set halo_y [expr { ceil($::env(MCML_HALO) / $row_height - 1e-6) * $row_height }]

tapcell -distance 25 -tapcell_master GR_TAP -endcap_master GR_TAP \
  -halo_width_x $::env(MCML_HALO) -halo_width_y $halo_y
