* GR_INV_X1 with no pull-down, so Y never falls
.subckt GR_INV_X1 A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1 m=1
.ends GR_INV_X1
