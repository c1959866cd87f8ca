Switches, clocks and reference selects
======================================

The residue amplifier samples the input on the bottom plates of sixteen 125 fF
``cap_cmim`` capacitors a side, seven ``dac_unit`` pairs for Cs and one
``flip_unit`` pair for Cf. The top plates face the OTA inputs and are held at
vcmi by ``vg_switch`` while p1e is high. When p1e falls the top plates float and
the charge is fixed, so the later opening of the bottom-plate switches on p1
injects no signal-dependent charge. In p2 each ``dac_unit`` connects its bottom
plates to vrefp, vrefn or vcm as selected by ``dac_logic``, and ``flip_unit``
connects Cf to the outputs. ``clockgen`` derives every phase from the 10 MHz
clock. The units and the top-plate switches form one cell, ``array``
(``spice/array.spice``), which is drawn (``doc/layout.rst``), and the ``mdac``
level contains ``array``, ``core`` and ``bias``.

Devices
-------

Every device is a 1.2 V ``sg13_lv`` transistor of 0.13 um length. The p side is
listed; the n side is the same. Fingers are 4 to 12 um wide, as few as the
width allows, because the extraction writes one device a finger and every
stage run carries the drawn array: 144 devices against 499 with the former 2
to 4 um fingers. On the array's schematic, without its former wire loads, the
staircase's ``error_lsb`` read 0.151 LSB at tt, against 0.154 LSB with the
former fingers and wire loads (``record`` bench at tt, once with
``signoff/mdac.toml`` less the array's layout key and once on commit 2b84af9,
extracted core and comparators).

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - Size
     - Reason
   * - dac_unit, flip_unit
     - sampling NMOS (p1)
     - 6 um, 1 finger
     - carries the lower half of the 0.35 to 0.85 V input range, where the PMOS
       fades
   * - dac_unit, flip_unit
     - sampling PMOS (p1b), well on the input
     - 36 um, 3 fingers
     - no body effect; with the 6 um NMOS the lag of the sampled value changes
       by about 55 ps over the input range at ss, where 2 um and 12 um gave
       57.9 dB SNDR at 4.84 MHz (``doc/failures.rst``)
   * - dac_unit
     - vrefp switch PMOS (upb, dnb on the n side), well on vrefp
     - 12 um, 1 finger
     - no body effect at 0.85 V, 300 ohm at tt
   * - dac_unit
     - vrefn switch NMOS (dn, up on the n side)
     - 8 um, 1 finger
     - 200 ohm at 0.35 V at tt
   * - dac_unit
     - vcm switch PMOS (midb), well on vcm
     - 24 um, 2 fingers
     - mid-rail is the weakest level, and the well on vcm halves the resistance there
   * - dac_unit
     - vcm switch NMOS (mid)
     - 4 um, 1 finger
     - helps at tt and ff only, because its threshold with body effect reaches 0.55 V at ss
   * - flip_unit
     - flip PMOS (p2b), well on the output
     - 24 um, 2 fingers
     - about 700 ohm at mid-rail at ss, 90 ps with Cf
   * - flip_unit
     - flip NMOS (p2)
     - 4 um, 1 finger
     - carries the lower output swing
   * - flip_unit
     - output short (p1, p1b)
     - 2 um NMOS, 6 um PMOS
     - clears a 0.5 V residue well within p1
   * - vg_switch
     - top-plate NMOS (p1e)
     - 4 um, 1 finger
     - about 550 ohm at 0.3 V at ss, a 0.63 ns time constant on 1.15 pF; 8 um
       pushed the track error past 0.1 mV

The PMOS wells of the sampling, vrefp, vcm and flip switches are tied to the
input, reference or output side, so those devices need wells of their own in
layout. A bottom plate that sits up to 0.25 V above the vcm well in p1
forward-biases that junction slightly, which is harmless at these areas. In
amplify a bottom plate on vrefp sits up to 0.5 V above the sampling switch's
well on the input; the junction's current is in the device models of every
bench, but the well's capacitance to the substrate, which the input drives, is
not in the schematics, because these blocks are not drawn.

The summing node carries, a side, 1 fF of local wiring in each of the eight
units, 20 fF of routing at the ``mdac`` level and the drain junction of one
4 um NMOS, about 31 fF before the OTA input capacitance is added.

Phases
------

``clockgen`` is built from kit standard cells. A cross-coupled pair of NOR gates
makes the two phases, and each NOR is released by the far phase's driven output
through a chain of delay cells, so the gaps hold with the real loads. p1e and
lat come from one node: p1e opens the top plates and lat, its complement, drives
the fourteen comparators, so the flash starts to decide as the MDAC's charge is
fixed. p1 follows p1e by four delay cells (1.4 to 1.9 ns), so that the 36 um
PMOS sampling gates open only after every comparator has decided: opening
0.45 ns after p1e, their channel charge on the input pins turned a decision
7 mV from a threshold. p1e is not delayed behind lat, because from 0.15 ns after
lat rises the comparators kick the pins by up to 3.7 % of the input, and the
MDAC would sample part of it (``doc/failures.rst``, ``doc/flash.rst``). The
drivers are ``inv_8`` and ``buf_8`` cells.

