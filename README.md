# locus-mdac

locus-mdac is the first stage of a 10-bit, 10 MS/s pipeline ADC on IHP SG13G2
at 1.2 V. A flash of fourteen dynamic comparators on an rppd ladder resolves 3.5
bits, and a flip-around switched-capacitor MDAC subtracts the decision and
amplifies the residue by 8 for the back end. The residue amplifier is a fully
differential PMOS-input folded-cascode OTA on sg13_lv devices whose NMOS
cascodes are gain-boosted: each has a small booster amplifier that holds its
folding node at vbnc, because a plain folded cascode on these devices reaches
only about 48.5 dB against the 66 dB that the stage needs (the NMOS cascodes'
intrinsic gain is 20 to 30; DR16 in `doc/design_review.rst`). Its output
common mode is held by a switched-capacitor CMFB clocked by the stage's own
non-overlapping phases, so nothing resistive loads the output. The OTA and
the CMFB are drawn as one cell, `core` (`layout/core.py`), the comparator as
another, `comparator` (`layout/comparator.py`), and the MDAC's sixteen units
with their switches as a third, `array` (`layout/array.py`, all three in
`doc/layout.rst`); every bench that holds any of them simulates its extracted
netlist. Every block is a
SPICE subcircuit in `spice/`, written by hand except the regular ladder and
flash netlists, which `tools/flash_netlists.py` types out.

```
 clk --> clockgen --+-- lat ------------------+
                    +-- p2 --------------------------------+
                    +-- p1 p1b p1e p2 p2b ---------------------------------------+
                                              v            v                     v
 vinp, vinn --+--------------------------> flash ------> dac_logic ----------> mdac --> outp, outn
              |                         q, qb x 14      up, dn, mid x 7        ^
              +----------------------------------------------------------------+
 flash: ladder and 14 comparators; mdac: array (7 dac_unit, flip_unit, vg_switch), core, bias
 vrefp and vrefn feed the ladder and the units, vcm and vcmi the mdac
```

In p1 the bottom plates of all sixteen 125 fF units track the input and the top
plates sit at vcmi. p1e falls 1.4 to 1.9 ns before p1, which fixes the charge
and latches the comparators on the same edge; the MDAC's sampled value matches
the input 0.8 to 1.6 ns before the instant that the flash decides on (the
skew, `make aperture` and `doc/flash.rst`). In p2 the feedback unit flips onto the
output and each DAC unit connects to vrefp, vrefn or vcm once both of its
comparators have decided. The residue is 8 Vin - D Vref with the stage code
D = (comparators high) - 7. The encoder (`rtl/encoder.sv`) registers q1 to q14
on the clk rising edge that ends p2 and counts their ones, so a bubble gives the
code that the DAC applied; it runs beside the stage in the stage bench through
ngspice's d_cosim and Icarus, and the stage's figures take D from it. The stage
model (`model/stage_model.sv`) is a discrete-time SystemVerilog model whose
parameters come from block simulations at each corner. The datasheet is
`doc/datasheet.rst`.

## Ports of the stage

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | input | differential input, 0.6 V common mode, +-0.5 V full scale |
| outp, outn | output | residue, 0.6 V common mode, for a 0.4 pF-a-side next-stage sampler |
| vrefp, vrefn | input | references, 0.85 V and 0.35 V (Vref = 0.5 V), 156 uA into the ladder |
| vcm | input | 0.6 V, output common mode and mid level of the DAC |
| vcmi | input | 0.3 V, top-plate and OTA input common mode |
| clk | input | 10 MHz clock, high in p1 |
| q1..q14, qb1..qb14 | output | comparator decisions, both low while undecided |
| rst_n | input | encoder reset, asynchronous, active low |
| code[3:0] | output | encoder output, comparators high (0 to 14), D = code - 7, one cycle after the sample |
| vdd, vss | supply | 1.2 V (1.14 to 1.26 V), 0 to 85 C |

## Use

On a fresh machine two commands do everything:

```
bash .ci/run
make sim CORNER=ss
```

