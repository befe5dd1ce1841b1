MCML_BIAS start-up: VBN, VBP and VBP2 settle after a 10 us supply ramp with the block's cells on them

.param block_cells = 4
.param and2_cells = 1
.param dlat_cells = 1

* supply ramps from 0 at t = 0; its dc value serves the operating point
vsupply vsupply 0 dc {vdd} pwl(0 0 10u {vdd})

* IREF and ISW lose their current as their headroom closes, as real sources do, instead of forcing nodes past the supply
bref vsupply iref i = 10u * (1 - exp(-max(v(vsupply) - v(iref), 0) / 0.02))
vswref swref 0 0.3
xswres1 swref swsense_1 0 rppd w=0.5u l=19.48u b=0 m=1
xswres2 swsense_1 swsense_2 0 rppd w=0.5u l=19.48u b=0 m=1
xswres3 swsense_2 swsense 0 rppd w=0.5u l=19.48u b=0 m=1
vswsense swsense 0 0
bsw isw 0 i = i(vswsense) * (1 - exp(-max(v(isw), 0) / 0.02))
xbias iref isw vbn vbp vbp2 vsupply 0 MCML_BIAS

* the block's cells, every input high
elow low vsupply vlow_drop 0 -1
vlow_drop vlow_drop 0 0.3
vcount count 0 {block_cells}
vcount_and2 count_and2 0 {and2_cells}
vcount_dlat count_dlat 0 {dlat_cells}
xblock vsupply low y y_n vbn vbp vsupply 0 MCML_INV m={block_cells}
xblock_and2 vsupply low vsupply low y2 y2_n vbn vbp2 vsupply 0 MCML_AND2 m={and2_cells}
xblock_dlat vsupply low vsupply low q q_n vbn vbp2 vsupply 0 MCML_DLAT m={dlat_cells}

.control
let vbn_dc = 0
let vbp_dc = 0
let vbp2_dc = 0
let block_cells = 0
let and2_cells = 0
let dlat_cells = 0
let settle_us = -1
let settle_s = -1
let error_end = -1
op
let vbn_dc = v(vbn)
let vbp_dc = v(vbp)
let vbp2_dc = v(vbp2)
let block_cells = v(count)
let and2_cells = v(count_and2)
let dlat_cells = v(count_dlat)

tran 5n 40u 0 20n
let error_vbn = abs(v(vbn) / vbn_dc - 1)
let error_vbp = abs(v(vbp) / vbp_dc - 1)
let error_vbp2 = abs(v(vbp2) / vbp2_dc - 1)
let error = (error_vbn gt error_vbp) * error_vbn + (error_vbn le error_vbp) * error_vbp
let error = (error gt error_vbp2) * error + (error le error_vbp2) * error_vbp2
meas tran settle_s when error=0.02 fall=last
meas tran error_end find error at=40u
if settle_s lt 0 or error_end lt 0
  echo "Error: mcml_bias_startup: the settling time or the end error was not taken"
end
if error_end ge 0.02
  echo "Error: mcml_bias_startup: VBN, VBP or VBP2 is not within 2% of its dc value at the end of the run"
end
let settle_us = settle_s * 1e6
print settle_us vbn_dc vbp_dc vbp2_dc block_cells and2_cells dlat_cells
.endc
