sigma-delta mode, whole circuit, 392 cycles at -0.25 V differential
.param vin=-0.25 mode=0 chop_en=1
.include $ROOT/cells/modulator.spice
.include $ROOT/benches/whole_circuit.inc

.control
set num_threads=1
save input_ref vdd vsupply#branch
* the third sinc3 word, at cycle 384, is the first whose whole response lies after power-up; in a
* 520-cycle run at tt it read -250.070 mV against -250.018 mV for the fourth
tran 1n 76.6u 0 5n
meas tran input_v find v(input_ref) at=1n
* last 256 cycles
meas tran supply_a avg i(vsupply) from=26.5725u to=76.5725u
meas tran vdd_v find v(vdd) at=1n
let power = -supply_a * vdd_v * 1000
echo "power_mw = $&power"
eprvcd qvalid q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 > decimator.vcd
.endc
.end