`bash .ci/run` installs what the project needs and passes its tests (below).
`make sim CORNER=ss` then runs the main job: one run of the whole stage in
ngspice for 100 clock cycles at the slow corner (`CORNER=tt` or `ff` for the
others), with the core, the comparators and the array drawn, extracted and
simulated as extracted, and the encoder beside the stage. The input is a staircase from
-0.5 to +0.5 V through 50 ohm with 1 ns edges, the load is the next-stage
sampler, and the run starts from a 100 ns supply ramp with ten cycles at zero
input left out of the figures. It prints the stage's figures (reconstruction
error, transition steps, offset, common mode, power), and its folder is
`build/signoff/sim/spec/record/CORNER_cycles_100.0/`. It runs the stage bench
under the name `record` from `signoff/datasheet/record.toml`, which no row
uses, so that the rows' own variants of the bench (mismatch samples, sine
records) are not run with it.

`make sine` runs the stage with a 0.48 V peak differential sine at
1.09375 MHz (7 cycles in 64 samples, coherent) in place of the staircase, and
prints the SNDR and SFDR of the stage reconstructed by an ideal back end that
takes a residue of +-0.5 V and clips beyond it (`record CORNER ...: sndr_db=...,
sfdr_db=..., clipped_samples=...`); `make sine-corners` runs it at tt, ss and
ff, and `make sine-frequencies` at 0.16 to 4.84 MHz at tt, ss and ff.
`make mismatch` runs the stage with every device's mismatch in 20
fixed-seed samples at tt and types out their distribution
(`tools/mismatch_table.py`); `make` ends with an error while a sample misses
its row. `make crossings` runs every bench at ss with 85 C
and at ff with 1.14 V, the crossings that the supply and temperature ranges
allow, and `make crossings-passives` runs every bench at ss devices with bcs
passives (0 C) and ff devices with wcs passives (85 C), both at 1.14 V, from
`signoff/crossings/passives.toml`, which `make test` never runs. These targets
are run by hand; their figures are below.

`make logic` builds the encoder, runs its self-checking bench and its Icarus
reset test (`tb/logic.sh`), and then takes it through the kit's stock
OpenROAD flow on sg13g2_stdcell (`flow/run.sh`, slow and fast corners with a
5 % derate), printing the failures, unknown outputs, setup and hold slack and
violations. `make model-check CORNER=ss` runs the stage model against the
transistors at one corner (`CORNER=tt,ss,ff` for all three) and leaves the
model's parameters in `build/signoff/model/spec/model/CORNER/model.params`;
`make model-records CORNER=tt` then runs the records too long for CI on the
model: a 10-bit pipeline with an ideal back end over a 262,144-point ramp
(DNL, INL, missing codes) and a 65,536-point sine (SNDR, SFDR).
`make power` gives the supply power of each block at every corner
(`signoff/datasheet/power.toml`), and `make aperture` the sampling instants of
the flash and the MDAC and the skew between them at tt, ss, ff and at ss with
85 C (the aperture bench under the name `aperture_sweep` of
`signoff/datasheet/aperture.toml`, with sixteen ramp offsets; the row
`sampling_skew` of `signoff/mdac.toml` runs the same deck at ss with eight).
`tools/datasheet.py` and `tools/plots.py` type out the datasheet's tables and
plots from these runs, and `tools/run_times.py` sums the wall minutes of a
signoff run's folders by bench. Every target that runs a bench draws the
layout first; two such targets started at once failed in the kit's PCell
library, whose scripts share temporary files in /tmp, so start them one after
another, or run `make layout` once and then their `signoff` commands.

`make test` runs the measurement tests (pytest), draws the layout, builds the
encoder for the stage bench, and then runs `signoff run` on every
configuration in `signoff/`: the drawn cells' configurations and
`signoff/hot_low_supply.toml` beside the stage's, whose output streams, and each of their logs printed once its run
has ended; it fails if any run fails. `.ci/run` installs what the project needs (make,
patch, and the Python packages NumPy, pytest, klayout and matplotlib, which
`make plots` needs), checks for the tools it takes from the machine (ngspice,
signoff, Icarus, Yosys, OpenROAD, KLayout, the kit in `PDK_ROOT` and the
OpenROAD flow scripts in `FLOW_HOME`), and runs `make test`. Its wall and CPU
time on an 8-core machine are given under Results.

## Sign-off

The project needs the `signoff` command, which judges what the project builds.
Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has failed items that all stand in `signoff/pending`, each with
its reason, and `make test` prints that list before the run. The limits of the
specification are in `signoff/mdac.limits.toml` for the stage and
`signoff/core.limits.toml` for the drawn core; `signoff/mdac.toml` and
`signoff/core.toml` add the benches, the cells and the project's own rows, and
`signoff/comparator.toml` and `signoff/array.toml` judge the drawn comparator
and the drawn array with project rows of their own.
`signoff/hot_low_supply.toml` holds the settling row at ss and ff devices with
wcs passives at 1.14 V and 85 C, the crossings where the output stack has the
least room. The stage's cells and the settling bench, which both stage
configurations use, are in `signoff/parts/stage.toml`.

