MCML_INV and MCML_BIAS
======================

MCML_INV is a single-level MOS current-mode inverter. An NMOS pair steers a tail current of 5 x IREF (50 uA at IREF = 10 uA) between two loads, so one output sits at VDD and the other 0.30 V below it. MCML_BIAS holds the tail current and the swing at every corner. It mirrors IREF onto VBN, and a replica half cell with an amplifier sets VBP so that the replica's low output sits ISW x 30 kOhm (0.30 V) below VDD. Every device is ``sg13_lv`` at L = 0.26 um in the signal path, twice the minimum as in section IV.h of *Comparison between MCML and CMOS Digital Circuits For Using ADS Simulation*. The schematics are ``cells/MCML_INV.spice`` and ``cells/MCML_BIAS.spice``, written apart from any layout.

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
     - tail gate, from MCML_BIAS
   * - VBP
     - input (bias)
     - load gate, from MCML_BIAS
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
     - reference current into the cell, 10 uA nominal; every tail is 5 x IREF; the pin sits 0.21 V below VDD at slow_1p08V_125C
   * - ISW
     - input (bias)
     - swing reference current out of the cell, 10 uA, never swept; the pin sits 0.30 V below VDD
   * - VBN
     - output (bias)
     - tail gate of every MCML cell
   * - VBP
     - output (bias)
     - load gate of every MCML cell
   * - VDD, VSS
     - supply
     -

Design
------

MCML_INV
~~~~~~~~

Each load is an rppd resistor of about 8.3 kOhm in parallel with a PMOS whose gate is VBP. At 0.30 V the resistor carries about 36 uA and the PMOS the remaining 14 uA, so the bias loop only trims the load. A PMOS alone, as section III of the comparison paper describes it, sits at the edge of saturation at 0.30 V, and there a 4.3% rise of tail current moved the swing from 0.300 to 0.376 V at typ_1p20V_25C (3.6 um load). Narrower loads are deeper in triode but need VBP near 0.07 V at slow_1p08V_125C, below the amplifier's floor, so the linear resistor takes most of the current instead. The nearly linear load also raises the gain at balance, because the outputs then sit lower than with a saturating load.

The tail is five fingers of the 0.64 um unit of MCML_BIAS. The pair is 16 um wide (2 um fingers), which gives Av of at least 1.98 at slow_1p08V_125C, above the 1.56 that the gain row needs at the 0.27 V swing floor.

MCML_BIAS
~~~~~~~~~

**Tail reference.** IREF flows through a copy of the cell's ON device (3.2 um, gate on VDD, so at the pair's current density) into the 0.64 um mirror unit. An NMOS source follower closes the loop from the IREF node to VBN. The unit therefore works at the same drain voltage as every tail, VDD less the pair's gate-source voltage. A plain diode-connected unit sits at about 0.5 V while the tails sit at 0.6 to 0.84 V, and at L = 0.26 um that gave tail errors of +9.0% at typ_1p20V_25C and +16.5% at fast_1p32V_m40C. A MOS capacitor on the IREF node makes that node the local loop's dominant pole.

**Swing reference.** ISW flows from VDD through three straight rppd segments in series (w 0.5 um, l 19.48 um each, 30.1 kOhm in all), so the ISW pin sits exactly ISW x R below VDD at every supply. There is no divider.

**Replica and amplifier.** The replica is one load (rppd and PMOS), one ON device with its gate on VDD and one tail, all as in MCML_INV. An NMOS pair compares the replica output with the ISW pin. Its PMOS diode loads are copied to the output, one side directly and the other through an NMOS mirror, so the output stage is a common-source NMOS with a PMOS current source, and its floor is the output NMOS's saturation voltage (0.13 to 0.22 V). VBP is the only high-impedance node of the loop. A PMOS capacitor of 32 um\ :sup:`2` (gate on VBP, source, drain and body on VDD) sets the dominant pole and makes VBP follow a supply step.

