ota open-loop dc gain at balanced output, loaded as in amplify

* supply and references
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcm 2
Ccm vcm 0 100p
Vcmi vcmisrc 0 0.3
Rcmi vcmisrc vcmi 2
Ccmi vcmi 0 100p

* amplify phase held static
Vp1 p1src 0 0
Vp1b p1bsrc 0 {vdd}
Vp2 p2src 0 {vdd}
Vp2b p2bsrc 0 0
Rp1 p1src p1 50
Rp1b p1bsrc p1b 50
Rp2 p2src p2 50
Rp2b p2bsrc p2b 50

* bias and core
XBIAS vbp vbpc vbnc vbn vctl vdd vss bias
XCORE xn xp outp outn cmc cmc vcm vctl vbp vbpc vbnc vbn p1 p1b p2 p2b vdd vss core

* open loop: the summing nodes are driven about vcmi
Vdp vdp vcmi dc 0 ac 0.5
Vdn vdn vcmi dc 0 ac -0.5
Rdp vdp xn 50
Rdn vdn xp 50

* feedback caps and next-stage sampler as loads
XCFP outp xp cap_cmim w=9.075u l=9.075u
XCFN outn xn cap_cmim w=9.075u l=9.075u
XCLP outp vcm cap_cmim w=16.3u l=16.3u
XCLN outn vcm cap_cmim w=16.3u l=16.3u

* bench-only dc path for cmc to the level the sc cmfb settles at, vctl + (output cm - vcm)
* 10 Mohm, not more, because the off cmfb switches leak about 30 pA from cmc
Ecm1 cmhalf vctl outp vcm 0.5
Ecm2 cmlevel cmhalf outn vcm 0.5
Rcmc cmc cmlevel 10meg noisy=0

.control
save outp outn cmc vctl
op
let vop = v(outp)
let von = v(outn)
set refused = no
if abs(vop - 0.6) > 0.03
  set refused = yes
end
if abs(von - 0.6) > 0.03
  set refused = yes
end
foreach d xmt xm1 xm2 xm9 xm10 xm11 xm12 xf1 xf2 xf3 xf4 xf5 xf6 xb4 xb5 xb9 xb10
  let margin = @n.xcore.xota.{$d}.nsg13_lv_pmos[vds] - @n.xcore.xota.{$d}.nsg13_lv_pmos[vdss]
  if margin < 0.02
    echo "guard: $d saturation margin $&margin V"
    set refused = yes
  end
end
foreach d xm3 xm4 xm5 xm6 xm7 xm8 xb1 xb2 xb3 xb6 xb7 xb8
  let margin = @n.xcore.xota.{$d}.nsg13_lv_nmos[vds] - @n.xcore.xota.{$d}.nsg13_lv_nmos[vdss]
  if margin < 0.02
    echo "guard: $d saturation margin $&margin V"
    set refused = yes
  end
end
echo "guard: outputs $&vop $&von V"

ac lin 1 10 10
let gain = db(v(outp) - v(outn))
let dc_gain = gain
if $refused eq no
  echo "dc_gain_db = $&dc_gain"
else
  echo "guard: operating point refused, no figure"
end
.endc

.end
