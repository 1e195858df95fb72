first amplifier loop gain in the phi1, early phi1, phi2 and reset networks, differential and common mode

vsup vdd 0 {vdd}
vgnd vss 0 0

.include $ROOT/benches/ota1_probe.inc

* the amplifier, its choppers held straight and its network from the schematic, since the probes
* sit inside the cell; the drawn integrator1 is judged in signoff/integrator1.toml
.include $ROOT/cells/ota1.spice
.include $ROOT/cells/int1_chopper.spice
.include $ROOT/cells/int1_network.spice

* x1 held by the servos, 0 in CI; the swing run outside CI sets it to +-0.46 V
.param xdiff=0

* phases held per state (dp high in phi2): phi1 with the summer and Cs2 on, phi1 before either
* connects, phi2 with neither (the comparator parks its plates from phi2d), and reset
xphi1_dv vdd vss vdd vss vss vdd vdd ota1_probe vd=1 xd={xdiff}
xphi1_di vdd vss vdd vss vss vdd vdd ota1_probe id=1 xd={xdiff}
xphi1_cv vdd vss vdd vss vss vdd vdd ota1_probe vc=1 xd={xdiff}
xphi1_ci vdd vss vdd vss vss vdd vdd ota1_probe ic=1 xd={xdiff}
xphl1_dv vdd vss vdd vss vss vss vss ota1_probe vd=1 xd={xdiff}
xphl1_di vdd vss vdd vss vss vss vss ota1_probe id=1 xd={xdiff}
xphl1_cv vdd vss vdd vss vss vss vss ota1_probe vc=1 xd={xdiff}
xphl1_ci vdd vss vdd vss vss vss vss ota1_probe ic=1 xd={xdiff}
xphi2_dv vdd vss vss vdd vss vss vss ota1_probe vd=1 xd={xdiff}
xphi2_di vdd vss vss vdd vss vss vss ota1_probe id=1 xd={xdiff}
xphi2_cv vdd vss vss vdd vss vss vss ota1_probe vc=1 xd={xdiff}
xphi2_ci vdd vss vss vdd vss vss vss ota1_probe ic=1 xd={xdiff}
xrst_dv vdd vss vdd vss vdd vdd vdd ota1_probe vd=1 xd={xdiff}
xrst_di vdd vss vdd vss vdd vdd vdd ota1_probe id=1 xd={xdiff}
xrst_cv vdd vss vdd vss vdd vdd vdd ota1_probe vc=1 xd={xdiff}
xrst_ci vdd vss vdd vss vdd vdd vdd ota1_probe ic=1 xd={xdiff}

* At ss the operating point of the reset state converges only with ten times the default gmin,
* which moves no margin by more than 0.02 deg
.option gmin=1e-11

.control
set num_threads=1
op
let held = v(xphi2_dv.outp) - v(xphi2_dv.outn)
echo "x1_held_v = $&held"
ac dec 40 10 3g
let ok = 1
let pmmin = 1000
let cmmin = 1000

* differential loop, phi1
let tv = -(v(xphi1_dv.sump) - v(xphi1_dv.sumn)) / (v(xphi1_dv.gp) - v(xphi1_dv.gn))
let ti = -(i(v.xphi1_di.vzp) - i(v.xphi1_di.vzn)) / (i(v.xphi1_di.vzp) - i(v.xphi1_di.vzn) + 1)
let tl = (tv * ti - 1) / (tv + ti + 2)
let dphi1_db = db(tl)
let dphi1_ph = 180 / pi * cph(tl)
let dphi1_fc = -1
meas ac dphi1_fc when dphi1_db=0 fall=1
if dphi1_fc > 0
  meas ac dphi1_phc find dphi1_ph at=dphi1_fc
  let dphi1_pm = 180 + dphi1_phc
else
  let ok = 0
end
if ok > 0 and dphi1_pm < pmmin
  let pmmin = dphi1_pm
end
* differential loop, early phi1
let tv = -(v(xphl1_dv.sump) - v(xphl1_dv.sumn)) / (v(xphl1_dv.gp) - v(xphl1_dv.gn))
let ti = -(i(v.xphl1_di.vzp) - i(v.xphl1_di.vzn)) / (i(v.xphl1_di.vzp) - i(v.xphl1_di.vzn) + 1)
let tl = (tv * ti - 1) / (tv + ti + 2)
let dphl1_db = db(tl)
let dphl1_ph = 180 / pi * cph(tl)
let dphl1_fc = -1
meas ac dphl1_fc when dphl1_db=0 fall=1
if dphl1_fc > 0
  meas ac dphl1_phc find dphl1_ph at=dphl1_fc
  let dphl1_pm = 180 + dphl1_phc
else
  let ok = 0
end
if ok > 0 and dphl1_pm < pmmin
  let pmmin = dphl1_pm
