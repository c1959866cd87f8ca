locus-mdac stage supply power by block, staircase input through 50 ohm

.param fclk=10e6 cycles=16 settle=10 span=1
.csparam fclk={fclk}
.csparam cycles={cycles}
.csparam settle={settle}
.csparam span={span}
.csparam supply={vdd}

* The stage is read from spice/stage.spice and spice/mdac.spice, with every block's vdd pin renamed
* to a supply of its own for an ammeter, so the drawn cells and the wiring are the stage's. The
* renamed copies are written and the circuit is read in the control section; a vdd left behind
* in them adds an instance of no subcircuit, which stops the run.

* The stage as one block, read but never simulated, so that the run's cells are every cell that the
* stage uses.
.include $ROOT/spice/flash.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/stage.spice
xstage vinp vinn outp outn vrefp vrefn vcm vcmi clk
+ q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14
+ vdd 0 stage

.control
shell 'sed -e "s/^.subckt stage /.subckt stage_split /" -e "s/^+ vdd vss$/+ vdd_clockgen vdd_flash vdd_logic vdd_switches vdd_core vdd_bias vss/" -e "s/ lat vdd vss clockgen$/ lat vdd_clockgen vss clockgen/" -e "s/^+ vdd vss flash$/+ vdd_flash vss flash/" -e "s/^+ vdd vss dac_logic$/+ vdd_logic vss dac_logic/" -e "s/^+ vdd vss mdac$/+ vdd_switches vdd_core vdd_bias vss mdac_split/" $ROOT/spice/stage.spice > stage_split.spice'
shell 'sed -e "s/^.subckt mdac /.subckt mdac_split /" -e "s/^+ vdd vss$/+ vdd_switches vdd_core vdd_bias vss/" -e "s/^+ vdd vss array$/+ vdd_switches vss array/" -e "s/ p2b vdd vss core$/ p2b vdd_core vss core/" -e "s/ vctl vdd vss bias$/ vctl vdd_bias vss bias/" $ROOT/spice/mdac.spice >> stage_split.spice'
shell 'if grep -qw vdd stage_split.spice; then echo "x_a_block_is_still_on_vdd 0 no_such_subcircuit" >> stage_split.spice; fi'
shell 'sed -n "1,/^.include cells.spice/p" run.sp > power.cir'
shell 'sed -n "/^.param fclk/,/^.csparam supply/p" run.sp >> power.cir'
shell 'echo ".include $ROOT/benches/fixture.spice" >> power.cir'
shell 'echo ".include $ROOT/spice/flash.spice" >> power.cir'
shell 'echo ".include stage_split.spice" >> power.cir'
shell 'echo ".include $ROOT/benches/power_stage.spice" >> power.cir'
shell 'echo ".end" >> power.cir'
source power.cir

* clock high in the first half of every cycle, input moving in mid-amplify
let period = 1/fclk
let edge = 0.5n
let clock = 0*vector(8*cycles + 4)
let plus = 0*vector(4*cycles)
let minus = 0*vector(4*cycles)
let previous = 0
let k = 0
while k < cycles
  let start = k*period
  let clock[8*k] = start
  let clock[8*k+2] = start + edge
  let clock[8*k+3] = supply
  let clock[8*k+4] = start + period/2
  let clock[8*k+5] = supply
  let clock[8*k+6] = start + period/2 + edge

  let level = 0
  if k ge settle
    let level = span*(-0.5 + (k - settle)/(cycles - settle - 1))
  end
  let change = start - period/4
  if k eq 0
    let change = 0
  end
  let plus[4*k] = change
  let plus[4*k+1] = 0.6 + previous/2
  let plus[4*k+2] = change + 1n
  let plus[4*k+3] = 0.6 + level/2
  let minus[4*k] = change
  let minus[4*k+1] = 0.6 - previous/2
  let minus[4*k+2] = change + 1n
  let minus[4*k+3] = 0.6 - level/2
  let previous = level
  let k = k + 1
end
* a last clock edge ends the last amplify
let clock[8*cycles] = cycles*period
let clock[8*cycles+2] = cycles*period + edge
let clock[8*cycles+3] = supply
alter @vclk[pwl] = clock
alter @vinp[pwl] = plus
alter @vinn[pwl] = minus

save i(vdd) i(vclockgen) i(vflash) i(vlogic) i(vcore) i(vbias) i(vswitches)
save v(vrefp) v(vrefn) i(v.xref.vrefp)
let stop = (cycles + 0.3)*period
tran 0.1n $&stop 0 2n

* whole measured cycles, from a quarter period after a rising clock edge, where the phases are quiet
let from = settle*period + period/4
let to = cycles*period + period/4
let reached = time[length(time) - 1]
meas tran clockgen_current avg i(vclockgen) from=$&from to=$&to > /dev/null
meas tran flash_current avg i(vflash) from=$&from to=$&to > /dev/null
meas tran logic_current avg i(vlogic) from=$&from to=$&to > /dev/null
meas tran core_current avg i(vcore) from=$&from to=$&to > /dev/null
meas tran bias_current avg i(vbias) from=$&from to=$&to > /dev/null
meas tran switches_current avg i(vswitches) from=$&from to=$&to > /dev/null
meas tran total_current avg i(vdd) from=$&from to=$&to > /dev/null

* the vrefp buffer carries the ladder current and the units' reference charge
let reference = -i(v.xref.vrefp)*(v(vrefp) - v(vrefn))
meas tran reference_power avg reference from=$&from to=$&to > /dev/null

* avg clips a window past the run's end without failing, so a short run prints nothing
* the switches draw only the flip unit's output-short well from vdd, so their figure is pA of
* leakage and solver tolerance, of either sign
* the total is the vdd source's alone and leaves out the references
if reached ge to
  let clockgen_uw = 1e6*supply*clockgen_current
  let flash_uw = 1e6*supply*flash_current
  let logic_uw = 1e6*supply*logic_current
  let core_uw = 1e6*supply*core_current
  let bias_uw = 1e6*supply*bias_current
  let switches_uw = 1e6*supply*switches_current
  let reference_uw = 1e6*reference_power
  let total_uw = -1e6*supply*total_current
  echo "clockgen_uw = $&clockgen_uw"
  echo "flash_uw = $&flash_uw"
  echo "logic_uw = $&logic_uw"
  echo "core_uw = $&core_uw"
  echo "bias_uw = $&bias_uw"
  echo "switches_uw = $&switches_uw"
  echo "reference_uw = $&reference_uw"
  echo "total_uw = $&total_uw"
end
.endc

.end
