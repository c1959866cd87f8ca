.subckt vg_switch xp xn vcmi p1e vss
xgp xp p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 550 ohm at ss, tau 0.63 ns on 1.15 pf; 8u pushed the switches bench's track error past 0.1 mV
xgn xn p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
.ends
