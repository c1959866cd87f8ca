.subckt stage vinp vinn outp outn vrefp vrefn vcm vcmi clk
+ q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14
+ vdd vss

* phases
xclockgen clk p1 p1b p1e p2 p2b lat vdd vss clockgen

* flash
xflash vinp vinn vrefp vrefn lat
+ q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14
+ vdd vss flash

* reference selects
xlogic q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14
+ p2
+ up1 upb1 dn1 dnb1 mid1 midb1 up2 upb2 dn2 dnb2 mid2 midb2 up3 upb3 dn3 dnb3 mid3 midb3
+ up4 upb4 dn4 dnb4 mid4 midb4 up5 upb5 dn5 dnb5 mid5 midb5 up6 upb6 dn6 dnb6 mid6 midb6
+ up7 upb7 dn7 dnb7 mid7 midb7
+ vdd vss dac_logic

* residue amplifier
xmdac vinp vinn outp outn vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b
+ up1 upb1 dn1 dnb1 mid1 midb1 up2 upb2 dn2 dnb2 mid2 midb2 up3 upb3 dn3 dnb3 mid3 midb3
+ up4 upb4 dn4 dnb4 mid4 midb4 up5 upb5 dn5 dnb5 mid5 midb5 up6 upb6 dn6 dnb6 mid6 midb6
+ up7 upb7 dn7 dnb7 mid7 midb7
+ vdd vss mdac

* routing from the flash to the logic, about 100 um each
xcq1 q1 vss cparasitic c=10f
xcqb1 qb1 vss cparasitic c=10f
xcq2 q2 vss cparasitic c=10f
xcqb2 qb2 vss cparasitic c=10f
xcq3 q3 vss cparasitic c=10f
xcqb3 qb3 vss cparasitic c=10f
xcq4 q4 vss cparasitic c=10f
xcqb4 qb4 vss cparasitic c=10f
xcq5 q5 vss cparasitic c=10f
xcqb5 qb5 vss cparasitic c=10f
xcq6 q6 vss cparasitic c=10f
xcqb6 qb6 vss cparasitic c=10f
xcq7 q7 vss cparasitic c=10f
xcqb7 qb7 vss cparasitic c=10f
xcq8 q8 vss cparasitic c=10f
xcqb8 qb8 vss cparasitic c=10f
xcq9 q9 vss cparasitic c=10f
xcqb9 qb9 vss cparasitic c=10f
xcq10 q10 vss cparasitic c=10f
xcqb10 qb10 vss cparasitic c=10f
xcq11 q11 vss cparasitic c=10f
xcqb11 qb11 vss cparasitic c=10f
xcq12 q12 vss cparasitic c=10f
xcqb12 qb12 vss cparasitic c=10f
xcq13 q13 vss cparasitic c=10f
xcqb13 qb13 vss cparasitic c=10f
xcq14 q14 vss cparasitic c=10f
xcqb14 qb14 vss cparasitic c=10f

* phase routing across the stage
xcp1 p1 vss cparasitic c=30f
xcp1b p1b vss cparasitic c=30f
xcp1e p1e vss cparasitic c=30f
xcp2 p2 vss cparasitic c=30f
xcp2b p2b vss cparasitic c=30f
xclat lat vss cparasitic c=30f
.ends
