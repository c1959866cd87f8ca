Core layout
===========

The core (the OTA and the switched-capacitor CMFB) is drawn as one cell, ``core``, by ``layout/core.py``. ``make layout`` writes it to ``build/layout/core.gds``, which is never committed. The script reads the width, length and finger count of every device, and the size of every MIM, from ``spice/ota.spice`` and ``spice/cmfb.spice`` by instance name, so a resize in the schematic needs no edit of the script. Only the floorplan (which instance goes where) and the order of the routing tracks are written by hand. Devices, taps and vias are the kit's SG13_dev PCells (nmos, pmos, cmim, ptap1, ntap1, via_stack), and the cell is flattened before it is written.

.. image:: plots/core_layout.png
   :width: 600
   :alt: core layout, main layers

The cell measures 116.2 um by 149.7 um (17,390 um\ :sup:`2`, the figure core.area_um2 of ``signoff run signoff/core.toml``). The picture is drawn by ``tools/layout_plot.py`` from the GDS and shows NWell, Activ, GatPoly, Metal1 to Metal5, MIM and TopMetal1.

Floorplan
---------

The devices stand in nine rows, bottom to top. The n half of the OTA (the devices on foldn, gaten, outn and the like) is placed on the left of the vertical axis and its mirror image on the right. Every matched pair is therefore placed either symmetrically about the axis or side by side. All transistors and MIMs share one orientation, so no device of a pair is rotated against its partner.

.. list-table:: Rows, bottom first
   :header-rows: 1

   * - Row
     - Devices
     - Body
   * - 1
     - XM3 to XM8, each in two halves
     - substrate (vss)
   * - 2
     - XB1 to XB3 and XB6 to XB8, with the CMFB's NMOS switches at both ends
     - substrate (vss)
   * - 3
     - XF1, XF5 and XF3
     - own n-wells on shiftn, shiftr and shiftp
   * - 4
     - XB4, XB5, XF2, XF6, XF4, XB9 and XB10, with the CMFB's PMOS switches at both ends
     - n-well on vdd
   * - 5
     - XM11 and XM12 in halves, around the input pair XM1 and XM2
     - n-well on vdd, and the input pair's own n-well on tail
   * - 6, 7
     - XM9 and XM10, each in two halves
     - n-well on vdd
   * - 8
     - XMT in two halves
     - n-well on vdd
   * - 9
     - XCSN, XCCN, XCL2, XCL1, XCCP, XCSP between two dummy MIMs
     - none

Finger widths follow the schematic. The input pair has 15 um fingers and the PMOS cascodes XM9 and XM10
16 um fingers, because the extraction writes one device for every finger and the simulation time grows with
their count: with 4 um fingers everywhere the extracted core held 350 devices, and the stage bench took
13.6 CPU minutes at tt against 6 on the schematic. The tail, the PMOS sources, the folding sinks, the NMOS
cascodes and the booster followers keep 4 um fingers, because the bias cell's mirrors and replicas have
4 um fingers and narrow-width effects shift the current of a wider finger (the output common mode moved by
65 mV when the tail alone had 20 um fingers). The extracted core now holds 272 elements.

A device that is split into halves is drawn as two PCells in parallel, each with half of the width and half of the fingers, which LVS merges into the schematic's one instance. A device whose finger count cannot be halved stops the script with a message.

Matching
--------

