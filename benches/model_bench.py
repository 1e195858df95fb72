import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import conversion  # noqa: E402
from model import modulator  # noqa: E402
from model import run as model_run  # noqa: E402
from model.parameters import Corner, ParameterError  # noqa: E402

# the differential output level at which the loaded gain has fallen this far is the swing
SWING_DROP_DB = 20.0
# Ci of each amplifier as drawn, in F
INTEGRATING_F = {name: modulator.CAPACITORS[ci][0] * modulator.CAPACITORS[ci][1] * 1e-12
                 for name, ci in (("ota1", "ci1"), ("ota2", "ci2"))}
# a dominant pole's -3 dB point, and how far the response may stray from one pole a decade past it
POLE_DB = 10 * math.log10(2)
ONE_POLE_DB = 0.5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# an amplifier device's whole onoise, and its flicker part
DEVICE = re.compile(r"^onoise\.m\.xa\.xota\.\S+\.msky130_fd_pr__\w+$")
# ngspice's own lines for a run that did not finish
FAILED = ("simulation(s) aborted", "Timestep too small", "fatal error", "singular matrix", "no such vector",
          "mismatched XSPICE/co-simulator")


class BlockError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
             "SIGNOFF_VREFP", "SIGNOFF_VREFN")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError("not set: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


def compose(deck, folder, env, params=None):
    """The deck with the corner's header and the cell netlist, in a folder of its own.

    params replaces the deck's own .param line of each name given.
    """
    text = (ROOT / "benches" / deck).read_text()
    # ngspice reads no $ROOT, so the bench's own include files come inline with it replaced
    text = re.sub(r"^\.include \$ROOT/(benches/\S+\.inc)$", lambda found: (ROOT / found.group(1)).read_text(),
                  text, flags=re.MULTILINE)
    for name, value in (params or {}).items():
        text, count = re.subn(rf"^(\.param .*\b{name})=\S+", rf"\g<1>={value}", text, flags=re.MULTILINE)
        if count != 1:
            raise BlockError(f"{deck}: {count} .param lines set {name}, one expected")
    title, _, body = text.partition("\n")
    folder.mkdir(parents=True, exist_ok=True)
    # d_cosim takes the decimator by a short name in the run folder, as a long path may not fit
    cosim = "$ROOT/build/rtl/decimator.vvp"
    if cosim in body:
        link = folder / "decimator.vvp"
        if not link.exists():
            link.symlink_to(ROOT / "build" / "rtl" / "decimator.vvp")
        body = body.replace(cosim, "./decimator.vvp")
    body = body.replace("$ROOT", str(ROOT))
    path = folder / deck
    path.write_text(f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n{body}")
    return path


def simulate(deck, env, minutes=30, params=None):
    folder = pathlib.Path(env["SIGNOFF_DIR"]) / pathlib.Path(deck).stem
    path = compose(deck, folder, env, params)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{deck} ran past {minutes} min") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise BlockError(f"{deck} exited with {done.returncode}, see {folder / 'run.log'}")
    for sign in FAILED:
        if sign in log:
            raise BlockError(f"{deck}: {sign}, see {folder / 'run.log'}")
    return folder, log


def figures(log, names, deck):
    """One number for each name, from lines 'name = number' (meas adds fields after it)."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if len(values) != 1:
            raise BlockError(f"{deck}: {len(values)} lines of {name}, one expected")
        if not re.fullmatch(NUMBER, values[0]):
            raise BlockError(f"{deck}: {name} is not a number: {values[0]!r}")
        found[name] = float(values[0])
    return found


def rows(log, name, width, deck):
    """Every line 'name = a b ...' with width numbers, in order."""
    found = []
    for line in re.findall(rf"^{name}\s*=(.*)$", log, re.MULTILINE):
        fields = line.split()
        if len(fields) != width or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise BlockError(f"{deck}: unreadable {name} line {line.strip()!r}")
        found.append([float(field) for field in fields])
    if not found:
        raise BlockError(f"{deck}: no {name} lines")
    return found


def read_raw(text):
    """Vectors of an ngspice ascii rawfile, {name: [values]}, real values only."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BlockError("rawfile without its header") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise BlockError(f"rawfile: unreadable variable {line!r}")
        names.append(fields[1])
    numbers = " ".join(lines[values_at:]).split()
    # each point is its index and then one value per variable
    if len(numbers) != points * (count + 1):
        raise BlockError(f"rawfile: {len(numbers)} numbers for {points} points of {count} vectors")
    vectors = {name: [] for name in names}
    for point in range(points):
        block = numbers[point * (count + 1): (point + 1) * (count + 1)]
        if int(block[0]) != point:
            raise BlockError(f"rawfile: point {block[0]} out of order")
        for name, value in zip(names, block[1:]):
            vectors[name].append(float(value))
    return vectors


def amplifier_noise(vectors, gain_1k, gain_1meg):
    """Differential input-referred white density at 1 MHz and flicker density at 1 kHz, nV/rtHz.

    The amplifier's own devices only: the network's switches make the kT/C noise that the model
    counts apart. The thermal part is each device's whole density less its flicker part.
    """
    frequency = vectors.get("frequency")
    if frequency is None or len(frequency) != 2 or abs(frequency[0] - 1e3) > 1 or abs(frequency[1] - 1e6) > 1e3:
        raise BlockError(f"noise run not at 1 kHz and 1 MHz: {frequency}")
    devices = [name for name in vectors if DEVICE.match(name)]
    if not devices:
        raise BlockError("no amplifier device in the noise run")
    flicker = white = 0.0
    for name in devices:
        part = vectors.get(name + ".1overf")
        if part is None:
            raise BlockError(f"no flicker part for {name}")
        flicker += part[0] ** 2
        white += vectors[name][1] ** 2 - part[1] ** 2
    if white <= 0 or gain_1k <= 0 or gain_1meg <= 0:
        raise BlockError("noise run gave no thermal noise or no gain")
    return math.sqrt(white) / gain_1meg * 1e9, math.sqrt(flicker) / gain_1k * 1e9


def read_response(text, deck):
    """Frequency and gain in dB from the deck's wrdata file, one point a line."""
    frequency, gain = [], []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise BlockError(f"{deck}: unreadable response line {line.strip()!r}")
        frequency.append(float(fields[0]))
        gain.append(float(fields[1]))
    if len(frequency) < 3:
        raise BlockError(f"{deck}: {len(frequency)} points in the response")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise BlockError(f"{deck}: response frequencies not positive and rising")
    return frequency, gain


def unity_gain(frequency, gain_db):
    """Unity-gain frequency of the dominant pole, the DC gain times its -3 dB frequency.

    The model settles each integrator as one pole, so it needs the gain-bandwidth product of the
    dominant pole rather than the 0 dB crossing, which a zero or a second pole near it moves. The
    first point is taken as DC, and the response must fall as one pole for a decade past -3 dB.
    """
    points = list(zip(frequency, gain_db))
    if len(points) < 3 or not all(math.isfinite(f) and math.isfinite(g) for f, g in points):
        raise BlockError("response too short or not finite")
    dc = points[0][1]
    corner = None
    for (f0, g0), (f1, g1) in zip(points, points[1:]):
        if g1 < dc - POLE_DB:
            fraction = (g0 - (dc - POLE_DB)) / (g0 - g1)
            corner = f0 * (f1 / f0) ** fraction
            break
    if corner is None:
        raise BlockError(f"the gain does not fall {POLE_DB:.2f} dB up to {points[-1][0]:g} Hz")
    if points[0][0] > corner / 10:
        raise BlockError("the response starts less than a decade below its pole")

    # one pole falls 20.04 dB at ten times its corner
    past = [(f, g) for f, g in points if f >= 10 * corner]
    if not past:
        raise BlockError("the response ends within a decade of its pole")
    f_past, g_past = past[0]
    expected = dc - 10 * math.log10(1 + (f_past / corner) ** 2)
    if abs(g_past - expected) > ONE_POLE_DB:
        raise BlockError(f"gain {g_past:.2f} dB at {f_past:g} Hz, {expected:.2f} dB for one pole")
    return 10 ** (dc / 20) * corner


def feedback_factor(divider, input_f, ci_f):
    """Ci over everything on the virtual ground, from the network's divider and the input capacitance.

    The divider is Ci / (Ci + Cs + Cp of the network), so 1 / beta = 1 / divider + Cin / Ci.
    """
    if not 0 < divider < 1 or not input_f >= 0 or not ci_f > 0:
        raise BlockError(f"no feedback factor from divider {divider}, input {input_f} F, Ci {ci_f} F")
    return 1 / (1 / divider + input_f / ci_f)


def swing(levels, drop_db=SWING_DROP_DB):
    """Differential output level at which the loaded gain is drop_db below its low-level value."""
    levels = sorted(levels)
    if len(levels) < 3:
        raise BlockError("too few held levels for the swing")
    base = levels[0][1]
    for (x0, g0), (x1, g1) in zip(levels, levels[1:]):
        if g1 < base - drop_db:
            return x0 + (x1 - x0) * (g0 - (base - drop_db)) / (g0 - g1)
    raise BlockError(f"the gain does not fall {drop_db:g} dB up to {levels[-1][0]:g} V")


def slew(log, deck):
    """Rising and falling output rates, V/us, one output each way."""
    rates = figures(log, ("slew_p_v_per_us", "slew_n_v_per_us"), deck)
    up = [value for value in rates.values() if value > 0]
    down = [-value for value in rates.values() if value < 0]
    if len(up) != 1 or len(down) != 1:
        raise BlockError(f"{deck}: one output must rise and one fall, got {rates}")
    return up[0], down[0]


def amplifier(name, env):
    deck = f"model_{name}.sp"
    folder, log = simulate(deck, env)
    found = figures(log, ("gain_db", "divider", "input_f", "h_1k", "h_1meg"), deck)
    try:
        vectors = read_raw((folder / "noise.raw").read_text())
        response = read_response((folder / "gain.txt").read_text(), deck)
    except OSError as problem:
        raise BlockError(f"{deck}: {problem}") from None
    white, flicker = amplifier_noise(vectors, found["h_1k"], found["h_1meg"])
    held = swing(rows(log, "held_gain", 2, deck))
    slew_deck = f"model_{name}_slew.sp"
    up, down = slew(simulate(slew_deck, env)[1], slew_deck)
    return {
        f"{name}_gain_db": found["gain_db"],
        f"{name}_ugf_mhz": unity_gain(*response) / 1e6,
        f"{name}_beta": feedback_factor(found["divider"], found["input_f"], INTEGRATING_F[name]),
        f"{name}_slew_up_v_per_us": up,
        f"{name}_slew_down_v_per_us": down,
        f"{name}_swing_v": held,
        f"{name}_white_nv": white,
        f"{name}_flicker_nv_1khz": flicker,
    }


def threshold(decisions):
    """Summing-node difference (uV) at which the decision turns high, between two levels."""
    bits = [dp > half for _, dp, half in decisions]
    levels = [level for level, _, _ in decisions]
    if levels != sorted(levels):
        raise BlockError("comparator levels out of order")
    turns = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    if len(turns) != 1 or not bits[turns[0]]:
        raise BlockError(f"comparator decisions do not turn once from low to high: {bits}")
    k = turns[0]
    return 0.5 * (levels[k - 1] + levels[k])


def comparator(env):
    deck = "model_comparator.sp"
    log = simulate(deck, env)[1]
    return {
        "comparator_threshold_uv": threshold(rows(log, "decision", 3, deck)),
        "window_ns": figures(log, ("window_ns",), deck)["window_ns"],
    }


def offsets(log, deck):
    """The first integrator's input-referred offset and chopped residual, mV."""
    found = figures(log, ("offset_mv", "chopped_mv"), deck)
    return {"ota1_offset_mv": found["offset_mv"], "ota1_chopped_mv": found["chopped_mv"]}


def block_parameters(env):
    values = {}
    values.update(amplifier("ota1", env))
    values.update(amplifier("ota2", env))
    values.update(comparator(env))
    # integrator1 from the cell netlist, whose header has no mismatch in a command bench
    deck = "int1_offset.sp"
    values.update(offsets(simulate(deck, env)[1], deck))
    values["temperature_c"] = float(env["SIGNOFF_TEMP"])
    values["reference_v"] = float(env["SIGNOFF_VREFP"]) - float(env["SIGNOFF_VREFN"])
    corner = Corner.from_figures(values)
    path = pathlib.Path(env["SIGNOFF_DIR"]) / "parameters.json"
    path.write_text(json.dumps({env["SIGNOFF_CORNER"]: corner.figures()}, indent=1))
    return corner


def agreement_input(env):
    """+0.4 V, or the input that a run outside CI sets with --at vin=..."""
    text = env.get("SIGNOFF_VIN", str(model_run.AGREEMENT_V))
    if not re.fullmatch(NUMBER, text) or not -1 <= float(text) <= 1:
        raise BlockError(f"input {text!r} is not a differential voltage within full scale")
    return float(text)


def transistor_result(env, volts):
    """Incremental result of the whole circuit, 128 cycles, mV."""
    deck = "incremental.sp"
    folder, log = simulate(deck, env, params={"vin": volts})
    try:
        found = conversion.words(conversion.read_vcd((folder / "decimator.vcd").read_text()))
        if not found:
            raise BlockError(f"{deck}: no word")
        applied = conversion.bench_input(log)
    except (OSError, conversion.ConversionError) as problem:
        raise BlockError(f"{deck}: {problem}") from None
    if abs(applied - volts) > 1e-6:
        raise BlockError(f"{deck}: input {applied} V, not {volts} V")
    level = conversion.feedback_level()
    return found[0], float(modulator.incremental_volts(found[0], model_run.AGREEMENT_CYCLES, level)) * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description="block simulations at one corner, then the model")
    parser.add_argument("bench", choices=["model", "agreement"])
    args = parser.parse_args(argv)
    start = time.time()
    try:
        env = environment()
        corner = block_parameters(env)
        if args.bench == "model":
            lines = model_run.figures_of(corner)
        else:
            volts = agreement_input(os.environ)
            word, transistors = transistor_result(env, volts)
            point = model_run.agreement_point(corner, volts)
            lines = [
                ("input_v", volts),
                ("transistor_word", word),
                ("transistor_result_mv", transistors),
                ("model_word", int(point.word[0])),
                ("model_result_mv", float(point.volts[0]) * 1e3),
                ("difference_mv", abs(transistors - float(point.volts[0]) * 1e3)),
            ]
    except (BlockError, ParameterError, OSError, conversion.ConversionError, ValueError) as problem:
        print(f"{args.bench}: {problem}", file=sys.stderr)
        return 1

    print(f"{args.bench}: block simulations at {env['SIGNOFF_CORNER']}, amplifiers and networks from the "
          f"schematic held in phi2, comparator, clock generator and the first integrator's offset from the "
          f"cell netlist")
    for note in model_run.NOTES:
        print(f"{args.bench}: {note}")
    for name, value in corner.figures().items():
        print(f"{name} = {value:.6g}")
    for name, value in lines:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"wall_s = {time.time() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
