* an inverter with round numbers for the hand calculation
.subckt SMALL A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.6p pd=3.2u as=0.6p ps=3.2u w=2u l=0.13u pre_layout=0
Cw0 A Y 0.5f
Cw1 Y VSS 1f
Cw2 Y VDD 0.25f
Cw3 A VSS 9f
.ends SMALL
