import dataclasses
import json
import math
import pathlib
import shutil
import subprocess

import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
# plain pytest puts only tests/ on the path
sys.path.insert(0, str(ROOT))

from model import figures, modulator, run  # noqa: E402
from model.parameters import Corner, ParameterError  # noqa: E402
RECORD = 2 ** 16
BAND_BINS = RECORD // (2 * modulator.OSR)
TONE_BIN = figures.coherent_bin(2.5e3, modulator.CLOCK_HZ, RECORD)

# 6.02 N + 1.76 - 12.9 + 50 log10(OSR) with N = 1 (Data Converters 1, section 4.1)
LINEAR_SQNR_DB = 6.02 + 1.76 - 12.9 + 50 * math.log10(modulator.OSR)
# noise power gain of (1 - z^-1)^2, 1 + 4 + 1
NTF_POWER_DB = 10 * math.log10(6)

PLAUSIBLE = {
    "ota1_gain_db": 60, "ota1_ugf_mhz": 200, "ota1_beta": 0.6,
    "ota1_slew_up_v_per_us": 22, "ota1_slew_down_v_per_us": 30, "ota1_swing_v": 0.8,
    "ota1_white_nv": 8, "ota1_flicker_nv_1khz": 60, "ota1_offset_mv": 0.12, "ota1_chopped_mv": -0.01,
    "ota2_gain_db": 60, "ota2_ugf_mhz": 200, "ota2_beta": 0.6,
    "ota2_slew_up_v_per_us": 22, "ota2_slew_down_v_per_us": 30, "ota2_swing_v": 0.8,
    "ota2_white_nv": 15, "ota2_flicker_nv_1khz": 100,
    "comparator_threshold_uv": 2.5, "temperature_c": 26.85, "window_ns": 85, "reference_v": 1.0,
}


def known_answer(loop, columns=8):
    """SQNR, signal gain and noise power gain of the loop with a linearised quantizer.

    The sine is as large as the 1-bit step. SQNR alone is blind to a factor of 2 in b1v (signal and
    noise both move 6 dB) and in a1 (the in-band NTF hangs on a2 b1 b2), so the signal gain and the
    noise power gain over the whole spectrum are checked too.
    """
    step = 2 * loop.level
    with np.errstate(all="ignore"):
        record, _ = modulator.sigma_delta(loop, [step] * columns, RECORD, TONE_BIN, 1024, quantization_seed=5)
        sine = step * np.sin(2 * np.pi * TONE_BIN * np.arange(1024, 1024 + RECORD) / RECORD)[:, None]
        if not np.all(np.isfinite(record)):
            return math.nan, math.nan, math.nan
        sqnr = figures.sndr_db(record, TONE_BIN, BAND_BINS)
        # in-phase projection on the input sine, 1 for an STF of exactly 1
        signal = 20 * np.log10((record * sine).sum(axis=0).mean() / (sine ** 2).sum())
        noise = 10 * np.log10(np.var(record - sine) / (step ** 2 / 12))
    # average the noise, not the decibels
    return -10 * math.log10(np.mean(10 ** (-sqnr / 10))), signal, noise


def passes(figures_found):
    sqnr, signal, noise = figures_found
    return abs(sqnr - LINEAR_SQNR_DB) < 0.5 and abs(signal) < 0.1 and abs(noise - NTF_POWER_DB) < 0.3


def test_linearised_loop_gives_the_second_order_formula():
    found = known_answer(modulator.Loop.ideal(), columns=64)
    print(f"linearised quantizer: SQNR {found[0]:.2f} dB against {LINEAR_SQNR_DB:.2f} dB, "
          f"signal gain {found[1]:+.3f} dB, noise power gain {found[2]:.2f} dB against {NTF_POWER_DB:.2f} dB")
    assert passes(found)


@pytest.mark.parametrize("name, factor", [
    ("a1", 2), ("a1", 0.5), ("a2", 2), ("a2", 0.5), ("b1u", 2), ("b1u", 0.5),
    ("b1v", 2), ("b1v", 0.5), ("b2", 2), ("b2", 0.5), ("b1v", -1),
])
def test_known_answer_fails_on_a_wrong_coefficient(name, factor):
    ideal = modulator.Loop.ideal()
    wrong = dataclasses.replace(ideal, **{name: getattr(ideal, name) * factor})
    assert not passes(known_answer(wrong, columns=4))


