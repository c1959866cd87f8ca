Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from the
schematic with estimated wire loads, in the testbench named.

Plain folded cascode short of gain
----------------------------------

The first OTA, a plain PMOS-input folded cascode, gave about 48.5 dB in an
open-loop check with ideal bias, against 66 dB at every corner. The NMOS
cascodes of the sg13_lv devices reach an intrinsic gain of only 20 to 30 (about
45 at L = 8 um). Each NMOS cascode now has a small booster that holds its
folding node at vbnc (``spice/ota.spice``), which gives 67.6 to 70.1 dB in
``ota_gain``. The specification places gain-boosted cascodes in a later 12-bit
stage, so the boosters are an architecture change, recorded as DR16 in
``doc/design_review.rst``.

Bench DC paths railed by leakage
--------------------------------

With 1 Tohm DC paths on the summing nodes and cmc, gate and off-switch leakage
of about 30 pA moved those nodes by volts and railed the outputs, so the
operating-point guard refused every small-signal testbench. The paths are now
noiseless 10 Mohm resistors, whose corner at about 15 kHz lies far below the
1 MHz start of the noise integration.

CMFB too slow from power-up
---------------------------

With Cs equal to half of Cc the output common mode fell by a factor of about
0.7 a refresh from 1.09 V after the supply ramp, and was still 32 mV high at the
first measured cycle of ``linearity``. Cs now equals Cc, so the error halves at
every refresh, and the first measured cycle sits 7 mV high.

Stage record without its last cycle
-----------------------------------

The first ``linearity`` run found 20 of its 21 levels, because the clock stayed
low after the last cycle and its amplify never ended. The stimulus now ends with
a last clock edge.

Stage figures refused in the power-up cycle
-------------------------------------------

The first ``stage`` run gave no figure because the comparators were undecided in
the cycle that latches while the supply is still ramping. Only measured cycles
must now be decided, and the settling cycles at zero input are written to
``cm_trace.csv`` with their code, or ``undecided``.

Comparator kickback moved the thresholds
----------------------------------------

In the first comparator the gate kick through the ladder taps (up to 800 ohm)
shifted thresholds by more than 40 mV, and the kick into the 50 ohm input moved
the outer thresholds outward by more than 7 mV (14 wrong decisions in
``flash`` at tt). Every used tap now has 1 pF of cap_cmim, and the input pairs
have weak tails, so the integration is slower and the kick is spread over it.
The weak tails also cut the offset sigma from 7.4 to 4.05 mV, at the cost of a
2.07 ns decision at 1 mV at ss.

Timestep failures
-----------------

Runs at ss stopped with 'timestep too small', in the flash testbench at
vrefp and in the switch and logic testbenches at the operating point. The flash
clock edges sit 0.13 ns off the output time grid, and the switch, clock and logic
testbenches add ``.option rshunt=1e12`` because nodes between stacked off
devices had no DC path.

Reference switch to vcm at ss
-----------------------------

The vcm switch of a unit reads 818 ohm at ss in ``switches`` (361 ohm at tt),
because its NMOS is nearly off at 0.6 V with body effect. Its PMOS well is tied
to vcm, which halves its resistance there. The 0.1 ns that it adds to a unit's
time constant is small against the 40 ns settling window, and no row is set on
it.

Input-referred noise over the limit at ff
-----------------------------------------

``noise`` read 151.8 uV at ff and 85 C (OTA part 105.8 uV, sampled part
108.8 uV) against 150 uV. The summing-node parasitic barely moves the sampled
part (104.7 uV at Cp = 0), a longer input pair adds Cp (150.98 uV at
L = 0.25 um), and the folding sinks have no headroom left for a lower gm/Id.
Three attempts were recorded, each on the schematic at 85 C (input, OTA and
sampled parts at ff):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ff (uV)
     - Margins at ff and ss
   * - 1
     - 100 fF from each output to vss
     - 147.3 / 99.3 / 108.8
     - gain 67.6 dB, PM 77 deg, CM PM 56 deg
   * - 2
     - 200 fF from each output to vss
     - 143.8 / 94.0 / 108.8
     - CM PM 62 deg; settling 0.17 mV at ss, 20 MS/s stretch 10.8 mV at ss
   * - 3
     - 100 fF, and booster followers XF1 to XF4 doubled to 16 uA
     - 143.4 / 93.3 / 108.8
     - gain 67.6 dB, PM 78 deg, CM PM 58 deg

Attempt 3 was kept, because it reaches the noise of attempt 2 with half of the
added load and so costs the 20 MS/s stretch row less, for about 19 uW.

Output stack out of saturation at ff and 1.14 V
-----------------------------------------------

At ff, 1.14 V and 85 C, a crossing that the supply and temperature ranges
allow, ``linearity`` read 2.28 mV against 2 mV. A scratch DC sweep of the
amplify network gave 65.9 dB at balance but 45.2 dB at +-0.25 V a side, with the
NMOS cascode 70 mV and the PMOS cascode 116 mV into triode. The booster pair
also ran at unequal drain voltages and held the folding node 18 mV above vbnc.
The output branch now carries 41 uA (XM11 64 um), the PMOS cascodes are twice as
wide at a higher vbpc, the NMOS cascodes are 0.5 um long, the booster pairs are
2 um wide, and the bias cascodes run at the current density of XM9 to keep
their mirrors saturated at ss. ``linearity`` at that crossing now reads
0.96 mV. The gain at +-0.25 V a side there is 52.3 dB, still short of the plan's
60 dB aim, because the PMOS cascode stays 86 mV into triode at a 0.85 V output.

Booster loop margin
-------------------

With 16 um booster pairs the booster loop had 44.6 deg at tt. Pairs of 2 um
raise it to 63.9 deg, because their higher gate-source voltage also pulls the
pair out of triode.

Settling stretch run without time to start
------------------------------------------

