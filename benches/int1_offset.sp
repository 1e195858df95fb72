first integrator input-referred offset, zero input, dac driven on alternate cycles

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

* phases at 5.12 MHz with 1 ns edges through 50 ohm, clk rising at 10 ns plus k periods,
* 2 ns gaps and 1.5 ns delayed phases as the clock generator makes them
.param per=195.3125n
vp1 p1src 0 pulse(0 {vdd} 11.5n 1n 1n {per/2 - 3.5n} {per})
rp1 p1src phi1 50
vp1d p1dsrc 0 pulse(0 {vdd} 13n 1n 1n {per/2 - 3.5n} {per})
rp1d p1dsrc phi1d 50
vp2 p2src 0 pulse(0 {vdd} {10n + per/2 + 2.5n} 1n 1n {per/2 - 4.5n} {per})
rp2 p2src phi2 50
vp2d p2dsrc 0 pulse(0 {vdd} {10n + per/2 + 4n} 1n 1n {per/2 - 4.5n} {per})
rp2d p2dsrc phi2d 50

* comparator timing, dp in odd cycles and dn in even ones, high from just after phi1
* falls until phi1 rises, so that Cd1 is driven in every phi2
vdp dpsrc 0 pulse(0 {vdd} {10n + per + per/2 + 2n} 1n 1n {per/2 - 2.5n} {2 * per})
rdp dpsrc dp 50
vdn dnsrc 0 pulse(0 {vdd} {10n + 2 * per + per/2 + 2n} 1n 1n {per/2 - 2.5n} {2 * per})
rdn dnsrc dn 50

* reset for twelve periods, so that the summing nodes reach vcmi before the window opens
vrst rstsrc 0 pwl(0 {vdd} {10n + 12 * per} {vdd} {11n + 12 * per} 0)
rrst rstsrc rst 50

* zero differential input through 100 ohm per side and kit sampling switches
rinp vcm vinp 100
rinn vcm vinn 100
xphi1dbn phi1db phi1d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphi1dbp phi1db phi1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnp vinp phi1d csp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.175 pd=11.16 ps=16.74
xspp vinp phi1db csp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xsnn vinn phi1d csn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.175 pd=11.16 ps=16.74
xspn vinn phi1db csn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

xdut vdd vss csp csn x1p x1n vrefp vrefn vcm ibias phi1 phi1d phi2 phi2d dp dn rst integrator1

* next stage and summer, 0.2 pf each per side
xl1p x1p vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl1n x1n vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl2p x1p vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xl2n x1n vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* KLU ran the extracted cell three times faster, and moved its offset at tt by 1.4 uV
.option klu

.control
set num_threads=1
save x1p x1n
* a 1 ns step gave each of 30 samples at ff_cold within 13 uV of a 0.2 ns step
tran 1n 4030n
let x1 = v(x1p) - v(x1n)
* x1 held at the end of phi1, before the first and after the eighth integration
let ta = 10n + 12.5 * 195.3125n
let tb = 10n + 20.5 * 195.3125n
let xa = -1000
let xb = -1000
meas tran xa find x1 at=$&ta
meas tran xb find x1 at=$&tb
if xa > -1000 and xb > -1000
let offs = 1000 * (xb - xa) / 8 / 0.2
echo "offset_mv = $&offs"
end
.endc
.end
