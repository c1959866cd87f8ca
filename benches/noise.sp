input-referred noise of the amplify network, from .noise plus the sampled ktc term

* supply and references
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcm 2
Ccm vcm 0 100p
Vcmi vcmisrc 0 0.3
Rcmi vcmisrc vcmi 2
Ccmi vcmi 0 100p

* static phases through 50 ohm
Vhi hisrc 0 {vdd}
Vlo losrc 0 0
Rhi hisrc hi 50
Rlo losrc lo 50

XBIAS vbp vbpc vbnc vbn vctl vdd vss bias

* amplify network: flip caps on the outputs, seven dac units on their references
XCORE xn xp outp outn cmc cmc vcm vctl vbp vbpc vbnc vbn lo hi hi lo vdd vss core
XCFP outp xp cap_cmim w=9.075u l=9.075u
XCFN outn xn cap_cmim w=9.075u l=9.075u
XU1P xp vcm cap_cmim w=9.075u l=9.075u
XU2P xp vcm cap_cmim w=9.075u l=9.075u
XU3P xp vcm cap_cmim w=9.075u l=9.075u
XU4P xp vcm cap_cmim w=9.075u l=9.075u
XU5P xp vcm cap_cmim w=9.075u l=9.075u
XU6P xp vcm cap_cmim w=9.075u l=9.075u
XU7P xp vcm cap_cmim w=9.075u l=9.075u
XU1N xn vcm cap_cmim w=9.075u l=9.075u
XU2N xn vcm cap_cmim w=9.075u l=9.075u
XU3N xn vcm cap_cmim w=9.075u l=9.075u
XU4N xn vcm cap_cmim w=9.075u l=9.075u
XU5N xn vcm cap_cmim w=9.075u l=9.075u
XU6N xn vcm cap_cmim w=9.075u l=9.075u
XU7N xn vcm cap_cmim w=9.075u l=9.075u
XCPXP xp vss cparasitic c=20f
XCPXN xn vss cparasitic c=20f
XCLP outp vcm cap_cmim w=16.3u l=16.3u
XCLN outn vcm cap_cmim w=16.3u l=16.3u

* summing-node capacitance at the sampling instant: a p1 copy with shorted outputs, probed at one input
XCORE1 probe vcmi outp1 outn1 cmc1 cmc1 vcm vctl vbp vbpc vbnc vbn hi lo lo hi vdd vss core
XCPPR probe vss cparasitic c=20f
XSHN outp1 hi outn1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSHP outp1 lo outn1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Iprobe vss probe dc 0 ac 1

* sampling capacitance of one side, eight units
XS1 units vss cap_cmim w=9.075u l=9.075u
XS2 units vss cap_cmim w=9.075u l=9.075u
XS3 units vss cap_cmim w=9.075u l=9.075u
XS4 units vss cap_cmim w=9.075u l=9.075u
XS5 units vss cap_cmim w=9.075u l=9.075u
XS6 units vss cap_cmim w=9.075u l=9.075u
XS7 units vss cap_cmim w=9.075u l=9.075u
XS8 units vss cap_cmim w=9.075u l=9.075u
Iunits vss units dc 0 ac 1
Runits units vss 1e12 noisy=0

* bench-only dc paths, noiseless, to the levels the clocked circuit reaches
* the summing nodes get a resistive copy of the feedback network with every branch at a 1 ms
* time constant, so the feedback factor holds down to dc and no loop corner falls in the band
* the feedback branch starts vcm - vcmi below the output, so the summing nodes rest at vcmi
Vshp outp fbp 0.3
Vshn outn fbn 0.3
Rfp fbp xp {1m / 125f} noisy=0
Rfn fbn xn {1m / 125f} noisy=0
Rsp xp vcmi {1m / 875f} noisy=0
Rsn xn vcmi {1m / 875f} noisy=0
Rpr probe vcmi 10meg noisy=0
Ecm1 cmhalf vctl outp vcm 0.5
Ecm2 cmlevel cmhalf outn vcm 0.5
Rcmc cmc cmlevel 10meg noisy=0
Ecm3 cmhalf1 vctl outp1 vcm 0.5
Ecm4 cmlevel1 cmhalf1 outn1 vcm 0.5
Rcmc1 cmc1 cmlevel1 10meg noisy=0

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
let kelvin = @runits[temp] + 273.15
set kelvin = "$&kelvin"

* capacitances at 10 MHz
ac lin 1 10meg 10meg
let cunits = imag(1 / v(units)) / (2 * pi * 10e6)
let cparasitic = imag(1 / v(probe)) / (2 * pi * 10e6)
set cunits = "$&cunits"
set cparasitic = "$&cparasitic"

* output noise from the lowest bin of a 4096-point record at 10 MS/s, so the pair's flicker noise counts
noise v(outp, outn) iunits dec 20 2.44k 10g
setplot noise2
let outtotal = onoise_total
let otanoise = sqrt(outtotal^2) / 8
let sampled = sqrt(2 * 1.380649e-23 * $kelvin * ($cunits + $cparasitic)) / $cunits
let total = sqrt(otanoise^2 + sampled^2)
let otauv = otanoise * 1e6
let sampleduv = sampled * 1e6
let totaluv = total * 1e6
let cunitsff = $cunits * 1e15
let cparff = $cparasitic * 1e15
echo "noise: temperature $kelvin K, sampling capacitance $&cunitsff fF, summing-node parasitic $&cparff fF"

if $refused eq no
  echo "input_noise_uv = $&totaluv"
  echo "ota_noise_uv = $&otauv"
  echo "sampled_noise_uv = $&sampleduv"
else
  echo "guard: operating point refused, no figure"
end
.endc

.end
