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

`make sim` runs the whole stage in ngspice for 100 clock cycles at the typical
corner (`make sim CORNER=ss` for the slow one). The input is a staircase from
-0.5 to +0.5 V through 50 ohm with 1 ns edges, the load is the next-stage
sampler, and the run starts from a 100 ns supply ramp with ten cycles at zero
input left out of the figures. The run folder is
`build/signoff/mdac.sim.stage/spec/stage/CORNER_cycles_100.0/`. At tt it took 19 CPU
minutes and gave error_lsb 0.234 LSB, cm_error_mv 7.0 mV and power_mw 0.570 mW
over its 90 staircase levels (schematic).

`make sine` runs the stage with a full-scale 1 MHz sine in place of the
staircase, to show the sampling skew between flash and MDAC. Its error_lsb
compares the reconstruction with the input at the p1e crossing, so it includes
the MDAC's tracking lag of about 1 ns and misses the stage rows, which hold a
staircase. The run is read by hand (DR11 in `doc/design_review.rst`), and
`make` reports the miss as an error.
`make crossings` runs the shortest testbench of each block at ss with 85 C and
at ff with 1.14 V, the crossings that the supply and temperature ranges allow.

`make test` runs the measurement tests (pytest) and then `signoff run` on every
configuration in `signoff/`. `.ci/run` installs what the project needs (make,
patch, NumPy and pytest) and runs `make test`. Its wall time on an 8-core
machine is given under Results.

## Sign-off

The project needs the `signoff` command, which judges what the project builds.
Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has failed items that all stand in `signoff/pending`, each with
its reason, and `make test` prints that list before the run. The limits of the
specification are in `signoff/mdac.limits.toml`, and `signoff/mdac.toml` adds
the benches, the cells and the project's own rows.

## Results

Every figure below comes from the schematic with estimated wire loads (no
layout is drawn yet), from one `signoff run signoff/mdac.toml` of this tree on
8 cores, corners tt (1.2 V, 27 C), ss (1.14 V, 0 C, wcs passives) and ff
(1.26 V, 85 C, bcs passives). The table is typed out by
`tools/results_table.py` from that run's `spec/values.csv`, and the `.ci/run`
of the same tree in a fresh clone gave the same figures. The run ended in
`SIGNOFF OPEN`: every row with a bench is met, and the model, logic and flow
rows fail because those parts are not built (`signoff/pending`). The stretch
row settling_20msps is unmet and gates nothing.

