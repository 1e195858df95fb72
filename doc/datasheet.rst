alster-dualmode
===============

alster-dualmode is a dual-mode converter core for SKY130. One fully differential second-order
switched-capacitor modulator with a 1-bit quantizer, in the low-distortion feedforward topology, runs
at 5.12 MHz either as a sigma-delta audio converter (OSR 128, sinc3 decimation) or as an incremental
converter for DC measurement. The input is fed forward to the quantizer, so the integrators carry
mostly quantization noise.

Design
------

::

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

The loop follows x1[n+1] = x1[n] + 0.2 u[n] - 0.25 v[n], x2[n+1] = x2[n] + 0.4 x1[n] and
v[n] = sign(u[n] + 10 x1[n] + 12.5 x2[n]). The input and the DAC have their own capacitors (Cs1 1 pF,
Cd1 1.25 pF per side), so the feedback level is 1.25 V for a 1 V reference pair and the whole 1 V peak
differential full scale stays inside the loop's stable range. Both integrators integrate in phi2 and
hold in phi1. The comparator sums u, x1 and x2 on a passive capacitor network and decides at the end
of phi1. The DAC switches close only after the decision is complete.

In sigma-delta mode the loop runs freely and the decimator forms a sinc3 filter that decimates by 128.
A sinc3 word D gives the input as D / 2^21 times the feedback level. In incremental mode the decimator
asserts rst for one clock period before each conversion, which clears both integrators, and reads its
second accumulator after conv_len cycles. An incremental word D after N cycles gives the input as
2 D / (N (N - 1)) times the feedback level.

With chop_en high, incremental mode chops the first OTA. An input chopper between the summing nodes and
the OTA's input pair and an output chopper between the OTA's outputs and x1 cross both sides together,
so that every OTA device lies between them while Ci1, the sampling network and the CMFB stay outside.
The decimator's chop output follows + - - + from the first accumulated bit of each conversion. The
second accumulator weighs cycle k by N - 1 - k, and that sequence makes the weighted sum of a constant
OTA offset zero whenever N is a multiple of 4, and at most one cycle's weight otherwise. The chopper
state and the reset change only early in phi1, after phi2 has fallen and before phi2d rises, from
latches inside integrator1, so no flip lands inside an integration. Sigma-delta mode is not chopped.

The analog blocks are hand-written ngspice subcircuits on kit transistors and cap_mim_m3_1 capacitors.
The decimator is synthesisable SystemVerilog.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - clockgen
     - non-overlapping phases phi1 (clk high) and phi2 (clk low), delayed phi1d and phi2d, complements
       and the comparator strobe
   * - bootswitch
     - clock-bootstrapped NMOS input switch, one per side, sampling onto Cs1 on phi1d
   * - integrator1
     - folded-cascode OTA with switched-capacitor common-mode feedback, input and output choppers
       with their latches, Cs1, Cd1 and Ci1 (5 pF per side), DAC switches, reset switches
   * - integrator2
     - the same topology at about a quarter of the current, Cs2 0.2 pF and Ci2 0.5 pF per side
   * - comparator
     - passive summer, preamplifier, StrongARM latch, gating that keeps dp and dn low until a decision
       is complete
   * - decimator
     - three 24-bit accumulators, three differentiators in sigma-delta mode, conversion counter

Ports
-----

The analog core is the subcircuit modulator in cells/modulator.spice.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vinp, vinn
     - input
     - differential input around vcm, 1 V peak differential full scale
   * - vrefp, vrefn, vcm
     - input
     - 1.4 V, 0.4 V and 0.9 V references
   * - ibias1, ibias2
     - input
     - 10 uA each, sunk into the block from a source at vdd
   * - clk
     - input
     - 5.12 MHz, 50 % duty
   * - rst
     - input
     - integrator reset from the decimator, one clock period before each incremental conversion,
       latched in phi1
   * - chop
     - input
     - first OTA's chopper state from the decimator, 0 straight, latched some 10 to 32 ns into phi1
   * - dp, dn
     - output
     - comparator decision, v = +1 when dp is high

The decimator is the module decimator in rtl/decimator.sv.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk, rst_n
     - input
     - clock, asynchronous reset (active low)
   * - mode
     - input
     - 0 sigma-delta, 1 incremental
   * - chop_en
     - input
     - 1 chops the first OTA in incremental mode
   * - conv_len[9:0]
     - input
     - incremental conversion length N, 2 to 1023 cycles
   * - v
     - input
     - comparator bit (dp), sampled on the rising edge of clk
   * - data[23:0]
     - output
     - signed word, the sinc3 output (sigma-delta) or the second accumulator (incremental)
   * - valid
     - output
     - high for one clock with each new word
   * - rst
     - output
     - integrator reset for the analog core
   * - chop
     - output
     - chopper state for the analog core, registered on the rising edge of clk, 0 during rst, in
       sigma-delta mode and with chop_en low, else + - - + from the first accumulated bit (1 is -)

Timing
------

