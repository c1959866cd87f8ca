.subckt comparator inp inn refp refn lat q qb vdd vss

* input pairs
* each pair has its own tail, so the pair on the low common mode keeps
* conducting when the other one sits 0.2 V above 0.6 V
* the tails are weak on purpose: a fast tail pulls the sources down in tens of ps and
* the gate kick through the 50 ohm input source shifts the outer thresholds by over 7 mV
XM1 x inp tailp vss sg13_lv_nmos w=6u l=1u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u  $ 6 um2 for 2.3 mV pair sigma
XM2 y refp tailp vss sg13_lv_nmos w=6u l=1u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u
XM3 x refn tailn vss sg13_lv_nmos w=6u l=1u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u
XM4 y inn tailn vss sg13_lv_nmos w=6u l=1u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u
XM5 tailp lat vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  $ weak, see below
XM6 tailn lat vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* latch
XM7 outx outy x vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ longer than minimum for matching
XM8 outy outx y vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XM9 outx outy vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XM10 outy outx vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* reset
XM11 x lat vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XM12 y lat vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XM13 outx lat vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XM14 outy lat vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* output set-reset stage
* both outputs stay low while outx and outy are high, and the first node to
* fall sets its side and locks out the other
X1 q outx qb vdd vss sg13g2_nor2_1
X2 qb outy q vdd vss sg13g2_nor2_1
.ends
