.subckt vg_switch xp xn vcmi p1e vss
xgp xp p1e vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 1.1 kohm at ss, tau 1.3 ns on 1.15 pf, small junction on the summing node
xgn xn p1e vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
.ends
