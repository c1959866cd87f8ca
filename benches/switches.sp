dac unit switches, tracking and reference settling
.param fclk=10e6
* floating nodes of stacked gates stop the operating point at ss and 0 C,
* so every node gets 1 tohm to ground
.option rshunt=1e12
.param period={1/fclk}
.csparam fclock={fclk}
.csparam supply={vdd}

* supply and clock, starting in p1
vdd vdd 0 {vdd}
vclk clksrc 0 pulse({vdd} 0 {0.5*period} 0.5n 0.5n {0.5*period-0.5n} {period})
rclk clksrc clk 50
xclock clk p1 p1b p1e p2 p2b lat vdd 0 clockgen

* reference buffers
vrefpsrc vrefpbuf 0 0.85
rrefp vrefpbuf vrefp 2
crefp vrefp 0 100p
vrefnsrc vrefnbuf 0 0.35
rrefn vrefnbuf vrefn 2
crefn vrefn 0 100p
vcmsrc vcmbuf 0 0.6
rcm vcmbuf vcm 2
ccm vcm 0 100p
vcmisrc vcmibuf 0 0.3
rcmi vcmibuf vcmi 2
ccmi vcmi 0 100p

* comparator outputs, decided 1 ns after clk falls and reset after clk rises
* cycle 1 all high (up), cycle 2 all low (dn), cycle 3 upper high and lower low (mid)
vqupper qupsrc 0 pwl(0 0 {0.5*period+1n} 0 {0.5*period+1.5n} {vdd} {period+1.5n} {vdd} {period+2n} 0
+ {2.5*period+1n} 0 {2.5*period+1.5n} {vdd} {3*period+1.5n} {vdd} {3*period+2n} 0)
vqbupper qbupsrc 0 pwl(0 0 {1.5*period+1n} 0 {1.5*period+1.5n} {vdd} {2*period+1.5n} {vdd} {2*period+2n} 0)
vqlower qlosrc 0 pwl(0 0 {0.5*period+1n} 0 {0.5*period+1.5n} {vdd} {period+1.5n} {vdd} {period+2n} 0)
vqblower qblosrc 0 pwl(0 0 {1.5*period+1n} 0 {1.5*period+1.5n} {vdd} {2*period+1.5n} {vdd} {2*period+2n} 0
+ {2.5*period+1n} 0 {2.5*period+1.5n} {vdd} {3*period+1.5n} {vdd} {3*period+2n} 0)
rqup qupsrc qup 50
rqbup qbupsrc qbup 50
rqlo qlosrc qlo 50
rqblo qblosrc qblo 50
xlogic qlo qblo qlo qblo qlo qblo qlo qblo qlo qblo qlo qblo qlo qblo
+ qup qbup qup qbup qup qbup qup qbup qup qbup qup qbup qup qbup p2
+ up1 upb1 dn1 dnb1 mid1 midb1 up2 upb2 dn2 dnb2 mid2 midb2 up3 upb3 dn3 dnb3 mid3 midb3 up4 upb4 dn4 dnb4 mid4 midb4
+ up5 upb5 dn5 dnb5 mid5 midb5 up6 upb6 dn6 dnb6 mid6 midb6 up7 upb7 dn7 dnb7 mid7 midb7 vdd 0 dac_logic

* tracked input, full scale, stepping to the other end as p1 of cycle 2 starts
vinpsrc inpsrc 0 pwl(0 0.85 {period+1.5n} 0.85 {period+2n} 0.35)
vinnsrc innsrc 0 pwl(0 0.35 {period+1.5n} 0.35 {period+2n} 0.85)
rinp inpsrc vinp 50
rinn innsrc vinn 50

* the sixteen capacitors on the input line
xarray vinp vinn xp xn outp outn vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b
+ up1 upb1 dn1 dnb1 mid1 midb1 up2 upb2 dn2 dnb2 mid2 midb2 up3 upb3 dn3 dnb3 mid3 midb3
+ up4 upb4 dn4 dnb4 mid4 midb4 up5 upb5 dn5 dnb5 mid5 midb5 up6 upb6 dn6 dnb6 mid6 midb6
+ up7 upb7 dn7 dnb7 mid7 midb7
+ vdd 0 array
cop outp vcm 0.4p
con outn vcm 0.4p
rop outp vcm 1g
ron outn vcm 1g

