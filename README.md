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
the CMFB are drawn as one cell, `core` (`layout/core.py`, `doc/layout.rst`),
and every bench that holds the core simulates its extracted netlist. Every block is a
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
 flash: ladder and 14 comparators; mdac: 7 dac_unit, flip_unit, vg_switch, core, bias
 vrefp and vrefn feed the ladder and the units, vcm and vcmi the mdac
```

In p1 the bottom plates of all sixteen 125 fF units track the input and the top
plates sit at vcmi. p1e falls 0.5 ns before p1, which fixes the charge and
latches the comparators on the same edge. In p2 the feedback unit flips onto the
output and each DAC unit connects to vrefp, vrefn or vcm once both of its
comparators have decided. The residue is 8 Vin - D Vref with the stage code
D = (comparators high) - 7. The encoder that turns q1 to q14 into D is not built
yet, and the stage testbench counts the comparator outputs itself.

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
| vdd, vss | supply | 1.2 V (1.14 to 1.26 V), 0 to 85 C |

## Use

`make layout` draws the core with the kit's PCells into `build/layout/core.gds`
(never committed), which every stage bench simulates after extraction.
`make sim` then runs the whole stage in ngspice for 100 clock cycles at the
typical corner (`make sim CORNER=ss` for the slow one). The input is a
staircase from -0.5 to +0.5 V through 50 ohm with 1 ns edges, the load is the
next-stage sampler, and the run starts from a 100 ns supply ramp with ten
cycles at zero input left out of the figures. The run folder is
`build/signoff/mdac.sim.stage/spec/stage/CORNER_cycles_100.0/`.

`make sine` runs the stage with a 0.48 V peak differential sine at
1.09375 MHz (7 cycles in 64 samples, coherent) in place of the staircase, and
prints the SNDR and SFDR of the stage reconstructed by an ideal back end;
`make sine-corners` runs it at tt, ss and ff. Both print the staircase rows as
not measured and `make` ends with an error, because a sine run gives no
staircase figure; the sine figures are the lines `stage CORNER ...: sndr_db=...,
sfdr_db=...`. `make mismatch` runs the stage with every device's mismatch in 20
fixed-seed samples at tt and types out their distribution
(`tools/mismatch_table.py`). `make crossings` runs every bench at ss with 85 C
and at ff with 1.14 V, the crossings that the supply and temperature ranges
allow, and `make crossings-passives` runs every bench at ss devices with bcs
passives (0 C) and ff devices with wcs passives (85 C), both at 1.14 V, from
`signoff/crossings/passives.toml`, which `make test` never runs. These targets
are run by hand; their figures are below.

`make test` runs the measurement tests (pytest), draws the layout, and then
runs `signoff run` on every configuration in `signoff/`. `.ci/run` installs
what the project needs (make, patch, and the Python packages NumPy, pytest and klayout) and runs
`make test`. Its wall time on an 8-core machine is given under Results.

## Sign-off

The project needs the `signoff` command, which judges what the project builds.
Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has failed items that all stand in `signoff/pending`, each with
its reason, and `make test` prints that list before the run. The limits of the
specification are in `signoff/mdac.limits.toml` for the stage and
`signoff/core.limits.toml` for the drawn core; `signoff/mdac.toml` and
`signoff/core.toml` add the benches, the cells and the project's own rows.

## Results

### The drawn core

`signoff run signoff/core.toml` ends in `SIGNOFF PASS`: the kit's DRC deck
finds no error, LVS matches, and on the extracted core `ota_dc_gain` is 71.7,
72.8 and 69.4 dB at tt, ss and ff (at least 66). The project's own rule
script gives a worst LU.b distance of 13.1 um (at most 20) and no wide-line
spacing error, and the planted layout fault is caught by LVS. The cell
measures 17,390 um2 (`doc/layout.rst`).

### The stage

RESULTS_TEXT

RESULTS_TABLE

The main curves are in `doc/plots/` (drawn by `tools/plots.py` from the
staircase run of one corner): the residue and reconstruction error over the
staircase (`residue.png`), the output common mode from the supply ramp
(`cm_power_up.png`) and the residue's deviation from its line
(`linearity.png`). PLOTS_RUN

### A moving input

`make sine-corners` (extracted core, 7 cycles in 64 samples at 1.09375 MHz,
0.48 V peak differential, ideal back end):

| Corner | SNDR (dB) | SFDR (dB) |
|---|---|---|
| tt | 74.8 | 79.2 |
| ss | 68.9 | 72.1 |
| ff | 72.6 | 77.4 |

The project's row `stage_sine` holds the SNDR to at least 62 dB at ss, the
corner where the sampling network lags most, on a shorter record of 3 cycles
in 29 samples (1.0345 MHz) that fits the CI time.

### Mismatch of the whole stage

`make mismatch` (extracted core, tt, 20 fixed-seed samples with every
device's mismatch: transistors, MIM capacitors, the ladder and the real flash)
gave:

| Figure | Unit | Least | Mean | Sigma | Greatest |
|---|---|---|---|---|---|
| worst reconstruction error (error_lsb) | LSB | 0.4652 | 1.405 | 0.741 | 2.979 |
| output common mode from 0.6 V (cm_error_mv) | mV | 0.4587 | 4.297 | 2.92 | 11.12 |
| stage offset, input-referred (offset_mv) | mV | -1.946 | 0.4257 | 1.31 | 2.715 |
| OTA input offset (ota_offset_mv) | mV | -2.441 | -0.3734 | 1.17 | 1.764 |
| largest residue, differential (residue_peak_mv) | mV | 504.4 | 511.8 | 6.18 | 524.6 |

error_lsb is over 1 LSB in 13 of 20 samples, cm_error_mv is within 30 mV in
all 20, and the largest residue is over the +-0.5 V that the back end takes in
all 20, by 4 to 25 mV. The nominal run is over it too, by 2.9 mV: at the ends
of the staircase (+-0.5 V in, code +-7) the ideal residue is exactly +-0.5 V,
so any gain or offset error takes it past. The error is the stage's offset:
the OTA's input offset (sigma 1.17 mV) and the capacitor mismatch, which the
reconstruction cannot tell from the input. The project's row
`stage_mismatch` (three of these samples in CI) is unmet after three recorded
attempts (`signoff/attempts/`) and stands in `signoff/pending` with its
reason; `stage_mismatch_cm` is met.

### Crossings

Every bench was run once by hand at the crossings that the specification's
ranges allow, with the core extracted. `make crossings` gave ss devices at
1.14 V and 85 C and ff devices at 1.14 V and 85 C, and `make crossings-passives`
gave ss devices with bcs passives at 1.14 V and 0 C (ss_bcs) and ff devices
with wcs passives at 1.14 V and 85 C (ff_wcs). Every row with a bench is met at
all four; the stretch row settling_20msps is not.

CROSSINGS_TABLE

The first run of the passives crossings stopped in `flash` at ss_bcs, refused
the operating point of `stability` at ff_wcs and read `settling` 1.03 mV there;
those were mended (DR19 in `doc/design_review.rst`, `doc/failures.rst`) and
the table gives the run after the mend.

### CI time

CI_TEXT

## Documents

| Document | Contents |
|---|---|
| `doc/core.rst` | OTA, CMFB and bias: devices, operating point, headroom at ss |
| `doc/layout.rst` | the drawn core: floorplan, matching, extracted capacitance |
| `doc/flash.rst` | comparator, ladder and flash |
| `doc/switches.rst` | sampling, reference and feedback switches, phases, reference selects |
| `doc/design_review.rst` | faults found in the plan, their fixes and the runs that cover them |
| `doc/failures.rst` | design failures met while building, with cause and fix |

The datasheet of the stage is the Results section above with the block pages
and plots in `doc/`.
