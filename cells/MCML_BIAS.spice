* MCML_BIAS: tail reference on VBN, replica loops on VBP and, for two-level cells, VBP2
.subckt MCML_BIAS IREF ISW VBN VBP VBP2 VDD VSS
* tail reference
XMREF ref VBN VSS VSS sg13_lv_nmos w=4.92u l=2u ng=1 m=1
XMCAS IREF VDD ref VSS sg13_lv_nmos w=3.2u l=0.26u ng=2 m=1
XMFOL VDD IREF VBN VSS sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XMSINK VBN VBN VSS VSS sg13_lv_nmos w=4.92u l=2u ng=1 m=1
XCREF VSS IREF VSS VSS sg13_lv_nmos w=32u l=4u ng=8 m=1

* swing reference
XRSW1 VDD sw1 VSS rppd w=0.5u l=19.48u b=0 m=1
XRSW2 sw1 sw2 VSS rppd w=0.5u l=19.48u b=0 m=1
XRSW3 sw2 ISW VSS rppd w=0.5u l=19.48u b=0 m=1

* replica half cell
XRLOAD rep VBP VDD VDD sg13_lv_pmos w=1.0u l=0.26u ng=1 m=1
XRRES1 VDD rmid VSS rppd w=0.5u l=16u b=0 m=1
XRRES2 VDD rmid VSS rppd w=0.5u l=16u b=0 m=1
XRRES3 rmid rep VSS rppd w=0.5u l=16u b=0 m=1
XRRES4 rmid rep VSS rppd w=0.5u l=16u b=0 m=1
XRON rep VDD rtail VSS sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XRTAIL rtail VBN VSS VSS sg13_lv_nmos w=24.6u l=2u ng=5 m=1

* amplifier
XATAIL atail VBN VSS VSS sg13_lv_nmos w=4.92u l=2u ng=1 m=1
XAREF p1 ISW atail VSS sg13_lv_nmos w=8u l=2u ng=4 m=1
XAREP p2 rep atail VSS sg13_lv_nmos w=8u l=2u ng=4 m=1
XP1 p1 p1 VDD VDD sg13_lv_pmos w=8u l=1u ng=4 m=1
XP2 p2 p2 VDD VDD sg13_lv_pmos w=8u l=1u ng=4 m=1
XP3 n3 p1 VDD VDD sg13_lv_pmos w=8u l=1u ng=4 m=1
XP4 VBP p2 VDD VDD sg13_lv_pmos w=8u l=1u ng=4 m=1
XN3 n3 n3 VSS VSS sg13_lv_nmos w=4u l=3u ng=2 m=1
XN4 VBP n3 VSS VSS sg13_lv_nmos w=3.8u l=3u ng=2 m=1
XCVBP VDD VBP VDD VDD sg13_lv_pmos w=10u l=4u ng=5 m=1
XCVBPN VSS VBP VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1

* stacked replica: load, upper ON device, lower ON device on a shifted gate, tail
XSLOAD rep2 VBP2 VDD VDD sg13_lv_pmos w=1.0u l=0.26u ng=1 m=1
XSRES1 VDD smid VSS rppd w=0.5u l=16u b=0 m=1
XSRES2 VDD smid VSS rppd w=0.5u l=16u b=0 m=1
XSRES3 smid rep2 VSS rppd w=0.5u l=16u b=0 m=1
XSRES4 smid rep2 VSS rppd w=0.5u l=16u b=0 m=1
XSUP rep2 VDD sup VSS sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XSLOW sup sfol stail VSS sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XSTAIL stail VBN VSS VSS sg13_lv_nmos w=26.25u l=2u ng=5 m=1
XSFOL VDD VDD sfol VSS sg13_lv_nmos w=40u l=0.26u ng=10 m=1
XSSINK sfol VBN VSS VSS sg13_lv_nmos w=4.92u l=2u ng=1 m=1

* amplifier of the stacked replica
XBTAIL btail VBN VSS VSS sg13_lv_nmos w=4.92u l=2u ng=1 m=1
XBREF p5 ISW btail VSS sg13_lv_nmos w=8u l=2u ng=4 m=1
XBREP p6 rep2 btail VSS sg13_lv_nmos w=8u l=2u ng=4 m=1
XP5 p5 p5 VDD VDD sg13_lv_pmos w=8u l=1u ng=4 m=1
XP6 p6 p6 VDD VDD sg13_lv_pmos w=8u l=1u ng=4 m=1
XP7 n7 p5 VDD VDD sg13_lv_pmos w=8u l=1u ng=4 m=1
XP8 VBP2 p6 VDD VDD sg13_lv_pmos w=8u l=1u ng=4 m=1
XN7 n7 n7 VSS VSS sg13_lv_nmos w=4u l=3u ng=2 m=1
XN8 VBP2 n7 VSS VSS sg13_lv_nmos w=3.8u l=3u ng=2 m=1
XCVBP2 VDD VBP2 VDD VDD sg13_lv_pmos w=10u l=4u ng=5 m=1
XCVBP2N VSS VBP2 VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
.ends MCML_BIAS
