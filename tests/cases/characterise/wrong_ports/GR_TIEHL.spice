* GR_TIEHL: tie-high and tie-low, each output driven by a device whose gate sits on a diode-held node
.subckt GR_TIEHL H L VDD VSS
XMND nlo nlo VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPH H nlo VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMPD nhi nhi VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMNL L nhi VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends GR_TIEHL
