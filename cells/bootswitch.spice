.subckt bootswitch vdd vss vin vout phi phib

* boot capacitor, 0.25 pf unit
* capm plate on the boosted top node, metal3 plate on the bottom node
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* sampling switch
* its body follows the bottom node (vin while on, vss while off), so the boosted gate never sees more than vdd
* to any terminal; the device sits in its own p-well over deep n-well
xms vin gate vout bot sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ near 40 ohm, the load leaks about 1 ua at ff and 125 c

* bottom node to vin while on, to vss while off
xmbin vin gate bot bot sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the boot charge
xmb0 bot gb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom-node pull-down gate, high once phi is low and the gate has fallen, so xmbin is off first
* gs copies the gate up to vdd less a threshold
xsg gate vdd gs gs sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ own p-well on gs
xgn1 gx phi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn2 gx gs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, gs threshold near 0.5 v
xgp1 gm phi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp2 gx gs gm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xgn3 gy gx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp3 gy gx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* followers as on the clock phases, gated one stage ahead, so gy and gb leave the rail before the
* edge of their own driver's input couples through its gate-drain capacitance
* gy's follower drains to phi, not vss, so it carries no current while phi is high (a stack to vss
* left a floating node that a phi edge kicked past vdd)
xhy gy gs phi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pmos follower on gy from gs
* phi alone clears gb at turn-on, before the gate rises
xgn4 gb gy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn5 gb phi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp4 gn gy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp5 gb phi gn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhb vdd gx gb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nmos follower on gb from gx

* top node charged to vdd while off
xmt top gate vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ well on the top node

* top node onto the gate while on
xmtg gate ctl top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stays on at turn-off, so gate, top and bot fall as one stack
xmc1 ctl gate bot bot sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds ctl at vin while on
xmc2 ctl phi bot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow, small phi kick on ctl
xmc3 ctl gate top top sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, loses to xmc2

* gate discharge to a local phi, whose high level keeps the drain within vdd of source and body
* lo must hold firm at turn-on, when phib and ctl kick it, and the gate with it, below vss while top sits at vdd,
* and fall slowly at turn-off, so that the gate and the boot stack follow it down
* the pull-down must still beat xmt and xmtg with the gate half way down, or xmc1 keeps ctl at bot and
* the switch sticks half on (seen with a long-channel cascode)
xnlc lo vdd lm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cascode, keeps lo's overshoot off xnlo
xnlo lm phib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ short, small phib kick
xhl vss phi lo vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower from phi, lo leaves vdd before phib kicks it
xplo lo phib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds lo at vdd as the gate rises
xmg gate vdd lo lo sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ own p-well on lo, wide so the gate keeps up with lo
xclp vdd lo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lo reservoir, slows the fall

* charge balance at turn-on
* phi rises as phib falls, so each dummy's overlap cancels the other phase's kick on a node held
* at a rail, which otherwise put that node a few mV past the rail against a device at the other
xdc ctl phib ctl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ overlap only, cancels xmc2's phi kick on ctl
xdl lm phi lm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ phi against the phib kicks on lm, lo and gate
xdb bot phi bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phi against xmb0's gate kick on bot

cwg gate vss 3f $ wire load
cwt top vss 3f $ wire load

* well junctions, estimated until the cell is drawn
* the p-wells on bot, lo and gs are holes in one deep n-well, which connects to vdd
* each hole is its devices' diffusion, 0.7 um a finger plus a 0.6 um tap strip, grown 0.34 um
* (n+ diffusion to n-well); the deep n-well is the three holes 1.5 um apart grown 1.03 um (nwell.6)
* with the 0.4 um n-well ring outside it counted in; the top n-well is its three pmos grown 0.18 um
* the p-well junctions (bot 58 um2, lo 13.6 um2, gs 5.5 um2) are not in yet: the combined library's
* pw2dn has rs of 900e-12 ohm over the area in um2, and its inner node aborts the transient at the
* first turn-on; without rs it runs, but their 34 ff on bot and 11 ff on lo lift ctl to 2.18 v
xjdnw vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=218 perim=60 $ 17.9 x 12.2 um
xjtop vss top sky130_fd_pr__model__parasitic__diode_pd2nw area=17 perim=17 $ 5.1 x 3.3 um, xmt xmtg xmc3; the kit's ps2nw

.ends bootswitch
