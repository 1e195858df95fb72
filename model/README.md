# Modulator model

The model runs the loop's difference equations cycle by cycle in numpy, one column for each input
amplitude or DC level, so a sweep is one pass over the steps. `modulator.py` holds the loop, the
decimator's accumulators and sinc3 comb as `rtl/decimator.sv` has them, and the non-idealities
beside the equations they change. `figures.py` measures SNDR and INL. `run.py` gives the figures of
one corner.

    python3 model/run.py CORNERS.json --corner tt

CORNERS.json is a table of corners, each a table of the block figures below. A missing, unknown or
non-numeric figure stops the run with a non-zero exit and no figure. Without `--corner` the run takes
SIGNOFF_CORNER, or the only corner in the file.

## Loop

In phi1 the summer and comparator decide v[n] = +1 when
Cu u + C1 x1 + C2 x2 over the summer's total capacitance is at or above the comparator's threshold.
A tie decides high. In phi2 each integrator moves toward

    x1 target = leak1 x1 + gain1 (b1u (u + c Vos + r + e1) - b1v Vref v)
    x2 target = leak2 x2 + gain2 b2 x1 + e2

through slewing and one-pole settling within the integration window, and is clipped at its swing.
b1u, b1v and b2 are the mean of the two sides' Cs1/Ci1, Cd1/Ci1 and Cs2/Ci2, and a1 and a2 the summer's
C1/Cu and C2/Cu, each drawn unit by unit from the cap_mim_m3_1 card's matching (2.8 % over the square
root of the unit's area in um2) with a fixed seed. The decimator reads its words against the nominal
feedback level, 1.25 times vrefp - vrefn.

| Term | Equation it enters | From |
|---|---|---|
| finite DC gain | leak = (1 + (Ci + Cp)/(Ci A)) / (1 + 1/(A beta)), gain = 1 / (1 + 1/(A beta)) | gain, beta (which fixes Cp) |
| settling | slewing at the sum of the per-side up and down rates, then exp(-t/tau), tau = 1/(2 pi beta fu) | ugf, beta, slew, window |
| clipping | x held within plus and minus the swing | swing |
| kT/C, first integrator | e1, 4 kT (Cs1 + Cd1) / Cs1^2 per sample | temperature |
| OTA1 thermal (estimate) | e1 times c, S (pi/2) beta fu ((Cs1 + Cd1)/Cs1)^2 per sample | white density, ugf, beta |
| OTA1 flicker (estimate) | e1 times c, K/f with K = S(1 kHz) 1 kHz ((Cs1 + Cd1)/Cs1)^2 | flicker density |
| kT/C and OTA2, second integrator | e2 at x2, the same forms with Cs2/Ci2 | temperature, OTA2 densities |
| kT/C, summer | summing node, 2 kT over the summer's capacitance | temperature |
| comparator threshold | summing node | threshold |
| first OTA's offset | x1, c Vos beside the input | first integrator offset |
| reset release | x1[0] = Vo Cp / Ci1 at the start of each conversion | first integrator offset, beta |
| chopped residual | x1, r beside the input in chopped cycles | chopped residual less the two terms above |

ngspice has no periodic noise analysis, so the OTA's sampled thermal noise is its white density over
the closed-loop noise bandwidth of the integrating phase, folded into fs/2. Every OTA noise figure is
an estimate and is printed with `_estimate` in its name.

## Chopping