* summing node wires and the ota input
xwxp xp 0 cparasitic c=60f
xwxn xn 0 cparasitic c=60f
xwinp vinp 0 cparasitic c=20f
xwinn vinn 0 cparasitic c=20f

* unit 1 with its top plates held, for the reference switch resistance
* cycle 1 samples the far end of each reference, cycle 3 samples both sides below vcm
vrinp rinpsrc 0 pwl(0 0.35 {period+1.5n} 0.35 {period+2n} 0.85 {2*period+1.5n} 0.85 {2*period+2n} 0.35)
vrinn rinnsrc 0 pwl(0 0.85 {period+1.5n} 0.85 {period+2n} 0.35 {2*period+1.5n} 0.35)
rrinp rinpsrc rinp 50
rrinn rinnsrc rinn 50
vsensep vrefp rvrefp 0
vsensen vrefn rvrefn 0
vsensec vcm rvcm 0
* a second array, whose unit 1 alone follows the selects and whose other units stay open
xr rinp rinn vcmi vcmi routp routn rvrefp rvrefn rvcm vcmi p1 p1b p1e p2 p2b
+ up1 upb1 dn1 dnb1 mid1 midb1 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ vdd 0 array
rrop routp vcm 1g
rron routn vcm 1g

.control
save v(p1e) v(p2) v(inpsrc) v(innsrc) v(xp) v(xn) v(xarray.xunit1.bp) v(xarray.xunit1.bn) v(xarray.xflip.fp) v(xarray.xflip.fn)
+ v(rvrefp) v(rvrefn) v(rvcm) v(xr.xunit1.bp) v(xr.xunit1.bn) i(vsensep) i(vsensen) i(vsensec)
let period = 1/fclock
let stop = 3.2*period
* a 1 ns maximum step, not the 50 ps that tran takes from its print step, cut the run at tt from
* 72 to 27 s and moved the tracking error from 0.0690 to 0.0682 mV
tran 50p $&stop 0 1n
let half = supply/2

* sampled input error at the p1e fall of cycle 2
let vin = v(inpsrc) - v(innsrc)
let unit = v(xarray.xunit1.bp) - v(xp) - v(xarray.xunit1.bn) + v(xn)
let flip = v(xarray.xflip.fp) - v(xp) - v(xarray.xflip.fn) + v(xn)
meas tran sample when v(p1e)=$&half fall=2 > /dev/null
meas tran insample find vin at=$&sample > /dev/null
meas tran unitsample find unit at=$&sample > /dev/null
meas tran flipsample find flip at=$&sample > /dev/null
let track = 1e3*max(abs(insample - unitsample), abs(insample - flipsample))

* reference switches 10 mV short of their level: up in cycle 1, dn in cycle 2, mid in cycle 3
let start1 = 0.5*period
let start2 = 1.5*period
let start3 = 2.5*period
let uprefp = v(rvrefp) - v(xr.xunit1.bp)
let uprefn = v(xr.xunit1.bn) - v(rvrefn)
let dnrefn = v(xr.xunit1.bp) - v(rvrefn)
let dnrefp = v(rvrefp) - v(xr.xunit1.bn)
let midcm = v(rvcm) - v(xr.xunit1.bp)
let isensep = i(vsensep)
let isensen = i(vsensen)
let isensec = i(vsensec)
meas tran tup when uprefp=0.01 td=$&start1 fall=1 > /dev/null
meas tran iup find isensep at=$&tup > /dev/null
meas tran tupn when uprefn=0.01 td=$&start1 fall=1 > /dev/null
meas tran iupn find isensen at=$&tupn > /dev/null
meas tran tdn when dnrefn=0.01 td=$&start2 fall=1 > /dev/null
meas tran idn find isensen at=$&tdn > /dev/null
meas tran tdnn when dnrefp=0.01 td=$&start2 fall=1 > /dev/null
meas tran idnn find isensep at=$&tdnn > /dev/null
meas tran tmid when midcm=0.01 td=$&start3 fall=1 > /dev/null
meas tran imid find isensec at=$&tmid > /dev/null
let ronp = max(0.01/abs(iup), 0.01/abs(idnn))
let ronn = max(0.01/abs(iupn), 0.01/abs(idn))
let ronc = 0.02/abs(imid)
let ron = max(max(ronp, ronn), ronc)

echo "track_error_mv = $&track"
echo "ref_ron_ohm = $&ron"
.endc
.end