.. list-table:: Matched groups
   :header-rows: 1

   * - Group
     - Placement
   * - XM1, XM2 (input pair)
     - Common centroid ABBA (XM1, XM2, XM2, XM1, two 15 um fingers each) in the tail well, with a dummy at each end and an ntap on tail beyond each dummy.
   * - XM3 to XM6 (folding sinks), XM7, XM8 (NMOS cascodes)
     - One row in the order XM5 XM3 XM4 XM6 XM7 XM8 and its mirror image. The two halves of each device lie symmetrically about the axis, so all six devices share one centroid. A dummy closes each end.
   * - XM9, XM10 (PMOS cascodes)
     - Cross-coupled quad over rows 6 and 7: XM9 and XM10 halves on the diagonals, common centroid in x and y, with dummies at the row ends.
   * - XM11, XM12 (PMOS sources)
     - Halves in the order XM11 XM12 and its mirror image around the input pair, so both share the pair's centroid.
   * - XF1 and XF3, XF2 and XF4
     - Mirrored about XF5 and XF6, which sit on the axis.
   * - XB2 and XB3, XB7 and XB8 (booster pairs)
     - Side by side, each pair beside its tail (XB1, XB6), the n and p boosters mirrored, with dummies at the group ends.
   * - XB4 and XB5, XB9 and XB10 (booster loads)
     - Side by side, the two loads mirrored, with dummies at the group ends.
   * - XCL1 and XCL2, XCCP and XCCN, XCSP and XCSN
     - One row in the order XCSN XCCN XCL2 XCL1 XCCP XCSP. Each pair is mirrored about the axis with equal spacing, and a dummy MIM at each end gives the outer Cs the same neighbours as the inner caps.

