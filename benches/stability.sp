ota loop phase margins with the amplify network, the common-mode loop in both phases, and the cascode booster loop

* supply and references
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcm 2
Ccm vcm 0 100p
Vcmi vcmisrc 0 0.3
Rcmi vcmisrc vcmi 2
Ccmi vcmi 0 100p
Vrefp vrefpsrc 0 0.85
Rrefp vrefpsrc vrefp 2
Crefp vrefp 0 100p
Vrefn vrefnsrc 0 0.35
Rrefn vrefnsrc vrefn 2
Crefn vrefn 0 100p

* static phases through 50 ohm
Vhi hisrc 0 {vdd}
Vlo losrc 0 0
Rhi hisrc hi 50
Rlo losrc lo 50

XBIAS vbp vbpc vbnc vbn vctl vdd vss bias

* amplify copy: the core, broken at the ota inputs and at its common-mode port pair
XCORE ginp ginn outp outn cmcota cmcfb vcm vctl vbp vbpc vbnc vbn lo hi hi lo vdd vss core
Vprobep xp ginn dc 0 ac 0
Iprobep vss xp dc 0 ac 0
Vproben xn ginp dc 0 ac 0
Iproben vss xn dc 0 ac 0
Vprobec cmcfb cmcota dc 0 ac 0
Iprobec vss cmcfb dc 0 ac 0

* the array in p2 at the top code, its inputs idle on vcm
* Every unit is up, so each side's bottom plates reach their reference through one device, the
* least resistance of any code. That resistance adds phase lead near the crossing, so the top code
* (and the bottom code, its mirror) leaves 0.4 deg less margin at ss than the middle code (every
* unit at mid), and the two agree within 0.1 deg at tt and ff.
XARRAY vcm vcm xp xn outp outn vrefp vrefn vcm vcmi lo hi lo hi lo
+ hi lo lo hi lo hi hi lo lo hi lo hi hi lo lo hi lo hi
+ hi lo lo hi lo hi hi lo lo hi lo hi hi lo lo hi lo hi
+ hi lo lo hi lo hi
+ vdd vss array

* summing nodes, about 150 um from the array to the input pair
XCPXP xp vss cparasitic c=20f
XCPXN xn vss cparasitic c=20f

* next-stage sampler
XCLP outp vcm cap_cmim w=16.3u l=16.3u
XCLN outn vcm cap_cmim w=16.3u l=16.3u

* sample copy: a second array in p1 with every select off, whose output short ties the outputs
* and whose top-plate switches hold the inputs at vcmi, cs on vcm and vctl
XCORE1 sn sp outp1 outn1 cmcota1 cmcfb1 vcm vctl vbp vbpc vbnc vbn hi lo lo hi vdd vss core
XARRAY1 vcm vcm sp sn outp1 outn1 vrefp vrefn vcm vcmi hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi
+ vdd vss array
XCPSP sp vss cparasitic c=20f
XCPSN sn vss cparasitic c=20f
Vprobe1 cmcfb1 cmcota1 dc 0 ac 0
Iprobe1 vss cmcfb1 dc 0 ac 0

* bench-only dc paths, noiseless, to the levels the clocked circuit reaches
* 10 Mohm, not more, because gate and off-switch leakage reach tens of pA
Rxp xp vcmi 10meg noisy=0
Rxn xn vcmi 10meg noisy=0
Ecm1 cmhalf vctl outp vcm 0.5
Ecm2 cmlevel cmhalf outn vcm 0.5
Rcmc cmcota cmlevel 10meg noisy=0
Ecm3 cmhalf1 vctl outp1 vcm 0.5
Ecm4 cmlevel1 cmhalf1 outn1 vcm 0.5
Rcmc1 cmcota1 cmlevel1 10meg noisy=0

.control
save all
op
set refused = no
foreach name outp outn outp1 outn1
  let level = v($name)
  echo "guard: $name $&level V"
  if abs(level - 0.6) > 0.03
    set refused = yes
  end
end

