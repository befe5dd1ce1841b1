* an inverter with round numbers, read before any run
.subckt GR_INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.25p pd=2u as=0.25p ps=2u w=0.75u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.35p pd=3u as=0.35p ps=3u w=1u l=0.13u pre_layout=0
Cw0 A Y 0.25f
Cw1 Y VSS 0.25f
.ends GR_INV_X1