**Start-up.** Every current in MCML_BIAS and in the cells it biases is a mirror of IREF, and the replica's rppd conducts at any VBP. At power-up the replica output therefore lies below the ISW pin, and the amplifier pulls VBP down until the replica settles. No state with zero replica current exists while IREF flows, so no separate start-up device is drawn. The start-up bench shows the loop leaving every state that a supply ramp passes through.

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
     - 3.2
     - 0.26
     - 5
     - tail, five 0.64 um units
   * - XMLY, XMLYN
     - sg13_lv_pmos
     - 1.0
     - 0.26
     - 1
     - load trim, gate VBP
   * - XRY, XRYN
     - rppd
     - 0.5
     - 16
     - no bend
     - load resistor, bulk on VSS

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
     - 0.64
     - 0.26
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
     - 0.64
     - 0.26
     - 1
     - follower current
   * - XCREF
     - sg13_lv_nmos
     - 4
     - 2
     - 2
     - MOS capacitor on IREF
   * - XRSW1 to XRSW3
     - rppd
     - 0.5
     - 19.48
     - no bend
     - swing reference, in series, 30.1 kOhm
   * - XRLOAD, XRRES, XRON, XRTAIL
     - as MCML_INV
     -
     -
     -
     - replica load, ON device and tail
   * - XATAIL
     - sg13_lv_nmos
     - 0.64
     - 0.26
     - 1
     - amplifier tail, 10 uA
   * - XAREF, XAREP
     - sg13_lv_nmos
     - 2
     - 0.5
     - 1
     - amplifier pair (ISW, replica)
   * - XP1 to XP4
     - sg13_lv_pmos
     - 8
     - 1
     - 4
     - diode loads and their copies
   * - XN3, XN4
     - sg13_lv_nmos
     - 2
     - 1.5
     - 1
     - NMOS mirror, XN4 is the output stage
   * - XCVBP
     - sg13_lv_pmos
     - 8
     - 4
     - 4
     - MOS capacitor on VBP

The replica node is the net ``rep`` of MCML_BIAS. The mcml_bias_dc bench probes it as ``v(xbias.rep)``, so the layout must carry that label. MCML_BIAS draws about 97 uA from VDD, ISW included.

Hand calculation
----------------

At typ_1p20V_25C, at balance, each pair device carries 24.2 uA and its operating point gives gm = 510 uS and gds = 34 uS. The load PMOS has gds = 53 uS, and the rppd load has R = 260 ohm/sq x 16 / 0.506 + 2 x 70 ohm = 8.36 kOhm (the model gives 8.26 kOhm), or 121 uS. Then

  Av = gm / (1/R + gds,p + gds,n) = 510 / (121 + 53 + 34) = 2.45,

against av_typ = 2.451 from mcml_inv_dc. The swing is set by the replica, dV = ISW x R(XRSW1 to XRSW3). With ISW = 0.30 V over an rppd matched to XRSW1 to XRSW3 this is 0.300 V (10 uA x 30.1 kOhm with a fixed source), against swing_typ_v = 0.296 V. The difference is the amplifier's systematic offset of 4 mV. At dV = 0.30 V the load resistor takes 0.300 / 8.26 kOhm = 36.3 uA of the 50 uA tail, and the operating point shows the PMOS carrying 14.3 uA.

Benches
-------

Every bench is a plain ngspice deck in ``benches/`` that signoff runs. Figures come from port currents, port voltages and the named net ``rep``, so the decks serve for extracted netlists too. A measure that cannot be taken, or a net that is missing, stops the run with an ngspice error or an ``Error:`` line. The dc and step benches start each figure from -1 and check that it was replaced. ``tests/test_bench_mcml.py`` runs the decks' arithmetic on behavioural stand-ins.

ISW is modelled in every bench and in the MCML_INV fixture as a reference voltage of 0.30 V over three rppd segments of the same size as XRSW1 to XRSW3, mirrored into the ISW pin. This assumes that the user derives ISW from a bandgap voltage over an rppd resistor on the same die, so that the sheet spread cancels. With a fixed 10 uA instead, the swing follows the rppd sheet by plus or minus 10%. IREF is an ideal 10 uA source.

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
   * - mcml_bias_dc
     - tail_error_pct
     - abs(I_tail / (5 x IREF) - 1) x 100, worst of four MCML_INV on their own supplies, two with A high and two with A low, over three sheets
   * -
     - swing_error_pct
     - abs(swing / 0.30 - 1) x 100, worst of the replica (VDD - V(rep)) and the four cells, over three sheets
   * - mcml_bias_startup
     - settle_us
     - time from the start of a 10 us supply ramp until VBN and VBP stay within 2% of their operating-point values at full supply; block_cells MCML_INV on the bias
   * - mcml_bias_step
     - overshoot_pct
     - VBP's excursion past its settled value after a 5% supply step up and down (10 ns edges), over the VBP step; worst of one MCML_INV and block_cells MCML_INV on their own bias
   * -
     -
     - each window must end settled to 1% of the step, or the run fails