def test_one_bit_loop_peak_sqnr():
    dbfs = np.array([-20, -15, -12, -10, -8, -6, -5, -4, -3, -2, -1.5, -1, -0.5, 0])
    record, _ = modulator.sigma_delta(modulator.Loop.ideal(), 10 ** (dbfs / 20), RECORD, TONE_BIN, 1024)
    index, best = figures.peak(figures.sndr_db(record, TONE_BIN, BAND_BINS))
    print(f"ideal 1-bit loop: peak SQNR {best:.1f} dB at {dbfs[index]} dBFS "
          f"(linearised {LINEAR_SQNR_DB:.1f} dB)")
    assert 0 < index < len(dbfs) - 1
    assert 82 < best < 89


def test_incremental_at_0p4_within_residue():
    loop = modulator.Loop.ideal()
    conversion = modulator.incremental(loop, [0.4], 128)
    error = conversion.volts[0] - 0.4
    # the word is 2 D / (N (N - 1)) of the level, the error exactly the residue of x2
    assert error == pytest.approx(-conversion.residue(loop, 128)[0], abs=1e-12)
    assert abs(error) <= 0.15e-3
    assert conversion.x1_peak[0] <= 0.46 and conversion.x2_peak[0] <= 0.58


def test_incremental_word_weights():
    # weights N - 1 - n, the last bit unused: 3 v0 + 2 v1 + v2 + 0 v3
    bits = np.array([[1], [-1], [1], [-1]])
    assert modulator.incremental_word(bits)[0] == 3 - 2 + 1
    assert modulator.incremental_word(-bits)[0] == -2
    assert modulator.incremental_volts(2601, 128, 1.25) == pytest.approx(0.4, abs=1e-4)


def test_sinc3_reads_a_dc_input():
    loop = modulator.Loop.ideal()
    bits = modulator.simulate(loop, np.full((128 * 8, 1), -0.25)).decisions
    words = modulator.sinc3_words(bits)
    assert len(words) == 8
    # the first two words still fill the comb
    assert modulator.sinc3_volts(words[3:, 0], loop.level) == pytest.approx(-0.25, abs=2e-3)


BENCH = """`timescale 1ns / 1ps
module model_tb;
    parameter int MODE = 1;
    parameter int LENGTH = 128;
    logic clk = 1'b0, rst_n = 1'b0, mode = MODE, chop_en = 1'b1, v = 1'b0;
    logic [9:0] conv_len = 10'(LENGTH);
    logic [23:0] data;
    logic valid, rst, chop;
    logic bits [0:4095];
    decimator dut (.*);
    always #97.65625 clk = ~clk;
    initial begin
        $readmemb("bits.txt", bits);
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;
        if (MODE) begin
            while (rst !== 1'b1) begin @(posedge clk); #1; end
            @(negedge clk);
            v = 1'b1;
            // chop as it stands while bit n is formed, registered on the edge before
            for (int n = 0; n < LENGTH; n++) begin @(negedge clk); $display("chop %0d", chop); v = bits[n]; end
            @(posedge clk);
            #1 if (valid) $display("word %0d", $signed(data));
        end else begin
            for (int n = 0; n < LENGTH; n++) begin
                @(negedge clk); v = bits[n];
                @(posedge clk);
                #1 if (valid) $display("word %0d", $signed(data));
            end
        end
        $finish;
    end
endmodule
"""


def rtl_run(tmp_path, bits, mode):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the model cannot be held against the RTL")
    (tmp_path / "model_tb.sv").write_text(BENCH)
    (tmp_path / "bits.txt").write_text("".join("1\n" if bit > 0 else "0\n" for bit in bits))
    subprocess.run(["iverilog", "-g2012", "-o", "model_tb.vvp", "-s", "model_tb",
                    f"-Pmodel_tb.MODE={mode}", f"-Pmodel_tb.LENGTH={len(bits)}",
                    str(ROOT / "rtl" / "decimator.sv"), "model_tb.sv"],
                   cwd=tmp_path, check=True, capture_output=True, timeout=60)
    result = subprocess.run(["vvp", "-n", "model_tb.vvp"], cwd=tmp_path, check=True,
                            capture_output=True, text=True, timeout=60)
    lines = result.stdout.splitlines()
    words = [int(line.split()[1]) for line in lines if line.startswith("word ")]
    chops = [int(line.split()[1]) for line in lines if line.startswith("chop ")]
    return words, chops


def rtl_words(tmp_path, bits, mode):
    return rtl_run(tmp_path, bits, mode)[0]


