locus-mdac first stage
======================

locus-mdac is the first stage of a 10-bit, 10 MS/s pipeline ADC on IHP SG13G2
at 1.2 V. A 15-level flash of fourteen dynamic comparators on an rppd ladder
resolves 3.5 bits, and a flip-around switched-capacitor MDAC subtracts the
decision and amplifies the residue by 8 for the back end. The residue
amplifier is a fully differential PMOS-input folded-cascode OTA with
gain-boosted NMOS cascodes, and a switched-capacitor CMFB holds its output
common mode. A ones-counting encoder registers the comparators at the end of
each amplify phase and gives the stage code D to the back end one cycle later.
The OTA and the CMFB are drawn as one cell (``core``), the comparator as
another (``comparator``, fourteen instances) and the MDAC's units with their
switches as a third (``array``); the other analog blocks are schematics with
estimated wire loads, and the encoder is synthesised and routed on
sg13g2_stdcell.

Every figure on this page names its source: the extracted array, core and
comparators (the stage simulated with the drawn cells extracted and the other
blocks as schematics), the extracted core and comparators of the runs made
before the array was drawn (the aperture and frequency tables and the plots
other than the settling plot, with the former 32-square bias resistor), a
schematic, the stage model, the encoder's RTL or its routed layout. The tables
are typed out by ``tools/datasheet.py`` and the plots drawn by
``tools/plots.py``, each from the run that its caption or the first line of
its table file names.

Block diagram
-------------

::

   clk --> clockgen --+-- lat -----------------+
                      +-- p2 -------------------------------+
                      +-- p1 p1b p1e p2 p2b ----------------------------------------+
                                               v            v                       v
   vinp, vinn --+----------------------------> flash -----> dac_logic ----------> mdac --> outp, outn
                |                          q, qb x 14   |   up, dn, mid x 7         ^
                |                                       +--> encoder --> code[3:0]  |
                +-------------------------------------------------------------------+
   flash: ladder and 14 comparators; mdac: array (7 dac_unit, flip_unit, vg_switch), core, bias

In p1 the bottom plates of all sixteen 125 fF units track the input and the
top plates sit at vcmi. p1e falls 1.4 to 1.9 ns before p1, which fixes the
charge and latches the comparators on the same edge. In p2 the feedback unit
flips onto the output and each DAC unit connects to vrefp, vrefn or vcm once
both of its comparators have decided. The residue is 8 Vin - D Vref, with
D = (comparators high) - 7. A pairwise tri-level DAC applies exactly that D
for any pattern of the flash, bubbles included, and the encoder counts ones
so that its code is the one the DAC applied.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - input
     - differential input, 0.6 V common mode, +-0.5 V full scale
   * - outp, outn
     - output
     - residue, 0.6 V common mode, for a 0.4 pF-a-side next-stage sampler
   * - vrefp, vrefn
     - input
     - references, 0.85 V and 0.35 V (Vref = 0.5 V), 156 uA into the ladder
   * - vcm
     - input
     - 0.6 V, output common mode and mid level of the DAC
   * - vcmi
     - input
     - 0.3 V, top-plate and OTA input common mode
   * - clk
     - input
     - 10 MHz clock, high in p1; the encoder registers on its rising edge
   * - q1..q14, qb1..qb14
     - output
     - comparator decisions, both low while undecided
   * - rst_n
     - input
     - encoder reset, asynchronous, active low
   * - code[3:0]
     - output
     - encoder output, the number of comparators high (0 to 14), so D = code - 7
   * - vdd, vss
     - supply
     - 1.2 V, ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C
   * - Clock frequency
     -
     - 10
     -
     - MHz
   * - Input band
     - 0
     -
     - 1
     - MHz
   * - Input source impedance
     -
     - 50
     -
     - ohm
   * - Reference buffers' output resistance
     -
     - 2
     -
     - ohm

The corners signed off are tt (1.2 V, 27 C), ss (1.14 V, 0 C, wcs passives)
and ff (1.26 V, 85 C, bcs passives). Noise is judged at 85 C at every corner.
The crossings of ss at 85 C, ff at 1.14 V and passives against transistors
were each run once by hand and are recorded in the README. Settling is also
held at 1.14 V and 85 C with wcs passives on ss and ff devices, the crossings
where the output stack has the least room (``signoff/hot_low_supply.toml``):
it reads 0.668 and 0.478 mV there against 1 mV (clean clone of commit
212d9f2, extracted array, core and comparators).