## Results

### The drawn core

`signoff run signoff/core.toml` ends in `SIGNOFF PASS`: the kit's DRC deck
finds no error, LVS matches, and on the extracted core `ota_dc_gain` is 70.8,
71.6 and 68.8 dB at tt, ss and ff (at least 66; clean clone of commit 212d9f2). The project's own rule
script gives a worst LU.b distance of 13.1 um (at most 20) and no wide-line
spacing error, and the planted layout fault is caught by LVS. The cell
measures 17,390 um2 (`doc/layout.rst`).

### The drawn comparator

`signoff run signoff/comparator.toml` ends in `SIGNOFF PASS`: no DRC error,
LVS matches, the rule script's rows are met on the comparator's GDS, and the
planted layout fault (a source via left out) is caught by LVS. Its own row,
`comparator_systematic_offset`, runs the extracted comparator alone with
ideal taps and reads at most 0.087, 0.075 and 0.087 mV of nominal offset at
tt, ss and ff at the outer and centre thresholds, against the 0.5 mV share of
the redundancy budget (`doc/flash.rst`). The cell measures 763 um2
(`doc/layout.rst`), and every bench of `signoff/mdac.toml` that holds the flash
simulates fourteen extracted comparators.

### The drawn array

`signoff run signoff/array.toml` ends in `SIGNOFF PASS`: no DRC error, LVS
matches, the rule script's rows are met on the array's GDS (worst LU.b distance
10.9 um, no wide-line spacing error), and the planted layout fault (a via to a
bottom plate left out) is caught by LVS. Its own row, `unit_weights`, runs the
extracted array alone around an ideal amplifier, one input level in each of
the fifteen codes, and reads every unit's step within 0.0033, 0.0030 and
0.0034 LSB of Vref/8 at tt, ss and ff (at most 0.25 LSB; clean clone of
commit 212d9f2). The cell measures
226.9 by 115.2 um (26,146 um2), and its extraction holds 144 MOS devices, one
a finger, and 73.8 and 74.1 fF of wiring on xp and xn, of which 20.3 fF is
between them (`doc/layout.rst`). Every bench of `signoff/mdac.toml` that holds
the MDAC simulates the extracted array, and the stage model takes the seven
unit weights from the same bench at its corner.

### The stage

The table is typed out by `tools/results_table.py` from `spec/values.csv` of
the `signoff run signoff/mdac.toml` that `.ci/run` made in a clean clone of
commit 212d9f2 on 8 cores, corners tt (1.2 V, 27 C), ss (1.14 V, 0 C, wcs
passives) and ff (1.26 V, 85 C, bcs passives). Its Source column says, for
each row, which drawn cells the bench simulated extracted (the core, the
comparators and the array; the other blocks of the stage, which are not
drawn, are schematics with estimated wire loads in every bench), or that it
holds none of them, or is the model, the encoder's RTL or its routed layout.
The run ended in `SIGNOFF OPEN`: every row of the specification is met at
every corner, and its five planted faults are caught: four in circuits, one
of which exchanges a DAC unit's up and dn selects so that `model_typical`
fails, and one in the encoder, a first-zero finder that fails the bench's
patterns. The layout faults are caught by LVS in the core's, the
comparator's and the array's own configurations. The one row that fails is
the project's row `sampling_skew`, unmet after three recorded attempts, which
stands in `signoff/pending`. `stage_mismatch` is met in its three samples on
these circuits, whose netlist gives other draws than before (Mismatch of the
whole stage, below). The stretch row settling_20msps is unmet and gates
nothing.