@pytest.mark.parametrize("volts, cycles", [(0.4, 128), (-0.93, 37), (0.0, 512)])
def test_incremental_word_equals_rtl(tmp_path, volts, cycles):
    conversion = modulator.incremental(modulator.Loop.ideal(), [volts], cycles)
    bits = modulator.simulate(modulator.Loop.ideal(), np.full((cycles, 1), volts)).decisions[:, 0]
    assert rtl_words(tmp_path, bits, 1) == [int(conversion.word[0])]


def test_sinc3_words_equal_rtl(tmp_path):
    steps = 128 * 9 + 17
    sine = 0.7 * np.sin(2 * np.pi * 3 * np.arange(steps) / steps)[:, None]
    bits = modulator.simulate(modulator.Loop.ideal(), sine).decisions[:, 0]
    model_words = [int(word) for word in modulator.sinc3_words(bits[:, None])[:, 0]]
    assert len(model_words) == 9
    assert rtl_words(tmp_path, bits, 0) == model_words


def test_chop_sequence_equals_rtl(tmp_path):
    bits = modulator.simulate(modulator.Loop.ideal(), np.full((37, 1), 0.4)).decisions[:, 0]
    chops = rtl_run(tmp_path, bits, 1)[1]
    assert chops == [int(bit) for bit in (1 - modulator.chop_sequence(37)) / 2]


def test_chop_sequence_first_bits_and_period():
    assert modulator.chop_sequence(8).tolist() == [1, -1, -1, 1, 1, -1, -1, 1]
    sequence = modulator.chop_sequence(1024)
    assert np.array_equal(sequence[4:], sequence[:-4])
    assert not np.array_equal(sequence[2:], sequence[:-2])
    # the decimator's chop is k[0] xor k[1], high for -
    k = np.arange(1024)
    assert np.array_equal((1 - sequence) / 2, (k ^ (k >> 1)) & 1)


@pytest.mark.parametrize("cycles", [4, 128, 512, 1020])
def test_chop_sequence_leaves_nothing_at_a_multiple_of_four(cycles):
    assert modulator.offset_left(modulator.chop_sequence(cycles)) == 0


@pytest.mark.parametrize("cycles", [5, 6, 7, 129, 130, 131])
def test_chop_sequence_leaves_at_most_one_unit_otherwise(cycles):
    left = modulator.offset_left(modulator.chop_sequence(cycles)) * cycles * (cycles - 1) / 2
    assert abs(left) <= 1


OFFSET_V = 4e-3


def offset_seen(loop, chop, volts=0.4, cycles=128):
    """Input-referred offset of one ideal-loop conversion, from its word and its residue.

    The word is quantised to 0.15 mV at 128 cycles, which would hide a 4 uV offset, but in the
    ideal loop the word's reading plus the residue is exactly the input plus the offset terms.
    """
    result = modulator.simulate(loop, np.full((cycles, 1), volts), chop=chop)
    word = modulator.incremental_word(result.decisions)
    estimate = modulator.incremental_volts(word, cycles, loop.level)
    estimate = estimate + 2 * result.x2 / (loop.b1u * loop.b2 * cycles * (cycles - 1))
    return float(estimate[0]) - volts


@pytest.mark.parametrize("volts", [0.4, -0.25, 0.0123])
@pytest.mark.parametrize("sign", [1, -1])
def test_unchopped_offset_moves_the_result_by_the_offset(volts, sign):
    ideal = modulator.Loop.ideal()
    loop = dataclasses.replace(ideal, offset1=sign * OFFSET_V)
    assert offset_seen(loop, None, volts) == pytest.approx(sign * OFFSET_V, rel=1e-6)
    # the word alone moves by the offset within its two residues, 0.15 mV each
    moved = (modulator.incremental(loop, [volts], 128).volts - modulator.incremental(ideal, [volts], 128).volts)[0]
    assert moved == pytest.approx(sign * OFFSET_V, abs=0.3e-3)


@pytest.mark.parametrize("volts", [0.4, -0.25, 0.0123])
def test_chopped_offset_leaves_under_a_thousandth(volts):
    loop = dataclasses.replace(modulator.Loop.ideal(), offset1=OFFSET_V)
    assert abs(offset_seen(loop, modulator.chop_sequence(128), volts)) < 1e-3 * OFFSET_V
    # the product's chopped word does not move at all
    chopped = modulator.incremental(loop, [volts], 128, chopped=True)
    assert chopped.word[0] == modulator.incremental(modulator.Loop.ideal(), [volts], 128).word[0]


