.subckt flip_unit vinp vinn xp xn outp outn p1 p1b p2 p2b vdd vss

* feedback capacitors
xcp xp fp cap_cmim w=9.075u l=9.075u
xcn xn fn cap_cmim w=9.075u l=9.075u

* sampling gates, pmos wells on the input as in the dac units
xsnp vinp p1 fp vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
xspp vinp p1b fp vinp sg13_lv_pmos w=36u l=0.13u ng=3 ad=6.96p as=6.96p pd=49.16u ps=49.16u $ as the dac units, so the flip caps track alike
xsnn vinn p1 fn vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
xspn vinn p1b fn vinn sg13_lv_pmos w=36u l=0.13u ng=3 ad=6.96p as=6.96p pd=49.16u ps=49.16u

* flip gates
xfnp fp p2 outp vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xfpp fp p2b outp outp sg13_lv_pmos w=24u l=0.13u ng=2 ad=3.48p as=6.96p pd=24.58u ps=49.16u $ well on the output, 700 ohm at mid-rail and ss, 90 ps with cf
xfnn fn p2 outn vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xfpn fn p2b outn outn sg13_lv_pmos w=24u l=0.13u ng=2 ad=3.48p as=6.96p pd=24.58u ps=49.16u

* output short
xonp outp p1 outn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xopp outp p1b outn vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ p1 has 48 ns to clear the residue
.ends