The clock period is 195.3 ns. phi1 is high while clk is high and phi2 while clk is low, with a
non-overlap gap between them. Cs1 samples the input while phi1d is high. The comparator is strobed as
phi1 falls. The integration window runs from phi2d rising to phi2 falling and must be at least 85 ns
for the first integrator to settle. The bootstrapped switch must be off before the bottom plates move,
so phi1d falls before phi2 rises.

The times below are at the 50 % points, from the clockgen bench (schematic) run as
``signoff sim signoff/alster.toml clockgen --corner CORNER``, one corner at a time.

.. list-table::
   :header-rows: 1

   * - Interval (ns)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - phi1 falling to phi2 rising (gap)
     - 3.47
     - 4.74
     - 5.44
     - 2.67
   * - phi2 falling to phi1 rising (gap)
     - 3.50
     - 4.78
     - 5.48
     - 2.69
   * - phi2d rising to phi2 falling (integration window)
     - 93.2
     - 91.5
     - 90.7
     - 94.3
   * - phi1 falling to strobe rising
     - 0.29
     - 0.40
     - 0.50
     - 0.20
   * - phi1d falling to phi2 rising
     - 2.49
     - 3.42
     - 3.93
     - 1.90

Results
-------

The table is generated by ``make results-table`` (doc/results_table.py) from the values.csv of the
sign-off run of this revision in a fresh clone (``.ci/run``, which runs
``signoff run signoff/alster.toml``). Limits are the specification's and the project's. Where a row
runs at both ends of supply and temperature, the tt column gives the range over those points and the
worst names its point. The source column says whether a figure comes from the model, the schematic
or the extracted layout, and the bench column names the bench of that run that made it. The model's
OTA noise terms are estimates from .noise, since ngspice has no periodic noise analysis. Three rows
are missed, each listed in signoff/pending with its attempts: the bootstrapped switch's largest
device voltage, the chopped residual and the error of the phi1 in which the choppers flip. Both goals
are missed too: the incremental error plus the unchopped offset's bound reads 6.278 mV against 6 mV,
and plus the chopped residual's bound 1.154 mV against 1 mV. The stretch SNDR row is missed at every
corner and gates nothing.

.. include:: results_table.rst

Incremental mode is chopped. The table gives, per corner, the first integrator's unchopped offset
and chopped residual (mean plus and minus 3 sigma of the same 30 mismatch samples of int1_offset, one
transient each, extracted cell) and the chopped incremental error at +0.4 V over 128 cycles (the
incremental bench, whole circuit with the extracted integrator1), from the same sign-off run. The
corners reuse the same 30 seeds, so they are one draw of devices seen at four corners.

.. list-table::
   :header-rows: 1

   * - Figure (mV)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - unchopped offset, 3-sigma bounds
     - -4.664, +5.803
     - -4.686, +5.749
     - -4.631, +5.725
     - -4.652, +5.822
   * - chopped residual, 3-sigma bounds
     - -0.505, -0.249
     - -0.499, -0.161
     - -0.698, +0.144
     - -0.628, -0.307
   * - chopped incremental error at +0.4 V, result less input
     - -0.148 (word 2600)
     - -0.148 (word 2600)
     - -0.148 (word 2600)
     - -0.455 (word 2598)

The model's block parameters at each corner, copied from the parameters.json that the same run's
model bench wrote at each corner (schematic amplifiers held in phi2, the comparator and clock
generator from the cell netlist, the first integrator's offsets from the offset bench on the
extracted cell without mismatch). The unity-gain frequency is the DC gain times the -3 dB frequency,
and the feedback factor includes the pair's input capacitance:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - OTA1 loaded DC gain (dB)
     - 77.58
     - 74.43
     - 78.97
     - 77.69
   * - OTA1 unity-gain frequency (MHz)
     - 100.7
     - 75.46
     - 114.6
     - 139.9
   * - OTA1 feedback factor
     - 0.5819
     - 0.5868
     - 0.5745
     - 0.5735
   * - OTA1 slew rising (V/us)
     - 23.39
     - 18.98
     - 20.24
     - 26.91
   * - OTA1 slew falling (V/us)
     - 23.82
     - 18.49
     - 22.33
     - 29.21
   * - OTA1 swing, differential (V)
     - 0.8413
     - 0.6135
     - 0.8734
     - 1.045
   * - OTA1 white noise (nV/rtHz)
     - 9.848
     - 12.31
     - 7.456
     - 7.846
   * - OTA1 flicker at 1 kHz (nV/rtHz)
     - 67.17
     - 69.5
     - 58.24
     - 61.03
   * - first integrator offset without mismatch, unchopped (mV)
     - 0.02651
     - -0.007517
     - 0.01149
     - 0.04773
   * - first integrator chopped residual without mismatch (mV)
     - -0.3813
     - -0.3434
     - -0.3287
     - -0.4659
   * - OTA2 loaded DC gain (dB)
     - 62.46
     - 59.57
     - 65.33
     - 62.89
   * - OTA2 unity-gain frequency (MHz)
     - 102
     - 76.19
     - 101.1
     - 132.2
   * - OTA2 feedback factor
     - 0.6345
     - 0.6323
     - 0.6445
     - 0.6329
   * - OTA2 slew rising (V/us)
     - 29.63
     - 20.7
     - 23.14
     - 38.46
   * - OTA2 slew falling (V/us)
     - 30.23
     - 22.96
     - 22.89
     - 35.3
   * - OTA2 swing, differential (V)
     - 0.9769
     - 0.7361
     - 0.9989
     - 1.161
   * - OTA2 white noise (nV/rtHz)
     - 26.87
     - 34.64
     - 21.82
     - 22.13
   * - OTA2 flicker at 1 kHz (nV/rtHz)
     - 620.4
     - 647.6
     - 590
     - 603
   * - comparator threshold at the summing node (uV)
     - 0
     - 0
     - 0
     - 0
   * - integration window (ns)
     - 93.23
     - 91.53
     - 90.73
     - 94.27

