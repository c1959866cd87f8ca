.subckt mdac vinp vinn outp outn vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b
+ up1 upb1 dn1 dnb1 mid1 midb1 up2 upb2 dn2 dnb2 mid2 midb2 up3 upb3 dn3 dnb3 mid3 midb3
+ up4 upb4 dn4 dnb4 mid4 midb4 up5 upb5 dn5 dnb5 mid5 midb5 up6 upb6 dn6 dnb6 mid6 midb6
+ up7 upb7 dn7 dnb7 mid7 midb7
+ vdd vss

* switched-capacitor array
xarray vinp vinn xp xn outp outn vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b
+ up1 upb1 dn1 dnb1 mid1 midb1 up2 upb2 dn2 dnb2 mid2 midb2 up3 upb3 dn3 dnb3 mid3 midb3
+ up4 upb4 dn4 dnb4 mid4 midb4 up5 upb5 dn5 dnb5 mid5 midb5 up6 upb6 dn6 dnb6 mid6 midb6
+ up7 upb7 dn7 dnb7 mid7 midb7
+ vdd vss array

* amplifier, summing node xp on the inverting input
xcore xn xp outp outn cmc cmc vcm vctl vbp vbpc vbnc vbn p1 p1b p2 p2b vdd vss core
xbias vbp vbpc vbnc vbn vctl vdd vss bias

* summing nodes, about 150 um from the array to the input pair
xwxp xp vss cparasitic c=20f
xwxn xn vss cparasitic c=20f

* bias lines
xwvbp vbp vss cparasitic c=5f
xwvbpc vbpc vss cparasitic c=5f
xwvbnc vbnc vss cparasitic c=5f
xwvbn vbn vss cparasitic c=5f
xwvctl vctl vss cparasitic c=5f

* selects, about 60 um from the logic to each unit
xwup1 up1 vss cparasitic c=8f
xwupb1 upb1 vss cparasitic c=8f
xwdn1 dn1 vss cparasitic c=8f
xwdnb1 dnb1 vss cparasitic c=8f
xwmid1 mid1 vss cparasitic c=8f
xwmidb1 midb1 vss cparasitic c=8f
xwup2 up2 vss cparasitic c=8f
xwupb2 upb2 vss cparasitic c=8f
xwdn2 dn2 vss cparasitic c=8f
xwdnb2 dnb2 vss cparasitic c=8f
xwmid2 mid2 vss cparasitic c=8f
xwmidb2 midb2 vss cparasitic c=8f
xwup3 up3 vss cparasitic c=8f
xwupb3 upb3 vss cparasitic c=8f
xwdn3 dn3 vss cparasitic c=8f
xwdnb3 dnb3 vss cparasitic c=8f
xwmid3 mid3 vss cparasitic c=8f
xwmidb3 midb3 vss cparasitic c=8f
xwup4 up4 vss cparasitic c=8f
xwupb4 upb4 vss cparasitic c=8f
xwdn4 dn4 vss cparasitic c=8f
xwdnb4 dnb4 vss cparasitic c=8f
xwmid4 mid4 vss cparasitic c=8f
xwmidb4 midb4 vss cparasitic c=8f
xwup5 up5 vss cparasitic c=8f
xwupb5 upb5 vss cparasitic c=8f
xwdn5 dn5 vss cparasitic c=8f
xwdnb5 dnb5 vss cparasitic c=8f
xwmid5 mid5 vss cparasitic c=8f
xwmidb5 midb5 vss cparasitic c=8f
xwup6 up6 vss cparasitic c=8f
xwupb6 upb6 vss cparasitic c=8f
xwdn6 dn6 vss cparasitic c=8f
xwdnb6 dnb6 vss cparasitic c=8f
xwmid6 mid6 vss cparasitic c=8f
xwmidb6 midb6 vss cparasitic c=8f
xwup7 up7 vss cparasitic c=8f
xwupb7 upb7 vss cparasitic c=8f
xwdn7 dn7 vss cparasitic c=8f
xwdnb7 dnb7 vss cparasitic c=8f
xwmid7 mid7 vss cparasitic c=8f
xwmidb7 midb7 vss cparasitic c=8f
.ends
