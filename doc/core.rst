Core and bias
=============

The core is the residue amplifier of the stage. It contains a fully differential folded-cascode OTA with a PMOS input pair and the switched-capacitor CMFB that holds its output common mode at vcm. The bias cell supplies the OTA's gate voltages and the CMFB's reference level vctl from a constant-gm cell. The figures on this page come from the schematic with estimated wire loads unless the text says they come from the extracted core (``layout/core.py``, ``doc/layout.rst``), and the bench or run that produced each is named beside it.

OTA
---

The input pair folds into NMOS sinks at about 0.2 V. Half of each side's sink current flows in devices whose gates are on cmc, so the CMFB steers the output common mode through them. The output branches are an NMOS cascode below and a PMOS cascode and source above.

An NMOS cascode on the sg13_lv devices gives an intrinsic gain of only 20 to 30, and with the plain folded cascode the DC gain was about 50 dB at typical. Each NMOS cascode is therefore regulated by a small booster that holds its folding node at vbnc and drives the cascode gate. A PMOS source follower lifts the folding node by one gate-source voltage into an NMOS pair, because the cascode gate sits too close to the folding node for a PMOS-input booster to stay saturated. A third follower lifts vbnc the same way for the other input of both boosters. In this design vbnc is therefore the folding-node level and not a cascode gate voltage.

The output stack is sized for a swing of 0.25 V a side at 1.14 V. The output branch carries 41 uA at tt, which lowers the saturation voltage of every device in it. Because the boosters supply the cascode gain, the NMOS cascodes use L = 0.5 um for a low saturation voltage at a 0.35 V output. The PMOS cascodes are wide and 0.5 um long so that their source-gate and saturation voltages are low, and vbpc is raised until the sources keep about 30 mV above their saturation voltage at balance at ss and 0 C, which leaves the cascodes the rest of the room above a 0.85 V output (`Output headroom at the low supply`_ below). The booster pairs are narrow (W/L = 2) so that their gate-source voltage pulls the pair's common source down, which keeps the pair saturated below the cascode gate. A booster gain of about 15 still leaves the folding node about 12 mV above vbnc at tt.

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
     - 60 / 0.18 / 4
     - input pair, bulk on the tail node; 0.18 um cuts the flicker noise in the band, 15 um fingers keep the extracted core small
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
     - 32 / 0.5 / 8
     - boosted cascodes
   * - XM9, XM10
     - pmos
     - 192 / 0.5 / 12
     - cascodes on vbpc, 16 um fingers, which no bias device copies; 0.5 um for a low vdss and little gate capacitance on srcp and srcn
   * - XM11, XM12
     - pmos
     - 64 / 0.5 / 16
     - sources on vbp, 41 uA
   * - XF1, XF3
     - pmos
     - 32 / 0.5 / 8
     - followers of foldn and foldp, at half the density of their loads, so
       that the booster pairs stay 46 mV from triode at ff with wcs passives
       and 1.14 V
   * - XF5
     - pmos
     - 16 / 0.5 / 4
     - follower of vbnc, half of XF1
   * - XF2, XF4
     - pmos
     - 16 / 0.5 / 4
     - follower loads on vbp, 11 uA at tt (8.5 uA at ss, 16 uA at ff)
   * - XF6
     - pmos
     - 8 / 0.5 / 2
     - follower load on vbp, half of XF2
   * - XB1, XB6
     - nmos
     - 4 / 1 / 1
     - booster tails on vbn, 9 uA
   * - XB2, XB3, XB7, XB8
     - nmos
     - 4 / 1 / 1
     - booster pairs
   * - XB4, XB5, XB9, XB10
     - pmos
     - 2 / 1 / 1
     - booster mirror loads
   * - XCL1, XCL2
     - cap_cmim
     - 8.15 / 8.15
     - 100 fF on each output, narrows the noise bandwidth a little