In incremental mode the first OTA is chopped. Bit k of a conversion, counted from the first
accumulated bit, has the chopper state c[k] = +1 where k mod 4 is 0 or 3 and -1 otherwise (+ - - +
repeating, the decimator's chop output low for +). Sigma-delta mode and the unchopped figures hold
c = +1 and have no residual. The chopper turns the OTA's own noise over with its offset, so the
OTA1 thermal and flicker terms of e1 are multiplied by c and the kT/C term is not.

The OTA's offset Vo sits on the virtual ground in phi2, where the bottom plates of Cs1 and Cd1
arrive from vcmi, so Ci1 takes (Cs1 + Cd1) c Vo in every cycle. The offset therefore enters beside
the input as c Vos with

    Vos = (Cs1 + Cd1) / Cs1 Vo

which is the figure that the offset bench measures as the drift of x1 over b1u. The word weighs the
input of cycle k by N - 1 - k, so a sequence leaves

    2 / (N (N - 1)) sum (N - 1 - k) c[k]

of Vos. For + - - + this is zero at every N that is a multiple of 4 and at most one unit of the sum
otherwise. A sequence that slips by one cycle (+ + - -) leaves 2 / (N - 1) of it, and plain
alternation about 1 / (N - 1).

rst holds the summing nodes together. When it opens in state + in phi1, the OTA moves them apart by
Vo, and as only Ci1 and Cp hold them then, Ci1 gives up Cp Vo. x1 starts the conversion at

    x1[0] = Vo Cp / Ci1 = Vos Cs1 Cp / ((Cs1 + Cd1) Ci1)

with the sign of the offset, since the charge that Cs1 and Cd1 take from Ci1 in each phi2 is the
drift. This moves the result by 2 x1[0] / (b1u (N - 1)). Cp is everything on the virtual ground
besides Cs1, Cd1 and Ci1, Ci1 / beta - Ci1 - Cs1 - Cd1 from the measured beta, as in the finite-gain
term: mostly the input pair's gate capacitance, and the input chopper, the reset and bottom-plate
switches and the wiring. Only the part between the choppers, the gates, keeps its charge through
the flips. The rest is charged again at every flip and comes back over a sequence, so the term is
an upper bound and the residual takes up the difference at the corner.

The residual r is a constant, referred to the input and added in every chopped cycle. It is the
offset bench's chopped figure, which weighs the residual as a 128-cycle conversion does and holds
the release, less what the model's own sequence and release terms give at 128 cycles, so the
model's chopped 128-cycle offset equals the bench's figure and the release is counted once.

The model's x1 is the charge on Ci1 over Ci1. It leaves out the offset that the OTA shows at its
output, c Vo plus the switch and wiring share at each flip, which the comparator and Cs2 see. Over
+ - - + the second integrator sums it to zero at N a multiple of 4, and unchopped it would add
2 Vo / (b1u (N - 1)) to the result, 3.5 % of Vos at 128 cycles.

## Parameters

The model bench (`python3 benches/model_bench.py model`, the command of the bench `model` in
signoff/alster.toml) takes every parameter from block simulations at the same corner, through the
corner's header and cell netlist, writes them to parameters.json in its run folder, and prints them
as figures with the model's own. Any simulation that fails, stops early or leaves a figure out ends
the bench with a non-zero exit and no figure. The agreement bench (`... agreement`) makes the same
block simulations of its own.

| Name | Unit | Meaning | Block simulation |
|---|---|---|---|
| ota1_gain_db, ota2_gain_db | dB | loaded DC gain | benches/model_ota1.sp, model_ota2.sp: ac at 10 Hz of the amplifier held in phi2 with its network (ota1_probe, ota2_probe) |
| ota1_ugf_mhz, ota2_ugf_mhz | MHz | loaded unity-gain frequency in phi2, the DC gain times the dominant pole's -3 dB frequency | the same ac run, 10 Hz to 3 GHz, read by the bench script |
| ota1_beta, ota2_beta | | feedback factor in phi2, Ci over everything on the virtual ground | the same run at 100 kHz: the network's divider (summing node over output), with the amplifier's input capacitance (its gates' current over their voltage) added to the network's against Ci as drawn |
| ota1_slew_up_v_per_us, ota1_slew_down_v_per_us (and ota2) | V/us | slew rate of one output, rising and falling | model_ota1_slew.sp, model_ota2_slew.sp: a 0.4 V step at the amplifier's inputs, slope between the 50 and 75 % points |
| ota1_swing_v, ota2_swing_v | V | differential output at which the loaded DC gain has fallen 20 dB below its value at 0.1 V | the ac run repeated with the output held at 0.1 to 1.6 V |
| ota1_white_nv, ota2_white_nv | nV/rtHz | white input-referred density, differential | .noise at 1 MHz, the amplifier's devices only, thermal part, over the closed-loop gain from the input |
| ota1_flicker_nv_1khz, ota2_flicker_nv_1khz | nV/rtHz | flicker part of the input-referred density at 1 kHz | .noise at 1 kHz, the devices' flicker parts |
| ota1_offset_mv | mV | first integrator's offset referred to the input, unchopped, either sign | benches/int1_offset.sp: integrator1 alone with zero input, drift of x1 over eight unchopped cycles over b1u |
| ota1_chopped_mv | mV | chopped residual referred to the input, weighted as a 128-cycle conversion weighs it, reset release included | the same transient, eight chopped cycles after the unchopped ones |
| comparator_threshold_uv | uV | summing-node difference from which the decision is high | benches/model_comparator.sp: eight levels 5 uV apart on the summing nodes, x1 and x2 at zero, clocked by the clock generator |
| temperature_c | C | corner temperature | the corner |
| window_ns | ns | integration window, phi2d rising to phi2 falling | the same comparator run |
| reference_v | V | vrefp - vrefn | the corner |

The amplifiers are simulated from their schematics (cells/ota1.spice with both choppers of
cells/int1_chopper.spice held straight and the network of cells/int1_network.spice, and
integrator2's cell), because the probes break the loop inside the cell. The whole-circuit runs use
the extracted integrator1. The offset bench runs on the cell netlist, the extracted integrator1
unless the run asks for schematics, and without mismatch, since a command bench's header draws none.
.noise runs on the default solver, since KLU breaks it, and counts only the amplifier's devices, as
the switches' noise is the kT/C term. Gain compression below the swing is not modelled: the
feedforward topology keeps the signal out of the integrators, which carry mostly quantization noise.

The probe's source sits between the summing node and the input chopper, and the loop holds its
amplifier side still, so the summing node over the output is the network's divider alone and leaves
out the amplifier's input capacitance. Read that way, the first amplifier's feedback factor was 0.687 and put 0.03 pF
on the virtual ground where the input chopper and the pair's gates hold 1.33 pF a side (model bench,
tt, schematic). The bench script adds the input capacitance that the gates' current gives, taking
Ci at its drawn value, so the feedback factor is 0.582 at tt, and Cp below holds the gates.

The unity-gain frequency is the dominant pole's gain-bandwidth product, as the one-pole settling
term uses it, and not the 0 dB crossing. The bench script refuses a response that does not fall as
one pole for a decade past its -3 dB point. At ss_cold the low-Vt transmission gates that take Cs2
to vcm and to ota2's virtual ground in phi2 measure 6.2 kohm each at 0.9 V, so with Cs2 they put a
zero near 64 MHz, below the crossing. Above it Cs2 leaves the load, and the crossing rose from the
pole's 101 MHz to 162 MHz (model bench, ss_cold, schematic). The same gates give Cs2 a charge time
constant near 2.5 ns at that corner, well within the 90 ns window.

## Figures

| Figure | Method |
|---|---|
| sd_peak_sndr_db | 16 amplitudes from -40 to 0 dBFS (1 V peak differential), coherent tone near 2.5 kHz, 65536 samples after 1024 of warm-up, 4-term Blackman-Harris window, band 0 to 20 kHz, highest SNDR of the sweep, with the amplitude it is at (a noise-limited loop peaks at 0 dBFS) |
| inc512_inl_lsb | 1025 DC levels from -1 to +1 V, one chopped 512-cycle conversion each with its noise, largest deviation from the best-fit line, 1 LSB = 2 V / 2^14 |
| inc512_inl_noiseless_lsb | the same without noise |
| inc512_inl_unchopped_lsb | inc512_inl_lsb with the first OTA held in state + |
| inc128_result_mv | +0.4 V, 128 cycles, chopped, nominal capacitors and no noise, with the offset, release and residual terms, as the transistor run has them |
| inc128_unchopped_result_mv | the same unchopped, without the residual |
| ota1_release_x1_uv, ota1_residual_mv | x1[0] and r with nominal capacitors |

SNDR is measured on the bit stream, because the sinc3 filter alone droops by 11.8 dB at 20 kHz.

Results of the ideal loop (tests/test_model.py):

| Case | Figure |
|---|---|
| linearised quantizer, sine as large as the 1-bit step | 100.4 dB SQNR against 100.2 dB (Data Converters 1, section 4.1) |
| 1-bit loop, peak SQNR | 86.2 dB at -3 dBFS |
| 512-cycle INL | 0.32 LSB best-fit, 0.40 LSB endpoint |
| +0.4 V at 128 cycles | word 2600, error 0.148 mV, equal to the residue 2 x2[N] / (b1u b2 N (N - 1)) |
| 4 mV offset, 128 cycles at +0.4, -0.25 and +0.0123 V, unchopped | the word plus the residue moves by 4 mV within 1e-6 of it |
| the same, chopped + - - + | none of the offset left to rounding, the word unchanged |
| the same, + + - - | 1.57 % of the offset left |
| the same, + - + - | 0.79 % of the offset left |
| reset release, 4 mV offset, Cp 1.3 pF | x1[0] = 0.462 mV, the result moves by 36.4 uV |

The offset cases read the offset from the word plus the residue, which is exact in the ideal loop,
because a word is 0.15 mV at 128 cycles. The incremental and sinc3 words of the model equal those
of `rtl/decimator.sv` under Icarus for the same bit stream, and so does the chopper state of each
bit.

Results of the model bench at the four corners, from
`signoff sim signoff/alster.toml model --corner CORNER --schematic` (every block simulation on the
schematics, integrator1 with its choppers, parameters from the corner's block simulations):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sd_peak_sndr_db | 84.02 | 83.26 | 84.24 | 84.10 |
| inc512_inl_lsb (chopped) | 0.47 | 0.57 | 0.44 | 0.52 |
| inc512_inl_unchopped_lsb | 0.53 | 0.61 | 0.47 | 0.47 |
| inc128_result_mv (chopped), inc128_unchopped_result_mv | 399.852 | 399.852 | 399.852 | 399.852 |
| ota1_offset_mv | -0.038 | -0.055 | -0.026 | -0.033 |
| ota1_chopped_mv | -0.035 | -0.059 | -0.023 | -0.027 |
| ota1_beta | 0.582 | 0.587 | 0.574 | 0.573 |
| ota1_ugf_mhz | 100.7 | 75.5 | 114.6 | 139.9 |
| ota2_ugf_mhz | 102.0 | 76.2 | 101.1 | 132.2 |

The offsets have no mismatch, so both conversions give word 2600 at every corner. In the
fresh-clone CI run the model bench takes the offsets from the extracted cell (ota1_offset_mv +0.027,
-0.008, +0.011 and +0.048, ota1_chopped_mv -0.381, -0.343, -0.329 and -0.466 at the four corners),
and the model's 128-cycle word at +0.4 V reads 2598 chopped at every corner and 2602 unchopped
except 2600 at ss_hot. The noisy INL
moves by up to about 0.1 LSB with any small change of the loop (a 7 uV offset moved it by 0.06 LSB
at ss_cold, run by hand on that corner's parameters), so at 512 cycles it does not tell chopped from
unchopped. The offset bench adds about 15 s of CPU
to each model and agreement run, and the unchopped INL sweep about 0.2 s to the model's 4.4 s.

The OTA noise in these figures is an estimate. At ss_hot the in-band input-referred noise of
sigma-delta mode is 19.7 uV of kT/C from the first integrator, and an estimated 20.4 uV of OTA1
thermal and 11.6 uV of OTA1 flicker noise. The thermal estimate was 22.7 uV before the feedback
factor took in the pair's gates, which narrows the closed-loop noise bandwidth.
