Guard ring rules
================

Every goguard cell encloses its NMOS devices in a ptap ring and its PMOS devices in an ntap ring. In a row cell each ring is a rail strip, an inner strip and a bar on each side edge that straddles the cell edge, so abutted cells share one bar. In an MCML block each ring is a closed rectangle, 0.36 um wide, around its devices. The kit's DRC does not know the ring, so the rules below are stated in the project's own KLayout deck, ``rules/guard.drc``, which runs on every cell alone, on abutted rows, on each MCML block and on the routed block.

Layers
------

The deck sorts Activ by the implant and the well over it, as the row template draws them. n+ diffusion is Activ outside pSD, and no nSD is drawn.

.. list-table::
   :header-rows: 1
   :widths: 20 50

   * - Class
     - Layers
   * - ptap
     - Activ under pSD, outside NWell
   * - ntap
     - Activ inside NWell, outside pSD
   * - NMOS diffusion
     - Activ outside pSD and outside NWell
   * - PMOS diffusion
     - Activ under pSD, inside NWell

A diffusion is sorted by layers alone, so an n+ diode in the p-well counts as NMOS diffusion and must lie inside the ptap ring. A gate drawn over Activ that the deck takes for tap is caught by ring.poly.

Rules
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 50

   * - Rule
     - Value
     - Requirement
   * - ring.closed
     - 0.005 um
     - Every NMOS diffusion lies inside a hole of the ptap, and every PMOS diffusion inside a hole of the ntap and inside an NWell that holds an ntap ring. The holes are taken after the tap is shrunk by the value, so a ring that meets itself only at a point is open. A one-site cell's solid tap holds no diffusion and passes.
   * - ring.width
     - 0.30 um
     - ptap and ntap Activ are at least 0.30 um wide, measured between any two points of its edges (euclidian), so a diagonal neck counts, on each cell alone and after abutment. A butted tap, which lies inside a hole of its ring and touches a device diffusion, is not ring and is not measured.
   * - ring.poly
     -
     - No GatPoly over ptap or ntap Activ.
   * - node.space
     -
     - Not written yet. The drain diffusions of each critical pair will be held apart by a spacing that the upset study sets. The row ``library:deck:node.space`` stands in ``signoff/pending``.

A layout with no ptap or ntap Activ at all or with more than one top cell, a missing or unreadable GDS, a deck that exits with an error, and a report without a section for each rule all fail the run.

Runs
----

``make guard`` runs the deck through ``python -m goguard.guard`` on the layouts below, and ``make check`` runs it after the routed block is built. Any violation or error fails the run, and each violation is printed with its rule, the layout, its place in um and, in the abutted rows, the pair it sits in. The results go to ``build/guard/guard.txt``. ``reports/guard.txt`` is the committed copy of one run, and its header names that run.

.. list-table::
   :header-rows: 1
   :widths: 18 50

   * - Layout
     - Drawn from
   * - each cell alone
     - ``build/gds/CELL.gds``, every row cell and MCML block that ``goguard.build`` draws
   * - abutted rows
     - every ordered pair of row cells side by side, each cell upright or mirrored about its vertical axis, in three rows (upright, flipped, upright) that share the VDD and then the VSS rail; written to ``build/guard/GUARD_ABUTTED.gds``
   * - routed block
     - ``build/block/6_final.gds``, with the flow's GR_TAP endcaps, taps and fill and the MCML macros

Tests
-----

``tests/test_guard.py`` draws its cases with ``tests/cases/guard/rings.py``, a ptap ring around an NMOS and an ntap ring in NWell around a PMOS, and runs the deck on each.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Case
     - Expected
   * - closed rings, 0.30 um wide
     - pass
   * - gap of one site (0.48 um) in the ptap ring, and in the ntap ring
     - ring.closed, at the enclosed diffusion
   * - gap of 0.01 um in the ptap ring
     - ring.closed
   * - rings 0.29 um wide
     - ring.width, on every side
   * - GatPoly across the ptap ring
     - ring.poly, at the overlap
   * - solid taps without devices
     - pass
   * - no tap Activ, two top cells, a missing GDS, an unreadable GDS, an unreadable row cell for the abutted rows
     - error, run fails
   * - a report that is missing, garbled, lacks a rule's section, names an unknown rule or holds a shape that is not read
     - error, run fails

``tests/test_guard_probe.py`` holds cases drawn with ``tests/cases/guard/probe.py`` after a probe of the deck for misses and false alarms. Its cases pass a row cell with an inner bar between two device columns, a decap whose diffusions run into the side bars, an n+ diode inside the ptap ring, a 0.36 um ring of touching boxes at off-grid coordinates and a butted tap inside a whole ring, and they fail an n+ diode outside the ring, a one-site implant gap in the inner ptap strip, a ring 0.299 um wide, rings that meet at a corner point or across a 0.07 um diagonal neck, a PMOS without NWell, an NMOS inside NWell, and a PMOS in an NWell island of its own inside the ntap ring. A cell that takes its side bars from its neighbour fails alone and passes in abutment, so only the run on each cell alone holds every cell to its own ring. Four of these cases (the corner point, the neck, the NWell island and the butted tap) failed against the first form of the deck, which was changed to meet them.

The fault ``ring_gap`` in ``signoff/goguard.toml`` leaves one site (0.48 um) of GR_INV_X1's inner ptap strip out in a copy of the project (``tests/faults/ring_gap.patch``), rebuilds the cell and runs the deck, which must fail the copy and name ring.closed. signoff's faults item runs it.

Limits of use
-------------

The deck checks the ring's shape only. No rule of it checks that the ring is contacted to its rail or that the implant encloses the ring by the kit's margins. A ring whose pSD leaves a gap turns that stretch of Activ into NMOS diffusion outside the hole, so ring.closed fails it. A device in the wrong well is sorted as tap, so ring.poly fails it through its gate. An NMOS-type capacitor drawn inside NWell would fail the same way, and the kit's low-voltage devices have none.

The deck reads the kit's drawing layers by number and datatype (Activ 1/0, GatPoly 5/0, pSD 14/0, NWell 31/0), so a shape on another datatype is not seen. The abutted rows pair row cells only and stack each cell above itself, and a row cell beside an MCML block or above another cell is checked in the routed block alone.
