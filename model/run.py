import argparse
import json
import math
import os
import pathlib
import sys
import time

import numpy as np

# run as a file (python3 model/run.py) as well as a module
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import figures, modulator  # noqa: E402
from model.parameters import Corner, ParameterError  # noqa: E402

MISMATCH_SEED = 1
NOISE_SEED = 2

RECORD = 2 ** 16
WARMUP = 1024
TONE_HZ = 2.5e3
AMPLITUDES_DBFS = (-40, -30, -20, -15, -12, -10, -8, -6, -5, -4, -3, -2, -1.5, -1, -0.5, 0)
FULL_SCALE_V = 1.0

INL_CYCLES = 512
INL_LEVELS = 1025
LSB_V = 2.0 / 2 ** 14
AGREEMENT_CYCLES = 128
AGREEMENT_V = 0.4

NOTES = (
    f"capacitor mismatch seed {MISMATCH_SEED}, noise seed {NOISE_SEED}",
    f"SNDR over {len(AMPLITUDES_DBFS)} amplitudes up to 0 dBFS of {FULL_SCALE_V:g} V peak, {RECORD} samples, "
    f"4-term Blackman-Harris window, band 0 to {modulator.BAND_HZ / 1e3:g} kHz",
    f"INL over {INL_LEVELS} DC levels at {INL_CYCLES} cycles against a best-fit line, "
    f"LSB 2 V over 2^14, one conversion a level with its noise",
    "the OTA noise terms are estimates from .noise densities, since ngspice has no periodic noise analysis, "
    "so every SNDR and INL figure holds an estimate",
    "incremental conversions run chopped, the product's incremental mode, and the unchopped figures "
    "hold the first OTA in one state",
    "inc128 is taken with nominal capacitors and no noise, with the first integrator's offset, release "
    "and chopped residual from its block simulation, as the transistor run has them",
)


def read_corner(path, name):
    with open(path) as handle:
        table = json.load(handle)
    if not isinstance(table, dict) or not table:
        raise ParameterError(f"{path} holds no table of corners")
    if name is None:
        if len(table) != 1:
            raise ParameterError(f"{path} holds corners {', '.join(sorted(table))}, name one with --corner")
        name = next(iter(table))
    if name not in table:
        raise ParameterError(f"no corner {name} in {path}")
    return name, Corner.from_figures(table[name])


def agreement_point(corner, volts=AGREEMENT_V, chopped=True):
    """A 128-cycle conversion like the transistor run, chopped, nominal capacitors and no noise."""
    quiet = modulator.Loop.from_corner(corner, mismatch_seed=None, noise=False)
    return modulator.incremental(quiet, [volts], AGREEMENT_CYCLES, chopped=chopped)


def sd_sweep(loop):
    """Bit streams of the amplitude sweep, the loop's run, the tone's bin and the SNDR of each amplitude."""
    band_bins = RECORD // (2 * modulator.OSR)
    tone_bin = figures.coherent_bin(TONE_HZ, modulator.CLOCK_HZ, RECORD)
    amplitudes = FULL_SCALE_V * 10 ** (np.array(AMPLITUDES_DBFS) / 20)
    record, result = modulator.sigma_delta(loop, amplitudes, RECORD, tone_bin, WARMUP, noise_seed=NOISE_SEED)
    return record, result, tone_bin, figures.sndr_db(record, tone_bin, band_bins)


def inl_sweep(corner, chopped=True, noiseless=True):
    """DC levels across full scale and their 512-cycle conversions, with noise and without."""
    levels = np.linspace(-FULL_SCALE_V, FULL_SCALE_V, INL_LEVELS)
    loop = modulator.Loop.from_corner(corner, mismatch_seed=MISMATCH_SEED)
    noisy = modulator.incremental(loop, levels, INL_CYCLES, noise_seed=NOISE_SEED + 1, chopped=chopped)
    if not noiseless:
        return levels, noisy, None
    # each level is one conversion, so its noise is in the first figure and left out of the second
    quiet = modulator.Loop.from_corner(corner, mismatch_seed=MISMATCH_SEED, noise=False)
    return levels, noisy, modulator.incremental(quiet, levels, INL_CYCLES, chopped=chopped)


