dac_logic select patterns
.param fclk=10e6
* floating nodes of stacked gates stop the operating point at ss and 0 C,
* so every node gets 1 tohm to ground
* trtol 17, over twice ngspice's default of 7; at 14 the ten runs at tt took 54 in place of 66 CPU
* seconds and connect_ns read 0.4569 against 0.4578 ns with no select changed
.option rshunt=1e12 trtol=17
.param period={1/fclk}
.csparam fclock={fclk}
.csparam supply={vdd}

* supply and clock, starting in p1
vdd vdd 0 {vdd}
vclk clksrc 0 pulse({vdd} 0 {0.5*period} 0.5n 0.5n {0.5*period-0.5n} {period})
rclk clksrc clk 50
xclock clk p1 p1b p1e p2 p2b lat vdd 0 clockgen

* bench levels
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35
vcm vcm 0 0.6
vcmi vcmi 0 0.3

* comparator outputs, set for each case by the control section
vq1 q1src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vqb1 qb1src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vq2 q2src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vqb2 qb2src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vq3 q3src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vqb3 qb3src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vq4 q4src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vqb4 qb4src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vq5 q5src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vqb5 qb5src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vq6 q6src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vqb6 qb6src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vq7 q7src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vqb7 qb7src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vq8 q8src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vqb8 qb8src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vq9 q9src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vqb9 qb9src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vq10 q10src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vqb10 qb10src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vq11 q11src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vqb11 qb11src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vq12 q12src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vqb12 qb12src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vq13 q13src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vqb13 qb13src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vq14 q14src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
vqb14 qb14src 0 pulse(0 0 1n 0.5n 0.5n 1n 1)
rq1 q1src q1 50
rqb1 qb1src qb1 50
rq2 q2src q2 50
rqb2 qb2src qb2 50
rq3 q3src q3 50
rqb3 qb3src qb3 50
rq4 q4src q4 50
rqb4 qb4src qb4 50
rq5 q5src q5 50
rqb5 qb5src qb5 50
rq6 q6src q6 50
rqb6 qb6src qb6 50
rq7 q7src q7 50
rqb7 qb7src qb7 50
rq8 q8src q8 50
rqb8 qb8src qb8 50
rq9 q9src q9 50
rqb9 qb9src qb9 50
rq10 q10src q10 50
rqb10 qb10src qb10 50
rq11 q11src q11 50
rqb11 qb11src qb11 50
rq12 q12src q12 50
rqb12 qb12src qb12 50
rq13 q13src q13 50
rqb13 qb13src qb13 50
rq14 q14src q14 50
rqb14 qb14src qb14 50

xdut q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 q9 qb9 q10 qb10 q11 qb11 q12 qb12 q13 qb13 q14 qb14 p2
+ up1 upb1 dn1 dnb1 mid1 midb1 up2 upb2 dn2 dnb2 mid2 midb2 up3 upb3 dn3 dnb3 mid3 midb3 up4 upb4 dn4 dnb4 mid4 midb4
+ up5 upb5 dn5 dnb5 mid5 midb5 up6 upb6 dn6 dnb6 mid6 midb6 up7 upb7 dn7 dnb7 mid7 midb7 vdd 0 dac_logic

* the array as the selects' load, its summing nodes held
xarray vcm vcm vcmi vcmi outp outn vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b
+ up1 upb1 dn1 dnb1 mid1 midb1 up2 upb2 dn2 dnb2 mid2 midb2 up3 upb3 dn3 dnb3 mid3 midb3
+ up4 upb4 dn4 dnb4 mid4 midb4 up5 upb5 dn5 dnb5 mid5 midb5 up6 upb6 dn6 dnb6 mid6 midb6
+ up7 upb7 dn7 dnb7 mid7 midb7
+ vdd 0 array
cop outp vcm 0.4p
con outn vcm 0.4p
rop outp vcm 1g
ron outn vcm 1g

