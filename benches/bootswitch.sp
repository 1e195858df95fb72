bootswitch stress and settling, both sides driven by the clock generator

vsup vdd 0 {vdd}
vgnd vss 0 0
vcmsrc vcms 0 {vcm}
rcm vcms vcm 10

* bench clock, 1 ns edges through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 96.65625n 195.3125n)
rclk clksrc clk 50
xclk vdd vss clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe clockgen

* phase loads as in the clock generator bench, 1 pf a phase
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
xl9 strobe vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* inputs per side through 100 ohm
* worst input (1.525 v and 0.275 v) for three cycles, then full scale (1.15 v and 0.65 v)
* the step lies in phi2 of the third cycle
vinps inps 0 pwl(0 1.525 540n 1.525 550n 1.15)
vinns inns 0 pwl(0 0.275 540n 0.275 550n 0.65)
rinp inps inp 100
rinn inns inn 100

xswp vdd vss inp csp phi1d phi1db bootswitch
xswn vdd vss inn csn phi1d phi1db bootswitch

* cs1, four 0.25 pf units a side, bottom plates to vcm
xcsp0 vcm csp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp1 vcm csp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp2 vcm csp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp3 vcm csp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn0 vcm csn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn1 vcm csn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn2 vcm csn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn3 vcm csn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* top plates to vcm in phi2d as in the first integrator, so each sample starts from vcm
xmstnp csp phi2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as in integrator1
xmstpp csp phi2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.7 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmstnn csn phi2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmstpn csn phi2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.7 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* stress edges and microvolt errors need a tighter relative tolerance than the default
.option reltol=1e-6 vntol=1e-8

.control
set num_threads=1
save phi1 phi1d phi1db vdd vss inp inn csp csn
save phi2 phi2d inps inns
save xswp.gate xswp.top xswp.bot xswp.ctl xswp.lo xswp.lm xswp.gs xswp.gx xswp.gy xswp.gm xswp.gn xswp.gb
save xswn.gate xswn.top xswn.bot xswn.ctl xswn.lo xswn.lm xswn.gs xswn.gx xswn.gy xswn.gm xswn.gn xswn.gb
* at reltol 1e-6 a 100 ps step gave the stress within 0.16 mV and the sampled error within 1 nV
* of a 20 ps step
tran 100p 1100n

* a transient that stops early prints no figure
let ran = 0
if time[length(time) - 1] > 1.0999e-6
  let ran = 1
end

* stress, every terminal pair of every mos in the cell, both instances, rail to rail left out
* the well junctions are not in the list, their limit is the junction breakdown, not 1.98 v
set ins = ( xswp xswn )
set vis = ( inp inn )
set vos = ( csp csn )
set pa = ( )
set pb = ( )
let j = 0
foreach i $ins
  let j = j + 1
  set vi = $vis[$&j]
  set vo = $vos[$&j]
  set pa = ( $pa {$i}.gate $vi {$i}.bot {$i}.gate {$i}.bot {$i}.bot {$i}.bot {$i}.bot {$i}.gb {$i}.gate {$i}.gate {$i}.gs )
  set pb = ( $pb $vi $vo $vi $vo {$i}.gate $vo {$i}.gb vss vss vdd {$i}.gs vdd )
  set pa = ( $pa {$i}.gx {$i}.gx phi1d {$i}.gs {$i}.gs {$i}.gm {$i}.gm phi1d {$i}.gm {$i}.gx {$i}.gm {$i}.gx )
  set pb = ( $pb phi1d vss vss {$i}.gx vss phi1d vdd vdd {$i}.gx vdd {$i}.gs {$i}.gy )
  set pa = ( $pa {$i}.gy {$i}.gy {$i}.gb {$i}.gb {$i}.gn {$i}.gn {$i}.gb {$i}.gb {$i}.gn {$i}.gate {$i}.top {$i}.ctl )
  set pb = ( $pb vss vdd {$i}.gy phi1d {$i}.gy vdd {$i}.gn vdd phi1d {$i}.top vdd {$i}.gate )
  set pa = ( $pa {$i}.ctl {$i}.bot {$i}.ctl {$i}.ctl {$i}.bot {$i}.lo {$i}.lm {$i}.lo {$i}.lm {$i}.lm {$i}.lm phi1db )
  set pb = ( $pb {$i}.top {$i}.ctl phi1d vss phi1d vdd {$i}.lo vss vdd vss phi1db vss )
  set pa = ( $pa {$i}.lo phi1db {$i}.gate {$i}.ctl {$i}.lm )
  set pb = ( $pb phi1db vdd {$i}.lo phi1db phi1d )
  set pa = ( $pa {$i}.gx {$i}.gy {$i}.lo {$i}.gy {$i}.gs )
  set pb = ( $pb {$i}.gb {$i}.gs phi1d phi1d phi1d )
