import dataclasses
import math

import numpy as np

from .parameters import ParameterError

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 5.12e6
OSR = 128
BAND_HZ = CLOCK_HZ / (2 * OSR)
DECIMATION = 128
WORD_BITS = 24
SINC3_GAIN = DECIMATION ** 3

# units a side, unit value in pF, unit side in um, as drawn in cells/
CAPACITORS = {
    "cs1": (4, 0.25, 11.03),
    "cd1": (5, 0.25, 11.03),
    "ci1": (20, 0.25, 11.03),
    "cs2": (2, 0.1, 6.92),
    "ci2": (5, 0.1, 6.92),
    "cu": (2, 0.01, 2.1),
    "c1": (20, 0.01, 2.1),
    "c2": (25, 0.01, 2.1),
}

# the kit's cap_mim_m3_1 card draws dC/C with a sigma of 2.8 % over the square root of the area in um2
MIM_MATCHING = 0.028

# the offset bench weighs its chopped residual as a conversion of this length does
RESIDUAL_CYCLES = 128


def capacitors(seed=None):
    """Both sides of every capacitor in pF: nominal without a seed, else one draw for every unit."""
    rng = None if seed is None else np.random.default_rng(seed)
    values = {}
    for name, (units, unit, side) in CAPACITORS.items():
        if rng is None:
            values[name] = (units * unit, units * unit)
        else:
            sigma = MIM_MATCHING / side
            values[name] = tuple(float(unit * (1 + rng.normal(0, sigma, units)).sum()) for _ in range(2))
    return values


def mean_ratio(caps, top, bottom):
    # a differential branch takes the mean of its two sides' ratios
    return 0.5 * sum(t / b for t, b in zip(caps[top], caps[bottom]))


def parasitic(beta, ci, cs_total):
    """Cp on the virtual ground from the feedback factor beta = Ci / (Ci + Cs + Cd + Cp)."""
    value = ci / beta - ci - cs_total
    if value < 0:
        raise ParameterError(f"feedback factor {beta} is above Ci / (Ci + Cs) = {ci / (ci + cs_total):.4f}")
    return value


def finite_gain(gain_db, beta, ci, cs_total):
    """Leak and charge-transfer gain of a delaying SC integrator with a finite DC gain."""
    cp = parasitic(beta, ci, cs_total)
    gain = 10 ** (gain_db / 20)
    denominator = 1 + 1 / (gain * beta)
    leak = (1 + (ci + cp) / (ci * gain)) / denominator
    return leak, 1 / denominator


def chop_sequence(cycles):
    """Chopper state c[k] of accumulated bit k, +1 or -1, + - - + repeating from + on bit 0.

    c[k] is +1 where k[0] xor k[1] is 0, so the decimator's chop output is (1 - c) / 2.
    """
    k = np.arange(cycles)
    return np.where(((k ^ (k >> 1)) & 1) == 0, 1.0, -1.0)


def offset_left(sequence):
    """Part of a constant input-referred offset that a chopper sequence leaves in a word.

    The word weighs the input of cycle k by N - 1 - k and reads it over N (N - 1) / 2, so an
    offset c[k] Vos leaves 2 / (N (N - 1)) sum (N - 1 - k) c[k] of Vos.
    """
    sequence = np.asarray(sequence, dtype=float)
    cycles = sequence.size
    weights = cycles - 1 - np.arange(cycles)
    return float(2 * (weights * sequence).sum() / (cycles * (cycles - 1)))


def release_step(offset, cp, cs1, cd1, ci1):
    """x1 at the start of a conversion from the first OTA's offset as rst opens in state +.

    rst holds the summing nodes together. When it opens in phi1 the OTA sets them apart by its
    own offset Vo = Vos Cs1 / (Cs1 + Cd1), and as only Ci1 and Cp hold the summing node then,
    Ci1 gives up Cp Vo. x1 starts at Vo Cp / Ci1, with the sign of the offset, as the same
    charge taken by Cs1 and Cd1 in each phi2 is what drifts x1 by b1u Vos.
    """
    return offset * cs1 / (cs1 + cd1) * cp / ci1