* drain-source room of the ota devices that can leave saturation, and the cascode gate drive,
* read at labelled nets so that the guard holds on the extracted core, whose devices are renumbered
let vds = vector(30)
let vds[0] = v(vdd) - v(xcore.xota.tail)
let vds[1] = v(xcore.xota.tail) - v(xcore.xota.foldn)
let vds[2] = v(xcore.xota.tail) - v(xcore.xota.foldp)
let vds[3] = v(vdd) - v(xcore.xota.srcn)
let vds[4] = v(vdd) - v(xcore.xota.srcp)
let vds[5] = v(xcore.xota.srcn) - v(outn)
let vds[6] = v(xcore.xota.srcp) - v(outp)
let vds[7] = v(xcore.xota.foldn)
let vds[8] = v(xcore.xota.foldp)
let vds[9] = v(outn) - v(xcore.xota.foldn)
let vds[10] = v(outp) - v(xcore.xota.foldp)
let vds[11] = v(vdd) - v(xcore.xota.gaten)
let vds[12] = v(vdd) - v(xcore.xota.gatep)
let vds[13] = v(xcore.xota.gaten) - v(xcore.xota.foldn)
let vds[14] = v(xcore.xota.gatep) - v(xcore.xota.foldp)
let vds[15] = v(vdd) - v(xcore1.xota.tail)
let vds[16] = v(xcore1.xota.tail) - v(xcore1.xota.foldn)
let vds[17] = v(xcore1.xota.tail) - v(xcore1.xota.foldp)
let vds[18] = v(vdd) - v(xcore1.xota.srcn)
let vds[19] = v(vdd) - v(xcore1.xota.srcp)
let vds[20] = v(xcore1.xota.srcn) - v(outn1)
let vds[21] = v(xcore1.xota.srcp) - v(outp1)
let vds[22] = v(xcore1.xota.foldn)
let vds[23] = v(xcore1.xota.foldp)
let vds[24] = v(outn1) - v(xcore1.xota.foldn)
let vds[25] = v(outp1) - v(xcore1.xota.foldp)
let vds[26] = v(vdd) - v(xcore1.xota.gaten)
let vds[27] = v(vdd) - v(xcore1.xota.gatep)
let vds[28] = v(xcore1.xota.gaten) - v(xcore1.xota.foldn)
let vds[29] = v(xcore1.xota.gatep) - v(xcore1.xota.foldp)
let least = vecmin(vds)
echo "guard: least vds $&least V"
if least < 0.1
  set refused = yes
end

* tian's two injections, odd mode for the differential loop
alter vprobep acmag = 1
alter vproben acmag = -1
ac dec 40 1k 10g
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = -1
ac dec 40 1k 10g
alter iprobep acmag = 0
alter iproben acmag = 0
let dvv = (ac1.v(xp) - ac1.v(xn)) / 2
let dvi = (ac1.i(vprobep) - ac1.i(vproben)) / 2
let div = (v(xp) - v(xn)) / 2
let dii = (i(vprobep) - i(vproben)) / 2
let loopdm = -1 / (1 - 1 / (2 * (dvi * div - dii * dvv) + dvv + dii))

* common mode, amplify and sample copies together
alter vprobec acmag = 1
alter vprobe1 acmag = 1
ac dec 40 1k 10g
alter vprobec acmag = 0
alter vprobe1 acmag = 0
alter iprobec acmag = 1
alter iprobe1 acmag = 1
ac dec 40 1k 10g
let loopcm = -1 / (1 - 1 / (2 * (ac3.i(vprobec) * v(cmcfb) - i(vprobec) * ac3.v(cmcfb)) + ac3.v(cmcfb) + i(vprobec)))
let loopcm1 = -1 / (1 - 1 / (2 * (ac3.i(vprobe1) * v(cmcfb1) - i(vprobe1) * ac3.v(cmcfb1)) + ac3.v(cmcfb1) + i(vprobe1)))

* phase margins at the first unity crossing
set margins = ( )
foreach name ac2.loopdm ac4.loopcm ac4.loopcm1
  let gain = mag($name)
  let phase = 180 / pi * cph($name)
  let count = length(gain)
  let k = 1
  let found = 0
  while k < count
    if found = 0
      if gain[k] < 1
        if gain[k-1] >= 1
          let pm = 180 + phase[k-1] + (phase[k] - phase[k-1]) * (1 - gain[k-1]) / (gain[k] - gain[k-1])
          * the unwrapped phase can start a turn away where the gain is far below one
          let pm = pm - 360 * floor((pm + 180) / 360)
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  if found = 0
    echo "guard: $name has no unity crossing"
    set refused = yes
    let pm = 0
  end
  let dc = gain[0]
  echo "loop $name low-frequency gain $&dc, margin $&pm deg"
  set margins = ( $margins "$&pm" )
end

