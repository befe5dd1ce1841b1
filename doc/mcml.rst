MCML cells
==========

MCML_INV is a single-level MOS current-mode inverter. An NMOS pair steers a tail current of 5 x IREF (50 uA at IREF = 10 uA) between two loads, so one output sits at VDD and the other 0.30 V below it. MCML_AND2 and MCML_DLAT stack two pairs on one tail of the same current. MCML_BIAS holds the tail current and the swing at every corner. It mirrors IREF onto VBN, and a replica half cell with an amplifier sets VBP so that the replica's low output sits ISW x 30 kOhm (0.30 V) below VDD. A stacked replica with a second amplifier sets VBP2, the load bias of the two-level cells, in the same way. Every device is ``sg13_lv``. The pair and the loads are at L = 0.26 um, twice the minimum as in section IV.h of *Comparison between MCML and CMOS Digital Circuits For Using ADS Simulation*, and the current mirrors, which only set currents, are longer. The schematics are ``cells/MCML_INV.spice``, ``cells/MCML_AND2.spice``, ``cells/MCML_DLAT.spice`` and ``cells/MCML_BIAS.spice``, written apart from any layout.

Ports
-----

.. list-table:: MCML_INV
   :header-rows: 1
   :widths: 10 12 50

   * - Port
     - Direction
     - Function
   * - A, A_N
     - input
     - differential input, driven from VDD - 0.3 V to VDD
   * - Y, Y_N
     - output
     - Y = !A, Y_N = A, low level VDD - 0.30 V
   * - VBN
     - input (bias)
     - tail gate, from MCML_BIAS, about 0.35 pF per cell
   * - VBP
     - input (bias)
     - load gate, from MCML_BIAS
   * - VDD, VSS
     - supply
     - 1.20 V typical

.. list-table:: MCML_AND2
   :header-rows: 1
   :widths: 10 12 50

   * - Port
     - Direction
     - Function
   * - A, A_N
     - input
     - differential input of the upper pair, driven from VDD - 0.3 V to VDD
   * - B, B_N
     - input
     - differential input of the lower pair, through the followers, the same levels
   * - Y, Y_N
     - output
     - Y = A & B, Y_N = !(A & B), low level VDD - 0.30 V
   * - VBN
     - input (bias)
     - tail and follower sinks, from MCML_BIAS
   * - VBP2
     - input (bias)
     - load gate, from the stacked replica of MCML_BIAS
   * - VDD, VSS
     - supply
     - 1.20 V typical

.. list-table:: MCML_DLAT
   :header-rows: 1
   :widths: 10 12 50

   * - Port
     - Direction
     - Function
   * - D, D_N
     - input
     - differential data, driven from VDD - 0.3 V to VDD
   * - CLK, CLK_N
     - input
     - differential enable, through the followers; the latch is transparent while CLK is high and holds while it is low
   * - Q, Q_N
     - output
     - Q follows D while transparent, low level VDD - 0.30 V
   * - VBN
     - input (bias)
     - tail and follower sinks, from MCML_BIAS
   * - VBP2
     - input (bias)
     - load gate, from the stacked replica of MCML_BIAS
   * - VDD, VSS
     - supply
     - 1.20 V typical

.. list-table:: MCML_BIAS
   :header-rows: 1
   :widths: 10 12 50

   * - Port
     - Direction
     - Function
   * - IREF
     - input (bias)
     - Reference current into the cell, 10 uA nominal. Every tail is 5 x IREF. The pin sits about 0.40 V below VDD at slow_1p08V_125C, and the source must hold its current with 0.35 V across it. An 8/1 um PMOS mirror on VDD does.
   * - ISW
     - input (bias)
     - Swing reference current out of the cell, 10 uA, never swept. It must be a reference voltage of 0.30 V over an on-die rppd of the swing resistor's geometry (three straight segments of 0.5 by 19.48 um in series), mirrored into the pin, so that the sheet spread cancels. The pin sits 0.30 V below VDD.
   * - VBN
     - output (bias)
     - tail gate of every MCML cell; the load that the benches hold is the routed block's (four MCML_INV, one MCML_AND2, one MCML_DLAT and 50 fF of wire)
   * - VBP
     - output (bias)
     - load gate of every MCML_INV
   * - VBP2
     - output (bias)
     - load gate of every MCML_AND2 and MCML_DLAT
   * - VDD, VSS
     - supply
     -

Design
------

MCML_INV
~~~~~~~~

Each load is an rppd resistor of about 8.3 kOhm in parallel with a PMOS whose gate is VBP. The resistor is four 0.5 by 16 um segments, two in parallel in series with two, the form of the replica's resistor in MCML_BIAS, so that its mismatch is half that of one segment. At 0.30 V the resistor carries about 36 uA and the PMOS the remaining 14 uA, so the bias loop only trims the load. A PMOS alone, as section III of the comparison paper describes it, sits at the edge of saturation at 0.30 V, and there a 4.3% rise of tail current moved the swing from 0.300 to 0.376 V at typ_1p20V_25C (3.6 um load). Narrower loads are deeper in triode but need VBP near 0.07 V at slow_1p08V_125C, below the amplifier's floor, so the linear resistor takes most of the current instead. The nearly linear load also raises the gain at balance, because the outputs then sit lower than with a saturating load.

The tail is five fingers of the 4.92/2 um unit of MCML_BIAS. The pair is 16 um wide (2 um fingers), which gives Av of at least 2.02 at slow_1p08V_125C, above the 1.56 that the gain row needs at the 0.27 V swing floor.

MCML_BIAS
~~~~~~~~~

**Tail reference.** IREF flows through a copy of the cell's ON device (3.2 um, gate on VDD, so at the pair's current density) into the 4.92/2 um mirror unit. An NMOS source follower closes the loop from the IREF node to VBN. The unit therefore works near the drain voltage of every tail, VDD less the pair's gate-source voltage, because even at L = 2 um the unit's current rises by 4.8% for 0.19 V more drain voltage near threshold. The copy stays in saturation only while the IREF node lies above the tail node, which holds at slow_1p08V_125C. At typ_1p20V_25C the unit's drain sits 0.06 V below the tails and at fast_1p32V_m40C 0.19 V below, which makes the tails 1.6% and 5.6% high. Raising the IREF node would take compliance from the IREF source at slow_1p08V_125C. A MOS capacitor of 128 um\ :sup:`2` (XCREF) makes the IREF node the VBN loop's dominant pole, because each MCML cell puts about 0.35 to 0.41 pF of tail and sink gate on VBN, and the stacked replica 0.43 pF more. At 64 um\ :sup:`2` the block's load left the VBN loop 57.5 degrees of phase margin and an 11.8% overshoot (design review row W3).

