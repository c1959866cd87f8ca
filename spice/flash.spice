.subckt flash vinp vinn vrefp vrefn lat q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14 vdd vss

* threshold ladder
Xladder vrefp vrefn t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 vss ladder

* comparator j weighs its input against t(16+m) - t(16-m), m = 2j - 15
X1 vinp vinn t3 t29 lat q1 qb1 vdd vss comparator
X2 vinp vinn t5 t27 lat q2 qb2 vdd vss comparator
X3 vinp vinn t7 t25 lat q3 qb3 vdd vss comparator
X4 vinp vinn t9 t23 lat q4 qb4 vdd vss comparator
X5 vinp vinn t11 t21 lat q5 qb5 vdd vss comparator
X6 vinp vinn t13 t19 lat q6 qb6 vdd vss comparator
X7 vinp vinn t15 t17 lat q7 qb7 vdd vss comparator
X8 vinp vinn t17 t15 lat q8 qb8 vdd vss comparator
X9 vinp vinn t19 t13 lat q9 qb9 vdd vss comparator
X10 vinp vinn t21 t11 lat q10 qb10 vdd vss comparator
X11 vinp vinn t23 t9 lat q11 qb11 vdd vss comparator
X12 vinp vinn t25 t7 lat q12 qb12 vdd vss comparator
X13 vinp vinn t27 t5 lat q13 qb13 vdd vss comparator
X14 vinp vinn t29 t3 lat q14 qb14 vdd vss comparator

* routing across the comparator row
XClat lat vss cparasitic c=30f
XCt3 t3 vss cparasitic c=15f
XCt5 t5 vss cparasitic c=15f
XCt7 t7 vss cparasitic c=15f
XCt9 t9 vss cparasitic c=15f
XCt11 t11 vss cparasitic c=15f
XCt13 t13 vss cparasitic c=15f
XCt15 t15 vss cparasitic c=15f
XCt17 t17 vss cparasitic c=15f
XCt19 t19 vss cparasitic c=15f
XCt21 t21 vss cparasitic c=15f
XCt23 t23 vss cparasitic c=15f
XCt25 t25 vss cparasitic c=15f
XCt27 t27 vss cparasitic c=15f
XCt29 t29 vss cparasitic c=15f
.ends