end
let k = 0
let stress = 0
let lost = 1 - ran
foreach a $pa
  let k = k + 1
  set b = $pb[$&k]
  let d = abs(v($a) - v($b))
  let s = -1
  meas tran s max d
  if s < 0
    let lost = 1
  end
  if s > stress
    let stress = s
    set worst = "$a $b"
  end
end
if lost = 0
  echo "worst pair $worst"
  echo "stress_v = $&stress"
end

* settling, vout against vin as phi1 falls, where the first integrator's bottom plate opens and
* fixes the sample, a few ns before phi1d falls; at phi1d's own edge phi1db has already begun to
* open the switch and the difference there is that edge's kick, not settling
* every sample but the first after power-up
let vf = 0.5 * v(vdd)[0]
let dp = v(csp) - v(inp)
let dn = v(csn) - v(inn)
let err = 0
let failed = 1 - ran
let n = 1
while n < 6
  let n = n + 1
  let ep = 1
  let en = 1
  meas tran ep find dp when v(phi1)=$&vf fall=$&n
  meas tran en find dn when v(phi1)=$&vf fall=$&n
  if abs(ep) > 0.5 | abs(en) > 0.5
    let failed = 1
  end
  let err = max(err, max(abs(ep), abs(en)))
end
if failed = 0
  let settle_error = 1e3 * err
  echo "settle_error_mv = $&settle_error"
end

* turn-off, every sample but the first, both sides
* turnoff_ns, phi1d falling to phi2 rising at their 50 % points
* gate_off_v, gate less the lower of vin and vout as phi2 begins to rise (10 % of vdd), when the
* first integrator's bottom plate starts to move
* input_dip_mv, largest dip of the input pin below its source from phi1d falling to phi2d rising
let vb = 0.1 * v(vdd)[0]
let lop = 0.5 * (v(inp) + v(csp) - abs(v(inp) - v(csp)))
let lon = 0.5 * (v(inn) + v(csn) - abs(v(inn) - v(csn)))
let gop = v(xswp.gate) - lop
let gon = v(xswn.gate) - lon
let dipp = v(inps) - v(inp)
let dipn = v(inns) - v(inn)
let toff = 1
let goff = -10
let dip = -1
let lost = 1 - ran
let n = 1
while n < 6
  let n = n + 1
  let tf = -1
  meas tran tf when v(phi1d)=$&vf fall=$&n
  if tf < 0
    let lost = 1
    break
  end
  let tr = -1
  let tb = -1
  let td2 = -1
  meas tran tr when v(phi2)=$&vf rise=1 td=$&tf
  meas tran tb when v(phi2)=$&vb rise=1 td=$&tf
  meas tran td2 when v(phi2d)=$&vf rise=1 td=$&tf
  if tr < 0 | tb < 0 | td2 < 0
    let lost = 1
    break
  end
  let gp = -10
  let gn = -10
  let dp = -1
  let dn = -1
  meas tran gp find gop at=$&tb
  meas tran gn find gon at=$&tb
  meas tran dp max dipp from=$&tf to=$&td2
  meas tran dn max dipn from=$&tf to=$&td2
  if gp < -5 | gn < -5 | dp < -0.5 | dn < -0.5
    let lost = 1
    break
  end
  let toff = min(toff, tr - tf)
  let goff = max(goff, max(gp, gn))
  let dip = max(dip, max(dp, dn))
end
if lost = 0
  let turnoff_ns = 1e9 * toff
  let input_dip_mv = 1e3 * dip
  echo "turnoff_ns = $&turnoff_ns"
  echo "gate_off_v = $&goff"
  echo "input_dip_mv = $&input_dip_mv"
end
.endc

.end
