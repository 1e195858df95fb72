Design review
=============

The plan was reviewed twice before design work, each time against the specification alone by working
concrete cases through it. The first review checked each case against the ideal loop. The second worked
its cases by hand, and each was then covered by the run named. The changes made while building the
first circuit were reviewed the same way in two rounds, which read the changed plan and the cells and
ran their own short decks on the schematic. The first circuit as landed was then read and run once
more at ff_cold. Each table keeps the case, its severity, the fix and the run that covers it. No limit
of the specification was eased by any fix.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Full scale equal to the DAC level (one capacitor for input and DAC). At +0.9 V DC x2 reached
       1.38 V differential, the ideal 512-cycle INL was 44 LSB near full scale, a 0 dBFS sine diverged.
     - serious
     - A separate DAC capacitor Cd1 = 1.25 Cs1 sets the feedback level to 1.25 V. Coefficients
       b1u 0.2, b1v 0.25, b2 0.4, a1 10, a2 12.5. The ideal loop then keeps x1 within 0.46 V and x2
       within 0.58 V.
     - incremental bench prints x1 and x2 peaks at every corner. ``make incremental-full-scale``
       runs +0.95 V outside CI. inc512_inl over 1025 levels spanning full scale (model bench), 0.41
       to 0.49 LSB chopped in the fresh-clone CI run of the chopped revision.
   * - R2
     - Phase margin taken only in the integrating phase. In phi1 and rst the feedback factor over the
       load is 1.5 to 2 times higher, and 55 deg in phi2 became 41 to 47 deg.
     - serious
     - ota1_loop and ota2_loop run the phi1, phi2 and rst networks, each with its loads, and print the
       minimum.
     - int1_loop_pm, int2_loop_pm
   * - R3
     - The CMFB margin was read with the loop broken at the differential input, which the CMFB loop
       never passes.
     - moderate
     - The CMFB loop is broken at its control node, keeping the operating point, in each state.
     - int1_cmfb_pm, int2_cmfb_pm
   * - R4
     - The SNDR budget used the linear formula (100.2 dB). A 1-bit second-order loop peaks near 85 dB,
       so the margin over 78 dB is about 5 dB, and a known-answer test on a 1-bit loop could not pass.
     - serious
     - Budget from the simulated 1-bit loop. The model's known-answer test linearises the quantizer and
       reports the 1-bit loop beside it.
     - tests/test_model.py (linearised 100.4 dB, 1-bit 86.2 dB) and sd_peak_sndr, 82.8 to 84.2 dB in
       the fresh-clone CI run (model)
   * - R5
     - A 2 mV offset at 3 sigma needs a 330 um2 input pair, whose 1.45 pF on the virtual ground lowers
       the feedback factor to 0.62 and nearly doubles the OTA noise.
     - serious
     - Split 4.5 mV for offset (switches included) and 1.5 mV for the conversion error. Input pair and
       folding devices near 65, 40 and 35 um2.
     - int1_offset (30 samples), inc128_error, the goal on their sum
   * - R6
     - Folding sinks of 100/2 um at 120 uA give 2.2 times the kT/C noise as flicker noise in band.
     - serious
     - Folding sinks at L of 6 um or more. OTA noise budgeted at 0.6 times the kT/C noise.
     - the model bench's .noise densities of OTA1 at every corner, and sd_peak_sndr (model)
   * - R7
     - A summer reset on phi2 fell inside the decision window while the ideal y is exactly zero on
       about one cycle in ten. A late decision applied the previous bit, and a NAND latch could raise dp
       and dn together and short vrefp to vrefn.
     - moderate
     - Summer reset on phi2d. DAC switches close only on phi2d and a completed decision. dp and dn are
       never both high.
     - comparator bench at 10 uV, every corner. incremental and sd_mode runs.
   * - R8
     - Gate delays spread 2.6 times from ff_cold to ss_cold, so a 2 ns gap at ff_cold left an 84.4 ns
       window at ss_cold.
     - moderate
     - Gap at least 1.5 ns at ff_cold, integration window at least 85 ns at every corner.
     - clockgen bench, every corner. int1_settle runs on the clock generator's phases.
   * - R9
     - The CPU budget left out the agreement run and the planted faults' reruns, about 190
       CPU-minutes.
     - moderate
     - sd_mode cut to 520 cycles, int1_offset runs integrator1 alone, faults aim at short benches.
     - CI time recorded in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - An offset bench that leaves dp and dn low lets Cd1 float in phi2, so only Cs1 carries the OTA
       offset. It reads 1.0 times the offset where operation gives (Cs1 + Cd1)/Cs1 = 2.25 times, and a
       real 10.5 mV total would read 5.5 mV against the 6 mV goal.
     - serious
     - int1_offset drives dp and dn high on alternate cycles with the comparator's timing and takes the
       drift over whole pairs, so Cd1 is driven every phi2 as in operation.
     - int1_offset
   * - S2
     - No transistor run started a conversion from a charged integrator. With the reset switches open or
       weak, a leftover x1 of 0.4 V costs 31 mV of input error, and every row still passed.
     - serious
     - The incremental bench presets x1 and x2 near their swing (0.44 V and -0.55 V differential) and lets
       the decimator assert rst for its single period before the measured conversion.
     - inc128_error, every corner
   * - S3
     - The settling bench had no usable final value. Against the end of a normal 5.12 MHz phi2 an
       unsettled integrator passed, and against the ideal 0.5 V step a well-settled 60 dB OTA failed by
       its static error.
     - moderate
     - int1_settle runs a slow bench clock so that phi2 lasts at least 300 ns, takes the final value at
       its end and the error 85 ns after phi2d rises.
     - int1_settling

Review of the changes
---------------------

The circuit departs from the plan in six places: the first OTA makes its own input common mode
(vcmi, below vcm) and its bottom plates go to vcmi in phi1, the first integrator's reset shorts the two
summing nodes and holds the outputs at vcm instead of shorting Ci1, the comparator has a preamplifier
between the summer and the latch, the decimator samples v at the end of phi2, the whole-circuit
benches run at reltol 1e-3, and the first OTA's input pair is a regular-Vt PMOS pair of 280 um2 a device
for offset, which puts about 1.1 pF on each virtual ground (the plan had 0.35 pF) and lowers the phi2
feedback factor to 0.60. Cases C1 to C3 come from the review of the first five changes, D1 to D4 from a
second review of the input pair.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The flow's constraints gave v one input delay of 0.2 T (39 ns) for setup and hold. v is valid
       only about 101 ns after clk rises and falls at the precharge 2.49 ns after the next rising edge
       (ff_cold), so hold was credited with 36.6 ns it does not have, and rst was allowed to arrive
       inside phi2.
     - moderate
     - v has a maximum input delay of 105 ns and a minimum of 2 ns. rst must arrive within 90 ns of
       the rising edge.
     - flow_setup_slack and flow_hold_slack rows, slow and fast
   * - C2
     - integrator1's output common mode settles 12 to 35 mV below vcm, which moves integrator2's summing
       nodes to vcm plus that error (0.933 V at ss_cold) and cuts OTA2's tail headroom from 0.22 to
       0.19 V. After every rst the common mode drifts for 10 to 20 cycles.
     - minor
     - The tail and top-source bias copies now run at their devices' own vds and the refresh switches
       are low-Vt, so the output common mode ends within 2.5 mV of vcm at every corner.
     - int1_cm_startup, met at every corner
   * - C3
     - The first cut of OTA1 had a loaded DC gain of 59.3 dB at ss_hot and 56.9 dB at ff, 125 C and
       1.62 V, against the plan's 60 dB. By the plan's own scaling the cost is near 0.04 LSB at 512
       cycles.
     - minor
     - The OTA redesigned for offset gives 74.4 dB at ss_hot (ota1_loop) and 72.9 dB at ff, 125 C and
       1.62 V (``make crossings``), both on the schematic. The gain is printed by ota1_loop at every
       corner, and the model will carry the corner's gain into inc512_inl.
     - ota1_loop (dc_gain_db), and inc512_inl with ota1_gain_db from the model bench (74.4 dB at
       ss_hot, schematic)
   * - D1
     - The top sources fell from 80 to 60 uA, so the rising output slews at about 22 V/us at ss_hot
       against the plan's 30 V/us a side. Settling still passes (8e-5 % at 85 ns).
     - minor
     - None in the circuit. The model takes each side's own slew rate, 21.9 V/us rising and 20.6 V/us
       falling at ss_hot in the model bench (schematic).
     - int1_settling at every corner
   * - D2
     - OTA1 noise at ss_hot is 1.46 times the kT/C noise against the plan's 0.6 (0.36 in band, 1.10 from
       wideband noise sampled at the virtual ground). The estimated SNDR is 82.5 dB, 4.5 dB over the
       78 dB row, and the 84 dB stretch is out of reach. The old OTA gave 4.0 times in the same network.
     - minor
     - The model's OTA term is the sampled virtual-ground noise from .noise, not only the in-band
       integral, which reads 4 times low. Lower folding-sink gm is the way back toward 0.6.
     - sd_peak_sndr and its stretch row (model bench, fresh-clone CI run): 82.8 dB at ss_hot, with
       an estimated 22.7 uV of OTA1 thermal and 11.6 uV of flicker noise in band against 19.7 uV of
       kT/C
   * - D3
     - int1_settle released reset after two periods and int1_offset after one, while the summing nodes
       start at 0 V and close only 27 % of the gap to vcmi each period. The step was taken with the
       summing nodes 0.14 to 0.19 V below vcmi, and the offset window saw 0.37 V of common-mode drift.
     - minor
     - Both benches now hold rst for ten (int1_settle) and twelve (int1_offset) periods before they
       measure.
     - int1_settling, int1_offset
   * - D4
     - Integrator1 draws 337.5 uA at tt, 0.6075 mW against the plan's 0.6 mW for OTA1. The total is
       still about 0.8 mW under the 2.0 mW row.
     - minor
     - None. The supply power row covers the total.
     - supply_power

Review of the first circuit
---------------------------

The landed cells, benches, configuration, pending list and design documents were read as a designer
would, and the clockgen, comparator and bootswitch benches were run at ff_cold with extra node saves.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C10
     - At ff_cold, clockgen's fb1 and fb2 swing from -0.62 to +2.57 V on every edge (2.60 V across
       xpf22, 2.57 V on the gates of xnor1b and xnor2b), and comparator nodes i2, dl2, da and db reach
       2.28 V. Small nodes driven by long-channel stages take the next stage's Miller kick.
     - serious
     - Each long-channel stage into a small node is now a short inverter into a MOS gate load, and
       the nodes that still took a kick (the NOR stack, the plate-phase NOR inputs, the precharged latch
       nodes and the preamplifier outputs) have gate loads. Every net of both cells stays within
       0.074 V (clockgen) and 0.081 V (comparator) of the rails at every corner and at both ends of
       supply and temperature (schematic).
     - clockgen_excursion, comparator_excursion
   * - C11
     - At bootstrapped-switch turn-off the bottom-plate pull-down conducts while the device from vin is
       still on, so the input dips 61 to 91 mV and about 0.9 mA flows through the 100 ohm source. phi1d
       falls only 0.92 ns before phi2 rises.
     - serious
     - The pull-down is gated by a copy of the switch gate through a NOR, so it turns on only once the
       gate is below about 0.5 V. The input dip is at most 20.4 mV, the gate is at least 0.24 V below
       its source as phi2 begins to rise, and the clock generator now gives at least 1.9 ns from phi1d
       falling to phi2 rising (schematic, every corner and both ends of supply and temperature).
     - bootswitch_turnoff_time, bootswitch_gate_off, bootswitch_input_dip
   * - C12
     - reset_preset_x1 and reset_preset_x2 read back the deck's .ic at 1 ns and cannot fail from the
       circuit.
     - moderate
     - The incremental bench also prints x1 and x2 as the comparator takes the first bit after rst
       falls, bounded to 5 mV. The preset rows stay.
     - reset_residue_x1, reset_residue_x2 (0.42 and 0.0007 mV at tt, extracted integrator1)
   * - C13
     - The bootstrapped switch's isolated p-wells (bodies on bot and lo) and its boosted PMOS well have
       no junction model.
     - moderate
     - The deep n-well, on vdd, and the top n-well junctions are in the cell at estimated areas. The
       p-well junctions on bot, lo and gs are not: the combined library's pw2dn, with a series
       resistance near 1e-11 ohm, aborts the transient at the first turn-on, and without it the added
       capacitance lifts ctl to 2.18 V.
     - open, signoff/pending (bootswitch_wells)
   * - C14
     - The OTA loop benches loaded the outputs more than operation does (the summer on in phi2, early
       phi1 with nothing connected), which could hide a lower margin.
     - moderate
     - Both loop benches add an early-phi1 state with neither the summer nor Cs2, and drop the summer
       from phi2. The first OTA's margin falls from 67.5 to 63.9 deg (ss_cold) and the second OTA's
       common-mode margin from 81.7 to 70.8 deg (tt), both on the schematic. A run with x1 held at
       +-0.46 V gave 66.3 deg at worst.
     - int1_loop_pm, int1_cmfb_pm, int2_loop_pm, int2_cmfb_pm, ``make loop-at-swing``
       (doc/runs/ota1_loop_at_swing.txt)
   * - C15
     - Pending and review entries drifted from the files (a three-attempt claim while a next step was
       named, the layout row omitting two schematic-only rows, two stale review entries, the opening
       counting two reviews).
     - moderate
     - Every pending row and review entry was rewritten against the files of this revision.
     - signoff/pending, this document

Review of the chopping plan
---------------------------

The chopping plan and the rebuilt bootstrapped switch were read with the as-built cells, logic,
benches and recorded runs, and their cases worked by hand. The runs named in the last column cover
each case in this revision.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The classic bootstrapped switch puts about 2.6 V across its discharge cascode at turn-off and
       2.93 V from drain to a body at vss for all of phi1d at 1.98 V.
     - serious
     - Not in this revision; the rebuilt switch is the next work item.
     - open, signoff/pending (bootswitch_stress, bootswitch_wells)
   * - H2
     - rst opening with the summing nodes shorted takes the offset times the summing-node
       capacitance out of Ci1 in state +, and at ss_cold rst opened inside phi2.
     - moderate
     - integrator1 latches rst in phi1, so the reset opens early in phi1. int1_offset reads the
       release's charge step, less the amplifier's output offset, and weighs it as a 128-cycle
       conversion does. The model carries the release term.
     - int1_chopped_offset, every corner
   * - H3
     - A chop sequence one cycle late (+ + - -) leaves 2/(N - 1) of the offset.
     - moderate
     - chop is taken from the next count. The decimator bench checks c = + on the first accumulated
       bit, the sequence on every bit and a zero weighted sum at 128 cycles.
     - logic_failures, planted fault tests/faults/decimator_chop_slip.patch
   * - H4
     - The bottom-plate switches lie outside the choppers and leave about 0.11 mV of residual at 3
       sigma.
     - moderate
     - Halved to 4/0.15. The chopped sigma over 30 samples at tt fell from 0.072 to 0.050 mV
       (schematic, run by hand).
     - int1_chopped_offset, every corner
   * - H5
     - A separate chopped offset run and a flip deck would take CI past its CPU budget.
     - moderate
     - One offset transient per sample (eight unchopped and eight chopped cycles after one reset),
       four periods of reset instead of twelve, and the flip in the phi1 before int1_settle's step.
     - CI wall and CPU time in the README

Review of the drawn integrator1 and the model
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C16
     - The offset window opened while the summing nodes were still 20 mV below vcmi, and the layout's
       side-to-side differences (botp 202.8 against botn 212.6 fF, sumn 532.9 against sump 525.3 fF)
       turned that into an offset.
     - moderate
     - Reset now ties the summing nodes to vcmi, so they start at their level. The layout balances
       the two sides: botp and botn 209.3 fF each, sump 460.1 and sumn 461.3 fF (extraction of this
       revision). Without mismatch at tt the unchopped offset reads -0.038 mV on the schematic and
       +0.027 mV on the extracted cell (signoff sim of int1_offset with no samples). The 0.065 mV
       between them is not traced.
     - int1_offset, the no-mismatch runs in the README
   * - C17
     - The means of schematic and extracted offsets differ by their draws, and the four corners are
       one draw of 30 samples.
     - moderate
     - Said where the README gives the offset rows; views are compared without mismatch.
     - README
   * - C18
     - The low-Vt PMOS top-plate switches leaked 0.84 uA at ff and 125 C with 1.525 V in.
     - moderate
     - A low-Vt PMOS 40/0.7, which leaks 1 nA at full scale and 27 nA at 1.525 V there (a deck of the
       switch alone, run by hand).
     - bootswitch_settle; int1_topplate_leak left the pending list
   * - C19
     - At ss and -40 C the low-Vt NMOS halves at vcm are off, and the PMOS resetting the
       common-mode control never conducted.
     - moderate
     - Each comment now says where its device conducts; the control reset is a low-Vt NMOS alone.
       Both sides stay alike.
     - int1_offset, int1_chopped_offset
   * - C20
     - The model bench read ota2's unity-gain frequency highest at ss_cold and ota1's swing lower at
       the higher supply.
     - moderate
     - The unity-gain frequency is now the dominant pole's gain-bandwidth product (a zero from Cs2's
       6.2 kohm switches at ss_cold had moved the crossing), with a known-answer test. The swing
       falls with supply in the circuit, since xmb5 runs in triode at 1.62 V and the cascode bias
       follows vdd; the figure stands.
     - tests/test_model_bench.py, model bench
   * - C21
     - Every transistor conversion erred positive by 0.13 to 0.76 mV.
     - moderate
     - Stated in the README for +0.4 V at tt, chopped and unchopped.
     - incremental, agreement

Review of the choppers as built
-------------------------------

The choppers depart from the plan in the flip's timing (late in phi1), the order of the two
choppers, the reset ties to vcmi, the dynamic latches, the halved bottom-plate switches and the
top-plate and control-reset switches. A reviewer who had no part in them read the changed plan with
the specification and the cells, and ran copies of the decks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - With a regular-Vt PMOS top-plate switch (the first fix of C18) the switch at vcm measured
       11 Mohm at ss_cold with its low-Vt NMOS off too, and a 0.4 V input left 7.7 % of its charge on
       Cs1 after 85 ns; x1 fell 6 % short in the first integration at 5.12 MHz. int1_settle's 400 ns
       phase hid it.
     - serious
     - The switch is a low-Vt PMOS 40/0.7 (3.0 kohm at vcm at ss_cold).
     - inc128_error at ss_cold (the whole circuit at 5.12 MHz)

Checked with no fault: the flip at 5.12 MHz with x1 near 0.5 V (0.013 % at ss_cold, 0.026 % at
ff_cold, schematic), the flip's start and gate order, the decimator's sequence and its held states,
the latches' single dc state and the reset ties' gate drive.
