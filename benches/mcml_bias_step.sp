MCML_BIAS step: VBP and VBP2 overshoot after a 5% supply step up and down, with one cell and with the block's cells on each, and VBN overshoot after a 5% IREF step, at each rppd sheet extreme

.param block_cells = 4
.param and2_cells = 1
.param dlat_cells = 1
.param vbn_wire = 50f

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
xbias_one iref_one isw_one vbn_one vbp_one vbp2_one vsupply 0 MCML_BIAS
* the block's IREF steps by 5% with 10 ns edges at 5 us (up) and 7 us (down)
iref_block vsupply iref_block pwl(0 10u 5u 10u 5.01u 10.5u 7u 10.5u 7.01u 10u)
xswres_block1 swref swsense_block_1 0 rppd w=0.5u l=19.48u b=0 m=1
xswres_block2 swsense_block_1 swsense_block_2 0 rppd w=0.5u l=19.48u b=0 m=1
xswres_block3 swsense_block_2 swsense_block 0 rppd w=0.5u l=19.48u b=0 m=1
vswsense_block swsense_block 0 0
fisw_block isw_block 0 vswsense_block 1
xbias_block iref_block isw_block vbn_block vbp_block vbp2_block vsupply 0 MCML_BIAS
cvbnwire vbn_block 0 {vbn_wire}
vwire wire 0 {vbn_wire * 1e15}

* loads, every input high: one cell on each of VBP and VBP2, or the block's cells
elow low vsupply vlow_drop 0 -1
vlow_drop vlow_drop 0 0.3
vcount count 0 {block_cells}
vcount_and2 count_and2 0 {and2_cells}
vcount_dlat count_dlat 0 {dlat_cells}
xone vsupply low y_one y_n_one vbn_one vbp_one vsupply 0 MCML_INV
xone_and2 vsupply low vsupply low y2_one y2_n_one vbn_one vbp2_one vsupply 0 MCML_AND2
xblock vsupply low y_block y_n_block vbn_block vbp_block vsupply 0 MCML_INV m={block_cells}
xblock_and2 vsupply low vsupply low y2_block y2_n_block vbn_block vbp2_block vsupply 0 MCML_AND2 m={and2_cells}
xblock_dlat vsupply low vsupply low q_block q_n_block vbn_block vbp2_block vsupply 0 MCML_DLAT m={dlat_cells}

.control
let block_cells = 0
let and2_cells = 0
let dlat_cells = 0
let step = 0
let up = 0
let down = 0
let ends = 0
let overshoot_vbp_one = -1
let overshoot_vbp_block = -1
let overshoot_vbp2_one = -1
let overshoot_vbp2_block = -1
let worst_vbp_one = -1
let worst_vbp_block = -1
let worst_vbp2_one = -1
let worst_vbp2_block = -1
let overshoot_260 = -1
let overshoot_234 = -1
let overshoot_286 = -1
let vbn_260 = -1
let vbn_234 = -1
let vbn_286 = -1
let overshoot_pct = -1
let vbn_overshoot_pct = -1
let vbn_wire_ff = 0
op
let block_cells = v(count)
let and2_cells = v(count_and2)
let dlat_cells = v(count_dlat)
let vbn_wire_ff = v(wire)

