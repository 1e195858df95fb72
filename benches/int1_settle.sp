first integrator settling, 0.5 V differential output step in one long integration phase, after a chopper flip

vsup vdd 0 {vdd}
vgnd vss 0 0

* references and common mode through 10 ohm
vrp vrpsrc 0 {vrefp}
rrp vrpsrc vrefp 10
vrn vrnsrc 0 {vrefn}
rrn vrnsrc vrefn 10
vcms vcmsrc 0 {vcm}
rcm vcmsrc vcm 10

* bias currents into each block
ib1 vdd ibias1 10u
ib2 vdd ibias2 10u

* bench clock at 1.25 MHz so that phi2 lasts about 400 ns, 1 ns edges through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 399n 800n)
rclk clksrc clk 50
xclock vdd vss clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe clockgen

* reset for the first ten periods, released as clk rises; the summing nodes start at 0 V and
* reach vcmi only after several periods of reset
vrst rstsrc 0 pwl(0 {vdd} 8010n {vdd} 8011n 0)
rrst rstsrc rst 50

* the first integration after reset takes x1 from 0 to +0.5 V (dn high, +1.25 V in), both
* choppers flip in the next phi1 with x1 at that swing, and the measured step takes x1 back
* by 0.5 V (dp high, -1.25 V in)
vdp dpsrc 0 pwl(0 0 8910n 0 8911n {vdd})
rdp dpsrc dp 50
vdn dnsrc 0 pwl(0 {vdd} 8910n {vdd} 8911n 0)
rdn dnsrc dn 50
vchop chopsrc 0 pwl(0 0 8810n 0 8811n {vdd})
rchop chopsrc chop 50

* +-1.25 V differential dc through 100 ohm per side, turned over in the first integration
vinp vinpsrc 0 pwl(0 {vcm + 0.625} 8610n {vcm + 0.625} 8611n {vcm - 0.625})
rinp vinpsrc vinp 100
vinn vinnsrc 0 pwl(0 {vcm - 0.625} 8610n {vcm - 0.625} 8611n {vcm + 0.625})
rinn vinnsrc vinn 100

* bootstrapped input switches on phi1d
xswitchp vdd vss vinp csp phi1d phi1db bootswitch
xswitchn vdd vss vinn csn phi1d phi1db bootswitch

xdut vdd vss csp csn x1p x1n vrefp vrefn vcm ibias1 phi1 phi1d phi2 phi2d dp dn rst chop integrator1

* next stage and the summer's 0.2 pf per side
xload vdd vss x1p x1n x2p x2n vcm ibias2 phi1 phi1d phi2 phi2d rst integrator2
xsump x1p vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsumn x1n vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.control
set num_threads=1
save x1p x1n phi1 phi2d phi2 vdd xdut.sump xdut.sumn xdut.cmc
tran 0.1n 9620n 0 1n
let x1 = v(x1p) - v(x1n)
let vh = 0.5 * v(vdd)[0]

* flip, x1 at the end of the phi1 that flips against its value before
let tswing = -1
let tflip = -1
meas tran tswing when v(phi2)=$&vh fall=1 td=8500n
meas tran tflip when v(phi1)=$&vh fall=1 td=8900n
if tswing > 0 and tflip > tswing
  let tb = tswing - 2n
  let ta = tflip - 1n
  meas tran xswing find x1 at=$&tb
  meas tran xflip find x1 at=$&ta
  let flip_err = 100 * abs(xflip - xswing) / abs(xswing)
  echo "flip_x1_v = $&xswing"
  echo "flip_error_pct = $&flip_err"
end

let tstep = -1
let tend = -1
meas tran tstep when v(phi2d)=$&vh rise=12
meas tran tend when v(phi2)=$&vh fall=1 td=9300n
if tstep > 0 and tend > tstep
  let t85 = tstep + 85n
  let tfin = tend - 2n
  meas tran xbefore find x1 at=$&tstep
  meas tran x85 find x1 at=$&t85
  meas tran xfinal find x1 at=$&tfin
  wrdata int1_settle_x1.txt x1 v(phi2d) v(phi2)
  let step = xfinal - xbefore
  let err = 100 * abs(x85 - xfinal) / abs(step)
  echo "error_pct = $&err"
  echo "step_v = $&step"
  * overshoot past the final value, a check that the drawn amplifier keeps its margin
  let xpeak = -1000
  let xvalley = 1000
  meas tran xpeak max x1 from=$&tstep to=$&tfin
  meas tran xvalley min x1 from=$&tstep to=$&tfin
  if xpeak > -1000 and xvalley < 1000
    let xfar = xpeak
    if step < 0
      let xfar = xvalley
    end
    let over = 100 * max(0, (xfar - xfinal) / step)
    echo "overshoot_pct = $&over"
  end
end
.endc
.end
