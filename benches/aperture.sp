locus-mdac whole stage, input ramps through a comparator threshold at stepped times around the sampling edge

* eight settle cycles: the skew reads the differential residue, which has settled by the eighth at ss
.param fclk=10e6 settle=8 offsets=16 earliest=-0.2n step=0.1n
.param threshold=31.25m slope=10e6 lead=10n trail=4n grid=0.2n delay=0.5n
.csparam fclk={fclk}
.csparam settle={settle}
.csparam offsets={offsets}
.csparam earliest={earliest}
.csparam step={step}
.csparam threshold={threshold}
.csparam slope={slope}
.csparam lead={lead}
.csparam trail={trail}
.csparam grid={grid}
.csparam delay={delay}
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

.option method=gear
* reltol 1e-3 and not the project's 1e-4 halves the run; at tt the skew read 1.456 ns against 1.449 ns
* at 1e-4, with every decision the same
* trtol 17 as in the stage bench's sine records, which its ramps resemble; at 14 the run at ss took
* 362 in place of 446 CPU seconds and the skew read 1.4894 against 1.4913 ns (doc/failures.rst)
.option reltol=1e-3 trtol=17

.control
* clock high in the first half of every cycle, p1e falling about delay after its falling edge starts
* After settle cycles at zero, three static levels (first, middle and last) calibrate the mdac's gain
* and offset. Every other cycle ramps through threshold (comparator 8's), up and down in turn, and
* crosses it at earliest plus a whole number of steps from the expected fall of p1e, timed from the
* applied clock. The falling ramps cross half a step earlier than the rising ones, so that with a
* small threshold offset the mean of the two switch points resolves a quarter step.
* Each ramp starts lead before its crossing, so that the sampling network has settled onto the slope
* by the mdac's instant: at ss a ramp that started 2.6 ns before that instant moved it by 55 ps. The
* level before a ramp is seen only by comparators in reset.
let period = 1/fclk
let edge = 0.5n
let ramps = 2*offsets
let measured = ramps + 3
let cycles = settle + measured
let before = floor(lead/grid + 0.5)
let after = floor(trail/grid + 0.5)
let points = before + after + 1
let middle = offsets + 1

let levels = vector(3)
let levels[0] = threshold - 15.625m
let levels[1] = threshold + 31.25m
let levels[2] = threshold + 15.625m

let clock = 0*vector(8*cycles + 4)
let plus = 0*vector(4*cycles + 2*points*ramps)
let minus = 0*vector(4*cycles + 2*points*ramps)
let n = 0
let previous = 0
let ramp = 0
let static = 0
let k = 0
while k < cycles
  let start = k*period
  let clock[8*k] = start
  let clock[8*k+2] = start + edge
  let clock[8*k+3] = supply
  let clock[8*k+4] = start + period/2
  let clock[8*k+5] = supply
  let clock[8*k+6] = start + period/2 + edge

  * the cycle's level before its sampling edge, and its ramp's direction (0 for none)
  let m = k - settle
  let level = 0
  let direction = 0
  if m ge 0
    if m eq 0 or m eq middle or m eq measured - 1
      let level = levels[static]
      let static = static + 1
    else
      let direction = 1 - 2*(ramp - 2*floor(ramp/2))
      let level = threshold - direction*slope*before*grid
    end
  end

  * the input moves in mid-amplify of the cycle before
  let change = start - period/4
  if k eq 0
    let change = 0
  end
  let plus[n] = change
  let plus[n+1] = 0.6 + previous/2
  let plus[n+2] = change + 1n
  let plus[n+3] = 0.6 + level/2
  let minus[n] = change
  let minus[n+1] = 0.6 - previous/2
  let minus[n+2] = change + 1n
  let minus[n+3] = 0.6 - level/2
  let n = n + 4
  let previous = level

  * collinear corners every grid along the ramp, so that the steps there stay short
  if direction ne 0
    let crossing = start + period/2 + delay + earliest + floor(ramp/2)*step
    if direction lt 0
      let crossing = crossing - step/2
    end
    let j = -before
    while j le after
      let value = threshold + direction*slope*j*grid
      let plus[n] = crossing + j*grid
      let plus[n+1] = 0.6 + value/2
      let minus[n] = crossing + j*grid
      let minus[n+1] = 0.6 - value/2
      let n = n + 2
      let j = j + 1
    end
    let previous = value
    let ramp = ramp + 1
  end
  let k = k + 1
end
* a last clock edge ends the last amplify
let clock[8*cycles] = cycles*period
let clock[8*cycles+2] = cycles*period + edge
let clock[8*cycles+3] = supply
alter @vclk[pwl] = clock
alter @vinp[pwl] = plus
alter @vinn[pwl] = minus

save v(vinp) v(vinn) v(outp) v(outn) v(vrefp) v(vrefn) v(vdd) v(xstage.p1e) v(xstage.p2) v(xstage.lat)
save v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7)
save v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14)
let stop = (cycles + 0.1)*period
tran 0.1n $&stop 0 2n

let p1e = v(xstage.p1e)
let p2 = v(xstage.p2)
let lat = v(xstage.lat)
set wr_singlescale
set wr_vecnames
wrdata aperture.dat vinp vinn outp outn vrefp vrefn p1e p2 lat vdd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14
.endc

.end
