Core and bias
=============

The core is the residue amplifier of the stage. It contains a fully differential folded-cascode OTA with a PMOS input pair and the switched-capacitor CMFB that holds its output common mode at vcm. The bias cell supplies the OTA's gate voltages and the CMFB's reference level vctl from a constant-gm cell. Every figure on this page comes from the schematic with estimated wire loads, and the bench or run that produced it is named beside it.

OTA
---

The input pair folds into NMOS sinks at about 0.2 V. Half of each side's sink current flows in devices whose gates are on cmc, so the CMFB steers the output common mode through them. The output branches are an NMOS cascode below and a PMOS cascode and source above.

An NMOS cascode on the sg13_lv devices gives an intrinsic gain of only 20 to 30, and with the plain folded cascode the DC gain was about 50 dB at typical. Each NMOS cascode is therefore regulated by a small booster that holds its folding node at vbnc and drives the cascode gate. A PMOS source follower lifts the folding node by one gate-source voltage into an NMOS pair, because the cascode gate sits too close to the folding node for a PMOS-input booster to stay saturated. A third follower lifts vbnc the same way for the other input of both boosters. In this design vbnc is therefore the folding-node level and not a cascode gate voltage.

.. list-table:: OTA devices (W and L in um)
   :header-rows: 1

   * - Instance
     - Type
     - W / L / ng
     - Role
   * - XMT
     - pmos
     - 320 / 0.5 / 80
     - tail, 200 uA from vbp
   * - XM1, XM2
     - pmos
     - 60 / 0.13 / 12
     - input pair, bulk on the tail node
   * - XM3, XM4
     - nmos
     - 32 / 1 / 8
     - folding sinks on vbn
   * - XM5, XM6
     - nmos
     - 32 / 1 / 8
     - folding sinks on cmc
   * - XM7, XM8
     - nmos
     - 32 / 1 / 8
     - boosted cascodes
   * - XM9, XM10
     - pmos
     - 96 / 1 / 24
     - cascodes on vbpc
   * - XM11, XM12
     - pmos
     - 96 / 0.5 / 24
     - sources on vbp, 60 uA
   * - XF1, XF3
     - pmos
     - 16 / 0.5 / 4
     - followers of foldn and foldp, 16 uA to halve their noise
   * - XF5
     - pmos
     - 8 / 0.5 / 2
     - follower of vbnc
   * - XF2, XF4
     - pmos
     - 16 / 0.5 / 4
     - follower loads on vbp, at the current density of XF6
   * - XF6
     - pmos
     - 8 / 0.5 / 2
     - follower load on vbp
   * - XB1, XB6
     - nmos
     - 4 / 1 / 1
     - booster tails on vbn, 10 uA
   * - XB2, XB3, XB7, XB8
     - nmos
     - 16 / 1 / 4
     - booster pairs
   * - XB4, XB5, XB9, XB10
     - pmos
     - 8 / 0.5 / 2
     - booster mirror loads
   * - XCL1, XCL2
     - cap_cmim
     - 8.11 / 8.11
     - 100 fF on each output, narrows the noise bandwidth

