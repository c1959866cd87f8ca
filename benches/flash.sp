flash decisions 7 mV either side of every threshold

.param fclk=10e6
.option method=gear
* reltol 1e-3 and not the project's 1e-4 takes a run from 4.6 to 2.2 CPU minutes at tt with the
* extracted comparators: every decision was the same at tt, ss and ff, with and without the planted
* wrong tap, and the decision time read 1.464 against 1.492 ns at tt
* trtol 17, over twice ngspice's default of 7, left every decision as it was (doc/failures.rst); at
* 20 the run with comparator 11 on the wrong tap stopped at ss with 'timestep too small' at vrefp
.option reltol=1e-3 trtol=17

* supplies and references
* a 20 ns supply ramp, over before the first latch edge: every node starts at zero, so the
* run needs no operating point, which the clock generator's latches failed to give at ss with
* bcs passives and 0 C
Vdd vdd 0 pwl(0 0 20n {vdd})
Vdd_clock vdd_clock 0 pwl(0 0 20n {vdd})
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.35
Rrefp refp_src vrefp 2
Rrefn refn_src vrefn 2
Crefp vrefp 0 100p
Crefn vrefn 0 100p

* latch clock from the stage's own phase generator
* the edges sit 0.13 ns off the output time grid, because edges on the grid stopped
* runs with a timestep too small at ss
Vclk clk_src 0 pulse({vdd} 0 {0.5/fclk+0.13n} 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
Rclk clk_src clk 50
Xclockgen clk p1 p1b p1e p2 p2b lat vdd_clock 0 clockgen

* switch gates that the phases drive in the stage
XCp1 p1 0 cparasitic c=300f
XCp1b p1b 0 cparasitic c=300f
XCp1e p1e 0 cparasitic c=50f
XCp2 p2 0 cparasitic c=200f
XCp2b p2b 0 cparasitic c=200f

.include $ROOT/benches/flash_drive.spice
Rinp inp_src vinp 50
Rinn inn_src vinn 50

.include $ROOT/spice/flash.spice
Xflash vinp vinn vrefp vrefn lat q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14 vdd 0 flash

.csparam fclk={fclk}
.csparam supply={vdd}

.control
save v(lat) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14) i(Vdd)
let period = 1/fclk
let cycles = 28
let tstop = 29.9*period
tran 2n $&tstop uic
meas tran edge0 when v(lat)=0.6 rise=1

* read every comparator 10 ns after each latch edge
let wrong = 0
let k = 1
repeat $&cycles
  let tread = edge0+k*period+10n
  let pair = floor((k-1)/2)
  let level = (2*(pair+1)-15)*0.03125+0.007
  if k-2*pair eq 2
    let level = (2*(14-pair)-15)*0.03125-0.007
  end
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    meas tran qj find v(q$j) at=$&tread
    meas tran qbj find v(qb$j) at=$&tread
    let jj = $j
    let above = level gt (2*jj-15)*0.03125
    let high = (qj gt 0.9*supply) & (qbj lt 0.1*supply)
    let low = (qbj gt 0.9*supply) & (qj lt 0.1*supply)
    let right = above*high+(1-above)*low
    let wrong = wrong+1-right
  end
  let k = k+1
end

* decision time of comparator 8 at 1 mV, and supply power of the flash
let tlast = edge0+28.5*period
meas tran tlat when v(lat)=0.6 rise=1 from=$&tlast
meas tran tq8 when v(q8)=0.6 rise=1 from=$&tlast
let decision_ns = 1e9*(tq8-tlat)
meas tran current avg i(Vdd) from=$&period to=$&tlast
let power_uw = -1e6*supply*current
echo "wrong_decisions = $&wrong"
echo "decision_ns = $&decision_ns"
echo "power_uw = $&power_uw"
.endc
.end
