Design review
=============

Each row is a failing case found in the architecture or the design by a review that had no part in it, worked from the requirements, the locked limits and the design under review. Every fix changed the architecture and eased no requirement. The last column names the test or run that covers the row. A row whose cell or part is not built yet says so, and its case stands in ``signoff/pending`` until that work lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A resistor-divider swing reference makes the swing a share of VDD. 0.30 V at 1.20 V becomes 0.27 V at 1.08 V, and the gain falls from 1.47 to 1.32, so mcml_inv_gain fails at slow_1p08V_125C.
     - The swing reference is ISW (10 uA, never swept) through an rppd resistor, a fixed drop below VDD. The pair is sized for Av of at least 1.56 at slow_1p08V_125C.
     - The mcml_inv_dc bench (rows mcml_inv_gain and mcml_inv_swing) and the mcml_bias_dc bench (row mcml_bias_swing) on the extracted netlists at both corners, each at the three rppd sheets. The swing is ISW times an rppd, a fixed drop below VDD, as the fix asks.
   * - R2
     - high
     - In two-level cells the tail node drops with the level shift. At slow_1p08V_125C the window is 0.20 to 0.35 V in the static states and about 0.34 V at the balanced clock crossing, and an NMOS follower at normal current density (0.45 to 0.5 V) puts the tail in triode.
     - Stacked replica for two-level cells (VBP2), and a low-density NMOS follower (W = 20 um, 5 uA per side) whose shift of 0.26 to 0.37 V lies inside the window at every corner.
     - The rows mcml_and2_headroom and mcml_dlat_headroom (mcml_and2_dc.headroom_v and mcml_dlat_dc.headroom_v) on the extracted netlists at both corners, taken over the whole plane of both inputs at 0.30 V and 0.33 V of input swing (row W5). MCML_BIAS carries the stacked replica, and both two-level cells take their load bias from VBP2. The follower is 40 um wide, not 20 um, because at 20 um the tail kept only 0.051 V at the balanced lower crossing at slow_1p08V_125C in a schematic run of 2026-12-21, and its sink is one 10 uA unit (row W5).
   * - R3
     - medium
     - A PMOS-input bias amplifier sees its input common mode 0.30 V below VDD, which leaves no room for Vsg and the tail's Vsd, so the loop has no gain.
     - NMOS-input first stage with a common-source NMOS output stage (output floor about 0.1 V). The step response is checked with one cell's and the whole block's load on VBP.
     - The mcml_bias_startup and mcml_bias_step benches on the extracted netlists at both corners, the step with one MCML_INV and with the block's four MCML_INV on VBP.
   * - R4
     - medium
     - The energy sweep drove the tail to 1 mA on a cell whose load carries at most about 150 uA at 0.30 V swing, so the high points are not MCML operation.
     - Each sweep point reports swing, Av and VBP. A point out of range gets no PDP. A width-scaled family covers 5 uA to 1 mA.
     - Not covered yet. The energy study and its test (a point with swing outside 0.27 to 0.33 V is listed out of range) will cover it.
   * - R5
     - high
     - On 2 cores the table runs, the latch constraint bisections and the upset study alone take about 78 minutes, past the 60-minute CI limit.
     - The study runs under ``make study``, outside CI. Every bisection runs inside one ngspice process. Stage times on 2 cores are kept in the README.
     - The README's stage-time table, measured on 2 cores. The study and the latch bisections are not built yet.
   * - R6
     - medium
     - The flow buffers every port by default. A GR_BUF_X4 on an MCML output reads both levels as 1, and a buffer on IREF forces the mirror node to a rail, while the routed check still passes.
     - DONT_BUFFER_PORTS = 1 and dont_touch on every net of an MCML pin.
     - DONT_BUFFER_PORTS = 1 in the block's flow configuration and dont_touch on every MCML net (``block/dont_touch.tcl``). ``tests/test_block.py`` fails if a net on an MCML pin carries anything but MCML pins and block ports or is not dont_touch in the final database, and fails on planted edits of that database (a GR_INV_X1 on an MCML net, a buffer spliced into VBP, the flag cleared).
   * - R7
     - medium
     - The flow's synthesis deletes cells that drive nothing (GR_SPARE, GR_ANT), and its floorplan step removes any instance whose output drives nothing, so the block would not use every row cell.
     - The structural netlist goes to the flow without Yosys (SYNTH_NETLIST_FILES). Instances that drive nothing are dont_touch or drive a port.
     - signoff's routed check, and tests/test_block.py, which fails if a library row cell is missing from the final database.
   * - R8
     - medium
     - One-site cells with two 0.15 um half bars leave a 0.18 um Activ gap under Act.b, so GR_TAP and GR_FILL1 fail the kit's DRC alone and abutted.
     - One-site cells draw solid tap Activ and implant.
     - signoff's drc and abutment checks on GR_TAP, and the guard deck (``doc/guard.rst``) on GR_TAP alone, in the abutted rows and in the routed block, whose ring.closed and ring.width pass its solid tap (``make guard``, and ``test_solid_tap_is_accepted`` in ``tests/test_guard.py``). GR_FILL1 is not built yet.
   * - R9
     - medium
     - With the kit's 1.12 um PMOS finger the inner ntap strip falls 0.06 um inside NW.e, and a lone cell's half-bar pSD is 0.21 um wide against pSD.a (0.31 um).
     - Fingers of 1.06 um per region with 0.30 um inner strips. pSD covers each side bar with its enclosure, 0.18 um past the cell edge. GR_INV_X1 is four sites wide.
     - signoff's drc and abutment checks on every row cell, alone and abutted in every flip.
   * - R10
     - medium
     - The kit's power grid for the flow links only Metal1 to TopMetal1, so the MCML blocks' supply pins would float in the routed block.
     - A macro grid for the MCML blocks in the block's power-grid script.
     - The macro grid in ``block/pdn.tcl``, and ``block/pdn_check.tcl``, which stops the flow when ``check_power_grid`` finds a floating supply pin (it failed every MCML VDD pin with the macro grid left out). signoff's routed check (LVS of the routed block) passes with the macros in place.

