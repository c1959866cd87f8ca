locus-mdac residue settling, whole stage with three long amplifies

.param fclk=10e6
.csparam fclk={fclk}
.csparam supply={vdd}

.include $ROOT/benches/fixture.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/stage.spice

vdd vdd 0 pwl(0 0 100n {vdd})
xref vrefp vrefn vcm vcmi 0 reference_buffers

vclk clk_source 0 pwl(0 0 1n 0)
rclk clk_source clk 50
vinp inp_source 0 pwl(0 0.6 1n 0.6)
rinp inp_source vinp 50
vinn inn_source 0 pwl(0 0.6 1n 0.6)
rinn inn_source vinn 50

xstage vinp vinn outp outn vrefp vrefn vcm vcmi clk
+ q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14
+ vdd 0 stage
xload outp outn vcm next_stage

* breakpoints that hold the time step in the judged windows, on a node of their own
vtick tick 0 pwl(0 0 1n 0)
rtick tick 0 1k

.option method=gear
* reltol 1e-3 here, not the project's 1e-4, more than halves the run; at tt the stage, settling and
* linearity figures moved by under 1 uV at the input, 0.02 mV and 0.001 mV against 1e-4
* trtol 20 as in the stage bench; the figures that it moved are in doc/failures.rst
.option reltol=1e-3 trtol=20

.control
* zero input for one microsecond while bias and cmfb settle, at any clock rate. Only the last eight
* periods cycle and the clock is held high (in p1) before them, because a cycle costs far more CPU
* than a held clock. Held low, the extracted array's runs at tt and ss stopped in the supply ramp
* with 'timestep too small' at vrefp. The bias cell starts in its own time (about 0.6 us after the ramp at ss), and the cmfb
* halves its power-up error once a cycle (from 370 mV to about 5 mV at tt, 10 MHz, in eight).
let warm = 8
let hold = floor(1u*fclk + 0.5) - warm
if hold < 0
  let hold = 0
end
* the cases follow at these slots; a gap of five slots is one long amplify of about 4.5 periods.
* The residue is within 1 % of the figure of its ten-period value one period into amplify at tt and
* ss. At ff it droops by about 0.7 uV a microsecond, so the ff figure at 10 MHz reads 0.6 uV higher.
compose steps values 0 1 6 7 12 13 18
* full-scale steps from code -7 to +7 and back, then comparator 8 at 1 mV overdrive
compose targets values (-0.5) 0.5 0.5 (-0.5) 0 0.03225 0
let cycles = warm + length(steps)
let slots = hold + vector(cycles)
let levels = 0*vector(cycles)
let k = 0
while k < length(steps)
  let slots[warm + k] = hold + warm + steps[k]
  let levels[warm + k] = targets[k]
  let k = k + 1
end
let period = 1/fclk
let edge = 0.5n
let clock = 0*vector(8*cycles)
let plus = 0*vector(4*cycles)
let minus = 0*vector(4*cycles)
let previous = 0
let k = 0
while k < cycles
  let start = slots[k]*period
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

  let level = levels[k]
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
alter @vclk[pwl] = clock
alter @vinp[pwl] = plus
alter @vinn[pwl] = minus
let stop = (slots[cycles-1] + 0.95)*period

* Breakpoints hold the time step in each long amplify from the clock's fall to 5 ns past the judged
* instant: every 0.125 ns for the first 9 ns, where p2 rises and the residue slews, then every 1 ns.
* With the 2 ns maximum step alone the error read up to 28 % low; halving both spacings moved it by
* 0.4 %, and a 0.125 ns maximum step over the whole run took four times as long.
let fine = 0.125n
let finelength = 9n
let coarse = 1n
let finemarks = floor(finelength/fine)
let marks = finemarks + floor((0.4*period + 5n - finelength)/coarse)
let longs = 0
let k = 0
while k < cycles - 1
  if slots[k+1] - slots[k] > 1
    let longs = longs + 1
  end
  let k = k + 1
end
let ticks = 0*vector(2*longs*marks + 4)
let n = 1
let k = 0
while k < cycles - 1
  if slots[k+1] - slots[k] > 1
    let fall = (slots[k] + 0.5)*period
    let i = 0
    while i < marks
      let ticks[2*n] = fall + i*fine
      if i >= finemarks
        let ticks[2*n] = fall + finelength + (i - finemarks)*coarse
      end
      let ticks[2*n+1] = n - 2*floor(n/2)
      let n = n + 1
      let i = i + 1
    end
  end
  let k = k + 1
end
let ticks[2*n] = stop
alter @vtick[pwl] = ticks

save v(outp) v(outn) v(xstage.p1e) v(xstage.p2)
tran 0.1n $&stop 0 2n

let p1e = v(xstage.p1e)
let p2 = v(xstage.p2)
set wr_singlescale
set wr_vecnames
wrdata settling.dat outp outn p1e p2
.endc

.end
