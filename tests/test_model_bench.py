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
