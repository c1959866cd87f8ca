.subckt cmfb outp outn cmc vcm vctl p1 p1b p2 p2b vdd vss

* sensing caps, plus plate on cmc
XCCP cmc outp cap_cmim w=6.2u l=6.2u
XCCN cmc outn cap_cmim w=6.2u l=6.2u

* switched caps equal to cc, so a power-up error halves at every refresh
XCSP topp botp cap_cmim w=6.2u l=6.2u
XCSN topn botn cap_cmim w=6.2u l=6.2u

* p1 refresh to vcm and vctl
XR1N botp p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR1P botp p1b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XR2N topp p1 vctl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR2P topp p1b vctl vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XR3N botn p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR3P botn p1b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XR4N topn p1 vctl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR4P topn p1b vctl vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* p2 share with outputs and cmc
XS1N botp p2 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1P botp p2b outp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2N topp p2 cmc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2P topp p2b cmc vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3N botn p2 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS3P botn p2b outn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS4N topn p2 cmc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS4P topn p2b cmc vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends
