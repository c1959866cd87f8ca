locus-mdac residue linearity, code held at zero at the reference select logic

.param fclk=10e6 cycles=29 settle=8 step=6.25m hold=0
.csparam fclk={fclk}
.csparam cycles={cycles}
.csparam settle={settle}
.csparam step={step}
.csparam hold={hold}
.csparam supply={vdd}

.include $ROOT/benches/fixture.spice
.include $ROOT/spice/mdac.spice

vdd vdd 0 pwl(0 0 100n {vdd})
xref vrefp vrefn vcm vcmi 0 reference_buffers

vclk clk_source 0 pwl(0 0 1n 0)
rclk clk_source clk 50
vinp inp_source 0 pwl(0 0.6 1n 0.6)
rinp inp_source vinp 50
vinn inn_source 0 pwl(0 0.6 1n 0.6)
rinn inn_source vinn 50

* comparators 8 to 14 high and 1 to 7 low give code 0 and mid in every unit
vhigh high 0 {vdd}
vlow low 0 0

xclockgen clk p1 p1b p1e p2 p2b lat vdd 0 clockgen
xlogic low high low high low high low high low high low high low high
+ high low high low high low high low high low high low high low p2
+ up1 upb1 dn1 dnb1 mid1 midb1 up2 upb2 dn2 dnb2 mid2 midb2 up3 upb3 dn3 dnb3 mid3 midb3
+ up4 upb4 dn4 dnb4 mid4 midb4 up5 upb5 dn5 dnb5 mid5 midb5 up6 upb6 dn6 dnb6 mid6 midb6
+ up7 upb7 dn7 dnb7 mid7 midb7
+ vdd 0 dac_logic
xmdac vinp vinn outp outn vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b
+ up1 upb1 dn1 dnb1 mid1 midb1 up2 upb2 dn2 dnb2 mid2 midb2 up3 upb3 dn3 dnb3 mid3 midb3
+ up4 upb4 dn4 dnb4 mid4 midb4 up5 upb5 dn5 dnb5 mid5 midb5 up6 upb6 dn6 dnb6 mid6 midb6
+ up7 upb7 dn7 dnb7 mid7 midb7
+ vdd 0 mdac
xload outp outn vcm next_stage

.option method=gear
* reltol 1e-3 here, not the project's 1e-4, more than halves the run; at tt the stage, settling and
* linearity figures moved by under 1 uV at the input, 0.02 mV and 0.001 mV against 1e-4
* trtol 20 as in the stage bench; the figures that it moved, against a run at reltol 1e-4, are in
* doc/failures.rst
.option reltol=1e-3 trtol=20

.control
* clock high in the first half of every cycle, input moving in mid-amplify
* hold > 0 holds the first cycle's p1 for that many periods more, at zero input, as in the stage
* bench
let period = 1/fclk
let edge = 0.5n
let clock = 0*vector(8*cycles + 4)
let plus = 0*vector(4*cycles)
let minus = 0*vector(4*cycles)
let previous = 0
let k = 0
while k < cycles
  let start = (hold + k)*period
  let rise = start
  if k eq 0
    let rise = 0
  end
  let clock[8*k] = rise
  let clock[8*k+2] = rise + edge
  let clock[8*k+3] = supply
  let clock[8*k+4] = start + period/2
  let clock[8*k+5] = supply
  let clock[8*k+6] = start + period/2 + edge

  let level = 0
  if k ge settle
    let level = -62.5m + step*(k - settle)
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
let clock[8*cycles] = (hold + cycles)*period
let clock[8*cycles+2] = (hold + cycles)*period + edge
let clock[8*cycles+3] = supply
alter @vclk[pwl] = clock
alter @vinp[pwl] = plus
alter @vinn[pwl] = minus

save v(vinp) v(vinn) v(outp) v(outn) v(p1e) v(p2)
let stop = (hold + cycles + 0.1)*period
* every node starts at zero under the supply ramp, a power-up that needs no operating point
tran 0.1n $&stop 0 2n uic

set wr_singlescale
set wr_vecnames
wrdata linearity.dat vinp vinn outp outn p1e p2
.endc

.end
