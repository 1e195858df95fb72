Design notes
============

Each design failure met while building the converter, with its cause and the fix. Figures are from
schematic simulations at the corner named.

Clock generator
---------------

Gap too wide
   Four inverters in each cross-coupled feedback path gave a 3.95 ns gap at tt, which the integration
   window could not afford at ss_cold. Two long-channel inverters now set the gap (1.92 ns at ff_cold).
   The feedback is taken from the loaded phi1d and phi2d pins, so no load can make a phase overlap the
   other.

Phase overshoot from the output drivers
   The input edge of each output driver coupled through its gate-drain capacitance and pushed the
   phase 8 to 14 mV past the rail just before it switched, so devices gated by a phase saw more than
   the supply at ff_cold. Each phase output now has a PMOS follower to vss and an NMOS follower to vdd,
   gated by the node one stage ahead, which hold the excursion under 0.1 mV.

Follower gate kicked by a long-channel stage
   The second long-channel stage of the phi1d delay rose to 2.14 V at ff_cold and reached phi1d
   through its followers. That stage was made short, and the first stage 2 um long to keep the delay.

Gap feedback kicking phi1d
   The NOR kicks its feedback input about 0.27 V below vss, and a long-channel first feedback stage
   passed the kick back onto phi1d. The first stage was made a small short inverter and the second
   2 um long. The feedback nodes fb1 and fb2 themselves then swung from -0.62 to +2.57 V at ff_cold,
   which the next two notes mend.

Rail excursions from long-channel stages
   The 2 um delay stages drove small nodes, and their gate-to-channel capacitance outweighed the load,
   so every input edge fed through. d11 and d21 went 0.96 V past the rails at ff_cold and fb1 and fb2
   0.62 V. Each delay is now a small short inverter into an NMOS and a PMOS gate load. fb1 and fb2 are
   driven by 1 um and 2 um inverters with gate loads of their own against the NOR's kick.

Clock edge kicking the NOR stack
   With the long stages gone, the series node m1 rose 0.095 V past vdd on the ckb2 edge, and a1, s12
   and s22 0.06 to 0.07 V. The ckb2 driver is half size, so its edge is slower, and m1, m2, s12, s22
   and t2 have gate loads. Every net now stays within 0.074 V of the rails at every corner and at both
   ends of supply and temperature (clockgen bench, excursion_v).

Turn-off time lengthened
   The gate loads on f11 and f21 set phi1d falling to phi2 rising to at least 1.90 ns at every corner
   and at both ends of supply and temperature, where it was 0.92 ns at ff_cold. The integration window
   stays at least 90.7 ns.

Strobe driver sized to the latch
   The 4 um and 10 um strobe driver gave an edge that kicked the latch's precharged nodes. It is now
   2 um and 5 um.

Comparator
----------

Simulator tolerance
   At reltol 1e-4 the summing-node difference wandered by about 5 uV, as large as the 10 uV test
   signal. The comparator bench sets reltol 1e-6 and vntol 1e-8, which doubles its run time.

Kickback turned differential
   The latch's common-mode kick of about 16 mV reached the summing nodes, and the plate switches,
   whose resistance differs by side with the signal, turned it into 65 uV differential. Two wrong
   decisions followed with x1 at 0.4 V. An always-on preamplifier now isolates the summing nodes.

Slow decision after the preamplifier
   The preamplifier outputs sat at 0.7 V and a decision took 4.5 ns, close to the summing-node reset.
   Low-Vt diode loads and low-Vt latch inputs brought it to 0.39 ns at tt.

Decision memory
   The summing nodes were released before the latch had finished precharging, which left about
   4.7 uV that depended on the previous bit. The reset is now a latch set by phi2d and cleared by a
   delayed phi1d, which covers the precharge.

Sign inverted by the preamplifier
   The preamplifier inverts, so the latch inputs are crossed.

Rail excursions from long-channel delays
   dl1, dl2 and i2 came from long-channel stages into small nodes. i2 went 0.47 V below vss and dl2
   0.30 V past vdd at ff_cold. They are now short inverters into gate loads, and the release and
   non-overlap delays are at least as long as before.

