.subckt modulator vdd vss vinp vinn vrefp vrefn vcm ibias1 ibias2 clk rst chop dp dn

xclock vdd vss clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe clockgen

* input sampling
xswitchp vdd vss vinp csp phi1d phi1db bootswitch
xswitchn vdd vss vinn csn phi1d phi1db bootswitch

xint1 vdd vss csp csn x1p x1n vrefp vrefn vcm ibias1 phi1 phi1d phi2 phi2d dp dn rstbuf chopbuf integrator1
xint2 vdd vss x1p x1n x2p x2n vcm ibias2 phi1 phi1d phi2 phi2d rstbuf integrator2
xcomp vdd vss vinp vinn x1p x1n x2p x2n vcm phi1d phi2d strobe dp dn comparator

* reset buffer from the decimator pin
xrstinvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xrstinvp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xrstbufn rstbuf rstb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstbufp rstbuf rstb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* chop buffer from the decimator pin
xchopinvn chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xchopinvp chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xchopbufn chopbuf chopb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xchopbufp chopbuf chopb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* wire loads
cwx1p x1p vss 10f
cwx1n x1n vss 10f
cwx2p x2p vss 8f
cwx2n x2n vss 8f
cwcsp csp vss 5f
cwcsn csn vss 5f
cwdp dp vss 5f
cwdn dn vss 5f
cwrst rstbuf vss 10f
cwchop chopbuf vss 5f

.ends modulator
