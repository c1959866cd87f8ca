clockgen with its loads
.param fclk=10e6
* floating nodes of stacked gates stop the operating point at ss and 0 C,
* so every node gets 1 tohm to ground
.option rshunt=1e12
.csparam fclock={fclk}
.csparam supply={vdd}

* supply and clock
vdd vdd 0 {vdd}
vclk clksrc 0 pulse({vdd} 0 {0.5/fclk} 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
rclk clksrc clk 50

xdut clk p1 p1b p1e p2 p2b lat vdd 0 clockgen

* bench levels
vcm vcm 0 0.6
vcmi vcmi 0 0.3
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35

* the array as the phases' load
xarray vcm vcm xp xn outp outn vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b
+ up1 upb1 dn1 dnb1 mid1 midb1 up2 upb2 dn2 dnb2 mid2 midb2 up3 upb3 dn3 dnb3 mid3 midb3
+ up4 upb4 dn4 dnb4 mid4 midb4 up5 upb5 dn5 dnb5 mid5 midb5 up6 upb6 dn6 dnb6 mid6 midb6
+ up7 upb7 dn7 dnb7 mid7 midb7
+ vdd 0 array
cop outp vcm 0.4p
con outn vcm 0.4p
rop outp vcm 1g
ron outn vcm 1g

* select logic as the p2 load, comparators held in reset
xlogic 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 p2
+ up1 upb1 dn1 dnb1 mid1 midb1 up2 upb2 dn2 dnb2 mid2 midb2 up3 upb3 dn3 dnb3 mid3 midb3 up4 upb4 dn4 dnb4 mid4 midb4
+ up5 upb5 dn5 dnb5 mid5 midb5 up6 upb6 dn6 dnb6 mid6 midb6 up7 upb7 dn7 dnb7 mid7 midb7 vdd 0 dac_logic

* cmfb gates, four small transmission gates a phase
xcmn1 0 p1 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.58p as=0.87p pd=5.16u ps=7.74u
xcmp1 vdd p1b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u
xcmn2 0 p2 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.58p as=0.87p pd=5.16u ps=7.74u
xcmp2 vdd p2b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u

* fourteen comparator clock inputs, two 4u tails and four 1u resets each
xlatn 0 lat 0 0 sg13_lv_nmos w=112u l=0.13u ng=28 ad=8.12p as=8.7p pd=80.92u ps=87.0u
xlatp vdd lat vdd vdd sg13_lv_pmos w=56u l=0.13u ng=56 ad=8.12p as=8.41p pd=73.08u ps=75.69u

* lines across the stage
xwp1 p1 0 cparasitic c=30f
xwp1b p1b 0 cparasitic c=30f
xwp2 p2 0 cparasitic c=30f
xwp2b p2b 0 cparasitic c=30f
xwp1e p1e 0 cparasitic c=20f
xwlat lat 0 cparasitic c=40f

.control
save v(clk) v(p1) v(p1b) v(p1e) v(p2) v(p2b) v(lat) i(vdd)
let period = 1/fclock
let stop = 3.1*period
let last = 3*period
* a 1 ns maximum step, not the 50 ps that tran takes from its print step, leaves the edges to the
* truncation error and cut the run at tt from 60 to 23 s; the three gaps moved by at most 1.4 ps
tran 50p $&stop 0 1n
let half = supply/2

* gaps and early edge in the second and third periods
meas tran gap1a trig v(p1) val=$&half fall=2 targ v(p2) val=$&half rise=2 > /dev/null
meas tran gap1b trig v(p1) val=$&half fall=3 targ v(p2) val=$&half rise=3 > /dev/null
meas tran gap2a trig v(p2) val=$&half fall=2 targ v(p1) val=$&half rise=2 > /dev/null
meas tran gap2b trig v(p2) val=$&half fall=3 targ v(p1) val=$&half rise=3 > /dev/null
meas tran earlya trig v(p1e) val=$&half fall=2 targ v(p1) val=$&half fall=2 > /dev/null
meas tran earlyb trig v(p1e) val=$&half fall=3 targ v(p1) val=$&half fall=3 > /dev/null
meas tran width1 trig v(p1) val=$&half rise=2 targ v(p1) val=$&half fall=3 > /dev/null
meas tran width2 trig v(p2) val=$&half rise=2 targ v(p2) val=$&half fall=2 > /dev/null
meas tran period1 trig v(p1) val=$&half rise=2 targ v(p1) val=$&half rise=3 > /dev/null
meas tran period2 trig v(p2) val=$&half rise=2 targ v(p2) val=$&half rise=3 > /dev/null

* complements and latch clock against their phases
meas tran skew1 trig v(p1) val=$&half fall=3 targ v(p1b) val=$&half rise=3 > /dev/null
meas tran skew2 trig v(p2) val=$&half fall=3 targ v(p2b) val=$&half rise=3 > /dev/null
* lat rising to p1e falling, negative when p1e falls first, as it does with both from one node
meas tran latlead trig v(lat) val=$&half rise=3 targ v(p1e) val=$&half fall=3 > /dev/null
* the encoder registers the comparators on clk rising, and they hold until lat falls
meas tran clkrisea when v(clk)=$&half rise=2 > /dev/null
meas tran clkriseb when v(clk)=$&half rise=3 > /dev/null
meas tran latfalla when v(lat)=$&half fall=1 td=$&clkrisea > /dev/null
meas tran latfallb when v(lat)=$&half fall=1 td=$&clkriseb > /dev/null
meas tran charge integ i(vdd) from=$&period to=$&last > /dev/null

let nonoverlap = 1e9*min(min(gap1a, gap1b), min(gap2a, gap2b))
let early = 1e9*min(earlya, earlyb)
let p1width = 1e9*width1
let p2width = 1e9*width2
let drift = 1e12*max(abs(gap1b - gap1a), abs(gap2b - gap2a))
let skew = 1e12*max(abs(skew1), abs(skew2))
let lead = 1e9*latlead
let power = -1e6*charge*supply/(last - period)
let hold = 1e9*min(latfalla - clkrisea, latfallb - clkriseb)
let slip = max(abs(period1/period - 1), abs(period2/period - 1))

* a phase that skips or slips an edge prints nothing
if slip < 0.001
  echo "nonoverlap_ns = $&nonoverlap"
  echo "early_ns = $&early"
  echo "p1_ns = $&p1width"
  echo "p2_ns = $&p2width"
  echo "drift_ps = $&drift"
  echo "skew_ps = $&skew"
  echo "power_uw = $&power"
  echo "lat_hold_ns = $&hold"
  echo "lat_lead_ns = $&lead"
end
.endc
.end
