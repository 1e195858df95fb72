comparator threshold and integration window for the model, driven by the clock generator

vsup vdd 0 {vdd}
vgnd vss 0 0
vcmsrc vcms 0 {vcm}
rcm vcms vcm 10

* bench clock, 1 ns edges through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 96.65625n 195.3125n)
rclk clksrc clk 50
xclk vdd vss clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe clockgen
.include $ROOT/benches/clock_loads.inc

* x1 and x2 at zero, u a staircase of 8 levels that puts -17.5 to +17.5 uV in 5 uV steps on the
* summing nodes, Cu / (Cu + C1 + C2) = 2/47 of u, one level a cycle after a warm-up cycle
vdu du 0 pwl(0 -0.00041125 350.6250n -0.00041125 351.6250n -0.00029375 545.9375n -0.00029375 546.9375n -0.00017625
+ 741.2500n -0.00017625 742.2500n -5.875e-05 936.5625n -5.875e-05 937.5625n 5.875e-05
+ 1131.8750n 5.875e-05 1132.8750n 0.00017625 1327.1875n 0.00017625 1328.1875n 0.00029375
+ 1522.5000n 0.00029375 1523.5000n 0.00041125)
epu sup vcms du 0 0.5
enu sun vcms du 0 -0.5
rpu sup up 100
rnu sun un 100
rpx1 vcm x1p 100
rnx1 vcm x1n 100
rpx2 vcm x2p 100
rnx2 vcm x2n 100

xdut vdd vss up un x1p x1n x2p x2n vcm phi1d phi2d strobe dp dn comparator

* dac gating load in the first integrator
xldp dp vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xldn dn vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* microvolts on nodes near 0.9 V need a tight relative tolerance
.option reltol=1e-6 vntol=1e-8

.control
set num_threads=1
save vdd dp phi2 phi2d
tran 0.2n 1767.812n 0 0.2n
let vh = 0.5 * v(vdd)[0]
meas tran window trig v(phi2d) val=$&vh rise=1 td=450n targ v(phi2) val=$&vh fall=1 td=450n
let window_ns = window * 1e9
echo "window_ns = $&window_ns"
* dp on level k at the end of its phi2, against half the supply
let k = 0
while k < 8
  let tread = 398.625n + k * 195.3125n
  meas tran dpk find v(dp) at=$&tread
  let level = -17.5 + 5 * k
  echo "decision = $&level $&dpk $&vh"
  let k = k + 1
end
.endc
.end
