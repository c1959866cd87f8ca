locus-mdac unit weights of the array, one input level in each code, around an ideal amplifier

.param fclk=25e6
.param period={1/fclk}
.param step=62.5m
.csparam fclock={fclk}
.csparam step={step}
.csparam supply={vdd}

vdd vdd 0 {vdd}

* references through 2 ohm
vrefpsrc vrefpbuf 0 0.85
rrefp vrefpbuf vrefp 2
crefp vrefp 0 100p
vrefnsrc vrefnbuf 0 0.35
rrefn vrefnbuf vrefn 2
crefn vrefn 0 100p
vcmsrc vcmbuf 0 0.6
rcm vcmbuf vcm 2
ccm vcm 0 100p
vcmisrc vcmibuf 0 0.3
rcmi vcmibuf vcmi 2
ccmi vcmi 0 100p

* Phases: p1 in the first half of each period, p1e falling 0.5 ns ahead of p1, 1 ns gaps to p2,
* and the selects 0.5 ns inside p2, as the clock generator and the select logic give them.
vp1 p1 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5*period-2n} {period})
vp1b p1b 0 pulse({vdd} 0 0 0.2n 0.2n {0.5*period-2n} {period})
vp1e p1e 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5*period-2.5n} {period})
vp2 p2 0 pulse(0 {vdd} {0.5*period-0.8n} 0.2n 0.2n {0.5*period-1.6n} {period})
vp2b p2b 0 pulse({vdd} 0 {0.5*period-0.8n} 0.2n 0.2n {0.5*period-1.6n} {period})
vselect select 0 pulse(0 1 {0.5*period-0.3n} 0.2n 0.2n {0.5*period-2.5n} {period})

* Cycle 1 settles at code 0. Cycles 2 to 16 take codes -7 to +7 at the input D x Vref/8, so the
* residue stays near zero, and cycles 17 and 18 take code 0 at +-Vref/8 for the closed-loop gain.
* The input moves 2 ns into p2, and the code a fifth of a period into p1.
vcode code 0 pwl(0 0
+ {1.2*period} 0 {1.2*period+0.2n} -7 {2.2*period} -7 {2.2*period+0.2n} -6 {3.2*period} -6 {3.2*period+0.2n} -5
+ {4.2*period} -5 {4.2*period+0.2n} -4 {5.2*period} -4 {5.2*period+0.2n} -3 {6.2*period} -3 {6.2*period+0.2n} -2
+ {7.2*period} -2 {7.2*period+0.2n} -1 {8.2*period} -1 {8.2*period+0.2n} 0 {9.2*period} 0 {9.2*period+0.2n} 1
+ {10.2*period} 1 {10.2*period+0.2n} 2 {11.2*period} 2 {11.2*period+0.2n} 3 {12.2*period} 3 {12.2*period+0.2n} 4
+ {13.2*period} 4 {13.2*period+0.2n} 5 {14.2*period} 5 {14.2*period+0.2n} 6 {15.2*period} 6 {15.2*period+0.2n} 7
+ {16.2*period} 7 {16.2*period+0.2n} 0)
vlevel level 0 pwl(0 0
+ {0.5*period+2n} 0 {0.5*period+2.2n} -7 {1.5*period+2n} -7 {1.5*period+2.2n} -6 {2.5*period+2n} -6 {2.5*period+2.2n} -5
+ {3.5*period+2n} -5 {3.5*period+2.2n} -4 {4.5*period+2n} -4 {4.5*period+2.2n} -3 {5.5*period+2n} -3 {5.5*period+2.2n} -2
+ {6.5*period+2n} -2 {6.5*period+2.2n} -1 {7.5*period+2n} -1 {7.5*period+2.2n} 0 {8.5*period+2n} 0 {8.5*period+2.2n} 1
+ {9.5*period+2n} 1 {9.5*period+2.2n} 2 {10.5*period+2n} 2 {10.5*period+2.2n} 3 {11.5*period+2n} 3 {11.5*period+2.2n} 4
+ {12.5*period+2n} 4 {12.5*period+2.2n} 5 {13.5*period+2n} 5 {13.5*period+2.2n} 6 {14.5*period+2n} 6 {14.5*period+2.2n} 7
+ {15.5*period+2n} 7 {15.5*period+2.2n} 1 {16.5*period+2n} 1 {16.5*period+2.2n} -1)

* input through 50 ohm
binp inpsrc 0 v=0.6+0.5*{step}*v(level)
binn innsrc 0 v=0.6-0.5*{step}*v(level)
rinp inpsrc vinp 50
rinn innsrc vinn 50

