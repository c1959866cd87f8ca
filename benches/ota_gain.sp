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
save outp outn cmc vctl vdd xcore.xota.tail xcore.xota.foldn xcore.xota.foldp xcore.xota.srcn xcore.xota.srcp xcore.xota.gaten xcore.xota.gatep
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
* drain-source room of the ota devices that can leave saturation, and the cascode gate drive,
* read at labelled nets so that the guard holds on the extracted core, whose devices are renumbered
let vds = vector(15)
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
let least = vecmin(vds)
echo "guard: least vds $&least V"
if least < 0.1
  set refused = yes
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
