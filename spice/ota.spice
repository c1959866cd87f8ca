.subckt ota inp inn outp outn cmc vbp vbpc vbnc vbn vdd vss

* tail and input pair
XMT tail vbp vdd vdd sg13_lv_pmos w=320u l=0.5u ng=80 ad=60.8p as=62p pd=350.4u ps=359u
XM1 foldn inp tail tail sg13_lv_pmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
XM2 foldp inn tail tail sg13_lv_pmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u

* folding sinks, half on cmc
XM3 foldn vbn vss vss sg13_lv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XM4 foldp vbn vss vss sg13_lv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XM5 foldn cmc vss vss sg13_lv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XM6 foldp cmc vss vss sg13_lv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u

* nmos cascodes
XM7 outn gaten foldn vss sg13_lv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XM8 outp gatep foldp vss sg13_lv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u

* pmos cascodes and sources
XM9 outn vbpc srcn vdd sg13_lv_pmos w=96u l=1u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u
XM10 outp vbpc srcp vdd sg13_lv_pmos w=96u l=1u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u
XM11 srcn vbp vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u
XM12 srcp vbp vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u

* cascode boosters
* each holds its folding node at vbnc and drives the cascode gate, because the nmos cascode alone gives about 50 dB
* pmos followers lift the folding node by a vsg so that an nmos pair can compare it below the cascode gate
XF1 shiftn foldn vss shiftn sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ 16 uA halves the follower noise, which the folding-node conductance passes to the output
XF2 shiftn vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ 16 uA at the density of xf6, so shiftn and shiftr sit at one level
XF3 shiftp foldp vss shiftp sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ as xf1
XF4 shiftp vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ as xf2
XF5 shiftr vbnc vss shiftr sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XF6 shiftr vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XB1 boostn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XB2 gaten shiftn boostn vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XB3 mirrorn shiftr boostn vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XB4 mirrorn mirrorn vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XB5 gaten mirrorn vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XB6 boostp vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XB7 gatep shiftp boostp vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XB8 mirrorp shiftr boostp vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XB9 mirrorp mirrorp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XB10 gatep mirrorp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* output load
XCL1 outp vss cap_cmim w=8.11u l=8.11u $ 100 ff narrows the noise bandwidth, which settling at 10 MS/s does not need
XCL2 outn vss cap_cmim w=8.11u l=8.11u $ 100 ff, as xcl1

* wire loads
XCP1 foldp vss cparasitic c=3f
XCP2 foldn vss cparasitic c=3f
XCP3 gatep vss cparasitic c=2f
XCP4 gaten vss cparasitic c=2f
XCP5 tail vss cparasitic c=3f
XCP6 srcp vss cparasitic c=2f
XCP7 srcn vss cparasitic c=2f

.ends
