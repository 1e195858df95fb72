clockgen non-overlap gap, integration window and strobe delay at 5.12 MHz

vsup vdd 0 {vdd}
vgnd vss 0 0

* bench clock, 1 ns edges through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 96.65625n 195.3125n)
rclk clksrc clk 50

xdut vdd vss clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe clockgen

* phase loads, 1 pf each as four 0.25 pf units
xl1a phi1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl1b phi1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl1c phi1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl1d phi1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl2a phi1b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl2b phi1b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl2c phi1b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl2d phi1b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl3a phi1d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl3b phi1d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl3c phi1d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl3d phi1d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl4a phi1db vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl4b phi1db vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl4c phi1db vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl4d phi1db vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl5a phi2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl5b phi2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl5c phi2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl5d phi2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl6a phi2b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl6b phi2b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl6c phi2b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl6d phi2b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl7a phi2d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl7b phi2d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl7c phi2d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl7d phi2d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl8a phi2db vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl8b phi2db vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl8c phi2db vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl8d phi2db vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* strobe load, the comparator latch clock and its local gates
xl9 strobe vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.control
set num_threads=1
* every net of the cell, outputs included
set nets = ( ckb ckt ckb2 a1 m1 s11 s12 s13 q1 d11 d12 d13 r1 f11 fb1 a2 m2 s21 s22 s23 q2 d21 d22 d23 r2 f21 fb2 t1 t2 )
set pins = ( clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe )
save vdd
set probes = ( $pins )
foreach n $nets
  set probes = ( $probes xdut.$n )
end
foreach n $probes
  save $n
end
* a 50 or 100 ps step misses the excursion peaks, 0.067 V against 0.073 V at tt, -40 C, 1.62 V
tran 20p 620n
let vh = 0.5 * v(vdd)[0]
let gap12 = -1
let gap21 = -1
let win = -1
let stb = -1
let off1 = -1
meas tran gap12 trig v(phi1) val=$&vh fall=1 td=300n targ v(phi2) val=$&vh rise=1 td=300n
meas tran gap21 trig v(phi2) val=$&vh fall=1 td=300n targ v(phi1) val=$&vh rise=1 td=300n
meas tran win trig v(phi2d) val=$&vh rise=1 td=450n targ v(phi2) val=$&vh fall=1 td=450n
meas tran stb trig v(phi1) val=$&vh fall=1 td=300n targ v(strobe) val=$&vh rise=1 td=300n
meas tran off1 trig v(phi1d) val=$&vh fall=1 td=300n targ v(phi2) val=$&vh rise=1 td=300n
if gap12 > 0 & gap21 > 0
  let gap = 1e9 * min(gap12, gap21)
  echo "gap_ns = $&gap"
end
if win > 0
  let window = 1e9 * win
  echo "window_ns = $&window"
end
if stb > 0
  let strobe_delay = 1e9 * stb
  echo "strobe_ns = $&strobe_delay"
end
if off1 > 0
  let turnoff = 1e9 * off1
  echo "turnoff_ns = $&turnoff"
end
* excursion past the rails over the last two clock periods, after start-up
* a measure that fails keeps its sentinel and voids the figure
let vsup = v(vdd)[0]
let exc = -1
let lost = 0
foreach n $probes
  let hi = -100
  let lo = 100
  meas tran hi max v($n) from=225n to=620n
  meas tran lo min v($n) from=225n to=620n
  if hi = -100 | lo = 100
    let lost = 1
  end
  let eh = hi - vsup
  let el = -lo
  let e = max(eh, el)
  echo "net $n past the rails by $&e V, high $&eh low $&el"
  let exc = max(exc, e)
end
if lost = 0
  echo "excursion_v = $&exc"
end
.endc

.end
