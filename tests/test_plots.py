import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / "plots" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop_png = load("loop_png")


def two_pole(frequency, gain=1e4, first=1e3, second=2e8):
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return 20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop))


def test_crossover_and_margin_of_a_two_pole_loop():
    # unity gain near gain * first = 10 MHz, where the second pole at 200 MHz costs atan(0.05)
    frequency = np.logspace(1, 10, 721)
    magnitude, phase = two_pole(frequency)
    at, margin = loop_png.crossover(frequency, magnitude, phase)
    assert at == pytest.approx(1e7, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(0.05)), abs=0.05)


def test_margin_shrinks_as_the_second_pole_nears():
    frequency = np.logspace(1, 10, 721)
    # a second pole at 10 MHz puts the crossover at 7.86 MHz with about 52 deg of margin
    at, margin = loop_png.crossover(frequency, *two_pole(frequency, second=1e7))
    assert at == pytest.approx(7.86e6, rel=0.01)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(at / 1e7)), abs=0.1)


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(1, 3, 10)
    with pytest.raises(ValueError):
        loop_png.crossover(frequency, np.full(10, 20.0), np.zeros(10))


def test_garbled_and_missing_loop_files_fail(tmp_path):
    garbled = tmp_path / "loop.txt"
    garbled.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(ValueError):
        loop_png.plot(garbled, tmp_path / "loop.png", "loop")
    with pytest.raises(OSError):
        loop_png.plot(tmp_path / "absent.txt", tmp_path / "loop.png", "loop")
    assert not (tmp_path / "loop.png").exists()