The 20 MS/s settling run gave its first long amplify after ten cycles, 500 ns,
while at ss the bias and CMFB take longer than that to start, so the output
common mode was still near the supply and the run read 496 mV. The settling
testbench was then given one microsecond of cycles at zero input at any clock rate,
and the stretch row reads 3.8, 8.8 and 1.4 mV at tt, ss and ff. It is still
unmet, and gates nothing.

Common-mode margin read a turn away
-----------------------------------

After the output stack was resized, ``stability`` printed a common-mode phase
margin of 435 deg, because the unwrapped phase of the loop gain started a full
turn away where the gain is far below one. Both margins are now wrapped into
+-180 deg at the unity crossing, and the common-mode margin reads 71 to 78 deg.

Noise integrated from 1 MHz left out the band's flicker noise
-------------------------------------------------------------

``noise`` integrated the output noise from 1 MHz, which leaves out the input
pair's flicker noise that a line monitor sees in its band. Integrated from
2.44 kHz, the lowest bin of a 4096-point record at 10 MS/s, with bench DC paths
that copy the feedback network resistively (so their corner lies below that),
the first circuit read 153.6 uV at ff and 85 C (OTA part 108.3 uV) against
150 uV. Each attempt below is the ``noise`` bench at ff and 85 C on the
schematic, in the order tried:

.. list-table::
   :header-rows: 1

   * - Change
     - Input-referred noise at ff (uV)
   * - input pair L 0.26 um
     - 150.96
   * - input pair twice as wide
     - 159.1
   * - output load caps 200 fF alone
     - 150.87
   * - input pair L 0.18 um
     - 149.98
   * - pair L 0.18 um and load caps 200 fF
     - 147.38
   * - and booster mirrors XB4, XB5, XB9, XB10 at 2 um by 1 um
     - 144.8
   * - and booster pairs XB2, XB3, XB7, XB8 at 4 um by 1 um
     - 143.15 (OTA part 92.1 uV), kept

The input pair's flicker noise dominated below 1 MHz, and the booster mirrors'
thermal noise was as large as the pair's, because the booster feeds it to the
cascode gate. A longer pair costs summing-node capacitance, which raises the
sampled part, so 0.18 um was the best length.

Operating-point guard read the OTA's devices by name
----------------------------------------------------

The guard of ``ota_gain``, ``stability`` and ``noise`` read vds and vdsat of
each OTA device by instance name. The extracted core is flat and its devices are
renumbered, so the guard would have found nothing to read. It now reads the
headroom between labelled nets of the core (tail, foldp, foldn, srcp, srcn,
gatep, gaten and the outputs), which ``layout/core.py`` labels under the names
that extraction gives inner nets, and still refuses a railed operating point
(``tests/faults/no_dc_path.patch`` on the extracted core).

The extracted core doubled the stage's run time
-----------------------------------------------

The extraction writes one device for every finger, and with 4 um fingers the
core held 350 devices: the stage bench took 13.6 CPU minutes at tt against 6
on the schematic, which would have taken the CI run past 30 minutes. Wider
fingers everywhere moved the output common mode to 0.46 V, because narrow-width
effects change the current of a finger and the bias cell's mirrors and replicas
have 4 um fingers (with the tail alone at 20 um fingers, 0.54 V). With the NMOS
cascodes at 8 um fingers the booster pair came within 12 mV of triode at ff. Only
the input pair (15 um fingers) and the PMOS cascodes XM9 and XM10 (16 um) were
widened, which no bias device copies, and the core now extracts to 262
elements.

Sampling network lagged the input at ss
---------------------------------------

A full-scale sine at 1.09375 MHz (7 cycles in 64 samples) gave 67.2 dB SNDR at
tt but 51.6 dB at ss, with the third harmonic at -52.7 dBc and the largest
errors at the input's zero crossings (schematic, stage bench). The sampling
gates (2 um NMOS with 6 um PMOS, well on vdd) peaked in resistance near mid-rail
at ss, where the PMOS fades through its body effect, so the tracking lag
depended on the signal. Three mends were run (stage bench with the sine, core
extracted, and the switches bench):

============================================  ==========  ============  ==================
sampling gates (DAC and feedback units)       SNDR at ss  track error   stage at ff
============================================  ==========  ============  ==================
24 um PMOS, well on vrefp (DAC) or vdd        66.6 dB     0.144 mV, ff  refused: flash code
(feedback); NMOS 4 um (DAC), 8 um (feedback)                            7.1 mV from a
                                                                        threshold, kicked
6 um PMOS, well on the input; NMOS 2 um       62.7 dB     0.030 mV      0.313 LSB
12 um PMOS, well on the input; NMOS 2 um      68.7 dB     0.059 mV      0.253 LSB
============================================  ==========  ============  ==================

The wide gates of the first mend threw their channel charge back onto the input
as p1 fell, 11 mV while the flash was still deciding, and their track error
grew past the 0.1 mV row at tt and ff. A well on the input takes the body
effect away without widening the gate, so the third row is kept.

Settling record confused by power-up pulses
-------------------------------------------

With the step limited to 2 ns, the 20 MS/s settling run gave two p1e falls
before the first p2 rise during the 100 ns supply ramp, and the post script
refused the record. It now leaves out edges before the ramp's end, and the
period of the cycles is taken from whole cycles only.

Sine record one cycle short at ss
---------------------------------

At ss the supply ramp swallowed the first clock cycle, so the stage bench found
nine cycles at zero input where the deck gave ten, and the sine record was
refused. The deck now writes the time at which the sine starts, and the post
script takes the cycles sampled from then on.

Input check refused the bench's own input
-----------------------------------------

The sine measurement first refused any record whose sampled input read below
80 dB, as a check that the stimulus is a coherent sine. The input at the stage
pins, behind the bench's 50 ohm source, carries the sampling network's
nonlinear charge and read 79.0 dB at tt. The check now stands at 70 dB, which
still refuses a stimulus of other cycles; the SNDR itself comes from the
reconstruction, which does not use the measured input.

Settling over 1 mV at ss with the drawn core
--------------------------------------------

