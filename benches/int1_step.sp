first integrator alone, 0.5 V differential output step in one long integration phase

vsup vdd 0 {vdd}
vgnd vss 0 0

* references and common mode through 10 ohm
vrp vrpsrc 0 {vrefp}
rrp vrpsrc vrefp 10
vrn vrnsrc 0 {vrefn}
rrn vrnsrc vrefn 10
vcms vcmsrc 0 {vcm}
rcm vcmsrc vcm 10
ib1 vdd ibias 10u

* phases at 1.25 MHz so that phi2 lasts about 400 ns, 1 ns edges through 50 ohm,
* clk rising at 10 ns plus k periods, 2 ns gaps and 1.5 ns delayed phases
.param per=800n
vp1 p1src 0 pulse(0 {vdd} 11.5n 1n 1n {per/2 - 3.5n} {per})
rp1 p1src phi1 50
vp1d p1dsrc 0 pulse(0 {vdd} 13n 1n 1n {per/2 - 3.5n} {per})
rp1d p1dsrc phi1d 50
vp1db p1dbsrc 0 pulse({vdd} 0 13n 1n 1n {per/2 - 3.5n} {per})
rp1db p1dbsrc phi1db 50
vp2 p2src 0 pulse(0 {vdd} {10n + per/2 + 2.5n} 1n 1n {per/2 - 4.5n} {per})
rp2 p2src phi2 50
vp2d p2dsrc 0 pulse(0 {vdd} {10n + per/2 + 4n} 1n 1n {per/2 - 4.5n} {per})
rp2d p2dsrc phi2d 50

* reset for four periods, released as clk rises
vrst rstsrc 0 pwl(0 {vdd} {10n + 4 * per} {vdd} {11n + 4 * per} 0)
rrst rstsrc rst 50

* chop held low, the straight state
vchop chopsrc 0 0
rchop chopsrc chop 50

* dn high, so the dac adds 0.25 V to the 0.25 V from the input
vdp dpsrc 0 0
rdp dpsrc dp 50
vdn dnsrc 0 {vdd}
rdn dnsrc dn 50

* +1.25 V differential dc through 100 ohm per side and kit sampling switches on phi1d
vinp vinpsrc 0 {vcm + 0.625}
rinp vinpsrc vinp 100
vinn vinnsrc 0 {vcm - 0.625}
rinn vinnsrc vinn 100
xsnp vinp phi1d csp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.175 pd=11.16 ps=16.74
xspp vinp phi1db csp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xsnn vinn phi1d csn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.175 pd=11.16 ps=16.74
xspn vinn phi1db csn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

xdut vdd vss csp csn x1p x1n vrefp vrefn vcm ibias phi1 phi1d phi2 phi2d dp dn rst chop integrator1

* next stage and summer, 0.2 pf each per side
xl1p x1p vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl1n x1n vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl2p x1p vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl2n x1n vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.control
set num_threads=1
save x1p x1n phi2d phi2 vdd
tran 0.1n 4050n 0 1n
let x1 = v(x1p) - v(x1n)
let vh = 0.5 * v(vdd)[0]
let tstep = -1
let tend = -1
meas tran tstep when v(phi2d)=$&vh rise=5
meas tran tend when v(phi2)=$&vh fall=5
if tstep > 0 and tend > tstep
  let t85 = tstep + 85n
  let tfin = tend - 2n
  meas tran xbefore find x1 at=$&tstep
  meas tran x85 find x1 at=$&t85
  meas tran xfinal find x1 at=$&tfin
  let step = xfinal - xbefore
  let err = 100 * abs(x85 - xfinal) / abs(step)
  echo "error_pct = $&err"
  echo "step_v = $&step"
end
.endc
.end
