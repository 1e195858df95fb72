import argparse
import math
import os
import pathlib
import re
import sys

# the decimator's word width and its words in volts are the model's, so that the transistor runs
# and the model read a word alike
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model.modulator import WORD_BITS, incremental_volts, sinc3_volts  # noqa: E402,F401

FEEDBACK_RATIO = 1.25


class ConversionError(Exception):
    pass


def read_vcd(text):
    """Value changes of every one-bit wire, as {name: [(time_ps, '0' | '1' | 'x' | 'z'), ...]}."""
    codes = {}
    changes = {}
    time = None
    header_done = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if not header_done:
            if line.startswith("$var"):
                fields = line.split()
                if len(fields) < 6 or fields[2] != "1":
                    raise ConversionError(f"line {number}: unreadable $var")
                codes[fields[3]] = fields[4]
                changes[fields[4]] = []
            elif line.startswith("$enddefinitions"):
                header_done = True
            continue
        if line.startswith("$"):
            continue
        if line.startswith("#"):
            try:
                time = int(line[1:])
            except ValueError:
                raise ConversionError(f"line {number}: bad time {line!r}") from None
            continue
        value, code = line[0].lower(), line[1:]
        if value not in "01xz" or code not in codes:
            raise ConversionError(f"line {number}: unreadable change {line!r}")
        changes[codes[code]].append((time if time is not None else 0, value))
    if not header_done or not codes:
        raise ConversionError("no VCD header")
    return changes


def value_at(history, time):
    """Value of one wire just before time (the sampling edge itself excluded)."""
    current = None
    for when, value in history:
        if when >= time:
            break
        current = value
    return current


def words(changes, prefix="q", valid="qvalid"):
    """Signed decimator words, one for each rising edge of valid."""
    if valid not in changes:
        raise ConversionError(f"no {valid} in the dump")
    missing = [f"{prefix}{bit}" for bit in range(WORD_BITS) if f"{prefix}{bit}" not in changes]
    if missing:
        raise ConversionError("missing bits " + " ".join(missing))
    result = []
    previous = "0"
    for when, value in changes[valid]:
        if previous == "0" and value == "1":
            # data and valid change on the same clock edge, so read the word just after it
            bits = [value_at(changes[f"{prefix}{bit}"], when + 1) for bit in range(WORD_BITS)]
            if any(bit not in ("0", "1") for bit in bits):
                raise ConversionError(f"unknown data bit at {when} ps")
            unsigned = sum(int(bit) << index for index, bit in enumerate(bits))
            result.append(unsigned - (1 << WORD_BITS) if bits[-1] == "1" else unsigned)
        previous = value
    return result


def feedback_level():
    try:
        return FEEDBACK_RATIO * (float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"]))
    except (KeyError, ValueError):
        raise ConversionError("SIGNOFF_VREFP and SIGNOFF_VREFN are not set") from None


def bench_input(log_text):
    """The differential input that the deck measured at its source and printed as input_v."""
    found = re.findall(r"^input_v\s*=\s*(\S+)", log_text, re.MULTILINE)
    if len(found) != 1:
        raise ConversionError(f"{len(found)} input_v lines in the log, one expected")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ConversionError(f"unreadable input_v {found[0]!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["incremental", "sinc3"])
    parser.add_argument("--input", type=float, help="differential DC input, V (default: input_v of run.log)")
    parser.add_argument("--cycles", type=int, default=128)
    parser.add_argument("--vcd", default="decimator.vcd")
    parser.add_argument("--expect", type=int, default=1, help="least number of words")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, args.vcd)) as handle:
            found = words(read_vcd(handle.read()))
        if len(found) < args.expect:
            raise ConversionError(f"{len(found)} words, {args.expect} expected")
        if args.input is None:
            with open(os.path.join(folder, "run.log")) as handle:
                args.input = bench_input(handle.read())
        feedback = feedback_level()
        if args.mode == "incremental":
            word = found[0]
            volts = incremental_volts(word, args.cycles, feedback)
            name = "error_mv"
        else:
            word = found[-1]
            volts = sinc3_volts(word, feedback)
            name = "dc_error_mv"
    except (OSError, ConversionError) as problem:
        print(f"conversion: {problem}", file=sys.stderr)
        return 1

    print(f"word = {word}")
    print(f"result_mv = {volts * 1e3:.4f}")
    print(f"{name} = {abs(volts - args.input) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