@pytest.mark.parametrize("name, sequence, left", [
    # a one-cycle slip, 2 / (N - 1) of the offset
    ("+ + - -", -modulator.chop_sequence(129)[1:], 0.016),
    # plain alternation, about 1 / (N - 1)
    ("+ - + -", np.where(np.arange(128) % 2 == 0, 1.0, -1.0), 0.008),
])
def test_slipped_and_alternating_sequences_fail_the_thousandth(name, sequence, left):
    loop = dataclasses.replace(modulator.Loop.ideal(), offset1=OFFSET_V)
    found = offset_seen(loop, sequence) / OFFSET_V
    print(f"{name}: {100 * found:.2f} % of the offset left at 128 cycles")
    assert abs(found) > 1e-3
    assert found == pytest.approx(left, abs=0.001)
    assert found == pytest.approx(modulator.offset_left(sequence), abs=1e-9)


# Cp = Ci1 / beta - Ci1 - Cs1 - Cd1 = 1.3 pF on 5 pF with Cs1 + Cd1 = 2.25 pF
RELEASE_BETA = 5 / (5 + 2.25 + 1.3)
# Vos Cs1 / (Cs1 + Cd1) Cp / Ci1
RELEASE_X1_V = 4e-3 / 2.25 * 1.3 / 5


@pytest.mark.parametrize("sign", [1, -1])
def test_release_step_known_answer(sign):
    corner = Corner.from_figures(dict(PLAUSIBLE, ota1_beta=RELEASE_BETA, ota1_offset_mv=sign * 4))
    loop = modulator.Loop.from_corner(corner, noise=False)
    assert loop.release1 == pytest.approx(sign * RELEASE_X1_V, rel=1e-6)
    # x1 starts the conversion there, which moves the result by 2 x1[0] / (b1u (N - 1))
    first = modulator.simulate(loop, np.zeros((1, 1)))
    assert first.decisions[0, 0] == sign
    alone = dataclasses.replace(modulator.Loop.ideal(), release1=loop.release1)
    assert offset_seen(alone, modulator.chop_sequence(128)) == pytest.approx(
        sign * 2 * RELEASE_X1_V / (0.2 * 127), rel=1e-6)


def test_residual_counts_the_release_once():
    corner = Corner.from_figures(dict(PLAUSIBLE, ota1_beta=RELEASE_BETA, ota1_offset_mv=4, ota1_chopped_mv=0.25))
    terms = modulator.Loop.from_corner(corner, noise=False)
    release = 2 * RELEASE_X1_V / (0.2 * 127)
    assert terms.residual1 == pytest.approx(0.25e-3 - release, rel=1e-6)
    loop = dataclasses.replace(modulator.Loop.ideal(), offset1=terms.offset1, release1=terms.release1,
                               residual1=terms.residual1)
    # chopped, the conversion holds the bench's residual and no more
    assert offset_seen(loop, modulator.chop_sequence(128)) == pytest.approx(0.25e-3, rel=1e-6)
    # unchopped, the offset and the release and no residual
    assert offset_seen(loop, None) == pytest.approx(4e-3 + release, rel=1e-6)


def test_agreement_point_runs_chopped():
    quiet = Corner.from_figures(dict(PLAUSIBLE, ota1_offset_mv=0, ota1_chopped_mv=0))
    offset = Corner.from_figures(dict(PLAUSIBLE, ota1_offset_mv=4, ota1_chopped_mv=0))
    release = modulator.Loop.from_corner(offset, noise=False).release1
    unchopped = 4e-3 + modulator.release_left(release, 0.2, 128)
    # within two residues of 0.15 mV
    reference = run.agreement_point(quiet).volts[0]
    assert run.agreement_point(offset).volts[0] == pytest.approx(reference, abs=0.3e-3)
    assert run.agreement_point(offset, chopped=False).volts[0] - reference == pytest.approx(unchopped, abs=0.3e-3)


def test_ideal_inl_well_inside_limit():
    levels = np.linspace(-1, 1, 1025)
    conversion = modulator.incremental(modulator.Loop.ideal(), levels, 512)
    inl = figures.inl_lsb(levels, conversion.volts, run.LSB_V)
    print(f"ideal loop: INL {inl:.3f} LSB at 512 cycles, best-fit line")
    assert inl < 0.5