**Swing reference.** ISW flows from VDD through three straight rppd segments in series (w 0.5 um, l 19.48 um each, 30.1 kOhm in all), so the ISW pin sits exactly ISW x R below VDD at every supply. There is no divider.

**Replica and amplifier.** The replica is one load (rppd and PMOS), one ON device with its gate on VDD and one tail, all as in MCML_INV. Its rppd is four segments of the cell's load resistor, two in parallel in series with two in parallel, which gives the same resistance with four times the area. An NMOS pair compares the replica output with the ISW pin. Its PMOS diode loads are copied to the output, one side directly and the other through an NMOS mirror, so the output stage is a common-source NMOS with a PMOS current source, and its floor is the output NMOS's saturation voltage (0.13 to 0.22 V). VBP is the only high-impedance node of the loop. A PMOS capacitor of 40 um\ :sup:`2` (gate on VBP, source, drain and body on VDD) sets the dominant pole and makes VBP follow a supply step. An NMOS capacitor of 8 um\ :sup:`2` (XCVBPN, gate on VBP, the rest on VSS) beside it holds the share by which a fast supply step moves VBP at once near the share by which the loop settles it, about 86%. Without it VBP overshot by up to 11.5% at typ_1p20V_25C with res_bcs (design review row W2).

XN4 is 5% narrower than XN3. The amplifier's mirrors work at unequal drain voltages (the output XN4 at VBP, the diode XN3 0.14 V lower at typ_1p20V_25C), and with equal widths that error held the replica 3 mV low at typ_1p20V_25C. With the trim the swing is 0.300 V at typ_1p20V_25C, 0.303 V at slow_1p08V_125C and 0.297 V at fast_1p32V_m40C.

**Stacked replica.** VBP2 comes from a second loop of the same form. Its replica has one load, two ON devices in series as the conducting branch of a two-level cell has them (XSUP with its gate on VDD and XSLOW on a follower XSFOL of VDD), and a tail XSTAIL as wide as a two-level tail, and its amplifier (XBTAIL, XBREF, XBREP, XP5 to XP8, XN7 and XN8) copies the first. A single-level replica would leave the two-level swing some 0.03 V low, because a two-level tail runs at a lower drain voltage. The loop has its own PMOS capacitor XCVBP2 and NMOS capacitor XCVBP2N. Without the NMOS capacitor VBP2 overshot a supply step by up to 19.6% (design review row W1), because a two-level tail follows the supply more steeply, so the loop settles VBP2 at only about 82% of the step.

**Start-up.** Every current in MCML_BIAS and in the cells it biases is a mirror of IREF, and the replica's rppd conducts at any VBP. At power-up the replica output therefore lies below the ISW pin, and the amplifier pulls VBP down until the replica settles. No state with zero replica current exists while IREF flows, so no separate start-up device is drawn. The same holds for the stacked replica. The start-up bench shows all three loops leaving every state that a supply ramp passes through.

MCML_AND2 and MCML_DLAT
~~~~~~~~~~~~~~~~~~~~~~~

Each cell stacks two pairs on one tail. In MCML_AND2 the lower pair takes B: its B side feeds the A pair (XMA, XMAN), whose A side pulls Y_N low, and its B_N side pulls Y low directly, so Y_N is low only while A and B are both high. In MCML_DLAT the lower pair takes CLK: while CLK is high it feeds the D pair (XMD, XMDN), and while CLK is low the cross-coupled hold pair (XMH, XMHN), whose gates sit on the outputs. The loads are MCML_INV's, with their PMOS gates on VBP2.

With the lower pair's gates at the upper pair's levels, the lower pair would sit in deep triode. Its inputs therefore pass through NMOS source followers inside the cell (XFB, XFBN or XFC, XFCN), each 40 um wide at L = 0.26 um and biased by one 4.92/2 um unit on VBN (about 10 uA), which shift them down by 0.27 to 0.37 V. The tail node drops with the shift, so the shift must keep both the tail and the lower pair's ON device in saturation. At 20 um the tail kept only 0.051 V of Vds - Vdsat at the balanced B crossing at slow_1p08V_125C (schematic run of 2026-12-21), and with 5 uA sinks the lower device kept 0.019 V where the upper pair crosses (design review row W5). The followers also set the cost of the lower input. At 5 uA their falling side slewed at about 0.1 V/ns (row W6).

Each two-level tail is five fingers of 5.25/2 um, 6.7% wider than the 4.92/2 um unit, and XSTAIL in MCML_BIAS is the same. A two-level tail's drain sits about 0.23 V below that of the reference unit, and at the unit's width its current was 6.7% low at typ_1p20V_25C (row W4). Each cell draws its tail current and about 20 uA for its followers.

Matching
~~~~~~~~

