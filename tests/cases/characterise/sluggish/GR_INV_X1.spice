* GR_INV_X1 with a long, narrow pull-down, so Y falls far too slowly for the windows
.subckt GR_INV_X1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1 m=1
.ends GR_INV_X1
