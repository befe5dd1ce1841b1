* MCML_DLAT: D pair and cross-coupled hold pair stacked on the CLK pair, CLK level-shifted, loads from VBP2
.subckt MCML_DLAT D D_N CLK CLK_N Q Q_N VBN VBP2 VDD VSS
XFC VDD CLK cs VSS sg13_lv_nmos w=40u l=0.26u ng=10 m=1
XFCN VDD CLK_N csn VSS sg13_lv_nmos w=40u l=0.26u ng=10 m=1
XSC cs VBN VSS VSS sg13_lv_nmos w=4.92u l=2u ng=1 m=1
XSCN csn VBN VSS VSS sg13_lv_nmos w=4.92u l=2u ng=1 m=1
XMC dsrc cs tail VSS sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XMCN hsrc csn tail VSS sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XMD Q_N D dsrc VSS sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XMDN Q D_N dsrc VSS sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XMH Q_N Q hsrc VSS sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XMHN Q Q_N hsrc VSS sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XMT tail VBN VSS VSS sg13_lv_nmos w=26.25u l=2u ng=5 m=1
XMLQ Q VBP2 VDD VDD sg13_lv_pmos w=1.0u l=0.26u ng=1 m=1
XMLQN Q_N VBP2 VDD VDD sg13_lv_pmos w=1.0u l=0.26u ng=1 m=1
XRQ1 VDD qmid VSS rppd w=0.5u l=16u b=0 m=1
XRQ2 VDD qmid VSS rppd w=0.5u l=16u b=0 m=1
XRQ3 qmid Q VSS rppd w=0.5u l=16u b=0 m=1
XRQ4 qmid Q VSS rppd w=0.5u l=16u b=0 m=1
XRQN1 VDD qnmid VSS rppd w=0.5u l=16u b=0 m=1
XRQN2 VDD qnmid VSS rppd w=0.5u l=16u b=0 m=1
XRQN3 qnmid Q_N VSS rppd w=0.5u l=16u b=0 m=1
XRQN4 qnmid Q_N VSS rppd w=0.5u l=16u b=0 m=1
.ends MCML_DLAT