| Row | Figure | Limit | Unit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|---|
| ota_dc_gain | ota_gain.dc_gain_db | at least 66 | dB | 70.76 | 71.58 | 68.8 | extracted core |
| settling | settling.error_mv | at most 1 | mV | 0.1635 | 0.6321 | 0.04285 | extracted array, comparators and core |
| residue_linearity | linearity.deviation_mv | at most 2 | mV | 0.05066 | 0.05978 | 0.2108 | extracted array and core |
| output_cm | stage.cm_error_mv | at most 30 | mV | 1.66 | 1.141 | 2.79 | extracted array, comparators and core |
| comparator_offset | comparator.offset_mv | at most 8 | mV | 4.524 (sigma of 30 samples) | - | - | extracted comparators |
| input_noise | noise.input_noise_uv | at most 150 | uV | 136.2 (temp=85) | 130.6 (temp=85) | 144.7 (temp=85) | extracted array and core |
| power | stage.power_mw | at most 2 | mW | 0.6809 | - | - | extracted array, comparators and core |
| stage_typical | stage.error_lsb | at most 0.5 | LSB | 0.1995 | - | - | extracted array, comparators and core |
| stage_corners | stage.error_lsb | at most 1 | LSB | 0.1995 | 0.1976 | 0.2499 | extracted array, comparators and core |
| phase_margin | stability.phase_margin_deg | at least 60 | deg | 86.32 | 87.46 | 84.94 | extracted array and core |
| cm_phase_margin | stability.cm_phase_margin_deg | at least 45 | deg | 75.52 | 70.63 | 80.1 | extracted array and core |
| startup | startup.time_us | at most 5 | us | 0.005165 (ramp_us=1)<br>0 (ramp_us=100) | 0.1584 (ramp_us=1)<br>0 (ramp_us=100) | 0 (ramp_us=1)<br>0 (ramp_us=100) | extracted core |
| model_agreement | model.error_mv | at most 1 | mV | 0.06627 | 0.3745 | 0.03581 | model against the stage, extracted array, comparators and core |
| logic_bench | logic.failures | at most 0 |  | 0 | - | - | RTL in Icarus |
| logic_reset | logic.reset_unknowns | at most 0 |  | 0 | - | - | RTL in Icarus |
| flow_setup_slack | flow.setup_slack_ns | at least 0 |  | 45.02 | - | - | encoder layout, OpenROAD |
| flow_hold_slack | flow.hold_slack_ns | at least 0 |  | 0.418 | - | - | encoder layout, OpenROAD |
| flow_violations | flow.violations | at most 0 |  | 0 | - | - | encoder layout, OpenROAD |
| gain_error | linearity.gain_error_pct | stretch | % | -0.3205 | -0.2936 | -0.4419 | extracted array and core |
| sndr_model | model.sndr_db | at least 56, stretch | dB | 60.57 | 60.73 | 60.23 | model, parameters from the extracted array and core |
| settling_20msps | settling.error_mv | at most 1, stretch | mV | 8.177 (fclk=20000000.0) | 16.25 (fclk=20000000.0) | 3.744 (fclk=20000000.0) | extracted array, comparators and core |
| sampling_skew | aperture.skew_ns | at most 0.49 | ns | - | 1.473 (earliest=3e-10 offsets=8) | - | extracted array, comparators and core |
| stage_mismatch | stage.error_lsb | at most 1 | LSB | 0.2426 (sample 1)<br>0.9022 (sample 2)<br>0.534 (sample 3) | - | - | extracted array, comparators and core |
| stage_mismatch_cm | stage.cm_error_mv | at most 30 | mV | 7.237 (sample 1)<br>7.937 (sample 2)<br>0.8224 (sample 3) | - | - | extracted array, comparators and core |
| stage_mismatch_steps | stage.step_lsb | at most 0.5 | LSB | 0.1618 (sample 1)<br>0.1529 (sample 2)<br>0.278 (sample 3) | - | - | extracted array, comparators and core |
| stage_sine | stage.sndr_db | at least 62 | dB | - | 72.36 (cycles=37 settle=8 sine=0.24 sine_cycles=3 span=0) | - | extracted array, comparators and core |
| stage_sine_nyquist | stage.sndr_db | at least 62 | dB | - | 66.06 (cycles=37 settle=8 sine=0.24 sine_cycles=14 span=0) | - | extracted array, comparators and core |
| model_typical | model.error_mv | at most 1 | mV | 0.06627 | - | - | model against the stage, extracted array, comparators and core |
| residue_linearity_hot_low_supply | linearity.deviation_mv | at most 2 | mV | - | - | 0.8103 (vdd=1.14) | extracted array and core |
| startup_held | startup.time_us | at most 5 | us | 0.2128 (held=1) | 0.2715 (held=1) | 0.1669 (held=1) | extracted core |
| flash_decisions | flash.wrong_decisions | at most 0 |  | 0 | 0 | 0 | extracted comparators |
| select_logic | dac_logic.errors | at most 0 |  | 0 | 0 | 0 | extracted array |
| select_delay | dac_logic.connect_ns | at most 1 | ns | 0.5033 | 0.6811 | 0.3947 | extracted array |
| clock_nonoverlap | clockgen.nonoverlap_ns | at least 1 | ns | 1.512 | 1.927 | 1.293 | extracted array |
| clock_early | clockgen.early_ns | at least 0.3 | ns | 1.534 | 1.884 | 1.366 | extracted array |
| lat_hold | clockgen.lat_hold_ns | at least 1.15 | ns | 1.416 | 1.844 | 1.176 | extracted array |
| sampling_track | switches.track_error_mv | at most 0.1 | mV | 0.0244 | 0.0263 | 0.0232 | extracted array |
| boost_phase_margin | stability.boost_phase_margin_deg | at least 45 | deg | 58.11 | 59.77 | 59.23 | ota schematic with extracted wire loads |

