# doc/plots/int1_settle.png from the run `signoff sim signoff/alster.toml int1_settle --corner tt --out build/signoff/plots_int1_settle` (make plots)
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")
LIMIT_PCT = 0.05


def measures(log):
    found = {}
    for line in pathlib.Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def waveform(path):
    # wrdata writes a time column before each vector: time x1 time phi2d time phi2
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 6 or len(data) < 10:
        raise ValueError(f"{path} does not hold x1, phi2d and phi2 against time")
    return data[:, 0], data[:, 1]


def plot(run, png, corner="tt"):
    folder = pathlib.Path(run) / "spec" / "int1_settle" / corner
    found = measures(folder / "run.log")
    missing = [name for name in ("tstep", "tend", "x85", "xfinal", "xbefore", "error_pct") if name not in found]
    if missing:
        raise ValueError(f"{folder / 'run.log'} lacks {', '.join(missing)}")
    time, x1 = waveform(folder / "int1_settle_x1.txt")

    start, end = found["tstep"], found["tend"]
    final_time = end - 2e-9
    # the plot stops at 200 ns, and the final value is read 2 ns before phi2 falls
    shown = (time >= start - 20e-9) & (time <= start + 200e-9)
    if not start + 85e-9 < final_time:
        raise ValueError("the 85 ns point lies outside the integration phase")
    if not shown.any():
        raise ValueError("no sample of x1 around the step")
    step = found["xfinal"] - found["xbefore"]
    error = 100 * (x1 - found["xfinal"]) / step
    nanoseconds = 1e9 * (time - start)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(nanoseconds[shown], x1[shown], color="tab:blue", linewidth=1)
    top.axhline(found["xfinal"], color="gray", linestyle="--", linewidth=0.8)
    top.plot([85], [found["x85"]], "o", color="tab:red", markersize=4)
    top.annotate(f"final value {found['xfinal']:.4f} V at {1e9 * (final_time - start):.0f} ns",
                 (200, found["xfinal"]), xytext=(-5, -14), textcoords="offset points", ha="right", fontsize=8)
    top.set_ylabel("x1 (V, differential)")
    top.set_title(f"First integrator settling, extracted layout, {corner}", fontsize=10)

    bottom.plot(nanoseconds[shown], error[shown], color="tab:blue", linewidth=1)
    for level in (LIMIT_PCT, -LIMIT_PCT):
        bottom.axhline(level, color="gray", linestyle="--", linewidth=0.8)
    bottom.axvline(85, color="tab:red", linestyle=":", linewidth=0.8)
    bottom.plot([85], [100 * (found["x85"] - found["xfinal"]) / step], "o", color="tab:red", markersize=4)
    bottom.annotate(f"{found['error_pct']:.1e} % at 85 ns", (85, 0), xytext=(6, 8),
                    textcoords="offset points", fontsize=8)
    bottom.set_ylim(-4 * LIMIT_PCT, 4 * LIMIT_PCT)
    bottom.set_ylabel("error (%)")
    bottom.set_xlabel("time from phi2d rising (ns)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.99, 0.01, f"run {run}", ha="right", fontsize=6, color="gray")
    figure.savefig(png)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: settle_png.py RUN PNG")
    try:
        plot(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as problem:
        sys.exit(f"settle_png.py: {problem}")