Dummies have their source, drain and gate tied to the rail of their row (vss, vdd, or tail inside the input pair's well), and dummy MIMs have both plates on vss. LVS drops them as shorted devices. Devices that must match stay separate instances with their own fingers.

Wiring
------

Every source, drain and gate is brought out on Metal2 or Metal1 and joined by a vertical jog to a horizontal Metal4 track of its net in the band just below or above its row. The jogs of successive rows alternate between Metal3 and Metal5, so the jogs of two rows never meet in the band between them. Nets that have tracks in more than one band are joined by vertical Metal3 spines in a column on each side of the rows, the n half's nets on the left and the p half's on the right. The track order in each band is mirrored about nets that carry no differential signal (bias lines, supplies, clocks, tail and cmfb), so that inp and inn, outp and outn, and the other differential nets see like neighbours. Devices on the right half are drawn with their jogs at their outer end, so that the wiring of the two halves is also mirrored. MIM bottom plates are brought down on Metal5 and top plates through TopVia1 and Metal5.

Substrate and wells
-------------------

A ptap ring surrounds the cell, and ptap strips stand at the ends of rows 1 and 2 and on both sides of the booster group. The worst distance from N+ outside a well to a substrate tie is 13.1 um (the figure rules.lub_distance_um). The vdd n-well covers rows 4 to 8, with ntap1 strips (1 um wide, for NBL.a) at the row ends, beside the booster group and between the halves of XM9, XM10 and XMT. The project's script measures only LU.b; the distance from P+ areas in the well to an ntap is not measured. The wells on tail, shiftn, shiftr and shiftp are cut out of the vdd well with 1.85 um of space and carry their own ntaps.

Labels
------

Every port of ``core`` is labelled on its Metal4 track in the top cell (layer 50/25). The OTA nets that the testbenches probe (foldp, foldn, srcp, srcn, tail, gatep, gaten) are labelled too, under the name that extraction gives an inner net, which is ``xota_foldp`` for ``xota/foldp``. signoff rewrites a probe such as ``v(xcore.xota.foldp)`` to ``xcore.xota_foldp``, so the probe still reaches the net when the layout does not match and nets keep only their labels.

Extracted capacitance
---------------------

The wire loads that the schematics used to estimate (the cparasitic lines) are gone, because extraction replaces them. The table compares those estimates with the wiring capacitance in the extracted netlist of the run ``signoff run signoff/core.toml`` (``build/signoff/core/netlists/core.spice``), typed out by ``tools/wiring_caps.py``. The total adds up every extracted wiring capacitor on the net, coupling to other nets included, and the last column gives the part to vss. Device capacitances (gates, junctions, MIMs) come from the models and are not in these figures.

.. list-table:: Wiring capacitance (fF), extracted core
   :header-rows: 1

   * - Net
     - Former estimate
     - Extracted total
     - Of which to vss
   * - inp, inn
     - 5
     - 6.4, 6.4
     - 0.3, 0.3
   * - outp, outn
     - 10
     - 75.5, 74.1
     - 14.3, 15.8
   * - cmc
     - 5
     - 31.3
     - 26.9
   * - foldp, foldn
     - 3
     - 59.9, 61.2
     - 10.3, 13.4
   * - gatep, gaten
     - 2
     - 29.5, 30.7
     - 4.8, 5.6
   * - tail
     - 3
     - 79.3
     - 4.9
   * - srcp, srcn
     - 2
     - 51.7, 49.1
     - 2.6, 3.2

Much of the excess lies inside the multi-finger devices, where interleaved source and drain strips and the gate straps run side by side. XM9 and XM10 couple each output to its srcp or srcn node by 17 fF and to vbpc by 5.2 fF, the gate straps couple each output to its cascode gate (gatep, gaten) by about 10.5 fF, and the 80 fingers of XMT couple tail to vdd and vbp by 48 fF. The folding nodes run across the whole first row, because XM3 to XM8 are split about the axis, and through three bands. The track order keeps the two halves alike: the outputs differ by 1.4 fF, the folding nodes by 1.3 fF and the summing nodes by less than 0.1 fF.

The DC gain does not depend on these loads. Every testbench of ``signoff/mdac.toml`` simulates the extracted core, because the core has its layout key there. The booster loop of ``benches/stability.sp`` is the exception: it is built from the OTA schematic, and ``benches/boost_loop_loads.spice`` adds the extracted totals of this table (coupling taken to vss, rounded up) to the inner nets of its OTA copies, with the port loads in ``benches/boost_loop.spice``, so ``boost_phase_margin`` stays a schematic figure with the drawn core's wire loads.

Results
-------

.. list-table:: ``signoff run signoff/core.toml`` (build/signoff/core)
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no errors in the kit's deck
   * - lvs
     - match
   * - pex
     - extracted netlist written
   * - ota_dc_gain, extracted core
     - 71.7 dB at tt, 72.8 dB at ss, 69.4 dB at ff (at least 66)
   * - rules (own script, ``layout/rules.py``)
     - LU.b worst distance 13.1 um (at most 20), wide-line spacing errors 0
   * - fault missing_drain_via
     - caught by lvs

The planted fault ``tests/faults/missing_drain_via.patch`` leaves out the vias where the drain jogs of XM8 meet the outp track, so the drain of XM8 is left on a floating wire and LVS fails.

The testbench ``benches/ota_gain.sp`` instantiates the bias cell, which is not drawn. ``signoff/core.toml`` supplies its schematic through ``[spice] include``, because a second cell entry with an empty layout would make signoff judge the row on the schematic. In ``signoff/mdac.toml`` the bias is a cell of its own and the same deck runs unchanged.

Comparator layout
=================

The comparator is drawn as one cell, ``comparator``, by ``layout/comparator.py``, and all fourteen instances of the flash use it. ``make layout`` writes it to ``build/layout/comparator.gds``, which is never committed. The script reads every device size from ``spice/comparator.spice``, so the width, length and finger count of the input pairs are changed in the schematic alone. It stops with a message if a device and its mirror partner differ in the schematic, if the input devices have an odd finger count, or if their fingers are narrower than the 2.1 um that the tracks over them need. The transistors, taps and vias are the kit's SG13_dev PCells, and the output stage is two instances of the kit's standard cell ``sg13g2_nor2_1``, placed from the kit's GDS and left unflattened so that LVS sees the kit cell. Everything else is flattened into the top cell. The pieces that the core's script uses too (the kit's PCells, via stacks, the tie ring, labels and the writing of the GDS) are in ``layout/kit.py``.

.. image:: plots/comparator_layout.png
   :width: 600
   :alt: comparator layout, main layers

The cell measures 38.7 um by 19.7 um (763 um\ :sup:`2`, the figure comparator.area_um2 of ``signoff run signoff/comparator.toml``). The picture is drawn by ``tools/layout_plot.py`` from the GDS with the same layers as the core's.

Floorplan
---------

The cell is drawn as a left half, which holds the devices of the x side, and the mirror image of that half about the vertical axis, in which every net and device is exchanged for its partner (x for y, outx for outy, inp for inn, refp for refn, tailp for tailn, q for qb, XM1 for XM4, XM7 for XM8 and so on). A substrate tie ring centred on the axis surrounds the cell.

.. list-table:: Rows, bottom first, left half (the right half is its mirror image)
   :header-rows: 1

   * - Row
     - Devices
     - Body
   * - 1
     - input pair XM1 and XM2 with a dummy at each end, tail XM5 at the outer end
     - substrate (vss)
   * - 2
     - latch NMOS XM7, next to the axis
     - substrate (vss)
   * - 3
     - latch PMOS XM9 directly above XM7, reset devices XM13 and XM11 outward of it, an ntap at the outer end
     - n-well on vdd
   * - 4
     - ``sg13g2_nor2_1`` X1, upside down
     - its own n-well, joined to that of row 3

The NOR cells stand upside down, so that their n-wells join that of row 3 and their vss rails meet the top of the tie ring. Their vdd rails are extended along row 3 to the ntaps.

Matching
--------

.. list-table:: Matched groups
   :header-rows: 1

   * - Group
     - Placement
   * - XM1, XM2 (pair on tailp)
     - Interdigitated about their own centroid, one finger a unit in the order XM1 XM2 XM2 XM1, with a dummy of the same size at each end. Every unit has the same orientation.
   * - XM3, XM4 (pair on tailn)
     - The mirror image of XM1 and XM2 (XM4 XM3 XM3 XM4), so that XM4 takes the place of XM1.
   * - XM7 to XM14 (latch and reset)
     - Each device and its partner mirrored about the axis, with their wiring.
   * - X1, X2 (output stage)
     - Mirrored about the axis.

Dummies have their gate, source and drain on vss, and LVS drops them as shorted devices. A larger input pair keeps the same pattern: with four fingers a device the row reads XM1 XM2 XM2 XM1 XM1 XM2 XM2 XM1 between the dummies.

Each pair drives both x and y, so the x drains of the left pair must reach those of the right pair across the axis, and x and y cannot be exact mirror images of each other. The same holds for the cross-coupled latch (outx and outy) and the NOR pair (q and qb). Each of these three pairs of nets therefore crosses once on the axis, one net of the pair on a lower metal and the other on the next metal up (x on Metal2 under y on Metal3, outy on Metal1 under outx on Metal2, q on Metal2 under qb on Metal3), and all other wiring is mirrored exactly. The balance matters because the threshold is very sensitive to it. ``signoff sim`` of the bench ``comparator_nominal`` at tt on a copy of the schematic (with its former wire loads) that carried 0.3 fF more on x than on y moved the outer and centre thresholds by 2.65 mV and 2.45 mV, and the same load on outx moved them by 1.58 mV and 1.45 mV.

Wiring
------

Over the input pairs, Metal2 tracks join the sources (tailp) and the drains of each device (x and y), and two Metal2 tracks above the row join the gates (inp and refp). The gates are contacted 0.45 um beyond the active edge, above the active for the pair devices and below it for the dummies, whose sources, drains and gates go down on Metal1 to the ring. Vertical Metal3 columns join the rows: x rises from its track over the pair to the source of XM7 and, through a Metal2 track in row 3, to the drain of XM11. The drains of XM7 and XM9 lie on one column that continues to input A of the NOR cell, and the drain of XM13 joins it on a Metal2 track. The gates of XM7 and XM9 face each other across the gap between rows 2 and 3 and are joined there on Metal1. lat runs from the tail's gate up a column at the outer edge to a Metal1 bar under the reset gates, and across the axis on a Metal2 track along the bottom of the cell.

Labels
------

Every port of ``comparator`` is labelled in the top cell on the metal of its track (inp, inn, refp, refn, lat and q on Metal2, qb on Metal3, vdd and vss on Metal1). The inner nets x, y, outx, outy, tailp and tailn carry labels too, so that the extracted netlist keeps their names.

Extracted capacitance
---------------------

The wire loads that the schematic used to estimate are gone. The table compares them with the wiring capacitance of the extracted netlist of the run ``signoff run signoff/comparator.toml`` (``build/signoff/comparator/netlists/comparator.spice``). The total adds up every extracted wiring capacitor on the net, coupling to other nets included. Device capacitances come from the models and are not in these figures.

.. list-table:: Wiring capacitance (fF), extracted comparator
   :header-rows: 1

   * - Net
     - Former estimate
     - Extracted total
     - Of which to vss
   * - x, y
     - 3
     - 6.78, 6.78
     - 1.27, 1.29
   * - outx, outy
     - 3
     - 3.49, 3.51
     - 0.76, 0.82
   * - tailp, tailn
     - 2
     - 3.00, 3.00
     - 0.66, 0.66

The totals of x and y differ by 0.002 fF and those of outx and outy by 0.019 fF, which the q and qb crossing next to the NOR inputs causes. The largest single part of x is its coupling to y (2.0 fF), because the x and y tracks run side by side over the pairs and cross once more on the axis. That coupling is the same seen from either net, so it loads their difference without favouring one side and gives no offset. Its tracks over the pairs also couple x to tailp by 0.84 fF and to tailn by 0.57 fF, and y the other way round.

Results
-------

.. list-table:: ``signoff run signoff/comparator.toml`` (build/signoff/comparator)
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no errors in the kit's deck
   * - lvs
     - match, 22 devices and 9 ports
   * - pex
     - 36.1 fF of wiring
   * - comparator_systematic_offset, extracted comparator
     - 0.087 mV at tt, 0.075 mV at ss, 0.087 mV at ff (at most 0.5)
   * - rules (own script, ``layout/rules.py``)
     - LU.b worst distance 8.1 um (at most 20), wide-line spacing errors 0
   * - fault comparator_source_via
     - caught by lvs

The row ``comparator_systematic_offset`` takes the larger magnitude of two nominal offsets from ``benches/comparator_nominal.sp``, which runs comparator 14 (refp on t29 at 0.803125 V, refn on t3 at 0.396875 V) and comparator 8 (t17 and t15) alone, with ideal sources at the taps and the inputs through 50 ohm. Each trip point is found by four pairs of rising and falling ramps, the last at 0.025 mV a clock, and the offset is the mean of the rising and falling trips less the nominal threshold. The limit, 0.5 mV, is the systematic share of the 31.25 mV redundancy in the budget of ``doc/flash.rst``.

.. list-table:: Nominal offset (mV), extracted comparator, ``signoff run signoff/comparator.toml``
   :header-rows: 1

   * - Corner
     - Comparator 14 (outer)
     - Comparator 8 (centre)
   * - tt, 1.2 V, 27 C
     - 0.087
     - -0.075
   * - ss, 1.14 V, 0 C
     - 0.025
     - -0.075
   * - ff, 1.26 V, 85 C
     - 0.063
     - -0.087

The planted fault ``tests/faults/comparator_source_via.patch`` leaves out the via stack from the source of XM7 to the x column, so the sources of XM7 and of its mirror image XM8 float and LVS fails. ``tests/test_layout.py`` checks that the two halves of the drawn cell are mirror images outside the crossings, that the NOR cells stay kit instances and that every port is labelled.

Array layout
============

The switched-capacitor array of the MDAC (the seven reference units, the feedback unit and the top-plate switches of ``spice/array.spice``) is drawn as one cell, ``array``, by ``layout/array.py``. ``make layout`` writes it to ``build/layout/array.gds``, which is never committed. The script reads the model, width, length and finger count of every transistor and the size of every MIM from ``spice/dac_unit.spice``, ``spice/flip_unit.spice`` and ``spice/vg_switch.spice`` by instance name, and the units and their nets from ``spice/array.spice``. Only the floorplan (the unit order, the order of the switches in a group and the order of the tracks) is written by hand. The script stops with a message if the MIMs differ in size, if the floorplan does not place every unit of the schematic exactly once, if a group's switches are too tall for the row pitch or its tracks too many for its taps, or if a top-plate switch has more than one finger. Every transistor is one PCell with the schematic's finger count and finger width, so the extraction writes one device for each finger. The cell uses the same pieces of ``layout/kit.py`` as the core and the comparator.

.. image:: plots/array_layout.png
   :width: 600
   :alt: array layout, main layers

The cell measures 226.9 um by 115.2 um (26,146 um\ :sup:`2`, the figure array.area_um2 of ``signoff run signoff/array.toml``). The picture is drawn by ``tools/layout_plot.py`` from the GDS (``$PYTHON_EXE tools/layout_plot.py build/layout/array.gds doc/plots/array_layout.png``) with the same layers as the core's.

Floorplan
---------

The sixteen 125 fF MIMs (9.075 um square) stand in four rows of four in the middle of the cell, and a ring of twenty dummy MIMs of the same size surrounds them, so the MIMs form a square of six by six. Rows are 15 um apart. Each row holds two pairs, one in columns 0 and 1 and one in columns 2 and 3, and the p and n units of a pair stand side by side. Even rows read p n p n and odd rows n p n p, so every column holds two p and two n units and the p and n sides share one centroid in both directions. The switches of each pair stand at the end of its row, those of the left pair on the left and those of the right pair, mirrored, on the right.

.. list-table:: Unit MIMs, top row first (p is the unit's MIM on xp, n its MIM on xn)
   :header-rows: 1

   * - Row
     - Column 0
     - Column 1
     - Column 2
     - Column 3
   * - 3
     - xunit3 n
     - xunit3 p
     - xunit6 n
     - xunit6 p
   * - 2
     - xflip p
     - xflip n
     - xunit2 p
     - xunit2 n
   * - 1
     - xunit1 n
     - xunit1 p
     - xunit7 n
     - xunit7 p
   * - 0
     - xunit5 p
     - xunit5 n
     - xunit4 p
     - xunit4 n

Unit k takes comparators 7 + k and 8 - k, so the units switch in the order 1, 2, 3 and so on as the code moves away from mid-scale. Units 1 and 2, 3 and 4, and 5 and 6 therefore stand point-symmetric about the centre of the array, and unit 7 opposite the feedback pair. Every pair's centroid lies one column to the side of the centre, and half a row (units 1, 2, 7 and the feedback pair) or one and a half rows (units 3 to 6) above or below it. The centroid of the seven reference pairs lies 0.14 of a column and 0.07 of a row from the centre.

Dummies
-------

Both plates of every dummy are on vss. A TopMetal1 tab runs from the top plate to a TopVia1 just below the MIM, which lands on a Metal5 tab of the bottom plate, and Metal5 bridges join the twenty bottom plates into one ring. The bridges between the bottom dummies are widened into a band over the tracks that cross under the bottom row (see Wiring), where they meet the vss track, and the bridges between the top dummies are the mirror image of that band, so the xp and xn lines cross the same metal at both ends. LVS drops the dummies as shorted devices. The extracted netlist keeps them as twenty MIMs between vss and vss.

Summing nodes
-------------

The top plates are joined on TopMetal1 only, in the five vertical channels between the six columns of MIMs. The three inner channels carry an xp line on their left and an xn line on their right, the channel beside the left dummy column carries only xn and the one beside the right dummy column only xp. Every p unit connects through a short TopMetal1 stub to the xp line in the channel on its right, and every n unit to the xn line in the channel on its left. Each unit therefore has one stub of the same length, and each line serves the column beside it. The lines are 1.7 um wide, 3.0 um from the plates and 4.0 um from each other.

The four xn lines are joined under the bottom dummy row and the four xp lines above the top dummy row, and the lines of each net stop 1.7 um short of the other net's join. Turned by half a turn about the centre of the array, the lines and the join of xn become those of xp, and every unit has a stub of the same length, so both nets have the same length (four lines of 92.5 um, a join and eight stubs) and the same neighbours. No reference, input or select line runs along them. Two kinds of wire cross under them: the bottom-plate lines of each row on Metal4, and the tracks of the shared nets under the bottom dummy row, which the Metal5 band shields.

The top-plate switches stand on the vertical axis, xgn below the xn join and xgp above the xp join, as mirror images about the array's centre line. Each drain rises (or drops) on Metal2 to a via stack into its join, and the gates (p1e) and sources (vcmi) run on Metal4 tracks to two spines at the left edge of the cell.

Switch groups
-------------

The switches of a pair stand in one row, outermost first, in sections with their own body tie. Each n-well carries the PMOS devices whose body is its net and its own ntap on that net. Wells of different nets are 2.4 um apart (NBL.d asks 2.2 um from an ntap's buried layer to a well of another net), and the ntaps stop 3.5 um short of the next row, which keeps the buried layers of two rows more than 3.2 um apart (NBL.c).

.. list-table:: Sections of a group, outermost first
   :header-rows: 1

   * - Body
     - Reference unit
     - Feedback unit
   * - n-well on vdd
     -
     - xopp
   * - substrate
     -
     - xonp
   * - n-well on vinn
     - xspn
     - xspn
   * - n-well on vinp
     - xspp
     - xspp
   * - n-well on vrefp, on outp
     - xrpp, xrpn
     - xfpp
   * - n-well on vcm, on outn
     - xrcp, xrcn
     - xfpn
   * - substrate, with a ptap
     - xsnp, xsnn, xrnp, xrnn, xrcnp, xrcnn
     - xsnp, xsnn, xfnp, xfnn

The output short (xonp and xopp) stands outermost in the feedback group, because both its terminals need Metal2 bars at the height of the bottom-plate lines, which do not reach that far. The worst distance from N+ outside a well to a substrate tie is 10.9 um (the figure rules.lub_distance_um).

Wiring
------

The bottom-plate strips of the devices of one side are joined by a Metal2 line along the foot of the group, 0.35 um above the group's base for the unit farther from the group and 1.05 um above it for the nearer one. At the inner end of the group each line rises to Metal4, runs under the dummy column into the gap below its unit, and rises on a Metal5 stub into the bottom plate.

Every other source, drain and gate jogs on Metal3 to a Metal4 track of its net over the group, and each tap reaches its track through a via stack. The tracks lie 0.7 um apart in the order vss, vrefp, vinp, vinn, vrefn, vdd, vcm, outp, outn, p1, p1b, p2, p2b, up, upb, dn, dnb, mid, midb from the bottom, as far as the group uses them. The tracks of the shared nets end on Metal3 spines beside the groups, 1 um apart in the order p1, p1b, vss, vrefp, vinp, vinn, vrefn, vcm from the inside, with vcmi and p1e outside them on the left. The select lines and the feedback unit's outp, outn, p2, p2b and vdd run on to the edge of the cell. Under the bottom dummy row a Metal4 track of each spine net joins the left spines to the right ones, in the order vss, vcm, vrefp, vinp, vinn, vrefn, p1, p1b from the bottom, so that vss lies nearest the xn join and the clocks farthest from it. With p1 on the lowest track, the extraction gave p1 0.221 fF to xn and 0.083 fF to xp, and the stage read 0.18 mV of offset (``doc/failures.rst``); now p1 has none to either node, and p1b 0.103 fF to each. In the tracks and in the spines alike, vinp and vinn lie side by side between quiet nets, so both inputs have like neighbours. The vss spines run down to the substrate tie ring that surrounds the cell.

Every port of ``array`` is labelled in the top cell: the spine nets, vcmi and p1e on their left spines (Metal3), xp and xn on their joins (TopMetal1), and the select lines and the feedback unit's nets at the outer ends of their tracks (Metal4). The bottom plates carry labels under the names that extraction gives an inner net (``xunit1_bp``, ``xflip_fp``) on their Metal4 lines.

Extracted capacitance
---------------------

The wire loads that the schematics used to estimate are gone. The table compares them with the wiring capacitance of the extracted netlist of the run ``signoff run signoff/array.toml`` (``build/signoff/array/netlists/array.spice``). The total adds up every extracted wiring capacitor on the net, coupling to other nets included, and the last column gives the part to vss. Device capacitances (MIMs, gates, junctions) come from the models and are not in these figures. The former estimates were loads to vss: 1 fF a unit on xp and xn, 4 fF on each bottom plate, and the port loads of ``spice/mdac.spice``.

.. list-table:: Wiring capacitance (fF), extracted array
   :header-rows: 1

   * - Net
     - Former estimate
     - Extracted total
     - Of which to vss
   * - xp, xn
     - 8 (1 for each of 8 units)
     - 73.8, 74.1
     - 43.2, 43.5
   * - bp, bn of a reference unit
     - 4
     - 25.4 to 26.8, 25.9 to 27.2
     - 4.3 to 5.8, 5.0 to 6.6
   * - fp, fn
     - 4
     - 20.9, 22.7
     - 4.0, 5.8
   * - vinp, vinn
     - 20
     - 195.3, 202.8
     - 22.1, 13.0
   * - vrefp, vrefn
     - 20
     - 147.5, 159.2
     - 37.5, 14.7
   * - vcm
     - 20
     - 210.9
     - 33.2
   * - vcmi
     - 10
     - 58.5
     - 10.4
   * - outp, outn
     - 10
     - 20.3, 22.5
     - 0.9, 1.6
   * - p1, p1b
     - 30
     - 122.5, 116.6
     - 17.9, 24.3
   * - p2, p2b
     - 20
     - 11.9, 11.1
     - 1.3, 1.5
   * - p1e
     - 10
     - 57.7
     - 13.8

Of the 73.8 fF on xp, 43.2 fF go to vss (the dummies beside the outer lines and in the dummy rows, the shield bands and the substrate), 20.3 fF couple it to xn, and 9.6 fF to bottom plates, nearly all of it (0.9 to 1.1 fF each) to the bottom plates of its own eight units. That share adds alike to every unit. The coupling to xn loads the differential summing node by twice its value. An extraction of an earlier draft with the lines 1.8 um from the plates and from each other gave 34.4 fF between xp and xn and 87.4 fF in total. The wider channels now drawn cost 18.6 um of the cell's width. The two nets differ by 0.3 fF. The xn join runs 1.8 um from the TopMetal1 tabs of the bottom dummies, which the xp join does not meet.

Most of a bottom plate's total is coupling to the nets that its switches join, because the plate lines run along the strips: 6.9 fF between the bp and bn of unit 1, whose lines run 0.4 um apart along the group, and 4.7, 3.4 and 2.1 fF to vinp, vcm and vrefp. The port nets' totals are mostly coupling between neighbouring tracks and spines of other ports (62.5 fF between vinp and vinn), all of them driven nets.

Results
-------

.. list-table:: ``signoff run signoff/array.toml`` (build/signoff/array)
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no errors in the kit's deck
   * - lvs
     - match
   * - pex
     - 1,362 fF of wiring (array.wiring_fF), 144 MOS devices and 36 MIMs
   * - rules (own script, ``layout/rules.py``)
     - LU.b worst distance 10.9 um (at most 20), wide-line spacing errors 0
   * - unit_weights (worst of the seven unit steps against Vref/8, at the stage input)
     - 0.0033, 0.0030 and 0.0034 LSB at tt, ss and ff (at most 0.25; clean clone of commit 5d64435, whose bench runs at 25 MHz with the stage bench's tolerances)
   * - fault array_plate_via
     - caught by lvs

The unit-weight bench (``benches/unit_weights.sp``) drives the extracted array's selects directly and closes it around an ideal amplifier of gain 1e5, whose outputs rest on vcm in p1. One input level in each of the fifteen codes, at D x Vref/8 so that the residue stays near zero, gives each unit's two half steps, and two more cycles at code 0 and +-Vref/8 give the closed-loop gain that refers them to the input. A unit's weight is the mean of its two half steps less Vref/8, in LSB of the stage input. The weights are ratios of the array's capacitors, which the amplifier's finite gain scales alike, so the OTA is left out. The stage model takes the same bench's weights (``benches/model.py``).

The extracted netlist holds 144 MOS devices, one for each finger: 18 for each reference unit, 16 for the feedback unit with its output short, and the two top-plate switches. Its 36 MIMs are the 16 units and the 20 dummies.

The planted fault ``tests/faults/array_plate_via.patch`` leaves out the via from the Metal4 plate line of unit 1's p side to the Metal5 stub under its MIM, so that bottom plate is cut off from its switches and LVS fails. ``tests/test_layout.py`` checks that ``array`` is the only top cell of the GDS and that every port of ``spice/array.spice`` is labelled.