* select lines, about 60 um each
xwu1 up1 0 cparasitic c=8f
xwub1 upb1 0 cparasitic c=8f
xwd1 dn1 0 cparasitic c=8f
xwdb1 dnb1 0 cparasitic c=8f
xwm1 mid1 0 cparasitic c=8f
xwmb1 midb1 0 cparasitic c=8f
xwu2 up2 0 cparasitic c=8f
xwub2 upb2 0 cparasitic c=8f
xwd2 dn2 0 cparasitic c=8f
xwdb2 dnb2 0 cparasitic c=8f
xwm2 mid2 0 cparasitic c=8f
xwmb2 midb2 0 cparasitic c=8f
xwu3 up3 0 cparasitic c=8f
xwub3 upb3 0 cparasitic c=8f
xwd3 dn3 0 cparasitic c=8f
xwdb3 dnb3 0 cparasitic c=8f
xwm3 mid3 0 cparasitic c=8f
xwmb3 midb3 0 cparasitic c=8f
xwu4 up4 0 cparasitic c=8f
xwub4 upb4 0 cparasitic c=8f
xwd4 dn4 0 cparasitic c=8f
xwdb4 dnb4 0 cparasitic c=8f
xwm4 mid4 0 cparasitic c=8f
xwmb4 midb4 0 cparasitic c=8f
xwu5 up5 0 cparasitic c=8f
xwub5 upb5 0 cparasitic c=8f
xwd5 dn5 0 cparasitic c=8f
xwdb5 dnb5 0 cparasitic c=8f
xwm5 mid5 0 cparasitic c=8f
xwmb5 midb5 0 cparasitic c=8f
xwu6 up6 0 cparasitic c=8f
xwub6 upb6 0 cparasitic c=8f
xwd6 dn6 0 cparasitic c=8f
xwdb6 dnb6 0 cparasitic c=8f
xwm6 mid6 0 cparasitic c=8f
xwmb6 midb6 0 cparasitic c=8f
xwu7 up7 0 cparasitic c=8f
xwub7 upb7 0 cparasitic c=8f
xwd7 dn7 0 cparasitic c=8f
xwdb7 dnb7 0 cparasitic c=8f
xwm7 mid7 0 cparasitic c=8f
xwmb7 midb7 0 cparasitic c=8f
xwp2 p2 0 cparasitic c=30f

.control
let period = 1/fclock
let stop = period + 6n
let half = supply/2

* decisions: in time 1 ns after clk falls, late 8 ns after, at least 3 ns into p2, which rises 3.2 to
* 4.7 ns after clk falls now that p1 follows p1e by four delay cells
let intime = 0.5*period + 1n
let latetime = 0.5*period + 8n
let reset = period + 1.5n

* checks: in p1, in p2 before the late decisions, late in p2, after p2
compose checks values 0.25 0 0 1.05
let checks[0] = 0.25*period
let checks[1] = latetime - 1n
let checks[2] = period - 5n
let checks[3] = period + 5n