The datasheet (`doc/datasheet.rst`) gives these figures as minimum, typical
and maximum over the corners, with the SNDR against input frequency, the
sampling instants of the flash and the MDAC, the phase and encoder timing,
the power of each block, the model's parameters and long records, and the
main curves in `doc/plots/`. Its tables and plots are typed out by
`tools/datasheet.py` and `tools/plots.py` from the runs that each names.

### The stage at 1.14 V and 85 C

`signoff run signoff/hot_low_supply.toml` ends in `SIGNOFF PASS`: its row
`settling_hot_low_supply` reads 0.668 mV with ss devices and 0.478 mV with ff
devices, both with wcs passives at 1.14 V and 85 C (at most 1 mV; clean clone
of commit 212d9f2, extracted array, core and comparators). These are the
crossings where the output stack has the least room above a 0.85 V output.
The settling bench holds its time step at 0.125 ns where p2 rises and the
residue slews and at 1 ns to past the judged instant, because the 2 ns step
alone read the error up to 28 % low; halving both moved the figure by 0.4 %
at ss with 85 C.

### The model and the encoder

The stage model agrees with the transistors at sixteen levels within 0.07,
0.37 and 0.04 mV at tt, ss and ff (`model_agreement` in the table above, the
model bench with its parameters from the extracted array, core and
comparators, the seven unit weights among them), and a 10-bit pipeline of the
model with an ideal back end reads about 60.6 dB SNDR on a 4096-point sine
(`sndr_model`, a stretch row). The encoder passes its
self-checking bench (5,349 patterns: the model's flash codes over the full
scale, every single bubble, 4,096 seeded random patterns) and its reset test,
and its routed layout meets setup and hold at the slow and fast corners with
a 5 % derate and no routing or antenna violation (`logic_*` and `flow_*`).
Every run of the stage bench takes D from the encoder running beside it, and
the count of comparators high agreed with it in every measured cycle. The
encoder once doubled a stage run's time points, because ngspice lowers the
truncation tolerance whenever a deck holds an XSPICE device; the stage bench
sets `xtrtol` back, now to its own `trtol` (20, and 17 for the sine
records; `doc/failures.rst`).

### A moving input

`make sine-frequencies` (extracted core and comparators, the array's
schematic with estimated wire loads, 1 to 31 cycles in 64 samples, 0.48 V peak
differential, an ideal back end that takes a residue of +-0.5 V and clips
beyond it; run before the array was drawn and before the benches' time steps
and settle cycles were cut, at `trtol` 7 with ten settle cycles, and not run
again since), SNDR / SFDR in dB; no residue was clipped in
any of the eighteen runs:

| Input (MHz) | tt | ss | ff |
|---|---|---|---|
| 0.156 | 74.9 / 79.6 | 73.5 / 78.3 | 72.7 / 77.5 |
| 0.469 | 74.9 / 79.6 | 73.4 / 77.9 | 72.8 / 77.6 |
| 1.094 | 74.9 / 79.1 | 72.2 / 75.3 | 72.5 / 77.7 |
| 2.031 | 74.6 / 79.1 | 70.3 / 73.5 | 72.7 / 77.4 |
| 3.281 | 74.4 / 80.7 | 68.4 / 71.1 | 73.3 / 80.3 |
| 4.844 | 74.4 / 78.8 | 65.1 / 66.8 | 72.8 / 78.6 |