The three sheets are 260, 234 and 286 ohm/sq, the ``rsh_rppd`` of ``res_typ``, ``res_bcs`` and ``res_wcs`` in ``cornerRES.lib``. Each dc bench sets them with ``alterparam rsh_rppd`` and ``reset`` and prints the per-sheet values as ``*_typ``, ``*_bcs`` and ``*_wcs``. The routed block holds four MCML_INV on one MCML_BIAS, so ``block_cells = 4`` is a parameter of the start-up and step benches (one instance with ``m = block_cells``) and is printed. In the start-up bench IREF and ISW lose their current as their headroom closes, as a transistor source does, so that an ideal source does not force a node above a supply that is still ramping.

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
     - 2.423
     - 1.985
     - 2.772
     - at least 1.4
   * - mcml_inv_dc.vsr
     - 0.9996
     - 0.9968
     - 0.9999
     - at least 0.95
   * - mcml_inv_dc.swing_v (V)
     - 0.2948
     - 0.2973
     - 0.2913
     - 0.27 to 0.33
   * - mcml_inv_dc.swing_offset_v (V)
     - 0.2770
     - 0.3206
     - 0.2726
     - 0.27 to 0.33 (review row S1)
   * - mcml_bias_dc.tail_error_pct
     - 0.28
     - 0.20
     - 2.39
     - at most 10
   * - mcml_bias_dc.swing_error_pct
     - 1.75
     - 0.89
     - 2.89
     - at most 10
   * - mcml_bias_startup.settle_us
     - 9.91
     - 9.93
     - 9.88
     - at most 20
   * - mcml_bias_step.overshoot_pct
     - 0
     - 0.72
     - 2.06
     - at most 10

At typ_1p20V_25C VBP rises monotonically after the step up and falls monotonically after the step down, so its overshoot is exactly 0. The single-cell and block loads give 0.48% and 0.72% at slow_1p08V_125C and 1.61% and 2.06% at fast_1p32V_m40C.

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
     - 2.451
     - 2.491
     - 2.423
     - 1.996
     - 2.014
     - 1.985
   * - swing_v (V)
     - 0.2960
     - 0.2948
     - 0.2970
     - 0.2992
     - 0.2973
     - 0.3007
   * - swing_offset_v (V)
     - 0.2770
     - 0.2770
     - 0.2771
     - 0.2805
     - 0.2797
     - 0.3206
   * - swing_error_pct
     - 1.32
     - 1.75
     - 0.99
     - 0.36
     - 0.89
     - 0.88

With ISW matched to the sheet, the swing moves by at most 0.0034 V between the extremes, and the gain by at most 3%.

Tail offset (review row S1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the cell's tail current 5% off and VBP held by MCML_BIAS, the swing stays inside 0.27 to 0.33 V at both sign-off corners, with 7 mV to spare at typ_1p20V_25C (-5%) and 9 mV at slow_1p08V_125C (+5%, res_wcs). At fast_1p32V_m40C only 2.6 mV remain. A 5% tail change moves the swing by about 6.5%, where a 4.3% change moved it by 25% with the 3.6 um PMOS load alone. The load PMOS itself is not deep in triode. Its saturation voltage at the ON output is 0.28 V at typ_1p20V_25C and 0.25 V at fast_1p32V_m40C, against a drop of 0.30 V, and 0.33 V at slow_1p08V_125C. The resistor, which carries about 70% of the current, keeps the load linear.

Margins
~~~~~~~

From operating points and loop analyses of the schematic outside signoff (PSP device values, loop broken at the replica input of the amplifier), run of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Item
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - tail Vds - Vdsat in MCML_INV, A high (V)
     - 0.54
     - 0.38
     - 0.69
   * - VBP, sheets 234 / 260 / 286 ohm/sq (V)
     - 0.55 / 0.50 / 0.47
     - 0.41 / 0.35 / 0.31
     - 0.70 / 0.66 / 0.63
   * - output NMOS Vds - Vdsat, res_wcs (V)
     - 0.30
     - 0.09
     - 0.50
   * - amplifier pair Vds - Vdsat (V)
     - 0.13
     - 0.08
     - 0.17
   * - VBP loop gain (dB)
     - 27
     - 23
     - 30
   * - VBP loop unity gain (MHz), one cell / four cells
     - 17.7 / 16.9
     - 11.3 / 10.8
     - 25.5 / 24.4
   * - VBP loop phase margin (degrees), one cell / four cells
     - 77 / 78
     - 83 / 83
     - 72 / 73
   * - VBN loop phase margin (degrees), four cells
     - 85
     - 85
     - 87
   * - IREF pin below VDD (V)
     - 0.35
     - 0.21
     - 0.52

Limits of use
-------------

The fixed rppd in each load carries 0.30 V / 8.3 kOhm = 36 uA by itself, so the swing can be held at 0.30 V only while the tail exceeds about 40 uA (IREF above about 8 uA at res_bcs). A sweep of IREF on this cell below that reads a swing under 0.30 V with VBP near VDD, and such points are out of range in the energy study. The upper end is set by VBP reaching the amplifier's floor. The amplifier's systematic offset, from the different drain voltages of its mirrors, puts the swing 1.2% low at typ_1p20V_25C and 2.6% low at fast_1p32V_m40C, and most of the S1 margin goes to it. The ISW assumption above is part of the swing specification. A fixed ISW of 10 uA gives 0.27 V at res_bcs.