Curves
------

.. figure:: plots/int1_settle.png

   First integrator settling at tt, from its extracted layout with the other blocks schematic
   (``signoff sim signoff/alster.toml int1_settle --corner tt --out build/signoff/plots_int1_settle``).
   x1 steps by 0.5 V differential in one long integration phase, after the phi1 in which both
   choppers flip with x1 at 0.5 V. The lower panel is the error against
   the final value, with the 0.05 % limit dashed.

.. figure:: plots/ota1_loop.png

   First OTA differential loop gain in the phi2 network, schematic, tt
   (``signoff sim signoff/alster.toml ota1_loop --corner tt --out build/signoff/plots_ota1_loop``).
   The row's figure is the smallest margin of the phi1, early phi1 and phi2 networks, 71.7 deg in
   early phi1 at tt, with both choppers in the network, held straight.

.. figure:: plots/ota2_loop.png

   Second OTA differential loop gain in the phi2 network, schematic, tt
   (``signoff sim signoff/alster.toml ota2_loop --corner tt --out build/signoff/plots_ota2_loop``).
   The row's figure is the smallest margin of the four states, 83.7 deg at tt.

The model curves below are drawn by doc/plots/model_curves.py from the parameters.json that the
model bench writes at ss_hot, the corner of the lowest peak SNDR
(``signoff sim signoff/alster.toml model --corner ss_hot --out build/signoff/plots_model``, run by
``make plots``), with the seeds, record and sweeps of model/run.py, so their peak SNDR and INL equal
the model bench's figures at that corner. The OTA noise in the model is an estimate from .noise.

.. figure:: plots/sd_sndr.png

   Sigma-delta SNDR in 20 kHz against input amplitude, model at ss_hot, with the peak marked
   (``make plots``).

.. figure:: plots/sd_spectrum.png

   Bit stream spectrum at the peak amplitude, 65536 samples with a 4-term Blackman-Harris window,
   0 dBFS for a 1 V peak sine, model at ss_hot, with the 20 kHz band shaded (``make plots``).

.. figure:: plots/inc512_inl.png

   Incremental INL at 512 cycles against a best-fit line over 1025 DC levels, with and without noise,
   model at ss_hot (``make plots``).

.. figure:: plots/integrator1_layout.png

   integrator1 as drawn by layout/integrator1.tcl (``make plots-layout``).

Power by block
--------------

``make power-by-block`` runs the whole circuit in sigma-delta mode at -0.25 V, tt, with integrator1
from its extracted layout and the other blocks schematic, and each block fed from its own 0 V source
off vdd (benches/power_by_block.sp, recorded in doc/runs/power_by_block.txt, this revision). The averages are taken
over 20 clock periods after 12 periods of warm-up. Each integrator's figure includes its 10 uA bias
current.

.. list-table::
   :header-rows: 1

   * - Block
     - Supply current (uA)
     - Power at 1.8 V (uW)
     - Share
   * - integrator1
     - 341.3
     - 614.3
     - 74.5 %
   * - integrator2
     - 83.7
     - 150.6
     - 18.3 %
   * - clockgen
     - 20.7
     - 37.3
     - 4.5 %
   * - comparator
     - 10.0
     - 18.0
     - 2.2 %
   * - bootswitch, both sides
     - 2.3
     - 4.1
     - 0.5 %
   * - reset and chop buffers
     - 0.0009
     - 0.002
     - 0.0 %
   * - total
     - 457.9
     - 824.2
     -

The total equals the supply's own current in the same run and is within 0.01 % of the sd_mode bench's
0.824 mW, the supply power row's figure over the last 256 cycles of a 392-cycle run. In sigma-delta
mode the choppers stay straight, while their latches still switch with phi1, inside integrator1's
figure.

Area
----

Only integrator1 is drawn. It measures about 165 by 348 um (57,571 um2, signoff/integrator1.toml).
The other blocks have no layout, so the area of the whole core is not known.