The row at 1.094 MHz is the record of `make sine-corners`. The project's rows
hold the SNDR to at least 62 dB at ss, the corner where the sampling network
lags most, on short records that fit the CI time: `stage_sine`, 3 cycles in
29 samples (1.0345 MHz), and `stage_sine_nyquist`, 14 cycles in 29 samples
(4.83 MHz); the table above gives their figures from the clean clone's run.
With sampling gates of 2 and 12 um the 4.84 MHz record read 57.9 dB at ss;
6 and 36 um gates took it to 65.1 dB (`doc/failures.rst`). The skew between
the flash and the MDAC (1.09 to 1.56 ns, `make aperture`) stays inside the
redundancy at these records, whose nominal comparators sit near their
thresholds; with 3.7-sigma comparator offsets the redundancy budget closes at
1 MHz only with the comparator testbench's ladder share, which the whole stage
exceeds, and not at 4.84 MHz (`doc/flash.rst`), and the row `sampling_skew`
stands in `signoff/pending`.

### Mismatch of the whole stage

The stage with every device's mismatch (transistors, MIM capacitors, the
ladder and the real flash, the encoder beside the stage) at tt, 20 fixed-seed
samples, on the circuits of commit 212d9f2 with the array, the core and the
comparators extracted: the command of `make mismatch`, run after the clean
clone of that commit, and `tools/mismatch_table.py`. Sample 19 stopped with
'timestep too small' 1.15 us into the run and gave no figure; it is a miss, it
stands in `signoff/pending`, and the table holds the other 19:

| Figure | Unit | Least | Mean | Sigma | Greatest |
|---|---|---|---|---|---|
| worst reconstruction error (error_lsb) | LSB | 0.2426 | 1.105 | 0.937 | 3.767 |
| largest step at a transition, less the fitted slope (step_lsb) | LSB | 0.1016 | 0.1781 | 0.0398 | 0.278 |
| largest deviation from the best-fit line (fit_deviation_lsb) | LSB | 0.1072 | 0.178 | 0.0378 | 0.2452 |
| gain error, slope of the best-fit line (gain_error_pct) | % | -0.02378 | -0.007253 | 0.00883 | 0.009696 |
| output common mode from 0.6 V (cm_error_mv) | mV | 0.8224 | 5.308 | 3.25 | 10.86 |
| stage offset, input-referred (offset_mv) | mV | -2.731 | 0.07232 | 1.29 | 3.492 |
| OTA input offset (ota_offset_mv) | mV | -2.946 | -0.06362 | 1.09 | 2.312 |
| largest residue, differential (residue_peak_mv) | mV | 503.1 | 509.7 | 7.33 | 530.6 |

error_lsb is over 1 LSB in 7 of the 19 samples, the largest step at a
transition (step_lsb) is within 0.5 LSB in all 19 (at most 0.28 LSB),
cm_error_mv is within 30 mV in all 19, and the largest residue is over the
+-0.5 V that the back end takes in all 19, by 3.1 to 30.6 mV; at the ends of
the staircase (+-0.5 V in, code +-7) the ideal residue is exactly +-0.5 V, so
any gain or offset error takes it past. The error is the stage's offset (sigma
1.29 mV at the input, where the OTA's input offset alone has a sigma of 1.09
mV) and the capacitor mismatch, which the reconstruction cannot tell from the
input; the gain error and the best-fit deviation stay small, and no sample
breaks the transfer at a transition. On the circuits of commit f1debd0, with
1 um PMOS cascodes, the same command gave 14 of 19 samples over 1 LSB with an
offset sigma of 1.41 mV, and sample 8 stopped in the supply ramp; every
change of the netlist gives the fixed seeds other draws. The project's row
`stage_mismatch` takes the first three samples in CI, which read 0.24, 0.90
and 0.53 LSB and meet it; the 7 samples over 1 LSB stand in
`signoff/pending`, and `stage_mismatch_cm` and `stage_mismatch_steps` are met
in the same three samples.

### Crossings

Every bench was run once by hand at the crossings that the specification's
ranges allow, on the circuits of commit 33e8d09 (the PMOS cascodes at 0.5 um
and XP5 at 5 um) with the array, the core and the comparators extracted: ss
devices at 1.14 V and 85 C and ff devices at 1.14 V and 85 C (the two
commands of `make crossings`), and ss devices with bcs passives at 1.14 V and
0 C (ss_bcs) and ff devices with wcs passives at 1.14 V and 85 C (ff_wcs; the
command of `make crossings-passives`). The three commands and the settling
run below went side by side with two cores each (`-j 2`), after one `make
layout`, because the make targets, started at once, each redraw the layout
and failed in the kit's PCell library. Every row with a bench is met at all four, `stage_corners`
(at most 1 LSB) being the staircase's row at a crossing; the stretch row
settling_20msps is not.