With the core extracted, its 75 fF of wiring on each output came on top of the
200 fF load capacitors, and ``settling`` read 1.11 mV at ss against 1 mV
(extracted core, settling bench). The load capacitors were there to narrow the
noise bandwidth; at 150 fF the same bench reads 0.823 mV at ss, and ``noise``
still holds at every corner (131.5, 125.5 and 139.9 uV at tt, ss and ff, 85 C,
extracted core).

Notch under TM1.a at the load capacitors' straps
------------------------------------------------

The smaller load capacitors (9.95 um MIMs) gave 4 errors of TM1.a (1.64 um
TopMetal1 width) in the kit's DRC deck of ``signoff run signoff/core.toml``.
The TopMetal1 strap that takes each top plate down to Metal5 ran only 0.435 um
up onto the plate, and beside the plate's edge the two formed a corner closer
than 1.64 um. Each strap now runs the whole height of the plate, read from the
PCell's TopMetal1, and each row's start is put on the 10 nm grid so that no
centred row falls between grid points.

Flash codes refused in the mismatch samples
-------------------------------------------

The first run of ``stage_mismatch`` (extracted core, three samples at tt)
measured sample 1 only: samples 2 and 3 were refused by the stage bench,
because a comparator, carrying its own mismatch offset, gave code -5 at
-274.05 mV, 7.1 mV from its threshold, where the nominal check expects the
ideal code. Comparator offsets up to 31.25 mV are what the redundancy absorbs,
and the ideal back end reconstructs such a cycle as it does any other while
the residue stays inside its range. In a mismatch sample the
check now stands at 24 mV, three sigma of the 8 mV comparator offset that the
specification allows; a nominal run keeps 7 mV, and a code from the next tap
over is still refused at inputs near the midpoint between thresholds.

Flash bench without an operating point at ss with bcs passives
--------------------------------------------------------------

The first run of ``make crossings-passives`` stopped in ``flash`` at ss devices
with bcs passives, 1.14 V and 0 C: ngspice found no operating point (gmin and
source stepping and the transient fallback all failed, with the clock
generator's latches at NaN). The bench now starts from a 20 ns supply ramp,
over before the first latch edge at 50 ns, with every node at zero (``uic``),
so it needs no operating point. Run again, ``flash_decisions`` is 0 at
ss_bcs, ff_wcs, tt, ss and ff (schematic, flash bench).

Booster pair near triode and slow settling with wcs passives
------------------------------------------------------------

The first ``make crossings-passives`` (extracted core) found two more misses at
ff devices with wcs passives, 1.14 V and 85 C. ``stability`` gave no figure:
its guard refused the operating point because the booster pairs XB2 and XB7
were 10 mV from triode against the 20 mV that it asks. And ``settling`` read
1.03 mV against 1 mV, the full-scale steps settling with a slow tail
(schematic at the same corner: 14.9, 3.3, 0.87 and 0.31 mV at 20, 30, 40 and
50 % of a period).

The pair's margin is about vgs(XM7) - vsg(XF1) + vt(XB2), so the follower
was moved to half of its load's current density: XF1 and XF3 at 32 um, XF5 at
16 um, which gives XB2 46 mV at that corner (a scratch copy of ``stability``
printing every margin, schematic). Doubling the booster tails instead raised
the pair's margin to 67 mV but left XB1 22 mV from triode, took the booster
loop's margin to 54 deg and did not speed the settling (0.86 mV). The output
load capacitors went from 150 to 100 fF, which the noise row hardly feels:
``settling`` 0.67 mV at that corner, ``noise`` 145.6 uV at ff and 85 C
(schematic, scratch runs).

Stage offset over 1 LSB under mismatch
--------------------------------------

``stage_mismatch`` holds ``stage.error_lsb`` to 1 LSB in every sample with
every device's mismatch. In the 20 samples of ``make mismatch`` (extracted
core, tt) it reads 0.47 to 2.98 LSB, over 1 LSB in 13, and the error follows
the stage's offset (sigma 1.31 mV input-referred), most of which is the OTA's
input offset (sigma 1.17 mV), with the capacitor mismatch adding a gain error
of a few tenths of an LSB at full scale. On the row's three seeds (schematic):

.. list-table::
   :header-rows: 1

   * - Input pair
     - error_lsb
     - OTA offset (mV)
   * - 60 um, L 0.18 um, as drawn
     - 1.44, 2.51, 0.53
     - 1.08, 1.76, -0.29
   * - 60 um, L 0.36 um
     - 1.82, 2.35, 0.72
     - 1.29, 1.45, -0.35
   * - 120 um, L 0.36 um
     - 1.60, 2.02, 0.57
     - 0.99, 1.06, -0.22

Four times the pair's area took about a fifth off the worst sample. The
folding sinks' mismatch is referred to the input by their gm over the pair's,
which a larger pair at the same current hardly lowers. To keep 1 LSB in every sample, the offset sigma must come to about
0.2 mV, some 25 times the area of the pair and the sinks, whose gate
capacitance on the summing nodes would raise the sampled noise past the
150 uV row and lower the feedback factor. Offset storage on the sampling
capacitors would sample the OTA's noise onto them as well. The row stayed
unmet with its records in ``signoff/attempts/``; the stage's output common
mode holds in every sample (``stage_mismatch_cm``, 11.1 mV at worst). Since
the PMOS cascodes were shortened the netlist gives the fixed seeds other
draws, and the row's three samples meet it, while ``make mismatch`` still
puts 7 of 19 samples over 1 LSB, which stand in ``signoff/pending``.

Small figures read as missing their unit
----------------------------------------

With the core extracted the output common mode sits closer to 0.6 V, and in
``make crossings`` signoff reported ``output_cm`` as not measured at ss, 85 C
(``stage.cm_error_mv`` 0.78 mV against at most 30 mV) and ``startup`` at ff,
1.14 V (``startup.time_us`` 0.0001 us against at most 5 us), taking both as
figures printed without their unit's prefix. Both are printed in their units:
the common-mode error can be under 1 mV, and the start-up time is 0 when the
cell is already within 5 % at the ramp's end. The ``stage`` and ``startup``
benches of ``signoff/mdac.toml`` now give them as printed, and both rows are
met at that crossing (``make crossings``, and the start-up bench run again at
ff, 1.14 V).