Matched PMOS devices on vbp (tail, sources, follower loads and the bias cell's diodes) share L = 0.5 um and a finger width of 4 um. Note that the PMOS drain current per um of width rises by more than two times from a 24 um finger to a 4 um finger in these models, so a mirror must never mix finger widths.

CMFB
----

Each output couples to cmc through Cc (cap_cmim 6.2 um square, about 59 fF). A switched capacitor Cs of the same size sits between vcm and vctl in p1 and between the output and cmc in p2, through transmission gates of 0.5 um NMOS and 1 um PMOS at minimum length. The plus plates face cmc. In steady state the charge that Cs moves each cycle is zero only when the output common mode minus cmc equals vcm minus vctl, so the output common-mode error equals the difference between vctl and the cmc level that the OTA needs at balance.

Bias
----

A constant-gm cell with a 4 to 1 NMOS pair and an rppd resistor (1 um by 28 um, about 7.3 kohm) sets about 12 uA a branch. The resistor was 32 um (10 uA a branch) until the array was drawn: its extracted summing nodes lowered the feedback factor by about 7 %, and settling at ss read 1.007 mV (``doc/failures.rst``). Its PMOS mirror is cascoded on vbpc. The PMOS cascodes of the bias cell and of the replicas run at the current density of XM9, so the devices on vbp above them see the drain voltage of XM11. Narrower cascodes would put XP1, XP2, XP7 and XP9 into triode at ss, 1.14 V, 0 C, where the raised vbpc leaves them the least room, and would slow the start-up. XP4 is within 5 mV of triode at ff and 85 C, which only moves p2. A start-up leg (XS1 to XS3) pulls vbp down while the reference branch carries no current and turns off once it does. Diode-connected long devices give vbpc and the gate of the replica cascodes. Two replicas of one OTA half at 1/8 scale set the remaining levels. The first is a low-voltage cascode diode whose sink drains are vbnc and whose gate is vbn. The second has its vbn half driven from vbn and its other half diode-connected through a cascode, which gives vctl on a node of its own, so CMFB switching does not disturb vbn.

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
     - 48 / 0.5 / 12
     - mirror cascodes on vbpc
   * - XN1, XN2
     - nmos
     - 4 / 1 / 1, 16 / 1 / 4
     - constant-gm pair
   * - XR1
     - rppd
     - 1 / 28
     - degeneration; 32 squares gave the constant-gm cell 12 % less gm, which the drawn array's summing nodes took out of the settling at ss
   * - XS1, XS2, XS3
     - pmos, nmos, nmos
     - 0.5 / 10, 4 / 1, 1 / 0.5
     - start-up leg
   * - XP5, XN3
     - pmos, nmos
     - 5 / 1, 4 / 1
     - vbpc diode and its sink; 5 um sets the room of the PMOS sources at ss and 0 C
   * - XP6, XN4
     - pmos, nmos
     - 16 / 0.5 / 4, 1 / 2
     - replica cascode gate
   * - XP7, XP9
     - pmos
     - 28 / 0.5 / 7
     - replica sources, 1/8 of half the tail plus XM11
   * - XP8, XP10
     - pmos
     - 96 / 0.5 / 24
     - replica cascodes on vbpc
   * - XN5 to XN7, XN8 to XN10
     - nmos
     - 1/8 of the OTA half
     - replicas for vbn, vbnc and vctl

Operating point
---------------

The values below are from a scratch operating-point run of the amplify network (the stability testbench's amplify copy) at tt (1.2 V, 27 C), with the bias cell loaded by the OTA, on the schematic. It was made before the booster followers XF1, XF3 and XF5 were widened to half their loads' density, which lowers the follower outputs and the booster pairs' common source; those three values were not read again.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Input device current and gm
     - 109 uA, 1.98 mS
   * - Output branch current
     - 41 uA
   * - Sink current a side (vbn half, cmc half)
     - 72 uA, 78 uA
   * - Output common mode
     - 606 mV (605 mV at ss, 1.14 V, 0 C and at ff, 1.14 V, 85 C)
   * - vbp, vbpc, vbnc, vbn, vctl
     - 770, 591, 206, 350, 350 mV with 1 um PMOS cascodes and XP5 at 4 um; the present ones raise vbpc by 28 mV (569 to 597 mV in a scratch run of the ota_gain network at tt, schematic)
   * - cmc at balance
     - 356 mV
   * - Folding node, cascode gate
     - 217 mV, 545 mV
   * - Booster pair common source, follower outputs (shiftn, shiftr)
     - 255 mV, 647 mV, 635 mV
   * - Supply current, OTA and bias
     - 347 uA and 80 uA (0.51 mW in all) with the former 32-square resistor; 410 uA and 95 uA (0.61 mW) with 28 squares (``make power``, extracted core and array)

Results
-------

.. list-table:: Extracted core and array, clean clone of commit 212d9f2 (PMOS cascodes at 0.5 um, XP5 at 5 um)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ota_gain.dc_gain_db
     - 70.8
     - 71.6
     - 68.8
   * - stability.phase_margin_deg
     - 86.3
     - 87.5
     - 84.9
   * - stability.cm_phase_margin_deg (worse of the two phases)
     - 75.5
     - 70.6
     - 80.1
   * - stability.boost_phase_margin_deg (worse of the two phases; ota schematic with extracted wire loads)
     - 58.1
     - 59.8
     - 59.2
   * - noise.input_noise_uv at 85 C
     - 136.2
     - 130.6
     - 144.7
   * - noise.ota_noise_uv at 85 C
     - 84.4
     - 81.6
     - 90.2
   * - noise.sampled_noise_uv at 85 C
     - 106.9
     - 101.9
     - 113.2
   * - startup.time_us, 1 us and 100 us ramps
     - 0.005, 0
     - 0.16, 0
     - 0, 0
   * - startup.time_us from the zero-current state at a steady supply
     - 0.21
     - 0.27
     - 0.17

Testbench notes
---------------

The small-signal testbenches hold the summing nodes at vcmi and cmc at vctl plus the output common-mode error through noiseless 10 Mohm resistors. The cmc path comes from two VCVS, so it reproduces the level at which the switched capacitors settle. 10 Mohm is used instead of 1 Tohm because gate and off-switch leakage of about 30 pA would move these nodes by volts. Each testbench prints no figure unless both outputs are within 30 mV of 0.6 V and every drain-source drop between the OTA's labelled nets (tail, foldp, foldn, srcp, srcn, gatep, gaten and the outputs) is at least 0.1 V. The guard reads nets and not devices, so it holds on the extracted core, whose devices are renumbered. The patch tests/faults/no_dc_path.patch removes the cmc path from ota_gain, which then rails its outputs and prints no figure.

The stability testbench breaks the loops with Tian's two injections. The differential loop is broken at the OTA inputs in odd mode. The common-mode loop is broken at cmc between the CMFB and the OTA, through the core's port pair cmc (the OTA's gates) and cmfb (the CMFB's plates), which every other testbench and the stage tie together. The break works on the extracted core as on the schematic. The amplify copy carries the array (``spice/array.spice``) held in amplify with every unit up, because the lowest-resistance code leaves the least margin (the top code was 0.4 deg below the middle code at ss), and the p1 copy carries a second array held in sampling, whose output short and top-plate switches take the place of stand-in devices.

The booster loop is broken between the n-side booster output and the gate of XM7, in an amplify copy and a p1 copy like those above. Because the ota cell has no port there, this one break stays on the schematic: the testbench cuts the ota subcircuit out of ``spice/ota.spice``, adds the drawn core's extracted loads on its inner nets (``benches/boost_loop_loads.spice``), adds gaten and the cascode gate as ports, and loads the copies in a second circuit (benches/boost_loop.spice) after the first circuit's analyses. The p-side booster mirrors the n side, so one break stands for both. The same operating-point guard is applied to the second circuit. The loop gain is about 14 (23 dB) at low frequency and crosses unity near 110 MHz at tt. Narrowing the booster pairs from 16 um to 2 um raised the margin from 44.6 deg to 63.9 deg at tt, and shortening XM7 alone did not help.

The phase margin is taken at the first unity crossing and wrapped into plus and minus 180 deg, because the unwrapped phase of a common-mode loop whose gain is far below one at 1 kHz can start a full turn away.

The noise testbench integrates the differential output noise from 2.44 kHz, the lowest bin of a 4096-point record at 10 MS/s, to 10 GHz and divides it by 8. Its DC paths for the summing nodes are a resistive copy of the feedback network at a 1 ms time constant, so the feedback factor holds down to DC and no loop corner falls in the band. The amplify network is the array held in amplify with every unit at mid, whose reference switches are the noisiest path. The sampled term comes from a second array held in sampling: one 10 MHz AC run drives its summing node, whose whole capacitance C + Cp is the noise charge's capacitance when p1e opens, and the current in the input's sense source gives the eight units' capacitance C seen through their sampling gates. It adds 2kT(C + Cp)/C^2 at the simulator temperature. The rppd resistors were checked to make thermal noise in .noise.

The startup testbench ramps the supply and compares the bias cell's supply current with a second cell that is kicked with 5 uA from vbp after the ramp. The ramps couple enough into vbp to start the cell even without its start-up leg (tests/faults/no_startup_leg.patch): it then takes 3.8 us at ss on the 1 us ramp and less elsewhere (extracted core, the fault run of the clean clone of commit 711ab23). The testbench therefore also starts both cells from their zero-current state (vbp at the supply) at a steady supply (held = 1, the project row ``startup_held``). From there the cell starts in 0.17 to 0.27 us at tt, ss and ff, and without the leg it stays at zero current at tt and ss, so the row fails.

Output headroom at the low supply
---------------------------------

The output stack was checked in a scratch run of the amplify network with the bias cell at 1.14 V (schematic, not a testbench of the project). A slow servo drives the summing nodes apart until the differential output reaches 0 or 0.5 V, and the gain is the small-signal gain at that point. The margins are vds minus the model's vdss of the devices on one output.

.. list-table:: Gain in dB and margins in mV at 1.14 V
   :header-rows: 1

   * - Corner, output
     - Gain
     - PMOS cascode
     - PMOS source
     - NMOS cascode
     - Sink
   * - ss, 0 C, 0.60 V
     - 71.6
     - 276
     - 28
     - 307
     - 46
   * - ss, 0 C, 0.85 V
     - 68.7
     - 28
     - 26
     - 559
     - 47
   * - ss, 0 C, 0.35 V
     - 68.7
     - 525
     - 30
     - 54
     - 46
   * - ss, 85 C, 0.60 V
     - 68.6
     - 191
     - 44
     - 209
     - 58
   * - ss, 85 C, 0.85 V
     - 56.5
     - -54
     - 37
     - 462
     - 59
   * - ss, 85 C, 0.35 V
     - 56.5
     - 440
     - 45
     - -46
     - 57
   * - ff, 85 C, 0.60 V
     - 67.8
     - 158
     - 61
     - 212
     - 35
   * - ff, 85 C, 0.85 V
     - 52.1
     - -83
     - 47
     - 465
     - 36
   * - ff, 85 C, 0.35 V
     - 52.1
     - 406
     - 63
     - -44
     - 34

At 85 C the vdss of the PMOS cascode and source add up to more than the 0.29 V above a 0.85 V output (302 mV at ss and 320 mV at ff, where the bias current is 1.4 times its tt value), so the cascode cannot be saturated there. XP5 sets vbpc so that the PMOS sources keep at least 26 mV above their vdss everywhere, because the stability testbench's operating-point guard asks 20 mV of every device at balance, and the rest goes to the cascodes. The cascodes' 0.5 um length lowers their vdss and halves their gate capacitance on srcp and srcn. With 1 um cascodes and XP5 at 4 um the cascode was 67 mV into triode at ss, 85 C, and ``settling`` read 1.22 mV there against 0.67 mV now (extracted array, core and comparators; clean clone of commit 212d9f2 and ``doc/failures.rst``). The NMOS cascode is about 45 mV into triode at a 0.35 V output at 85 C, where its booster holds the folding node.