* Selects: unit k is up for codes from k, dn for codes to -k and mid between.
bup1 up1 0 v={vdd}*v(select)*(v(code) > 0.5)
bdn1 dn1 0 v={vdd}*v(select)*(v(code) < -0.5)
bmid1 mid1 0 v={vdd}*v(select)*(abs(v(code)) < 0.5)
bup2 up2 0 v={vdd}*v(select)*(v(code) > 1.5)
bdn2 dn2 0 v={vdd}*v(select)*(v(code) < -1.5)
bmid2 mid2 0 v={vdd}*v(select)*(abs(v(code)) < 1.5)
bup3 up3 0 v={vdd}*v(select)*(v(code) > 2.5)
bdn3 dn3 0 v={vdd}*v(select)*(v(code) < -2.5)
bmid3 mid3 0 v={vdd}*v(select)*(abs(v(code)) < 2.5)
bup4 up4 0 v={vdd}*v(select)*(v(code) > 3.5)
bdn4 dn4 0 v={vdd}*v(select)*(v(code) < -3.5)
bmid4 mid4 0 v={vdd}*v(select)*(abs(v(code)) < 3.5)
bup5 up5 0 v={vdd}*v(select)*(v(code) > 4.5)
bdn5 dn5 0 v={vdd}*v(select)*(v(code) < -4.5)
bmid5 mid5 0 v={vdd}*v(select)*(abs(v(code)) < 4.5)
bup6 up6 0 v={vdd}*v(select)*(v(code) > 5.5)
bdn6 dn6 0 v={vdd}*v(select)*(v(code) < -5.5)
bmid6 mid6 0 v={vdd}*v(select)*(abs(v(code)) < 5.5)
bup7 up7 0 v={vdd}*v(select)*(v(code) > 6.5)
bdn7 dn7 0 v={vdd}*v(select)*(v(code) < -6.5)
bmid7 mid7 0 v={vdd}*v(select)*(abs(v(code)) < 6.5)
bupb1 upb1 0 v={vdd}-v(up1)
bdnb1 dnb1 0 v={vdd}-v(dn1)
bmidb1 midb1 0 v={vdd}-v(mid1)
bupb2 upb2 0 v={vdd}-v(up2)
bdnb2 dnb2 0 v={vdd}-v(dn2)
bmidb2 midb2 0 v={vdd}-v(mid2)
bupb3 upb3 0 v={vdd}-v(up3)
bdnb3 dnb3 0 v={vdd}-v(dn3)
bmidb3 midb3 0 v={vdd}-v(mid3)
bupb4 upb4 0 v={vdd}-v(up4)
bdnb4 dnb4 0 v={vdd}-v(dn4)
bmidb4 midb4 0 v={vdd}-v(mid4)
bupb5 upb5 0 v={vdd}-v(up5)
bdnb5 dnb5 0 v={vdd}-v(dn5)
bmidb5 midb5 0 v={vdd}-v(mid5)
bupb6 upb6 0 v={vdd}-v(up6)
bdnb6 dnb6 0 v={vdd}-v(dn6)
bmidb6 midb6 0 v={vdd}-v(mid6)
bupb7 upb7 0 v={vdd}-v(up7)
bdnb7 dnb7 0 v={vdd}-v(dn7)
bmidb7 midb7 0 v={vdd}-v(mid7)

xarray vinp vinn xp xn outp outn vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b
+ up1 upb1 dn1 dnb1 mid1 midb1 up2 upb2 dn2 dnb2 mid2 midb2 up3 upb3 dn3 dnb3 mid3 midb3
+ up4 upb4 dn4 dnb4 mid4 midb4 up5 upb5 dn5 dnb5 mid5 midb5 up6 upb6 dn6 dnb6 mid6 midb6
+ up7 upb7 dn7 dnb7 mid7 midb7
+ vdd 0 array

* Ideal amplifier of gain 1e5 in p2, with its output common mode on vcm, its output held within
* +-0.55 V of vcm and 100 ohm outputs, xp on the inverting input. In p1 its outputs rest on vcm, as
* the shorted OTA outputs do; an open-loop ideal gain would drive them below ground and open the
* flip gates. The unit weights are ratios of the array's capacitors, which the amplifier's finite
* gain scales alike, so an ideal amplifier leaves them as the OTA would.
bdrive drive 0 v=max(-0.55, min(0.55, 5e4*(v(xn) - v(xp))*v(p2)/{vdd}))
boutp outpsrc 0 v=v(vcm) + v(drive)
boutn outnsrc 0 v=v(vcm) - v(drive)
routp outpsrc outp 100
routn outnsrc outn 100
cloadp outp vcm 0.4p
cloadn outn vcm 0.4p

.option rshunt=1e12
* gear, reltol 1e-3 and trtol 20 as in the stage bench took a run at tt from 38 to 29 s of analysis
* and moved the worst weight from 0.0030 to 0.0033 LSB
.option method=gear reltol=1e-3 trtol=20

.control
let period = 1/fclock
let stop = 18*period
tran 50p $&stop 0 1n

* residue 1 ns before the selects open at the end of each amplify phase
let residue = vector(18)
let vres = v(outp) - v(outn)
let k = 0
while k < 18
  let at = (k + 1)*period - 3.5n
  meas tran value find vres at=$&at > /dev/null
  let residue[k] = value
  let k = k + 1
end

* closed-loop gain from code 0 at +-Vref/8, then each unit's two half steps referred to the input
* unit k switches from dn to mid between codes -k and 1 - k, and from mid to up between k - 1 and k
let lsb = 1/1024
let gain = (residue[16] - residue[17]) / (2*step)
echo "gain = $&gain"
let weights = vector(7)
let unit = 1
while unit < 8
  let dnmid = -(residue[9 - unit] - residue[8 - unit]) / gain
  let midup = -(residue[8 + unit] - residue[7 + unit]) / gain
  let weights[unit - 1] = (dnmid + midup) / (2*lsb)
  let unit = unit + 1
end
let weight1 = weights[0]
let weight2 = weights[1]
let weight3 = weights[2]
let weight4 = weights[3]
let weight5 = weights[4]
let weight6 = weights[5]
let weight7 = weights[6]
let worst = vecmax(abs(weights))
echo "weight1_lsb = $&weight1"
echo "weight2_lsb = $&weight2"
echo "weight3_lsb = $&weight3"
echo "weight4_lsb = $&weight4"
echo "weight5_lsb = $&weight5"
echo "weight6_lsb = $&weight6"
echo "weight7_lsb = $&weight7"
echo "worst_weight_lsb = $&worst"
.endc
.end
