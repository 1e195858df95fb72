import math

import numpy as np
from scipy.signal import windows

# a coherent tone under the 4-term Blackman-Harris window falls in exactly seven bins
TONE_HALF_WIDTH = 3
DC_BINS = 4


class MeasurementError(ValueError):
    pass


def coherent_bin(frequency, sample_rate, length):
    """The odd bin nearest frequency, so that the tone is coherent and prime to a power-of-two record."""
    bin_index = int(round(frequency * length / sample_rate))
    if bin_index % 2 == 0:
        bin_index += 1
    return bin_index


def sndr_db(record, tone_bin, band_bins):
    """SNDR of each column in bins 0 to band_bins, Blackman-Harris window.

    The tone is the seven bins around tone_bin. Noise and distortion are the other bins of the band
    above the DC bins, and the tone's bins are given the mean noise of the seven bins on each side.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim == 1:
        record = record[:, None]
    length = record.shape[0]
    if not DC_BINS + 3 * TONE_HALF_WIDTH + 1 <= tone_bin <= band_bins - 3 * TONE_HALF_WIDTH - 1:
        raise MeasurementError(f"tone bin {tone_bin} is not inside the band of {band_bins} bins")
    if band_bins >= length // 2:
        raise MeasurementError(f"band of {band_bins} bins is wider than half the record")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("record holds a value that is not finite")

    window = windows.blackmanharris(length, sym=False)
    power = np.abs(np.fft.rfft(record * window[:, None], axis=0)) ** 2

    tone = slice(tone_bin - TONE_HALF_WIDTH, tone_bin + TONE_HALF_WIDTH + 1)
    signal = power[tone].sum(axis=0)
    width = 2 * TONE_HALF_WIDTH + 1
    below = power[tone.start - width: tone.start]
    above = power[tone.stop: tone.stop + width]
    beside = np.concatenate([below, above]).mean(axis=0)
    noise = power[DC_BINS: tone.start].sum(axis=0) + power[tone.stop: band_bins + 1].sum(axis=0) + width * beside
    return 10 * np.log10(signal / noise)


def peak(values):
    """Index and value of the largest figure."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite figures to take a peak from")
    index = int(np.argmax(values))
    return index, float(values[index])


def inl_deviation(inputs, results, lsb, line="best-fit"):
    """Deviation of results from a straight line at each point, in LSB.

    line is "best-fit" (least squares over every point) or "endpoint" (through the first and last).
    """
    inputs = np.asarray(inputs, dtype=float)
    results = np.asarray(results, dtype=float)
    if inputs.shape != results.shape or inputs.size < 3:
        raise MeasurementError("inputs and results must be matching arrays of three or more points")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(results))):
        raise MeasurementError("a point is not finite")
    if not lsb > 0 or not math.isfinite(lsb):
        raise MeasurementError(f"LSB must be positive, not {lsb}")
    if line == "best-fit":
        slope, intercept = np.polyfit(inputs, results, 1)
    elif line == "endpoint":
        slope = (results[-1] - results[0]) / (inputs[-1] - inputs[0])
        intercept = results[0] - slope * inputs[0]
    else:
        raise MeasurementError(f"unknown line {line!r}")
    return (results - (slope * inputs + intercept)) / lsb


def inl_lsb(inputs, results, lsb, line="best-fit"):
    """Largest absolute deviation of results from a straight line, in LSB."""
    return float(np.max(np.abs(inl_deviation(inputs, results, lsb, line))))
