# doc/plots/sd_sndr.png, sd_spectrum.png and inc512_inl.png from the model parameters file that make plots names in MODEL_PARAMETERS (no simulation run)
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.signal import windows  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from model import figures, modulator, run  # noqa: E402
from model.parameters import ParameterError  # noqa: E402

SIZE = {"figsize": (6, 4), "dpi": 100}
INL_LIMIT_LSB = 2
SNDR_LIMIT_DB = 78


def spectrum_dbfs(column):
    """Blackman-Harris windowed spectrum, 0 dBFS for a 1 V peak sine on a bin."""
    window = windows.blackmanharris(column.size, sym=False)
    magnitude = np.abs(np.fft.rfft(column * window))
    frequency = np.arange(magnitude.size) * modulator.CLOCK_HZ / column.size
    return frequency, 20 * np.log10(np.maximum(magnitude, 1e-30) / (run.FULL_SCALE_V * window.sum() / 2))


def inl_curves(corner):
    """Deviation from the best-fit line in LSB at 512 cycles, with and without noise, as model/run.py takes them."""
    levels, noisy, quiet = run.inl_sweep(corner)
    curves = {}
    for label, conversion in (("with noise", noisy), ("noiseless", quiet)):
        deviation = figures.inl_deviation(levels, conversion.volts, run.LSB_V, "best-fit")
        curves[label] = (deviation, float(np.abs(deviation).max()))
    return levels, curves


def finish(figure, png, parameters):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.99, 0.01, f"parameters {parameters}", ha="right", fontsize=6, color="gray")
    figure.savefig(png)


def plot_sndr(sndr, peak_index, name, parameters, png):
    dbfs = np.array(run.AMPLITUDES_DBFS, dtype=float)
    figure, axes = plt.subplots(**SIZE)
    axes.plot(dbfs, sndr, "o-", color="tab:blue", markersize=3, linewidth=1)
    axes.plot([dbfs[peak_index]], [sndr[peak_index]], "o", color="tab:red", markersize=6, fillstyle="none")
    axes.annotate(f"peak {sndr[peak_index]:.1f} dB at {dbfs[peak_index]:g} dBFS", (dbfs[peak_index], sndr[peak_index]),
                  xytext=(dbfs[peak_index] - 12, sndr[peak_index]), ha="right", va="center", fontsize=8,
                  arrowprops={"arrowstyle": "-", "color": "tab:red", "linewidth": 0.6})
    axes.axhline(SNDR_LIMIT_DB, color="gray", linestyle="--", linewidth=0.8)
    axes.annotate(f"{SNDR_LIMIT_DB} dB limit", (dbfs[0], SNDR_LIMIT_DB), xytext=(0, 3), textcoords="offset points",
                  fontsize=8)
    axes.set_xlabel("input amplitude (dBFS, 1 V peak differential)")
    axes.set_ylabel("SNDR in 20 kHz (dB)")
    axes.set_title(f"Sigma-delta SNDR, model, {name}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.tick_params(labelsize=8)
    finish(figure, png, parameters)
    plt.close(figure)


def plot_spectrum(column, sndr, dbfs, name, parameters, png):
    frequency, level = spectrum_dbfs(column)
    figure, axes = plt.subplots(**SIZE)
    axes.semilogx(frequency[1:], level[1:], color="tab:blue", linewidth=0.5)
    axes.axvspan(frequency[1], modulator.BAND_HZ, color="tab:green", alpha=0.1, linewidth=0)
    axes.axvline(modulator.BAND_HZ, color="tab:green", linestyle="--", linewidth=0.8)
    axes.annotate("20 kHz", (modulator.BAND_HZ, -20), xytext=(4, 0), textcoords="offset points", fontsize=8)
    axes.set_xlim(frequency[1], modulator.CLOCK_HZ / 2)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(f"Bit stream spectrum at {dbfs:g} dBFS, SNDR {sndr:.1f} dB, model, {name}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.tick_params(labelsize=8)
    finish(figure, png, parameters)
    plt.close(figure)


def plot_inl(levels, curves, name, parameters, png):
    figure, axes = plt.subplots(**SIZE)
    for (label, (deviation, largest)), color in zip(curves.items(), ("tab:blue", "tab:orange")):
        axes.plot(levels, deviation, color=color, linewidth=0.6, label=f"{label}, largest {largest:.2f} LSB")
    for limit in (INL_LIMIT_LSB, -INL_LIMIT_LSB):
        axes.axhline(limit, color="gray", linestyle="--", linewidth=0.8)
    axes.set_ylim(-1.5 * INL_LIMIT_LSB, 1.5 * INL_LIMIT_LSB)
    axes.set_xlabel("input (V, differential)")
    axes.set_ylabel("INL (LSB at 14 bits)")
    axes.set_title(f"Incremental INL at {run.INL_CYCLES} cycles, best-fit line, model, {name}", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(True, linewidth=0.3)
    axes.tick_params(labelsize=8)
    finish(figure, png, parameters)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's SNDR, spectrum and INL curves at one corner")
    parser.add_argument("parameters", help="JSON table of corners, as model/run.py reads it")
    parser.add_argument("folder", help="folder for the PNG files")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.folder)
    try:
        name, corner = run.read_corner(args.parameters, args.corner)
        loop = modulator.Loop.from_corner(corner, mismatch_seed=run.MISMATCH_SEED)
        record, _, _, sndr = run.sd_sweep(loop)
        peak_index, best = figures.peak(sndr)
        if peak_index == len(sndr) - 1:
            raise figures.MeasurementError("the SNDR peaks at the largest amplitude, so the sweep does not bracket it")
        levels, curves = inl_curves(corner)
    except (OSError, ValueError, ParameterError) as problem:
        print(f"model_curves.py: {problem}", file=sys.stderr)
        return 1

    plot_sndr(sndr, peak_index, name, args.parameters, folder / "sd_sndr.png")
    plot_spectrum(record[:, peak_index], best, run.AMPLITUDES_DBFS[peak_index], name, args.parameters,
                  folder / "sd_spectrum.png")
    plot_inl(levels, curves, name, args.parameters, folder / "inc512_inl.png")
    print(f"model curves, corner {name} of {args.parameters}: peak SNDR {best:.2f} dB at "
          f"{run.AMPLITUDES_DBFS[peak_index]:g} dBFS, INL {curves['with noise'][1]:.3f} LSB "
          f"({curves['noiseless'][1]:.3f} LSB noiseless)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
