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

    x1 target = leak1 x1 + gain1 (b1u (u + e1) - b1v Vref v)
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
| OTA1 thermal (estimate) | e1, S (pi/2) beta fu ((Cs1 + Cd1)/Cs1)^2 per sample | white density, ugf, beta |
| OTA1 flicker (estimate) | e1, K/f with K = S(1 kHz) 1 kHz ((Cs1 + Cd1)/Cs1)^2 | flicker density |
| kT/C and OTA2, second integrator | e2 at x2, the same forms with Cs2/Ci2 | temperature, OTA2 densities |
| kT/C, summer | summing node, 2 kT over the summer's capacitance | temperature |
| comparator threshold | summing node | threshold |

ngspice has no periodic noise analysis, so the OTA's sampled thermal noise is its white density over
the closed-loop noise bandwidth of the integrating phase, folded into fs/2. Every OTA noise figure is
an estimate and is printed with `_estimate` in its name.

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
| ota1_ugf_mhz, ota2_ugf_mhz | MHz | loaded unity-gain frequency in phi2 | the same ac run |
| ota1_beta, ota2_beta | | feedback factor in phi2, Ci over everything on the virtual ground | virtual ground over output at 100 kHz in the same run |
| ota1_slew_up_v_per_us, ota1_slew_down_v_per_us (and ota2) | V/us | slew rate of one output, rising and falling | model_ota1_slew.sp, model_ota2_slew.sp: a 0.4 V step at the amplifier's inputs, slope between the 50 and 75 % points |
| ota1_swing_v, ota2_swing_v | V | differential output at which the loaded DC gain has fallen 20 dB below its value at 0.1 V | the ac run repeated with the output held at 0.1 to 1.6 V |
| ota1_white_nv, ota2_white_nv | nV/rtHz | white input-referred density, differential | .noise at 1 MHz, the amplifier's devices only, thermal part, over the closed-loop gain from the input |
| ota1_flicker_nv_1khz, ota2_flicker_nv_1khz | nV/rtHz | flicker part of the input-referred density at 1 kHz | .noise at 1 kHz, the devices' flicker parts |
| comparator_threshold_uv | uV | summing-node difference from which the decision is high | benches/model_comparator.sp: eight levels 5 uV apart on the summing nodes, x1 and x2 at zero, clocked by the clock generator |
| temperature_c | C | corner temperature | the corner |
| window_ns | ns | integration window, phi2d rising to phi2 falling | the same comparator run |
| reference_v | V | vrefp - vrefn | the corner |

The amplifiers are simulated from their schematics (cells/ota1.spice and the network of
cells/int1_network.spice, and integrator2's cell), because the probes break the loop inside the cell.
The whole-circuit runs use the extracted integrator1. .noise runs on the default solver, since KLU
breaks it, and counts only the amplifier's devices, as the switches' noise is the kT/C term. Gain
compression below the swing is not modelled: the feedforward topology keeps the signal out of the
integrators, which carry mostly quantization noise.

## Figures

| Figure | Method |
|---|---|
| sd_peak_sndr_db | 16 amplitudes from -40 to 0 dBFS (1 V peak differential), coherent tone near 2.5 kHz, 65536 samples after 1024 of warm-up, 4-term Blackman-Harris window, band 0 to 20 kHz, highest SNDR of the sweep, with the amplitude it is at (a noise-limited loop peaks at 0 dBFS) |
| inc512_inl_lsb | 1025 DC levels from -1 to +1 V, one 512-cycle conversion each with its noise, largest deviation from the best-fit line, 1 LSB = 2 V / 2^14 |
| inc512_inl_noiseless_lsb | the same without noise |
| inc128_result_mv | +0.4 V, 128 cycles, nominal capacitors and no noise, as the transistor run has them |

SNDR is measured on the bit stream, because the sinc3 filter alone droops by 11.8 dB at 20 kHz.

Results of the ideal loop (tests/test_model.py):

| Case | Figure |
|---|---|
| linearised quantizer, sine as large as the 1-bit step | 100.4 dB SQNR against 100.2 dB (Data Converters 1, section 4.1) |
| 1-bit loop, peak SQNR | 86.2 dB at -3 dBFS |
| 512-cycle INL | 0.32 LSB best-fit, 0.40 LSB endpoint |
| +0.4 V at 128 cycles | word 2600, error 0.148 mV, equal to the residue 2 x2[N] / (b1u b2 N (N - 1)) |

The incremental and sinc3 words of the model equal those of `rtl/decimator.sv` under Icarus for the
same bit stream.

Results of the model bench at the four corners, from the fresh-clone CI run of this revision
(`signoff run signoff/alster.toml`, bench model, parameters from the corner's block simulations):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sd_peak_sndr_db | 83.64 | 82.84 | 84.20 | 84.16 |
| inc512_inl_lsb | 0.53 | 0.67 | 0.53 | 0.53 |
| agreement.difference_mv (bench agreement) | 0.31 | 0.62 | 0.31 | 0.62 |

The OTA noise in these figures is an estimate. At ss_hot the in-band input-referred noise is
19.7 uV of kT/C from the first integrator, and an estimated 22.7 uV of OTA1 thermal and 11.6 uV of
OTA1 flicker noise.
