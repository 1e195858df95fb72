second amplifier in the integrating phase for the model, slew rate of each output

vsup vdd 0 {vdd}
vgnd vss 0 0

* ota2 and int2_network come with the schematic integrator2 in the cell netlist

* phi2 held as in model_ota2.sp, with 1 gohm servos, since a transient stops at its first step on
* ota2_probe's inductors; a 0.4 V step at the inputs puts the pair far past its linear range
vscm scmsrc 0 {vcm}
rscm scmsrc scm 10
isb vdd sbias 10u
xsota vdd vss sxn sxp soutp soutn sbias scmc ota2
xsnet vdd vss scm scm soutp soutn scm sbias vss vss vdd vdd vss sgp sgn scmc int2_network
vsp sgp sxp dc 0 pulse(0 0.2 10n 0.2n)
vsn sgn sxn dc 0 pulse(0 -0.2 10n 0.2n)
rssp sgp ssvp 1g
bssp ssvp 0 v = v(scm) + (v(soutp) - v(soutn)) / 2
rssn sgn ssvn 1g
bssn ssvn 0 v = v(scm) - (v(soutp) - v(soutn)) / 2
rssc scmc ssvc 1g
bssc ssvc 0 v = min(v(vdd), max(0, v(sbias) + (v(soutp) + v(soutn)) / 2 - v(scm)))

.include $ROOT/benches/model_slew.inc
.end