A cell's swing is set by the replica, so any mismatch between the two moves it, and a cell's tail is set by the mirror unit. The table gives the spread of one output's single-ended swing and of one cell's tail current with mismatch in one device group at a time, from 200 samples at typ_1p20V_25C and the typical sheet with an ideal IREF, on a deck outside signoff (four MCML_INV on one MCML_BIAS in both input states, the kit's ``mos_tt_mismatch`` and ``res_typ_mismatch`` sections), run of 2026-12-20. The column "before" is the schematic with the L = 1 um mirrors, a 2/0.5 um amplifier pair and 2/1.5 um NMOS mirror, on the same deck.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group with mismatch
     - swing sigma (mV)
     - before (mV)
     - tail sigma (%)
   * - every device
     - 6.4
     - 10.8
     - 1.54
   * - load PMOS of the cell and the replica
     - 4.1
     - 4.1
     - 0
   * - cell tail against replica tail
     - 3.3
     - 6.7
     - 0.64
   * - rppd (loads, replica, XRSW, ISW resistor)
     - 2.6
     - 3.1
     - 0
   * - amplifier pair
     - 2.6
     - 5.6
     - 0
   * - amplifier PMOS mirrors
     - 1.4
     - 1.4
     - 0
   * - amplifier NMOS mirror
     - 1.1
     - 2.5
     - 0
   * - VBN reference (XMREF, XMCAS, XMFOL, XMSINK)
     - 0.2
     - 0.5
     - 1.34
   * - input pair of the cell and the replica's ON device
     - 0.2
     - 0.3
     - 0.04

The mirrors are at L = 2 um with their W/L kept, which halves their Vt spread and leaves VBN and the tail margin nearly as they were. A chain of three MCML_INV with 5 fF on each output gives 195 ps per stage at typ_1p20V_25C against 198 ps with the L = 1 um mirrors (schematic, run of 2026-12-20). The load PMOS is now the largest contributor. It stays at 0.26 um, and at a fixed current its mismatch does not fall with width. The amplifier pair was 4/1 um and its NMOS mirror 4/3 um when the table was taken. An 8/2 um pair halves the pair's share, but its gate capacitance behind the 30 kOhm of XRSW makes ISW lag a supply step. In a trial with that pair, before XCVBPN, the VBP phase margin fell to 58 degrees and the supply-step overshoot rose to 9.9% at typ_1p20V_25C. When MCML_BIAS gained the VBP2 loop, the three-sigma swing row on the extracted netlists came out at 0.2681 V, under its 0.27 V, so the loads took four segments and both amplifier pairs 8/2 um. On the schematic the row's range went from 0.2722 to 0.3248 V to 0.2754 to 0.3213 V, and the step overshoot of mcml_bias_step rose from 0.55% to 4.7% (``signoff sim ... --schematic``, 30 samples at typ_1p20V_25C, runs of 2026-12-21).

Devices
-------

.. list-table:: MCML_INV
   :header-rows: 1
   :widths: 12 30 12 10 8 28

   * - Device
     - Type
     - W (um)
     - L (um)
     - Fingers
     - Role
   * - XMA, XMAN
     - sg13_lv_nmos
     - 16
     - 0.26
     - 8
     - input pair
   * - XMT
     - sg13_lv_nmos
     - 24.6
     - 2
     - 5
     - tail, five 4.92/2 um units
   * - XMLY, XMLYN
     - sg13_lv_pmos
     - 1.0
     - 0.26
     - 1
     - load trim, gate VBP
   * - XRY1 to XRY4, XRYN1 to XRYN4
     - rppd
     - 0.5
     - 16
     - no bend
     - load resistors, two in parallel in series with two, bulk on VSS

.. list-table:: MCML_AND2
   :header-rows: 1
   :widths: 12 30 12 10 8 28

   * - Device
     - Type
     - W (um)
     - L (um)
     - Fingers
     - Role
   * - XMA, XMAN
     - sg13_lv_nmos
     - 16
     - 0.26
     - 8
     - upper pair (A)
   * - XMB, XMBN
     - sg13_lv_nmos
     - 16
     - 0.26
     - 8
     - lower pair (B), XMBN draining to Y
   * - XFB, XFBN
     - sg13_lv_nmos
     - 40
     - 0.26
     - 10
     - followers of B and B_N, drain VDD
   * - XSB, XSBN
     - sg13_lv_nmos
     - 4.92
     - 2
     - 1
     - follower sinks, one mirror unit each
   * - XMT
     - sg13_lv_nmos
     - 26.25
     - 2
     - 5
     - tail, 6.7% wider than five units
   * - XMLY, XMLYN
     - sg13_lv_pmos
     - 1.0
     - 0.26
     - 1
     - load trim, gate VBP2
   * - XRY1 to XRY4, XRYN1 to XRYN4
     - rppd
     - 0.5
     - 16
     - no bend
     - load resistors, two in parallel in series with two, bulk on VSS

.. list-table:: MCML_DLAT
   :header-rows: 1
   :widths: 12 30 12 10 8 28

   * - Device
     - Type
     - W (um)
     - L (um)
     - Fingers
     - Role
   * - XMD, XMDN
     - sg13_lv_nmos
     - 16
     - 0.26
     - 8
     - data pair
   * - XMH, XMHN
     - sg13_lv_nmos
     - 16
     - 0.26
     - 8
     - hold pair, gates on Q and Q_N
   * - XMC, XMCN
     - sg13_lv_nmos
     - 16
     - 0.26
     - 8
     - clock pair
   * - XFC, XFCN
     - sg13_lv_nmos
     - 40
     - 0.26
     - 10
     - followers of CLK and CLK_N, drain VDD
   * - XSC, XSCN
     - sg13_lv_nmos
     - 4.92
     - 2
     - 1
     - follower sinks, one mirror unit each
   * - XMT
     - sg13_lv_nmos
     - 26.25
     - 2
     - 5
     - tail, 6.7% wider than five units
   * - XMLQ, XMLQN
     - sg13_lv_pmos
     - 1.0
     - 0.26
     - 1
     - load trim, gate VBP2
   * - XRQ1 to XRQ4, XRQN1 to XRQN4
     - rppd
     - 0.5
     - 16
     - no bend
     - load resistors, two in parallel in series with two, bulk on VSS

.. list-table:: MCML_BIAS
   :header-rows: 1
   :widths: 12 30 12 10 8 28

   * - Device
     - Type
     - W (um)
     - L (um)
     - Fingers
     - Role
   * - XMREF
     - sg13_lv_nmos
     - 4.92
     - 2
     - 1
     - mirror unit
   * - XMCAS
     - sg13_lv_nmos
     - 3.2
     - 0.26
     - 2
     - copy of the ON device, gate VDD
   * - XMFOL
     - sg13_lv_nmos
     - 16
     - 0.26
     - 8
     - follower onto VBN
   * - XMSINK
     - sg13_lv_nmos
     - 4.92
     - 2
     - 1
     - follower current
   * - XCREF
     - sg13_lv_nmos
     - 32
     - 4
     - 8
     - MOS capacitor on IREF, 128 um\ :sup:`2`
   * - XRSW1 to XRSW3
     - rppd
     - 0.5
     - 19.48
     - no bend
     - swing reference, in series, 30.1 kOhm
   * - XRLOAD, XRON, XRTAIL
     - as MCML_INV
     -
     -
     -
     - replica load PMOS, ON device and tail
   * - XRRES1 to XRRES4
     - rppd
     - 0.5
     - 16
     - no bend
     - replica load resistor, XRRES1 and XRRES2 in parallel from VDD to ``rmid``, XRRES3 and XRRES4 in parallel from ``rmid`` to ``rep``
   * - XATAIL
     - sg13_lv_nmos
     - 4.92
     - 2
     - 1
     - amplifier tail, 10 uA
   * - XAREF, XAREP
     - sg13_lv_nmos
     - 8
     - 2
     - 4
     - amplifier pair (ISW, replica)
   * - XP1 to XP4
     - sg13_lv_pmos
     - 8
     - 1
     - 4
     - diode loads and their copies
   * - XN3
     - sg13_lv_nmos
     - 4
     - 3
     - 2
     - NMOS mirror diode
   * - XN4
     - sg13_lv_nmos
     - 3.8
     - 3
     - 2
     - output stage, 5% narrower than XN3
   * - XCVBP
     - sg13_lv_pmos
     - 10
     - 4
     - 5
     - MOS capacitor on VBP, 40 um\ :sup:`2`
   * - XCVBPN
     - sg13_lv_nmos
     - 2
     - 4
     - 1
     - MOS capacitor from VBP to VSS, 8 um\ :sup:`2`
   * - XSLOAD, XSRES1 to XSRES4
     - as XRLOAD, XRRES1 to XRRES4
     -
     -
     -
     - stacked replica load on VBP2, node ``rep2``
   * - XSUP, XSLOW
     - sg13_lv_nmos
     - 16
     - 0.26
     - 8
     - stacked replica ON devices, gates on VDD and on ``sfol``
   * - XSFOL
     - sg13_lv_nmos
     - 40
     - 0.26
     - 10
     - follower of VDD onto ``sfol``
   * - XSSINK
     - sg13_lv_nmos
     - 4.92
     - 2
     - 1
     - follower sink
   * - XSTAIL
     - sg13_lv_nmos
     - 26.25
     - 2
     - 5
     - stacked replica tail, as a two-level tail
   * - XBTAIL, XBREF, XBREP, XP5 to XP8, XN7, XN8
     - as XATAIL, XAREF, XAREP, XP1 to XP4, XN3, XN4
     -
     -
     -
     - amplifier of the stacked replica, output VBP2
   * - XCVBP2, XCVBP2N
     - as XCVBP, XCVBPN
     -
     -
     -
     - MOS capacitors on VBP2

The replica nodes are the nets ``rep`` and ``rep2`` of MCML_BIAS. The mcml_bias_dc bench probes them as ``v(xbias.rep)`` and ``v(xbias.rep2)``, and extraction keeps both names. MCML_BIAS draws 179 uA at typ_1p20V_25C, IREF and ISW included (bias_supply_ua of mcml_bias_dc, schematic, run of 2026-12-21).

Hand calculation
----------------

At typ_1p20V_25C, at balance, each pair device carries 24.9 uA and its operating point gives gm = 520 uS and gds = 35 uS. The load PMOS has gds = 52 uS, and the rppd load has R = 260 ohm/sq x 16 / 0.506 + 2 x 70 ohm = 8.36 kOhm (the model gives 8.26 kOhm), or 121 uS. Then

  Av = gm / (1/R + gds,p + gds,n) = 520 / (121 + 52 + 35) = 2.50,

against av_typ = 2.498 from mcml_inv_dc on the extracted netlist at typ_1p20V_25C (``signoff run signoff/goguard.toml --only spec``, run of 2026-12-20). The swing is set by the replica, dV = ISW x R(XRSW1 to XRSW3). With ISW = 0.30 V over an rppd matched to XRSW1 to XRSW3 this is 0.300 V (10 uA x 30.1 kOhm with a fixed source), against swing_typ_v = 0.300 V from the same run. Both agree within 0.1%, far closer than the factor of 2 that a wrong definition of either figure would give. At dV = 0.30 V the load resistor takes 0.300 / 8.26 kOhm = 36.3 uA of the 50 uA tail, and the operating point shows the PMOS carrying 14.4 uA.

Benches
-------

Every bench is a plain ngspice deck in ``benches/`` that signoff runs. Figures come from port currents, port voltages, named nets and copies of devices in the bench (Two-level cells), so the decks serve for extracted netlists too, whose nets keep their names. A measure that cannot be taken, or a net that is missing, stops the run with an ngspice error or an ``Error:`` line. The dc and step benches start each figure from -1 and check that it was replaced. ``tests/test_bench_mcml.py`` runs the decks' arithmetic on behavioural stand-ins.

ISW is modelled in every bench and in the MCML_INV fixture as a reference voltage of 0.30 V over three rppd segments of the same size as XRSW1 to XRSW3, mirrored into the ISW pin, as the port table requires. mcml_bias_dc also runs each sheet with a fixed 10 uA ISW and prints that swing for the datasheet. In mcml_bias_dc IREF comes from an 8/1 um PMOS mirror on its own supply, whose diode takes an ideal 10 uA, so the tail figures include the source's own error and, under mismatch, its own spread. The other benches and the fixture drive IREF with an ideal 10 uA.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Bench
     - Figure
     - Definition
   * - mcml_inv_dc
     - av
     - abs(d(V(Y) - V(Y_N)) / d(V(A) - V(A_N))) at balance, from a dc sweep of the differential input about VDD - 0.15 V, least of the three sheets
   * -
     - swing_v
     - V(Y) with A low minus V(Y) with A high (and the same for Y_N), inputs at VDD - 0.3 V and VDD; the value farthest from 0.30 V over both outputs and three sheets
   * -
     - vsr
     - 1 - I_off / I_tail; I_tail is the cell's own supply current, I_off the OFF output's drop below VDD over the load's resistance at that node, taken from a second operating point with 1 uA drawn from that output; least of three sheets
   * -
     - swing_offset_v
     - swing_v with the cell's tail current moved by +5% and by -5% (a source in series with the cell's VBN, found by secant steps to within 0.1%); farthest from 0.30 V
   * - mcml_and2_dc
     - av
     - The gain through A at balance with B high and through B at balance with A high, each from a dc sweep of that input's differential about VDD - 0.15 V, printed as av_a and av_b. The lesser of the two, least of three sheets.
   * -
     - swing_v
     - V(Y) with A and B high less V(Y) in each of the other three input states, and V(Y_N) in each of those states less V(Y_N) with A and B high. The value farthest from 0.30 V over the six and three sheets.
   * -
     - vsr
     - 1 - I_off / I_tail as in mcml_inv_dc, in all four input states. I_tail is the cell's supply current less its followers' current, which copies of XSB and XSBN give. Least over states and sheets.
   * -
     - headroom_v
     - Vds - Vdsat of the tail and of whichever lower device (XMB, XMBN) carries more current, at every point of the plane of both inputs. The plane is a nested dc sweep of A inside B, each through its crossing in 60 steps, at the nominal swing of 0.30 V and at 0.33 V, the top of the swing row. Each swing keeps its high level at VDD, so the wider one has its common mode 15 mV lower. Least over both devices, both swings and three sheets, printed also per swing as headroom_030_v and headroom_033_v, per device as headroom_tail_v and headroom_pair_v, and at A and B high on the typical sheet as headroom_tail_high_v and headroom_pair_high_v.
   * -
     -
     - The run fails if Y is not A AND B in a static state. It also fails if a plane lacks any of its points or its corners are not those of its swing, since a sweep that fails leaves an earlier plot in its place.
   * - mcml_dlat_dc
     - av
     - abs(d(V(Q) - V(Q_N)) / d(V(D) - V(D_N))) at balance with CLK high, least of three sheets
   * -
     - swing_v
     - V(Q) with D high less V(Q) with D low, and the same for Q_N, transparent (CLK high) and holding (CLK low after the latch took each level of D). The value farthest from 0.30 V over both outputs, both modes and three sheets, printed also as swing_transparent_v and swing_hold_v.
   * -
     - vsr
     - As in mcml_and2_dc, with copies of XSC and XSCN, in the two transparent and the two holding states, printed also as vsr_transparent and vsr_hold.
   * -
     - headroom_v
     - Vds - Vdsat of the tail and of whichever device of the clock pair (XMC, XMCN) carries more current, at every point of the plane of D and CLK at 0.30 V and 0.33 V, as in mcml_and2_dc. CLK steps from high to low in 60 steps inside each of 76 levels of D, so every point starts from the one before and the latch holds what it took. D takes 75 steps, an odd count, so that no level sits at its crossing, where the latch would take no level. The nearest has D - D_N at 4 mV (4.4 mV at 0.33 V). Least over both devices, both swings and three sheets, printed also as headroom_030_v, headroom_033_v, headroom_tail_v and headroom_clock_v.
   * -
     -
     - A fresh operating point with CLK low may settle in either state, so each holding state is the last point of a dc sweep of CLK from high to low, where each point starts from the one before. The run fails unless Q follows D while transparent and the held Q - Q_N keeps at least half of the one taken at the start of the sweep, with its sign. The same holds for every level of D on both planes, and a plane fails the run as in mcml_and2_dc.
   * - mcml_bias_dc
     - tail_error_pct
     - abs(I_tail / (5 x 10 uA) - 1) x 100 with IREF from the PMOS mirror, worst over three sheets of six cells on their own supplies. They are four MCML_INV (two with A high, two with A low), one MCML_AND2 with A and B high and one MCML_DLAT transparent with D high. A two-level cell's I_tail is its supply current less its followers' current, which copies of their sinks give.
   * -
     - swing_error_pct
     - abs(swing / 0.30 - 1) x 100, worst of the replica (VDD - V(rep)), the stacked replica (VDD - V(rep2)) and the six cells, over three sheets
   * -
     - stacked_swing_v
     - VDD - V(rep2) at the typical sheet, beside replica_swing_v
   * -
     - iref_headroom_v
     - VDD - V(IREF) at the typical sheet, with IREF from the PMOS mirror
   * -
     - swing_fixed_isw_typ_v, _bcs_v, _wcs_v
     - abs(V(Y) - V(Y_N)) with a fixed 10 uA ISW, farthest from 0.30 V over the six cells, at each sheet
   * - mcml_bias_startup
     - settle_us
     - time from the start of a 10 us supply ramp until VBN, VBP and VBP2 stay within 2% of their operating-point values at full supply, with the block's cells on the bias (block_cells MCML_INV, and2_cells MCML_AND2 and dlat_cells MCML_DLAT)
   * - mcml_bias_step
     - overshoot_pct
     - The excursion of VBP and of VBP2 past its settled value after a 5% supply step up and down (10 ns edges), over that line's step. Worst of both lines and three sheets, each line with one cell (an MCML_INV on VBP, an MCML_AND2 on VBP2) and with the block's cells (block_cells MCML_INV on VBP, and2_cells MCML_AND2 and dlat_cells MCML_DLAT on VBP2), each load on its own bias. Printed also per sheet as overshoot_typ_pct, overshoot_bcs_pct and overshoot_wcs_pct, and worst over the sheets as overshoot_one_pct and overshoot_block_pct for VBP and vbp2_overshoot_one_pct and vbp2_overshoot_block_pct for VBP2.
   * -
     - vbn_overshoot_pct
     - VBN's excursion past its settled value after a 5% step of IREF up and down (10 ns edges), over the VBN step, with every cell of the block and vbn_wire (50 fF, printed as vbn_wire_ff) on VBN. Worse of the two edges and worst of three sheets, printed also per sheet as vbn_overshoot_typ_pct, vbn_overshoot_bcs_pct and vbn_overshoot_wcs_pct.
   * -
     -
     - Each window must end settled to 1% of its step, and each sheet's run must reach its end at 9 us, or the run fails. A sheet's plot is dropped once it is measured, so that a run that fails cannot be measured in its place.