Model bench probes on the extracted core
----------------------------------------

The first run of the ``model`` bench stopped in its noise deck: the
operating-point guard of ``benches/noise.sp`` reads nets inside the core by
their hierarchical names (``xcore.xota.tail``), and the extracted core is flat
(``xcore.xota_tail``). signoff renames such probes in the decks that it runs
itself, but the model bench writes its own decks. ``benches/model.py`` now
renames every probe into a cell that the run's netlist marks as extracted, and
leaves them as they are on the schematic (``tests/test_model.py``).

Model apart from the transistors by the input reading
-----------------------------------------------------

The first comparison at tt gave 1.34 mV, the residue differences growing with
the code from -1.16 to +1.34 mV. The input at the stage's pins moves by up to
0.15 mV in the last 0.2 ns before p1e crosses half the supply, where the
stage bench reads it, as the p1e and lat edges reach the pins. Fed with that
reading, the model amplified the disturbance by 8. The sixteen levels are static, so the model bench reads each
input 1 ns before the sampling instant, and the agreement at tt came to
0.24 mV. The stage bench still reads at the half crossing, where a sine's
slope would make an earlier reading wrong, so ``stage.error_lsb`` carries the
disturbance as error.

Model start-up at ss
--------------------

With six cycles at zero input before the sixteen levels the first level at ss
differed by 0.64 mV and the others by 0.18 to 0.33 mV: bias and common mode
had not settled. The model's stage and linearity runs were then given ten
start-up cycles, as the stage bench has, and eight since the cuts of the next
CI budget (below).

Encoder bench without a reset edge
----------------------------------

The first encoder bench saw an unknown code before the first clock edge,
because ``rst_n`` started at 0 and an initial value is no falling edge for the
asynchronous reset. The bench now starts it at 1 and drives it low at 1 ns.

Encoder floorplan and load
--------------------------

In the first flow run the core of 20 to 120 um came out 99.8 by 94.5 um, because
the floorplan snaps the core to the 3.78 um rows; ``flow/config.mk`` gives it on
the site and row grid in a 145 um die. ``set_load 5`` would have been 5 pF, as
the sg13g2 Liberty counts capacitance in pF, so the SDC gives 0.005. The first
parser of the router's DRC report missed its tab-indented lines and now allows
any leading space.

Encoder bridges doubled the stage run
-------------------------------------

With the encoder beside the stage, a 14-cycle stage run at tt took 3.3
minutes against 1.75 without it, and wrote 6,574 time points against 3,025.
The adc_bridge alone, with nothing behind it, gave the same count: every
comparator edge becomes a digital event that the analog solver must meet, and
its step is cut there. Wider bridge delays and slower output edges changed
nothing (6,597 and 6,614 points). The stage bench keeps the encoder, because
its figures take D from it; the model bench's stage runs leave it out
(``encoder=0``) and count the comparators.

Model fault ran its corners one after another
---------------------------------------------

The first whole run with the model bench spent 1,280 s on its planted faults,
most of it on ``unit_reference_crossed``, whose rerun of ``model_agreement``
took about 7 minutes a corner at tt, ss and ff in turn. The model bench now
starts its linearity run and its two stage runs of eight levels side by side,
each on one thread in its own folder, and takes 2.2 minutes at ss.

CI over 30 minutes with the encoder in every stage run
------------------------------------------------------

The first clean clone with the model, the encoder and its flow took 31.3
minutes: the rows of ``signoff/mdac.toml`` 22.5 and the faults 8.5. Every one
of the seven stage runs carried the encoder's bridges, at 10 to 11 minutes a
run, and the three mismatch samples and the sine row, listed last among the
project's rows, started only after 13 minutes. The mismatch samples and the
sine row now count the comparators (``at = { encoder = 0 }``) and come first
among the project's rows; the next clean clone took 25.2 minutes.

Stage bench refuses its figure above 2 MHz
------------------------------------------

``make sine-frequencies`` gave no SNDR at 3.28 and 4.84 MHz: the stage bench
found a code one step from the ideal code of the input that it reads at p1e's
half crossing, 7.5 and 9.5 mV from the nearest threshold. The flash decides on
the input about 0.6 ns after that crossing (``make aperture``), and at these
frequencies the input moves past the bench's 7 mV guard in that time. The
guard stays, because it keeps a wrong flash decision from hiding in the
redundancy; the datasheet gives the refusal in place of the two points.

Encoder runs at twice the time points
-------------------------------------

A stage run with the encoder beside it took more than twice the time of the
same run without it (20 cycles at tt: 4.6 against 2.5 minutes, 9441 against
4325 time points). The extra points lay at the clock edges, where every step
was about a third of the step without the encoder, and edges of 1 ns on the
bridges changed nothing. Runs of the stage bench at 4 and 14 cycles showed
that a single ``adc_bridge`` on a grounded node, with no co-simulation and no
event after time zero, doubles the points as well (858 against 1871 at 4
cycles), and that the run without any XSPICE device reaches the same count
once its ``trtol`` is set to 1. ngspice lowers the truncation tolerance from
7 to 1 whenever the deck holds an XSPICE device, and an ``.option trtol``
does not override it. The stage bench now sets ``xtrtol`` to 7, so a run with
the encoder steps as one without it (14 cycles at tt: 89 s and 3061 points
against 218 s and 6615 points, with the same codes in every cycle).

Sampling network distortion at ss near Nyquist
-----------------------------------------------

