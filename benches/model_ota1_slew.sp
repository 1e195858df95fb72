first amplifier in the integrating phase for the model, slew rate of each output

vsup vdd 0 {vdd}
vgnd vss 0 0

* the amplifier and its network from the schematic
.include $ROOT/cells/ota1.spice
.include $ROOT/cells/int1_network.spice

* phi2 held as in model_ota1.sp, with 1 gohm servos, since a transient stops at its first step on
* ota1_probe's inductors; a 0.4 V step at the inputs puts the pair far past its linear range
vsrp srpsrc 0 {vrefp}
rsrp srpsrc srefp 10
vsrn srnsrc 0 {vrefn}
rsrn srnsrc srefn 10
vscm scmsrc 0 {vcm}
rscm scmsrc scm 10
isb vdd sbias 10u
xsota vdd vss sgp sgn soutp soutn scmg svbcm svcmi sbias ota1
xsnet vdd vss scsp scsn soutp soutn srefp srefn scm vss vss vdd vdd vdd vss vss ssump ssumn scmg svbcm svcmi int1_network
vsp ssump sgp dc 0 pulse(0 0.2 10n 0.2n)
vsn ssumn sgn dc 0 pulse(0 -0.2 10n 0.2n)
rssp ssump ssvp 1g
bssp ssvp 0 v = v(svcmi) - (v(soutp) - v(soutn)) / 2
rssn ssumn ssvn 1g
bssn ssvn 0 v = v(svcmi) + (v(soutp) - v(soutn)) / 2
rssc scmg ssvc 1g
bssc ssvc 0 v = min(v(vdd), max(0, v(svbcm) + (v(soutp) + v(soutn)) / 2 - v(scm)))
rstp scsp scm 1g
rstn scsn scm 1g

.control
set num_threads=1
* slew of each output between its 50 and 75 % points, past the step's feedthrough, which
* moves the outputs by about a third of their excursion within 0.3 ns
tran 0.05n 200n 0 0.1n
let xpa = v(soutp)
let xna = v(soutn)
meas tran p0 find xpa at=9n
meas tran p1 find xpa at=199n
meas tran n0 find xna at=9n
meas tran n1 find xna at=199n
let plo = p0 + 0.5 * (p1 - p0)
let phi = p0 + 0.75 * (p1 - p0)
let nlo = n0 + 0.5 * (n1 - n0)
let nhi = n0 + 0.75 * (n1 - n0)
meas tran tp1 when xpa=$&plo cross=1
meas tran tp2 when xpa=$&phi cross=1
meas tran tn1 when xna=$&nlo cross=1
meas tran tn2 when xna=$&nhi cross=1
let slew_p = 0.25 * (p1 - p0) / (tp2 - tp1) / 1e6
let slew_n = 0.25 * (n1 - n0) / (tn2 - tn1) / 1e6
echo "slew_p_v_per_us = $&slew_p"
echo "slew_n_v_per_us = $&slew_n"
.endc
.end