NOR inputs kicked by the plate phases
   With 1 um gate loads, i2 and i3 still went 0.11 to 0.12 V below vss when ein or evcm switched.
   Loads of 3 um by 1 um of both types hold them. rs and rsb have loads for the same reason.

Precharged nodes kicked by the strobe
   da, db, oa and ob rose 0.14 to 0.21 V past vdd on the strobe edges, through the precharge devices
   and the cross-coupled pair. Gate loads on the four nodes and on the strobe input hold them within
   0.065 V.

Wrong decisions after slowing the strobe
   With the strobe and latch loads alone, ss_cold gave two wrong decisions that followed the sign of
   x1. The latch kicked pa and pb by about 0.1 V, and the kick reached the summing nodes through the
   preamplifier pair and turned differential through the plate switches, 30 to 50 uV against a 10 uV
   signal. NMOS gate loads of 4 um by 2 um on pa and pb cut it to about 8 uV. They also hold pa and
   pb, which reached 0.19 V past vdd at ff, 125 C and 1.98 V. Every net now stays within 0.081 V of
   the rails (comparator bench, excursion_v).

Operating point at the cold end
   At some points of supply and temperature the comparator bench's operating point fails gmin and
   source stepping, and ngspice starts the transient from its own initial state, which about doubles
   the run time. The decisions after warm-up are right at every point. The bench is allowed 10 min.

Bootstrapped switch
-------------------

Overstress at turn-on
   The first cut reached 2.05 V across several devices at ff_cold. The peaks came at turn-on, when the
   weak long-channel pull-down of the discharge node lo let phib kick lo, and the gate with it, 60 mV
   below vss while the boot top plate and ctl sat at vdd. The pull-down is now a short device with a
   short cascode at vdd, lo has a PMOS capacitor, and the device that starts the turn-on is narrower.

Turning the top switch off first
   Turning the top-to-gate switch off before the gate discharges would leave the top plate at vin + vdd
   over a grounded gate, 3.3 V. The turn-off is safe because that switch stays on and gate, top plate
   and bottom plate fall together.

Fast pull-down
   A short pull-down lets lo fall faster than the gate, which drags the boot stack, and the discharge
   device saw 2.025 V at ff_cold. The cascode and the capacitor on lo hold it to 1.89 V at ss_cold.

Switch stuck half on
   A long-channel cascode in the pull-down could not beat the two devices feeding the gate from vdd
   with the gate half way down, and the switch stayed at 0.85 V of gate. The cascode is short, and the
   hazard is noted in the cell.

Turn-on kicks and gate undershoot
   At ff_cold the supply equals the 1.98 V device limit, so any node held at a rail through a finite
   resistance and hit by an edge goes past it. After the phase followers, phi still pushed ctl up
   5.4 mV at turn-on and phib pulled the gate and lo down 5.3 mV. A slower turn-on edge of phi1d and
   overlap-only dummy devices that cancel the two phases' kicks brought the worst pair from 1.9934 V to
   1.98695, 1.98347 and then 1.98188 V over three attempts. The remaining pair was gate to vdd at
   switch-off, where the recharging boot capacitor lifts the bottom plate about 30 mV and drags the
   gate 1.7 mV below vss. At both ends of supply and temperature the same cell reached 2.01699 V at
   ss, 125 C and 1.98 V.

Input shorted at turn-off
   The bottom-plate pull-down conducted while the device from vin was still on, and the input dipped
   61 to 91 mV through the bench's 100 ohm source. The pull-down is now gated by gb, from a copy of the
   gate limited to vdd less a threshold (gs) through a ratioed NOR, so it turns on once the gate is
   below about 0.5 V. The dip is now 8 to 20 mV. What remains is the boot capacitor discharging
   through the vin device while the stack falls, and the wider switch's channel charge.

