.subckt ladder vrefp vrefn t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 vss

* 32 equal segments
XR1 vrefn t1 vss rppd w=4u l=1.27u  $ 100 ohm, wide for matching and little end resistance
XR2 t1 t2 vss rppd w=4u l=1.27u
XR3 t2 t3 vss rppd w=4u l=1.27u
XR4 t3 t4 vss rppd w=4u l=1.27u
XR5 t4 t5 vss rppd w=4u l=1.27u
XR6 t5 t6 vss rppd w=4u l=1.27u
XR7 t6 t7 vss rppd w=4u l=1.27u
XR8 t7 t8 vss rppd w=4u l=1.27u
XR9 t8 t9 vss rppd w=4u l=1.27u
XR10 t9 t10 vss rppd w=4u l=1.27u
XR11 t10 t11 vss rppd w=4u l=1.27u
XR12 t11 t12 vss rppd w=4u l=1.27u
XR13 t12 t13 vss rppd w=4u l=1.27u
XR14 t13 t14 vss rppd w=4u l=1.27u
XR15 t14 t15 vss rppd w=4u l=1.27u
XR16 t15 t16 vss rppd w=4u l=1.27u
XR17 t16 t17 vss rppd w=4u l=1.27u
XR18 t17 t18 vss rppd w=4u l=1.27u
XR19 t18 t19 vss rppd w=4u l=1.27u
XR20 t19 t20 vss rppd w=4u l=1.27u
XR21 t20 t21 vss rppd w=4u l=1.27u
XR22 t21 t22 vss rppd w=4u l=1.27u
XR23 t22 t23 vss rppd w=4u l=1.27u
XR24 t23 t24 vss rppd w=4u l=1.27u
XR25 t24 t25 vss rppd w=4u l=1.27u
XR26 t25 t26 vss rppd w=4u l=1.27u
XR27 t26 t27 vss rppd w=4u l=1.27u
XR28 t27 t28 vss rppd w=4u l=1.27u
XR29 t28 t29 vss rppd w=4u l=1.27u
XR30 t29 t30 vss rppd w=4u l=1.27u
XR31 t30 t31 vss rppd w=4u l=1.27u
XR32 t31 vrefp vss rppd w=4u l=1.27u

* tap decoupling
* about 10 fC of kickback reaches each tap as the comparators start to integrate,
* so every tap used by a comparator gets 1 pF to hold it within a few mV
XD3 t3 vss cap_cmim w=25.8u l=25.8u  $ 1 pF
XD5 t5 vss cap_cmim w=25.8u l=25.8u
XD7 t7 vss cap_cmim w=25.8u l=25.8u
XD9 t9 vss cap_cmim w=25.8u l=25.8u
XD11 t11 vss cap_cmim w=25.8u l=25.8u
XD13 t13 vss cap_cmim w=25.8u l=25.8u
XD15 t15 vss cap_cmim w=25.8u l=25.8u
XD17 t17 vss cap_cmim w=25.8u l=25.8u
XD19 t19 vss cap_cmim w=25.8u l=25.8u
XD21 t21 vss cap_cmim w=25.8u l=25.8u
XD23 t23 vss cap_cmim w=25.8u l=25.8u
XD25 t25 vss cap_cmim w=25.8u l=25.8u
XD27 t27 vss cap_cmim w=25.8u l=25.8u
XD29 t29 vss cap_cmim w=25.8u l=25.8u

* wiring between segments
XC1 t1 vss cparasitic c=2f
XC2 t2 vss cparasitic c=2f
XC3 t3 vss cparasitic c=2f
XC4 t4 vss cparasitic c=2f
XC5 t5 vss cparasitic c=2f
XC6 t6 vss cparasitic c=2f
XC7 t7 vss cparasitic c=2f
XC8 t8 vss cparasitic c=2f
XC9 t9 vss cparasitic c=2f
XC10 t10 vss cparasitic c=2f
XC11 t11 vss cparasitic c=2f
XC12 t12 vss cparasitic c=2f
XC13 t13 vss cparasitic c=2f
XC14 t14 vss cparasitic c=2f
XC15 t15 vss cparasitic c=2f
XC16 t16 vss cparasitic c=2f
XC17 t17 vss cparasitic c=2f
XC18 t18 vss cparasitic c=2f
XC19 t19 vss cparasitic c=2f
XC20 t20 vss cparasitic c=2f
XC21 t21 vss cparasitic c=2f
XC22 t22 vss cparasitic c=2f
XC23 t23 vss cparasitic c=2f
XC24 t24 vss cparasitic c=2f
XC25 t25 vss cparasitic c=2f
XC26 t26 vss cparasitic c=2f
XC27 t27 vss cparasitic c=2f
XC28 t28 vss cparasitic c=2f
XC29 t29 vss cparasitic c=2f
XC30 t30 vss cparasitic c=2f
XC31 t31 vss cparasitic c=2f
.ends