Electrical characteristics
--------------------------

Min and Max are the least and greatest figure over tt, ss and ff, and Typ is
the figure at tt. A row that a specification limit or a project row holds at
fewer corners gives that corner only, and a mismatch row gives its worst
sample. The reconstruction uses an ideal back end that shares the reference,
Vin = (D Vref + Vres) / 8, in 10-bit LSB (0.977 mV), with D from the encoder
in every stage run.

.. include:: datasheet/characteristics.rst

SNDR against input frequency
----------------------------

The stage bench with a coherent 0.48 V peak sine in 64 samples after ten at
zero, at 1 to 31 cycles (0.16 to 4.84 MHz) and at tt, ss and ff, reconstructed
by an ideal back end that takes a residue of +-0.5 V and clips beyond it, so
that a residue overrun costs SNDR. With a moving input the flash decides on
another instant's input than the MDAC samples, so a code may differ from the
ideal one while its residue stays inside the back end's range; the sine's
reconstruction therefore refuses no code, and counts the clipped samples
instead. The bench checks the stimulus ahead of the 50 ohm sources, whose
own SNDR must be far above the stage's, and takes the errors against the pins:

.. include:: datasheet/frequencies.rst

.. image:: plots/sndr_frequency.png

The project's rows hold 62 dB at ss on short records that fit the CI time:
``stage_sine`` at 1.0345 MHz (3 cycles in 29 samples) and
``stage_sine_nyquist`` at 4.83 MHz (14 cycles in 29 samples).

Sampling instants
-----------------

The ``aperture`` bench (``make aperture``, the bench ``aperture_sweep`` of
``signoff/datasheet/aperture.toml``) ramps the input at 10 mV/ns through
comparator 8's threshold at a different time in each cycle. The flash's
instant is where its decisions change side, and the MDAC's is where the line
fitted to the pins before lat rises equals the value that the residue gives.
Both count from lat rising:

.. include:: datasheet/aperture.rst

The flash decides about 0.5 to 0.6 ns after lat rises, and the MDAC's sampled
value lags the pins by the sampling network's time constant, which grows at
ss. p1e and lat come from one node: with p1e delayed behind lat the MDAC
sampled the comparators' kick, up to 1.6 % of the input, which broke the
stage's accuracy (``doc/failures.rst``). The redundancy budget of
``doc/flash.rst`` closes at the 1 MHz band edge only with the comparator
testbench's ladder share, which the whole stage exceeds, and not near Nyquist, where
the skew at ss uses 21.8 mV of full-scale redundancy against 7.2 mV left; the
row ``sampling_skew`` stands unmet in ``signoff/pending``.

Mismatch
--------

``make mismatch``: the stage at tt with every device's mismatch (transistors,
MIM capacitors, the ladder and the real flash) in 20 fixed-seed samples,
extracted array, core and comparators, the encoder beside the stage, on the
circuits of commit 212d9f2. Sample 19 stopped with 'timestep too small' and
gave no figure. The table is the one that ``tools/mismatch_table.py`` typed
out of that run, over the other 19 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Least
     - Mean
     - Sigma
     - Greatest
   * - worst reconstruction error (error_lsb)
     - LSB
     - 0.2426
     - 1.105
     - 0.937
     - 3.767
   * - largest step at a transition, less the fitted slope (step_lsb)
     - LSB
     - 0.1016
     - 0.1781
     - 0.0398
     - 0.278
   * - largest deviation from the best-fit line (fit_deviation_lsb)
     - LSB
     - 0.1072
     - 0.178
     - 0.0378
     - 0.2452
   * - gain error, slope of the best-fit line (gain_error_pct)
     - %
     - -0.02378
     - -0.007253
     - 0.00883
     - 0.009696
   * - output common mode from 0.6 V (cm_error_mv)
     - mV
     - 0.8224
     - 5.308
     - 3.25
     - 10.86
   * - stage offset, input-referred (offset_mv)
     - mV
     - -2.731
     - 0.07232
     - 1.29
     - 3.492
   * - OTA input offset (ota_offset_mv)
     - mV
     - -2.946
     - -0.06362
     - 1.09
     - 2.312
   * - largest residue, differential (residue_peak_mv)
     - mV
     - 503.1
     - 509.7
     - 7.33
     - 530.6

