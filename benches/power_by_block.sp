supply current by block, whole circuit in sigma-delta mode at -0.25 V differential, 32 cycles

* the connections of cells/modulator.spice, with each block's vdd on its own 0 V source from vdd
* so that the source's current is that block's supply current

* supplies, references and bias
vsupply vdd 0 {vdd}
vrefpsrc refp_src 0 {vrefp}
vrefnsrc refn_src 0 {vrefn}
vcmsrc cm_src 0 {vcm}
rrefp refp_src vrefp 10
rrefn refn_src vrefn 10
rcm cm_src vcm 10

* block supplies
vsupclock vdd vdd_clock 0
vsupswitchp vdd vdd_switchp 0
vsupswitchn vdd vdd_switchn 0
vsupint1 vdd vdd_int1 0
vsupint2 vdd vdd_int2 0
vsupcomp vdd vdd_comp 0
vsupreset vdd vdd_reset 0

* each bias current is drawn from its integrator's supply
ibias1 vdd_int1 ibias1 10u
ibias2 vdd_int2 ibias2 10u

* differential input through the source impedance, as in sd_mode
vinpsrc inp_src 0 {vcm - 0.125}
vinnsrc inn_src 0 {vcm + 0.125}
rinp inp_src vinp 100
rinn inn_src vinn 100

* bench clock, first rising edge at 10 ns
vclock clk_src 0 pulse(0 {vdd} 10n 1n 1n 96.65625n 195.3125n)
rclock clk_src clk 50

* modulator
xclock vdd_clock 0 clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe clockgen
xswitchp vdd_switchp 0 vinp csp phi1d phi1db bootswitch
xswitchn vdd_switchn 0 vinn csn phi1d phi1db bootswitch
xint1 vdd_int1 0 csp csn x1p x1n vrefp vrefn vcm ibias1 phi1 phi1d phi2 phi2d dp dn rstbuf chopbuf integrator1
xint2 vdd_int2 0 x1p x1n x2p x2n vcm ibias2 phi1 phi1d phi2 phi2d rstbuf integrator2
xcomp vdd_comp 0 vinp vinn x1p x1n x2p x2n vcm phi1d phi2d strobe dp dn comparator

* reset and chop buffers
xrstinvn rstb rst 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xrstinvp rstb rst vdd_reset vdd_reset sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xrstbufn rstbuf rstb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstbufp rstbuf rstb vdd_reset vdd_reset sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchopinvn chopb chop 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xchopinvp chopb chop vdd_reset vdd_reset sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xchopbufn chopbuf chopb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xchopbufp chopbuf chopb vdd_reset vdd_reset sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* wire loads
cwx1p x1p 0 10f
cwx1n x1n 0 10f
cwx2p x2p 0 8f
cwx2n x2n 0 8f
cwcsp csp 0 5f
cwcsn csn 0 5f
cwdp dp 0 5f
cwdn dn 0 5f
cwrst rstbuf 0 10f
cwchop chopbuf 0 5f

* decimator in sigma-delta mode, chop_en high, conv_len 128, as in benches/whole_circuit.inc
vresetn rst_n 0 pwl(0 0 4n 0 5n {vdd})
vhigh high 0 {vdd}
vlow low 0 0
atobits [clk rst_n low high low low high low low low low low low low dp] [dclk drst_n dmode dchopen dlen9 dlen8 dlen7 dlen6 dlen5 dlen4 dlen3 dlen2 dlen1 dlen0 dv] tobits
.model tobits adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
adecimator [dclk drst_n dmode dchopen dlen9 dlen8 dlen7 dlen6 dlen5 dlen4 dlen3 dlen2 dlen1 dlen0 dv] [q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qvalid qrst qchop] decimator
.model decimator d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/decimator.vvp"]
atopin [qrst qchop] [rst chop] topin
.model topin dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)

.option klu reltol=1e-3

.control
set num_threads=1
save vdd vsupply#branch vsupclock#branch vsupswitchp#branch vsupswitchn#branch vsupint1#branch
save vsupint2#branch vsupcomp#branch vsupreset#branch
* 12 cycles of warm-up, the first integrator's common mode settles within 1.1 us at tt, then 20 cycles
tran 1n 6.3u 0 5n
meas tran vdd_v find v(vdd) at=1n
let from = 10e-9 + 12 * 195.3125e-9
let to = 10e-9 + 32 * 195.3125e-9
let total_a = 1
let clock_a = -1
let switchp_a = -1
let switchn_a = -1
let int1_a = -1
let int2_a = -1
let comp_a = -1
let reset_a = -1
meas tran total_a avg i(vsupply) from=$&from to=$&to
meas tran clock_a avg i(vsupclock) from=$&from to=$&to
meas tran switchp_a avg i(vsupswitchp) from=$&from to=$&to
meas tran switchn_a avg i(vsupswitchn) from=$&from to=$&to
meas tran int1_a avg i(vsupint1) from=$&from to=$&to
meas tran int2_a avg i(vsupint2) from=$&from to=$&to
meas tran comp_a avg i(vsupcomp) from=$&from to=$&to
meas tran reset_a avg i(vsupreset) from=$&from to=$&to
* the supply's current is negative as it delivers power, the 0 V sources' positive into each block
if total_a < 0
  let ua = -1e6 * total_a
  echo "total_ua = $&ua"
  let mw = ua * vdd_v / 1000
  echo "power_mw = $&mw"
end
if clock_a > -1
  let ua = 1e6 * clock_a
  echo "clockgen_ua = $&ua"
end
if switchp_a > -1
  let ua = 1e6 * switchp_a
  echo "bootswitch_p_ua = $&ua"
end
if switchn_a > -1
  let ua = 1e6 * switchn_a
  echo "bootswitch_n_ua = $&ua"
end
if int1_a > -1
  let ua = 1e6 * int1_a
  echo "integrator1_ua = $&ua"
end
if int2_a > -1
  let ua = 1e6 * int2_a
  echo "integrator2_ua = $&ua"
end
if comp_a > -1
  let ua = 1e6 * comp_a
  echo "comparator_ua = $&ua"
end
if reset_a > -1
  let ua = 1e6 * reset_a
  echo "reset_buffer_ua = $&ua"
end
.endc
.end