With sampling gates of 2 um nmos and 12 um pmos in every unit, the stage's
sine at 4.84 MHz (31 cycles in 64 samples) reconstructed to 57.9 dB SNDR at ss
(SFDR 60.3 dB) against 72.2 dB at tt. At ss both devices of a gate conduct
least near 0.5 V, so the lag of the sampled value behind the input changes
with the input, and the differential sample adds the two sides' lags into odd
harmonics. The gates are now 6 um nmos and 36 um pmos, which keeps the change
of the lag near 55 ps over the range at ss. The short record of 14 cycles in
29 samples at 4.83 MHz now reads 66.9 dB at ss (``stage_sine_nyquist`` in the
clean clone of the README, extracted core and comparators), and the
64-sample record at 4.84 MHz 65.1 dB at ss (``make sine-frequencies``).

Top-plate switch of 8 um
------------------------

Widening the top-plate switch of ``vg_switch`` from 2 um to 8 um, to shorten
the mdac's lag behind p1e, pushed the switches bench's track error past the
0.1 mV of ``sampling_track``. The switch is 4 um (two fingers), 550 ohm at ss,
which took the skew at ss from 2.18 to 1.49 ns.

Sampling gates opening while the comparators decide
---------------------------------------------------

With the 36 um pmos sampling gates, p1 opening 0.45 ns after p1e dumped their
channel charge onto the input pins while the comparators were still deciding,
and it turned a decision 7 mV from a threshold. p1 now opens 1.5 ns after p1e
(three more delay cells), after every comparator has decided.

p1e delayed behind lat sampled the comparators' kick
----------------------------------------------------

To bring the mdac's instant onto the flash's, p1e and p1 were delayed behind
lat by two delay cells, and then by one (``signoff/attempts/sampling_skew_2.txt``
and ``_3.txt``). The skew at ss fell from 1.49 to 0.53 and 1.03 ns, but from
0.15 ns after lat rises the comparators kick the pins by up to 3.7 % of the
input, in proportion to it, and the mdac sampled 1.6 and 0.6 % of it. The
staircase's error against the stimulus ahead of the 50 ohm sources became a
gain error of -1.57 and -0.59 % (7.9 and 3.0 LSB at -0.5 V, against 0.19 LSB
with p1e and lat from one node), so ``stage_typical`` failed. A 4.3 kohm
resistor in series with each comparator input, tried with the two delay cells,
left the kick nearly as it was and moved the threshold of comparator 8 by
3.5 mV. p1e and lat again come from one node; the skew row stays unmet in
``signoff/pending``.

Aperture bench read the pins inside the kick
--------------------------------------------

With p1e delayed behind lat, ``benches/aperture.py`` refused every ramp: it
fitted the line of the pins in a window before p1e's fall, and the
comparators' kick now lay inside that window. The windows count from lat
rising now, the edge that the clock generator never moves, and the mdac's
instant is read on the line fitted before it rather than on the kicked pins.

Select bench's late decision before the selects at ss and 85 C
-------------------------------------------------------------

Once p1 followed p1e by four delay cells, p2 rose 3.2 to 4.7 ns after clk
falls instead of about 2 ns, and ``make crossings`` counted 42 wrong selects
in ``dac_logic`` at ss with 85 C: the bench's late decision, 6 ns after clk
falls, and its check 1 ns before it had been placed for the old p2, and at that
crossing the selects had not yet connected at the check. The circuit was
right; the bench's late decision is now 8 ns after clk falls, at least 3 ns
into p2 at every corner and crossing, and the bench reads no wrong select at
tt, ss, ff, ss with 85 C and ff with 1.14 V.

CI over its time with the comparator drawn
------------------------------------------

The first clean clone with the comparator drawn, the skew row and the Nyquist
sine row took 39.6 minutes of wall time and 201.8 CPU minutes (``make test``
2371 s: the rows of ``signoff/mdac.toml`` 1444 s, its faults 879 s). The
flash bench, at 4.6 CPU minutes a corner with fourteen extracted comparators,
ran six times (its row and the planted wrong tap, whose runs took up to 10
minutes at ss and ff), and the skew row started last among the rows. The flash
bench now runs at reltol 1e-3 (2.2 CPU minutes a corner, the same decisions at
every corner with and without the wrong tap), and the skew row comes right
after the sine rows. The next clean clone took 32.9 minutes and 183.0 CPU
minutes (rows 1222 s, faults 700 s), and the clone of the same circuits and
rows at commit 14a3c19 34.9 minutes and 192.9 CPU minutes (rows 1298 s,
faults 748 s), still over both limits; it stands in ``signoff/pending``.

Model records refused a relative folder
---------------------------------------

``make model-records`` stopped with "pipeline_tb: iverilog failed": it passes
``build/model/CORNER``, a relative folder, and the model's runner runs
iverilog and vvp inside that folder with paths joined to it, so the program
and record paths pointed one level too deep. ``tools/model_records.py`` now
makes the folder absolute before it runs the model.

CI over 150 CPU minutes
-----------------------

The clean clone of commit 44b9911 took 36.6 minutes of wall time and 201.1 CPU
minutes, against 30 minutes and 150 CPU minutes, and its five planted faults
started only once every row had ended. A stage run spends about 250 time points
a cycle, nearly all of them in the 5 ns after each clock edge, where the clock
generator, the comparators and the selects switch in turn at steps of 40 to
70 ps, and each point evaluates some 1,150 transistors. A maximum step of 5 ns
in place of 2 ns, a larger print step, a larger ``abstol`` or ``vntol`` and the
encoder left out each changed the time points or the CPU time of a 16-cycle
stage run by 5 % or less, and eight copies of a run side by side took no more
CPU time each than one alone. The cuts below were each run against the bench as
it was, at tt unless the row's corner is another, on the extracted core and
comparators.

Truncation tolerance. ``trtol`` 20, nearly three times ngspice's default of 7,
in the stage bench's staircases and in the linearity and settling benches (and
so in the model bench, which runs the stage and linearity decks), and 17 in the
stage bench's sine records and the flash, aperture and select benches,
takes over a third of the time points out of a run: a 16-cycle stage run at tt
went from 5362 points at ``trtol`` 7 to 3623 at 14, a 14-cycle one from 3099
at 14 to 2532 at 20, and a 42-cycle one from 10513 at 7 to 7490 at 14 and 7009
at 17. At ``trtol`` 20 the 4.83 MHz sine at ss stopped with 'timestep too
small' at 1.65 us, so the sine records keep 17, and so did the flash bench
with the planted wrong tap at ss, at vrefp, which failed the clean clone of
commit 607a021, so the flash bench keeps 17 as well; at 25 the stage run at tt
stopped in its supply ramp, and so did the trapezoidal method at ss at
``trtol`` 7, so neither is used. The figures, with a run at reltol 1e-4 where
one was made; the last column is the clean clone of the README, which also
holds the settle cuts below:

==========================================  =========  =========  =========  ===========
Figure                                      trtol 7    trtol 14   as now     reltol 1e-4
==========================================  =========  =========  =========  ===========
stage.error_lsb at tt (LSB)                 0.1372     0.1418     0.1542
stage.step_lsb at tt (LSB)                  0.1013     0.1121     0.0980
stage.cm_error_mv at tt (mV)                1.761      1.759      1.431
stage.power_mw at tt (mW)                   0.581      0.581      0.581
stage.sndr_db, 4.83 MHz at tt (dB)          70.95      74.31                 75.76
stage.sndr_db, 4.83 MHz at ss (dB)          66.85      64.61      66.90      66.74
stage.sndr_db, 1.03 MHz at ss (dB)          73.47      72.45      73.21
linearity.deviation_mv at tt (mV)           0.0359     0.0341     0.0363     0.0385
linearity.gain_error_pct at tt (%)          -0.226     -0.260     -0.269     -0.204
settling.error_mv at ss (mV)                0.5500     0.5642     0.5424
model.error_mv at tt (mV)                   0.1887     0.1119     0.0688
model.error_mv at ss (mV)                   0.5862     0.4218     0.3863
flash.wrong_decisions at tt                 0          0          0
aperture.skew_ns at ss (ns)                 1.4913     1.4894     1.4893
dac_logic.connect_ns at tt (ns)             0.4578     0.4569     0.4585
==========================================  =========  =========  =========  ===========

The SNDR near Nyquist scatters by a few dB with the placement of the time
points around the sampling edge (75.74 dB at ``trtol`` 10 at tt), and at
``trtol`` 14 it lay 1.5 and 2.1 dB under the reltol 1e-4 run at tt and ss.
The aperture run at ss took 362 CPU seconds at ``trtol`` 14 against 446 at 7,
and the ten select runs at tt 54 against 66.

Start-up. The 1 us ramp of ``startup`` ran at 1 ns steps over 21 us, because
``.tran`` takes its print step as the maximum step. The maximum step is now a
tenth of the ramp, with ``trtol`` 1 so that the step stays short while the
current moves, and the crossing of the 5 % band is interpolated between
samples. A run at tt took 10 CPU seconds in place of 170, and ``time_us`` read
0.1914 against 0.1925 us at tt and 0.4890 against 0.4905 us at ss. The
planted fault without the start-up leg fails at ss as before (0.25 uA against
60.8 uA forced) and, as before, starts anyway at tt and ff.

Comparator offset. The third ramp pair at 0.1 mV a clock is left out, so the
trip is found to 0.6 mV a clock. No sample moved by more than 0.3 mV, the sigma
of the 30 samples read 4.524 against 4.553 mV, and a sample takes 13.7 CPU
seconds in place of 22.2.

Settling. The long amplifies last about 4.5 periods in place of ten: the
residue lies within 1 % of the figure of its ten-period value one period into
amplify at tt and ss, and at ff, where it droops by about 0.7 uV a microsecond,
the figure reads 0.6 uV higher. At 20 MHz the clock is held at the start of the
microsecond at zero input and runs only in its last periods, because the bias
cell starts without a clock. Before ``trtol`` 14, ``error_mv`` read 0.1095
against 0.1093 mV at tt, 0.5501 against 0.5500 mV at ss and 0.0143 against
0.0136 mV at ff, and the 20 MHz row 7.112 against 7.110 mV at tt; the three
corners of both rates took 1287 CPU seconds in place of 1772.

Settle cycles. The model bench starts its measured cycles after eight cycles at
zero input in place of ten, and the aperture, settling and linearity benches
and the two sine rows do as well. At ss the bias cell has started by the sixth
cycle and the differential residue at zero input has settled to 0.6 uV by the
eighth, and the model bench's ``error_mv`` read 0.4217 against 0.4219 mV at
ss with eight and ten at ``trtol`` 14. The output common mode is still a few
millivolts off in the ninth cycle at ss, so the staircase of the stage bench,
whose ``cm_error_mv`` reads the first measured cycles, keeps ten: with eight it
read 4.448 against 1.424 mV at ss, with ``error_lsb``, ``step_lsb`` and
``power_mw`` unmoved at tt. The sine rows read no common-mode figure. The
model bench's own linearity run takes six levels in place of eleven, which is
twice the three terms of its fit.

Held periods in the model bench. Its stage and linearity runs hold the first
cycle's p1 for two periods more, at zero input, while the bias cell starts,
and then run six settle cycles in place of eight, so the measured cycles start
at the same time as before. ``model.error_mv`` read 0.06884, 0.3863 and
0.09384 mV at tt, ss and ff against 0.06890, 0.3870 and 0.09405 mV with eight
cycles, the model's gain, time constant and noise were unmoved, and at tt the
stage run took 3375 time points against 3549 and the linearity run 1862
against 2035. The staircase, linearity and sine rows keep their settle cycles,
because at tt and ff the output common mode still halves once a cycle in them.

The drawn cells' configurations. ``make test`` ran ``signoff/comparator.toml``
and ``signoff/core.toml`` one after the other before ``signoff/mdac.toml``, for
about 100 s of wall time; they now run beside it, while its rows keep the
cores busy.

Tried and not used. These were run on the tree of commit 457933a, at tt unless
said, and none of them is in the benches:

- ngspice's charge tolerance ``chgtol`` at 1e-13 in place of its default
  1e-14, with a 10 ns maximum step, took a 12-cycle stage run at tt from 10775
  to 5926 Newton iterations (5e-14: 7648, 3e-14: 9079), and at 1e-12 the run
  stopped with 'timestep too small'. At 1e-13 ``settling.error_mv`` read 5.52
  against 0.1065 mV and ``linearity.deviation_mv`` 1.48 against 0.036 mV, the
  staircase stopped with 'timestep too small' and the sine records left a
  comparator undecided; at 2e-14 the two figures read 2.43 and 0.95 mV.
- A 10 ns maximum step in place of 2 ns took the 12-cycle run from 11576 to
  10775 iterations (4 ns: 11058, 20 ns: 10940), but alone it moved
  ``settling.error_mv`` to 2.15 mV and ``linearity.deviation_mv`` to 0.81 mV,
  because the residue is then read between time points up to 10 ns apart.
- The KLU solver (``.option klu``) cut the factor time of the 12-cycle run
  from 8.9 to 3.3 s but raised its load time, about 2 % in all, inside the
  scatter of two runs side by side (96.6 to 101.8 s with KLU, 100.2 to 100.8 s
  without). ``itl4`` 20 and 40 and ``maxord`` 3 left the iterations as they
  were. In the 12-cycle run 87 % of the time is the devices' load, at 6.4
  Newton iterations an accepted time point.
- Six settle cycles in the model bench: ``model.error_mv`` read 3.19 mV at ss
  (0.069 and 0.095 mV at tt and ff), because its linearity run took the offset
  (-3.88 mV) and the third-order term before the bias cell had started.
- The aperture bench's input ramps with a corner every 2 ns in place of every
  0.2 ns (the same ramps, with 4767 time points in place of 9109): the skew at
  ss read 1.604 against 1.489 ns, so the short steps along the ramp stay.
- reltol 1e-3 in place of the project's 1e-4: in the comparator bench 23 of
  the 30 samples at tt never tripped within their ramps; the clock
  generator's ``nonoverlap_ns`` read 1.275 against 1.480 ns and ``lat_hold_ns``
  1.331 against 1.411 ns; the tracking error of ``switches`` 0.0156 against
  0.0682 mV; and ``connect_ns`` of the selects 0.4484 against 0.4585 ns, with
  no select wrong. None is used.
- ``trtol`` 14 in the comparator bench: the 30 samples at tt took 8 m 45 s of
  CPU time against 8 m 10 s at the default, and the sigma read 4.611 against
  4.524 mV.
- The model bench's clock held low for its first two periods: the stage run at
  tt stopped in the supply ramp with 'timestep too small' at vrefp. The hold
  now keeps the first p1 instead (above).

Clock generator, switches and selects. Their benches stepped at the print step
(50 or 100 ps) over the whole run. With a 1 ns maximum step the clock
generator's gaps moved by at most 1.4 ps (``lat_hold_ns`` 1.4119 to 1.4106 ns),
the tracking error from 0.0690 to 0.0682 mV and ``connect_ns`` from 0.4572 to
0.4578 ns with no select changed, and the three runs at tt fell from 4.3 to 2.0
minutes.

The clean clones after these cuts took 29.9 minutes and 156.2 CPU minutes
(commit 86e24d7), 30.0 and 154.4 (92ae36c), 28.9 and 152.6 (688596c) and, with
``trtol`` 20, 32.9 and 172.7 (bca5b9e), while the same unchanged runs took up
to 80 % longer on this machine in the later clones. With the model bench's
held periods and the drawn cells' configurations beside the stage's, four
clones of the same benches (commits d7e19cd, 71fb16e, e672a9f and 1fc81f6)
took 25.5, 26.7, 25.9 and 26.8 minutes and 142.8, 151.3, 145.0 and 149.6 CPU
minutes: the wall time is met in all four, and the CPU time in all but the
second.

Clock track under the array coupled into one summing node
---------------------------------------------------------

The first drawn array ran p1's crossing track lowest under the bottom dummy
row, nearest the xn join. The extraction put 0.221 fF from p1 on xn and 0.083
fF on xp, and p1 falls by the supply just after p1e has opened, so the
difference of 0.14 fF put about 0.15 mV on the summing nodes. With the array
extracted the stage bench at tt read ``offset_mv`` -0.180 mV against -0.003 mV
on the array's schematic, and ``error_lsb`` 0.352 against 0.151 LSB (staircase
of the ``record`` bench at tt, extracted core and comparators). The crossing
tracks now run vss first, nearest the join, and the clocks farthest; the
extraction gives p1 no capacitance to either node and p1b 0.103 fF to each.

Ideal amplifier of the unit-weight bench in the sampling phase
--------------------------------------------------------------

The unit-weight bench first used an ideal amplifier of gain 1e5 in both
phases. In p1 its loop is open, so it amplified the few microvolts between the
summing nodes to several volts below ground, which turned on the NMOS flip
gates and loaded the input: the bench read a gain of 0.2. Its outputs now rest
on vcm in p1, as the shorted OTA outputs do, and are held within +-0.55 V of
vcm in p2. Its residue was also first read 2.5 ns before the end of the
period, where p2 already falls; it is now read 1 ns before the selects open.

Settling at ss with the drawn array
-----------------------------------

The extracted array put 73.8 and 74.1 fF of wiring on xp and xn, 20.3 fF of
it between them, against the 8 fF that the unit schematics had estimated. The
feedback factor fell by about 7 %, and ``settling.error_mv`` read 1.007 mV at
ss against the 1 mV limit (0.542 mV before the array was drawn; clean clone of
commit f46db55). The bias cell's resistor went from 32 to 28 squares, which
raises the constant-gm bias's gm: settling then read 0.533 mV at ss and 0.984
mV at ss with 85 C (``signoff sim``, extracted core, comparators and array).
27 squares gave 0.944 mV at ss with 85 C, but took ``residue_linearity`` at
ff, 1.14 V and 85 C from 1.57 to 1.75 mV, because the output stack's vdsat
grows with the current; 28 squares stay.

Settling bench stopped in the supply ramp
-----------------------------------------

