locus-mdac stage supply power by block, staircase input through 50 ohm

.param fclk=10e6 cycles=16 settle=10 span=1
.csparam fclk={fclk}
.csparam cycles={cycles}
.csparam settle={settle}
.csparam span={span}
.csparam supply={vdd}

.include $ROOT/benches/fixture.spice
.include $ROOT/spice/flash.spice

* supply, one ammeter a block
vdd vdd 0 pwl(0 0 100n {vdd})
vclockgen vdd vdd_clockgen 0
vflash vdd vdd_flash 0
vlogic vdd vdd_logic 0
vcore vdd vdd_core 0
vbias vdd vdd_bias 0
vswitches vdd vdd_switches 0

xref vrefp vrefn vcm vcmi 0 reference_buffers

vclk clk_source 0 pwl(0 0 1n 0)
rclk clk_source clk 50
vinp inp_source 0 pwl(0 0.6 1n 0.6)
rinp inp_source vinp 50
vinn inn_source 0 pwl(0 0.6 1n 0.6)
rinn inn_source vinn 50

* stage blocks, connected as in spice/stage.spice and spice/mdac.spice
* the encoder is logic in its own flow and draws nothing from this supply
xclockgen clk p1 p1b p1e p2 p2b lat vdd_clockgen 0 clockgen

xflash vinp vinn vrefp vrefn lat
+ q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14
+ vdd_flash 0 flash

xlogic q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14
+ p2
+ up1 upb1 dn1 dnb1 mid1 midb1 up2 upb2 dn2 dnb2 mid2 midb2 up3 upb3 dn3 dnb3 mid3 midb3
+ up4 upb4 dn4 dnb4 mid4 midb4 up5 upb5 dn5 dnb5 mid5 midb5 up6 upb6 dn6 dnb6 mid6 midb6
+ up7 upb7 dn7 dnb7 mid7 midb7
+ vdd_logic 0 dac_logic

xunit1 vinp vinn xp xn vrefp vrefn vcm p1 p1b up1 upb1 dn1 dnb1 mid1 midb1 vdd_switches 0 dac_unit
xunit2 vinp vinn xp xn vrefp vrefn vcm p1 p1b up2 upb2 dn2 dnb2 mid2 midb2 vdd_switches 0 dac_unit
xunit3 vinp vinn xp xn vrefp vrefn vcm p1 p1b up3 upb3 dn3 dnb3 mid3 midb3 vdd_switches 0 dac_unit
xunit4 vinp vinn xp xn vrefp vrefn vcm p1 p1b up4 upb4 dn4 dnb4 mid4 midb4 vdd_switches 0 dac_unit
xunit5 vinp vinn xp xn vrefp vrefn vcm p1 p1b up5 upb5 dn5 dnb5 mid5 midb5 vdd_switches 0 dac_unit
xunit6 vinp vinn xp xn vrefp vrefn vcm p1 p1b up6 upb6 dn6 dnb6 mid6 midb6 vdd_switches 0 dac_unit
xunit7 vinp vinn xp xn vrefp vrefn vcm p1 p1b up7 upb7 dn7 dnb7 mid7 midb7 vdd_switches 0 dac_unit

xflip vinp vinn xp xn outp outn p1 p1b p2 p2b vdd_switches 0 flip_unit
xvg xp xn vcmi p1e 0 vg_switch

xcore xn xp outp outn cmc cmc vcm vctl vbp vbpc vbnc vbn p1 p1b p2 p2b vdd_core 0 core
xbias vbp vbpc vbnc vbn vctl vdd_bias 0 bias

* stage wiring
xcq1 q1 0 cparasitic c=10f
xcqb1 qb1 0 cparasitic c=10f
xcq2 q2 0 cparasitic c=10f
xcqb2 qb2 0 cparasitic c=10f
xcq3 q3 0 cparasitic c=10f
xcqb3 qb3 0 cparasitic c=10f
xcq4 q4 0 cparasitic c=10f
xcqb4 qb4 0 cparasitic c=10f
xcq5 q5 0 cparasitic c=10f
xcqb5 qb5 0 cparasitic c=10f
xcq6 q6 0 cparasitic c=10f
xcqb6 qb6 0 cparasitic c=10f
xcq7 q7 0 cparasitic c=10f
xcqb7 qb7 0 cparasitic c=10f
xcq8 q8 0 cparasitic c=10f
xcqb8 qb8 0 cparasitic c=10f
xcq9 q9 0 cparasitic c=10f
xcqb9 qb9 0 cparasitic c=10f
xcq10 q10 0 cparasitic c=10f
xcqb10 qb10 0 cparasitic c=10f
xcq11 q11 0 cparasitic c=10f
xcqb11 qb11 0 cparasitic c=10f
xcq12 q12 0 cparasitic c=10f
xcqb12 qb12 0 cparasitic c=10f
xcq13 q13 0 cparasitic c=10f
xcqb13 qb13 0 cparasitic c=10f
xcq14 q14 0 cparasitic c=10f
xcqb14 qb14 0 cparasitic c=10f