def release_left(step, b1u, cycles):
    """Input-referred error of a conversion that starts with x1 at step, 2 x1[0] / (b1u (N - 1))."""
    return 2 * step / (b1u * (cycles - 1))


@dataclasses.dataclass(frozen=True)
class Loop:
    """Coefficients and non-idealities of one modulator, in differential volts and seconds."""

    b1u: float
    b1v: float
    b2: float
    ku: float
    a1: float
    a2: float
    reference: float
    level: float
    leak1: float = 1.0
    gain1: float = 1.0
    leak2: float = 1.0
    gain2: float = 1.0
    tau1: float = 0.0
    tau2: float = 0.0
    slew1: float = math.inf
    slew2: float = math.inf
    window: float = math.inf
    swing1: float = math.inf
    swing2: float = math.inf
    offset: float = 0.0
    # first integrator's input-referred offset, x1 after rst opens, and chopped residual
    offset1: float = 0.0
    release1: float = 0.0
    residual1: float = 0.0
    temperature: float = 300.0
    # noise variances per sample, the white OTA terms as the sampled estimate
    ktc1: float = 0.0
    ota1_white: float = 0.0
    ota1_flicker: float = 0.0
    ktc2: float = 0.0
    ota2_white: float = 0.0
    ota2_flicker: float = 0.0
    ktc_summer: float = 0.0

    @classmethod
    def ideal(cls, reference=1.0, caps=None):
        caps = capacitors() if caps is None else caps
        nominal = capacitors()

        # summer node = (Cu u + C1 x1 + C2 x2) / (Cu + C1 + C2), read as ku (u + a1 x1 + a2 x2)
        sides = list(zip(caps["cu"], caps["c1"], caps["c2"]))
        ku = np.mean([cu / (cu + c1 + c2) for cu, c1, c2 in sides])
        k1 = np.mean([c1 / (cu + c1 + c2) for cu, c1, c2 in sides])
        k2 = np.mean([c2 / (cu + c1 + c2) for cu, c1, c2 in sides])

        return cls(
            b1u=mean_ratio(caps, "cs1", "ci1"),
            b1v=mean_ratio(caps, "cd1", "ci1"),
            b2=mean_ratio(caps, "cs2", "ci2"),
            ku=float(ku),
            a1=float(k1 / ku),
            a2=float(k2 / ku),
            reference=reference,
            # the decimator's words read against the nominal Cd1/Cs1, whatever the draw
            level=reference * nominal["cd1"][0] / nominal["cs1"][0],
        )

    @classmethod
    def from_corner(cls, corner, mismatch_seed=None, noise=True):
        caps = capacitors(mismatch_seed)
        loop = cls.ideal(corner.reference_v, caps)
        pf = 1e-12
        cs1, cd1, ci1 = (0.5 * sum(caps[name]) * pf for name in ("cs1", "cd1", "ci1"))
        cs2, ci2 = (0.5 * sum(caps[name]) * pf for name in ("cs2", "ci2"))
        summer = 0.5 * sum(caps["cu"][side] + caps["c1"][side] + caps["c2"][side] for side in (0, 1)) * pf

        leak1, gain1 = finite_gain(corner.ota1_gain_db, corner.ota1_beta, ci1, cs1 + cd1)
        leak2, gain2 = finite_gain(corner.ota2_gain_db, corner.ota2_beta, ci2, cs2)

        # the offset bench's chopped figure holds the release and the sequence as well, so r is
        # what is left of it after the model's own terms at the same length
        offset1 = corner.ota1_offset_mv * 1e-3
        release1 = release_step(offset1, parasitic(corner.ota1_beta, ci1, cs1 + cd1), cs1, cd1, ci1)
        own = (offset1 * offset_left(chop_sequence(RESIDUAL_CYCLES))
               + release_left(release1, loop.b1u, RESIDUAL_CYCLES))
        residual1 = corner.ota1_chopped_mv * 1e-3 - own

        # a differential step moves one side up and the other down at once
        slew1 = (corner.ota1_slew_up_v_per_us + corner.ota1_slew_down_v_per_us) * 1e6
        slew2 = (corner.ota2_slew_up_v_per_us + corner.ota2_slew_down_v_per_us) * 1e6
        fu1 = corner.ota1_ugf_mhz * 1e6
        fu2 = corner.ota2_ugf_mhz * 1e6

        terms = {}
        if noise:
            kt = BOLTZMANN * (corner.temperature_c + 273.15)
            refer1 = (cs1 + cd1) / cs1
            refer2 = cs2 / ci2
            terms = dict(
                # Cs1 and Cd1 sample in both phases on both sides, referred to the input
                ktc1=4 * kt * (cs1 + cd1) / cs1 ** 2,
                # virtual-ground noise over the closed-loop noise bandwidth of phi2, folded into fs/2
                ota1_white=(corner.ota1_white_nv * 1e-9) ** 2 * math.pi / 2 * corner.ota1_beta * fu1 * refer1 ** 2,
                ota1_flicker=(corner.ota1_flicker_nv_1khz * 1e-9) ** 2 * 1e3 * refer1 ** 2,
                # second integrator terms at x2
                ktc2=4 * kt * cs2 / ci2 ** 2,
                ota2_white=(corner.ota2_white_nv * 1e-9) ** 2 * math.pi / 2 * corner.ota2_beta * fu2 * refer2 ** 2,
                ota2_flicker=(corner.ota2_flicker_nv_1khz * 1e-9) ** 2 * 1e3 * refer2 ** 2,
                # summing node reset to vcm on phi2d
                ktc_summer=2 * kt / summer,
            )

        return dataclasses.replace(
            loop,
            leak1=leak1, gain1=gain1, leak2=leak2, gain2=gain2,
            tau1=1 / (2 * math.pi * corner.ota1_beta * fu1),
            tau2=1 / (2 * math.pi * corner.ota2_beta * fu2),
            slew1=slew1, slew2=slew2,
            window=corner.window_ns * 1e-9,
            swing1=corner.ota1_swing_v, swing2=corner.ota2_swing_v,
            # a decision is high from the threshold up, so the offset added to the node is its negative
            offset=-corner.comparator_threshold_uv * 1e-6,
            offset1=offset1, release1=release1, residual1=residual1,
            temperature=corner.temperature_c + 273.15,
            **terms,
        )

    def inband_noise(self, record_hz):
        """Input-referred noise power in the band for each term, V^2 (flicker from record_hz up)."""
        flicker = math.log(BAND_HZ / record_hz)
        return {
            "ktc1": self.ktc1 / OSR,
            "ota1_white": self.ota1_white / OSR,
            "ota1_flicker": self.ota1_flicker * flicker,
            # x2 terms reach the input through the first integrator, shaped, so they are left out here
        }


