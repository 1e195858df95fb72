* whole circuit with the decimator in d_cosim; the deck sets vin (differential, V), mode (1 incremental)
* and chop_en (1 chops the first integrator in incremental mode)

* KLU runs the whole circuit about 1.5 times faster than the default solver and reltol 1e-3 another
* 2.5 times; the incremental word at tt was 2600 at reltol 1e-3 and at 1e-4 alike. Absolute
* tolerances ten to a hundred times ngspice's defaults halve the time again: the word at tt stayed
* 2602, at ss_cold it went from 2598 to 2600, and the third sinc3 word at tt moved by 0.036 mV.
.option klu reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13

* supplies, references and bias
vsupply vdd 0 {vdd}
vrefpsrc refp_src 0 {vrefp}
vrefnsrc refn_src 0 {vrefn}
vcmsrc cm_src 0 {vcm}
rrefp refp_src vrefp 10
rrefn refn_src vrefn 10
rcm cm_src vcm 10
ibias1 vdd ibias1 10u
ibias2 vdd ibias2 10u

* differential input through the source impedance
vinpsrc inp_src 0 {vcm + vin/2}
vinnsrc inn_src 0 {vcm - vin/2}
rinp inp_src vinp 100
rinn inn_src vinn 100
vinput input_ref 0 {vin}

* bench clock, first rising edge at 10 ns
vclock clk_src 0 pulse(0 {vdd} 10n 1n 1n 96.65625n 195.3125n)
rclock clk_src clk 50

xmod vdd 0 vinp vinn vrefp vrefn vcm ibias1 ibias2 clk rst chop dp dn modulator

* decimator pins: rst_n released before the first clock edge, conv_len 128
vresetn rst_n 0 pwl(0 0 4n 0 5n {vdd})
vhigh high 0 {vdd}
vlow low 0 0
vmode mode 0 {mode * vdd}
vchopen chop_en 0 {chop_en * vdd}
atobits [clk rst_n mode chop_en low low high low low low low low low low dp] [dclk drst_n dmode dchopen dlen9 dlen8 dlen7 dlen6 dlen5 dlen4 dlen3 dlen2 dlen1 dlen0 dv] tobits
.model tobits adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
adecimator [dclk drst_n dmode dchopen dlen9 dlen8 dlen7 dlen6 dlen5 dlen4 dlen3 dlen2 dlen1 dlen0 dv] [q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qvalid qrst qchop] decimator
.model decimator d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/decimator.vvp"]
atopin [qrst qchop] [rst chop] topin
.model topin dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
