* MCML_AND2: A pair stacked on the B pair, B level-shifted by low-density followers, loads from VBP2
.subckt MCML_AND2 A A_N B B_N Y Y_N VBN VBP2 VDD VSS
XFB VDD B bs VSS sg13_lv_nmos w=40u l=0.26u ng=10 m=1
XFBN VDD B_N bsn VSS sg13_lv_nmos w=40u l=0.26u ng=10 m=1
XSB bs VBN VSS VSS sg13_lv_nmos w=4.92u l=2u ng=1 m=1
XSBN bsn VBN VSS VSS sg13_lv_nmos w=4.92u l=2u ng=1 m=1
XMB up bs tail VSS sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XMBN Y bsn tail VSS sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XMA Y_N A up VSS sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XMAN Y A_N up VSS sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XMT tail VBN VSS VSS sg13_lv_nmos w=26.25u l=2u ng=5 m=1
XMLY Y VBP2 VDD VDD sg13_lv_pmos w=1.0u l=0.26u ng=1 m=1
XMLYN Y_N VBP2 VDD VDD sg13_lv_pmos w=1.0u l=0.26u ng=1 m=1
XRY1 VDD ymid VSS rppd w=0.5u l=16u b=0 m=1
XRY2 VDD ymid VSS rppd w=0.5u l=16u b=0 m=1
XRY3 ymid Y VSS rppd w=0.5u l=16u b=0 m=1
XRY4 ymid Y VSS rppd w=0.5u l=16u b=0 m=1
XRYN1 VDD ynmid VSS rppd w=0.5u l=16u b=0 m=1
XRYN2 VDD ynmid VSS rppd w=0.5u l=16u b=0 m=1
XRYN3 ynmid Y_N VSS rppd w=0.5u l=16u b=0 m=1
XRYN4 ynmid Y_N VSS rppd w=0.5u l=16u b=0 m=1
.ends MCML_AND2