def figures_of(corner):
    """Every printed figure of one corner, in order, with nothing printed until all are known."""
    loop = modulator.Loop.from_corner(corner, mismatch_seed=MISMATCH_SEED)
    lines = []

    # sigma-delta sweep, one pass over every amplitude
    record, run, tone_bin, sndr = sd_sweep(loop)
    index, best = figures.peak(sndr)
    # a noise-limited loop peaks at full scale, the largest input the specification allows
    lines.append(("sd_peak_sndr_db", best))
    lines.append(("sd_peak_amplitude_dbfs", AMPLITUDES_DBFS[index]))
    for dbfs, value in zip(AMPLITUDES_DBFS, sndr):
        lines.append((f"sd_sndr_db_at_{dbfs:+g}_dbfs".replace("+", "p").replace("-", "m").replace(".", "_"), value))
    lines.append(("sd_tone_hz", tone_bin * modulator.CLOCK_HZ / RECORD))
    lines.append(("sd_x1_peak_v", float(run.x1_peak.max())))
    lines.append(("sd_x2_peak_v", float(run.x2_peak.max())))

    # incremental linearity, one conversion for each level, chopped and beside it unchopped
    levels, noisy, quiet = inl_sweep(corner)
    lines.append(("inc512_inl_lsb", figures.inl_lsb(levels, noisy.volts, LSB_V, "best-fit")))
    lines.append(("inc512_inl_endpoint_lsb", figures.inl_lsb(levels, noisy.volts, LSB_V, "endpoint")))
    lines.append(("inc512_x2_peak_v", float(noisy.x2_peak.max())))
    lines.append(("inc512_inl_noiseless_lsb", figures.inl_lsb(levels, quiet.volts, LSB_V, "best-fit")))
    levels, noisy, _ = inl_sweep(corner, chopped=False, noiseless=False)
    lines.append(("inc512_inl_unchopped_lsb", figures.inl_lsb(levels, noisy.volts, LSB_V, "best-fit")))

    point = agreement_point(corner)
    lines.append(("inc128_word", int(point.word[0])))
    lines.append(("inc128_result_mv", float(point.volts[0]) * 1e3))
    lines.append(("inc128_error_mv", abs(float(point.volts[0]) - AGREEMENT_V) * 1e3))
    point = agreement_point(corner, chopped=False)
    lines.append(("inc128_unchopped_word", int(point.word[0])))
    lines.append(("inc128_unchopped_result_mv", float(point.volts[0]) * 1e3))

    # the first integrator's offset terms with nominal capacitors, the residual input-referred
    nominal = modulator.Loop.from_corner(corner, noise=False)
    lines.append(("ota1_release_x1_uv", nominal.release1 * 1e6))
    lines.append(("ota1_residual_mv", nominal.residual1 * 1e3))

    # in-band noise, input-referred
    for name, power in loop.inband_noise(modulator.CLOCK_HZ / RECORD).items():
        label = "_estimate" if name.startswith("ota") else ""
        lines.append((f"inband_{name}_uv{label}", math.sqrt(power) * 1e6))

    for name, value in lines:
        if not math.isfinite(value):
            raise figures.MeasurementError(f"{name} is not finite")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="the modulator model at one corner")
    parser.add_argument("parameters", help="JSON table of corners, each a table of block figures")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner to run (default SIGNOFF_CORNER, or the only one in the file)")
    args = parser.parse_args(argv)

    start = time.process_time()
    try:
        name, corner = read_corner(args.parameters, args.corner)
        lines = figures_of(corner)
    except (OSError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    print(f"model: corner {name}")
    for note in NOTES:
        print(f"model: {note}")
    for field, value in corner.figures().items():
        print(f"{field} = {value:g}")
    for field, value in lines:
        print(f"{field} = {value:.6g}")
    print(f"cpu_s = {time.process_time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
