ota2 loop gain in the hold, integrate and reset states, and the hold before the summer connects

vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 10

* tian injection, a series source vz and a shunt current at each break, at the ota inputs and
* at the sink gate (cmc). The currents come from transconductors driven by vdinj and vcinj,
* because alter leaves the ac magnitude of an isource at zero in ngspice.
vdinj dinj 0 dc 0 ac 0
vcinj cinj 0 dc 0 ac 0

* a parked integrator2, so that the cell file with ota2 and int2_network is in the netlist
ibpark vdd ibpark 10u
xpark vdd 0 vcm vcm parkp parkn vcm ibpark vdd vdd 0 0 vdd integrator2

* each state holds its gates static. The network sets no dc level on the summing nodes
* or the cmfb node with its switches held, so 1 gohm paths set the operating point of the
* clocked circuit: across each ci2, and from a servo that gives the cmfb node the
* reference plus the output common-mode error, as the refresh caps do.

* hold (phi1), ci2 alone in feedback
ib1 vdd ib1 10u
xota1 vdd 0 xn1 xp1 outp1 outn1 ib1 cx1 ota2
xnet1 vdd 0 vcm vcm outp1 outn1 vcm ib1 vdd vdd 0 0 0 gp1 gn1 cc1 int2_network
xlp1 outp1 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ summer c2
xln1 outn1 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
vzp1 xp1 gp1 dc 0 ac 0
vzn1 xn1 gn1 dc 0 ac 0 180
gip1 0 xp1 dinj 0 0.5
gin1 0 xn1 dinj 0 -0.5
vzc1 cx1 cc1 dc 0 ac 0
gic1 0 cx1 cinj 0 1
rfp1 outp1 gp1 1g
rfn1 outn1 gn1 1g
bsv1 sv1 0 v = v(ib1) + 0.5*(v(outp1)+v(outn1)) - v(vcm)
rsv1 sv1 cc1 1g

* integrate (phi2), cs2 on the virtual ground
* the comparator parks its plates at vcm from phi2d, so the summer does not load x2 here
ib2 vdd ib2 10u
xota2 vdd 0 xn2 xp2 outp2 outn2 ib2 cx2 ota2
xnet2 vdd 0 vcm vcm outp2 outn2 vcm ib2 0 0 vdd vdd 0 gp2 gn2 cc2 int2_network
vzp2 xp2 gp2 dc 0 ac 0
vzn2 xn2 gn2 dc 0 ac 0 180
gip2 0 xp2 dinj 0 0.5
gin2 0 xn2 dinj 0 -0.5
vzc2 cx2 cc2 dc 0 ac 0
gic2 0 cx2 cinj 0 1
rfp2 outp2 gp2 1g
rfn2 outn2 gn2 1g
bsv2 sv2 0 v = v(ib2) + 0.5*(v(outp2)+v(outn2)) - v(vcm)
rsv2 sv2 cc2 1g

* reset, ci2 shorted, sampling as in hold, which leaves the least load
ib3 vdd ib3 10u
xota3 vdd 0 xn3 xp3 outp3 outn3 ib3 cx3 ota2
xnet3 vdd 0 vcm vcm outp3 outn3 vcm ib3 vdd vdd 0 0 vdd gp3 gn3 cc3 int2_network
xlp3 outp3 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ summer c2
xln3 outn3 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
vzp3 xp3 gp3 dc 0 ac 0
vzn3 xn3 gn3 dc 0 ac 0 180
gip3 0 xp3 dinj 0 0.5
gin3 0 xn3 dinj 0 -0.5
vzc3 cx3 cc3 dc 0 ac 0
gic3 0 cx3 cinj 0 1
bsv3 sv3 0 v = v(ib3) + 0.5*(v(outp3)+v(outn3)) - v(vcm)
rsv3 sv3 cc3 1g

* hold early in phi1, before the comparator connects its plates, the lightest load
ib4 vdd ib4 10u
xota4 vdd 0 xn4 xp4 outp4 outn4 ib4 cx4 ota2
xnet4 vdd 0 vcm vcm outp4 outn4 vcm ib4 vdd vdd 0 0 0 gp4 gn4 cc4 int2_network
vzp4 xp4 gp4 dc 0 ac 0
vzn4 xn4 gn4 dc 0 ac 0 180
gip4 0 xp4 dinj 0 0.5
gin4 0 xn4 dinj 0 -0.5
vzc4 cx4 cc4 dc 0 ac 0
gic4 0 cx4 cinj 0 1
rfp4 outp4 gp4 1g
rfn4 outn4 gn4 1g
bsv4 sv4 0 v = v(ib4) + 0.5*(v(outp4)+v(outn4)) - v(vcm)
rsv4 sv4 cc4 1g

