MCML_BIAS step: VBP overshoot after a 5% supply step up and down, with one cell and with the block's cells on VBP

.param block_cells = 4

* 5% steps with 10 ns edges at 1 us (up) and 3 us (down)
vsupply vsupply 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.01u {1.05 * vdd} 3u {1.05 * vdd} 3.01u {vdd})

* each bias has its own IREF and ISW; ISW is 0.30 V over an rppd of the swing resistor's size
vswref swref 0 0.3
iref_one vsupply iref_one 10u
xswres_one1 swref swsense_one_1 0 rppd w=0.5u l=19.48u b=0 m=1
xswres_one2 swsense_one_1 swsense_one_2 0 rppd w=0.5u l=19.48u b=0 m=1
xswres_one3 swsense_one_2 swsense_one 0 rppd w=0.5u l=19.48u b=0 m=1
vswsense_one swsense_one 0 0
fisw_one isw_one 0 vswsense_one 1
xbias_one iref_one isw_one vbn_one vbp_one vsupply 0 MCML_BIAS
iref_block vsupply iref_block 10u
xswres_block1 swref swsense_block_1 0 rppd w=0.5u l=19.48u b=0 m=1
xswres_block2 swsense_block_1 swsense_block_2 0 rppd w=0.5u l=19.48u b=0 m=1
xswres_block3 swsense_block_2 swsense_block 0 rppd w=0.5u l=19.48u b=0 m=1
vswsense_block swsense_block 0 0
fisw_block isw_block 0 vswsense_block 1
xbias_block iref_block isw_block vbn_block vbp_block vsupply 0 MCML_BIAS

* loads, one input high
elow low vsupply vlow_drop 0 -1
vlow_drop vlow_drop 0 0.3
vcount count 0 {block_cells}
xone vsupply low y_one y_n_one vbn_one vbp_one vsupply 0 MCML_INV
xblock vsupply low y_block y_n_block vbn_block vbp_block vsupply 0 MCML_INV m={block_cells}

.control
let block_cells = 0
let step = 0
let up = 0
let down = 0
let overshoot_one = -1
let overshoot_block = -1
let overshoot_pct = -1
op
let block_cells = v(count)

tran 0.5n 5u 0 2n
foreach load one block
  meas tran before_$load find v(vbp_$load) at=0.99u
  meas tran high_$load find v(vbp_$load) at=2.99u
  meas tran high_early_$load find v(vbp_$load) at=2.5u
  meas tran low_$load find v(vbp_$load) at=4.99u
  meas tran low_early_$load find v(vbp_$load) at=4.5u
  meas tran max_up_$load max v(vbp_$load) from=1u to=2.99u
  meas tran min_up_$load min v(vbp_$load) from=1u to=2.99u
  meas tran max_down_$load max v(vbp_$load) from=3u to=4.99u
  meas tran min_down_$load min v(vbp_$load) from=3u to=4.99u

  * each window must end settled, to 1% of the step
  let step = high_$load - before_$load
  if abs(high_$load - high_early_$load) gt 0.01 * abs(step)
    echo "Error: VBP of $load has not settled before the step down"
  end
  if abs(low_$load - low_early_$load) gt 0.01 * abs(step)
    echo "Error: VBP of $load has not settled at the end of the run"
  end

  * overshoot past the final value, in the direction of each step
  if step gt 0
    let up = (max_up_$load - high_$load) / step * 100
  else
    let up = (high_$load - min_up_$load) / -step * 100
  end
  let step = high_$load - low_$load
  if step gt 0
    let down = (low_$load - min_down_$load) / step * 100
  else
    let down = (max_down_$load - low_$load) / -step * 100
  end
  if up gt down
    let overshoot_$load = up
  else
    let overshoot_$load = down
  end
end
if overshoot_one lt 0 or overshoot_block lt 0
  echo "Error: an overshoot was not taken"
end
let overshoot_pct = overshoot_one
if overshoot_block gt overshoot_pct
  let overshoot_pct = overshoot_block
end
let overshoot_one_pct = overshoot_one
let overshoot_block_pct = overshoot_block
print overshoot_pct overshoot_one_pct overshoot_block_pct block_cells
.endc
