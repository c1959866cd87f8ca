Flash
=====

The flash resolves the 3.5-bit stage code. Fourteen identical dynamic comparators (``spice/comparator.spice``) sit on one resistor ladder (``spice/ladder.spice``), and ``spice/flash.spice`` connects them. Every comparator latches on the rising edge of ``lat``, which comes from the same node as p1e, the MDAC's top-plate phase. The flash decides on the input 0.44 to 0.73 ns after lat rises, and the MDAC's sampled value matches the input 0.39 to 0.86 ns before it (``make aperture`` at tt, ss, ff and ss with 85 C; the skew below).

Ladder
------

The ladder is 32 equal rppd segments between vrefp and vrefn. Each segment is about 100 ohm, so the ladder draws 156 uA from the references at 0.5 V. Taps are numbered by segment, with t0 at vrefn and t32 at vrefp. The odd taps t3 to t29 are brought out, and t(16 + m) sits m x 15.625 mV above the 0.6 V common mode.

Every tap that feeds a comparator carries a 1 pF cap_cmim to vss. A comparator draws a burst of charge from its reference gates as it starts to integrate. The tap resistance is up to 800 ohm (t15, t17), and without the capacitor that burst moves the tap by tens of mV while the decision is being made.

Comparator
----------

The comparator weighs (inp - inn) - (refp - refn). Comparator j takes refp = t(16 + m) and refn = t(16 - m) with m = 2j - 15, so its threshold is m x 31.25 mV.

Its first stage is a StrongARM latch with two NMOS input pairs. Each pair has its own tail. One pair compares inp with refp and the other compares refn with inn, and both pairs drive the same two integrating nodes. At any threshold each pair therefore sees only half of (Vin - threshold), and the pair gains set the offset but never the threshold. At the outer thresholds (comparator 14 at +406.25 mV) one pair sits at a 0.803 V common mode and the other at 0.397 V. Because the tails are separate, the low pair still conducts (about 4 uA per device at ss, 0 C) and adds its gain to the decision.

The tails are deliberately weak (0.5 um by 1 um). A fast tail pulls the pair sources down within tens of ps, and the gate current that this causes through the 50 ohm input source moved the outer thresholds outward by more than 7 mV in the flash testbench. With slow tails the integration lasts longer, the kickback is spread over the decision, and the latch offset is divided by a larger first-stage gain.

A cross-coupled NOR pair follows the latch. While ``lat`` is low both latch outputs are precharged high, so q and qb are both low. The first latch output to fall sets its side and locks out the other, so exactly one of q and qb rises once the comparator has decided, and both return low when ``lat`` falls.

.. list-table:: Comparator ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - input
     - stage input
   * - refp, refn
     - input
     - ladder taps t(16 + m), t(16 - m)
   * - lat
     - input
     - low resets, rising edge decides
   * - q, qb
     - output
     - q high when (inp - inn) > (refp - refn), both low until decided
   * - vdd, vss
     - supply
     - 1.2 V, ground

.. list-table:: Comparator devices
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - input pairs XM1 to XM4
     - sg13_lv_nmos 6 um / 1 um, 2 fingers
     - 6 um2 a device for about 2.3 mV threshold sigma per pair
   * - tails XM5, XM6
     - sg13_lv_nmos 0.5 um / 1 um
     - slow source pull-down, less kickback and more first-stage gain
   * - latch XM7 to XM10
     - lv NMOS and PMOS 2 um / 0.2 um
     - longer than minimum for matching
   * - precharge XM11 to XM14
     - sg13_lv_pmos 1 um / 0.13 um
     - reset within the 50 ns low phase of lat
   * - set-reset stage
     - two sg13g2_nor2_1
     - both outputs low until decided, then exactly one high
   * - ladder segment
     - rppd 4 um / 1.27 um
     - 100 ohm, wide for matching and small end resistance
   * - tap decoupling
     - cap_cmim 25.8 um x 25.8 um
     - 1 pF, holds the tap through the decision

Results
-------

The comparator is the extracted ``comparator`` cell in every figure below; the ladder and the flash level are schematics. The nominal rows come from ``signoff sim signoff/mdac.toml comparator --corner tt,ss,ff --samples 0`` on this tree, and the mismatch rows from the 30 fixed-seed samples of ``signoff run signoff/mdac.toml`` on this tree (row ``comparator_offset``). The comparator testbench (``benches/comparator.sp``) runs comparators 14 and 8 on a real ladder with references through 2 ohm and 100 pF, inputs through 50 ohm, and ``lat`` from a kit buffer. Each trip point is found by three pairs of rising and falling ramps of one decision per clock, the last at 0.1 mV a clock. The offset is the mean of the rising and falling trips less the nominal threshold.

.. list-table:: Comparator offset, ``benches/comparator.sp``, extracted comparator
   :header-rows: 1

   * - Case
     - Comparator 14 (outer)
     - Comparator 8 (centre)
   * - tt, nominal
     - -2.1 mV
     - -0.25 mV
   * - ss, nominal
     - -2.0 mV
     - -0.25 mV
   * - ff, nominal
     - -2.1 mV
     - -0.25 mV
   * - tt, 30 mismatch samples, mean
     - -1.96 mV
     - -1.29 mV
   * - tt, 30 mismatch samples, sigma
     - 4.55 mV
     - 3.51 mV

The comparator alone with ideal sources at its taps reads at most 0.087 mV (``signoff/comparator.toml``), so the -2.1 mV at the outer threshold on the ladder is what this bench's ladder and references add; the redundancy budget below counts it as the ladder and reference share.

The rising and falling trips agree within the 0.1 mV resolution of the last ramp, so the hysteresis is not resolved. The specification's limit on the offset sigma is 8 mV.

