.subckt comparator vdd vss up un x1p x1n x2p x2n vcm phi1d phi2d strobe dp dn

* reset phase rs, set by phi2d and cleared by phi1d
* it outlasts the strobe falling edge, so the summing nodes are released only after the latch has
* precharged and the last decision leaves no charge on them
* short inverters into gate loads, since a long-channel stage kicked its own output past the rails
xndl1 dl1 phi1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release delay after precharge
xpdl1 dl1 phi1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcdl1n vss dl1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load sets the delay
xcdl1p vdd dl1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndl2 dl2 dl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdl2 dl2 dl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcdl2n vss dl2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load sets the delay
xcdl2p vdd dl2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrs1 rs dl2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ rs = nor(delayed phi1d, rsb)
xnrs2 rs rsb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprs1 mrs dl2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprs2 rs rsb mrs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrb1 rsb phi2d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ rsb = nor(phi2d, rs)
xnrb2 rsb rs vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprb1 mrb phi2d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb2 rsb rs mrb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrsn vss rs vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate loads, each latch node kicked the other past the rails
xcrsp vdd rs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrbn vss rsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrbp vdd rsb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* plate phases from rs, break before make
xni1 i1 rs vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi1 i1 rs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 i2 i1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ non-overlap delay
xpi2 i2 i1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xci2n vss i2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate load sets the delay, holds i2 against the ein edge
xci2p vdd i2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xni3 i3 i2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi3 i3 i2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xci3n vss i3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate load, the evcm edge kicked i3 below vss
xci3p vdd i3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnein1 ein rs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ein = nor(rs, i2)
xnein2 ein i2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpein1 mein rs vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpein2 ein i2 mein vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnevc1 evcm i1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evcm = nor(i1, i3)
xnevc2 evcm i3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpevc1 mevc i1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpevc2 evcm i3 mevc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xneinb einb ein vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives six pmos gates
xpeinb einb ein vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnevcmb evcmb evcm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight pmos gates
xpevcmb evcmb evcm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* plate switches, positive side
xninpup up ein pup vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 ff plate
xpinpup up einb pup vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncmpup pup evcm vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcmpup pup evcmb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xninp1p x1p ein p1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, 0.2 pf plate settles in ns
xpinp1p x1p einb p1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncmp1p p1p evcm vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcmp1p p1p evcmb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xninp2p x2p ein p2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, 0.25 pf plate
xpinp2p x2p einb p2p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncmp2p p2p evcm vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcmp2p p2p evcmb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* plate switches, negative side
xninpun un ein pun vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 ff plate
xpinpun un einb pun vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncmpun pun evcm vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcmpun pun evcmb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xninp1n x1n ein p1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, 0.2 pf plate settles in ns
xpinp1n x1n einb p1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncmp1n p1n evcm vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcmp1n p1n evcmb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xninp2n x2n ein p2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, 0.25 pf plate
xpinp2n x2n einb p2n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncmp2n p2n evcm vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcmp2n p2n evcmb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* summing node reset to vcm, lvt for headroom at 1.62 v
xnrsp yp evcm vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ node at vcm, both devices weak in ss
xprsp yp evcmb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnrsn yn evcm vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ node at vcm, both devices weak in ss
xprsn yn evcmb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* summer, positive side, unit 10 fF, cu : c1 : c2 = 2 : 20 : 25 units
* capm plate on the summing node, metal3 plate on the driven input
xcpup_1 yp pup sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcpup_2 yp pup sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_1 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_2 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_3 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_4 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_5 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_6 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_7 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_8 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_9 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_10 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_11 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_12 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_13 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_14 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_15 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_16 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_17 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_18 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_19 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1p_20 yp p1p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_1 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_2 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_3 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_4 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_5 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_6 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_7 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_8 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_9 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_10 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_11 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_12 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_13 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_14 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_15 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_16 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_17 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_18 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_19 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_20 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_21 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_22 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_23 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_24 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2p_25 yp p2p sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
cwp yp vss 2f $ wire load

* summer, negative side, unit 10 fF, cu : c1 : c2 = 2 : 20 : 25 units
* capm plate on the summing node, metal3 plate on the driven input
xcpun_1 yn pun sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcpun_2 yn pun sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_1 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_2 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_3 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_4 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_5 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_6 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_7 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_8 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_9 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_10 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_11 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_12 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_13 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_14 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_15 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_16 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_17 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_18 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_19 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp1n_20 yn p1n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_1 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_2 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_3 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_4 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_5 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_6 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_7 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_8 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_9 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_10 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_11 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_12 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_13 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_14 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_15 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_16 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_17 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_18 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_19 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_20 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_21 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_22 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_23 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_24 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcp2n_25 yn p2n sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
cwn yn vss 2f $ wire load

* preamplifier, always on, keeps the latch kickback off the summing nodes
* the kick is common mode, but the plate switches differ by side with the signal and turn it differential
xptail ptl vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 10 uA at tt from vcm
xpina pa yp ptl vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair, offset near 3 mv sigma
xpinb pb yn ptl vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplda pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt diode load keeps the latch inputs high
xpldb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwpa pa vss 2f $ wire load
cwpb pb vss 2f $ wire load
* gate loads, the latch kicked pa and pb past vdd, and the kick reached the summing nodes through the pair
xcpa vss pa vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos, inverted at the load's level
xcpb vss pb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* strongarm latch, evaluates while strobe is high
* gate load on the strobe, a fast strobe edge kicked the precharged nodes and the strobe past the rails
xcstn vss strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slows the edge, both types for either level
xcstp vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch
xinp da pb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ crossed, the preamp inverts
xinn db pa tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xxna oa ob da vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xxnb ob oa db vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxpa oa ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxpb ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpca oa strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xpcb ob strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcda da strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcdb db strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate loads, the strobe edge kicked the precharged nodes past vdd through the precharge devices
xcda vss da vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nmos, inverted while precharged
xcdb vss db vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoa vss oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ also against the other side rising at precharge
xcob vss ob vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output gating, dp = nor(oa, dn), dn = nor(ob, dp)
* both low while oa and ob are precharged high, and never both high
xndp1 dp oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives dac gating
xndp2 dp dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp1 mdp oa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpdp2 dp dn mdp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xndn1 dn ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives dac gating
xndn2 dn dp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn1 mdn ob vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpdn2 dn dp mdn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends comparator