def flicker(rng, constant, steps, columns):
    """Columns of 1/f noise with one-sided density constant / f, V^2/Hz, from one seeded record.

    The columns are consecutive pieces of one record, so the flicker also moves between conversions.
    """
    length = steps * columns
    spectrum = np.fft.rfft(rng.standard_normal(length))
    frequency = np.fft.rfftfreq(length, 1 / CLOCK_HZ)
    scale = np.zeros_like(frequency)
    scale[1:] = np.sqrt(constant / frequency[1:] * CLOCK_HZ / 2)
    return np.fft.irfft(spectrum * scale, length).reshape(columns, steps).T


@dataclasses.dataclass
class Noise:
    first: np.ndarray
    amplifier: np.ndarray
    second: np.ndarray
    summer: np.ndarray


def noise_record(loop, steps, columns, seed):
    rng = np.random.default_rng(seed)
    shape = (steps, columns)

    # the first OTA's own noise apart from kT/C, since the chopper turns it over with the offset
    first = rng.standard_normal(shape) * math.sqrt(loop.ktc1)
    amplifier = rng.standard_normal(shape) * math.sqrt(loop.ota1_white)
    if loop.ota1_flicker > 0:
        amplifier += flicker(rng, loop.ota1_flicker, steps, columns)

    second = rng.standard_normal(shape) * math.sqrt(loop.ktc2)
    second += rng.standard_normal(shape) * math.sqrt(loop.ota2_white)
    if loop.ota2_flicker > 0:
        second += flicker(rng, loop.ota2_flicker, steps, columns)

    summer = rng.standard_normal(shape) * math.sqrt(loop.ktc_summer)
    return Noise(first, amplifier, second, summer)