Gate onto the bottom plate (failed)
   An NMOS from gate to bot, driven by ctl, would keep the boot charge at turn-off. It latched the
   switch off at turn-on unless the phi device beat the ctl pull-up, and it never flipped at turn-off
   with the vin hold on ctl. ctl reached vin plus the boost against a device with its body at vss. A
   capacitor from phib onto ctl started the flip but kicked phi1db past vdd.

Sampling error at 125 C
   The first integrator's low-Vt top-plate PMOS has its gate only 0.1 V above a 1.525 V input at
   1.62 V. It leaks 0.84 uA at ff and 125 C, which gave 0.26 mV across the 262 ohm switch. The switch
   is now 32 um, about 40 ohm, and the error is at most 0.047 mV. The wider switch also lowers the
   boost, to 1.525 V of gate above vin at 1.98 V.

Bottom-plate pull-down gate kicked below vss
   The gy edge that releases gb coupled through the gate-drain capacitance of the NOR driver and put
   gb 80 to 98 mV below vss, 2.062 V against vdd at ff, -40 C and 1.98 V. An NMOS follower from vdd
   gated by gx, one stage ahead as on the clock phases, now lifts gb off vss before that edge, and a
   PMOS follower gated by gs does the same for gy, which the gx edge had lifted 35 mV above vdd.

Floating follower node
   The first gy follower was a PMOS stack to vss with a phi device below it. The node between them
   floated while phi was high and a phi edge kicked it to 2.056 V against vss at tt, -40 C and 1.98 V.
   The follower now drains to phi and carries no current while phi is high.

lo above vdd at turn-off
   The rise of phib through the gate-drain capacitance of xplo lifted lo up to 18 mV over vdd. A small
   PMOS follower gated by phi, which falls one stage before phib, takes lo off vdd first. lo then fell
   faster than the gate and xmg saw 2.000 V at ss and 1.62 V, so xmg is now 6 um (1.942 V).

Stress at 1.98 V (open)
   With the gated pull-down and the followers the worst pair is 2.03771 V, ctl against vss at ss,
   -40 C and 1.98 V, and every corner misses at 1.98 V. The three attempts with the gated pull-down
   gave 2.06236, 2.05591 and 2.03771 V at both ends of supply and temperature. The gate and lo also
   dip 17 mV below vss when phi2d takes vout to vcm through the gate-drain capacitance of the 32 um
   switch. The ctl excursion is not traced yet, and a gate clamp to vss gated by gb is written but not
   run.

Well junctions abort the transient (open)
   The combined models that the benches load give pw2dn an rs of 900e-12 ohm over the area in um2,
   about 1e-11 ohm, where the kit's ngspice library also has a variant without the resistor. On bot,
   lo or gs the junction's inner node aborts the transient at the first turn-on (timestep too small),
   although the junction is not forward biased there. With rs set to zero in a copy outside the cell
   the run completes, but the added 34 fF on bot and 11 fF on lo let ctl reach 2.18 V at turn-off, so
   the three junctions stay out until the cell is retuned. The deep n-well and top n-well junctions
   are in.

First integrator
----------------

Input-pair headroom
   A low-Vt PMOS pair with its gates at vcm = 0.9 V has a 0.69 V threshold at ss_cold and 1.62 V,
   which left the tail 27 mV and the pair 23 uA. The OTA input common mode is now vcmi, about 0.5 V,
   made by a low-Vt diode inside the OTA, and the bottom plates of Cs1 and Cd1 go to vcmi in phi1.

Reset with two common modes
   With the two plates of Ci1 at different common modes, shorting Ci1 would pull the virtual ground to
   the output level. Reset instead shorts the two summing nodes together, ties outp and outn to vcm and
   ties the CMFB control node to its bias, which leaves Ci1 with no differential charge.

Output common mode after reset
   The switched-capacitor CMFB started from the charge of the operating point, and 2.5 periods later
   the output common mode was 0.52 V with the cascodes in triode, so the first settling run read
   0.0499 %. Reset now also charges the CMFB sense capacitors, and the error fell to 2e-5 %.

PMOS cascode bias
   The top current sources were in triode at tt and ss_cold. The cascode bias diode was resized to
   1.4/1 um.

