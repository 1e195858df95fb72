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
                     │                  │  └── rst ◄─────────────────────┐             │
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
| clockgen | cells/clockgen.spice | non-overlapping phases phi1 (clk high) and phi2 (clk low), delayed phi1d and phi2d, complements, comparator strobe; followers on every phase keep edges from coupling past the rails |
| bootswitch | cells/bootswitch.spice | clock-bootstrapped NMOS switch, one per side, sampling onto Cs1 on phi1d |
| integrator1 | cells/integrator1.spice, cells/ota1.spice | folded-cascode OTA with a 280 um2 regular-Vt PMOS pair, switched-capacitor CMFB on half the tail, Cs1 1 pF, Cd1 1.25 pF and Ci1 5 pF per side in 0.25 pF units, DAC switches gated by phi2d and a finished decision |
| integrator2 | cells/integrator2.spice, cells/ota2.spice | folded-cascode OTA with a low-Vt PMOS pair, CMFB on the folding sinks, Cs2 0.2 pF and Ci2 0.5 pF per side |
| comparator | cells/comparator.spice | passive summer (Cu : C1 : C2 = 20 : 200 : 250 fF), preamplifier, StrongARM latch, gating that keeps dp and dn low until a decision is complete |

The first OTA sets its own input common mode vcmi, one PMOS drop below vdd (0.24 V at ss_cold to
0.63 V at ff_cold), because a PMOS pair with its gates at vcm has no tail headroom at 1.62 V and -40 C.
The bottom plates of Cs1 and Cd1 go to vcmi in phi1. With Ci1's plates at two common modes, rst shorts
the two summing nodes together and holds the outputs at vcm instead of shorting Ci1. The comparator's
preamplifier keeps the latch's kickback off the summing nodes, which must resolve 10 uV. The summing
nodes are reset to vcm on phi2d, after the bit is latched. doc/design_review.rst lists these departures
from the plan and the cases found against them, and doc/design_notes.rst each design failure met.

## Layout

integrator1 is drawn by `layout/integrator1.tcl` (`make layout`, build/gds/integrator1.gds) from the
kit's device generators in Magic. The input pair is one 116-finger row with drains in ABBA order and
two dummies at each end. The folding sinks, the top sources and the two CMFB tail halves are
interleaved rows with dummies. Cs1, Cd1 and Ci1 of both sides, the CMFB units and the vcmi decoupling
units form one 8 by 8 array of 0.25 pF cap_mim_m3_1 units inside a ring of 36 dummy units, with each
group point-symmetric about the centre. The cell measures about 168 by 276 um (45,225 um2,
signoff/integrator1.toml). doc/plots/integrator1_layout.png is made from the GDS by
`make plots-layout`.

![integrator1 layout](doc/plots/integrator1_layout.png)

signoff/integrator1.toml judges the drawn cell alone: DRC in KLayout and Magic, LVS in netgen,
extraction (capacitance only) and the settling row int1_step_settling on the extracted netlist, with
phases from sources. The whole-circuit configuration still simulates integrator1's schematic, because
the extracted cell made the whole-circuit runs about four times slower (signoff/pending).

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone (`signoff run signoff/alster.toml`)
on the schematic, that is kit transistors and MIM capacitors. integrator1 is drawn, but this
configuration still simulates its schematic, which has lost its estimated wire loads because LVS
refuses ideal elements (signoff/pending, integrator1_extracted). The other blocks keep their estimated
wire loads. The Python model is not built yet. The limits of the first table are the specification's.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Incremental error, 128 cycles at +0.4 V | at most 6 mV | 0.160 | 0.160 | 0.160 | 0.160 | incremental (whole circuit) |
| First integrator offset, mean plus or minus 3 sigma of 30 samples at each corner | within 6 mV | -3.42 at the worst corner | | | | int1_offset |
| Incremental error plus 3-sigma offset (goal) | at most 6 mV | 3.58 at the worst corners | | | | incremental, int1_offset |
| Sigma-delta DC error, third sinc3 word at -0.25 V | at most 6 mV | 0.064 | | | | sd_mode (whole circuit) |
| Supply power, sigma-delta mode | at most 2.0 mW | 0.797 | | | | sd_mode (whole circuit) |
| First integrator settling error at 85 ns | at most 0.05 % | 2.0e-5 | 8.0e-5 | 2.4e-4 | 1.2e-4 | int1_settle |
| First OTA loop phase margin | at least 55 deg | 70.5 | 68.8 | 63.6 | 66.0 | ota1_loop |
| First OTA CMFB phase margin | at least 55 deg | 72.0 | 69.4 | 72.5 | 71.2 | ota1_loop |
| Second OTA loop phase margin | at least 55 deg | 83.7 | 84.5 | 87.9 | 83.0 | ota2_loop |
| Second OTA CMFB phase margin | at least 55 deg | 70.8 | 71.1 | 72.5 | 71.4 | ota2_loop |
| First integrator common-mode start-up | at most 5 us | 0.37 | 0.37 | 2.42 | 0.67 | startup |
| Second integrator common-mode start-up | at most 5 us | 0.76 | 0.76 | 1.94 | 0.76 | startup |
| Peak SNDR, sigma-delta mode (model) | at least 78 dB | not built | | | | model |
| INL, 512 cycles (model) | within 2 LSB | not built | | | | model |
| Model against transistors at +0.4 V | within 1 mV | not built | | | | agreement |

The loop benches hold each OTA in phi1 with its loads, in early phi1 before the summer and Cs2
connect, in phi2 without the summer, and in reset, and print the smallest margin. The settling step
overshoots by 4.1 % at tt and 8.7 % at ff_cold (int1_settle, schematic). On the extracted integrator1,
run by hand through a configuration with its layout key, int1_settle gave 2.6e-4 % with 4.9 %
overshoot at tt and 4.1e-4 % at ss_hot, and one nominal int1_offset run gave +0.12 mV at tt.