With the extracted array the settling bench at tt (10 and 20 MHz) stopped
with 'timestep too small' at vrefp about 50 ns into the supply ramp, while
its clock was held low for the warm-up. rshunt of 1 Tohm or a trtol of 10 let
the tt run through, but with the bias resistor at 30 squares the run at ss
stopped the same way with rshunt. The warm-up now holds the clock high, in
p1, as the stage and model benches do, and every run at tt, ss and ff passes
with no change of tolerances.

Mismatch sample 8 stops in the supply ramp
------------------------------------------

With the array extracted, sample 8 of ``make mismatch`` (tt, fixed seed)
stops with 'timestep too small' 55 ns into the supply ramp, where the stage
bench holds p1; ngspice records no node. The other 19 samples run, and so do
the three samples of ``stage_mismatch`` in CI. The settling bench stopped the
same way while its warm-up held the clock low, and holding p1 mended it there,
but the stage bench already holds p1 in the ramp. With the 0.5 um PMOS
cascodes (commit 212d9f2) the netlist gives other draws: sample 8 runs, and
sample 19 stops the same way 1.15 us into the run, after the supply ramp,
with no node recorded either. The cause is not found yet, and the sample
stands in ``signoff/pending``.

Settling tail at 1.14 V and 85 C
--------------------------------

The settling bench ran at a 2 ns maximum step, which read the error at 40 ns
low: at ss, 1.14 V and 85 C it read 0.98 mV, and 1.22 mV once the step was
held small in the judged windows (``benches/settling.sp``). The row
``settling_hot_low_supply`` of ``signoff/hot_low_supply.toml`` then failed at
1.22 mV with ss devices and 1.09 mV with ff devices, both with wcs passives at
1.14 V and 85 C (extracted array, core and comparators). At ss with 85 C the
error fell about four times every 10 ns up to 30 ns into amplify, then 2.8 and
2.2 times in the next two, a tail of about 20 ns. At a full-scale residue one
output sits at 0.85 V, where the PMOS cascode of that side (XM9 or XM10, 1 um
long) kept 86 mV against a vdss of 153 mV, 67 mV into triode, while its source
XM11 or XM12 kept 200 mV against 161 mV (a scratch DC run of the amplify
network at ss, 1.14 V, 85 C, schematic). The two vdss add up to more than the
290 mV above the output, and vbpc gave the source the larger share.

vbpc is the gate-source drop of the diode XP5 below the supply, so a wider XP5
raises it and moves room from the source to the cascode. Settling in mV (the
first four rows from a scratch copy of the bench with the step held at
0.125 ns over the whole judged window, the last from the bench as it is, in
the clean clone of commit 212d9f2 and ``make crossings``; all with the array,
core and comparators extracted), and the PMOS
sources' margin over vdss at balance at ss and 0 C (scratch DC run,
schematic):

================  ===========  ===========  ===========  ==========
Cascodes, XP5     ss, 1.14 V,  ff, wcs,     ff, 1.14 V,  source at
                  85 C         1.14 V, 85 C 85 C         ss, 0 C
================  ===========  ===========  ===========  ==========
1 um, 4 um        1.215        1.093        0.933        35 mV
1 um, 5 um        0.828        0.667        0.428        15 mV
1 um, 6 um        0.658        0.485        0.214        -1 mV
1 um, 8 um        0.493        0.329                     -24 mV
0.5 um, 5 um      0.668        0.478        0.162        28 mV
================  ===========  ===========  ===========  ==========

XP5 at 6 um was taken first, and ``make crossings`` then found that the
stability testbench printed no margin at ss with 85 C or at ff with 1.14 V:
its operating-point guard asks 20 mV above vdss of every device at balance,
and the PMOS sources had 1 mV. With 1 um cascodes the sources' 35 mV at ss
and 0 C leave room for only about 15 mV more vbpc. The cascodes XM9 and
XM10 are now 0.5 um long, with the bias cell's cascodes on vbpc (XP3, XP4, XP8
and XP10) shortened alike so that they stay at XM9's current density. A
shorter cascode has a lower source-gate voltage, which leaves the sources more
room at the same vbpc, and a lower vdss and half the gate capacitance on srcp
and srcn. XP5 at 5 um then keeps the sources 28 mV above vdss at ss and 0 C,
and the error at ss with 85 C falls 4.5 to 5 times every 10 ns through 60 ns.
The OTA's gain at balance at ff, 1.14 V, 85 C is 67.8 dB against 68.2 dB
before (scratch DC run, schematic). The core's layout takes the cascodes'
length from the netlist, so only the drawn gate length changed, and DRC and
LVS stay clean.

Start-up fault no longer caught on the ramps
--------------------------------------------

The clean clone of commit 711ab23, the first with the 0.5 um PMOS cascodes
and XP5 at 5 um, failed its planted fault ``no_startup_leg``: without the
start-up leg the bias cell still started on both supply ramps at every
corner, at worst 3.83 us after the 1 us ramp at ss, under the 5 us of
``startup``. With the former cell it had stayed at zero current at ss. The
ramps couple into vbp, and why the new cell leaves its zero-current state on
them was not analysed further. The startup bench now also starts both cells
from their zero-current state at a steady supply (held = 1): with the leg
the cell starts in 0.17 to 0.27 us at tt, ss and ff, and without it stays at
zero current at tt and ss. The project row ``startup_held`` holds that start
to 5 us, and the fault is aimed at it.

One clean clone at twice the CPU time
-------------------------------------

The clean clone of commit 711ab23 took 30.0 minutes and 202.7 CPU minutes,
over the 170 CPU minutes of CI, and the clone of commit 212d9f2 an hour later,
with the same simulations but for the start-up bench's held start, 16.1
minutes and 104.2. Each run of the first took about twice as long. The load
of the whole run is not the cause: the settling bench at tt took 145 CPU
seconds alone and 137 to 158 s a copy with 8 or 16 copies side by side. The
machine's own speed varied, and nothing in the project was changed for it.
