* MCML_INV: NMOS pair on a mirrored tail, loads of rppd in parallel with a PMOS from VBP
.subckt MCML_INV A A_N Y Y_N VBN VBP VDD VSS
XMA Y A tail VSS sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XMAN Y_N A_N tail VSS sg13_lv_nmos w=16u l=0.26u ng=8 m=1
XMT tail VBN VSS VSS sg13_lv_nmos w=24.6u l=2u ng=5 m=1
XMLY Y VBP VDD VDD sg13_lv_pmos w=1.0u l=0.26u ng=1 m=1
XMLYN Y_N VBP VDD VDD sg13_lv_pmos w=1.0u l=0.26u ng=1 m=1
XRY1 VDD ymid VSS rppd w=0.5u l=16u b=0 m=1
XRY2 VDD ymid VSS rppd w=0.5u l=16u b=0 m=1
XRY3 ymid Y VSS rppd w=0.5u l=16u b=0 m=1
XRY4 ymid Y VSS rppd w=0.5u l=16u b=0 m=1
XRYN1 VDD ynmid VSS rppd w=0.5u l=16u b=0 m=1
XRYN2 VDD ynmid VSS rppd w=0.5u l=16u b=0 m=1
XRYN3 ynmid Y_N VSS rppd w=0.5u l=16u b=0 m=1
XRYN4 ynmid Y_N VSS rppd w=0.5u l=16u b=0 m=1
.ends MCML_INV