Reset loop at ss_cold
   With regular-Vt output reset switches the loop held by reset reached -0.6 dB of gain at ss_cold.
   The switches are now low-Vt transmission gates (-4.6 dB).

Offset of the low-Vt pair
   The low-Vt PMOS pair of 65 um2 a device gave 18.3 mV at 3 sigma over 30 samples against the
   specification's 6 mV. The kit's pfet_01v8_lvt mismatch is 10.9 mV um against 5.9 mV um for
   pfet_01v8, and the offset drift bench refers the OTA offset to the input times 2.25. The pair is now
   a regular-Vt pfet_01v8 of 280 um2 a device, the top current sources are 2 um long with their own
   replica, and the figure is 4.39 mV at 3 sigma (sigma 1.35 mV). The pair puts about 1.1 pF on each
   virtual ground, so the phi2 feedback factor fell from 0.67 to 0.60.

Input common mode of the regular-Vt pair
   The low-Vt NMOS diode gave no level below 0.44 V, which leaves a regular-Vt pair no tail room at
   ss_cold. vcmi now comes from a small PMOS diode one drop below vdd and runs from 0.24 V at ss_cold
   to 0.63 V at ff_cold, with at least 0.28 V across the tail.

CMFB control node loaded
   With 2 um long top sources under common-mode control, their 2.5 pF of gate capacitance on the
   control node cut the common-mode crossover from 30 to 5 MHz. The CMFB now steers half of the tail.

Output common mode low
   The fixed tail half works with 0.35 V across it against 1.07 V on its replica, so it gave 73.5 of its
   80 uA and the common mode settled 12 mV low (14.2 mV at tt in the first cut, where
   int1_cm_settle_us was never printed). The tail halves were widened to 88 um.

Output common mode set by the bias copies
   In this CMFB the sense capacitors are refreshed to the bias voltage less vcm, so the output error
   equals the control voltage the OTA needs less that bias, and loop gain does not reduce it. The tail
   and top-source copies ran at their gate voltage instead of their devices' low Vds, which gave
   -4.3 mV at ss_cold and +6.2 mV at ss_hot. Each copy now includes a copy of the input device or the
   cascode, and the mirrors that feed them are cascoded, which leaves under 1 mV.

Refresh switches at vcm
   Regular-Vt refresh switches at 0.9 V barely conduct at ss_cold, so the refresh capacitors were only
   part charged and added about -5 mV. The refresh switches are now low-Vt gates and the refresh
   capacitors one 0.25 pF unit. The output common mode now ends within 2.5 mV of vcm at every corner.

Zero-current state in the bias
   A cascoded reference diode gated by the NMOS cascode bias made a loop through two bias nodes with a
   possible zero-current state. The reference stays a plain diode and the cascode bias is fed from the
   PMOS cascode bias.

Loop bench latched
   The loop bench's common-mode servo drove the control node to 2.33 V, above vdd, where the reset
   switch opened onto the bias node and shut off the NMOS cascodes. That gave a second DC solution with
   both outputs at vdd, which the solver found. The bench servo is now clamped to the rails. The real
   control node is coupled only through capacitors.

Loop benches lighter than operation
   The loop benches kept the summer's 0.2 pF on the first integrator's outputs in phi2 and had no
   state for early phi1, when neither the summer nor Cs2 is connected. With that state added and the
   summer dropped from phi2 the first OTA's differential margin is 63.9 deg at ss_cold and the second
   OTA's common-mode margin 70.8 deg at tt (schematic), against 67.5 and 81.7 deg before.

Shorter reset in the offset bench (failed)
   To save CI time the offset bench's reset was cut from twelve periods to six. The nominal offset on
   the extracted cell moved from 0.12 to 0.46 mV at tt and from 0.14 to 0.61 mV at ff_cold, because
   the summing nodes had not yet reached vcmi when the window opened. The bench keeps twelve periods.

Choppers
--------

