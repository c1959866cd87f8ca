.subckt bias vbp vbpc vbnc vbn vctl vdd vss

* constant-gm core, about 12 uA a branch
XP1 p1 vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XP2 p2 vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XP3 ref vbpc p1 vdd sg13_lv_pmos w=48u l=0.5u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u $ at the current density of xm9, so xp1 sees the vds of xm11
XP4 vbp vbpc p2 vdd sg13_lv_pmos w=48u l=0.5u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u $ as xp3, within 5 mV of triode at ff and 85 C, which only shifts p2
XN1 ref ref vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XN2 vbp ref degen vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XR1 degen vss vss rppd w=1u l=28u $ 32 sq gave the constant-gm cell 12 % less gm, which the drawn array's 74 fF on each summing node took out of the settling at ss

* start-up leg, pulls vbp down until ref conducts
XS1 kick vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2 kick ref vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS3 vbp kick ref vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* pmos cascode gate
XP5 vbpc vbpc vdd vdd sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ lifts vbpc until xm11 keeps about 30 mV above its vdss at balance at ss, 0 C, which gives xm9 the most room above a 0.85 V output
XN3 vbpc ref vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* nmos cascode gate for the replicas
XP6 vcas vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XN4 vcas vcas vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* replica of one ota half at 1/8, sets vbn and the folding level vbnc
XP7 srca vbp vdd vdd sg13_lv_pmos w=28u l=0.5u ng=7 ad=5.92p as=5.92p pd=34.96u ps=34.96u $ 1/8 of half of xmt plus xm11
XP8 vbn vbpc srca vdd sg13_lv_pmos w=96u l=0.5u ng=24 ad=18.24p as=19.44p pd=105.12u ps=113.72u $ at the current density of xm9, so xp7 sees the vds of xm11
XN5 vbn vcas vbnc vss sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XN6 vbnc vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XN7 vbnc vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* second replica with the cmc half on its own gate, sets vctl
XP9 srcb vbp vdd vdd sg13_lv_pmos w=28u l=0.5u ng=7 ad=5.92p as=5.92p pd=34.96u ps=34.96u $ as xp7
XP10 vctl vbpc srcb vdd sg13_lv_pmos w=96u l=0.5u ng=24 ad=18.24p as=19.44p pd=105.12u ps=113.72u $ as xp8
XN8 vctl vcas foldb vss sg13_lv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XN9 foldb vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XN10 foldb vctl vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends
