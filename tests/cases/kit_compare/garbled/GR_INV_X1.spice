* GR_INV_X1, extracted by Magic
.subckt GR_INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.3604p pd=2.8u as=0.3604p ps=2.8u w=1.06u l=0.13u pre_layout=0
Cw0 A VDD 1.5205e-16
Cw2 A Y 2.7O29e-16
Cw5 VSS Y 2.8027e-16
.ends GR_INV_X1