Figures in this section are from the offset and settling benches on integrator1's schematic, run by
hand with ``signoff sim`` at the corner named, unless a line says otherwise.

Flip moved x1 with its value
   With both choppers flipped at once a few nanoseconds into phi1, each flip moved x1 by 0.5 to
   1.4 % of its value (3.6 mV at x1 = 0.25 V, tt), whichever way it flipped. Flips with x1 near zero
   left no error, and ideal switches in place of the choppers left the same error, so the switches'
   charge was not the cause. The currents into the pair's gates showed it: the flip came while the
   loop was still settling from the charge that the common-mode refresh caps take from x1 as phi1
   begins, and the gates carried their unsettled charge to the other summing node. The chop latch
   now opens only after two very long-channel inverters have delayed phi1, so the flip starts 10 ns
   (ff_cold) to 32 ns (ss_hot) into phi1. A flip at x1 = 0.5 V now moves x1 by 0.015 to 0.036 %.

Choppers switched in one order (failed)
   Before the cause above was found, the input chopper was opened before the output chopper and
   closed after it, and then the other way round. The error of two sequences over eight cycles read
   -3.3 and -8.5 mV referred to the input at tt, against +9.0 mV with both switched at once. The
   first order is kept, since it parts the pair's gates from the summing nodes while the amplifier
   is settled.

Reset release read with the output offset
   x1 after the first phi1 of a conversion holds the release's charge step and also the amplifier's
   offset at its outputs, which takes the chopper's sign and cancels over + - - +. Counted whole, the
   release term of the chopped residual had a sigma of 0.083 mV over 30 samples at tt. The offset
   bench now takes the output offset from the first flip, made with x1 near zero, and weighs only
   the charge step.

Bottom-plate switches outside the choppers
   The switches that take Cs1 and Cd1's bottom plates to vcmi and to the summing nodes lie outside
   the choppers, so their charge mismatch stays. Halving them from 8/0.15 to 4/0.15 took the chopped
   residual's sigma over 30 samples at tt from 0.072 to 0.050 mV and its lower 3-sigma bound from
   -0.234 to -0.181 mV. Their share before the change was thus at least 0.05 mV of sigma.

Summing nodes without a dc level
   With reset shorting the summing nodes only to each other, they started near 0 V at the operating
   point and reached vcmi over some 30 periods by charge sharing with Cs1 and Cd1. Two minimum
   switches now tie them to vcmi in reset, so the offset bench needs four periods of reset instead of
   twelve.

Chopper gates mid-rail at the operating point
   The chop latch is dynamic, so at dc its stored node floated and the chopper gates sat between
   the rails, which shorted outp to outn through both output choppers. The incremental bench's
   preset of x1 read 0.166 V instead of 0.44 V. An off NMOS now holds each latch node low at dc.

Top-plate switch leakage
   The low-Vt PMOS 20/0.35 that takes Cs1's top plate to vcm leaked 0.91 uA at ff, 125 C and 1.62 V
   with 1.525 V on the plate, the settling bench's input beyond full scale. A regular-Vt PMOS cut that
   to 25 pA but measured 11 Mohm at vcm at ss_cold, where the low-Vt NMOS beside it is off too, and
   left 7.7 % of a 0.4 V input's charge on Cs1 in 85 ns. The switch is now a low-Vt PMOS 40/0.7,
   which leaks 1 nA at full scale (1.4 V) and 27 nA at 1.525 V there and measures 3.0 kohm at vcm
   at ss_cold.

Reset switch on the common-mode control
   The PMOS half of the transmission gate that resets the common-mode control to vbcm never
   conducted over vbcm's 0.4 to 0.8 V, and the regular-Vt NMOS measured 304 kohm at 0.8 V at ss_cold.
   The PMOS is gone and the NMOS is low-Vt.

First integrator layout
-----------------------

Via on the capacitor plate
   Magic refuses a via4 on a MIM top plate, because it overlaps the cap contact across the
   hierarchy. Each unit has a metal4 tab into the gap above it, where the via4 to its metal5 strap sits.