The worst reconstruction error is over 1 LSB in 7 of the 19 samples, because
the stage's offset (sigma 1.29 mV at the input) adds one for one; offset trim
is later work, and these samples stand in ``signoff/pending``. The three
samples of the row ``stage_mismatch`` in CI are the first three here and meet
it. The largest step at a transition is at most 0.28 LSB, so mismatch moves
the stage's offset but does not break its transfer at a threshold.

Timing
------

The phases come from ``clockgen``, driven by clk. The comparators latch when
lat rises (p1e falling) and stay decided until lat falls after the next clk
rising edge. The encoder registers q1 to q14 on that clk rising edge, which
ends p2, so its code for a cycle is valid from just after the edge that ends
the cycle's amplify phase until the next one: one cycle of latency. The
encoder's inputs are constrained to arrive 55 ns after the clk edge that
starts their cycle, and to hold until lat falls (1.15 ns after clk, the row ``lat_hold``; 1.17 ns
at ff);
its output is given 50 ns of the next period, the rest being the back end's.

.. include:: datasheet/timing.rst

Power
-----

Supply power by block over six cycles of a full-scale staircase, from the
``power`` bench of ``signoff/datasheet/power.toml`` (``make power``). At tt
the total from vdd is 0.04 % above the stage bench's ``power_mw`` in the
clean clone of commit f1debd0 (680.1 against 679.8 uW); the two average over
different windows. The bias resistor of 28 squares, which the drawn array's
summing nodes asked for, raised the total at tt from 572 to 680 uW. The encoder's
power is not included: it runs as RTL beside the stage. The reference power
is drawn from the bench's reference buffers, not from vdd.

.. include:: datasheet/power.rst

Area
----

The cells drawn so far, from ``signoff run`` of their configurations
(``doc/layout.rst``):

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area (um2)
   * - ``array`` (sixteen units, their switches and twenty dummies)
     - 226.9 by 115.2 um
     - 26,146
   * - ``core`` (OTA and CMFB)
     - 116.2 by 149.7 um
     - 17,390
   * - ``comparator``, 14 instances
     - 763 um2 each
     - 10,682
   * - drawn so far
     -
     - 54,218

The encoder's routed layout holds 1,798 um2 of cells in a 145 by 145 um block,
most of which is the platform's power ring and fill. The ladder, the bias, the
clock generator, the reference selects and the wiring between the blocks are
not drawn, so the stage's total area is not known yet.

Stage model
-----------

The stage model (``model/stage_model.sv``) is a discrete-time SystemVerilog
model that runs in Icarus. Its flash compares the input with fourteen
thresholds, each with its offset, and its residue is

.. code-block:: text

   e    = vin + n - D vref / 8
   vres = (1 - exp(-t / tau)) (gain (e + cubic e^3) + offset)

with n a seeded normal draw of the sampled noise and t the time from p2 rising
to the hold instant. The ``model`` bench (``make model-check CORNER=...``)
takes the parameters at the corner from block simulations that include the
extracted core: the thresholds and vref from the ladder with the reference
buffers, gain, cubic, offset, tau and t from the linearity bench's residue
transfer (eleven levels at code 0), and the noise from the noise bench. It
then runs the transistor stage at sixteen levels a code step apart across
the full scale (two runs of eight, with the code counted from the comparators)
and the model at the same inputs, with the noise draw at zero because the
transistors are silent in a transient run. Each level lies 15.6 mV from its
nearest threshold, and its input is read 1 ns before the sampling instant,
because the p1e and lat edges move the pins just before p1e's half crossing. ``model_agreement``
holds the worst residue difference to 1 mV.

.. include:: datasheet/model.rst

.. image:: plots/model_residue.png

.. image:: plots/model_spectrum.png

Curves
------

Residue and reconstruction error over the stage bench's 32-level staircase,
and the residue's deviation from its best-fit line at code 0:

.. image:: plots/residue.png

.. image:: plots/linearity.png

Settling of the residue after a full-scale step of the code (D = -7 to +7),
against its value at the end of a long amplify of about 4.5 periods, from the
settling bench of the clean clone of commit 212d9f2 (extracted array, core and
comparators); the dotted line is the judging instant, 0.4/fclk into p2:

.. image:: plots/settling.png

Output common mode from the supply ramp:

.. image:: plots/cm_power_up.png

Layout of the core:

.. image:: plots/core_layout.png