end
* differential loop, phi2
let tv = -(v(xphi2_dv.sump) - v(xphi2_dv.sumn)) / (v(xphi2_dv.gp) - v(xphi2_dv.gn))
let ti = -(i(v.xphi2_di.vzp) - i(v.xphi2_di.vzn)) / (i(v.xphi2_di.vzp) - i(v.xphi2_di.vzn) + 1)
let tl = (tv * ti - 1) / (tv + ti + 2)
let dphi2_db = db(tl)
let dphi2_ph = 180 / pi * cph(tl)
wrdata ota1_loop_phi2.txt dphi2_db dphi2_ph
let dphi2_fc = -1
meas ac dphi2_fc when dphi2_db=0 fall=1
if dphi2_fc > 0
  meas ac dphi2_phc find dphi2_ph at=dphi2_fc
  let dphi2_pm = 180 + dphi2_phc
else
  let ok = 0
end
if ok > 0 and dphi2_pm < pmmin
  let pmmin = dphi2_pm
end
* common-mode loop, phi1
let tv = -v(xphi1_cv.cmcn) / v(xphi1_cv.cmcg)
let ti = -i(v.xphi1_ci.vzc) / (i(v.xphi1_ci.vzc) + 1)
let tl = (tv * ti - 1) / (tv + ti + 2)
let cphi1_db = db(tl)
let cphi1_ph = 180 / pi * cph(tl)
let cphi1_fc = -1
meas ac cphi1_fc when cphi1_db=0 fall=1
if cphi1_fc > 0
  meas ac cphi1_phc find cphi1_ph at=cphi1_fc
  let cphi1_pm = 180 + cphi1_phc
else
  let ok = 0
end
if ok > 0 and cphi1_pm < cmmin
  let cmmin = cphi1_pm
end
* common-mode loop, early phi1
let tv = -v(xphl1_cv.cmcn) / v(xphl1_cv.cmcg)
let ti = -i(v.xphl1_ci.vzc) / (i(v.xphl1_ci.vzc) + 1)
let tl = (tv * ti - 1) / (tv + ti + 2)
let cphl1_db = db(tl)
let cphl1_ph = 180 / pi * cph(tl)
let cphl1_fc = -1
meas ac cphl1_fc when cphl1_db=0 fall=1
if cphl1_fc > 0
  meas ac cphl1_phc find cphl1_ph at=cphl1_fc
  let cphl1_pm = 180 + cphl1_phc
else
  let ok = 0
end
if ok > 0 and cphl1_pm < cmmin
  let cmmin = cphl1_pm
end
* common-mode loop, phi2
let tv = -v(xphi2_cv.cmcn) / v(xphi2_cv.cmcg)
let ti = -i(v.xphi2_ci.vzc) / (i(v.xphi2_ci.vzc) + 1)
let tl = (tv * ti - 1) / (tv + ti + 2)
let cphi2_db = db(tl)
let cphi2_ph = 180 / pi * cph(tl)
let cphi2_fc = -1
meas ac cphi2_fc when cphi2_db=0 fall=1
if cphi2_fc > 0
  meas ac cphi2_phc find cphi2_ph at=cphi2_fc
  let cphi2_pm = 180 + cphi2_phc
else
  let ok = 0
end
if ok > 0 and cphi2_pm < cmmin
  let cmmin = cphi2_pm
end
* reset holds the outputs at vcm and the control at vbcm through switches, which opens
* both loops; the state counts as stable when its loop gain stays under 0 dB
let rst_ok = 1
let tv = -(v(xrst_dv.sump) - v(xrst_dv.sumn)) / (v(xrst_dv.gp) - v(xrst_dv.gn))
let ti = -(i(v.xrst_di.vzp) - i(v.xrst_di.vzn)) / (i(v.xrst_di.vzp) - i(v.xrst_di.vzn) + 1)
let tl = (tv * ti - 1) / (tv + ti + 2)
let drst_db = db(tl)
let drst_max = 1000
meas ac drst_max max drst_db
if drst_max > 0
let rst_ok = 0
end
let tv = -v(xrst_cv.cmcn) / v(xrst_cv.cmcg)
let ti = -i(v.xrst_ci.vzc) / (i(v.xrst_ci.vzc) + 1)
let tl = (tv * ti - 1) / (tv + ti + 2)
let crst_db = db(tl)
let crst_max = 1000
meas ac crst_max max crst_db
if crst_max > 0
let rst_ok = 0
end
if rst_ok < 1
let ok = 0
end
* loaded amplifier gain in phi2
let ad = db((v(xphi2_dv.outp) - v(xphi2_dv.outn)) / (v(xphi2_dv.gp) - v(xphi2_dv.gn)))
let gdc = -1000
let fu = -1
meas ac gdc find ad at=10
meas ac fu when ad=0 fall=1
if ok > 0
  echo "pm_deg = $&pmmin"
  echo "cm_pm_deg = $&cmmin"
end
if gdc > -1000
  echo "dc_gain_db = $&gdc"
end
if fu > 0
  let fumhz = fu / 1e6
  echo "ugf_mhz = $&fumhz"
end
.endc
.end