The testbench ``clockgen`` prints the smaller of the two gaps
(nonoverlap_ns), the time by which p1e falls before p1 (early_ns), the widths
of p1 and p2, the change of the gaps from one period to the next (drift_ps),
the worst skew of p1b and p2b against their phases (skew_ps), the supply power
of the generator and its loads (power_uw), the time from clk rising to lat
falling (lat_hold_ns, the comparators' hold after the encoder's register
edge, which the row ``lat_hold`` holds to the 1.15 ns of
``flow/encoder.sdc``), and the time from lat rising to p1e falling
(lat_lead_ns, negative when p1e falls first). Figures of the clean clone of
commit 5d64435 (``signoff run signoff/mdac.toml``), the generator a schematic
loaded by the extracted array:

.. list-table::
   :header-rows: 1

   * - Corner
     - nonoverlap_ns
     - early_ns
     - p1_ns
     - p2_ns
     - power_uw
     - lat_hold_ns
     - lat_lead_ns
   * - tt
     - 1.51
     - 1.53
     - 48.97
     - 46.94
     - 30.6
     - 1.42
     - -0.01
   * - ss
     - 1.93
     - 1.88
     - 48.72
     - 46.17
     - 26.9
     - 1.84
     - -0.01
   * - ff
     - 1.29
     - 1.37
     - 49.10
     - 47.33
     - 35.7
     - 1.18
     - -0.01

p2 is about 1 ns shorter than before p1 was delayed behind p1e, and the
settling rows hold with it (README).

Reference selects
-----------------

Unit i (1 to 7) of ``dac_logic`` takes comparators a = 7 + i and b = 8 - i.
The selects are asserted only while p2 is high, and only from decided
comparators, so an undecided comparator (q and qb both low) leaves its unit's
bottom plates floating. up, dn and mid drive NMOS gates and upb, dnb and midb
drive PMOS gates. The three selects are exclusive by construction, and a bubble
gives mid.

.. list-table::
   :header-rows: 1

   * - Comparator a
     - Comparator b
     - Select
     - p-side bottom plate
     - n-side bottom plate
   * - high
     - high
     - up
     - vrefp
     - vrefn
   * - low
     - low
     - dn
     - vrefn
     - vrefp
   * - high
     - low
     - mid
     - vcm
     - vcm
   * - low
     - high
     - mid
     - vcm
     - vcm
   * - undecided
     - any
     - none
     - floating
     - floating
   * - any
     - undecided
     - none
     - floating
     - floating

Each unit uses a NAND3 for upb and dnb with an inverter for up and dn, and an
AOI22 feeding a NAND2B for midb with an inverter for mid.

Results
-------

The figures in the reasons come from the schematic with estimated wire loads
and the former finger counts, from the runs of ``signoff run
signoff/mdac.toml`` of their time (the sampling gates of 6 um and 36 um and the
top-plate switch of 4 um); the README's table gives the figures that rows hold
from the clean clone's run, on the extracted array.

The testbench ``switches`` drives the ``array`` from 50 ohm sources, with the real clocks and selects. The input
steps from one end of full scale to the other as p1 starts, after a cycle that
left the bottom plates on the opposite references, and track_error_mv is the
worst differential error of the charge held at the p1e fall. In a second
``array`` with its top plates held at vcmi, unit 1 is switched to up, dn and
mid in turn while the other units stay open, and ref_ron_ohm is the worst ratio of the voltage across a reference
switch to its current when 10 mV remain.

The testbench ``dac_logic`` loads the selects with the ``array`` and drives
the fourteen comparator outputs through 50 ohm with 0.5 ns edges. Ten cases
cover every unit in the four decided states with both comparators in time,
the same four states with one comparator deciding 8 ns after clk falls (3 ns or more into p2), and undecided
comparators. Every select is checked in p1, in p2 before and after the late
decisions, and after p2. errors counts the wrong levels, and connect_ns is the
worst time from p2 rising, or from the late decision, to the select and its
complement crossing vdd/2.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figure
     - tt
     - ss
     - ff
   * - switches
     - track_error_mv
     - 0.024
     - 0.026
     - 0.023
   * - switches
     - ref_ron_ohm
     - 353
     - 807
     - 254
   * - dac_logic
     - errors
     - 0
     - 0
     - 0
   * - dac_logic
     - connect_ns
     - 0.50
     - 0.68
     - 0.39

The figures above are those of the clean clone of commit 5d64435 on the
extracted array. Before the array was drawn, on the units' schematics with
the former fingers and estimated wire loads, the tracking error read 0.069,
0.077 and 0.060 mV; on the extracted array it is about a third of that.

The vcm switch sets ref_ron_ohm at tt (in an earlier run vrefp 298 ohm,
vrefn 203 ohm, vcm 361 ohm), and its DC resistance of about 700 ohm at ss makes it the worst there
too. At ss the figure is about twice the 400 ohm aim, which adds about 0.1 ns in series with each 125 fF unit that
selects mid.
