comparator offset at the outer and centre thresholds

.param fclk=10e6
.option method=gear
.param outer=0.40625 centre=0.03125
.param c14=0.40625 c8=0.03125 span=0.04 steps=40
.param tstart={1.25/fclk} tturn={tstart+steps/fclk} tend={tstart+2*steps/fclk}

* supply and references
Vdd vdd 0 {vdd}
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.35
Rrefp refp_src vrefp 2
Rrefn refn_src vrefn 2
Crefp vrefp 0 100p
Crefn vrefn 0 100p
Xladder vrefp vrefn t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 0 ladder

* latch clock
* the edges sit 0.13 ns off the output time grid, because edges on the grid stopped
* runs with a timestep too small at ss
Vclk clk_src 0 pulse(0 {vdd} {0.5/fclk+0.13n} 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
Rclk clk_src clk 50
Xclock lat clk vdd 0 sg13g2_buf_4
XClat lat 0 cparasitic c=20f

* inputs, one slow ramp up and down around each threshold
Vinp14 inp14_src 0 pwl(0 {0.6+(c14-span)/2} {tstart} {0.6+(c14-span)/2} {tturn} {0.6+(c14+span)/2} {tend} {0.6+(c14-span)/2})
Vinn14 inn14_src 0 pwl(0 {0.6-(c14-span)/2} {tstart} {0.6-(c14-span)/2} {tturn} {0.6-(c14+span)/2} {tend} {0.6-(c14-span)/2})
Vinp8 inp8_src 0 pwl(0 {0.6+(c8-span)/2} {tstart} {0.6+(c8-span)/2} {tturn} {0.6+(c8+span)/2} {tend} {0.6+(c8-span)/2})
Vinn8 inn8_src 0 pwl(0 {0.6-(c8-span)/2} {tstart} {0.6-(c8-span)/2} {tturn} {0.6-(c8+span)/2} {tend} {0.6-(c8-span)/2})
Rinp14 inp14_src inp14 50
Rinn14 inn14_src inn14 50
Rinp8 inp8_src inp8 50
Rinn8 inn8_src inn8 50

* comparators 14 and 8 with their taps
X14 inp14 inn14 t29 t3 lat q14 qb14 vdd 0 comparator
X8 inp8 inn8 t17 t15 lat q8 qb8 vdd 0 comparator

* logic load
Xload1 q14_load q14 vdd 0 sg13g2_inv_1
Xload2 qb14_load qb14 vdd 0 sg13g2_inv_1
Xload3 q8_load q8 vdd 0 sg13g2_inv_1
Xload4 qb8_load qb8 vdd 0 sg13g2_inv_1
XCq14 q14 0 cparasitic c=15f
XCqb14 qb14 0 cparasitic c=15f
XCq8 q8 0 cparasitic c=15f
XCqb8 qb8 0 cparasitic c=15f

.csparam fclk={fclk}
.csparam outer={outer}
.csparam centre={centre}

.control
save v(lat) v(q14) v(qb14) v(q8) v(qb8) v(inp14) v(inn14) v(inp8) v(inn8)
let period = 1/fclk
let tstart = 1.25*period
let centre14 = outer
let centre8 = centre

* two ramp pairs, 6 mV and 0.6 mV a clock, the second centred on the first
* the search stops at 0.6 mV a clock. A third pair at 0.1 mV a clock moved no sample at tt
* by more than 0.3 mV, and without it the sigma of the 30 samples read 4.524 against 4.553 mV
let spans = vector(2)
let spans[0] = 0.036
let spans[1] = 0.003
let counts = vector(2)
let counts[0] = 12
let counts[1] = 10
let pass = 0
repeat 2
  let span = spans[pass]
  let steps = counts[pass]
  let step = 2*span/steps
  let tturn = tstart+steps*period
  let tend = tstart+2*steps*period
  let tstop = tend+period
  alterparam c14 = $&centre14
  alterparam c8 = $&centre8
  alterparam span = $&span
  alterparam steps = $&steps
  reset
  tran 4n $&tstop
  meas tran edge0 when v(lat)=0.6 rise=1
  meas tran up14 when v(q14)=0.6 rise=1 from=$&tstart
  meas tran down14 when v(qb14)=0.6 rise=1 from=$&tturn
  meas tran up8 when v(q8)=0.6 rise=1 from=$&tstart
  meas tran down8 when v(qb8)=0.6 rise=1 from=$&tturn

  * input at the edge that tripped, less half a step toward the edge before
  let vd14 = v(inp14)-v(inn14)
  let vd8 = v(inp8)-v(inn8)
  let tup14 = edge0+floor((up14-edge0)/period)*period-0.2n
  let tdown14 = edge0+floor((down14-edge0)/period)*period-0.2n
  let tup8 = edge0+floor((up8-edge0)/period)*period-0.2n
  let tdown8 = edge0+floor((down8-edge0)/period)*period-0.2n
  meas tran vup14 find vd14 at=$&tup14
  meas tran vdown14 find vd14 at=$&tdown14
  meas tran vup8 find vd8 at=$&tup8
  meas tran vdown8 find vd8 at=$&tdown8
  let trip_up14 = vup14-step/2
  let trip_down14 = vdown14+step/2
  let trip_up8 = vup8-step/2
  let trip_down8 = vdown8+step/2
  let centre14 = 0.5*(trip_up14+trip_down14)
  let centre8 = 0.5*(trip_up8+trip_down8)
  let pass = pass+1
end

* guard: every trip lies inside its last ramp and past its first edge
let inside14 = (tup14 gt tstart+period) & (tup14 lt tturn) & (tdown14 gt tturn+period) & (tdown14 lt tend)
let inside8 = (tup8 gt tstart+period) & (tup8 lt tturn) & (tdown8 gt tturn+period) & (tdown8 lt tend)
if inside14 & inside8
  let offset_mv = 1000*(centre14-outer)
  let offset_center_mv = 1000*(centre8-centre)
  echo "offset_mv = $&offset_mv"
  echo "offset_center_mv = $&offset_center_mv"
else
  echo "trip outside the last ramp"
end
.endc
.end
