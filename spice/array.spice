.subckt array vinp vinn xp xn outp outn vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b
+ up1 upb1 dn1 dnb1 mid1 midb1 up2 upb2 dn2 dnb2 mid2 midb2 up3 upb3 dn3 dnb3 mid3 midb3
+ up4 upb4 dn4 dnb4 mid4 midb4 up5 upb5 dn5 dnb5 mid5 midb5 up6 upb6 dn6 dnb6 mid6 midb6
+ up7 upb7 dn7 dnb7 mid7 midb7
+ vdd vss

* reference units
xunit1 vinp vinn xp xn vrefp vrefn vcm p1 p1b up1 upb1 dn1 dnb1 mid1 midb1 vdd vss dac_unit
xunit2 vinp vinn xp xn vrefp vrefn vcm p1 p1b up2 upb2 dn2 dnb2 mid2 midb2 vdd vss dac_unit
xunit3 vinp vinn xp xn vrefp vrefn vcm p1 p1b up3 upb3 dn3 dnb3 mid3 midb3 vdd vss dac_unit
xunit4 vinp vinn xp xn vrefp vrefn vcm p1 p1b up4 upb4 dn4 dnb4 mid4 midb4 vdd vss dac_unit
xunit5 vinp vinn xp xn vrefp vrefn vcm p1 p1b up5 upb5 dn5 dnb5 mid5 midb5 vdd vss dac_unit
xunit6 vinp vinn xp xn vrefp vrefn vcm p1 p1b up6 upb6 dn6 dnb6 mid6 midb6 vdd vss dac_unit
xunit7 vinp vinn xp xn vrefp vrefn vcm p1 p1b up7 upb7 dn7 dnb7 mid7 midb7 vdd vss dac_unit

* feedback unit and top-plate switches
xflip vinp vinn xp xn outp outn p1 p1b p2 p2b vdd vss flip_unit
xvg xp xn vcmi p1e vss vg_switch
.ends