Second review
-------------

The cases below were found by reading the architecture and the specification, before their parts were built. A row whose rule is not met stands in ``signoff/pending`` under ``review``, and the rule in its fix column binds the part it names.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - At typ_1p20V_25C the PMOS load runs with about 0.3 V of overdrive, close to the swing, so it sits at the edge of saturation. A tail current offset of 2% (a few mV on VBN, or ordinary mismatch) then moves the swing out of 0.27 to 0.33 V, while every bench passes with identical devices and ideal supplies.
     - The load must stay clearly in triode at 0.30 V swing. A bench must hold the swing limits with the cell's tail current offset by a stated mismatch (5%).
     - The project's spec row mcml_inv_swing_offset (mcml_inv_dc.swing_offset_v, the tail 5% high and 5% low) at both corners. Each load is now an rppd in parallel with a PMOS, and the rppd carries about 70% of the current. The PMOS itself is not deep in triode (saturation voltage 0.28 V at typ_1p20V_25C and 0.33 V at slow_1p08V_125C against a 0.30 V drop, ``doc/mcml.rst``), so that part of the rule stays in ``signoff/pending``.
   * - S2
     - high
     - A strike on the VBN diode of MCML_BIAS turns off every tail current for several ns, and every latch on that bias loses its state. The upset criterion (an output that crosses mid-rail or a differential output that changes sign) cannot record it, because MCML_BIAS has no such output.
     - Inject pulses into MCML_BIAS with a holding MCML_DLAT connected and count a lost latch state as the upset. State a least critical charge for the bias nets and size their decoupling to meet it.
     - Not covered yet. MCML_DLAT and the upset study are not built.
   * - S3
     - medium
     - The start-up and step rows watch only VBN and VBP, so a VBP2 loop that starts in a wrong state or rings after a supply step passes every row.
     - settle_us, overshoot_pct and both dc error figures are the worst over the VBP and VBP2 loops, each with its smallest and largest load.
     - The mcml_bias_startup, mcml_bias_step and mcml_bias_dc benches on the extracted netlists at both corners. settle_us watches VBN, VBP and VBP2. overshoot_pct is the worst of the VBP and VBP2 loops, each with one cell and with the block's cells (four MCML_INV on VBP, one MCML_AND2 and one MCML_DLAT on VBP2), at the three rppd sheets. tail_error_pct and swing_error_pct take the stacked replica and both two-level cells.
   * - S4
     - high
     - The swing is ISW times an rppd resistance, so it follows the resistor's absolute value. The kit's rppd sheet resistance is 260 ohm/sq typical, 234 at res_bcs and 286 at res_wcs (cornerRES.lib), so a fixed 10 uA through a resistor 10% low gives 0.27 V, and the gain at slow_1p08V_125C falls to about 1.40. Each sign-off corner loads one resistor section, so slow transistors never meet both resistor extremes.
     - Run the swing and gain benches at each MOS corner with both res_bcs and res_wcs, and derive ISW from a matching rppd resistor so that the spread cancels.
     - The mcml_inv_dc, mcml_and2_dc, mcml_dlat_dc and mcml_bias_dc benches run each corner at the three sheets (``alterparam rsh_rppd``) and report the worst, with ISW from 0.30 V over rppd segments equal to the swing resistor. mcml_bias_step does the same for its overshoot figures (row W2).

