bias start-up from a supply ramp, against a forced start at the same corner

.param ramp_us=1
.param settle_us=20
* held = 1 starts both cells from their zero-current state at a steady supply. The ramps couple
* enough into vbp to start a cell even without its start-up leg, so only this start shows the leg
.param held=0

* supply ramp, one sense source a bias cell
Vsup vdd 0 pwl(0 {held*vdd} {ramp_us*1u} {vdd})
Vgnd vss 0 0
Vsense1 vdd vdd1 0
Vsense2 vdd vdd2 0

* references and static phases for the core loads
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcm 2
Ccm vcm 0 100p
Vcmi vcmisrc 0 0.3
Rcmi vcmisrc vcmi 2
Ccmi vcmi 0 100p
Vlo losrc 0 0
Rlo losrc lo 50
Rhi vdd hi 50

* bias cell under test, loaded by the core
XBIAS1 vbp1 vbpc1 vbnc1 vbn1 vctl1 vdd1 vss bias
XCORE1 vcmi vcmi outp1 outn1 cmc1 cmc1 vcm vctl1 vbp1 vbpc1 vbnc1 vbn1 lo hi hi lo vdd vss core

* reference cell kicked on: 5 uA drawn from vbp for 1 us once the supply is up
* the kick waits for the full supply, because earlier it drives vbp below ground and strands the cell
XBIAS2 vbp2 vbpc2 vbnc2 vbn2 vctl2 vdd2 vss bias
XCORE2 vcmi vcmi outp2 outn2 cmc2 cmc2 vcm vctl2 vbp2 vbpc2 vbnc2 vbn2 lo hi hi lo vdd vss core
Ikick vbp2 vss pwl(0 0 {ramp_us*1u} 0 {ramp_us*1u+0.1u} 5u {ramp_us*1u+1u} 5u {ramp_us*1u+1.1u} 0)

* the maximum step is a tenth of the ramp, so the step can grow over the settled tail, and
* trtol=1 keeps it short while the current moves. With the 1 us ramp this took the run at tt
* from 170 s to 10 s, and time_us from 0.1925 to 0.1914 us at tt and 0.4905 to 0.4890 us at ss
.option method=gear trtol=1
.csparam rampend={(1 - held)*ramp_us*1u}
.if (held == 1)
.ic v(vbp1)={vdd} v(vbp2)={vdd}
.endif
.tran {ramp_us*1n} {ramp_us*1u+settle_us*1u} 0 {ramp_us*100n}

.control
save i(vsense1) i(vsense2)
run
let current = i(vsense1)
let forced = i(vsense2)
let count = length(current)
let final = current[count - 1]
let reference = forced[count - 1]
let finalua = final * 1e6
let referenceua = reference * 1e6
echo "startup: final $&finalua uA, forced start $&referenceua uA"

* last crossing of 5 % of the final value
* the crossing is interpolated from the last sample outside, because the samples there are about 12 ns apart
let band = 0.05 * abs(final)
let k = count - 1
let last = 0
while k > 0
  let outside = abs(current[k] - final)
  if outside > band
    let inside = abs(current[k + 1] - final)
    let last = time[k] + (time[k + 1] - time[k]) * (outside - band) / (outside - inside)
    let k = 0
  end
  let k = k - 1
end
let late = (last - rampend) * 1e6
if late < 0
  let late = 0
end

if abs(final - reference) <= 0.05 * abs(reference)
  echo "time_us = $&late"
else
  echo "startup: final current more than 5 % from the forced start, no figure"
end
.endc

.end
