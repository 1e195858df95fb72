integrator output common mode from a supply ramp, both integrators with the clock generator, input switches and comparator

* supplies and references ramp together over 1 us, integrator2 on its own supply for its current
vsup vdd 0 pwl(0 0 1u {vdd})
vsup2 vdd2 0 pwl(0 0 1u {vdd})
vgnd vss 0 0
vcms vcmsrc 0 pwl(0 0 1u {vcm})
rcm vcmsrc vcm 10
vrps vrpsrc 0 pwl(0 0 1u {vrefp})
rrp vrpsrc vrefp 10
vrns vrnsrc 0 pwl(0 0 1u {vrefn})
rrn vrnsrc vrefn 10
ib1 vdd ibias1 10u
ib2 vdd2 ibias2 10u

* bench clock, 1 ns edges, running from the start
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 96.65625n 195.3125n)
rclk clksrc clk 50

* zero input through 100 ohm a side, to the bootstrapped switches and the summer
vin vinsrc 0 pwl(0 0 1u {vcm})
rinp vinsrc vinp 100
rinn vinsrc vinn 100

* no reset, so the common-mode loops start from whatever the ramp leaves
vrst rstsrc 0 0
rrst rstsrc rst 100

xclock vdd vss clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe clockgen
xswitchp vdd vss vinp csp phi1d phi1db bootswitch
xswitchn vdd vss vinn csn phi1d phi1db bootswitch
xint1 vdd vss csp csn x1p x1n vrefp vrefn vcm ibias1 phi1 phi1d phi2 phi2d dp dn rst vss integrator1
xint2 vdd2 vss x1p x1n x2p x2n vcm ibias2 phi1 phi1d phi2 phi2d rst integrator2
xcomp vdd vss vinp vinn x1p x1n x2p x2n vcm phi1d phi2d strobe dp dn comparator

* wire loads
cwcsp csp vss 5f
cwcsn csn vss 5f
cwx1p x1p vss 10f
cwx1n x1n vss 10f
cwx2p x2p vss 8f
cwx2n x2n vss 8f

* KLU, the same settling figures in about three quarters of the time. The whole-circuit
* tolerances moved the settling times by up to two samples, so they are not taken here
.option klu

.control
set num_threads=1
option interp
save v(x1p) v(x1n) v(x2p) v(x2n) v(vcm) i(vsup2)

* the common mode is sampled 3 ns before each clock edge, where both phases have settled,
* so the switching spikes of a few ns at each edge are not counted. Settled from the first
* sample after the ramp from which every later sample is within 10 mV of vcm, with at least
* 2 us of samples before the end of the run. The run stops at the first check, 1.5 us apart
* from 4.5 us, at which both have settled so, and goes on to 8 us otherwise: the 1 us ramp,
* the 5 us limit and those 2 us, so a figure within the limit is always printed.
let tend = 1u
let tstop = 8u
let period = 195.3125n
stop when time > 4.5u
tran 1n 8u
let done = 0
while done = 0
  let n = length(time)
  let tnow = time[n-1]
  let cm1err = abs((v(x1p) + v(x1n))/2 - v(vcm))
  let cm2err = abs((v(x2p) + v(x2n))/2 - v(vcm))
  let first1 = -1
  let first2 = -1
  let last = -1
  let k = 0
  while k < 41
    foreach offset 7n 104.65625n
      let ts = $offset + k*period
      let idx = floor(ts/1n + 0.5)
      if ts > tend
        if idx < n
          let last = idx
          if cm1err[idx] > 0.01
            let first1 = -1
          else
            if first1 < 0
              let first1 = ts
            end
          end
          if cm2err[idx] > 0.01
            let first2 = -1
          else
            if first2 < 0
              let first2 = ts
            end
          end
        end
      end
    end
    let k = k + 1
  end
  let settled = 1
  if first1 < 0 or first1 >= tnow - 2u
    let settled = 0
  end
  if first2 < 0 or first2 >= tnow - 2u
    let settled = 0
  end
  if settled = 1 or tnow > tstop - 2n
    let done = 1
  else
    delete all
    let tnext = tnow + 1.5u
    stop when time > $&tnext
    resume
  end
end
echo "run stopped at $&tnow s"
let cm1 = ((v(x1p) + v(x1n))/2 - v(vcm))*1e3
let cm2 = ((v(x2p) + v(x2n))/2 - v(vcm))*1e3
let cm1end = cm1[last]
let cm2end = cm2[last]
echo "common-mode error at the last sample: integrator1 $&cm1end mV, integrator2 $&cm2end mV"

if first1 > 0
  if first1 < tnow - 2u
    let settle1 = (first1 - tend)*1e6
    echo "int1_cm_settle_us = $&settle1"
  end
end
if first2 > 0
  if first2 < tnow - 2u
    let settle2 = (first2 - tend)*1e6
    echo "int2_cm_settle_us = $&settle2"
  end
end

* integrator2 supply current over the last 10 clock periods, bias current included, which lie
* inside the 2 us of settled samples. interp puts the samples on the 1 ns grid, so a plain mean
* is the time average
let isup = -i(vsup2)
let iseg = isup[n-1953,n-1]
let int2_current_ua = mean(iseg)*1e6
echo "int2_current_ua = $&int2_current_ua"
.endc

.end
