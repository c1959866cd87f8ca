.subckt dac_unit vinp vinn xp xn vrefp vrefn vcm p1 p1b up upb dn dnb mid midb vdd vss

* Switch fingers are 4 to 12 um wide, as few as the widths allow, because the extraction writes one
* device a finger and every stage run carries the drawn array's devices.

* p-side capacitor
xcp xp bp cap_cmim w=9.075u l=9.075u

* p-side sampling gate
* The pmos well sits on the input, so the switch has no body effect. Its well diode to bp is at most
* 0.5 V forward in amplify, some nA at ff and 85 C by estimate, drawn from the reference that holds bp.
* At ss the gate is weakest near 0.5 V, where both devices barely conduct. The differential sample
* carries the sum of the two sides' lags, so a lag that changes with the input gives odd harmonics,
* and the two devices are sized together to keep that change small.
xsnp vinp p1 bp vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ carries the input below 0.5 V, where the pmos fades
xspp vinp p1b bp vinp sg13_lv_pmos w=36u l=0.13u ng=3 ad=6.96p as=6.96p pd=49.16u ps=49.16u $ with 6u nmos the lag varies by 55 ps over the range at ss; 2u and 12u gave 58 dB at 4.83 MHz

* p-side references
xrpp bp upb vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u $ well on vrefp, 350 ohm at ss
xrnp bp dn vrefn vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ 370 ohm at 0.35 V and ss
xrcp bp midb vcm vcm sg13_lv_pmos w=24u l=0.13u ng=2 ad=3.48p as=6.96p pd=24.58u ps=49.16u $ well on vcm halves ron at mid-rail, still about 800 ohm at ss
xrcnp bp mid vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ helps at tt and ff only

* n-side capacitor
xcn xn bn cap_cmim w=9.075u l=9.075u

* n-side sampling gate
xsnn vinn p1 bn vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
xspn vinn p1b bn vinn sg13_lv_pmos w=36u l=0.13u ng=3 ad=6.96p as=6.96p pd=49.16u ps=49.16u

* n-side references, crossed
xrpn bn dnb vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u
xrnn bn up vrefn vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xrcn bn midb vcm vcm sg13_lv_pmos w=24u l=0.13u ng=2 ad=3.48p as=6.96p pd=24.58u ps=49.16u
xrcnn bn mid vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
.ends
