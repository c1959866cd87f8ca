.subckt flip_unit vinp vinn xp xn outp outn p1 p1b p2 p2b vdd vss

* feedback capacitors
xcp xp fp cap_cmim w=9.075u l=9.075u
xcn xn fn cap_cmim w=9.075u l=9.075u

* sampling gates, pmos wells on the input as in the dac units
xsnp vinp p1 fp vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u
xspp vinp p1b fp vinp sg13_lv_pmos w=36u l=0.13u ng=12 ad=5.22p as=6.09p pd=39.48u ps=46.06u $ as the dac units, so the flip caps track alike
xsnn vinn p1 fn vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u
xspn vinn p1b fn vinn sg13_lv_pmos w=36u l=0.13u ng=12 ad=5.22p as=6.09p pd=39.48u ps=46.06u

* flip gates
xfnp fp p2 outp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xfpp fp p2b outp outp sg13_lv_pmos w=24u l=0.13u ng=6 ad=3.48p as=4.64p pd=25.74u ps=34.32u $ well on the output, 700 ohm at mid-rail and ss, 90 ps with cf
xfnn fn p2 outn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
xfpn fn p2b outn outn sg13_lv_pmos w=24u l=0.13u ng=6 ad=3.48p as=4.64p pd=25.74u ps=34.32u

* output short
xonp outp p1 outn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xopp outp p1b outn vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u $ p1 has 48 ns to clear the residue

* local wiring
xwfp fp vss cparasitic c=4f
xwfn fn vss cparasitic c=4f
xwxp xp vss cparasitic c=1f
xwxn xn vss cparasitic c=1f
.ends