The three sheets are 260, 234 and 286 ohm/sq, the ``rsh_rppd`` of ``res_typ``, ``res_bcs`` and ``res_wcs`` in ``cornerRES.lib``. The dc benches and mcml_bias_step set them with ``alterparam rsh_rppd`` and ``reset`` and print the per-sheet values as ``*_typ``, ``*_bcs`` and ``*_wcs``. The routed block holds four MCML_INV on one MCML_BIAS, so ``block_cells = 4`` is a parameter of the start-up and step benches (one instance with ``m = block_cells``) and is printed. Its VBN net runs about 150 um on Metal3, about 27 fF at the 0.18 fF/um of ``setRC.tcl`` in the flow's ihp-sg13g2 platform, and ``vbn_wire`` allows for about twice that. In the start-up bench IREF and ISW lose their current as their headroom closes, as a transistor source does, so that an ideal source does not force a node above a supply that is still ramping. The block's two-level cells on VBP2, one MCML_AND2 and one MCML_DLAT, are the parameters ``and2_cells = 1`` and ``dlat_cells = 1`` in the same way.

Two-level cells
---------------

MCML_AND2 and MCML_DLAT stack a second pair on a lower pair whose gates are shifted down by NMOS source followers, and their loads take VBP2 from the stacked replica of MCML_BIAS. Extraction renumbers a cell's devices but keeps its net names, so the benches read Vds, Vdsat and drain current from copies of the tail, the lower pair and the followers' sinks placed in the bench. Each copy is a kit device of the same W, L and fingers, and voltage-controlled sources drive its terminals from the cell's nets (``tail``, ``bs``, ``bsn``, ``up``, ``cs``, ``csn``, ``dsrc``, ``hsrc``, VBN and the output), so it draws nothing from the cell. The layouts must carry these net labels, and ``rep2`` in MCML_BIAS. A net that is missing reads 0 V through a 1 TOhm resistor in the bench, and the run stops with an ``Error:`` line that names the bench and the net.

On the schematics, where the cell's devices keep their names, the copies' Vds, Vdsat and drain current equal those of XMT, XMB, XMBN, XSB and XSBN in MCML_AND2 and of XMT, XMC, XMCN, XSC and XSCN in MCML_DLAT to within 2e-14 of the largest value over each sweep, at both corners. ``test_copies_match_the_cells_own_devices`` in ``tests/test_bench_mcml.py`` makes this comparison (``.venv/bin/python -m pytest tests/test_bench_mcml.py``, run of 2026-12-21). On the same comparison a copy of XMB 15 um wide in place of 16 um differed by 7.8% in drain current (run of 2026-12-21).

Results
~~~~~~~

The figures below come from the benches on the extracted netlists inside ``signoff run signoff/goguard.toml``, in ``.ci/run`` on a clean clone at commit 7377864, run of 2026-12-21, which ended in SIGNOFF PASS. signoff draws mismatch samples at the typical corner only, so the three-sigma rows have no slow column.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - Limit
   * - mcml_and2_dc.av (row mcml_and2_gain)
     - 2.319
     - 1.830
     - at least 1.4
   * - mcml_and2_dc.av_a, av_b
     - 2.519, 2.319
     - 2.035, 1.830
     - 
   * - mcml_and2_dc.vsr (row mcml_and2_vsr)
     - 0.9979
     - 0.9866
     - at least 0.95
   * - mcml_and2_dc.swing_v (V, row mcml_and2_swing)
     - 0.3021
     - 0.3050
     - 0.27 to 0.33
   * - mcml_and2_dc.headroom_v (V, row mcml_and2_headroom)
     - 0.0881
     - 0.0302
     - at least 0
   * - mcml_and2_dc.headroom_030_v, headroom_033_v (V)
     - 0.1004, 0.0881
     - 0.0421, 0.0302
     - 
   * - mcml_and2_dc.tail_ua
     - 50.13
     - 50.32
     - 
   * - mcml_dlat_dc.av (row mcml_dlat_gain)
     - 2.532
     - 2.086
     - at least 1.4
   * - mcml_dlat_dc.vsr (row mcml_dlat_vsr)
     - 0.9995
     - 0.9968
     - at least 0.95
   * - mcml_dlat_dc.swing_v (V, row mcml_dlat_swing)
     - 0.2989
     - 0.3048
     - 0.27 to 0.33
   * - mcml_dlat_dc.headroom_v (V, row mcml_dlat_headroom)
     - 0.0881
     - 0.0291
     - at least 0
   * - mcml_bias_dc.tail_error_pct (row mcml_bias_tail)
     - 1.64
     - 0.48
     - at most 10
   * - mcml_bias_dc.tail_error_pct, mean and three sigma of 30 samples (row mcml_bias_tail_mismatch)
     - -0.75 to 6.40
     - not run
     - at most 10
   * - mcml_bias_dc.swing_error_pct (row mcml_bias_swing)
     - 0.68
     - 2.10
     - at most 10
   * - mcml_bias_dc.replica_swing_v, stacked_swing_v (V)
     - 0.3004, 0.3003
     - 0.3050, 0.3050
     - 
   * - mcml_bias_dc.vbp_v, vbp2_v (V)
     - 0.500, 0.508
     - 0.361, 0.361
     - 
   * - mcml_bias_dc.bias_supply_ua
     - 179.7
     - 177.3
     - 
   * - mcml_bias_dc.iref_headroom_v (V, row mcml_bias_iref_headroom)
     - 0.515
     - 0.406
     - at least 0.35
   * - mcml_bias_startup.settle_us (row mcml_bias_startup)
     - 9.91
     - 9.94
     - at most 20
   * - mcml_bias_step.overshoot_pct (row mcml_bias_step)
     - 2.15
     - 0.98
     - at most 10
   * - mcml_bias_step.vbn_overshoot_pct (row mcml_bias_vbn_step)
     - 2.76
     - 2.35
     - at most 10
   * - mcml_inv_swing.swing_v, mean and three sigma of 30 samples (V, row mcml_inv_swing_mismatch)
     - 0.2778 to 0.3244
     - not run
     - 0.27 to 0.33

