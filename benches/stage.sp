locus-mdac whole stage from a supply ramp, staircase input through 50 ohm

.param fclk=10e6 cycles=42 settle=10 span=1 shift=0 sine=0 sine_cycles=7 encoder=1 hold=0
.csparam fclk={fclk}
.csparam cycles={cycles}
.csparam settle={settle}
.csparam span={span}
.csparam shift={shift}
.csparam sine={sine}
.csparam sine_cycles={sine_cycles}
.csparam encoder={encoder}
.csparam hold={hold}
.csparam supply={vdd}

.include $ROOT/benches/fixture.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/stage.spice

vdd vdd 0 pwl(0 0 100n {vdd})
xref vrefp vrefn vcm vcmi 0 reference_buffers

vclk clk_source 0 pwl(0 0 1n 0)
rclk clk_source clk 50
* the sine runs exactly sine_cycles periods over the cycles - settle samples, so the record is coherent
vinp inp_source 0 pwl(0 0.6 1n 0.6)
vsinep inp_sine inp_source sin(0 {sine} {sine_cycles*fclk/(cycles-settle)} {(hold+settle)/fclk})
rinp inp_sine vinp 50
vinn inn_source 0 pwl(0 0.6 1n 0.6)
vsinen inn_sine inn_source sin(0 {-sine} {sine_cycles*fclk/(cycles-settle)} {(hold+settle)/fclk})
rinn inn_sine vinn 50

xstage vinp vinn outp outn vrefp vrefn vcm vcmi clk
+ q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14
+ vdd 0 stage
xload outp outn vcm next_stage

* encoder beside the stage in Icarus, reset over the supply ramp
* the runs that need only the residue leave it out (encoder=0)
.if (encoder == 1)
vreset reset_n 0 pwl(0 0 150n 0 151n {vdd})
abits [clk reset_n q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1]
+ [dclk dreset_n dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1] to_logic
aencoder [dclk dreset_n dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1]
+ [dcode3 dcode2 dcode1 dcode0] encoder
acode [dcode3 dcode2 dcode1 dcode0] [code3 code2 code1 code0] to_analog
* the bridges only convert, so their delays are 10 ps and not XSPICE's 1 ns; the encoder's own
* timing is judged by its flow, and an unknown output bit reads as half the supply
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/encoder.vvp"]
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
.endif

.option method=gear
* reltol 1e-3 here, not the project's 1e-4, more than halves the run; at tt the stage's worst error
* moved from 0.2342 to 0.2347 LSB and its common-mode error by 0.3 mV against 1e-4
* trtol 20, nearly three times ngspice's default of 7, takes over a third of the time points out of a
* run; the figures that it moved, against runs at reltol 1e-4, are in doc/failures.rst
.option reltol=1e-3 trtol=20

.control
* ngspice lowers the truncation tolerance trtol to 1 once the deck holds an XSPICE device and then
* ignores .option trtol, which more than doubled the time points of a run with the encoder; xtrtol
* sets it back, so a run with the encoder steps as one without it
set xtrtol=20
* the sine records keep 17, because at 20 the 4.83 MHz sine at ss stopped with 'timestep too small'
if sine > 0
  set xtrtol=17
end

* clock high in the first half of every cycle, input moving in mid-amplify
* sine > 0 replaces the staircase by the sine and writes sine.txt for the spectrum
* hold > 0 holds the first cycle's p1 for that many periods more, at zero input: the bias cell
* starts without a clock, and a held period takes fewer time points than a cycle. The supply ramps
* in p1 as without a hold; held low instead, the run at tt stopped in the ramp with 'timestep too
* small'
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
  if k ge settle and sine eq 0
    let level = span*(-0.5 + (k - settle)/(cycles - settle - 1)) + shift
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

* encoder.txt tells the measurement where the code comes from
echo "encoder $&encoder" > encoder.txt

if sine > 0
  let samples = cycles - settle
  echo "sine_cycles $&sine_cycles" > sine.txt
  echo "samples $&samples" >> sine.txt
  let start = (hold + settle)/fclk
  echo "start $&start" >> sine.txt
end

* the stimulus ahead of the 50 ohm sources, which the sampling network's charge does not disturb
save v(inp_sine) v(inn_sine)
save v(vinp) v(vinn) v(outp) v(outn) v(vrefp) v(vrefn) v(vdd) i(vdd) v(xstage.p1e) v(xstage.p2)
* the core's input pins, inp on the mdac's xn and inn on its xp
save v(xstage.xmdac.xn) v(xstage.xmdac.xp)
save v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7)
if encoder eq 1
  save v(code0) v(code1) v(code2) v(code3)
end
save v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14)
let stop = (hold + cycles + 0.1)*period
tran 0.1n $&stop 0 2n

let p1e = v(xstage.p1e)
let p2 = v(xstage.p2)
let idd = -i(vdd)
let ota_inp = v(xstage.xmdac.xn)
let ota_inn = v(xstage.xmdac.xp)
let srcp = v(inp_sine)
let srcn = v(inn_sine)
set wr_singlescale
set wr_vecnames
if encoder eq 1
  wrdata stage.dat vinp vinn srcp srcn outp outn vrefp vrefn p1e p2 vdd idd ota_inp ota_inn q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 code0 code1 code2 code3
else
  wrdata stage.dat vinp vinn srcp srcn outp outn vrefp vrefn p1e p2 vdd idd ota_inp ota_inn q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14
end
.endc

.end
