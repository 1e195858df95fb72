first integrator input-referred offset, unchopped and chopped, zero input, dac driven on alternate cycles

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

* reset for four periods, released as clk rises like the decimator's rst, so that the cell's
* latch opens it inside phi1
.param release={10n + 4 * per}
vrst rstsrc 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
rrst rstsrc rst 50

* nine unchopped cycles, then + - - + + - - + from the decimator's clock edge; x1 is near zero
* in every phi1 that flips the choppers, so that the chopped drift is the offset's residual and
* the flip's own error, which grows with x1, is left to int1_settle
vchop chopsrc 0 pwl(0 0 {release + 10 * per} 0 {release + 10 * per + 1n} {vdd} {release + 12 * per} {vdd}
+ {release + 12 * per + 1n} 0 {release + 14 * per} 0 {release + 14 * per + 1n} {vdd}
+ {release + 16 * per} {vdd} {release + 16 * per + 1n} 0)
rchop chopsrc chop 50

* zero differential input through 100 ohm per side and kit sampling switches
rinp vcm vinp 100
rinn vcm vinn 100
xphi1dbn phi1db phi1d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphi1dbp phi1db phi1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* KLU ran the extracted cell three times faster, and moved its offset at tt by 1.4 uV
.option klu

.control
set num_threads=1
save x1p x1n
* a 2 ns step moved each of 30 samples at tt, ss_cold and ff_cold by at most 4 uV against a 1 ns
* step, which was within 13 uV of a 0.2 ns step at ff_cold
tran 2n 4230n
let x1 = v(x1p) - v(x1n)
* x1 at the end of phi1: the first phi1 of the conversion, after the eight unchopped cycles, and
* as the chopped sequences begin and end
let t0 = 10n + 4.5 * 195.3125n
let t8 = 10n + 12.5 * 195.3125n
let t9 = 10n + 13.5 * 195.3125n
let t17 = 10n + 21.5 * 195.3125n
let tb = 10n + 14 * 195.3125n - 3n
let ta = 10n + 14.5 * 195.3125n
let x0 = -1000
let x8 = -1000
let x9 = -1000
let x17 = -1000
let xb = -1000
let xa = -1000
meas tran x0 find x1 at=$&t0
meas tran x8 find x1 at=$&t8
meas tran x9 find x1 at=$&t9
meas tran x17 find x1 at=$&t17
meas tran xb find x1 at=$&tb
meas tran xa find x1 at=$&ta
if x0 > -1000 and x8 > -1000 and x9 > -1000 and x17 > -1000 and xb > -1000 and xa > -1000
* input-referred through Cs1/Ci1 = 0.2
let offs = 1000 * (x8 - x0) / 8 / 0.2
* x1 reads the amplifier's offset at its outputs, with the chopper's sign. The first flip, straight
* to crossed with x1 near zero, moves x1 by twice that reading, so the reset release's own charge
* step is x0 less the straight reading. A 128-cycle conversion weighs that step by 2 / (0.2 (128 - 1))
* and the drift over whole sequences fully.
let shift = -(xa - xb) / 2
let release = x0 - shift
let chopped = 1000 * ((x17 - x9) / 8 / 0.2 + 2 * release / (0.2 * 127))
let release_mv = 1000 * release
let shift_mv = 1000 * shift
echo "offset_mv = $&offs"
echo "chopped_mv = $&chopped"
echo "release_x1_mv = $&release_mv"
echo "output_offset_mv = $&shift_mv"
end
.endc
.end