Review after the first landing
------------------------------

After GR_TAP, GR_INV_X1 and GR_TIEHL landed, the planned work was read again against the requirements and the project as it stood. Each row below binds the part it names. A row whose part is not built yet stands in ``signoff/pending`` under ``review``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - If MCML_INV and MCML_BIAS stall, later work would draw seven more cells before those two pass and route as macros, which the specification forbids.
     - Cells are drawn in the specification's order. Nothing beyond GR_TAP, GR_INV_X1, GR_TIEHL, MCML_INV and MCML_BIAS is drawn until those pass every check and route with the MCML cells as macros.
     - The order of the work. MCML_INV and MCML_BIAS were built, checked and placed as macros before any further cell.
   * - T2
     - medium
     - The Verilog generator took its specify delays from table entry (1, 1), and the kit comparison takes its loads from positions (0, 1, 4). A new index point would halve every Verilog delay and ask the kit's Liberty for a load it lacks, and no check fails.
     - Table points are chosen by value.
     - The Verilog generator and the kit comparison choose their points by value. ``tests/test_verilog.py`` and ``tests/test_views_mcml.py`` insert an index point into a Liberty file and expect the same specify delays, and ``tests/test_kit_compare.py`` inserts a slew and a load into the row index and expects the same points asked of the kit's Liberty and the same decks. The row index grew from 7 by 7 to 13 by 12 points, and ``make verilog`` wrote the same specify delays before and after (run of 2026-12-21).
   * - T3
     - medium
     - The flow's remove_buffers deletes a GR_BUF_X4 whose nets are not both ports, so the block loses a row cell.
     - Every instance of the netlist is dont_touch before floorplan, and REMOVE_ABC_BUFFERS is dropped.
     - Not covered yet. GR_BUF_X4 is not built.
   * - T4
     - medium
     - The LEF has no ANTENNAGATEAREA on input pins, so the flow's antenna check counts no gate and reports zero by construction, and GR_ANT is never inserted.
     - The LEF writer adds ANTENNAMODEL OXIDE1 and ANTENNAGATEAREA on inputs and ANTENNADIFFAREA on outputs and GR_ANT.
     - Not covered yet. The LEF writer has no antenna areas, and GR_ANT is not built.
   * - T5
     - medium
     - Interpolation measured only at the midpoints of table edges misses the centres of table cells, where the errors along both axes add.
     - Centres are measured against the same limit of 3% or 2 ps, and index points are added until they pass.
     - ``make interpolation`` (``python -m goguard.characterise.interpolation``) measures every load midpoint, slew midpoint and table-cell centre of each row cell arc at both corners, and ``reports/interpolation.txt`` holds one run with no point past the limit. ``tests/test_interpolation.py`` tests the limit, the choice of the worst point and the unusable inputs.

Review of the changed MCML design
---------------------------------

