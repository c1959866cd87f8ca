.subckt dac_logic q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14 p2
+ up1 upb1 dn1 dnb1 mid1 midb1 up2 upb2 dn2 dnb2 mid2 midb2 up3 upb3 dn3 dnb3 mid3 midb3 up4 upb4 dn4 dnb4 mid4 midb4
+ up5 upb5 dn5 dnb5 mid5 midb5 up6 upb6 dn6 dnb6 mid6 midb6 up7 upb7 dn7 dnb7 mid7 midb7 vdd vss

* a unit selects only from decided comparators: up needs both q, dn both qb, mid one of each,
* so an undecided comparator (q = qb = 0) leaves its unit open

* unit 1, comparators 8 and 7
xup1 upb1 p2 q8 q7 vdd vss sg13g2_nand3_1
xupd1 up1 upb1 vdd vss sg13g2_inv_2
xdn1 dnb1 p2 qb8 qb7 vdd vss sg13g2_nand3_1
xdnd1 dn1 dnb1 vdd vss sg13g2_inv_2
xsp1 split1 q8 qb7 qb8 q7 vdd vss sg13g2_a22oi_1
xmid1 midb1 split1 p2 vdd vss sg13g2_nand2b_2 $ two 24u pmos gates
xmidd1 mid1 midb1 vdd vss sg13g2_inv_2

* unit 2, comparators 9 and 6
xup2 upb2 p2 q9 q6 vdd vss sg13g2_nand3_1
xupd2 up2 upb2 vdd vss sg13g2_inv_2
xdn2 dnb2 p2 qb9 qb6 vdd vss sg13g2_nand3_1
xdnd2 dn2 dnb2 vdd vss sg13g2_inv_2
xsp2 split2 q9 qb6 qb9 q6 vdd vss sg13g2_a22oi_1
xmid2 midb2 split2 p2 vdd vss sg13g2_nand2b_2
xmidd2 mid2 midb2 vdd vss sg13g2_inv_2

* unit 3, comparators 10 and 5
xup3 upb3 p2 q10 q5 vdd vss sg13g2_nand3_1
xupd3 up3 upb3 vdd vss sg13g2_inv_2
xdn3 dnb3 p2 qb10 qb5 vdd vss sg13g2_nand3_1
xdnd3 dn3 dnb3 vdd vss sg13g2_inv_2
xsp3 split3 q10 qb5 qb10 q5 vdd vss sg13g2_a22oi_1
xmid3 midb3 split3 p2 vdd vss sg13g2_nand2b_2
xmidd3 mid3 midb3 vdd vss sg13g2_inv_2

* unit 4, comparators 11 and 4
xup4 upb4 p2 q11 q4 vdd vss sg13g2_nand3_1
xupd4 up4 upb4 vdd vss sg13g2_inv_2
xdn4 dnb4 p2 qb11 qb4 vdd vss sg13g2_nand3_1
xdnd4 dn4 dnb4 vdd vss sg13g2_inv_2
xsp4 split4 q11 qb4 qb11 q4 vdd vss sg13g2_a22oi_1
xmid4 midb4 split4 p2 vdd vss sg13g2_nand2b_2
xmidd4 mid4 midb4 vdd vss sg13g2_inv_2

* unit 5, comparators 12 and 3
xup5 upb5 p2 q12 q3 vdd vss sg13g2_nand3_1
xupd5 up5 upb5 vdd vss sg13g2_inv_2
xdn5 dnb5 p2 qb12 qb3 vdd vss sg13g2_nand3_1
xdnd5 dn5 dnb5 vdd vss sg13g2_inv_2
xsp5 split5 q12 qb3 qb12 q3 vdd vss sg13g2_a22oi_1
xmid5 midb5 split5 p2 vdd vss sg13g2_nand2b_2
xmidd5 mid5 midb5 vdd vss sg13g2_inv_2

* unit 6, comparators 13 and 2
xup6 upb6 p2 q13 q2 vdd vss sg13g2_nand3_1
xupd6 up6 upb6 vdd vss sg13g2_inv_2
xdn6 dnb6 p2 qb13 qb2 vdd vss sg13g2_nand3_1
xdnd6 dn6 dnb6 vdd vss sg13g2_inv_2
xsp6 split6 q13 qb2 qb13 q2 vdd vss sg13g2_a22oi_1
xmid6 midb6 split6 p2 vdd vss sg13g2_nand2b_2
xmidd6 mid6 midb6 vdd vss sg13g2_inv_2

* unit 7, comparators 14 and 1
xup7 upb7 p2 q14 q1 vdd vss sg13g2_nand3_1
xupd7 up7 upb7 vdd vss sg13g2_inv_2
xdn7 dnb7 p2 qb14 qb1 vdd vss sg13g2_nand3_1
xdnd7 dn7 dnb7 vdd vss sg13g2_inv_2
xsp7 split7 q14 qb1 qb14 q1 vdd vss sg13g2_a22oi_1
xmid7 midb7 split7 p2 vdd vss sg13g2_nand2b_2
xmidd7 mid7 midb7 vdd vss sg13g2_inv_2
.ends
