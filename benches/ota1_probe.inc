* Tian probes on the amplifier inputs, ahead of the input chopper, and on the common-mode control gate.
* The switched-capacitor network sets no dc level with its switches held, so 1e12 H
* inductors from a servo hold the operating point of the clocked circuit (summing
* nodes at the input common mode, and the common-mode control at vbcm plus the
* output common-mode error) and open at every frequency of interest. The control servo
* stops at the rails, because a control above vdd opens the reset switch onto vbcm and
* the operating point can then latch with both outputs high.
.subckt ota1_probe vdd vss p1 p2 r next summer params: vd=0 id=0 vc=0 ic=0 xd=0

* own references, so that no probe reaches another copy through them
vrp vrpsrc 0 {vrefp}
rrp vrpsrc vrefp 10
vrn vrnsrc 0 {vrefn}
rrn vrnsrc vrefn 10
vcms vcmsrc 0 {vcm}
rcm vcmsrc vcm 10
ib vdd ibias 10u
xota vdd vss ogp ogn op on cmcg vbcm vcmi ibias ota1
* both choppers held straight, the state of sigma-delta mode and of + in incremental mode
xchop vdd vss gp gn ogp ogn op on outp outn vdd vdd vss vss vss vdd int1_chopper
xnet vdd vss csp csn outp outn vrefp vrefn vcm p1 p1 p2 p2 vdd vss r sump sumn cmcn vbcm vcmi int1_network
vzp sump gp dc 0 ac {vd/2}
vzn sumn gn dc 0 ac {-vd/2}
izp 0 gp dc 0 ac {id/2}
izn 0 gn dc 0 ac {-id/2}
vzc cmcn cmcg dc 0 ac {vc}
izc 0 cmcg dc 0 ac {ic}
lsp sump svp 1e12
bsp svp 0 v = v(vcmi) - (v(outp) - v(outn) - xd) / 2
lsn sumn svn 1e12
bsn svn 0 v = v(vcmi) + (v(outp) - v(outn) - xd) / 2
lcm cmcn svc 1e12
bcm svc 0 v = min(v(vdd), max(0, v(vbcm) + (v(outp) + v(outn)) / 2 - v(vcm)))

* input top plates, held by the sampling switch in phi1 and by the cell in phi2
rtp csp vcm 1g
rtn csn vcm 1g

* summer 0.2 pf per side while the comparator's plates follow x1, and the next stage's 0.2 pf
* while it samples
xs1p outp summer c1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1n outn summer c1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1p c1p vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1n c1n vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsnp outp next c2p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnn outn next c2n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2p c2p vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc2n c2n vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends ota1_probe