Common-mode sense strap over one side
   In the first array the sense strap crossed six Ci1 units of the p side only, which put 32 fF from
   cmc onto sumn alone. The sense and refresh units now sit in the top row of one side and the bottom
   row of the other, and no CMFB strap crosses a Ci1 unit.

Small contacts and gate notches
   Unused gate contacts of short devices fell under the metal1 minimum area, and gate bars left
   notches beside their pins. Unused contacts are grown by 60 nm and gate bars cover the full contact
   height.

Floating pads on alternating fingers
   The generator alternates the gate contacts of short fingers, and a metal1 pad was drawn at every
   unused contact place, also where no contact lay. The nand devices were left with eight floating
   islands of about 0.1 fF, which the extraction tied to ground through 1e15 ohm. Pads are now drawn
   over real contacts only. The islands cost no simulation time.

Extracted cell slow in the whole circuit
   Magic extracts every finger of a generated device as a device of its own, 357 MOS against the
   schematic's 92. Over the first 2 us of the incremental run at tt (a copy of the incremental bench
   cut to 2 us, run by hand) the extracted cell took 47.6 s of CPU against 27.9 s on the schematic,
   with time points and Newton iterations within 3 % of each other, so the extra time was spent loading and factoring the larger matrix (3527 against 2182
   equations). The whole-circuit benches now take the netlist with merged fingers
   (layout/merge_fingers.py) through the cell's extracted key. It ran the full incremental conversion
   at tt in 309 s against 293 s on the schematic and gave the same word. An earlier measurement of 4.3
   times, made while the bootstrapped switch was being reworked, did not recur.

Second integrator
-----------------

Input-pair headroom
   A low-Vt PMOS pair at L 0.5 um needs 0.65 V from gate to source at ss_cold, which left the tail
   75 mV with the inputs at vcm. The L 0.35 um bin needs 0.5 V and leaves 0.22 V, so integrator2 keeps
   its inputs at vcm with that length.

Mid-rail switches dead at ss_cold
   Regular-Vt transmission gates of 1 and 2 um measured about 790 kOhm at 0.9 V with a 1.62 V supply,
   so Cs2 was cut off and the loop bench's phi2 state looked the same as phi1. Every switch of
   integrator2 is now a low-Vt gate (13 kOhm at the same widths), and the Cs2 switches are twice as
   wide.

Output high side short of 1.3 V at ss_cold
   The output reached only about 1.17 V. The PMOS current source and cascode were widened to 16 and
   24 um.

Common-mode spikes at clock edges
   Switching puts 10 to 25 mV spikes of 1 to 2 ns on the output common mode at every clock edge. The
   start-up bench samples the common mode 3 ns before each clock edge instead of continuously.

Whole circuit and decimator
---------------------------

Decimator outputs unknown
   The first whole-circuit run held rst_n high from time zero. Icarus starts every register unknown,
   so rst and the word stayed unknown and the conversion never started. The benches now hold rst_n low
   for the first 4 ns, as a power-on reset would.

Sinc3 word two bits late
   The decimator bench's sinc3 reference first took the newest bit into the filter. The cascade of
   registered accumulators delays the word by two bits, so the reference now ends two bits earlier.
   The filter's response is unchanged.

Model and its block simulations
-------------------------------

Servo inductors stop a transient
   The loop probes hold the amplifier's operating point with 1e12 H inductors from servos. A
   transient with them stopped at its first step (timestep too small), and with 1 kH as well. The
   slew decks (benches/model_ota1_slew.sp, model_ota2_slew.sp) hold the same network with 1 Gohm
   servos, which a 200 ns step does not see, and the ac decks keep the inductors.

Servos swapped by .if
   A global parameter in an .if block of the probe, meant to swap the inductors for resistors in one
   deck, made ngspice evaluate the kit's parameters before they were defined, and every device failed.
   The slew runs are decks of their own instead.

Slew rate read inside the feedthrough
   A 0.4 V step at the amplifier's inputs moves its outputs by about a third of their excursion
   within 0.3 ns through the network, so the 20 % point of a 20 to 80 % slope fell inside that jump.
   The rate is read between the 50 and 75 % points.