The two-level tails carry 50.1 uA at typ_1p20V_25C and 50.3 uA at slow_1p08V_125C (tail_ua), against 46.6 uA and 47.0 uA on the first schematics, whose tails were 24.6 um wide (schematic, run of 2026-12-21). The least headroom lies where the upper pair crosses at 0.33 V of input swing, and at slow_1p08V_125C it is 0.030 V for MCML_AND2 and 0.029 V for MCML_DLAT.

Hand calculation of the headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The operating point of mcml_and2_dc on the extracted netlists at slow_1p08V_125C on the typical sheet, with A and B high, gives the quantities below (an operating point of the bench's own deck, written by ``signoff sim signoff/goguard.toml mcml_and2_dc --corner slow_1p08V_125C``, run of 2026-12-21). Voltages are node voltages, and Vdsat comes from the copies.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Quantity
     - Value
   * - VDD, and B and A at VDD (V)
     - 1.080
   * - shift of the follower XFB at its sink's 10.4 uA (V)
     - 0.320
   * - Vgs of XMB at 49.8 uA (V)
     - 0.428
   * - Vdsat of the tail XMT (V)
     - 0.225
   * - Vgs of XMA (V)
     - 0.471
   * - Vdsat of XMB (V)
     - 0.166

The tail node sits at 1.080 - 0.320 - 0.428 = 0.332 V, so the tail keeps 0.332 - 0.225 = 0.107 V. The node ``up`` sits at 1.080 - 0.471 = 0.609 V, so XMB has Vds = 0.609 - 0.332 = 0.277 V and keeps 0.277 - 0.166 = 0.111 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Vds - Vdsat
     - hand (V)
     - bench (V)
   * - tail XMT
     - 0.107
     - 0.1070 (headroom_tail_high_v)
   * - lower device XMB
     - 0.111
     - 0.1104 (headroom_pair_high_v)

Both agree to within 1 mV. A Vdsat taken twice or a Vds read the wrong way round would move either figure by more than 0.1 V. The least values lie elsewhere on the plane of both inputs. At 0.33 V of input swing the lower pair's least, 0.030 V (headroom_pair_v), falls where A crosses with B high, because the upper pair's common source drops while its two sides share the current, and the tail's least, 0.036 V (headroom_tail_v), falls inside the plane near A - A_N = -0.13 V and B - B_N = +0.025 V.

Results
-------

Schematic level, ``signoff sim signoff/goguard.toml BENCH --corner CORNER --schematic``, run of 2026-12-20. The fast column comes from the same command on a copy of the configuration outside the repository whose only corner is fast_1p32V_m40C (ff, 1.32 V, -40 C). It is not a sign-off corner yet.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
     - Limit
   * - mcml_inv_dc.av
     - 2.467
     - 2.026
     - 2.802
     - at least 1.4
   * - mcml_inv_dc.vsr
     - 0.9995
     - 0.9968
     - 0.9999
     - at least 0.95
   * - mcml_inv_dc.swing_v (V)
     - 0.3009
     - 0.3045
     - 0.2960
     - 0.27 to 0.33
   * - mcml_inv_dc.swing_offset_v (V)
     - 0.3216
     - 0.3246
     - 0.2765
     - 0.27 to 0.33 (review row S1)
   * - mcml_bias_dc.tail_error_pct
     - 1.65
     - 0.48
     - 7.29
     - at most 10
   * - mcml_bias_dc.swing_error_pct
     - 0.41
     - 2.10
     - 1.26
     - at most 10
   * - mcml_bias_dc.iref_headroom_v (V)
     - 0.515
     - 0.406
     - 0.662
     - at least 0.35 (review row V3)
   * - mcml_bias_dc.iref_ua
     - 10.00
     - 9.90
     - 10.17
     -
   * - mcml_bias_startup.settle_us
     - 9.91
     - 9.93
     - 9.89
     - at most 20
   * - mcml_bias_step.overshoot_pct
     - 7.34
     - 6.54
     - 4.39
     - at most 10
   * - mcml_bias_step.vbn_overshoot_pct
     - 3.93
     - 3.46
     - 4.20
     - at most 10 (review row V5)

The VBP overshoot comes from the supply step itself. XCVBP carries VBP up with VDD at once, to 92% of the step at typ_1p20V_25C, and the loop then settles it at 86%. The single-cell load gives 7.17% at typ_1p20V_25C and 6.37% at slow_1p08V_125C.

Mismatch
~~~~~~~~

Rows with 30 samples, ``signoff sim signoff/goguard.toml BENCH --corner CORNER --schematic --samples 30``, run of 2026-12-20. signoff judges the mean plus and minus three sigma of the 30 values.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row (figure)
     - typ_1p20V_25C
     - slow_1p08V_125C
     - Limit
   * - mcml_inv_swing_mismatch (swing_v, V)
     - 0.2742 to 0.3224
     - 0.2814 to 0.3244
     - 0.27 to 0.33 (review row V1)
   * - mcml_bias_tail_mismatch (tail_error_pct)
     - -1.20 to 4.92
     - -0.61 to 3.17
     - at most 10 (review row V2)

swing_v is the value farthest from 0.30 V over six outputs, so its samples fall on both sides of 0.30 V and its sigma (8.0 mV at typ_1p20V_25C) is wider than that of one output. On the deck of the matching table, with the PMOS mirror as the IREF source and 300 samples at the typical sheet, one output's swing has a sigma of 6.5 mV at typ_1p20V_25C and 5.7 mV at slow_1p08V_125C, and no output of the 2400 at either corner leaves 0.27 to 0.33 V. The tail current of one cell has a sigma of 2.0% and 1.5%.

Sheet extremes (review row S4)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 12

   * - Figure
     - typ, 260
     - typ, 234
     - typ, 286
     - slow, 260
     - slow, 234
     - slow, 286
   * - av
     - 2.498
     - 2.542
     - 2.467
     - 2.040
     - 2.062
     - 2.026
   * - swing_v (V)
     - 0.3001
     - 0.2991
     - 0.3009
     - 0.3033
     - 0.3018
     - 0.3045
   * - swing_offset_v (V)
     - 0.3196
     - 0.2811
     - 0.3216
     - 0.3225
     - 0.3197
     - 0.3246
   * - swing_error_pct
     - 0.14
     - 0.30
     - 0.41
     - 1.68
     - 1.14
     - 2.10
   * - swing with a fixed 10 uA ISW (V)
     - 0.3010
     - 0.2715
     - 0.3305
     - 0.3093
     - 0.2796
     - 0.3391

With ISW matched to the sheet, the swing moves by at most 0.0027 V between the extremes, and the gain by at most 3%. With a fixed 10 uA ISW it follows the sheet, from 0.2715 V to 0.3391 V over both corners, and at fast_1p32V_m40C it is 0.2661 to 0.3247 V.

Tail offset (review row S1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the cell's tail current 5% off and VBP held by MCML_BIAS, the swing stays inside 0.27 to 0.33 V at both sign-off corners, with 8 mV to spare at typ_1p20V_25C and 5 mV at slow_1p08V_125C (+5%, res_wcs). At fast_1p32V_m40C 6.5 mV remain (-5%). A 5% tail change moves the swing by about 6.5%, where a 4.3% change moved it by 25% with the 3.6 um PMOS load alone. The load PMOS itself is not deep in triode. Its saturation voltage at the ON output is 0.28 V at typ_1p20V_25C and 0.26 V at fast_1p32V_m40C, against a drop of 0.30 V, and 0.33 V at slow_1p08V_125C. The resistor, which carries about 70% of the current, keeps the load linear.

Margins
~~~~~~~

From operating points and loop analyses of the schematic outside signoff (PSP device values, VBP loop broken at the replica input of the amplifier, VBN loop at the follower's gate, voltage and current injection), run of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Item
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - tail Vds - Vdsat in MCML_INV, A high (V)
     - 0.55
     - 0.38
     - 0.71
   * - VBP, sheets 234 / 260 / 286 ohm/sq (V)
     - 0.55 / 0.50 / 0.46
     - 0.41 / 0.35 / 0.31
     - 0.69 / 0.65 / 0.62
   * - output NMOS Vds - Vdsat, res_wcs (V)
     - 0.30
     - 0.09
     - 0.48
   * - amplifier pair Vds - Vdsat (V)
     - 0.09
     - 0.04
     - 0.14
   * - VBP loop gain (dB)
     - 29
     - 25
     - 32
   * - VBP loop unity gain (MHz), one cell / four cells
     - 15.2 / 14.6
     - 9.6 / 9.2
     - 22.3 / 21.5
   * - VBP loop phase margin (degrees), one cell / four cells
     - 72 / 72
     - 78 / 78
     - 65 / 66
   * - VBN loop gain (dB)
     - 31
     - 38
     - 30
   * - VBN loop unity gain (MHz), four cells
     - 13.2
     - 10.5
     - 15.6
   * - VBN loop phase margin (degrees), one cell / four cells
     - 79 / 68
     - 78 / 68
     - 79 / 68
   * - VBN loop phase margin (degrees), four cells and 0.95 pF more
     - 60.5
     - 60.2
     - 60.5
   * - IREF pin below VDD, ideal source (V)
     - 0.52
     - 0.40
     - 0.66

Every MCML_INV adds about 0.35 pF to VBN. With the 64 um\ :sup:`2` XCREF of these runs the VBN loop kept a phase margin of 60 degrees or more at every corner with up to 0.9 pF on VBN beyond the four cells. The routed block now puts 1.29 pF beyond four MCML_INV on VBN (the two two-level cells, the stacked replica and 50 fF of wire), which left 57.5 degrees (design review row W3), and XCREF was doubled. The VBN step row with the whole block's load is in Extracted netlists. No margin table was taken again with the larger capacitor.

Gradients between MCML_BIAS and its cells (review row V7)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each cell's tail runs from the VBN of MCML_BIAS, so the replica cannot correct a temperature or sheet difference between the two. A run outside signoff moved every device of one MCML_INV by a local temperature offset (``trise``) and its load resistors by a sheet difference (their length scaled), at both sign-off corners and all three sheets, run of 2026-12-20. A cell 1 K warmer than MCML_BIAS gains 1.1 to 1.3 mV of swing, and 1% more sheet under the cell gains 2.7 mV.

The nominal swing row holds for cells up to 15 K warmer or cooler than MCML_BIAS together with a sheet 3% off, at both corners and every sheet (0.2740 to 0.3280 V at typ_1p20V_25C, 0.2808 to 0.3269 V at slow_1p08V_125C). At 25 K it fails even on equal sheets (0.2676 V cooler, 0.3316 V warmer, typ_1p20V_25C). The three-sigma row leaves 4.2 mV below and 5.6 mV above its samples (Mismatch), so MCML_BIAS and its cells must stay within 2 K and 0.5% of sheet of each other to keep it. MCML_BIAS is therefore placed beside the cells it biases.

Extracted netlists
~~~~~~~~~~~~~~~~~~

The rows below come from ``signoff run signoff/goguard.toml`` on the netlists that ``signoff extract`` wrote, inside ``.ci/run`` on a clean clone at commit 7377864, run of 2026-12-21, with the VBP2 loop, the four-segment loads and the 8/2 um amplifier pairs in place. Every row is met. The schematic tables above of MCML_INV and MCML_BIAS (runs of 2026-12-20) predate those three changes. signoff draws mismatch samples at the typical corner only, so the three-sigma rows have no slow column. The figures of the two-level cells are in Two-level cells.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - Limit
   * - mcml_inv_dc.av (row mcml_inv_gain)
     - 2.467
     - 2.026
     - at least 1.4
   * - mcml_inv_dc.vsr (row mcml_inv_vsr)
     - 0.9995
     - 0.9968
     - at least 0.95
   * - mcml_inv_dc.swing_v (V, row mcml_inv_swing)
     - 0.3009
     - 0.3045
     - 0.27 to 0.33
   * - mcml_inv_dc.swing_offset_v (V, row mcml_inv_swing_offset)
     - 0.3215
     - 0.3246
     - 0.27 to 0.33
   * - mcml_inv_swing.swing_v, mean and three sigma of 30 samples (V, row mcml_inv_swing_mismatch)
     - 0.2778 to 0.3244
     - not run
     - 0.27 to 0.33
   * - mcml_bias_dc.tail_error_pct (row mcml_bias_tail)
     - 1.64
     - 0.48
     - at most 10
   * - mcml_bias_dc.tail_error_pct, mean and three sigma of 30 samples (row mcml_bias_tail_mismatch)
     - -0.75 to 6.40
     - not run
     - at most 10
   * - mcml_bias_dc.swing_error_pct (row mcml_bias_swing)
     - 0.68
     - 2.10
     - at most 10
   * - mcml_bias_dc.iref_headroom_v (V, row mcml_bias_iref_headroom)
     - 0.515
     - 0.406
     - at least 0.35
   * - mcml_bias_startup.settle_us (row mcml_bias_startup)
     - 9.91
     - 9.94
     - at most 20
   * - mcml_bias_step.overshoot_pct (row mcml_bias_step)
     - 2.15
     - 0.98
     - at most 10
   * - mcml_bias_step.vbn_overshoot_pct (row mcml_bias_vbn_step)
     - 2.76
     - 2.35
     - at most 10

The three-sigma swing row has 7.8 mV to spare at its lower end and 5.6 mV at its upper end. Before the loads took four segments and the amplifier pairs 8/2 um, the same row on the extracted netlists with the VBP2 loop read 0.2681 to 0.3308 V, under its lower limit (run of 2026-12-21).

Limits of use
-------------

The fixed rppd in each load carries 0.30 V / 8.3 kOhm = 36 uA by itself, so the swing can be held at 0.30 V only while the tail exceeds about 40 uA (IREF above about 8 uA at res_bcs). A sweep of IREF on this cell below that reads a swing under 0.30 V with VBP near VDD, and such points are out of range in the energy study. The upper end is set by VBP reaching the amplifier's floor.

The design review of the changed MCML design (row V6) measured the range of the energy study's fixed-cell IREF sweep on the sizes before these. At typ_1p20V_25C the load kept its PMOS on, and the output stage at least 50 mV above saturation, only for IREF from 7.9 to 14.9 uA on all three sheets (tail 40 to 75 uA), and at slow_1p08V_125C from 7.8 to 10.6 uA. The width-scaled family cannot reach 5 uA by width, because a one-tenth load PMOS would be 0.10 um wide, under the kit's 0.15 um. A one-tenth cell with a 0.15/0.39 um PMOS and a 0.5 by 160 um rppd on the nominal MCML_BIAS swung 0.242 to 0.261 V at typ_1p20V_25C, 0.258 to 0.266 V at slow_1p08V_125C and 0.229 to 0.254 V at fast_1p32V_m40C. A family member below 50 uA therefore needs a replica of its own size, or the family is built only from whole multiples of the cell.

The ISW source in the port table is part of the swing specification. A fixed ISW of 10 uA gives 0.2715 V at typ_1p20V_25C and res_bcs and 0.3391 V at slow_1p08V_125C and res_wcs, outside 0.27 to 0.33 V.

IREF needs a source that holds its current with 0.35 V across it. At fast_1p32V_m40C the tails are 7.3% high with the 8/1 um PMOS mirror, 5.6% of it from the mirror unit's drain sitting 0.19 V below the tails (Tail reference).

VBN is held by the benches to the routed block's load (four MCML_INV, one MCML_AND2, one MCML_DLAT and 50 fF of wire); a larger load was not simulated. MCML_BIAS must stay within 2 K and 0.5% of sheet of its cells for the three-sigma swing row (Gradients).

At typ_1p20V_25C the three-sigma swing row has 4.2 mV to spare at its lower end on the schematic. The sigma of 30 samples scatters by about 13% from one draw to the next, which moves each end of the row's range by about 3 mV, so any change of the netlist, extracted or not, can use up that margin. The load PMOS, which must stay at 0.26 um, sets most of the spread.
