# alster-dualmode

alster-dualmode is a dual-mode converter IP for SKY130. One analog core, a fully differential
second-order switched-capacitor modulator in the low-distortion feedforward topology with a 1-bit
quantizer at 5.12 MHz, runs either as a sigma-delta audio converter (OSR 128, sinc3 decimation) or as
an incremental converter for DC measurement, whose integrators are reset before every conversion. The
input is fed forward to the quantizer, so the integrators carry mostly quantization noise.

```
 vinp, vinn ──100 Ω──┬── bootswitch ── Cs1 ──┐
                     │                       ▼
                     │   vrefp, vrefn ─ Cd1 ─► integrator1 ── x1 ──► integrator2 ── x2
                     │                  ▲  ▲       │  x1[n+1] = x1 + 0.2 u − 0.25 v     │
                     │              dp, dn │       │  x2[n+1] = x2 + 0.4 x1             │
                     │                  │  └── rst, chop ◄───────────────┐             │
                     └────────────► comparator: sign(u + 10 x1 + 12.5 x2) ◄────────────┘
                                        │ dp (v)                         │
                                        ▼                                │
           clk ─► clockgen ─► phases    decimator (rtl/decimator.sv) ────┘
                                        └─► data[23:0], valid
```

The analog blocks are hand-written ngspice subcircuits in `cells/`, one block a file, with the reason
for each size beside the device. `cells/modulator.spice` connects them. The decimator is synthesisable
SystemVerilog in `rtl/`. In the whole-circuit benches it runs inside ngspice through d_cosim under
Icarus, so the printed conversion result is the RTL's own word.

## Design

The loop follows x1[n+1] = x1[n] + 0.2 u[n] - 0.25 v[n], x2[n+1] = x2[n] + 0.4 x1[n] and
v[n] = sign(u[n] + 10 x1[n] + 12.5 x2[n]), with a feedback level of 1.25 V. Both integrators integrate
in phi2 and hold in phi1.

| Block | File | Contents |
|---|---|---|
| clockgen | cells/clockgen.spice | non-overlapping phases phi1 (clk high) and phi2 (clk low), delayed phi1d and phi2d, complements, comparator strobe; delays from short inverters into MOS gate loads, and followers on every phase, keep every net within 0.1 V of the rails |
| bootswitch | cells/bootswitch.spice | clock-bootstrapped 32 um NMOS switch, one per side, sampling onto Cs1 on phi1d; its bottom-plate pull-down turns on only after the switch gate has fallen |
| integrator1 | cells/integrator1.spice, cells/ota1.spice, cells/int1_chopper.spice | folded-cascode OTA with a 280 um2 regular-Vt PMOS pair, switched-capacitor CMFB on half the tail, Cs1 1 pF, Cd1 1.25 pF and Ci1 5 pF per side in 0.25 pF units, DAC switches gated by phi2d and a finished decision, an input and an output chopper around the whole OTA, and the latches that time the choppers and the reset |
| integrator2 | cells/integrator2.spice, cells/ota2.spice | folded-cascode OTA with a low-Vt PMOS pair, CMFB on the folding sinks, Cs2 0.2 pF and Ci2 0.5 pF per side |
| comparator | cells/comparator.spice | passive summer (Cu : C1 : C2 = 20 : 200 : 250 fF), preamplifier, StrongARM latch, gating that keeps dp and dn low until a decision is complete |

The first OTA sets its own input common mode vcmi, one PMOS drop below vdd (0.24 V at ss_cold to
0.63 V at ff_cold), because a PMOS pair with its gates at vcm has no tail headroom at 1.62 V and -40 C.
The bottom plates of Cs1 and Cd1 go to vcmi in phi1. With Ci1's plates at two common modes, rst shorts
the two summing nodes together and holds the outputs at vcm instead of shorting Ci1. The comparator's
preamplifier keeps the latch's kickback off the summing nodes, which must resolve 10 uV. The summing
nodes are reset to vcm on phi2d, after the bit is latched. doc/design_review.rst lists these departures
from the plan and the cases found against them, and doc/design_notes.rst each design failure met.

In incremental mode the first OTA is chopped. An NMOS input chopper sits between the summing nodes
and the pair's gates and a transmission-gate output chopper between the OTA's outputs and outp,
outn, so every OTA device lies between them and Ci1, the sampling network, the CMFB sense caps and
the loads stay outside. The decimator's chop follows + - - + from the first accumulated bit, which
cancels the offset and its first moment over every four cycles under the second accumulator's
weights. integrator1 latches chop only after two very long-channel inverters have delayed phi1, so a
flip starts 10 ns (ff_cold) to 32 ns (ss_hot) into phi1, after the loop has settled from the charge
taken from x1 as phi1 begins; each flip opens the input chopper before the output chopper and closes
them in the other order. rst is latched at the start of phi1, so the reset opens inside phi1. Both
latches are dynamic, and an off NMOS on each stored node starts the choppers straight and the reset
open at power-up. In reset two small switches also tie the summing nodes to vcmi. Sigma-delta mode
holds the choppers straight.

## Layout

integrator1 is drawn by `layout/integrator1.tcl` (`make layout`, build/gds/integrator1.gds) from the
kit's device generators in Magic. The input pair is one 116-finger row with drains in ABBA order and
two dummies at each end. The folding sinks, the top sources and the two CMFB tail halves are
interleaved rows with dummies. Cs1, Cd1 and Ci1 of both sides, the CMFB units and the vcmi decoupling
units form one 8 by 8 array of 0.25 pF cap_mim_m3_1 units inside a ring of 36 dummy units, with each
group point-symmetric about the centre. The input chopper sits at both ends of the input pair's row,
the output chopper in rows of its own over the top sources, and the chopper and reset latches with
the gate logic in two row pairs at the top, each part mirrored between the two sides. The wiring of
the two sides is balanced: botp and botn extract at 209.3 fF each and sump and sumn at 460.1 and
461.3 fF (make extract, this revision). The cell measures about 165 by 348 um (57,571 um2,
signoff/integrator1.toml). doc/plots/integrator1_layout.png is made from the GDS by
`make plots-layout`.

![integrator1 layout](doc/plots/integrator1_layout.png)

signoff/integrator1.toml judges the drawn cell alone: DRC in KLayout and Magic, LVS in netgen,
extraction (capacitance only) and the settling row int1_step_settling on the extracted netlist, with
phases from sources. `make extract` also merges the extracted cell's parallel fingers
(layout/merge_fingers.py), and signoff/alster.toml simulates that netlist in every bench that holds
integrator1 (its extracted key). Magic's netlist has a device for each finger, 522 MOS against 197, and
took about twice the CPU time for the same time steps.

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone (`signoff run signoff/alster.toml`).
integrator1 is simulated from its extracted layout with merged fingers (capacitance only), and the
other blocks from their schematics with estimated wire loads, on kit transistors and MIM capacitors.
The model rows come from the Python model (model/) with its parameters from block simulations at the
same corner in the model bench. The limits of the first table are the specification's. The datasheet,
doc/datasheet.rst, gives every row with its typical and worst value, the curves, power by block and
area.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Incremental error, 128 cycles at +0.4 V, chopped | at most 6 mV | 0.148 | 0.148 | 0.148 | 0.455 | incremental (whole circuit, extracted integrator1) |
| First integrator offset, unchopped, mean plus or minus 3 sigma of 30 samples | within 6 mV | -4.66, +5.80 | -4.69, +5.75 | -4.63, +5.73 | -4.65, +5.82 | int1_offset (extracted) |
| Chopped residual of the same samples (project row) | within 0.2 mV | -0.51, -0.25 (missed) | -0.50, -0.16 (missed) | -0.70, +0.14 (missed) | -0.63, -0.31 (missed) | int1_offset (extracted) |
| Incremental error plus 3-sigma unchopped offset (goal) | at most 6 mV | 6.28 at the worst corner (missed) | | | | incremental, int1_offset |
| Incremental error plus 3-sigma chopped residual (project goal) | at most 1 mV | 1.15 at the worst corner (missed) | | | | incremental, int1_offset |
| Sigma-delta DC error, third sinc3 word at -0.25 V | at most 6 mV | 0.007 | | | | sd_mode (whole circuit, extracted integrator1) |
| Supply power, sigma-delta mode | at most 2.0 mW | 0.824 | | | | sd_mode (whole circuit, extracted integrator1) |
| First integrator settling error at 85 ns | at most 0.05 % | 8.9e-4 | 2.4e-3 | 9.4e-4 | 9.1e-4 | int1_settle (extracted) |
| First integrator error in the phi1 of a chopper flip (project row) | at most 0.05 % | 0.087 (missed) | 0.092 (missed) | 0.061 (missed) | 0.100 (missed) | int1_settle (extracted) |
| First OTA loop phase margin | at least 55 deg | 71.7 | 70.2 | 64.2 | 68.0 | ota1_loop (schematic) |
| First OTA CMFB phase margin | at least 55 deg | 73.0 | 73.7 | 69.9 | 71.9 | ota1_loop (schematic) |
| Second OTA loop phase margin | at least 55 deg | 83.7 | 84.5 | 87.9 | 83.0 | ota2_loop |
| Second OTA CMFB phase margin | at least 55 deg | 70.8 | 71.1 | 72.5 | 71.4 | ota2_loop |
| First integrator common-mode start-up | at most 5 us | 0.86 | 0.37 | 2.23 | 1.06 | startup (extracted integrator1) |
| Second integrator common-mode start-up | at most 5 us | 0.76 | 0.76 | 1.94 | 0.76 | startup |
| Peak SNDR, sigma-delta mode (model) | at least 78 dB | 83.58 | 82.94 | 83.97 | 83.92 | model (model, OTA noise estimated) |
| Peak SNDR, stretch (model) | at least 84 dB | 83.58 (missed) | 82.94 (missed) | 83.97 (missed) | 83.92 (missed) | model, gates nothing |
| INL, 512 cycles, best-fit, chopped (model) | within 2 LSB | 0.46 | 0.49 | 0.43 | 0.41 | model (model, noise included) |
| Model against transistors at +0.4 V, chopped | within 1 mV | 0.31 | 0.31 | 0.31 | 0.00 | agreement (whole circuit, extracted integrator1, and model) |

The offset rows come from one transient per sample: four periods of reset, eight unchopped cycles,
then eight chopped ones. The unchopped offset is x1's drift over the eight unchopped cycles referred
to the input. The chopped residual is the drift over the chopped cycles plus the reset release's
charge step weighted as a 128-cycle conversion weighs it. Two cautions apply to the 30-sample
figures. signoff draws the same 30 seeds at every corner, so the four corners are one draw of
devices seen four times, which is why the bounds barely move between corners. And each device's
draw follows its place in the netlist, which Magic orders differently from the schematic, so the
means of the schematic and of the extracted cell differ by more than the layout does. The views
are compared without mismatch instead (below). The goals and the chopped rows are listed in
`signoff/pending` with their attempts.

The loop benches hold each OTA in phi1 with its loads, in early phi1 before the summer and Cs2
connect, in phi2 without the summer, and in reset, and print the smallest margin. ota1_loop probes
nodes inside integrator1 and stays on its schematic, so int1_settle also prints the step's overshoot
as a check of the drawn OTA's margin.

The model bench simulates each amplifier held in phi2 with its network (gain, unity-gain frequency,
feedback factor, swing and .noise densities, schematic, since the probes sit inside the cell), its
slew rate in a step, and the comparator's threshold and the integration window with the clock
generator, then runs the model (model/README.md). It takes the first integrator's offset and chopped
residual from the offset bench on the extracted cell without mismatch, and the model carries the
chop sequence, the offset with its sign each cycle and the release term. The peak SNDR is the
highest of 16 amplitudes up to 0 dBFS, at -1 dBFS at tt and -1.5 dBFS at the other corners. The INL
row is chopped. Unchopped, the model's 512-cycle INL reads 0.61, 0.62, 0.47 and 0.48 LSB at tt,
ss_hot, ss_cold and ff_cold. In the chopped agreement runs the transistors give word 2600 at tt,
ss_hot and ss_cold and 2598 at ff_cold, the model 2598 at every corner (one count of the word is
0.154 mV at 128 cycles). The agreement at five other DC inputs from -0.9 to +0.8 V (`make
agreement-inputs`, doc/runs/agreement_inputs_tt.txt) was run on the revision before chopping,
unchopped, where model and transistors differed by 0 to 0.31 mV at tt. It was not run again on this
revision.

At +0.4 V and tt the transistors once erred positive in every conversion, two to five words above
the model. On this revision, with the extracted integrator1, the chopped conversion gives word 2600
(-0.148 mV) and the same conversion unchopped (`signoff sim signoff/alster.toml incremental --corner
tt --at chop_en=0`, run by hand) gives 2602 (+0.160 mV), against 2600.96 for an exact converter. x1
after the reset cycle reads -1.31 mV in both, now below zero, since reset ties the summing nodes to
vcmi. Without mismatch the cell's unchopped offset is +0.027 mV at the input, which chopping cancels,
and its chopped residual -0.381 mV, which chopping leaves. So at +0.4 V and tt the positive error is
gone when chopped, and unchopped the result reads about one count (0.16 mV) above the exact value.

Extraction moves these figures against integrator1's schematic (the same benches with `--schematic`
on this revision, or `--samples 0` for the runs without mismatch, at tt):

| Figure | Schematic | Extracted |
|---|---|---|
| int1_settle error, tt, ss_hot, ss_cold, ff_cold | 6.3e-5, 2.2e-4, 1.8e-4, 5.9e-4 % | 8.9e-4, 2.4e-3, 9.4e-4, 9.1e-4 % |
| int1_settle error in the flip's phi1, same corners | 0.026, 0.035, 0.012, 0.026 % | 0.087, 0.092, 0.061, 0.100 % |
| int1_settle overshoot, same corners | 1.4, 0.0, 1.7, 7.1 % | 2.8, 0.0, 3.3, 8.3 % |
| int1_offset without mismatch, unchopped | -0.038 mV | +0.027 mV |
| int1_offset without mismatch, chopped residual | -0.035 mV | -0.381 mV |
| int1_offset without mismatch, reset release step on x1 | +0.013 mV | -1.043 mV |

The extracted cell's chopped residual and flip error lie almost wholly in the layout: the extracted
netlist couples the crossed output node onto gp with 1.47 fF against 0.002 fF from op to gn, and the
crossed input-chopper gate onto gp with 1.24 fF against 0.69 fF onto gn, so each flip moves charge
between the summing nodes. That wiring is not yet balanced. The 0.065 mV between the views'
unchopped offsets is not traced.

The drawn integrator1 alone (signoff/integrator1.toml, extracted) has no DRC error in KLayout or
Magic, matches its schematic in LVS, and meets int1_step_settling at every corner with phases from
sources. Its planted layout fault, a Ci1 unit wired to the other side, fails LVS.

The project adds rows of its own for the parts the specification leaves to the design. The rows of
the excursion and of the bootstrapped switch run at both ends of supply and temperature at tt,
ss_hot and ff_cold (ss_cold at those ends is the same point as ss_hot), 12 points, and the table
gives the worst of them. The clock generator, comparator and bootstrapped-switch rows are schematic
figures, and the incremental rows come from the whole circuit with the extracted integrator1.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Non-overlap gap | at least 1.5 ns | 3.47 | 4.74 | 5.44 | 2.67 | clockgen |
| Integration window | at least 85 ns | 93.2 | 91.5 | 90.7 | 94.3 | clockgen |
| Clock generator nets past the rails | at most 0.1 V | 0.073 at -40 C, 1.62 V | | | | clockgen, 12 points |
| Comparator errors at 10 uV | 0 | 0 | 0 | 0 | 0 | comparator |
| Comparator decision time | at most 8 ns | 0.64 | 0.94 | 2.55 | 0.42 | comparator |
| Comparator nets past the rails | at most 0.1 V | | 0.081 at 125 C, 1.98 V | | | comparator, 12 points |
| Bootstrapped switch, largest device voltage | at most 1.98 V | | 2.038 at -40 C, 1.98 V (missed) | | | bootswitch, 6 of 12 points missed |
| Bootstrapped switch, sampled value error | at most 0.05 mV | | | | 0.0031 at 125 C, 1.62 V | bootswitch, 12 points |
| phi1d falling to phi2 rising | at least 0.8 ns | | | | 1.91 at -40 C, 1.98 V | bootswitch, 12 points |
| Switch gate above its source as phi2 rises | at most 0.35 V | | | | -0.238 at -40 C, 1.98 V | bootswitch, 12 points |
| Input dip at turn-off | at most 25 mV | | | | 20.4 at -40 C, 1.98 V | bootswitch, 12 points |
| x1 preset before the reset cycle | at least 0.4 V | 0.440 | 0.439 | 0.442 | 0.439 | incremental |
| x2 preset before the reset cycle | at most -0.5 V | -0.548 | -0.548 | -0.550 | -0.546 | incremental |
| x1 after the reset cycle | within 5 mV | -1.31 | -1.08 | -1.13 | -1.62 | incremental |
| x2 after the reset cycle | within 5 mV | 0.008 | 0.001 | 0.0003 | 0.002 | incremental |
| Largest x1 at +0.4 V | at most 0.46 V | 0.377 | 0.387 | 0.377 | 0.375 | incremental |
| Largest x2 at +0.4 V | at most 0.57 V | 0.180 | 0.189 | 0.186 | 0.181 | incremental |

The decimator passes its self-checking bench in Icarus with no mismatch and no unknown output after
reset (logic), and goes through the stock OpenROAD flow on sky130_fd_sc_hd with positive slack at slow
and fast and no routing violation (flow), with setup slack 7.87 and 9.09 ns and hold slack 0.815 and
0.081 ns at slow and fast. The planted decimator faults (an accumulator not cleared, a chop sequence
one cycle late), the integrator2 refresh fault and the first-amplifier fault are caught. The last, a
cascode bias diode ten times too wide in the schematic and the layout, runs in
signoff/integrator1.toml, where the drawn cell's settling row reads 29.5 to 73.7 % against 0.05 %
(signoff sim of int1_step on a patched copy). On the revision before chopping it took the model's
INL at 512 cycles to 6.5 LSB at ss_hot (run by hand on a patched copy).

The first OTA's loop with x1 held at +-0.46 V (`make loop-at-swing`,
doc/runs/ota1_loop_at_swing.txt, schematic, a revision before chopping) keeps at least 66.3 deg of
differential and 70.1 deg of common-mode margin at every corner. At the crossings of the
specification's ranges (`make crossings`, doc/runs/crossings.txt, a revision before chopping,
integrator1 extracted) every row of the seven block benches holds except the bootstrapped switch's
stress, 2.072 V at ss with fast passives, -40 C and 1.98 V; that run predates the shorter steps of
the comparator, switch and start-up benches. None of the three was run again with the choppers. An
incremental conversion at +0.95 V, outside CI (`make incremental-full-scale`, schematic, tt, a
revision before chopping, unchopped), gave 949.8 mV, an error of 0.20 mV.

Rows not met, rows not built yet and everything else still open are listed in `signoff/pending`,
which CI prints.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vinp, vinn | input | differential input, 1 V peak differential full scale around vcm |
| vrefp, vrefn, vcm | input | 1.4 V, 0.4 V and 0.9 V references |
| ibias1, ibias2 | input | 10 uA each, sunk into the block from a source at vdd |
| clk | input | 5.12 MHz, 50 % duty |
| rst | input | integrator reset from the decimator, one clock period before each incremental conversion, latched in phi1 |
| chop | input | first OTA's chopper state from the decimator, 0 straight, latched some 10 to 32 ns into phi1 |
| dp, dn | output | comparator decision, v = +1 when dp is high |

| Decimator pin | Direction | Function |
|---|---|---|
| clk, rst_n | input | clock, asynchronous reset (active low) |
| mode | input | 0 sigma-delta, 1 incremental |
| chop_en | input | 1 chops the first OTA in incremental mode |
| conv_len[9:0] | input | incremental conversion length N, 2 to 1023 cycles |
| v | input | comparator bit, sampled on the rising edge of clk |
| data[23:0] | output | signed word: sinc3 output (sigma-delta) or the second accumulator (incremental) |
| valid | output | high for one clock with each new word |
| rst | output | integrator reset for the analog core |
| chop | output | chopper state for the analog core, registered on the rising edge of clk: 0 during rst, in sigma-delta mode and with chop_en low, else + - - + from the first accumulated bit (1 is -) |

An incremental word D after N cycles gives the input as 2 D / (N (N - 1)) times the feedback level of
1.25 V (Cd1/Cs1 times vrefp - vrefn). A sinc3 word gives it as D / 2^21 times the same level.

## Use

The project needs `signoff`, the sign-off command installed on these machines, and ngspice 45, Icarus
Verilog, the OpenROAD flow scripts in `$FLOW_HOME` and the SKY130 kit in `$PDK_ROOT`, all found on
PATH. Only a run whose last line is SIGNOFF PASS is signed off. In CI signoff/integrator1.toml ends
with SIGNOFF PASS, and signoff/alster.toml ends with SIGNOFF OPEN, which means every failing item is
listed in `signoff/pending`, so this revision is not signed off.

On a fresh machine these two commands do all the set-up:

    make convert     # one incremental conversion at +0.4 V on transistors at tt, prints the result
    make test        # installs the Python packages and passes the unit tests

`make layout` draws integrator1, `make extract` extracts it, `make BENCH` runs one bench at the typical
corner (`CORNER=ss_cold` for another, `make model` and `make agreement` as well), `make logic` the
decimator's self-checking bench and `make signoff` the whole sign-off as CI runs it. Outside CI,
`make incremental-full-scale` runs a conversion at +0.95 V, `make agreement-inputs` the agreement of
model and transistors at five other DC inputs, `make power-by-block` the supply current of each block,
`make plots` the datasheet's curves and `make results-table` the datasheet's table from a sign-off
run's values.

## Run time

Two fresh-clone runs of `.ci/run` with an empty HOME, on an 8-core machine of this project, ran the
same benches and gave the same figures in every row but differed in time:

| Run | Wall time | CPU time (user + system, as `.ci/run` prints them) | spec check | fault check |
|---|---|---|---|---|
| revision that took the three cuts below | 29.4 min | 161 min (159.4 + 1.4) | 1321 s | 342 s |
| this revision, documents changed since | 42.5 min | 194 min (192.6 + 1.6) | 1668 s | 707 s |

The second exceeds the 170 min of CPU that lets a 2-core machine finish inside CI's 120 min, and the
40 min of wall time on 8 cores, so the budget is listed in `signoff/pending`. Every bench took longer
in it, changed or not (the sigma-delta run 1103 s against 775 s, the agreement at ff_cold 757 s
against 591 s), and the machine ran nothing else of this project meanwhile. In the faster run the
model and agreement benches took 78 to 97 s and 355 to 591 s of wall time a corner, as their runs
print it, and the offset bench's 30 samples at four corners about 37 min of the CPU, the incremental
runs 22 min and the sigma-delta run 13 min (run folders' times).

A fresh-clone run of the revision before those cuts took 42.9 min of wall time and 237 min of CPU.
The start-up run stopped once both common modes have settled, the offset bench's 2 ns step and the
first amplifier's fault moved onto the drawn cell's settling row (doc/design_notes.rst, Bench run
time) moved no figure of a row and save about 25 min of CPU. The whole-circuit tolerances (reltol
1e-3 and looser absolute tolerances with KLU) had halved each whole-circuit run before that, with
the word unchanged at tt and 2 counts higher at ss_cold, 2600 against 2598 (doc/design_notes.rst,
Bench run time). The agreement bench repeats the incremental bench's conversion at every corner,
about 25 min of CPU that sharing one run between the two would save; that is not built.