.control
set num_threads=1
save v(xp1) v(xn1) v(gp1) v(gn1) v(cx1) v(cc1) i(vzp1) i(vzn1) i(vzc1) v(outp1) v(outn1)
save v(xp2) v(xn2) v(gp2) v(gn2) v(cx2) v(cc2) i(vzp2) i(vzn2) i(vzc2) v(outp2) v(outn2)
save v(xp3) v(xn3) v(gp3) v(gn3) v(cx3) v(cc3) i(vzp3) i(vzn3) i(vzc3) v(outp3) v(outn3)
save v(xp4) v(xn4) v(gp4) v(gn4) v(cx4) v(cc4) i(vzp4) i(vzn4) i(vzc4) v(outp4) v(outn4)

* differential voltage injection
alter @vzp1[acmag]=0.5
alter @vzn1[acmag]=0.5
alter @vzp2[acmag]=0.5
alter @vzn2[acmag]=0.5
alter @vzp3[acmag]=0.5
alter @vzn3[acmag]=0.5
alter @vzp4[acmag]=0.5
alter @vzn4[acmag]=0.5
ac dec 20 10 10g

* differential current injection
alter @vzp1[acmag]=0
alter @vzn1[acmag]=0
alter @vzp2[acmag]=0
alter @vzn2[acmag]=0
alter @vzp3[acmag]=0
alter @vzn3[acmag]=0
alter @vzp4[acmag]=0
alter @vzn4[acmag]=0
alter @vdinj[acmag]=1
ac dec 20 10 10g

* common-mode voltage injection
alter @vdinj[acmag]=0
alter @vzc1[acmag]=1
alter @vzc2[acmag]=1
alter @vzc3[acmag]=1
alter @vzc4[acmag]=1
ac dec 20 10 10g

* common-mode current injection
alter @vzc1[acmag]=0
alter @vzc2[acmag]=0
alter @vzc3[acmag]=0
alter @vzc4[acmag]=0
alter @vcinj[acmag]=1
ac dec 20 10 10g

* middlebrook's general loop gain, t = (tv ti - 1) / (tv + ti + 2)
* ti takes the current into the return side with a plus sign, because i(vz) flows from x to y
let fr = real(frequency)
let n = length(fr)
let pmin = 1e9
let cmin = 1e9
let okcount = 0
foreach k 1 2 3 4
  let tv = -(ac1.v(gp$k) - ac1.v(gn$k)) / (ac1.v(xp$k) - ac1.v(xn$k))
  let iy = ac2.i(vzp$k) - ac2.i(vzn$k)
  let ti = iy / (1 - iy)
  let t = (tv*ti - 1) / (tv + ti + 2)
  let tvc = -ac3.v(cc$k) / ac3.v(cx$k)
  let iyc = ac4.i(vzc$k)
  let tic = iyc / (1 - iyc)
  let tc = (tvc*tic - 1) / (tvc + tic + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  wrdata ota2_loop_state$k tdb tph
  let tcdb = db(tc)
  let tcph = 180/pi*cph(tc)

  * first fall through 0 db, log interpolation
  let ugf = -1
  let ugfc = -1
  let i = 0
  while i < n - 1
    if ugf < 0
      if tdb[i] >= 0
        if tdb[i+1] < 0
          let frac = tdb[i] / (tdb[i] - tdb[i+1])
          let ugf = fr[i] * (fr[i+1]/fr[i])^frac
          let pm = 180 + tph[i] + frac*(tph[i+1] - tph[i])
        end
      end
    end
    if ugfc < 0
      if tcdb[i] >= 0
        if tcdb[i+1] < 0
          let frac = tcdb[i] / (tcdb[i] - tcdb[i+1])
          let ugfc = fr[i] * (fr[i+1]/fr[i])^frac
          let pmc = 180 + tcph[i] + frac*(tcph[i+1] - tcph[i])
        end
      end
    end
    let i = i + 1
  end

  if ugf > 0
    if ugfc > 0
      let okcount = okcount + 1
      let t0 = tdb[0]
      let tc0 = tcdb[0]
      echo "state $k loop: $&pm deg at $&ugf Hz, cmfb: $&pmc deg at $&ugfc Hz, low-frequency loop gain $&t0 dB, cmfb $&tc0 dB"
      if pm < pmin
        let pmin = pm
      end
      if pmc < cmin
        let cmin = pmc
      end
    end
  end
end

* loaded ota gain in the integrate state
let ad = db((ac1.v(outp2) - ac1.v(outn2)) / (ac1.v(xn2) - ac1.v(xp2)))
let gdc = ad[0]
let fu = -1
let i = 0
while i < n - 1
  if fu < 0
    if ad[i] >= 0
      if ad[i+1] < 0
        let frac = ad[i] / (ad[i] - ad[i+1])
        let fu = fr[i] * (fr[i+1]/fr[i])^frac
      end
    end
  end
  let i = i + 1
end

if okcount = 4
  echo "pm_deg = $&pmin"
  echo "cm_pm_deg = $&cmin"
end
echo "dc_gain_db = $&gdc"
if fu > 0
  let ugf_mhz = fu/1e6
  echo "ugf_mhz = $&ugf_mhz"
end
.endc

.end