The flash testbench (``benches/flash.sp``) runs the whole flash with its own ladder and drives the input 7 mV above and 7 mV below every threshold, one level a clock, alternating between the two ends of the range. Every comparator is read 10 ns after each latch edge, and any comparator that is undecided or on the wrong side counts as a wrong decision. The last level is 1 mV above the threshold of comparator 8, and the decision time is measured there from ``lat`` rising to q rising. The power is that of the 14 comparators from vdd, without the phase generator and the reference current. ``lat`` comes from the stage's own ``clockgen``, whose other phases carry lumped estimates of the switch gates that they drive in the stage.

The ladder, the flash level and the input sources of this testbench (``benches/flash_drive.spice``) are regular netlists typed out by ``tools/flash_netlists.py``, and each says so in its first line.

.. list-table:: Flash, ``benches/flash.sp``, extracted comparators, ``signoff run signoff/mdac.toml`` on this tree
   :header-rows: 1

   * - Corner
     - Wrong decisions (of 392)
     - Decision time at 1 mV
     - Power at 10 MHz
   * - tt, 1.2 V, 27 C
     - 0
     - 1.49 ns
     - 31 uW
   * - ss, 1.14 V, 0 C
     - 0
     - 1.95 ns
     - 26 uW
   * - ff, 1.26 V, 85 C
     - 0
     - 1.33 ns
     - 39 uW

The planted fault ``tests/faults/comparator_tap.patch`` takes the upper reference of comparator 11 from t25 instead of t23, which raises its threshold by 31.25 mV. The stage would absorb that inside its redundancy, but the flash testbench counts one wrong decision at every corner, so the row ``flash_decisions`` fails (faults check of the same signoff run).

Redundancy budget
-----------------

The stage's residue is 8 (Vin + Vos) - D Vref, and the back end takes +-0.5 V of it, so the MDAC's sampled input may lie 31.25 mV beyond the threshold that the flash decided on before the residue overruns. That 31.25 mV is shared by everything that moves a decision away from the MDAC's sampled value, and by the MDAC's own offset Vos, which shifts the residue one for one. The table closes it from measured figures for a full-scale input of 0.48 V peak at the 1 MHz band edge (3.0 mV/ns at its steepest) and near Nyquist at 4.84 MHz (14.6 mV/ns).

.. list-table:: Redundancy budget (mV of the 31.25 mV)
   :header-rows: 1
   :widths: 30 12 12 46

   * - Share
     - 1 MHz
     - 4.84 MHz
     - Basis and run
   * - comparator random offset
     - 16.8
     - 16.8
     - 3.7 sigma of the outer threshold's 4.55 mV (centre 3.51 mV), since all fourteen comparators must lie inside it; 30 fixed-seed samples of ``comparator`` on the ladder at tt, extracted comparator (``signoff run signoff/mdac.toml``, row ``comparator_offset``)
   * - comparator systematic offset
     - 0.5
     - 0.5
     - the limit of ``comparator_systematic_offset`` in ``signoff/comparator.toml``; the extracted comparator alone reads at most 0.087 mV at tt, ss and ff
   * - ladder and reference
     - 2.1
     - 2.1
     - nominal offset of comparator 14 on the ladder with the references through 2 ohm, extracted comparator: -2.1, -2.0 and -2.1 mV at tt, ss and ff at the outer threshold, -0.25 mV at the centre (``signoff sim signoff/mdac.toml comparator --corner tt,ss,ff --samples 0``) on the comparator testbench, with two comparators on the input. In the whole stage, comparators 1 and 14 decided on the wrong side 3 mV beyond their thresholds at tt, ss and ff, so this share is larger there
   * - stage offset
     - 4.6
     - 4.6
     - 3 sigma of the reconstructed stage offset in ``make mismatch`` (1.54 mV sigma, 20 samples, tt)
   * - kick that the MDAC samples
     - 0
     - 0
     - p1e and lat come from one node, and the MDAC's instant lies 0.53 to 0.86 ns before lat rises, while the comparators kick the pins only from 0.15 ns after it. With p1e one or two delay cells behind lat the kick was 2.7 and 7.6 mV at -0.5 V (``benches/kick.py`` on two ``record`` staircases at tt, ``signoff/attempts/sampling_skew_*.txt``)
   * - left for the skew
     - 7.2
     - 7.2
     - 31.25 mV less the shares above
   * - skew allowed
     - 2.38 ns
     - 0.49 ns
     - what is left, divided by the slope
   * - skew measured
     - 4.7
     - 22.8
     - 1.56 ns at ss with 85 C, the worst; 1.49 ns at ss, 1.09 ns at tt and 0.83 ns at ff (``make aperture``, extracted core and comparators)

At the 1 MHz band edge the budget closes with 2.5 mV to spare at ss with 85 C only with the comparator testbench's ladder share. With the whole stage's outer thresholds, it is not shown to close. Near Nyquist it does not: the skew at ss uses 21.8 mV (22.8 mV with 85 C) where 7.2 mV is left, so a full-scale input near 4.84 MHz can overrun the back end where a comparator's offset lies near 3.7 sigma. The stage meets its sine rows there because the nominal comparators sit near their thresholds (``stage_sine_nyquist``, 66.9 dB at ss). The row ``sampling_skew`` holds the skew at ss to the 0.49 ns that the budget allows at 4.84 MHz, and it stands unmet in ``signoff/pending`` after three recorded attempts. A larger input pair cannot close the budget alone: with the skew as it is, the comparators' random share would have to fall to 2.3 mV (sigma 0.6 mV). Closing it needs the MDAC to sample after lat without the kick, that is a comparator whose input pairs do not kick the pins in proportion to the input.
