first amplifier in the integrating phase for the model, gain, unity gain, feedback factor, swing and noise

vsup vdd 0 {vdd}
vgnd vss 0 0

.include $ROOT/benches/ota1_probe.inc
* the amplifier, its choppers and its network from the schematic, since the probes sit inside the cell
.include $ROOT/cells/ota1.spice
.include $ROOT/cells/int1_chopper.spice
.include $ROOT/cells/int1_network.spice

* phi2 held, dp high, the summer and Cs2 off as the comparator parks from phi2d
.param xdiff=0
xa vdd vss vss vdd vss vss vss ota1_probe vd=1 xd={xdiff}

.control
set num_threads=1
set filetype=ascii
op
ac dec 40 10 3g
let od = v(xa.outp) - v(xa.outn)
let ad = db(od / (v(xa.gp) - v(xa.gn)))
let fb = mag((v(xa.sump) - v(xa.sumn)) / od)
let hcl = mag(od)
meas ac gain_db find ad at=10
* the loaded gain for the unity-gain frequency of its dominant pole, read by the bench script
wrdata gain.txt ad
meas ac divider find fb at=100k
* the loop holds the probe's amplifier side still, so the network's divider leaves out the
* amplifier's input capacitance, which the bench script adds from the current into it
let cin = imag((i(v.xa.vzp) - i(v.xa.vzn)) / (v(xa.gp) - v(xa.gn))) / (2 * pi * frequency)
meas ac input_f find cin at=100k
meas ac h_1k find hcl at=1k
meas ac h_1meg find hcl at=1meg

* onoise of each device at 1 kHz and 1 MHz, summed over the amplifier by the bench script;
* the default solver, since KLU breaks .noise
noise v(xa.outp,xa.outn) v.xa.vzp lin 2 1k 1meg 1
setplot noise1
write noise.raw

* loaded dc gain with the output held at each differential level, for the swing; reset
* clears every vector, so the levels are words
foreach level 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
  alterparam xdiff = $level
  reset
  op
  ac lin 1 10 10
  let g = db((v(xa.outp) - v(xa.outn)) / (v(xa.gp) - v(xa.gn)))
  echo "held_gain = $level $&g"
end
.endc
.end
