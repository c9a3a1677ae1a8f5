import dataclasses
import math

import numpy as np

BITS = 10
CODES = 1 << BITS
SAMPLING_CODE = 512
GROUP_UNITS = (128, 64, 32, 16, 8, 4, 2, 1)
ARRAY_UNITS = 262
SPEC_LSB = 2.0 / 1024
COMMON_MODE = 0.85
SOURCE_RESISTANCE = 1e3
BOLTZMANN = 1.380649e-23

CLOCK_PERIOD = 250e-9
TRACK_CYCLES = 8
FRAME_CYCLES = 20
HALF_PERIOD = CLOCK_PERIOD / 2
TRACK_TIME = TRACK_CYCLES * CLOCK_PERIOD
FRAME_TIME = FRAME_CYCLES * CLOCK_PERIOD

# plates of one side: the eight binary groups (bits 9 to 2), the extension unit, bank 2, bank 4
PLATES = 11
EXTENSION = 8
BANK = slice(9, 11)


@dataclasses.dataclass
class Side:
    groups: np.ndarray
    extension: float
    bank2: float
    bank4: float
    parasitic: float

    @classmethod
    def ideal(cls, unit=20e-15, parasitic_units=0.0):
        return cls(np.array(GROUP_UNITS, float) * unit, unit, 2 * unit, 4 * unit, parasitic_units * unit)

    @property
    def plates(self):
        return np.concatenate([self.groups, [self.extension, self.bank2, self.bank4]])

    @property
    def array(self):
        return float(self.plates.sum())

    @property
    def total(self):
        return self.array + self.parasitic

    @property
    def unit(self):
        return self.array / ARRAY_UNITS


@dataclasses.dataclass
class Parameters:
    positive: Side
    negative: Side
    vrefp: float = 1.35
    vrefn: float = 0.35
    t1: float = 0.60
    mid: float = 0.85
    t3: float = 1.10
    offset: float = 0.0
    comparator_noise: float = 0.0
    temperature: float = 27.0
    thermal_noise: bool = False
    # sampler R_on against the switch voltage, one table a side; None is an ideal switch
    ron_levels: np.ndarray = None
    ron_positive: np.ndarray = None
    ron_negative: np.ndarray = None
    # differential injection error at inputs of -1, 0 and +1 V
    injection: tuple = (0.0, 0.0, 0.0)
    # settling: dead time and time constant of each group's plates, [side][group]
    group_delay: np.ndarray = None
    group_tau: np.ndarray = None
    extension_tau: float = 0.0
    bank_tau: float = 0.0
    bank_coupling: float = 1.0

    @classmethod
    def ideal(cls, unit=20e-15, parasitic_units=0.0):
        return cls(Side.ideal(unit, parasitic_units), Side.ideal(unit, parasitic_units))

    @property
    def sides(self):
        return (self.positive, self.negative)

    @property
    def parasitic_units(self):
        return float(np.mean([side.parasitic / side.unit for side in self.sides]))

    @property
    def gain(self):
        return 256.0 / (ARRAY_UNITS + self.parasitic_units)

    @property
    def full_scale(self):
        return self.gain * 1.0


@dataclasses.dataclass
class Pga:
    """The PGA at one gain: DC transfer from the pins' differential input to its output, the
    least-squares gain and offset within full scale, closed-loop time constant on its load, and
    rms differential output noise."""
    inputs: np.ndarray
    outputs: np.ndarray
    gain: float
    offset: float = 0.0
    tau: float = 0.0
    noise: float = 0.0

    @classmethod
    def ideal(cls, gain, tau=0.0, noise=0.0, span=1.5):
        inputs = np.linspace(-span / gain, span / gain, 301)
        return cls(inputs, gain * inputs, gain, 0.0, tau, noise)

    def transfer(self, differential):
        return np.interp(differential, self.inputs, self.outputs)


def group_bits(codes):
    codes = np.asarray(codes, dtype=np.int64)
    shifts = np.arange(BITS - 1, 1, -1)
    return (codes[..., None] >> shifts) & 1


def bottom_plates(parameters, codes, bank="mid"):
    """Bottom-plate levels of the positive and negative sides, shape codes.shape + (PLATES,)."""
    p = parameters
    codes = np.asarray(codes, dtype=np.int64)
    bits = group_bits(codes).astype(bool)
    pair = codes & 3
    positive = np.empty(codes.shape + (PLATES,))
    negative = np.empty(codes.shape + (PLATES,))

    # complementary switching, a 1 puts the positive group on VREFN
    positive[..., :8] = np.where(bits, p.vrefn, p.vrefp)
    negative[..., :8] = np.where(bits, p.vrefp, p.vrefn)

    # extension unit on the string taps
    positive[..., EXTENSION] = np.array([p.vrefp, p.t3, p.mid, p.t1])[pair]
    negative[..., EXTENSION] = np.array([p.vrefn, p.t1, p.mid, p.t3])[pair]

    # test bank
    levels = {"mid": (p.mid, p.mid), "up": (p.vrefp, p.vrefn), "down": (p.vrefn, p.vrefp)}[bank]
    positive[..., BANK] = levels[0]
    negative[..., BANK] = levels[1]
    return positive, negative


