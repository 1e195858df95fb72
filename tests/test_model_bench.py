import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from model_bench import BlockError  # noqa: E402

RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise.m.xa.xota.xm1.msky130_fd_pr__pfet_01v8\tvoltage-density
\t2\tonoise.m.xa.xota.xm1.msky130_fd_pr__pfet_01v8.1overf\tvoltage-density
\t3\tonoise.m.xa.xota.xm2.msky130_fd_pr__nfet_01v8\tvoltage-density
\t4\tonoise.m.xa.xota.xm2.msky130_fd_pr__nfet_01v8.1overf\tvoltage-density
\t5\tonoise.m.xa.xnet.xs1.msky130_fd_pr__nfet_01v8\tvoltage-density
Values:
 0\t1.000000e+03
\t5.0e-08
\t3.0e-08
\t4.0e-08
\t4.0e-08
\t9.0e-06
 1\t1.000000e+06
\t5.0e-09
\t3.0e-09
\t2.0e-08
\t0.0e+00
\t9.0e-06
"""


def test_figures_reads_meas_and_echo_lines():
    log = "gain_db             =  7.363508e+01\nbeta = 0.687\nugf_hz = 8.1e+07 targ= 1\n"
    assert model_bench.figures(log, ("gain_db", "beta", "ugf_hz"), "d") == {
        "gain_db": 73.63508, "beta": 0.687, "ugf_hz": 8.1e7}


@pytest.mark.parametrize("log", ["beta = 1\n", "gain_db = 1\ngain_db = 2\n", "gain_db = \n", "gain_db = nan\n"])
def test_figures_missing_repeated_or_garbled_fails(log):
    with pytest.raises(BlockError):
        model_bench.figures(log, ("gain_db",), "d")


def test_rows_and_their_failures():
    assert model_bench.rows("held_gain = 0.1 73.4\nheld_gain = 0.2 72.7\n", "held_gain", 2, "d") == [
        [0.1, 73.4], [0.2, 72.7]]
    with pytest.raises(BlockError):
        model_bench.rows("held_gain = 0.1\n", "held_gain", 2, "d")
    with pytest.raises(BlockError):
        model_bench.rows("nothing\n", "held_gain", 2, "d")


def test_raw_file_known_answer_and_truncation():
    vectors = model_bench.read_raw(RAW)
    assert vectors["frequency"] == [1e3, 1e6]
    assert vectors["onoise.m.xa.xota.xm2.msky130_fd_pr__nfet_01v8"] == [4e-8, 2e-8]
    with pytest.raises(BlockError):
        model_bench.read_raw(RAW[:-12])
    with pytest.raises(BlockError):
        model_bench.read_raw("Title: nothing\n")


def test_amplifier_noise_sums_only_the_amplifier():
    white, flicker = model_bench.amplifier_noise(model_bench.read_raw(RAW), 2.0, 1.25)
    # thermal at 1 MHz: (5e-9^2 - 3e-9^2) + 2e-8^2, over 1.25; flicker at 1 kHz: 3e-8^2 + 4e-8^2, over 2
    assert white == pytest.approx((16e-18 + 4e-16) ** 0.5 / 1.25 * 1e9)
    assert flicker == pytest.approx(5e-8 / 2.0 * 1e9)


def test_amplifier_noise_without_flicker_part_or_at_other_frequencies_fails():
    vectors = model_bench.read_raw(RAW)
    del vectors["onoise.m.xa.xota.xm1.msky130_fd_pr__pfet_01v8.1overf"]
    with pytest.raises(BlockError):
        model_bench.amplifier_noise(vectors, 2.0, 1.25)
    vectors = model_bench.read_raw(RAW)
    vectors["frequency"] = [1e3, 1e5]
    with pytest.raises(BlockError):
        model_bench.amplifier_noise(vectors, 2.0, 1.25)


def test_swing_interpolates_the_20_db_point_in_any_order():
    levels = [[0.1, 70.0], [0.2, 65.0], [0.3, 45.0], [0.4, 30.0]]
    assert model_bench.swing(levels) == pytest.approx(0.275)
    assert model_bench.swing(levels[::-1]) == pytest.approx(0.275)
    with pytest.raises(BlockError):
        model_bench.swing([[0.1, 70.0], [0.2, 69.0], [0.3, 60.0]])


@pytest.mark.parametrize("log", [
    "slew_p_v_per_us = 22\nslew_n_v_per_us = -20\n",
    "slew_p_v_per_us = -20\nslew_n_v_per_us = 22\n",
])
def test_slew_takes_the_rising_and_falling_output_in_either_order(log):
    assert model_bench.slew(log, "d") == (22.0, 20.0)


def test_slew_with_both_outputs_one_way_fails():
    with pytest.raises(BlockError):
        model_bench.slew("slew_p_v_per_us = 22\nslew_n_v_per_us = 20\n", "d")


def staircase(turn):
    return [[level, 1.62 if level > turn else 1e-6, 0.81] for level in (-17.5, -12.5, -7.5, -2.5, 2.5, 7.5)]


def test_threshold_between_the_levels_it_turns_at():
    assert model_bench.threshold(staircase(0)) == pytest.approx(0)
    assert model_bench.threshold(staircase(-5)) == pytest.approx(-5)
    assert model_bench.threshold(staircase(5)) == pytest.approx(5)


@pytest.mark.parametrize("decisions", [
    [[level, 1e-6 if level > 0 else 1.62, 0.81] for level in (-7.5, -2.5, 2.5, 7.5)],
    [[level, 1e-6, 0.81] for level in (-7.5, -2.5, 2.5, 7.5)],
    [[-7.5, 1e-6, 0.81], [-2.5, 1.62, 0.81], [2.5, 1e-6, 0.81], [7.5, 1.62, 0.81]],
])
def test_threshold_falling_flat_or_twice_turning_fails(decisions):
    with pytest.raises(BlockError):
        model_bench.threshold(decisions)


def test_compose_adds_header_and_netlist(tmp_path):
    env = {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/h/cells.spice"}
    path = model_bench.compose("model_ota1.sp", tmp_path / "ota1", env)
    lines = path.read_text().splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert "$ROOT" not in path.read_text()


def test_bench_without_signoff_environment_fails_without_figures(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["model"]) == 1
    assert " = " not in capsys.readouterr().out


def test_compose_sets_the_deck_parameter_and_refuses_a_missing_one(tmp_path):
    env = {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/h/cells.spice"}
    text = model_bench.compose("incremental.sp", tmp_path / "inc", env, {"vin": -0.6}).read_text()
    assert ".param vin=-0.6 mode=1" in text
    # the whole-circuit include comes inline, the decimator by a link in the run folder
    assert "$ROOT" not in text and 'sim_args=["./decimator.vvp"]' in text
    assert (tmp_path / "inc" / "decimator.vvp").is_symlink()
    with pytest.raises(BlockError):
        model_bench.compose("incremental.sp", tmp_path / "inc", env, {"vstep": 1})


@pytest.mark.parametrize("env, volts", [({}, 0.4), ({"SIGNOFF_VIN": "-0.8"}, -0.8)])
def test_agreement_input(env, volts):
    assert model_bench.agreement_input(env) == volts


@pytest.mark.parametrize("text", ["1.5", "zero", ""])
def test_agreement_input_outside_full_scale_or_garbled_fails(text):
    with pytest.raises(BlockError):
        model_bench.agreement_input({"SIGNOFF_VIN": text})


def response(gain=1e4, pole=1e4, zero=None, second=None):
    """Frequencies at 40 a decade from 10 Hz to 3 GHz and the gain in dB of a dominant pole.

    zero and second add a left-half-plane zero and a second pole, in Hz.
    """
    frequency = [10 * 10 ** (k / 40) for k in range(int(40 * math.log10(3e8)) + 1)]
    gain_db = []
    for f in frequency:
        value = gain / (1 + 1j * f / pole)
        if zero is not None:
            value *= 1 + 1j * f / zero
        if second is not None:
            value /= 1 + 1j * f / second
        gain_db.append(20 * math.log10(abs(value)))
    return frequency, gain_db


def crossing(frequency, gain_db):
    for (f0, g0), (f1, g1) in zip(zip(frequency, gain_db), zip(frequency[1:], gain_db[1:])):
        if g0 >= 0 > g1:
            return f0 * (f1 / f0) ** (g0 / (g0 - g1))
    raise AssertionError("no crossing")


@pytest.mark.parametrize("gain, pole, expected", [(1e4, 1e4, 1e8), (2e4, 1e4, 2e8), (1e4, 5e3, 5e7), (1800, 5.6e4, 1.008e8)])
def test_unity_gain_of_one_pole(gain, pole, expected):
    assert model_bench.unity_gain(*response(gain, pole)) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("zero, second", [(6e7, 2e8), (None, 1.5e8), (1.5e8, 4e8)])
def test_unity_gain_is_the_dominant_pole_whatever_moves_the_crossing(zero, second):
    # a zero below the crossing, as a resistive switch in series with Cs2 makes, raises the 0 dB
    # point far above the dominant pole's gain-bandwidth, and a second pole lowers it
    frequency, gain_db = response(1800, 5.6e4, zero, second)
    assert abs(crossing(frequency, gain_db) / 1.008e8 - 1) > 0.1
    assert model_bench.unity_gain(frequency, gain_db) == pytest.approx(1.008e8, rel=1e-3)


def test_unity_gain_of_no_single_pole_fails():
    frequency, gain_db = response()
    with pytest.raises(BlockError):
        model_bench.unity_gain(frequency, [80.0] * len(frequency))
    with pytest.raises(BlockError):
        model_bench.unity_gain(frequency[200:], gain_db[200:])
    with pytest.raises(BlockError):
        model_bench.unity_gain(frequency[:150], gain_db[:150])
    # two poles a few times apart fall 40 dB a decade past the first
    with pytest.raises(BlockError):
        model_bench.unity_gain(*response(1e4, 1e4, second=3e4))
    with pytest.raises(BlockError):
        model_bench.unity_gain(frequency, gain_db[:-1] + [math.nan])


WRDATA = " 1.00000000e+01  7.70534471e+01 \n 1.05926899e+01  7.70534468e+01 \n 1.12205079e+01  7.70534465e+01 \n"


def test_response_file_known_answer_and_garbled():
    frequency, gain_db = model_bench.read_response(WRDATA, "d")
    assert frequency == [10.0, 10.5926899, 11.2205079]
    assert gain_db[0] == 77.0534471
    with pytest.raises(BlockError):
        model_bench.read_response(WRDATA + " 1.2e+01\n", "d")
    with pytest.raises(BlockError):
        model_bench.read_response(WRDATA + " 1.1e+01 7.7e+01\n", "d")
    with pytest.raises(BlockError):
        model_bench.read_response(WRDATA.splitlines()[0], "d")


OFFSET_LOG = """Note: Simulation executed from .control section
offset_mv = -1.234000e-01
chopped_mv = 4.500000e-03
release_x1_mv = 2.000000e-02
"""


def test_offsets_from_the_offset_bench():
    assert model_bench.offsets(OFFSET_LOG, "d") == {"ota1_offset_mv": -0.1234, "ota1_chopped_mv": 0.0045}


@pytest.mark.parametrize("log", [
    OFFSET_LOG.replace("chopped_mv", "chopped"),
    OFFSET_LOG.replace("offset_mv = -1.234000e-01", "offset_mv = nan"),
    OFFSET_LOG + "chopped_mv = 1e-3\n",
    "offset_mv = 0.1\n",
])
def test_offsets_missing_garbled_or_repeated_fail(log):
    with pytest.raises(BlockError):
        model_bench.offsets(log, "d")


def test_feedback_factor_adds_the_input_capacitance():
    # Ci 5 pF, Cs1 + Cd1 and the network's own 2.33 pF, the gates' 1.24 pF
    assert model_bench.feedback_factor(5 / 7.33, 1.24e-12, 5e-12) == pytest.approx(5 / 8.57, rel=1e-9)
    assert model_bench.feedback_factor(5 / 7.33, 0.0, 5e-12) == pytest.approx(5 / 7.33, rel=1e-9)
    # the amplifiers' drawn Ci
    assert model_bench.INTEGRATING_F == pytest.approx({"ota1": 5e-12, "ota2": 0.5e-12})


@pytest.mark.parametrize("divider, input_f", [(1.2, 1e-12), (0.0, 1e-12), (0.68, -1e-12), (0.68, math.nan)])
def test_feedback_factor_of_impossible_figures_fails(divider, input_f):
    with pytest.raises(BlockError):
        model_bench.feedback_factor(divider, input_f, 5e-12)
