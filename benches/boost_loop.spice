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

* amplify copy, n-side booster output broken from the cascode gate
XOTA xn xp outp outn cmc vbp vbpc vbnc vbn vdd vss gaten gatebreak ota_break
XCMFB outp outn cmc vcm vctl lo hi hi lo vdd vss cmfb_schematic
* wire loads of the core's ports, the extracted totals (see boost_loop_loads.spice) taken to vss
XCP1 xn vss cparasitic c=7f
XCP2 xp vss cparasitic c=7f
XCP3 outp vss cparasitic c=75f
XCP4 outn vss cparasitic c=75f
XCP5 cmc vss cparasitic c=30f
Vbreak gatebreak gaten dc 0 ac 0
Ibreak vss gatebreak dc 0 ac 0

* flip caps, seven dac units at their references, switch and wire load on the summing nodes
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

* next-stage sampler
XCLP outp vcm cap_cmim w=16.3u l=16.3u
XCLN outn vcm cap_cmim w=16.3u l=16.3u

* sample copy: outputs shorted and unloaded, cs on vcm and vctl, inputs on vcmi
XOTA1 vcmi vcmi outp1 outn1 cmc1 vbp vbpc vbnc vbn vdd vss gaten1 gatebreak1 ota_break
XCMFB1 outp1 outn1 cmc1 vcm vctl hi lo lo hi vdd vss cmfb_schematic
XCP6 outp1 vss cparasitic c=75f
XCP7 outn1 vss cparasitic c=75f
XCP8 cmc1 vss cparasitic c=30f
XSHN outp1 hi outn1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSHP outp1 lo outn1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Vbreak1 gatebreak1 gaten1 dc 0 ac 0
Ibreak1 vss gatebreak1 dc 0 ac 0

* bench-only dc paths, as in the first circuit
Rxp xp vcmi 10meg noisy=0
Rxn xn vcmi 10meg noisy=0
Ecm1 cmhalf vctl outp vcm 0.5
Ecm2 cmlevel cmhalf outn vcm 0.5
Rcmc cmc cmlevel 10meg noisy=0
Ecm3 cmhalf1 vctl outp1 vcm 0.5
Ecm4 cmlevel1 cmhalf1 outn1 vcm 0.5
Rcmc1 cmc1 cmlevel1 10meg noisy=0