* booster loop, in a second circuit whose ota copies have the n-side cascode gate broken
* the booster loop lies inside the core and has no port, so this circuit takes the ota and cmfb
* schematics from the project's files, never the extracted core, and stays a schematic figure
* the p-side booster mirrors the n side, so one break stands for both
* the inner nets carry the extracted core's wire loads, which the schematic does not
shell 'sed -e "s/^.subckt ota .*/& gaten gatebreak/" -e "s/^.subckt ota /.subckt ota_break /" -e "s/^XM7 outn gaten /XM7 outn gatebreak /" -e "/^.ends/i .include $ROOT/benches/boost_loop_loads.spice" $ROOT/spice/ota.spice > ota_break.spice'
shell 'sed -e "s/^.subckt cmfb /.subckt cmfb_schematic /" $ROOT/spice/cmfb.spice >> ota_break.spice'
shell 'sed -n "1,/^.include cells.spice/p" run.sp > boost_loop.cir'
shell 'echo ".include ota_break.spice" >> boost_loop.cir'
shell 'echo ".include $ROOT/benches/boost_loop.spice" >> boost_loop.cir'
shell 'echo ".end" >> boost_loop.cir'
source boost_loop.cir

save all
op
foreach name outp outn outp1 outn1
  let level = v($name)
  echo "guard: booster circuit $name $&level V"
  if abs(level - 0.6) > 0.03
    set refused = yes
  end
end
foreach copy xota xota1
  foreach d xmt xm1 xm2 xm9 xm10 xm11 xm12 xf1 xf2 xf3 xf4 xf5 xf6 xb4 xb5 xb9 xb10
    let margin = @n.{$copy}.{$d}.nsg13_lv_pmos[vds] - @n.{$copy}.{$d}.nsg13_lv_pmos[vdss]
    if margin < 0.02
      echo "guard: booster circuit $copy $d saturation margin $&margin V"
      set refused = yes
    end
  end
  foreach d xm3 xm4 xm5 xm6 xm7 xm8 xb1 xb2 xb3 xb6 xb7 xb8
    let margin = @n.{$copy}.{$d}.nsg13_lv_nmos[vds] - @n.{$copy}.{$d}.nsg13_lv_nmos[vdss]
    if margin < 0.02
      echo "guard: booster circuit $copy $d saturation margin $&margin V"
      set refused = yes
    end
  end
end

alter vbreak acmag = 1
alter vbreak1 acmag = 1
ac dec 40 1k 10g
set voltageplot = $curplot
alter vbreak acmag = 0
alter vbreak1 acmag = 0
alter ibreak acmag = 1
alter ibreak1 acmag = 1
ac dec 40 1k 10g
let loopboost = -1 / (1 - 1 / (2 * ({$voltageplot}.i(vbreak) * v(gatebreak) - i(vbreak) * {$voltageplot}.v(gatebreak)) + {$voltageplot}.v(gatebreak) + i(vbreak)))
let loopboost1 = -1 / (1 - 1 / (2 * ({$voltageplot}.i(vbreak1) * v(gatebreak1) - i(vbreak1) * {$voltageplot}.v(gatebreak1)) + {$voltageplot}.v(gatebreak1) + i(vbreak1)))

set boostmargins = ( )
foreach name loopboost loopboost1
  let gain = mag($name)
  let phase = 180 / pi * cph($name)
  let count = length(gain)
  let k = 1
  let found = 0
  while k < count
    if found = 0
      if gain[k] < 1
        if gain[k-1] >= 1
          let pm = 180 + phase[k-1] + (phase[k] - phase[k-1]) * (1 - gain[k-1]) / (gain[k] - gain[k-1])
          * the unwrapped phase can start a turn away where the gain is far below one
          let pm = pm - 360 * floor((pm + 180) / 360)
          let crossing = frequency[k-1]
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  if found = 0
    echo "guard: $name has no unity crossing"
    set refused = yes
    let pm = 0
    let crossing = 0
  end
  let dc = gain[0]
  echo "loop $name low-frequency gain $&dc, crossing near $&crossing Hz, margin $&pm deg"
  set boostmargins = ( $boostmargins "$&pm" )
end

if $refused eq no
  echo "phase_margin_deg = $margins[1]"
  let cmworst = $margins[2]
  if $margins[3] < cmworst
    let cmworst = $margins[3]
  end
  echo "cm_phase_margin_deg = $&cmworst"
  let boostworst = $boostmargins[1]
  if $boostmargins[2] < boostworst
    let boostworst = $boostmargins[2]
  end
  echo "boost_phase_margin_deg = $&boostworst"
else
  echo "guard: operating point refused, no figure"
end
.endc

.end