| Figure | ss, 1.14 V, 85 C | ff, 1.14 V, 85 C | ss_bcs, 1.14 V, 0 C | ff_wcs, 1.14 V, 85 C |
|---|---|---|---|---|
| ota_gain.dc_gain_db | 68.6 | 67.8 | 70.8 | 68.4 |
| settling.error_mv | 0.668 | 0.162 | 0.111 | 0.478 |
| linearity.deviation_mv | 0.44 | 0.81 | 0.078 | 0.42 |
| stage.error_lsb | 0.36 | 0.45 | 0.21 | 0.34 |
| stage.step_lsb | 0.16 | 0.16 | 0.13 | 0.15 |
| stage.cm_error_mv | 0.69 | 1.36 | 0.92 | 0.82 |
| stage.power_mw | 0.653 | 0.878 | 0.622 | 0.696 |
| stage.sndr_db, 3 cycles in 29 samples (1.03 MHz) | 71.4 | 71.3 | 73.0 | 71.6 |
| stage.sndr_db, 14 cycles in 29 samples (4.83 MHz) | 68.7 | 71.7 | 67.1 | 72.2 |
| noise.input_noise_uv (at 85 C) | 130.6 | 144.7 | 144.6 | 130.4 |
| stability: phase, common-mode and booster margins (deg) | 86.9, 72.9, 61.3 | 85.2, 79.3, 59.7 | 86.6, 70.2, 58.6 | 85.9, 78.9, 60.9 |
| startup.time_us, 1 and 100 us ramps | 0.029, 0 | 0, 0 | 0.15, 0 | 0, 0 |
| comparator.offset_mv, offset_center_mv (nominal) | -1.80, -0.30 | -1.80, -0.30 | -2.10, -0.30 | -1.80, -0.30 |
| flash.wrong_decisions | 0 | 0 | 0 | 0 |
| clockgen.nonoverlap_ns, early_ns | 2.10, 2.12 | 1.49, 1.56 | 1.91, 1.89 | 1.49, 1.56 |
| clockgen.lat_hold_ns | 1.96 | 1.36 | 1.82 | 1.38 |
| dac_logic.errors, connect_ns | 0, 0.69 | 0, 0.47 | 0, 0.66 | 0, 0.48 |
| switches.track_error_mv | 0.024 | 0.024 | 0.028 | 0.022 |
| settling.error_mv at 20 MHz (stretch) | 14.9 | 4.9 | 6.0 | 12.4 |

The settling bench was also run at tt, ss and ff devices at each end of the
supply and temperature ranges (`signoff sim signoff/mdac.toml settling
--corner tt,ss,ff --at vdd=1.14,1.26 --at temp=0,85 --samples 0`, same
circuits, array, core and comparators extracted), in mV against 1 mV:

| Devices | 1.14 V, 0 C | 1.14 V, 85 C | 1.26 V, 0 C | 1.26 V, 85 C |
|---|---|---|---|---|
| tt | 0.201 | 0.300 | 0.137 | 0.165 |
| ss | 0.632 | 0.668 | 0.418 | 0.466 |
| ff | 0.054 | 0.162 | 0.035 | 0.043 |

Settling at ss with 85 C, the thinnest margin, reads 0.668 mV, and ff_wcs
0.478 mV; both are rows of `signoff/hot_low_supply.toml`. With the former 1 um
PMOS cascodes and XP5 at 4 um the same bench read 1.22 and 1.09 mV there, and
the former bench, at a 2 ns step throughout, 0.98 and 0.92 mV
(`doc/failures.rst`). The residue's deviation from its line at ff, 1.14 V and
85 C reads 0.81 mV against 2 mV (1.57 mV with the former cascodes). The booster
margin is read on the OTA schematic with the extracted wire loads of its inner
nets (DR25).

### CI time