| Row | Figure | Limit | Unit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|---|
| ota_dc_gain | ota_gain.dc_gain_db | at least 66 | dB | 70.27 | 71.55 | 67.75 | schematic |
| settling | settling.error_mv | at most 1 | mV | 0.02878 | 0.1275 | 0.01136 | schematic |
| residue_linearity | linearity.deviation_mv | at most 2 | mV | 0.0336 | 0.0416 | 0.1627 | schematic |
| output_cm | stage.cm_error_mv | at most 30 | mV | 7.009 | 6.161 | 7.545 | schematic |
| comparator_offset | comparator.offset_mv | at most 8 | mV | 4.052 (sigma of 30 samples) | - | - | schematic |
| input_noise | noise.input_noise_uv | at most 150 | uV | 137.4 (temp=85) | 130.2 (temp=85) | 146.3 (temp=85) | schematic |
| power | stage.power_mw | at most 2 | mW | 0.5703 | - | - | schematic |
| stage_typical | stage.error_lsb | at most 0.5 | LSB | 0.2342 | - | - | schematic |
| stage_corners | stage.error_lsb | at most 1 | LSB | 0.2342 | 0.1626 | 0.3684 | schematic |
| phase_margin | stability.phase_margin_deg | at least 60 | deg | 84.27 | 86.01 | 82.37 | schematic |
| cm_phase_margin | stability.cm_phase_margin_deg | at least 45 | deg | 75.77 | 70.96 | 77.67 | schematic |
| startup | startup.time_us | at most 5 | us | 0.1935 (ramp_us=1)<br>0 (ramp_us=100) | 0.5073 (ramp_us=1)<br>0 (ramp_us=100) | 0.0015 (ramp_us=1)<br>0 (ramp_us=100) | schematic |
| gain_error | linearity.gain_error_pct | stretch | % | -0.2911 | -0.1767 | -0.4535 | schematic |
| settling_20msps | settling.error_mv | at most 1, stretch | mV | 3.785 (fclk=20000000.0) | 8.817 (fclk=20000000.0) | 1.395 (fclk=20000000.0) | schematic |
| flash_decisions | flash.wrong_decisions | at most 0 |  | 0 | 0 | 0 | schematic |
| clock_nonoverlap | clockgen.nonoverlap_ns | at least 1 | ns | 1.468 | 1.858 | 1.262 | schematic |
| clock_early | clockgen.early_ns | at least 0.3 | ns | 0.4621 | 0.5762 | 0.4034 | schematic |
| select_logic | dac_logic.errors | at most 0 |  | 0 | 0 | 0 | schematic |
| select_delay | dac_logic.connect_ns | at most 1 | ns | 0.4546 | 0.6226 | 0.3571 | schematic |
| sampling_track | switches.track_error_mv | at most 0.1 | mV | 0.019 | 0.0257 | 0.0184 | schematic |
| boost_phase_margin | stability.boost_phase_margin_deg | at least 45 | deg | 63.86 | 64.9 | 65.8 | schematic |
| residue_linearity_hot_low_supply | linearity.deviation_mv | at most 2 | mV | - | - | 0.9578 (vdd=1.14) | schematic |

The crossings that the supply and temperature ranges allow were run once by
hand with `make crossings`, on the schematic. Every row of those testbenches was
met there:

| Figure | ss, 1.14 V, 85 C | ff, 1.14 V, 85 C |
|---|---|---|
| ota_gain.dc_gain_db | 68.1 | 67.1 |
| startup.time_us, 1 and 100 us ramps | 0.31, 0 | 0, 0 |
| comparator.offset_mv, offset_center_mv (nominal) | -1.4, -0.1 | -1.5, -0.1 |
| flash.wrong_decisions | 0 | 0 |
| clockgen.nonoverlap_ns, early_ns | 2.04, 0.63 | 1.45, 0.46 |
| dac_logic.errors, connect_ns | 0, 0.62 | 0, 0.42 |
| switches.track_error_mv | 0.024 | 0.034 |
| linearity.deviation_mv | 0.46 | 0.96 |

The crossing of passives against transistors (ss devices with bcs passives, ff
devices with wcs passives) was not run and stands in `signoff/pending`.

The main curves are in `doc/plots/` (drawn by `tools/plots.py` from the
same run): the residue and reconstruction error over the staircase
(`residue.png`), the output common mode from the supply ramp
(`cm_power_up.png`) and the residue's deviation from its line
(`linearity.png`).

A whole `.ci/run` in a fresh clone took 22.3 minutes of wall time on this
8-core machine (118 CPU minutes), nearly all of it `signoff run` with its three
planted faults, which take 6 of those minutes. The stage run
takes about 10.6 CPU minutes a corner and each settling run about 5, over the
architecture's caps of 5 and 2 minutes, so the whole run is near the planned
110 CPU minutes with the model and logic still to come.

## Documents

| Document | Contents |
|---|---|
| `doc/core.rst` | OTA, CMFB and bias: devices, operating point, headroom at ss |
| `doc/flash.rst` | comparator, ladder and flash |
| `doc/switches.rst` | sampling, reference and feedback switches, phases, reference selects |
| `doc/design_review.rst` | faults found in the plan, their fixes and the runs that cover them |
| `doc/failures.rst` | design failures met while building, with cause and fix |

The datasheet of the stage is the Results section above with the block pages
and plots in `doc/`.
