comparator decision at +-10 uV on the summing nodes, driven by the clock generator

vsup vdd 0 {vdd}
vgnd vss 0 0
vcmsrc vcms 0 {vcm}
rcm vcms vcm 10

* bench clock, 1 ns edges through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 96.65625n 195.3125n)
rclk clksrc clk 50
xclk vdd vss clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe clockgen

.include $ROOT/benches/clock_loads.inc

* inputs, differential around vcm, each side through 100 ohm
* x1 and x2 near their swing in both directions, u sets the ideal summing-node difference
* (2 u + 20 x1 + 25 x2) / 47 to +10 uV and then -10 uV, after a warm-up cycle
vdu du 0 pwl(0 0.000235 155.3125n 0.000235 156.3125n -0.249765 350.6250n -0.249765 351.6250n -0.250235 545.9375n -0.250235 546.9375n 0.250235 741.2500n 0.250235 742.2500n 0.249765)
epu sup vcms du 0 0.5
enu sun vcms du 0 -0.5
rpu sup up 100
rnu sun un 100
vdx1 dx1 0 pwl(0 0 155.3125n 0 156.3125n 0.4 350.6250n 0.4 351.6250n 0.4 545.9375n 0.4 546.9375n -0.4 741.2500n -0.4 742.2500n -0.4)
epx1 sx1p vcms dx1 0 0.5
enx1 sx1n vcms dx1 0 -0.5
rpx1 sx1p x1p 100
rnx1 sx1n x1n 100
vdx2 dx2 0 pwl(0 0 155.3125n 0 156.3125n -0.3 350.6250n -0.3 351.6250n -0.3 545.9375n -0.3 546.9375n 0.3 741.2500n 0.3 742.2500n 0.3)
epx2 sx2p vcms dx2 0 0.5
enx2 sx2n vcms dx2 0 -0.5
rpx2 sx2p x2p 100
rnx2 sx2n x2n 100

xdut vdd vss up un x1p x1n x2p x2n vcm phi1d phi2d strobe dp dn comparator

* dac gating load in the first integrator
xldp dp vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xldn dn vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* 10 uV on nodes near 0.9 V needs a tighter relative tolerance than the default
.option reltol=1e-6 vntol=1e-8

.control
set num_threads=1
* every net of the cell, outputs and inputs included
set nets = ( dl1 dl2 rs mrs rsb mrb i1 i2 i3 ein mein evcm mevc einb evcmb pup p1p p2p pun p1n p2n yp yn ptl pa pb tail da db oa ob mdp mdn )
set pins = ( up un x1p x1n x2p x2n vcm phi1d phi2d strobe dp dn )
save vdd clk
set probes = ( $pins )
foreach n $nets
  set probes = ( $probes xdut.$n )
end
foreach n $probes
  save $n
end
* at reltol 1e-6 a 100 ps step gave the decision times within 0.5 ps and the excursion within
* 20 uV of a 20 ps step
tran 100p 986.562n
let vh = 0.5 * v(vdd)[0]
let errors = 0
let worst = 0
let failed = 0
let lost = 0
let dec1 = -1
let hi1 = -1
let lo1 = -1
meas tran dec1 trig v(strobe) val=$&vh rise=1 td=225.312n targ v(dp) val=$&vh rise=1 td=225.312n
meas tran hi1 find v(dp) at=398.625n
meas tran lo1 find v(dn) at=398.625n
if hi1 < 0 | lo1 < 0
  let lost = 1
end
if hi1 < vh | lo1 > vh
  let errors = errors + 1
end
if dec1 > 0 & dec1 < 97.7e-9
  let worst = max(worst, dec1)
else
  let failed = 1
end
let dec2 = -1
let hi2 = -1
let lo2 = -1
meas tran dec2 trig v(strobe) val=$&vh rise=1 td=420.625n targ v(dn) val=$&vh rise=1 td=420.625n
meas tran hi2 find v(dn) at=593.938n
meas tran lo2 find v(dp) at=593.938n
if hi2 < 0 | lo2 < 0
  let lost = 1
end
if hi2 < vh | lo2 > vh
  let errors = errors + 1
end
if dec2 > 0 & dec2 < 97.7e-9
  let worst = max(worst, dec2)
else
  let failed = 1
end
let dec3 = -1
let hi3 = -1
let lo3 = -1
meas tran dec3 trig v(strobe) val=$&vh rise=1 td=615.938n targ v(dp) val=$&vh rise=1 td=615.938n
meas tran hi3 find v(dp) at=789.250n
meas tran lo3 find v(dn) at=789.250n
if hi3 < 0 | lo3 < 0
  let lost = 1
end
if hi3 < vh | lo3 > vh
  let errors = errors + 1
end
if dec3 > 0 & dec3 < 97.7e-9
  let worst = max(worst, dec3)
else
  let failed = 1
end
let dec4 = -1
let hi4 = -1
let lo4 = -1
meas tran dec4 trig v(strobe) val=$&vh rise=1 td=811.250n targ v(dn) val=$&vh rise=1 td=811.250n
meas tran hi4 find v(dn) at=984.562n
meas tran lo4 find v(dp) at=984.562n
if hi4 < 0 | lo4 < 0
  let lost = 1
end
if hi4 < vh | lo4 > vh
  let errors = errors + 1
end
if dec4 > 0 & dec4 < 97.7e-9
  let worst = max(worst, dec4)
else
  let failed = 1
end
if failed = 0 & lost = 0
  let decision = 1e9 * worst
  echo "decision_ns = $&decision"
end
if lost = 0
  echo "errors = $&errors"
end
* excursion past the rails from the first measured decision on
* a measure that fails keeps its sentinel and voids the figure
let vsup = v(vdd)[0]
let exc = -1
let gone = 0
foreach n $probes
  let hi = -100
  let lo = 100
  meas tran hi max v($n) from=225.312n to=986.562n
  meas tran lo min v($n) from=225.312n to=986.562n
  if hi = -100 | lo = 100
    let gone = 1
  end
  let eh = hi - vsup
  let el = -lo
  let e = max(eh, el)
  echo "net $n past the rails by $&e V, high $&eh low $&el"
  let exc = max(exc, e)
end
if gone = 0
  echo "excursion_v = $&exc"
end
.endc

.end
