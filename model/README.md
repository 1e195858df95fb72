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

| Name | Unit | Meaning |
|---|---|---|
| ota1_gain_db, ota2_gain_db | dB | loaded DC gain |
| ota1_ugf_mhz, ota2_ugf_mhz | MHz | loaded unity-gain frequency in phi2 |
| ota1_beta, ota2_beta | | feedback factor in phi2, Ci over everything on the virtual ground |
| ota1_slew_up_v_per_us, ota1_slew_down_v_per_us (and ota2) | V/us | slew rate of one output, rising and falling |
| ota1_swing_v, ota2_swing_v | V | differential peak output range |
| ota1_white_nv, ota2_white_nv | nV/rtHz | white input-referred density, differential |
| ota1_flicker_nv_1khz, ota2_flicker_nv_1khz | nV/rtHz | flicker part of the input-referred density at 1 kHz |
| comparator_threshold_uv | uV | summing-node difference from which the decision is high |
| temperature_c | C | corner temperature |
| window_ns | ns | integration window, phi2d rising to phi2 falling |
| reference_v | V | vrefp - vrefn |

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