The MCML circuit work changed the architecture in three places: each MCML_INV load became an rppd in parallel with a PMOS (for row S1), MCML_BIAS got no separate start-up device, and VBN came from a follower loop instead of a plain diode. The changed design was then reviewed from the requirements, the architecture, the first review, the locked limits, the schematics, the benches and ``doc/mcml.rst`` alone, in simulations of the schematics with the kit's mismatch sections. The numbers in the failing cases come from the review's own ngspice decks on the schematics before the fixes, runs of 2026-12-20. Each row below was fixed in the design and eased no requirement. Start-up with IREF and ISW in either order and late, 100 ns and 1 ms supply ramps, and the VBP loop with one and four cells held in every case the review tried.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - Ordinary mismatch moved the swing with a sigma of 19 to 27 mV over 500 samples, so 11 to 30% of outputs left 0.27 to 0.33 V. The cell tail against the replica tail gave most of it.
     - Every current mirror at L = 2 um with its W/L kept, the amplifier pair at 4/1 um and its NMOS mirror at 4/3 um, and the replica resistor as four of the load's segments. The pair and the loads stay at 0.26 um.
     - The project's spec row mcml_inv_swing_mismatch (mcml_inv_dc.swing_v, 30 samples, mean and three sigma within 0.27 to 0.33 V).
   * - V2
     - high
     - Under mismatch the tail missed 5 x IREF by more than 10% in 24 to 40% of cells, from the single 0.64/0.26 um mirror unit.
     - The same long mirrors.
     - The project's spec row mcml_bias_tail_mismatch (mcml_bias_dc.tail_error_pct, 30 samples, mean and three sigma at most 10%, IREF source included).
   * - V3
     - medium
     - The IREF pin sat 0.215 V below VDD at slow_1p08V_125C, too little for a PMOS mirror source, which then left the tail 13.5% low.
     - The long mirrors lower VBN and leave at least 0.35 V. mcml_bias_dc drives IREF from an 8/1 um PMOS mirror, so the tail rows include the source.
     - The project's spec row mcml_bias_iref_headroom (at least 0.35 V), and the tail rows on the mirror-fed IREF.
   * - V4
     - medium
     - With a fixed 10 uA ISW the swing left 0.27 to 0.33 V at both corners (0.267 V at res_bcs), while every bench modelled a sheet-matched ISW.
     - The ISW source (0.30 V over an on-die rppd of the swing resistor's segments) is part of the port description in ``doc/mcml.rst`` and the README. mcml_bias_dc prints the swing with a fixed 10 uA for the datasheet.
     - The port table of ``doc/mcml.rst``, and the fixed-ISW figures of mcml_bias_dc.
   * - V5
     - low
     - The VBN loop's phase margin fell to 56 degrees at 0.5 pF and 16 degrees at 10 pF on VBN, with no limit stated and no bench on VBN.
     - A larger capacitor on the IREF node makes it the VBN loop's dominant pole. The largest VBN load is stated. mcml_bias_step adds a 5% IREF step with the block's four cells and VBN wiring.
     - The project's spec row mcml_bias_vbn_step (VBN overshoot at most 10%), and the VBN limit in ``doc/mcml.rst``.
   * - V6
     - low
     - The energy study's fixed-cell IREF sweep stays in range only for a tail of 40 to 75 uA at typ_1p20V_25C, and a width-scaled family cannot reach 5 uA.
     - Stated in the limits of use of ``doc/mcml.rst``. The energy study must give family members below 50 uA their own replica or use whole multiples of the cell.
     - Not covered yet. The energy study is not built, and its row stays in ``signoff/pending``.
   * - V7
     - low
     - A temperature or sheet difference between the cells and MCML_BIAS moves the swing, which the replica cannot correct (25 K and 2% of sheet left the row at slow_1p08V_125C).
     - A budget of 15 K and 3% for the nominal row and 2 K and 0.5% for the three-sigma row is stated, and MCML_BIAS is placed beside its cells in the routed block.
     - The gradient section of ``doc/mcml.rst``, from a run outside signoff. No check measures the temperature or sheet difference in a block.

Review of the two-level design
------------------------------

MCML_AND2, MCML_DLAT and the VBP2 loop of MCML_BIAS were reviewed from their schematics, before any layout, by a review that had no part in them. It read the requirements, the architecture, the earlier reviews, the locked limits, the schematics, ``doc/mcml.rst``, the sign-off configuration and the benches, and worked each case in its own ngspice decks on the schematics, with the block's load on the bias (four MCML_INV on VBP, one MCML_AND2 and one MCML_DLAT on VBP2, 50 fF of wire on VBN), runs of 2026-12-21. W1, W3 and W4 were also seen on the benches' first runs. Every fix changed the design and eased no requirement.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - high
     - A 5% supply step with 10 ns edges lifted VBP2 through XCVBP2 further than the loop leaves it (49.4 mV settled for a 60 mV step), so VBP2 overshot by 12.8 to 13.3% at typ_1p20V_25C, 11.1 to 11.3% at slow_1p08V_125C and 19.6% at typ_1p20V_25C with res_bcs. The loop itself kept 68 to 79 degrees of phase margin.
     - An NMOS capacitor of 2/4 um (XCVBP2N) from VBP2 to VSS, so that the step moves VBP2 at once by about the share that the loop settles it at.
     - The row mcml_bias_step (overshoot_pct, the VBP2 loop with one MCML_AND2 and with the block's two two-level cells, three sheets).
   * - W2
     - medium
     - The same step lifted VBP by 11.1 to 11.5% at typ_1p20V_25C with res_bcs, against 9.55 to 9.93% before the stacked replica, whose amplifier gate loads the ISW node. mcml_bias_step ran only at the typical sheet, where it read 8.9%.
     - The same 2/4 um NMOS capacitor on VBP (XCVBPN), and mcml_bias_step at the three sheets.
     - The row mcml_bias_step at the three sheets.
   * - W3
     - medium
     - With the block's six cells and 50 fF of wire on VBN, a 5% IREF step made VBN overshoot by 10.6 to 12.2% against the project's row of 10%, with 57.5 degrees of phase margin. The load beyond four MCML_INV was 1.29 pF, against the 0.9 pF that ``doc/mcml.rst`` allowed.
     - XCREF doubled to 128 um\ :sup:`2`, which gave 1.2 to 2.3% and 70 degrees. The VBN load limit in ``doc/mcml.rst`` is restated for the new capacitor.
     - The project's row mcml_bias_vbn_step, with every cell of the block on VBN.
   * - W4
     - medium
     - The two-level tails and XSTAIL ran 6.0 to 6.7% under 5 x IREF at the sign-off corners, because their drains sit about 0.23 V below that of the 4.92/2 um reference unit. Under mismatch (100 samples) the VBP2 replica tail reached -13.3% at mean minus three sigma against the 10% of row mcml_bias_tail_mismatch.
     - The two-level tails and XSTAIL 6.7% wider (five fingers of 5.25/2 um).
     - The rows mcml_bias_tail and mcml_bias_tail_mismatch, whose figure takes the two-level cells' tails.
   * - W5
     - medium
     - The lower pair's ON device keeps least Vds - Vdsat where the upper pair crosses, not where the lower one does. At slow_1p08V_125C, with B high and A crossing, it kept 0.019 V, and 0.007 V at 0.33 V of input swing, while a bench that swept only the lower input read 0.075 to 0.082 V. Under mismatch the mean minus three sigma was 0.000 V.
     - Each follower sink is one 4.92/2 um unit (about 10 uA), which gave 0.043 V at 0.30 V of swing and 0.031 V at 0.33 V in the review's decks. The headroom benches take the whole plane of both inputs at 0.30 V and 0.33 V of swing.
     - The rows mcml_and2_headroom and mcml_dlat_headroom.
   * - W6
     - low
     - With 5 uA sinks the follower's falling output slewed at about 0.1 V/ns, so the delay through B at slow_1p08V_125C was 501 to 664 ps against 237 to 247 ps through A, and after a 1 ns pulse it varied from 362 to 541 ps.
     - The 10 uA sinks of W5, which gave 421 to 542 ps. The cost of the lower input is stated in ``doc/mcml.rst``.
     - The B arcs of MCML_AND2 in the MCML Liberty, which signoff's arcs check simulates again. The rate through B belongs to the MCML table of the study, which is not built, and a delay that depends on the preceding pattern is not in the Liberty tables.

The review also tried, and found holding: the gain of MCML_AND2 through B at slow_1p08V_125C (1.81 to 1.90), the swing of both cells with every tail 5% off at three corners and three sheets (0.2765 to 0.3232 V) and under mismatch, the hold loop gain of MCML_DLAT (2.08 at slow_1p08V_125C), the latch holding while D toggles at 2.5 GHz, D changing near a 30 ps and a 1 ns clock edge, a divide-by-two at 0.5 to 3 ns clock edges, start-up of all three loops from 10 ns to 1 ms ramps with IREF or ISW late and from forced wrong states, and the VBP2 output stage at slow_1p08V_125C with res_wcs. It did not run extracted netlists, the sf and fs corners, a supply network, a strike on the bias nets (row S2) or a wire on VBP2.

Two changes came after this review and were not reviewed: each MCML cell's load became four rppd segments, two in parallel in series with two, and the amplifier pairs of MCML_BIAS became 8/2 um. Both were made for the three-sigma swing row mcml_inv_swing_mismatch, which read 0.2681 V at its lower end on the extracted netlists once the VBP2 loop was in place, and both leave every row met on the extracted netlists (``.ci/run`` at commit 7377864, run of 2026-12-21). They grew MCML_INV to 21.60 by 20.16 um, the two-level cells to 33.60 by 25.20 um and MCML_BIAS to 120.96 by 25.20 um.
