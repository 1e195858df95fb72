.subckt int1_inv vdd vss in out
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull down
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull up
.ends int1_inv

.subckt int1_nand2 vdd vss a b out
xmna out a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull down
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull down
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull up
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull up
.ends int1_nand2

.subckt int1_network vdd vss csp csn outp outn vrefp vrefn vcm phi1 phi1d phi2 phi2d dp dn rst sump sumn cmc vbcm vcmi

* complementary phases
xiphi1 vdd vss phi1 phi1b int1_inv
xiphi1d vdd vss phi1d phi1db int1_inv
xiphi2 vdd vss phi2 phi2b int1_inv
xiphi2d vdd vss phi2d phi2db int1_inv
xirst vdd vss rst rstb int1_inv

* dac gating, a switch closes only with phi2d and a decision
xgdp vdd vss phi2d dp dpb_g int1_nand2
xgdn vdd vss phi2d dn dnb_g int1_nand2
xidp vdd vss dpb_g dp_g int1_inv
xidn vdd vss dnb_g dn_g int1_inv

* input capacitors Cs1, 4 units a side
xcsp0 botp csp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pf unit, c0 toward the amplifier
xcsp1 botp csp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp2 botp csp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp3 botp csp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn0 botn csn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 
xcsn1 botn csn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn2 botn csn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn3 botn csn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* dac capacitors Cd1, 5 units a side
xcdp0 botp dacp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 
xcdp1 botp dacp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdp2 botp dacp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdp3 botp dacp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdp4 botp dacp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdn0 botn dacn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 
xcdn1 botn dacn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdn2 botn dacn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdn3 botn dacn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdn4 botn dacn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* integrating capacitors Ci1, 20 units a side
xcip0 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 
xcip1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip4 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip5 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip6 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip7 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip8 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip9 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip10 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip11 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip12 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip13 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip14 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip15 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip16 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip17 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip18 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip19 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin0 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 
xcin1 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin2 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin3 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin4 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin5 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin6 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin7 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin8 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin9 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin10 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin11 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin12 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin13 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin14 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin15 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin16 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin17 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin18 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin19 sump outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* bottom plates, input common mode in phi1 and summing node in phi2
xmsbp1 botp phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low node, nmos alone
xmsbn1 botn phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low node, nmos alone
xmsbp2 botp phi2 sumn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ron well under 1/gm
xmsbn2 botn phi2 sump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ron well under 1/gm

* input top plates to vcm in phi2d
* At ss and -40 C every low-vt nmos half at vcm is off and its gate is the pmos alone, whose
* charge is then not cancelled; the two sides stay alike, so it is common mode.
xmstnp csp phi2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ low vt, off at ss and -40 c
xmstpp csp phi2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.7 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ long for 1 na at full scale, ff, 125 c
xmstnn csn phi2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ low vt, off at ss and -40 c
xmstpn csn phi2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.7 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ long for 1 na at full scale, ff, 125 c

* dac top plates, vcm in phi1d, a reference in phi2d
xmdcnp dacp phi1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low vt, off at ss and -40 c
xmdcpp dacp phi1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ low vt, alone at ss and -40 c
xmdcnn dacn phi1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low vt, off at ss and -40 c
xmdcpn dacn phi1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ low vt, alone at ss and -40 c
xmdrpp dacp dpb_g vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ lvt at 1.4 v, v = +1 takes x1 down
xmdrnp dacp dn_g vrefn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ reference switch, 1.25 pf in ns
xmdrpn dacn dnb_g vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ reference switch, 1.25 pf in ns
xmdrnn dacn dp_g vrefn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ reference switch, 1.25 pf in ns

* reset, summing nodes together and at vcmi, outputs to vcm and the control to vbcm
* Without the two small switches to vcmi the summing nodes start at dc near 0 V and reach
* vcmi only by charge sharing with Cs1 and Cd1, over some 30 periods.
* Ci1 is not shorted across itself because its summing side sits at the input common
* mode (0.24 to 0.63 V) and its output side at vcm. Reset also charges the sensing caps
* to their final value, so the common-mode loop starts settled.
xmrs sumn rst sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low node, nmos alone
xmrvp sump rst vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, common mode only
xmrvn sumn rst vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, common mode only
xmronp outp rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low vt, off at ss and -40 c
xmropp outp rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ low vt, holds the outputs alone at ss_cold
xmronn outn rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low vt, off at ss and -40 c
xmropn outn rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ low vt, holds the outputs alone at ss_cold
xmrcn cmc rst vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, alone, vbcm is 0.4 to 0.8 v

* switched-capacitor common-mode loop
* Regular-vt refresh gates at vcm barely conduct at ss_cold, and the part-charged refresh
* caps then left the output common mode 5 mV low. A full unit refresh cap speeds the
* loop and scales switch charge down.
xccmp0 cmc outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ sensing cap, one unit
xccmn0 cmc outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 
xcrp rcp rop sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ refresh cap, one unit
xcrn rcn ron sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xmr1npo rop phi1 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, off near vcm at ss and -40 c
xmr1ppo rop phi1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1npc rcp phi1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1ppc rcp phi1b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2npo rop phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, off near vcm at ss and -40 c
xmr2ppo rop phi2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2npc rcp phi2 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2ppc rcp phi2b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1nno ron phi1 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1pno ron phi1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1nnc rcn phi1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1pnc rcn phi1b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2nno ron phi2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2pno ron phi2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2nnc rcn phi2 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2pnc rcn phi2b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input common mode decoupling
xcvi0 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 
xcvi1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.ends int1_network