def top_plates(parameters, held_positive, held_negative, codes, bank="mid"):
    sample_positive, sample_negative = bottom_plates(parameters, SAMPLING_CODE)
    positive, negative = bottom_plates(parameters, codes, bank)
    top_positive = held_positive + (positive - sample_positive) @ parameters.positive.plates / parameters.positive.total
    top_negative = held_negative + (negative - sample_negative) @ parameters.negative.plates / parameters.negative.total
    return top_positive, top_negative


def _decay(time, tau):
    tau = np.asarray(tau, float)
    safe = np.where(tau > 0, tau, 1.0)
    return np.where(tau > 0, np.exp(-np.maximum(time, 0.0) / safe), 0.0)


class Converter:
    def __init__(self, parameters):
        self.parameters = parameters
        p = parameters

        # settling of each plate: dead time, then one time constant
        delay = np.zeros((2, PLATES))
        tau = np.zeros((2, PLATES))
        if p.group_tau is not None:
            tau[:, :8] = p.group_tau
        if p.group_delay is not None:
            delay[:, :8] = p.group_delay
        tau[:, EXTENSION] = p.extension_tau
        tau[:, BANK] = p.bank_tau
        self.to_strobe = _decay(HALF_PERIOD - delay, tau)
        self.to_edge = _decay(HALF_PERIOD, tau)

        self.capacitance = np.array([side.plates for side in p.sides])
        self.total = np.array([side.total for side in p.sides])
        self.sample_levels = np.array(bottom_plates(p, SAMPLING_CODE))

        a, b, c = p.injection
        self.injection_coefficients = (b, (c - a) / 2, (a + c) / 2 - b)

    def injection(self, difference):
        constant, linear, square = self.injection_coefficients
        return constant + linear * difference + square * difference ** 2

    def hold(self, positive, negative, rng=None):
        # injection, then kT/C of each array
        error = self.injection(positive - negative)
        positive = positive + error / 2
        negative = negative - error / 2
        if rng is not None and self.parameters.thermal_noise:
            kelvin = self.parameters.temperature + 273.15
            positive = positive + rng.normal(0.0, math.sqrt(BOLTZMANN * kelvin / self.total[0]), np.shape(positive))
            negative = negative + rng.normal(0.0, math.sqrt(BOLTZMANN * kelvin / self.total[1]), np.shape(negative))
        return positive, negative

    def convert(self, held_positive, held_negative, rng=None):
        p = self.parameters
        held = np.array([np.atleast_1d(held_positive), np.atleast_1d(held_negative)], float)
        count = held.shape[1]
        codes = np.zeros(count, dtype=np.int64)
        previous = np.broadcast_to(self.sample_levels[:, None, :], (2, count, PLATES)).copy()
        displacement = np.zeros((2, count, PLATES))
        previous_top = held.copy()

        for bit in range(BITS - 1, -1, -1):
            trial = codes | (1 << bit)
            levels = np.array(bottom_plates(p, trial))

            # rising edge: the plates start from where they were, and the top-plate step kicks the bank
            displacement -= levels - previous
            ideal_top = held + np.einsum("sni,si->sn", levels - self.sample_levels[:, None, :], self.capacitance) / self.total[:, None]
            displacement[:, :, BANK] += p.bank_coupling * (ideal_top - previous_top)[:, :, None]

            # falling edge: strobe
            displacement *= self.to_strobe[:, None, :]
            actual = levels + displacement
            top = held + np.einsum("sni,si->sn", actual - self.sample_levels[:, None, :], self.capacitance) / self.total[:, None]
            difference = top[0] - top[1] - p.offset
            if rng is not None and p.comparator_noise > 0:
                difference = difference + rng.normal(0.0, p.comparator_noise, count)
            codes = np.where(difference > 0, trial, codes)

            displacement *= self.to_edge[:, None, :]
            previous = levels
            previous_top = ideal_top
        return codes

    def convert_static(self, differences):
        differences = np.asarray(differences, float)
        positive, negative = self.hold(COMMON_MODE + differences / 2, COMMON_MODE - differences / 2)
        return self.convert(positive, negative)

    def transitions(self, iterations=48, span=1.5):
        """Lowest input that gives each code 1 to 1023, by bisection on the static transfer.

        A SAR's code never falls as its input rises, whatever its DAC weights, so the bisection is sound.
        """
        targets = np.arange(1, CODES)
        low = np.full(targets.shape, -span)
        high = np.full(targets.shape, span)
        if np.any(self.convert_static(low) >= targets) or np.any(self.convert_static(high) < targets):
            raise RuntimeError("the transfer does not span every code within +/-%g V" % span)
        for _ in range(iterations):
            middle = (low + high) / 2
            above = self.convert_static(middle) >= targets
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return (low + high) / 2

    def track(self, starts, source, ron_levels, ron, side_capacitance, steps=200, tolerance=1e-12, iterations=60,
              source_resistance=SOURCE_RESISTANCE):
        """Top plate at the end of each track phase.

        The track phase of sample n starts at starts[n] from the level that sample n - 1 held
        (the record is taken as periodic), and follows the source through R_on(v) + R_source.
        Each step is the exact solution for a source that is linear over the step and a time
        constant taken at the step's midpoint, so it stays stable whatever R_on is.
        """
        step = TRACK_TIME / steps
        times = starts[None, :] + step * np.arange(steps + 1)[:, None]
        levels = source(times)
        slopes = np.diff(levels, axis=0) / step

        def time_constant(v):
            resistance = np.interp(v, ron_levels, ron) if ron is not None else 0.0
            return (source_resistance + resistance) * side_capacitance

        def advance(v, k, tau):
            fraction = -np.expm1(-step / tau)
            return v + (levels[k] - v) * fraction + slopes[k] * (step - tau * fraction), 1.0 - fraction

        def integrate(start):
            v = start.copy()
            sensitivity = np.ones_like(v)
            for k in range(steps):
                predicted, _ = advance(v, k, time_constant(v))
                v, kept = advance(v, k, time_constant((v + predicted) / 2))
                sensitivity *= kept
            return v, sensitivity

        # each end is linearised in its start, and the cyclic chain of starts solved exactly
        start = levels[0].copy()
        for _ in range(iterations):
            end, sensitivity = integrate(start)
            intercept = end - sensitivity * start
            lap = np.prod(sensitivity)
            gathered = 0.0
            for n in range(len(start)):
                gathered = intercept[n] + sensitivity[n] * gathered
            new_start = np.empty_like(start)
            new_start[0] = gathered / (1.0 - lap) if lap < 1.0 - 1e-12 else start[0]
            for n in range(len(start) - 1):
                new_start[n + 1] = intercept[n] + sensitivity[n] * new_start[n]
            change = np.max(np.abs(new_start - start))
            start = new_start
            if change < tolerance:
                return integrate(start)[0]
        raise RuntimeError("the track phase did not converge over the record")

    def sample(self, times, differential, rng=None, source_tau=None):
        """Held top plates of each sample. A source with a time constant of its own on the side's
        capacitance, such as the PGA's closed loop, is a source resistance of source_tau / C."""
        p = self.parameters
        starts = np.asarray(times, float) - TRACK_TIME
        held = []
        for sign, side, ron in ((1, p.positive, p.ron_positive), (-1, p.negative, p.ron_negative)):
            def source(t, sign=sign):
                return COMMON_MODE + sign * differential(t) / 2
            resistance = SOURCE_RESISTANCE if source_tau is None else source_tau / side.total
            held.append(self.track(starts, source, p.ron_levels, ron, side.total, source_resistance=resistance))
        return self.hold(held[0], held[1], rng)


