tapcell -distance 25 -tapcell_master GR_TAP -endcap_master GR_TAP