def settle(start, target, tau, slew, window):
    """Output at the end of the integration window: slewing first, then one-pole linear settling.

    The one-pole time constant is 1 / (2 pi beta fu), as in Configurable Dual-mode Low-distortion
    A/D Converter, section 4.4.1.
    """
    if tau == 0:
        return target
    step = target - start
    size = np.abs(step)
    slewing = size / slew - tau
    linear_error = step * math.exp(-window / tau)
    slewed_error = np.sign(step) * slew * tau * np.exp(-(window - np.minimum(slewing, window)) / tau)
    stuck_error = step - np.sign(step) * slew * window
    error = np.where(slewing <= 0, linear_error, np.where(slewing < window, slewed_error, stuck_error))
    return target - error


def clip(value, swing):
    if math.isinf(swing):
        return value
    return np.clip(value, -swing, swing)


@dataclasses.dataclass
class Run:
    decisions: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    x1_peak: np.ndarray
    x2_peak: np.ndarray


def simulate(loop, inputs, noise=None, quantization=None, chop=None):
    """Run the loop over inputs (steps by columns, differential volts), integrators from reset.

    With quantization (an array like inputs) the comparator becomes the DAC level plus that
    additive error, a linearised quantizer for the known-answer test. chop is the chopper state
    of each step, or None for the first OTA held in state +.
    """
    steps, columns = inputs.shape
    x1 = np.full(columns, loop.release1)
    x2 = np.zeros(columns)
    x1_peak = np.zeros(columns)
    x2_peak = np.zeros(columns)
    decisions = np.empty((steps, columns))

    for n in range(steps):
        u = inputs[n]

        # summer and comparator, strobed at the end of phi1
        node = loop.ku * (u + loop.a1 * x1 + loop.a2 * x2)
        if noise is not None:
            node = node + noise.summer[n]
        if quantization is None:
            # a tie decides high
            v = np.where(node + loop.offset >= 0, 1.0, -1.0)
        else:
            v = ((node + loop.offset) / loop.ku + quantization[n]) / loop.level
        decisions[n] = v

        # first integrator in phi2, Cs1 and Cd1 into Ci1
        # x1[n+1] = leak1 x1[n] + gain1 (b1u (u[n] + c[n] Vos + r + e1[n]) - b1v Vref v[n])
        # The bottom plates of Cs1 and Cd1 go from vcmi in phi1 to the virtual ground in phi2, which
        # sits at the OTA's offset c[n] Vo, so Ci1 takes (Cs1 + Cd1) c[n] Vo and the offset enters
        # as Vos = (Cs1 + Cd1) / Cs1 Vo beside the input. r is the chopped residual.
        state = 1.0 if chop is None else chop[n]
        residual = 0.0 if chop is None else loop.residual1
        sampled = u + state * loop.offset1 + residual
        if noise is not None:
            sampled = sampled + noise.first[n] + state * noise.amplifier[n]
        target = loop.leak1 * x1 + loop.gain1 * (loop.b1u * sampled - loop.b1v * loop.reference * v)
        x1_next = clip(settle(x1, target, loop.tau1, loop.slew1, loop.window), loop.swing1)

        # second integrator in phi2, Cs2 holding x1 from phi1
        target = loop.leak2 * x2 + loop.gain2 * loop.b2 * x1
        if noise is not None:
            target = target + noise.second[n]
        x2 = clip(settle(x2, target, loop.tau2, loop.slew2, loop.window), loop.swing2)
        x1 = x1_next

        np.maximum(x1_peak, np.abs(x1), out=x1_peak)
        np.maximum(x2_peak, np.abs(x2), out=x2_peak)

    return Run(decisions, x1, x2, x1_peak, x2_peak)


def wrap(value):
    # 24-bit two's complement registers of rtl/decimator.sv
    half = 1 << (WORD_BITS - 1)
    return ((value + half) & ((1 << WORD_BITS) - 1)) - half