def linearity(transitions):
    # DNL of codes 1 to 1022, end-point INL of transitions 1 to 1023, in average code widths
    widths = np.diff(transitions)
    lsb = (transitions[-1] - transitions[0]) / (len(transitions) - 1)
    dnl = widths / lsb - 1
    inl = (transitions - transitions[0]) / lsb - np.arange(len(transitions))
    return dnl, inl


def spectrum_figures(codes, signal_bin):
    codes = np.asarray(codes, float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[signal_bin]
    rest = np.delete(power[1:], signal_bin - 1)
    sndr = 10 * math.log10(signal / rest.sum())
    sfdr = 10 * math.log10(signal / rest.max())
    return sndr, sfdr, (sndr - 1.76) / 6.02


def sine_test(converter, rng=None, samples=8192, cycles=4093, level_db=-1.0, phase=0.3):
    # coherent, with a prime number of cycles just under half the record
    amplitude = converter.parameters.full_scale * 10 ** (level_db / 20)
    frequency = cycles / (samples * FRAME_TIME)
    times = np.arange(samples) * FRAME_TIME + TRACK_TIME

    def differential(t):
        return amplitude * np.sin(2 * np.pi * frequency * t + phase)

    positive, negative = converter.sample(times, differential, rng)
    codes = converter.convert(positive, negative, rng)
    return spectrum_figures(codes, cycles), codes, frequency


def pga_sine_test(converter, pga, rng=None, samples=8192, cycles=41, level_db=-1.0, phase=0.3):
    """Coherent sine through the PGA: its DC transfer, its closed loop as the source of the track
    phase, and its output noise drawn once a sample."""
    # -1 dBFS of the converter's own full scale, referred to the PGA's input by its measured gain
    amplitude = converter.parameters.full_scale * 10 ** (level_db / 20) / pga.gain
    frequency = cycles / (samples * FRAME_TIME)
    times = np.arange(samples) * FRAME_TIME + TRACK_TIME

    def differential(t):
        return pga.transfer(amplitude * np.sin(2 * np.pi * frequency * t + phase))

    positive, negative = converter.sample(times, differential, rng, source_tau=pga.tau)
    if rng is not None and pga.noise > 0:
        noise = rng.normal(0.0, pga.noise, samples)
        positive, negative = positive + noise / 2, negative - noise / 2
    codes = converter.convert(positive, negative, rng)
    return spectrum_figures(codes, cycles), codes, frequency
