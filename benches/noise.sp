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

* amplify network: the array in p2 at the middle code, its inputs idle on vcm
* The middle code is judged because its mid switches are the highest-resistance reference path
* (about 800 ohm at ss against 350 ohm for up and dn) and add the most noise. Every unit's bottom
* plates sit on vcm through them.
XCORE xn xp outp outn cmc cmc vcm vctl vbp vbpc vbnc vbn lo hi hi lo vdd vss core
XARRAY vcm vcm xp xn outp outn vrefp vrefn vcm vcmi lo hi lo hi lo
+ lo hi lo hi hi lo lo hi lo hi hi lo lo hi lo hi hi lo
+ lo hi lo hi hi lo lo hi lo hi hi lo lo hi lo hi hi lo
+ lo hi lo hi hi lo
+ vdd vss array

* summing nodes, about 150 um from the array to the input pair
XCPXP xp vss cparasitic c=20f
XCPXN xn vss cparasitic c=20f

* next-stage sampler
XCLP outp vcm cap_cmim w=16.3u l=16.3u
XCLN outn vcm cap_cmim w=16.3u l=16.3u

* sampling state: a second array in p1 with every select off, on a core copy in p1
* its own output short ties the copy's outputs, and its top-plate switches hold sp and sn at vcmi
XCORE1 sn sp outp1 outn1 cmc1 cmc1 vcm vctl vbp vbpc vbnc vbn hi lo lo hi vdd vss core
XARRAY1 sinp vcm sp sn outp1 outn1 vrefp vrefn vcm vcmi hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi
+ vdd vss array
XCPSP sp vss cparasitic c=20f
XCPSN sn vss cparasitic c=20f

* input current sensed, test current into sp
Vsinp sinp vcm 0
Iprobe vss sp dc 0 ac 1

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
let kelvin = @rfp[temp] + 273.15
set kelvin = "$&kelvin"

* capacitances at 10 MHz, from the test current into sp
* The input source's current gives the charge that the input puts on sp per volt, read the other
* way round. The switches' charge keeps the network from being exactly reciprocal, and cunits reads
* up to 1 % low, which errs towards more noise.
* A noise charge of variance kT times the whole capacitance of the summing node is frozen when
* p1e opens, and the later bottom-plate opening leaves that charge alone. One side therefore
* refers kT (cunits + cparasitic) / cunits^2 to the differential input, as does the other side,
* with cunits the eight units through their sampling gates and cparasitic the rest of the node
* (the units' top-plate parasitics, the top-plate switch, the wire and the ota input in p1).
ac lin 1 10meg 10meg
let ctotal = imag(1 / v(sp)) / (2 * pi * 10e6)
let cunits = imag(i(vsinp) / v(sp)) / (2 * pi * 10e6)
let cparasitic = ctotal - cunits
set cunits = "$&cunits"
set cparasitic = "$&cparasitic"

* output noise from the lowest bin of a 4096-point record at 10 MS/s, so the pair's flicker noise counts
noise v(outp, outn) iprobe dec 20 2.44k 10g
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
