flash decisions 7 mV either side of every threshold

.param fclk=10e6
.option method=gear

* supplies and references
Vdd vdd 0 {vdd}
Vdd_clock vdd_clock 0 {vdd}
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.35
Rrefp refp_src vrefp 2
Rrefn refn_src vrefn 2
Crefp vrefp 0 100p
Crefn vrefn 0 100p

* latch clock
* the edges sit 0.13 ns off the output time grid, because edges on the grid stopped
* runs with a timestep too small at ss
Vclk clk_src 0 pulse(0 {vdd} {0.5/fclk+0.13n} 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
Rclk clk_src clk 50
Xclock lat clk vdd_clock 0 sg13g2_buf_4

* input, one level a clock, changed while the comparators reset
* levels alternate between threshold j + 7 mV and threshold 15 - j - 7 mV, and the
* last one is 1 mV above threshold 8 for the decision time
Vinp inp_src 0 pwl(
+ 0 0.4003750 {1.1/fclk} 0.4003750 {1.1/fclk+0.5n} 0.4003750 {2.1/fclk} 0.4003750
+ {2.1/fclk+0.5n} 0.7996250 {3.1/fclk} 0.7996250 {3.1/fclk+0.5n} 0.4316250 {4.1/fclk} 0.4316250
+ {4.1/fclk+0.5n} 0.7683750 {5.1/fclk} 0.7683750 {5.1/fclk+0.5n} 0.4628750 {6.1/fclk} 0.4628750
+ {6.1/fclk+0.5n} 0.7371250 {7.1/fclk} 0.7371250 {7.1/fclk+0.5n} 0.4941250 {8.1/fclk} 0.4941250
+ {8.1/fclk+0.5n} 0.7058750 {9.1/fclk} 0.7058750 {9.1/fclk+0.5n} 0.5253750 {10.1/fclk} 0.5253750
+ {10.1/fclk+0.5n} 0.6746250 {11.1/fclk} 0.6746250 {11.1/fclk+0.5n} 0.5566250 {12.1/fclk} 0.5566250
+ {12.1/fclk+0.5n} 0.6433750 {13.1/fclk} 0.6433750 {13.1/fclk+0.5n} 0.5878750 {14.1/fclk} 0.5878750
+ {14.1/fclk+0.5n} 0.6121250 {15.1/fclk} 0.6121250 {15.1/fclk+0.5n} 0.6191250 {16.1/fclk} 0.6191250
+ {16.1/fclk+0.5n} 0.5808750 {17.1/fclk} 0.5808750 {17.1/fclk+0.5n} 0.6503750 {18.1/fclk} 0.6503750
+ {18.1/fclk+0.5n} 0.5496250 {19.1/fclk} 0.5496250 {19.1/fclk+0.5n} 0.6816250 {20.1/fclk} 0.6816250
+ {20.1/fclk+0.5n} 0.5183750 {21.1/fclk} 0.5183750 {21.1/fclk+0.5n} 0.7128750 {22.1/fclk} 0.7128750
+ {22.1/fclk+0.5n} 0.4871250 {23.1/fclk} 0.4871250 {23.1/fclk+0.5n} 0.7441250 {24.1/fclk} 0.7441250
+ {24.1/fclk+0.5n} 0.4558750 {25.1/fclk} 0.4558750 {25.1/fclk+0.5n} 0.7753750 {26.1/fclk} 0.7753750
+ {26.1/fclk+0.5n} 0.4246250 {27.1/fclk} 0.4246250 {27.1/fclk+0.5n} 0.8066250 {28.1/fclk} 0.8066250
+ {28.1/fclk+0.5n} 0.3933750 {29.1/fclk} 0.3933750 {29.1/fclk+0.5n} 0.6161250)
Vinn inn_src 0 pwl(
+ 0 0.7996250 {1.1/fclk} 0.7996250 {1.1/fclk+0.5n} 0.7996250 {2.1/fclk} 0.7996250
+ {2.1/fclk+0.5n} 0.4003750 {3.1/fclk} 0.4003750 {3.1/fclk+0.5n} 0.7683750 {4.1/fclk} 0.7683750
+ {4.1/fclk+0.5n} 0.4316250 {5.1/fclk} 0.4316250 {5.1/fclk+0.5n} 0.7371250 {6.1/fclk} 0.7371250
+ {6.1/fclk+0.5n} 0.4628750 {7.1/fclk} 0.4628750 {7.1/fclk+0.5n} 0.7058750 {8.1/fclk} 0.7058750
+ {8.1/fclk+0.5n} 0.4941250 {9.1/fclk} 0.4941250 {9.1/fclk+0.5n} 0.6746250 {10.1/fclk} 0.6746250
+ {10.1/fclk+0.5n} 0.5253750 {11.1/fclk} 0.5253750 {11.1/fclk+0.5n} 0.6433750 {12.1/fclk} 0.6433750
+ {12.1/fclk+0.5n} 0.5566250 {13.1/fclk} 0.5566250 {13.1/fclk+0.5n} 0.6121250 {14.1/fclk} 0.6121250
+ {14.1/fclk+0.5n} 0.5878750 {15.1/fclk} 0.5878750 {15.1/fclk+0.5n} 0.5808750 {16.1/fclk} 0.5808750
+ {16.1/fclk+0.5n} 0.6191250 {17.1/fclk} 0.6191250 {17.1/fclk+0.5n} 0.5496250 {18.1/fclk} 0.5496250
+ {18.1/fclk+0.5n} 0.6503750 {19.1/fclk} 0.6503750 {19.1/fclk+0.5n} 0.5183750 {20.1/fclk} 0.5183750
+ {20.1/fclk+0.5n} 0.6816250 {21.1/fclk} 0.6816250 {21.1/fclk+0.5n} 0.4871250 {22.1/fclk} 0.4871250
+ {22.1/fclk+0.5n} 0.7128750 {23.1/fclk} 0.7128750 {23.1/fclk+0.5n} 0.4558750 {24.1/fclk} 0.4558750
+ {24.1/fclk+0.5n} 0.7441250 {25.1/fclk} 0.7441250 {25.1/fclk+0.5n} 0.4246250 {26.1/fclk} 0.4246250
+ {26.1/fclk+0.5n} 0.7753750 {27.1/fclk} 0.7753750 {27.1/fclk+0.5n} 0.3933750 {28.1/fclk} 0.3933750
+ {28.1/fclk+0.5n} 0.8066250 {29.1/fclk} 0.8066250 {29.1/fclk+0.5n} 0.5838750)
Rinp inp_src vinp 50
Rinn inn_src vinn 50

.include $ROOT/spice/flash.spice
Xflash vinp vinn vrefp vrefn lat q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14 vdd 0 flash

* logic load
Xload1 q1_load q1 vdd 0 sg13g2_inv_1
Xloadb1 qb1_load qb1 vdd 0 sg13g2_inv_1
Xload2 q2_load q2 vdd 0 sg13g2_inv_1
Xloadb2 qb2_load qb2 vdd 0 sg13g2_inv_1
Xload3 q3_load q3 vdd 0 sg13g2_inv_1
Xloadb3 qb3_load qb3 vdd 0 sg13g2_inv_1
Xload4 q4_load q4 vdd 0 sg13g2_inv_1
Xloadb4 qb4_load qb4 vdd 0 sg13g2_inv_1
Xload5 q5_load q5 vdd 0 sg13g2_inv_1
Xloadb5 qb5_load qb5 vdd 0 sg13g2_inv_1
Xload6 q6_load q6 vdd 0 sg13g2_inv_1
Xloadb6 qb6_load qb6 vdd 0 sg13g2_inv_1
Xload7 q7_load q7 vdd 0 sg13g2_inv_1
Xloadb7 qb7_load qb7 vdd 0 sg13g2_inv_1
Xload8 q8_load q8 vdd 0 sg13g2_inv_1
Xloadb8 qb8_load qb8 vdd 0 sg13g2_inv_1
Xload9 q9_load q9 vdd 0 sg13g2_inv_1
Xloadb9 qb9_load qb9 vdd 0 sg13g2_inv_1
Xload10 q10_load q10 vdd 0 sg13g2_inv_1
Xloadb10 qb10_load qb10 vdd 0 sg13g2_inv_1
Xload11 q11_load q11 vdd 0 sg13g2_inv_1
Xloadb11 qb11_load qb11 vdd 0 sg13g2_inv_1
Xload12 q12_load q12 vdd 0 sg13g2_inv_1
Xloadb12 qb12_load qb12 vdd 0 sg13g2_inv_1
Xload13 q13_load q13 vdd 0 sg13g2_inv_1
Xloadb13 qb13_load qb13 vdd 0 sg13g2_inv_1
Xload14 q14_load q14 vdd 0 sg13g2_inv_1
Xloadb14 qb14_load qb14 vdd 0 sg13g2_inv_1
XCq1 q1 0 cparasitic c=15f
XCqb1 qb1 0 cparasitic c=15f
XCq2 q2 0 cparasitic c=15f
XCqb2 qb2 0 cparasitic c=15f
XCq3 q3 0 cparasitic c=15f
XCqb3 qb3 0 cparasitic c=15f
XCq4 q4 0 cparasitic c=15f
XCqb4 qb4 0 cparasitic c=15f
XCq5 q5 0 cparasitic c=15f
XCqb5 qb5 0 cparasitic c=15f
XCq6 q6 0 cparasitic c=15f
XCqb6 qb6 0 cparasitic c=15f
XCq7 q7 0 cparasitic c=15f
XCqb7 qb7 0 cparasitic c=15f
XCq8 q8 0 cparasitic c=15f
XCqb8 qb8 0 cparasitic c=15f
XCq9 q9 0 cparasitic c=15f
XCqb9 qb9 0 cparasitic c=15f
XCq10 q10 0 cparasitic c=15f
XCqb10 qb10 0 cparasitic c=15f
XCq11 q11 0 cparasitic c=15f
XCqb11 qb11 0 cparasitic c=15f
XCq12 q12 0 cparasitic c=15f
XCqb12 qb12 0 cparasitic c=15f
XCq13 q13 0 cparasitic c=15f
XCqb13 qb13 0 cparasitic c=15f
XCq14 q14 0 cparasitic c=15f
XCqb14 qb14 0 cparasitic c=15f

.csparam fclk={fclk}
.csparam supply={vdd}

.control
save v(lat) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14) i(Vdd)
let period = 1/fclk
let cycles = 28
let tstop = 29.9*period
tran 2n $&tstop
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
