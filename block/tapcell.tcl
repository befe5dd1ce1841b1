tapcell -distance 25 -tapcell_master GR_TAP -endcap_master GR_TAP \
  -halo_width_x $::env(MCML_HALO) -halo_width_y $::env(MCML_HALO)