def incremental_word(decisions):
    """acc2 + acc1 of rtl/decimator.sv after a conversion of len(decisions) cycles.

    Row n is the bit the decimator samples n edges after the edge that cleared it (the bit taken in
    reset is gone). The bit of the last edge closes the conversion and is not accumulated, so the
    word is the sum of (N - 1 - n) v[n].
    """
    bits = np.asarray(decisions)
    acc1 = np.zeros(bits.shape[1:], dtype=np.int64)
    acc2 = np.zeros(bits.shape[1:], dtype=np.int64)
    for bit in bits[:-1]:
        step = np.where(bit > 0, 1, -1)
        acc1, acc2 = wrap(acc1 + step), wrap(acc2 + acc1)
    return wrap(acc2 + acc1)


def sinc3_words(decisions):
    """Every sinc3 word of rtl/decimator.sv in sigma-delta mode, from the first bit after reset."""
    bits = np.asarray(decisions)
    shape = bits.shape[1:]
    acc1, acc2, acc3 = (np.zeros(shape, dtype=np.int64) for _ in range(3))
    delay1, delay2, delay3 = (np.zeros(shape, dtype=np.int64) for _ in range(3))
    words = []
    count = 0
    for bit in bits:
        step = np.where(bit > 0, 1, -1)
        if count >= DECIMATION - 1:
            comb1 = wrap(acc3 + acc2 - delay1)
            comb2 = wrap(comb1 - delay2)
            comb3 = wrap(comb2 - delay3)
            delay1, delay2, delay3 = wrap(acc3 + acc2), comb1, comb2
            words.append(comb3)
            count = 0
        else:
            count += 1
        acc1, acc2, acc3 = wrap(acc1 + step), wrap(acc2 + acc1), wrap(acc3 + acc2)
    return np.array(words)


def incremental_volts(word, cycles, level):
    """Input estimate of an incremental conversion, 2 D / (N (N - 1)) of the feedback level."""
    return level * 2.0 * np.asarray(word) / (cycles * (cycles - 1))


def sinc3_volts(word, level):
    return level * np.asarray(word) / SINC3_GAIN


@dataclasses.dataclass
class Conversion:
    word: np.ndarray
    volts: np.ndarray
    x2: np.ndarray
    x1_peak: np.ndarray
    x2_peak: np.ndarray

    def residue(self, loop, cycles):
        """Error bound before noise, 2 x2[N] / (b1u b2 N (N - 1)) (thesis section 3.2)."""
        return 2 * self.x2 / (loop.b1u * loop.b2 * cycles * (cycles - 1))


def incremental(loop, volts, cycles, noise_seed=None, chopped=False):
    """Incremental conversions of DC inputs (differential volts), one column each, in one pass.

    chopped runs the first OTA's chopper through chop_sequence, as the product's incremental mode.
    """
    volts = np.atleast_1d(np.asarray(volts, dtype=float))
    inputs = np.broadcast_to(volts, (cycles, volts.size))
    noise = None if noise_seed is None else noise_record(loop, cycles, volts.size, noise_seed)
    run = simulate(loop, inputs, noise, chop=chop_sequence(cycles) if chopped else None)
    word = incremental_word(run.decisions)
    return Conversion(word, incremental_volts(word, cycles, loop.level), run.x2, run.x1_peak, run.x2_peak)


def sigma_delta(loop, amplitudes, length, tone_bin, warmup, noise_seed=None, quantization_seed=None):
    """Quantizer output in input volts for a coherent sine at each amplitude, after a warm-up."""
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    steps = warmup + length
    phase = 2 * np.pi * tone_bin * np.arange(steps) / length
    inputs = np.sin(phase)[:, None] * amplitudes[None, :]
    noise = None if noise_seed is None else noise_record(loop, steps, amplitudes.size, noise_seed)
    quantization = None
    if quantization_seed is not None:
        # uniform error over one 1-bit step, twice the feedback level
        rng = np.random.default_rng(quantization_seed)
        quantization = rng.uniform(-loop.level, loop.level, inputs.shape)
    run = simulate(loop, inputs, noise, quantization)
    return run.decisions[warmup:] * loop.level, run