* sheet resistances of res_typ, res_bcs and res_wcs in cornerRES.lib
foreach rsh 260 234 286
  alterparam rsh_rppd = $rsh
  reset
  foreach node vbp_one vbp_block vbp2_one vbp2_block
    let overshoot_$node = -1
  end

  * a failed run leaves an earlier plot current, so each sheet's plot is dropped once measured and the run
  * must reach its end
  let ends = 0
  tran 0.5n 9u 0 2n
  let ends = time[length(time) - 1]
  if ends lt 9u * (1 - 1e-9)
    echo "Error: mcml_bias_step: the run stopped at $&ends s at sheet $rsh"
  end
  foreach node vbp_one vbp_block vbp2_one vbp2_block
    meas tran before_$node find v($node) at=0.99u
    meas tran high_$node find v($node) at=2.99u
    meas tran high_early_$node find v($node) at=2.5u
    meas tran low_$node find v($node) at=4.99u
    meas tran low_early_$node find v($node) at=4.5u
    meas tran max_up_$node max v($node) from=1u to=2.99u
    meas tran min_up_$node min v($node) from=1u to=2.99u
    meas tran max_down_$node max v($node) from=3u to=4.99u
    meas tran min_down_$node min v($node) from=3u to=4.99u

    * each window must end settled, to 1% of the step
    let up = -1
    let down = -1
    let step = high_$node - before_$node
    if abs(high_$node - high_early_$node) gt 0.01 * abs(step)
      echo "Error: mcml_bias_step: $node has not settled before the step down at sheet $rsh"
    end
    if abs(low_$node - low_early_$node) gt 0.01 * abs(step)
      echo "Error: mcml_bias_step: $node has not settled at the end of the run at sheet $rsh"
    end

    * overshoot past the final value, in the direction of each step
    if step gt 0
      let up = (max_up_$node - high_$node) / step * 100
    else
      let up = (high_$node - min_up_$node) / -step * 100
    end
    let step = high_$node - low_$node
    if step gt 0
      let down = (low_$node - min_down_$node) / step * 100
    else
      let down = (max_down_$node - low_$node) / -step * 100
    end
    if up gt down
      let overshoot_$node = up
    else
      let overshoot_$node = down
    end
  end
  foreach node vbp_one vbp_block vbp2_one vbp2_block
    if overshoot_$node lt 0
      echo "Error: mcml_bias_step: the overshoot of $node was not taken at sheet $rsh"
    end
  end

  * worst of both loops and both loads on this sheet, and of each line and load over the sheets
  let overshoot_$rsh = overshoot_vbp_one
  foreach node vbp_one vbp_block vbp2_one vbp2_block
    if overshoot_$node gt overshoot_$rsh
      let overshoot_$rsh = overshoot_$node
    end
    if overshoot_$node gt worst_$node
      let worst_$node = overshoot_$node
    end
  end

  * VBN of the block after the IREF steps, settled to 1% of its step before each edge
  meas tran vbn_before find v(vbn_block) at=4.99u
  meas tran vbn_high find v(vbn_block) at=6.99u
  meas tran vbn_high_early find v(vbn_block) at=6.5u
  meas tran vbn_low find v(vbn_block) at=8.99u
  meas tran vbn_low_early find v(vbn_block) at=8.5u
  meas tran vbn_max_up max v(vbn_block) from=5u to=6.99u
  meas tran vbn_min_down min v(vbn_block) from=7u to=8.99u
  let up = -1
  let down = -1
  let step = vbn_high - vbn_before
  let down = vbn_high - vbn_low
  if step le 0 or down le 0
    echo "Error: mcml_bias_step: VBN did not follow the IREF steps at sheet $rsh"
  else
    if abs(vbn_high - vbn_high_early) gt 0.01 * step
      echo "Error: mcml_bias_step: VBN has not settled before the IREF step down at sheet $rsh"
    end
    if abs(vbn_low - vbn_low_early) gt 0.01 * down
      echo "Error: mcml_bias_step: VBN has not settled at the end of the run at sheet $rsh"
    end
    let up = (vbn_max_up - vbn_high) / step * 100
    let down = (vbn_low - vbn_min_down) / down * 100
    let vbn_$rsh = up
    if down gt up
      let vbn_$rsh = down
    end
  end
  if vbn_$rsh lt 0
    echo "Error: mcml_bias_step: the VBN overshoot was not taken at sheet $rsh"
  end
  destroy all
end

* worst of the three sheets
let overshoot_pct = overshoot_260
let vbn_overshoot_pct = vbn_260
foreach rsh 234 286
  if overshoot_$rsh gt overshoot_pct
    let overshoot_pct = overshoot_$rsh
  end
  if vbn_$rsh gt vbn_overshoot_pct
    let vbn_overshoot_pct = vbn_$rsh
  end
end

let overshoot_typ_pct = overshoot_260
let overshoot_bcs_pct = overshoot_234
let overshoot_wcs_pct = overshoot_286
let vbn_overshoot_typ_pct = vbn_260
let vbn_overshoot_bcs_pct = vbn_234
let vbn_overshoot_wcs_pct = vbn_286
let overshoot_one_pct = worst_vbp_one
let overshoot_block_pct = worst_vbp_block
let vbp2_overshoot_one_pct = worst_vbp2_one
let vbp2_overshoot_block_pct = worst_vbp2_block
print overshoot_pct overshoot_one_pct overshoot_block_pct vbp2_overshoot_one_pct vbp2_overshoot_block_pct
print overshoot_typ_pct overshoot_bcs_pct overshoot_wcs_pct
print block_cells and2_cells dlat_cells
print vbn_overshoot_pct vbn_overshoot_typ_pct vbn_overshoot_bcs_pct vbn_overshoot_wcs_pct vbn_wire_ff
.endc