xcp1 p1 0 cparasitic c=30f
xcp1b p1b 0 cparasitic c=30f
xcp1e p1e 0 cparasitic c=30f
xcp2 p2 0 cparasitic c=30f
xcp2b p2b 0 cparasitic c=30f
xclat lat 0 cparasitic c=30f

* array wiring
xwxp xp 0 cparasitic c=20f
xwxn xn 0 cparasitic c=20f

xwvinp vinp 0 cparasitic c=20f
xwvinn vinn 0 cparasitic c=20f
xwvrefp vrefp 0 cparasitic c=20f
xwvrefn vrefn 0 cparasitic c=20f
xwvcm vcm 0 cparasitic c=20f
xwvcmi vcmi 0 cparasitic c=10f
xwoutp outp 0 cparasitic c=10f
xwoutn outn 0 cparasitic c=10f

xwp1 p1 0 cparasitic c=30f
xwp1b p1b 0 cparasitic c=30f
xwp2 p2 0 cparasitic c=20f
xwp2b p2b 0 cparasitic c=20f
xwp1e p1e 0 cparasitic c=10f

xwvbp vbp 0 cparasitic c=5f
xwvbpc vbpc 0 cparasitic c=5f
xwvbnc vbnc 0 cparasitic c=5f
xwvbn vbn 0 cparasitic c=5f
xwvctl vctl 0 cparasitic c=5f

xwup1 up1 0 cparasitic c=8f
xwupb1 upb1 0 cparasitic c=8f
xwdn1 dn1 0 cparasitic c=8f
xwdnb1 dnb1 0 cparasitic c=8f
xwmid1 mid1 0 cparasitic c=8f
xwmidb1 midb1 0 cparasitic c=8f
xwup2 up2 0 cparasitic c=8f
xwupb2 upb2 0 cparasitic c=8f
xwdn2 dn2 0 cparasitic c=8f
xwdnb2 dnb2 0 cparasitic c=8f
xwmid2 mid2 0 cparasitic c=8f
xwmidb2 midb2 0 cparasitic c=8f
xwup3 up3 0 cparasitic c=8f
xwupb3 upb3 0 cparasitic c=8f
xwdn3 dn3 0 cparasitic c=8f
xwdnb3 dnb3 0 cparasitic c=8f
xwmid3 mid3 0 cparasitic c=8f
xwmidb3 midb3 0 cparasitic c=8f
xwup4 up4 0 cparasitic c=8f
xwupb4 upb4 0 cparasitic c=8f
xwdn4 dn4 0 cparasitic c=8f
xwdnb4 dnb4 0 cparasitic c=8f
xwmid4 mid4 0 cparasitic c=8f
xwmidb4 midb4 0 cparasitic c=8f
xwup5 up5 0 cparasitic c=8f
xwupb5 upb5 0 cparasitic c=8f
xwdn5 dn5 0 cparasitic c=8f
xwdnb5 dnb5 0 cparasitic c=8f
xwmid5 mid5 0 cparasitic c=8f
xwmidb5 midb5 0 cparasitic c=8f
xwup6 up6 0 cparasitic c=8f
xwupb6 upb6 0 cparasitic c=8f
xwdn6 dn6 0 cparasitic c=8f
xwdnb6 dnb6 0 cparasitic c=8f
xwmid6 mid6 0 cparasitic c=8f
xwmidb6 midb6 0 cparasitic c=8f
xwup7 up7 0 cparasitic c=8f
xwupb7 upb7 0 cparasitic c=8f
xwdn7 dn7 0 cparasitic c=8f
xwdnb7 dnb7 0 cparasitic c=8f
xwmid7 mid7 0 cparasitic c=8f
xwmidb7 midb7 0 cparasitic c=8f

xload outp outn vcm next_stage

.option method=gear
* reltol 1e-3 as in the stage bench, where it more than halves the run against the project's 1e-4
.option reltol=1e-3

.control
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