Comparator staircase too slow
   Seventeen levels 2.5 uV apart at a 0.1 ns step took 2 min of CPU a corner. Eight levels 5 uV apart
   at 0.2 ns take 49 s at ss_hot and still bracket the plus and minus 10 uV that the comparator bench
   holds.

SNDR peak at full scale
   The first cut stopped whenever the SNDR peaked at the largest amplitude. A noise-limited loop does,
   and its figure is then the SNDR at 0 dBFS, the largest input of the specification, so the bench now
   prints it with the amplitude it is at.

Second-integrator slips hide in the model
   Slips in integrator2 that a fault could plant (its cascode bias diodes 4 to 10 times off, gain down
   to 37 dB, swing clipped at 0.4 V) moved the 512-cycle INL by under 0.1 LSB and the SNDR by under
   0.4 dB in the model at ss_hot, since the first integrator's gain shapes what the second adds. OTA
   gain alone moves little either: OTA1 at 30 dB leaves the noiseless INL at 0.58 LSB, because a
   leak is mostly a gain error that the best-fit line takes out. The planted model fault is therefore
   in the first amplifier, where slewing and noise reach the figures (ss_hot with the fault: gain
   42 dB, unity gain 15 MHz, slew 4.4 V/us a side, INL 6.5 LSB, SNDR 73.2 dB).

Model fault in the schematic alone refused
   The first model fault changed the nmos cascode diode in cells/ota1.spice only. signoff refused the
   extracted integrator1 as no extraction of the patched cell, so the rows went unmeasured instead of
   failing on a figure. The fault patches the layout script alike and rebuilds with make extract.

Bench run time
--------------

Times below are ngspice CPU seconds for one run, from pairs run side by side where the machine was
shared, since other jobs moved single timings by up to a third.

Offset bench step
   The offset bench's step went from 0.2 ns to 1 ns. Over 30 samples at ff_cold the 3-sigma bounds
   moved from -2.8473 and +4.2079 mV to -2.8491 and +4.2074 mV, and no sample by more than 13 uV. The
   nominal offset at tt moved from 0.1231 to 0.1229 mV. The 30 samples took 251 s against 541 s. A 2 ns
   step saved only 0.5 s more a run and is not taken.

Comparator step
   The comparator bench runs at reltol 1e-6, which already keeps the step short at every edge, so its
   20 ps step was raised to 100 ps. At tt and its four supply and temperature ends, at ss_cold and at
   ss, 125 C and 1.98 V the decision times stayed within 0.5 ps, the excursion within 20 uV and no
   decision was wrong. A run took 38 s against 75 to 80 s. A 200 ps step saved 7 s more and moved
   the excursion by 10 uV, and KLU was slower, so neither is taken.

Bootstrapped switch step
   The switch bench's step went from 20 ps to 100 ps, also at reltol 1e-6. The stress rose from
   2.03771 to 2.03787 V at ss, -40 C and 1.98 V and from 2.00551 to 2.00566 V at tt, -40 C and 1.98 V.
   The sampled error at ff, 125 C and 1.62 V, 3.5 uV inside its limit, moved by 0.4 nV, the
   turn-off time by 0.1 ps and the dip by 6 uV, and the gate figure did not move. A run took 28 to 38 s
   against 58 to 77 s. A 200 ps step and KLU were no faster.

Clock generator step (failed)
   The clock generator bench runs at the default reltol 1e-4, where the step is not held short at the
   edges. With 50 or 100 ps in place of 20 ps the excursion read 0.0666 or 0.0664 V against 0.0731 V
   at tt, -40 C and 1.62 V, because the peaks fell between time points. The bench keeps 20 ps. KLU
   made no difference to its small matrix.