Matched PMOS devices on vbp (tail, sources, follower loads and the bias cell's diodes) share L = 0.5 um and a finger width of 4 um. Note that the PMOS drain current per um of width rises by more than two times from a 24 um finger to a 4 um finger in these models, so a mirror must never mix finger widths.

CMFB
----

Each output couples to cmc through Cc (cap_cmim 6.2 um square, about 59 fF). A switched capacitor Cs of the same size sits between vcm and vctl in p1 and between the output and cmc in p2, through transmission gates of 0.5 um NMOS and 1 um PMOS at minimum length. The plus plates face cmc. In steady state the charge that Cs moves each cycle is zero only when the output common mode minus cmc equals vcm minus vctl, so the output common-mode error equals the difference between vctl and the cmc level that the OTA needs at balance.

Bias
----

A constant-gm cell with a 4 to 1 NMOS pair and an rppd resistor (1 um by 32 um, about 8.3 kohm) sets 10 uA a branch. Its PMOS mirror is cascoded on vbpc. A start-up leg (XS1 to XS3) pulls vbp down while the reference branch carries no current and turns off once it does. Diode-connected long devices give vbpc and the gate of the replica cascodes. Two replicas of one OTA half at 1/8 scale set the remaining levels. The first is a low-voltage cascode diode whose sink drains are vbnc and whose gate is vbn. The second has its vbn half driven from vbn and its other half diode-connected through a cascode, which gives vctl on a node of its own, so CMFB switching does not disturb vbn.

.. list-table:: Bias devices (W and L in um)
   :header-rows: 1

   * - Instance
     - Type
     - W / L / ng
     - Role
   * - XP1, XP2
     - pmos
     - 16 / 0.5 / 4
     - constant-gm mirror on vbp
   * - XP3, XP4
     - pmos
     - 16 / 1 / 4
     - mirror cascodes on vbpc
   * - XN1, XN2
     - nmos
     - 4 / 1 / 1, 16 / 1 / 4
     - constant-gm pair
   * - XR1
     - rppd
     - 1 / 32
     - degeneration
   * - XS1, XS2, XS3
     - pmos, nmos, nmos
     - 0.5 / 10, 4 / 1, 1 / 0.5
     - start-up leg
   * - XP5, XN3
     - pmos, nmos
     - 2.5 / 1, 4 / 1
     - vbpc diode and its sink
   * - XP6, XN4
     - pmos, nmos
     - 16 / 0.5 / 4, 1 / 2
     - replica cascode gate
   * - XP7 to XN7, XP9 to XN10
     - both
     - 1/8 of the OTA half
     - replicas for vbn, vbnc and vctl

Operating point
---------------

The values below are from the ota_gain testbench at tt (1.2 V, 27 C), with the bias cell loaded by the core.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Input device current and gm
     - 110 uA, 1.98 mS
   * - Output branch current
     - 61 uA
   * - Sink current a side (vbn half, cmc half)
     - 82 uA, 89 uA
   * - Output common mode
     - 606 mV
   * - vbp, vbpc, vbnc, vbn, vctl
     - 770, 527, 198, 360, 360 mV
   * - cmc at balance
     - 366 mV
   * - Folding node, cascode gate
     - 208 mV, 564 mV
   * - Supply current, core and bias
     - 381 uA and 85 uA (0.56 mW in all)

Results
-------

.. list-table:: Schematic, signoff sim of each testbench
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ota_gain.dc_gain_db
     - 69.5
     - 70.1
     - 67.6
   * - stability.phase_margin_deg
     - 78.2
     - 80.3
     - 74.7
   * - stability.cm_phase_margin_deg (p1 phase is the worse)
     - 55.0
     - 56.7
     - 55.5
   * - noise.input_noise_uv at 85 C
     - 143.4
     - 135.5
     - 153.2
   * - noise.ota_noise_uv at 85 C
     - 99.8
     - 93.5
     - 107.8
   * - noise.sampled_noise_uv at 85 C
     - 103.0
     - 98.0
     - 108.8
   * - startup.time_us, 1 us and 100 us ramps
     - 0.07, 0
     - 0.25, 0
     - 0, 0

A breakdown by device at ff and 85 C (a scratch copy of the noise testbench, before the output capacitors) gave the cascode boosters about 38 % of the OTA's output noise power, the input pair 29 %, the PMOS sources 14 %, the folding sinks 14 % and the cascodes 5 %. The boosters matter because the folding node has a conductance of about 0.26 mS (11 % of the input gm), so any noise voltage that a booster puts on it becomes output current. The follower currents were therefore doubled and 100 fF placed on each output, which narrows the noise bandwidth that the settling at 10 MS/s does not need. The OTA part is still above its 85 uV share, and only the total is held to the specification. Note that in the ``.noise`` per-device summary the total of each OSDI MOS device reads about 1e10 too large, while its components (idid, igig, flicker) add up to the output noise, so a breakdown must be built from the components.

Testbench notes
---------------

The small-signal testbenches hold the summing nodes at vcmi and cmc at vctl plus the output common-mode error through noiseless 10 Mohm resistors. The cmc path comes from two VCVS, so it reproduces the level at which the switched capacitors settle. 10 Mohm is used instead of 1 Tohm because gate and off-switch leakage of about 30 pA would move these nodes by volts. Each testbench prints no figure unless both outputs are within 30 mV of 0.6 V and every OTA device has at least 20 mV between vds and vdsat. The patch tests/faults/no_dc_path.patch removes the cmc path from ota_gain, which then rails its outputs and prints no figure.

The stability testbench breaks the loops with Tian's two injections. The differential loop is broken at the OTA inputs in odd mode. The common-mode loop is broken at cmc between the CMFB and the OTA, which needs the ota and cmfb cells placed separately, so their wire loads are repeated in the testbench. The p1 copy has shorted outputs, no load, and Cs on vcm and vctl.

The noise testbench integrates the differential output noise from 1 MHz to 10 GHz and divides it by 8. It measures the capacitance of eight units and the summing-node capacitance of a p1 copy at 10 MHz (72 fF at tt, of which 20 fF is the estimated wire and switch load), and adds 2kT(C + Cp)/C^2 at the simulator temperature. The rppd resistors were checked to make thermal noise in .noise.

The startup testbench ramps the supply and compares the bias cell's supply current with a second cell that is kicked with 5 uA from vbp after the ramp. Without the start-up leg (tests/faults/no_startup_leg.patch) the cell still starts at tt and ff, because the ramp couples into vbp. At ss it stays near zero on the 1 us ramp (no figure) and takes 16.7 us on the 100 us ramp, so the row fails there.

Output headroom at ss
---------------------

The saturation margins of the output stack (vds minus vdsat) were swept in a DC run at ss, 1.14 V and 0 C, with the bias cell and the outputs forced to 0.6 V plus and minus a swing of up to 0.25 V per side.

.. list-table:: Margins in mV, ss, 1.14 V, 0 C
   :header-rows: 1

   * - Output
     - PMOS cascode
     - PMOS source
     - NMOS cascode
     - Sink
   * - 0.60 V
     - 258
     - 28
     - 302
     - 37
   * - 0.85 V
     - 10
     - 25
     - 555
     - 38
   * - 0.35 V
     - 508
     - 30
     - 48
     - 37

Every device stays saturated over the swing, but only by 10 mV for the PMOS cascode at the top, so the gain at plus and minus 0.25 V per side is not yet shown. The run forces the outputs through ideal sources and is not a testbench of the project.
