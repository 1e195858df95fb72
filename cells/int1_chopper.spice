.subckt int1_nor2 vdd vss a b out
xmna out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull down
xmnb out b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull down
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull up
xmpb out b mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull up
.ends int1_nor2

* long-channel inverter for the break-before-make delay
.subckt int1_slow vdd vss in out
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 0.3 ns at ff_cold
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.3 ns at ff_cold
.ends int1_slow

* very long channel inverter, two of them hold the flip back in phi1
.subckt int1_wait vdd vss in out
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 11 ns at ff_cold
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 11 ns at ff_cold
.ends int1_wait

* chopper gate driver, strong enough for the output chopper's pmos gates
.subckt int1_drive vdd vss in out
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 0.4 pf of tgate gates
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.4 pf of tgate gates
.ends int1_drive

* dynamic latch, transparent in phi1
* It has no keeper, so at dc the stored node has one solution and no latch can start
* metastable, and an off nmos pulls that node low there: with chop and rst low at power-up,
* the choppers start straight and the reset open. The node holds for a clock period; a
* stopped clock loses the state, which the first phi1 after restart writes again.
.subckt int1_latch vdd vss d phi1 phi1b q
xmtn d phi1 m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, low hold leakage
xmtp d phi1b m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, low hold leakage
xmleak m vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off, long for little leakage
xi1 vdd vss m mb int1_inv
xi2 vdd vss mb q int1_inv
.ends int1_latch

* chop latched late in phi1, reset early in phi1, choppers break before make
* The flip waits some 20 ns (ff_cold) to 55 ns (ss_cold) into phi1, after the loop has settled
* from the charge that the common-mode refresh, the summer and Cs2 take from x1 as phi1 begins.
* Flipped while the amplifier was still moving, the pair's gates carried their unsettled
* charge to the other summing node, and each flip moved x1 by 0.5 % of its value.
* chop high is the crossed state. For the straight state cia closes the input chopper and
* cha with chab the output chopper; cib, chb and chbb do the same for the crossed state.
* A flip opens the input chopper first, then the output chopper, and closes them in the
* other order, so that the pair's gates are parted from the summing nodes while the
* amplifier is still settled and join them again only once its outputs are connected.
.subckt int1_chopgate vdd vss phi1 chop rst cia cha chab cib chb chbb rstl
xiphi1 vdd vss phi1 phi1b int1_inv
xw1 vdd vss phi1 w1 int1_wait
xw2 vdd vss w1 w2 int1_wait
xlate vdd vss phi1 w2 lateb int1_nand2
xilate vdd vss lateb late int1_inv
xlchop vdd vss chop late lateb q int1_latch
xlrst vdd vss rst phi1 phi1b rstl int1_latch
xiq vdd vss q qb int1_inv
xsidea vdd vss q fbbd cia cha chab fbad int1_chopside
xsideb vdd vss qb fbad cib chb chbb fbbd int1_chopside
.ends int1_chopgate

* one side of the chopper gates: enabled once the other side's output chopper has been open
* for three slow stages, input chopper inside the output chopper's window
.subckt int1_chopside vdd vss off other ci co cob done
xnor vdd vss off other en int1_nor2
xb1 vdd vss en enb int1_inv
xb2 vdd vss enb p int1_inv
xd1 vdd vss p pd1 int1_slow
xd2 vdd vss pd1 pd int1_slow
xin vdd vss p pd inb int1_nand2
xini vdd vss inb ci int1_drive
xout vdd vss p pd outb int1_nor2
xo1 vdd vss outb co int1_drive
xo2 vdd vss co cob int1_drive
xf1 vdd vss cob f1 int1_slow
xf2 vdd vss f1 f2 int1_slow
xf3 vdd vss f2 done int1_slow
.ends int1_chopside

* input and output choppers around the first ota
* sump and sumn sit at vcmi (0.24 to 0.63 V), so plain nmos switches suffice. Each one's
* resistance into the pair's 1.1 to 1.24 pF must stay near 265 ohm or less.
* The outputs sit at 0.67 to 1.13 V, where at ss and -40 C the low-vt nmos is off near
* vcm and the pmos carries the tgate.
.subckt int1_chopper vdd vss sump sumn gp gn op on outp outn cia cha chab cib chb chbb
xmiap sump cia gp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45 $ 180 ohm at ss_hot
xmian sumn cia gn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45 $ 180 ohm at ss_hot
xmibp sump cib gn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45 $ 180 ohm at ss_hot
xmibn sumn cib gp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45 $ 180 ohm at ss_hot

xmonap op cha outp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ low end of the swing
xmopap op chab outp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ about 500 ohm at vcm, ss_cold
xmonan on cha outn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ low end of the swing
xmopan on chab outn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ about 500 ohm at vcm, ss_cold
xmonbp op chb outn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ low end of the swing
xmopbp op chbb outn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ about 500 ohm at vcm, ss_cold
xmonbn on chb outp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ low end of the swing
xmopbn on chbb outp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ about 500 ohm at vcm, ss_cold
.ends int1_chopper
