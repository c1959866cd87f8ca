.subckt dac_unit vinp vinn xp xn vrefp vrefn vcm p1 p1b up upb dn dnb mid midb vdd vss

* p-side capacitor
xcp xp bp cap_cmim w=9.075u l=9.075u

* p-side sampling gate
* The pmos well sits on the input, so the switch has no body effect. Its well diode to bp is at most
* 0.5 V forward in amplify, some nA at ff and 85 C by estimate, drawn from the reference that holds bp.
* At ss the gate is weakest near 0.5 V, where both devices barely conduct. The differential sample
* carries the sum of the two sides' lags, so a lag that changes with the input gives odd harmonics,
* and the two devices are sized together to keep that change small.
xsnp vinp p1 bp vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u $ carries the input below 0.5 V, where the pmos fades
xspp vinp p1b bp vinp sg13_lv_pmos w=36u l=0.13u ng=12 ad=5.22p as=6.09p pd=39.48u ps=46.06u $ with 6u nmos the lag varies by 55 ps over the range at ss; 2u and 12u gave 58 dB at 4.83 MHz

* p-side references
xrpp bp upb vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=2.61p pd=13.16u ps=19.74u $ well on vrefp, 350 ohm at ss
xrnp bp dn vrefn vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u $ 370 ohm at 0.35 V and ss
xrcp bp midb vcm vcm sg13_lv_pmos w=24u l=0.13u ng=8 ad=3.48p as=4.35p pd=26.32u ps=32.9u $ well on vcm halves ron at mid-rail, still about 800 ohm at ss
xrcnp bp mid vcm vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u $ helps at tt and ff only

* n-side capacitor
xcn xn bn cap_cmim w=9.075u l=9.075u

* n-side sampling gate
xsnn vinn p1 bn vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u
xspn vinn p1b bn vinn sg13_lv_pmos w=36u l=0.13u ng=12 ad=5.22p as=6.09p pd=39.48u ps=46.06u

* n-side references, crossed
xrpn bn dnb vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=2.61p pd=13.16u ps=19.74u
xrnn bn up vrefn vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xrcn bn midb vcm vcm sg13_lv_pmos w=24u l=0.13u ng=8 ad=3.48p as=4.35p pd=26.32u ps=32.9u
xrcnn bn mid vcm vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u

* local wiring
xwbp bp vss cparasitic c=4f
xwbn bn vss cparasitic c=4f
xwxp xp vss cparasitic c=1f
xwxn xn vss cparasitic c=1f
.ends