The drawn integrator1 alone (signoff/integrator1.toml, extracted) has no DRC error in KLayout or
Magic, matches its schematic in LVS, and settles to 1.4e-4 % (tt), 3.6e-4 % (ss_hot), 8.0e-5 %
(ss_cold) and 4.0e-5 % (ff_cold) in 85 ns with phases from sources (int1_step). Its planted layout
fault, a Ci1 unit wired to the other side, fails LVS.

The project adds rows of its own for the parts the specification leaves to the design. The
bootstrapped switch's rows run at both ends of supply and temperature at every corner, 16 points.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Non-overlap gap | at least 1.5 ns | 2.50 | 3.67 | 3.80 | 1.66 | clockgen |
| Integration window | at least 85 ns | 94.5 | 93.1 | 93.0 | 95.5 | clockgen |
| Comparator errors at 10 uV | 0 | 0 | 0 | 0 | 0 | comparator |
| Comparator decision time | at most 8 ns | 0.39 | 0.58 | 1.58 | 0.25 | comparator |
| Bootstrapped switch, largest device voltage | at most 1.98 V | | 2.017 at 125 C, 1.98 V (missed) | | | bootswitch, 8 of 16 points missed |
| Bootstrapped switch, sampled value error | at most 0.05 mV | | | | 0.264 at 125 C, 1.62 V (missed) | bootswitch, 1 of 16 points missed |
| x1 preset before the reset cycle | at least 0.4 V | 0.440 | 0.439 | 0.442 | 0.440 | incremental |
| x2 preset before the reset cycle | at most -0.5 V | -0.548 | -0.548 | -0.550 | -0.546 | incremental |
| x1 after the reset cycle | within 5 mV | 0.015 | 0.006 | -0.041 | 0.028 | incremental |
| x2 after the reset cycle | within 5 mV | 0.0002 | -0.0003 | -0.0001 | -0.0014 | incremental |
| Largest x1 at +0.4 V | at most 0.46 V | 0.410 | 0.410 | 0.410 | 0.410 | incremental |
| Largest x2 at +0.4 V | at most 0.57 V | 0.221 | 0.220 | 0.221 | 0.223 | incremental |

The decimator passes its self-checking bench in Icarus with no mismatch and no unknown output after
reset (logic), and goes through the stock OpenROAD flow on sky130_fd_sc_hd with positive slack at slow
and fast and no routing violation (flow). The planted decimator and integrator2 faults are caught.

The first OTA's loop with x1 held at +-0.46 V (`make loop-at-swing`, doc/runs/ota1_loop_at_swing.txt,
schematic) keeps at least 66.3 deg of differential and 70.1 deg of common-mode margin at every corner.
The crossings of the specification's ranges (`make crossings`, doc/runs/crossings.txt) were run before
integrator1 was drawn and are listed as open. An incremental conversion at +0.95 V, outside CI
(`make incremental-full-scale`, schematic, tt), gave 949.8 mV, an error of 0.20 mV.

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
| rst | input | integrator reset from the decimator, one clock period before each incremental conversion |
| dp, dn | output | comparator decision, v = +1 when dp is high |

| Decimator pin | Direction | Function |
|---|---|---|
| clk, rst_n | input | clock, asynchronous reset (active low) |
| mode | input | 0 sigma-delta, 1 incremental |
| conv_len[9:0] | input | incremental conversion length N, 2 to 1023 cycles |
| v | input | comparator bit, sampled on the rising edge of clk |
| data[23:0] | output | signed word: sinc3 output (sigma-delta) or the second accumulator (incremental) |
| valid | output | high for one clock with each new word |
| rst | output | integrator reset for the analog core |

An incremental word D after N cycles gives the input as 2 D / (N (N - 1)) times the feedback level of
1.25 V (Cd1/Cs1 times vrefp - vrefn). A sinc3 word gives it as D / 2^21 times the same level.

## Use

The project needs `signoff`, the sign-off command installed on these machines, and ngspice 45, Icarus
Verilog, the OpenROAD flow scripts in `$FLOW_HOME` and the SKY130 kit in `$PDK_ROOT`, all found on
PATH. Only a run whose last line is SIGNOFF PASS is signed off. CI's run now ends with SIGNOFF OPEN, which means every
failing item is listed in `signoff/pending`, so this revision is not signed off.

On a fresh machine these two commands do all the set-up:

    make convert     # one incremental conversion at +0.4 V on transistors at tt, prints the result
    make test        # installs the Python packages and passes the unit tests

`make layout` draws integrator1, `make extract` extracts it, `make BENCH` runs one bench at the typical
corner (`CORNER=ss_cold` for another), `make logic` the decimator's self-checking bench, `make signoff`
the whole sign-off as CI runs it, and `make incremental-full-scale` a conversion at +0.95 V, outside
CI.

## Run time

The whole `.ci/run` in a fresh clone with an empty HOME took 28 min of wall time and 118 min of CPU
time (117 min user, 1 min system, as `.ci/run` prints them) on an 8-core machine of this project.
The sigma-delta run (392 cycles) was the longest single job. On a 2-core machine it should take about
60 min, within the 120 min that CI allows; that figure is an estimate from the CPU time and was not
measured. With the extracted integrator1 in the whole-circuit benches the first 2 us of the
incremental run at tt took 525 s against 122 s on the schematic (both with a bootstrapped switch then
being reworked, not the one in this revision), which would take CI far past its CPU time.