A whole `.ci/run` in a clean clone (`git clone` of commit 786708f into a fresh
folder beside the project folder, so that signoff compares the lock), run as
`time bash .ci/run` with an empty HOME on this 8-core machine, took 18.2
minutes of wall time (`real 18m9.158s`) and 116.5 CPU minutes (`user
115m44.940s`, `sys 0m43.220s`), against 30 minutes and 170 CPU minutes.
`make test` printed 1086 s: the rows of `signoff run signoff/mdac.toml` took
820 s and its five planted faults 258 s, and the configurations `comparator`,
`core`, `array` and `hot_low_supply` ran beside it (70, 11, 55 and 220 s of
rows). Every figure of its rows equals that of the clean clone of commit
212d9f2, which the tables above cite: the commits between them change
documents, `signoff/pending`, a comment of `spice/ota.spice` and the title of
the settling plot. That clone took 16.1 minutes (`real 16m3.971s`) and 104.2
CPU minutes (`user 103m32.466s`, `sys 0m41.537s`); `make test` printed 961 s,
741 s of rows and 215 s of faults. The commit after 786708f changes this
section only.

An hour before the clone of commit 212d9f2, the clean clone of commit 711ab23, with the same circuits and
benches but for the startup bench's held start (3 runs of a few seconds) and
the start-up fault's aim, took 30.0 minutes (`real 29m59.591s`) and 202.7 CPU
minutes (`user 201m3.287s`, `sys 1m39.657s`), and failed on two items that
commit 212d9f2 mends (a pending row with nothing left to fail and the
start-up fault, `doc/failures.rst`). Its runs each took about twice as long:
the eight stage runs 78.1 minutes of wall time under load against 39.4. The
load does not explain it: the settling bench at tt took 145 CPU seconds alone
and 137 to 158 s a copy with 8 or 16 copies side by side. This machine's speed
thus varied by a factor of two within an hour, and at the slower speed the
CPU budget was missed by 33 minutes and the wall budget met by 0.4 s.
A 2-core machine would take about 52 minutes at the faster speed and 101 at
the slower, inside CI's 120.

CPU minutes of the ngspice runs of the clone of commit 212d9f2, which took
101.8 of its 104.2, by bench: the kernel's process accounting (`accton`,
`dump-acct` from Debian's acct) was on for the whole run, and each ngspice process is counted under the run folder
that it started in, by a scratch script run once for this README that the
project does not keep:

| Bench | Runs | CPU minutes |
|---|---|---|
| stage | 8 | 35.9 |
| settling | 6 | 12.6 |
| model | 3 | 8.7 |
| linearity | 4 | 6.3 |
| comparator | 30 | 5.5 |
| fault comparator_tap (flash) | 3 | 4.7 |
| aperture | 1 | 4.5 |
| settling in `hot_low_supply` | 2 | 4.2 |
| flash | 3 | 4.1 |
| dac_logic | 3 | 3.4 |
| fault unit_selects_crossed (model) | 1 | 2.3 |
| the others of `signoff/mdac.toml` and its faults | | 7.1 |
| `comparator`, `array` and `core` beside it | | 2.5 |

The largest runs are a stage run at ss (5.0 CPU minutes), the model bench at
tt (3.5) and a settling run at ss (2.5).

The new rows cost: `settling_hot_low_supply` two settling runs (4.2 CPU
minutes), `startup_held` three start-up runs of a few seconds, and
`model_typical` no run, because it judges the tt run of `model_agreement`
again. Aiming the model fault at `model_typical` takes two model runs (about
6 CPU minutes) out of the faults. The settling bench's time step held in the
judged windows costs each settling run about 12 %.

The clone of commit 5d64435, before the settling bench held its step and the
PMOS cascodes were shortened, took 29.0 minutes and 168.9 CPU minutes, and
the clone of commit f1debd0, with the same simulations, 33.9 minutes and
188.3 CPU minutes two hours earlier on the same evening. The cuts that
brought CI under its budget before the array was drawn, and the levers tried
and not used, are in `doc/failures.rst` (CI over 150 CPU minutes).

## Documents

| Document | Contents |
|---|---|
| `doc/core.rst` | OTA, CMFB and bias: devices, operating point, headroom at ss |
| `doc/layout.rst` | the drawn core, comparator and array: floorplan, matching, extracted capacitance |
| `doc/flash.rst` | comparator, ladder and flash, and the redundancy budget |
| `doc/switches.rst` | sampling, reference and feedback switches, phases, reference selects |
| `doc/datasheet.rst` | the stage's datasheet: pins, conditions, characteristics over corners, timing, power, model, curves |
| `doc/design_review.rst` | faults found in the plan, their fixes and the runs that cover them |
| `doc/failures.rst` | design failures met while building, with cause and fix |
