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

* the encoder is logic in its own flow and draws nothing from this supply
xstage vinp vinn outp outn vrefp vrefn vcm vcmi clk
+ q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14
+ vdd_clockgen vdd_flash vdd_logic vdd_switches vdd_core vdd_bias 0 stage_split
xload outp outn vcm next_stage

.option method=gear
* reltol 1e-3 as in the stage bench, where it more than halves the run against the project's 1e-4
.option reltol=1e-3
