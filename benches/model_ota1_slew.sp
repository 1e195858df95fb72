first amplifier in the integrating phase for the model, slew rate of each output

vsup vdd 0 {vdd}
vgnd vss 0 0

* the amplifier, its choppers and its network from the schematic
.include $ROOT/cells/ota1.spice
.include $ROOT/cells/int1_chopper.spice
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
xsota vdd vss sogp sogn sop son scmg svbcm svcmi sbias ota1
* both choppers held straight
xschop vdd vss sgp sgn sogp sogn sop son soutp soutn vdd vdd vss vss vss vdd int1_chopper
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

.include $ROOT/benches/model_slew.inc
.end