def test_sndr_of_a_known_tone():
    rng = np.random.default_rng(11)
    time = np.arange(RECORD)
    tone = 0.5 * np.sin(2 * np.pi * TONE_BIN * time / RECORD)
    for sigma in (1e-3, 3e-5):
        record = tone[:, None] + sigma * rng.standard_normal((RECORD, 4))
        expected = 10 * math.log10(0.5 ** 2 / 2 / (sigma ** 2 / modulator.OSR))
        found = -10 * math.log10(np.mean(10 ** (-figures.sndr_db(record, TONE_BIN, BAND_BINS) / 10)))
        assert found == pytest.approx(expected, abs=0.3)

    # a third harmonic in band is distortion, one far out of band is not
    harmonic = 1e-3 * np.sin(2 * np.pi * 3 * TONE_BIN * time / RECORD)
    assert figures.sndr_db(tone + harmonic, TONE_BIN, BAND_BINS)[0] == pytest.approx(
        20 * math.log10(0.5 / 1e-3), abs=0.1)
    far = 1e-2 * np.sin(2 * np.pi * (RECORD // 4 + 1) * time / RECORD)
    assert figures.sndr_db(tone + harmonic + far, TONE_BIN, BAND_BINS)[0] == pytest.approx(
        20 * math.log10(0.5 / 1e-3), abs=0.1)


def test_inl_of_a_known_bow():
    levels = np.linspace(-1, 1, 257)
    lsb = 1e-4
    bow = 5 * lsb * levels ** 2
    results = 0.998 * levels + 3e-4 + bow
    # best-fit: the line takes the mean of the bow, the ends deviate by 5 (1 - mean)
    assert figures.inl_lsb(levels, results, lsb) == pytest.approx(5 * (1 - np.mean(levels ** 2)), abs=1e-6)
    # endpoint: the line runs through both ends, the middle deviates by 5
    assert figures.inl_lsb(levels, results, lsb, "endpoint") == pytest.approx(5, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_takes_the_larger_deviation_of_either_sign(sign):
    levels = np.linspace(-1, 1, 101)
    results = levels.copy()
    results[30] += sign * 3e-4
    results[70] -= sign * 2e-4
    # endpoint line stays put, as the ends are untouched
    assert figures.inl_lsb(levels, results, 1e-4, "endpoint") == pytest.approx(3, abs=1e-9)


@pytest.mark.parametrize("values, index", [([70.0, 80.0, 75.0], 1), ([80.0, 70.0, 75.0], 0), ([75.0, 70.0, 80.0], 2)])
def test_peak_takes_the_largest_in_any_order(values, index):
    assert figures.peak(values) == (index, 80.0)


@pytest.mark.parametrize("values", [[], [80.0, math.nan], [math.inf]])
def test_peak_refuses_bad_figures(values):
    with pytest.raises(figures.MeasurementError):
        figures.peak(values)


def test_finite_gain_leak_and_gain():
    # 60 dB, beta 0.6 with Cs1 + Cd1 = 2.25 pF on Ci1 = 5 pF
    leak, gain = modulator.finite_gain(60, 0.6, 5e-12, 2.25e-12)
    assert 1 - leak == pytest.approx(0.45e-3, rel=0.01)
    assert 1 - gain == pytest.approx(1 / (1000 * 0.6), rel=0.01)
    with pytest.raises(ParameterError):
        modulator.finite_gain(60, 0.7, 5e-12, 2.25e-12)


def test_settling_known_answers():
    tau, window, slew = 2e-9, 10e-9, 50e6
    # linear: a small step leaves exp(-T / tau) of itself
    small = modulator.settle(np.array([0.0]), np.array([0.01]), tau, slew, window)
    assert 0.01 - small[0] == pytest.approx(0.01 * math.exp(-5), rel=1e-9)
    # slewing through the whole window moves slew times window, either way
    for sign in (1, -1):
        large = modulator.settle(np.array([0.0]), np.array([sign * 2.0]), tau, slew, window)
        assert large[0] == pytest.approx(sign * slew * window, rel=1e-9)
    # slewing then linear: the error is slew tau exp(-(T - t_slew) / tau)
    step = 0.3
    slewing = step / slew - tau
    middle = modulator.settle(np.array([0.0]), np.array([step]), tau, slew, window)
    assert step - middle[0] == pytest.approx(slew * tau * math.exp(-(window - slewing) / tau), rel=1e-9)


def test_ktc_noise_at_ss_hot():
    # 4 k T (Cs1 + Cd1) / (Cs1^2 OSR) at 125 C is 3.9e-10 V^2 in band
    corner = Corner.from_figures(dict(PLAUSIBLE, temperature_c=125))
    loop = modulator.Loop.from_corner(corner)
    assert loop.inband_noise(modulator.CLOCK_HZ / RECORD)["ktc1"] == pytest.approx(3.86e-10, rel=0.01)


def test_mismatch_draw_is_fixed_and_small():
    first, again, nominal = modulator.capacitors(1), modulator.capacitors(1), modulator.capacitors()
    assert first == again
    assert first != modulator.capacitors(2)
    for name in modulator.CAPACITORS:
        for side in (0, 1):
            assert first[name][side] == pytest.approx(nominal[name][side], rel=0.05)


def test_parameters_from_figures():
    corner = Corner.from_figures(PLAUSIBLE)
    assert corner.ota1_gain_db == 60 and corner.window_ns == 85


@pytest.mark.parametrize("change", [
    {"ota1_gain_db": None},
    {"window_ns": "85"},
    {"ota2_beta": True},
    {"comparator_threshold_uv": math.nan},
    {"ota1_ugf_mhz": -200},
    {"ota1_beta": 1.2},
    {"ota1_white_nv": -1},
    {"ota1_slew_up_v_per_us": [22]},
    {"ota1_swing": 0.8},
    {"ota1_offset_mv": None},
    {"ota1_chopped_mv": None},
    {"ota1_offset_mv": "0.1"},
    {"ota1_chopped_mv": False},
    {"ota1_offset_mv": math.inf},
    {"ota1_chopped_mv": math.nan},
])
def test_bad_parameters_fail(change):
    figures_given = dict(PLAUSIBLE)
    for name, value in change.items():
        if value is None:
            del figures_given[name]
        else:
            figures_given[name] = value
    with pytest.raises(ParameterError):
        Corner.from_figures(figures_given)


def test_offsets_may_be_negative():
    corner = Corner.from_figures(dict(PLAUSIBLE, ota1_offset_mv=-3.2, ota1_chopped_mv=-0.05))
    assert corner.ota1_offset_mv == -3.2 and corner.ota1_chopped_mv == -0.05


def test_beta_above_the_capacitors_fails():
    corner = Corner.from_figures(dict(PLAUSIBLE, ota1_beta=0.75))
    with pytest.raises(ParameterError):
        modulator.Loop.from_corner(corner)


@pytest.fixture
def short_run(monkeypatch):
    monkeypatch.setattr(run, "RECORD", 2 ** 14)
    monkeypatch.setattr(run, "TONE_HZ", 6e3)
    monkeypatch.setattr(run, "WARMUP", 256)
    monkeypatch.setattr(run, "INL_LEVELS", 65)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)


def printed(capsys):
    out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("model:"))


def test_run_prints_figures_and_parameters(tmp_path, capsys, short_run):
    path = tmp_path / "corners.json"
    path.write_text(json.dumps({"tt": PLAUSIBLE, "ss_hot": dict(PLAUSIBLE, temperature_c=125)}))
    assert run.main([str(path), "--corner", "ss_hot"]) == 0
    found = printed(capsys)
    assert 60 < float(found["sd_peak_sndr_db"]) < 100
    assert 0 <= float(found["inc512_inl_lsb"]) < 2
    assert float(found["temperature_c"]) == 125
    for name in list(PLAUSIBLE) + ["inc512_inl_unchopped_lsb", "inc128_unchopped_result_mv", "ota1_residual_mv"]:
        assert name in found


@pytest.mark.parametrize("text, argv", [
    (None, []),
    ("{not json", []),
    (json.dumps({"tt": {k: v for k, v in PLAUSIBLE.items() if k != "ota2_swing_v"}}), []),
    (json.dumps({"tt": dict(PLAUSIBLE, ota1_gain_db="sixty")}), []),
    (json.dumps({"tt": PLAUSIBLE, "ss_hot": PLAUSIBLE}), []),
    (json.dumps({"tt": PLAUSIBLE}), ["--corner", "ff_cold"]),
    (json.dumps([PLAUSIBLE]), []),
    (json.dumps({"tt": [1, 2]}), []),
])
def test_run_bad_input_fails_without_figures(tmp_path, capsys, short_run, text, argv):
    path = tmp_path / "corners.json"
    if text is not None:
        path.write_text(text)
    assert run.main([str(path)] + argv) != 0
    assert "sd_peak_sndr_db" not in capsys.readouterr().out
