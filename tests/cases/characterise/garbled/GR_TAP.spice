* GR_TAP: ring only, ties NWell to VDD and the substrate to VSS
.subckt GR_TAP VDD VSS
.ends GR_TAP
