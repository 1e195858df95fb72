# doc/plots/ota1_loop.png and ota2_loop.png from the runs `signoff sim signoff/alster.toml ota1_loop (ota2_loop) --corner tt --out build/signoff/plots_ota1_loop (plots_ota2_loop)` (make plots)
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def loop_gain(path):
    # wrdata writes the frequency before each vector: frequency dB frequency degrees
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 10:
        raise ValueError(f"{path} does not hold loop gain magnitude and phase against frequency")
    frequency, magnitude, phase = data[:, 0], data[:, 1], data[:, 3]
    if not np.all(np.diff(frequency) > 0):
        raise ValueError(f"{path} has frequencies out of order")
    return frequency, magnitude, phase


def crossover(frequency, magnitude, phase):
    """First fall through 0 dB, log interpolation as in the loop benches, and the phase margin there."""
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if falls.size == 0:
        raise ValueError("the loop gain never falls through 0 dB")
    i = falls[0]
    fraction = magnitude[i] / (magnitude[i] - magnitude[i + 1])
    at = frequency[i] * (frequency[i + 1] / frequency[i]) ** fraction
    return at, 180 + phase[i] + fraction * (phase[i + 1] - phase[i])


def plot(path, png, title):
    frequency, magnitude, phase = loop_gain(path)
    at, margin = crossover(frequency, magnitude, phase)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.semilogx(frequency, magnitude, color="tab:blue", linewidth=1)
    top.axhline(0, color="gray", linestyle="--", linewidth=0.8)
    top.axvline(at, color="tab:red", linestyle=":", linewidth=0.8)
    top.plot([at], [0], "o", color="tab:red", markersize=4)
    top.annotate(f"crossover {at / 1e6:.1f} MHz", (at, 0), xytext=(-6, 8), textcoords="offset points",
                 ha="right", fontsize=8)
    top.set_ylabel("loop gain (dB)")
    top.set_title(title, fontsize=10)

    bottom.semilogx(frequency, phase, color="tab:blue", linewidth=1)
    bottom.axhline(-180, color="gray", linestyle="--", linewidth=0.8)
    bottom.axvline(at, color="tab:red", linestyle=":", linewidth=0.8)
    bottom.annotate("", xy=(at, -180), xytext=(at, margin - 180),
                    arrowprops={"arrowstyle": "<->", "color": "tab:red", "linewidth": 0.8})
    bottom.annotate(f"margin {margin:.1f} deg", (at, margin / 2 - 180), xytext=(6, 0),
                    textcoords="offset points", va="center", fontsize=8)
    bottom.set_ylim(-200, 20)
    bottom.set_yticks([-180, -135, -90, -45, 0])
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
        axes.tick_params(labelsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.99, 0.01, f"run {path}", ha="right", fontsize=6, color="gray")
    figure.savefig(png)
    plt.close(figure)
    return at, margin


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="loop gain magnitude and phase of one state")
    parser.add_argument("data", help="wrdata file of the loop bench: dB and degrees against frequency")
    parser.add_argument("png")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()
    try:
        at, margin = plot(args.data, args.png, args.title)
    except (OSError, ValueError) as problem:
        sys.exit(f"loop_png.py: {problem}")
    print(f"{args.png}: crossover {at / 1e6:.2f} MHz, phase margin {margin:.2f} deg")