Start-up bench length and solver
   The start-up run was cut from 10 to 8 us, which is the 1 us ramp, the 5 us limit and the 2 us of
   settled samples the bench asks for, and it now uses KLU. The settling figures are unchanged at tt
   (0.862 and 0.765 us) and at ss_cold (2.230 and 1.937 us). With the planted integrator2 refresh fault
   the second common mode ends 379 mV off vcm at 8 us as at 10 us and no int2_cm_settle_us is
   printed, so int2_cm_startup still fails as a missing figure. A run took 136 s at tt and 144 s at
   ss_cold against 252 and 270 s, and the fault run 171 s against 229 s.

Start-up bench step (failed)
   A 4 ns largest step with interp gave 7960 output rows instead of one a nanosecond, so the index
   arithmetic read the wrong samples and no settling figure was printed. With linearize in place of
   interp the run took 201 s against 197 s, because truncation error, not the largest step, sets
   the step.

Incremental largest step (failed)
   A 10 ns largest step in place of 5 ns gave the same word at tt (2602) and x1 and x2 after reset
   within 2 uV, but took 373 s against 354 s. The step follows the clock edges, so the bench keeps 5 ns.

Settling bench warm-up (failed)
   Five periods of reset in place of ten moved the settling bench's overshoot at tt from 4.87 to
   1.05 % and its error from 2.4e-4 to 4.0e-5 %, so the state at release was not the same and the
   bench keeps ten. KLU there took 50 s against 57 s and moved the error to 2.6e-4 %. It saves about
   half a minute in CI and is not taken.

Offset bench step with the chopped cycles
   The chopped offset bench runs 21 periods, and there a 2 ns step in place of 1 ns moved no sample's
   unchopped offset or chopped residual by more than 4 uV over 30 samples at tt, ss_cold and ff_cold
   (signoff sim, extracted cell). The 30 samples at tt took 588 s of CPU against 666 s, so the bench
   takes 2 ns. A 4 ns step saved nothing more. reltol 1e-3 in the deck took 12 s a run against 19 s,
   but moved the chopped residual by up to 0.12 mV at ss_cold, and is not taken.

Start-up run stopped once settled
   The start-up bench stops at the first of its checks at 4.5, 6 and 7.5 us at which both common
   modes have stayed within 10 mV for 2 us, the rule by which it reads a settling time, and runs to
   8 us otherwise. At the four corners the settling times equal those of the 8 us runs of the last
   CI run (0.862 and 0.765 us at tt, 2.230 and 1.937 us at ss_cold), and the runs stopped at 4.5 us,
   or 6 us at ss_cold. The four corners took 433 s of CPU side by side. The whole-circuit tolerances
   as well cut that to 180 s, but moved the settling times by up to two samples (0.862 to 0.667 us
   at tt), so they are not taken. integrator2's supply current is now the mean of the last 10 periods,
   which lie inside the settled 2 us.

First amplifier fault on the drawn cell's own bench
   The cascode bias diode fault (tests/faults/ota1_cascode_bias_diode.patch) was caught by the model
   bench's INL at four corners, after a fresh extraction. The drawn integrator1's own settling row
   catches it with errors of 29.5 to 73.7 % at every corner against 0.05 % (signoff sim of int1_step
   on a patched copy), in a check whose two rows at four corners took 33 to 66 s in the fresh-clone
   CI runs, so the fault now runs in signoff/integrator1.toml.

Whole-circuit tolerances
   The whole-circuit decks (incremental, sigma-delta, agreement, power by block) take reltol 1e-3,
   abstol 1e-10, vntol 1e-5 and chgtol 1e-13 with KLU, in benches/whole_circuit.inc, in place of
   signoff's reltol 1e-4. The incremental run at tt took 4 min 43 s of CPU against 8 min 44 s and
   the sigma-delta run 16 min 8 s against 27 min 26 s (signoff sim, one at a time, while the
   choppers were being built). The incremental word stayed 2602 at tt and moved from 2598 to 2600
   at ss_cold, the sigma-delta DC error moved from 0.043 to 0.007 mV and the supply power stayed
   0.824 mW. The move at ss_cold is two counts (0.308 mV at 128 cycles), and both figures lie far
   inside their 6 mV limits, so the cut is taken.