* cases 0-3 all in time, 4-7 one side late (a for odd units, b for even), 8-9 undecided
* a unit's state is (unit + case) mod 4: 0 up, 1 dn, 2 mid with a high, 3 mid with b high
* every transient makes a plot of its own, so totals are carried in variables
set errortotal = 0
set connecttotal = 0
let cases = 0
while cases lt 10
  let unit = 1
  while unit le 7
    let state = (unit + cases) % 4
    let ahigh = (state eq 0) or (state eq 2)
    let bhigh = (state eq 0) or (state eq 3)
    let odd = unit % 2
    let alate = (cases ge 4) and (cases le 7) and odd
    let blate = (cases ge 4) and (cases le 7) and (1 - odd)
    let aopen = ((cases eq 8) and odd) or ((cases eq 9) and (1 - odd))
    let bopen = ((cases eq 8) and (1 - odd)) or (cases eq 9)
    let ta = intime + alate*(latetime - intime)
    let tb = intime + blate*(latetime - intime)
    let wa = reset - ta
    let wb = reset - tb
    let qa = supply*ahigh*(1 - aopen)
    let qba = supply*(1 - ahigh)*(1 - aopen)
    let qb = supply*bhigh*(1 - bopen)
    let qbb = supply*(1 - bhigh)*(1 - bopen)
    let a = 7 + unit
    let b = 8 - unit
    set tail = "[pulse]"
    set source = "@vq$&a"
    alter $source$tail = [ 0 $&qa $&ta 0.5n 0.5n $&wa 1 ]
    set source = "@vqb$&a"
    alter $source$tail = [ 0 $&qba $&ta 0.5n 0.5n $&wa 1 ]
    set source = "@vq$&b"
    alter $source$tail = [ 0 $&qb $&tb 0.5n 0.5n $&wb 1 ]
    set source = "@vqb$&b"
    alter $source$tail = [ 0 $&qbb $&tb 0.5n 0.5n $&wb 1 ]
    let unit = unit + 1
  end

  * a 1 ns maximum step, not the print step, cut the ten runs at tt from 126 to 71 s and moved
  * connect_ns from 0.4572 to 0.4578 ns with no select changed
  tran 0.1n $&stop 0 1n

  let errors = $errortotal
  let connect = $connecttotal
  let open = (cases eq 8) or (cases eq 9)
  let unit = 1
  while unit le 7
    let state = (unit + cases) % 4
    let ahigh = (state eq 0) or (state eq 2)
    let bhigh = (state eq 0) or (state eq 3)
    let odd = unit % 2
    let alate = (cases ge 4) and (cases le 7) and odd
    let blate = (cases ge 4) and (cases le 7) and (1 - odd)
    let late = alate or blate
    let a = 7 + unit
    let b = 8 - unit

    * levels at the four checks
    let n = 0
    while n lt 4
      let t = checks[n]
      let inp2 = (n eq 1) or (n eq 2)
      let decided = inp2 and (1 - open) and ((n eq 2) or (1 - late))
      let wantup = decided and (state eq 0)
      let wantdn = decided and (state eq 1)
      let wantmid = decided and (state ge 2)
      meas tran level find v(up$&unit) at=$&t > /dev/null
      let errors = errors + ((level gt half) ne wantup)
      meas tran level find v(upb$&unit) at=$&t > /dev/null
      let errors = errors + ((level lt half) ne wantup)
      meas tran level find v(dn$&unit) at=$&t > /dev/null
      let errors = errors + ((level gt half) ne wantdn)
      meas tran level find v(dnb$&unit) at=$&t > /dev/null
      let errors = errors + ((level lt half) ne wantdn)
      meas tran level find v(mid$&unit) at=$&t > /dev/null
      let errors = errors + ((level gt half) ne wantmid)
      meas tran level find v(midb$&unit) at=$&t > /dev/null
      let errors = errors + ((level lt half) ne wantmid)
      let n = n + 1
    end

    * connection time from the later of p2 and the late decision
    if open eq 0
      set select = "mid$&unit"
      set selectb = "midb$&unit"
      if state eq 0
        set select = "up$&unit"
        set selectb = "upb$&unit"
      end
      if state eq 1
        set select = "dn$&unit"
        set selectb = "dnb$&unit"
      end
      set trigger = "p2"
      if alate
        set trigger = "qb$&a"
        if ahigh
          set trigger = "q$&a"
        end
      end
      if blate
        set trigger = "qb$&b"
        if bhigh
          set trigger = "q$&b"
        end
      end
      meas tran rising trig v($trigger) val=$&half rise=1 targ v($select) val=$&half rise=1 > /dev/null
      meas tran falling trig v($trigger) val=$&half rise=1 targ v($selectb) val=$&half fall=1 > /dev/null
      let connect = max(connect, max(rising, falling))
    end
    let unit = unit + 1
  end
  set errortotal = "$&errors"
  set connecttotal = "$&connect"
  destroy all
  let cases = cases + 1
end

let errors = $errortotal
let connect = 1e9*$connecttotal
echo "errors = $&errors"
echo "connect_ns = $&connect"
.endc
.end
