# locus-mdac

locus-mdac is the first stage of a 10-bit, 10 MS/s pipeline ADC on IHP SG13G2
at 1.2 V. A flash of fourteen dynamic comparators on an rppd ladder resolves 3.5
bits, and a flip-around switched-capacitor MDAC subtracts the decision and
amplifies the residue by 8 for the back end. The residue amplifier is a fully
differential PMOS-input folded-cascode OTA on sg13_lv devices. Its output
common mode is held by a switched-capacitor CMFB clocked by the stage's own
non-overlapping phases, so nothing resistive loads the output. Every block is a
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
`build/signoff/mdac.sim.stage/spec/stage/CORNER_cycles_100.0/`.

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

RESULTS_TABLE

## Documents

| Document | Contents |
|---|---|
| `doc/core.rst` | OTA, CMFB and bias: devices, operating point, headroom at ss |
| `doc/flash.rst` | comparator, ladder and flash |
| `doc/switches.rst` | sampling, reference and feedback switches, phases, reference selects |
| `doc/design_review.rst` | faults found in the plan, their fixes and the runs that cover them |
| `doc/failures.rst` | design failures met while building, with cause and fix |
