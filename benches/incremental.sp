incremental mode, whole circuit, 128 cycles at +0.4 V differential
.param vin=0.4 mode=1 chop_en=1
.include $ROOT/cells/modulator.spice
.include $ROOT/benches/whole_circuit.inc

* both integrators start charged near their swing, so the reset before the conversion must clear them
.ic v(xmod.x1p)=1.12 v(xmod.x1n)=0.68 v(xmod.x2p)=0.625 v(xmod.x2n)=1.175

.control
set num_threads=1
save vinp vinn rst dp xmod.x1p xmod.x1n xmod.x2p xmod.x2n input_ref
tran 1n 25.45u 0 5n
meas tran input_v find v(input_ref) at=1n
let x1 = v(xmod.x1p) - v(xmod.x1n)
let x2 = v(xmod.x2p) - v(xmod.x2n)
meas tran x1_start_v find x1 at=1n
meas tran x2_start_v find x2 at=1n

eprvcd qvalid qrst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 > decimator.vcd

* states as the comparator sees them, 2 ns before each phi1 of the conversion ends
linearize x1 x2
let x1_peak = 0
let x2_peak = 0
let cycle = 1
while cycle <= 128
  let index = floor((105.65e-9 + cycle * 195.3125e-9) / 1e-9)
  if abs(x1[index]) > x1_peak
    let x1_peak = abs(x1[index])
  end
  if abs(x2[index]) > x2_peak
    let x2_peak = abs(x2[index])
  end
  let cycle = cycle + 1
end
echo "x1_peak_v = $&x1_peak"
echo "x2_peak_v = $&x2_peak"

* what the reset left, as the comparator takes the first bit after rst falls
let first = floor((105.65e-9 + 195.3125e-9) / 1e-9)
let x1_reset = 1000 * x1[first]
let x2_reset = 1000 * x2[first]
echo "x1_reset_mv = $&x1_reset"
echo "x2_reset_mv = $&x2_reset"
.endc
.end
