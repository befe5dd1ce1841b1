* the kit inverter with round numbers, in the kit's port order
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.25p pd=2u as=0.25p ps=2u w=0.75u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.35p pd=3u as=0.35p ps=3u w=1u l=0.13u pre_layout=0
Cw0 A Y 0.25f
Cw1 Y VSS 0.25f
.ends sg13g2_inv_1
