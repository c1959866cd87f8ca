.subckt ota inp inn outp outn cmc vbp vbpc vbnc vbn vdd vss
* Fingers are 8 to 16 um wide where no bias device sets the current: the extraction writes a device for
* every finger, and 4 um fingers everywhere gave 350 devices in the extracted core, which more than doubled
* the stage's run time. xmt, xm11, xm12 and the sinks xm3 to xm6 keep the 4 um fingers of the bias cell's
* mirrors and replicas, because narrow-width effects moved the output common mode by 65 mV and took 1.7 dB
* of gain at ff when their fingers alone were wider, and the booster followers xf1 to xf6 keep theirs,
* because 8 um fingers left the booster pair 12 mV from triode at ff.

* tail and input pair
XMT tail vbp vdd vdd sg13_lv_pmos w=320u l=0.5u ng=80 ad=60.8p as=62p pd=350.4u ps=359u
XM1 foldn inp tail tail sg13_lv_pmos w=60u l=0.18u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u $ 0.18u, not the minimum, cuts the flicker noise that a slow input sees, for 13 fF more on each summing node
XM2 foldp inn tail tail sg13_lv_pmos w=60u l=0.18u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u $ as xm1

* folding sinks, half on cmc
XM3 foldn vbn vss vss sg13_lv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XM4 foldp vbn vss vss sg13_lv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XM5 foldn cmc vss vss sg13_lv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XM6 foldp cmc vss vss sg13_lv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u

* nmos cascodes
XM7 outn gaten foldn vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ short for a low vdsat at a 0.35 V output, the booster supplies the gain
XM8 outp gatep foldp vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ as xm7

* pmos cascodes and sources
XM9 outn vbpc srcn vdd sg13_lv_pmos w=192u l=0.5u ng=12 ad=36.48p as=41.28p pd=196.6u ps=229.2u $ wide and short for a low vsg and vdss above a 0.85 V output at 1.14 V, 85 C, where at 1 um it sat 67 mV into triode and the settling had a slow tail
XM10 outp vbpc srcp vdd sg13_lv_pmos w=192u l=0.5u ng=12 ad=36.48p as=41.28p pd=196.6u ps=229.2u $ as xm9
XM11 srcn vbp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u $ 41 uA at tt, enough to slew, and less current lowers every vdsat in the output stack
XM12 srcp vbp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u $ as xm11

* cascode boosters
* each holds its folding node at vbnc and drives the cascode gate, because the nmos cascode alone gives about 50 dB
* pmos followers lift the folding node by a vsg so that an nmos pair can compare it below the cascode gate
XF1 shiftn foldn vss shiftn sg13_lv_pmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ 11 uA at tt (8.5 at ss, 16 at ff), twice xf5, for lower follower noise; at half xf2's density its lower vsg keeps xb2 46 mV from triode at ff, wcs passives, 1.14 V (10 mV at 16 um)
XF2 shiftn vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ twice xf6 at its density, so xf1 and xf5 carry currents in their width ratio
XF3 shiftp foldp vss shiftp sg13_lv_pmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ as xf1
XF4 shiftp vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ as xf2
XF5 shiftr vbnc vss shiftr sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ half of xf1 at its density, so shiftr sits at shiftn's level
XF6 shiftr vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XB1 boostn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XB2 gaten shiftn boostn vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice the mirror's gm, so the booster's own noise stays well under the input pair's; still saturated below the cascode gate at ss
XB3 mirrorn shiftr boostn vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xb2
XB4 mirrorn mirrorn vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long and narrow for a low gm, because the mirror's noise reaches the output through the cascode gate
XB5 gaten mirrorn vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xb4
XB6 boostp vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XB7 gatep shiftp boostp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XB8 mirrorp shiftr boostp vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XB9 mirrorp mirrorp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XB10 gatep mirrorp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output load
XCL1 outp vss cap_cmim w=8.15u l=8.15u $ 100 ff narrows the noise bandwidth a little; 150 ff left settling at 1.03 mV at ff, wcs passives, 1.14 V with the drawn core's 75 ff of wiring
XCL2 outn vss cap_cmim w=8.15u l=8.15u $ 100 ff, as xcl1

.ends
