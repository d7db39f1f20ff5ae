# ==========================================================================
# model.py: error and noise model of the flash-SAR converter
# ==========================================================================
"""Conversion, linearity and noise of Sopsar as plain numpy functions.

Voltages are differential, in volts, unless a name says LSB. A DAC side is
a set of capacitances on one top plate; every function takes a leading axis
of mismatch draws (one row for a nominal array).
"""

from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23
LSB_V     = 2.0 / 256
BITS      = 8
CODES     = 2 ** BITS

COARSE_THRESHOLDS_LSB = np.array([-80, -48, -16, 16, 48, 80])
THERMOMETER = ("b_t1", "b_t2", "b_t3")
BINARY      = ("b16", "b8", "b4", "b2", "b1")


class ModelInputError(ValueError):
    """An input to the model that is missing, garbled or out of range."""


# --------------------------------------------------------------------------
# DAC array
# --------------------------------------------------------------------------
@dataclass
class Side:
    """One DAC side: thermometer and binary capacitances and all of the top plate."""
    thermometer: np.ndarray      # (draws, 3), T1..T3
    binary: np.ndarray           # (draws, 5), 16, 8, 4, 2, 1 units
    total: np.ndarray            # (draws,), array, dummy and top-plate parasitic
    dummy: np.ndarray
    parasitic: np.ndarray

    @property
    def gain(self):
        """Top-plate gain g = Ctot / (Ctot + Cp)."""
        return (self.total - self.parasitic) / self.total


def side(groups, dummy, parasitic, draws=1):
    """A side from group capacitances (dict by bottom node) repeated over draws."""
    missing = [node for node in THERMOMETER + BINARY if node not in groups]
    if missing:
        raise ModelInputError(f"no capacitance for {', '.join(missing)}")
    thermometer = np.tile([groups[node] for node in THERMOMETER], (draws, 1)).astype(float)
    binary = np.tile([groups[node] for node in BINARY], (draws, 1)).astype(float)
    dummy = np.full(draws, float(dummy))
    parasitic = np.full(draws, float(parasitic))
    if np.any(thermometer <= 0) or np.any(binary <= 0) or np.any(parasitic < 0):
        raise ModelInputError("capacitances must be positive")
    total = thermometer.sum(-1) + binary.sum(-1) + dummy + parasitic
    return Side(thermometer, binary, total, dummy, parasitic)


def draw_side(units, sigmas, wiring, dummy, parasitic, draws, rng):
    """Mismatch draws of one side: every unit gets its own Gaussian error.

    units and sigmas map a bottom node to its unit capacitances and their
    relative sigmas; wiring adds each group's top-plate wiring unchanged.
    """
    groups = {}
    for node in THERMOMETER + BINARY:
        values = np.asarray(units[node], dtype=float)
        spread = np.asarray(sigmas[node], dtype=float)
        drawn = values * (1 + spread * rng.standard_normal((draws, values.size)))
        groups[node] = drawn.sum(-1) + wiring.get(node, 0.0)
    thermometer = np.stack([groups[node] for node in THERMOMETER], axis=-1)
    binary = np.stack([groups[node] for node in BINARY], axis=-1)
    dummy = np.full(draws, float(dummy))
    parasitic = np.full(draws, float(parasitic))
    total = thermometer.sum(-1) + binary.sum(-1) + dummy + parasitic
    return Side(thermometer, binary, total, dummy, parasitic)


INPUT_CM = 0.5                   # V, the specification's input common mode, held on both top plates


@dataclass
class Converter:
    """The converter's array and its comparators' errors.

    Every comparator error is a trip point: a comparator says "higher" when
    its input lies above its threshold plus its trip point, so a positive trip
    point moves a transition up the input.
    """
    positive: Side
    negative: Side
    vref: float = 1.0
    input_cm: float = INPUT_CM
    held_gain: float = 1.0               # held differential over the input, the sampling switches' gain
    thermometer_load: np.ndarray = None  # (2, 7) F, P and N top-plate load of the thermometer step at k = -3..3
    thermometer_slope: np.ndarray = None # (2, 7) F per V of |x| about thermometer_input
    thermometer_input: np.ndarray = None # (7,) V, the |x| at which thermometer_load holds
    coarse_trip: np.ndarray = None       # (6,) or (draws, 6), V at the converter input
    coarse_noise: float = 0.0            # V rms a coarse decision, at the converter input
    fine_cm: np.ndarray = None           # (points,), V, ascending top-plate common modes
    fine_trip: np.ndarray = None         # (points,) or (draws, points), V at the fine comparator input
    fine_step_trip: np.ndarray = None    # (6,) or (draws, 6), V, added to the six fine decisions in turn
    fine_noise: float = 0.0              # V rms a decision
    sampling_noise: float = 0.0          # V rms differential, kT/C
    track_error: float = 0.0             # V rms, bootstrap track error taken as random
    settling_error: float = 0.0          # V rms a decision, DAC residue taken as random

    @property
    def draws(self):
        return self.positive.total.shape[0]


def sampling_noise(temperature_c, positive_total, negative_total):
    """Differential kT/C noise of the charge held on the two top plates."""
    kelvin = temperature_c + 273.15
    return float(np.sqrt(BOLTZMANN * kelvin / np.mean(positive_total)
                         + BOLTZMANN * kelvin / np.mean(negative_total)))


# --------------------------------------------------------------------------
# Conversion
# --------------------------------------------------------------------------
def _switched(capacitances, count):
    """Capacitance of the first count groups, per draw and input."""
    cumulative = np.concatenate([np.zeros((capacitances.shape[0], 1)), np.cumsum(capacitances, -1)], -1)
    return np.take_along_axis(cumulative, count, axis=1)


def _per_draw(values, draws, width, name):
    """A (width,) or (draws, width) error as (draws, width); None is zero."""
    if values is None:
        return np.zeros((draws, width))
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        values = np.broadcast_to(values, (draws, values.size))
    if values.shape != (draws, width) or not np.all(np.isfinite(values)):
        raise ModelInputError(f"{name} must hold {width} finite values, once or for each of {draws} draws")
    return values


def fine_trip_at(common_mode, points, trips):
    """Trip point at each top-plate common mode, per draw, linear between points.

    common_mode is (draws, inputs); points (n,) ascending; trips (draws, n).
    Beyond the outer points the trip point stays at its end value.
    """
    if points.size == 1:
        return np.broadcast_to(trips[:, :1], common_mode.shape)
    place = np.clip(common_mode, points[0], points[-1])
    index = np.clip(np.searchsorted(points, place, side="right") - 1, 0, points.size - 2)
    low, high = points[index], points[index + 1]
    weight = (place - low) / (high - low)
    below = np.take_along_axis(trips, index, axis=1)
    above = np.take_along_axis(trips, index + 1, axis=1)
    return below + weight * (above - below)


def convert(inputs, converter, rng=None, residue=False):
    """Output codes (draws, inputs) for differential inputs in volts.

    Coarse: th_i = x > threshold_i + trip_i, k = popcount(th) - 3, P side
    switches max(k, 0) + e thermometer groups and N side max(-k, 0) + e, with
    e = 1 at |k| <= 1. Fine: six monotonic downward decisions on the binary
    caps; each decision compares the differential top-plate voltage with the
    fine comparator's trip point at the common mode that the switched groups
    have left on the top plates. Code = 96 + 32 k + F, clamped to 0..255.
    With rng, kT/C, coarse and fine comparator noise are drawn for every
    conversion and decision. With residue, the differential top-plate voltage
    at the last fine decision is returned too (draws, inputs), in volts.
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ModelInputError("inputs must be a non-empty row of finite voltages")
    draws = converter.draws
    shape = (draws, inputs.size)
    held = np.broadcast_to(inputs, shape).copy()
    if rng is not None and converter.sampling_noise > 0:
        held += converter.sampling_noise * rng.standard_normal(shape)
    if rng is not None and converter.track_error > 0:
        held += converter.track_error * rng.standard_normal(shape)

    # coarse flash: trip points at the converter input, one set per draw
    trips = _per_draw(converter.coarse_trip, draws, 6, "coarse_trip")
    thresholds = COARSE_THRESHOLDS_LSB * 2 * converter.vref / CODES + trips
    seen = np.broadcast_to(held[..., None], shape + (6,))
    if rng is not None and converter.coarse_noise > 0:
        seen = seen + converter.coarse_noise * rng.standard_normal(shape + (6,))
    k = (seen > thresholds[:, None, :]).sum(-1) - 3
    extra = (np.abs(k) <= 1).astype(int)
    groups_p = np.maximum(k, 0) + extra
    groups_n = np.maximum(-k, 0) + extra

    # thermometer step: each side falls by its switched share of vref
    positive, negative = converter.positive, converter.negative
    total_p = positive.total[:, None]
    total_n = negative.total[:, None]
    # The top-plate load is not linear, so the thermometer step, which moves
    # a top plate by up to 0.74 V, may take its own load for each k.
    step_total_p, step_total_n = total_p, total_n
    if converter.thermometer_load is not None:
        load = np.asarray(converter.thermometer_load, dtype=float)
        if load.shape != (2, 7) or not np.all(np.isfinite(load)) or np.any(load < 0):
            raise ModelInputError("the thermometer load must be 2 x 7 finite, non-negative capacitances")
        load_p, load_n = load[0][k + 3], load[1][k + 3]
        if converter.thermometer_slope is not None:
            slope = np.asarray(converter.thermometer_slope, dtype=float)
            reference = np.asarray(converter.thermometer_input, dtype=float)
            if slope.shape != (2, 7) or reference.shape != (7,) or not np.all(np.isfinite(slope)):
                raise ModelInputError("the thermometer slope must be 2 x 7 and its inputs 7 finite values")
            away = np.abs(held) - reference[k + 3]
            load_p = load_p + slope[0][k + 3] * away
            load_n = load_n + slope[1][k + 3] * away
        step_total_p = (positive.total - positive.parasitic)[:, None] + load_p
        step_total_n = (negative.total - negative.parasitic)[:, None] + load_n
    held = held * converter.held_gain
    top_p = converter.input_cm + held / 2 - converter.vref * _switched(positive.thermometer, groups_p) / step_total_p
    top_n = converter.input_cm - held / 2 - converter.vref * _switched(negative.thermometer, groups_n) / step_total_n

    # fine comparator trip points over the common mode, and per decision
    if converter.fine_cm is None:
        if converter.fine_trip is not None:
            raise ModelInputError("fine trip points need their common modes")
        points, fine_trips = np.zeros(1), np.zeros((draws, 1))
    else:
        points = np.asarray(converter.fine_cm, dtype=float)
        if points.ndim != 1 or points.size == 0 or np.any(np.diff(points) <= 0):
            raise ModelInputError("fine common modes must be a rising row")
        fine_trips = _per_draw(converter.fine_trip, draws, points.size, "fine_trip")
    step_trips = _per_draw(converter.fine_step_trip, draws, 6, "fine_step_trip")

    # fine SAR, monotonic downward
    fine = np.zeros(shape, dtype=int)
    for decision in range(6):
        top = top_p - top_n
        trip = fine_trip_at((top_p + top_n) / 2, points, fine_trips) + step_trips[:, decision:decision + 1]
        seen = top - trip
        if rng is not None and converter.fine_noise > 0:
            seen = seen + converter.fine_noise * rng.standard_normal(shape)
        if rng is not None and converter.settling_error > 0:
            seen = seen + converter.settling_error * rng.standard_normal(shape)
        higher = seen > 0
        fine += higher.astype(int) << (5 - decision)
        if decision < 5:
            top_p = np.where(higher, top_p - converter.vref * positive.binary[:, decision][:, None] / total_p, top_p)
            top_n = np.where(higher, top_n, top_n - converter.vref * negative.binary[:, decision][:, None] / total_n)

    codes = np.clip(96 + 32 * k + fine, 0, CODES - 1)
    return (codes, top) if residue else codes


def fine_lsb(converter):
    """Top-plate step of the one-unit binary group, per draw (V), mean of the two sides."""
    step_p = converter.vref * converter.positive.binary[:, -1] / converter.positive.total
    step_n = converter.vref * converter.negative.binary[:, -1] / converter.negative.total
    return (step_p + step_n) / 2


def fractional_codes(codes, residue, converter):
    """Code plus the last decision's residue: where the held input lies in code space.

    Before the last decision the DAC holds 96 + 32 k + F5, with F5 the code
    less its last bit, and the top plate holds (position - (96 + 32 k + F5 + 1))
    fine steps, so the position is code - b1 + 1 + residue / step, whatever
    the last decision said.
    """
    codes = np.asarray(codes)
    residue = np.asarray(residue, dtype=float)
    if codes.shape != residue.shape or not np.all(np.isfinite(residue)):
        raise ModelInputError("codes and residues must be finite and alike in shape")
    step = np.reshape(fine_lsb(converter), (-1,) + (1,) * (codes.ndim - 1)) if codes.ndim > 1 else fine_lsb(converter)[0]
    return codes - (codes & 1) + 1 + residue / step


# --------------------------------------------------------------------------
# Linearity
# --------------------------------------------------------------------------
def ramp(step_lsb=1 / 64, span_lsb=132):
    """A fine ramp over the whole input range and past it, in volts."""
    return np.arange(-span_lsb, span_lsb, step_lsb) * LSB_V


def histogram(codes, count=CODES):
    """Hits of every code, per row of codes."""
    codes = np.atleast_2d(np.asarray(codes))
    if codes.size == 0 or np.any(codes < 0) or np.any(codes >= count) or np.any(codes != np.round(codes)):
        raise ModelInputError(f"codes must be whole numbers within 0..{count - 1}")
    codes = codes.astype(int)
    rows = np.arange(codes.shape[0])[:, None] * count
    return np.bincount((codes + rows).ravel(), minlength=codes.shape[0] * count).reshape(-1, count)


def dnl_from_widths(widths):
    """DNL of the inner codes, in LSB, after an endpoint fit of their widths."""
    widths = np.atleast_2d(np.asarray(widths, dtype=float))
    if widths.shape[-1] < 2 or not np.all(np.isfinite(widths)) or np.any(widths < 0):
        raise ModelInputError("code widths must be finite and non-negative")
    mean = widths.mean(-1, keepdims=True)
    if np.any(mean <= 0):
        raise ModelInputError("the inner codes were never hit")
    return widths / mean - 1


def inl_from_dnl(dnl):
    """Endpoint INL at the transitions 1..255, in LSB."""
    dnl = np.atleast_2d(dnl)
    return np.concatenate([np.zeros((dnl.shape[0], 1)), np.cumsum(dnl, -1)], -1)


def ramp_dnl(codes):
    """DNL of codes 1..254 from a uniform ramp: a code's width is its share of the hits."""
    hits = histogram(codes)
    return dnl_from_widths(hits[:, 1:-1])


def sine_histogram_dnl(codes):
    """DNL of codes 1..254 from a sine that overdrives both ends.

    A transition's place follows from the share of samples below it,
    T_c = -cos(pi * P(code < c)), which undoes the sine's arcsine density.
    """
    hits = histogram(codes)
    if np.any(hits[:, 0] == 0) or np.any(hits[:, -1] == 0):
        raise ModelInputError("the sine must reach both end codes")
    below = np.cumsum(hits, -1)[:, :-1] / hits.sum(-1, keepdims=True)
    transitions = -np.cos(np.pi * below)
    return dnl_from_widths(np.diff(transitions, axis=-1))


def peak(values):
    """Largest magnitude along the last axis."""
    return np.max(np.abs(values), axis=-1)


def binary_dac_dnl(unit, sigma, draws, rng):
    """DNL of a plain binary 8-bit DAC of the same units, all 255 steps.

    Bit i holds 2^i units and one dummy unit completes 256. The output of
    code c is the share of the array on the bits that are set.
    """
    weights = 2 ** np.arange(BITS)
    units = unit * (1 + sigma * rng.standard_normal((draws, CODES)))
    owner = np.repeat(np.arange(BITS + 1), np.append(weights, 1))
    bits = np.stack([units[:, owner == index].sum(-1) for index in range(BITS)], -1)
    levels = ((np.arange(CODES)[:, None] >> np.arange(BITS)) & 1) @ bits.T
    levels = levels.T / units.sum(-1, keepdims=True)
    return dnl_from_widths(np.diff(levels, axis=-1))


# --------------------------------------------------------------------------
# Sine fit
# --------------------------------------------------------------------------
@dataclass
class SineFit:
    amplitude: float
    offset: float
    phase: float
    residual_rms: float
    sinad_db: float
    enob_bits: float


def sine_fit(samples, cycles):
    """Three-parameter fit at a known frequency of cycles per record.

    SINAD is the fitted sine's power over the residue's, and
    ENOB = (SINAD - 1.76 dB) / 6.02 dB, both at the signal's own level.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise ModelInputError("a sine fit needs a row of at least 8 samples")
    if not np.all(np.isfinite(samples)):
        raise ModelInputError("samples are not all finite")
    if not 0 < cycles < samples.size / 2:
        raise ModelInputError(f"{cycles} cycles in {samples.size} samples is not below Nyquist")
    angle = 2 * np.pi * cycles * np.arange(samples.size) / samples.size
    design = np.stack([np.cos(angle), np.sin(angle), np.ones_like(angle)], axis=1)
    (a, b, offset), *_ = np.linalg.lstsq(design, samples, rcond=None)
    residual = samples - design @ np.array([a, b, offset])
    amplitude = float(np.hypot(a, b))
    residual_rms = float(np.sqrt(np.mean(residual ** 2)))
    if amplitude == 0:
        raise ModelInputError("the samples hold no sine at that frequency")
    sinad = 10 * np.log10((amplitude ** 2 / 2) / max(residual_rms ** 2, 1e-300))
    return SineFit(amplitude, float(offset), float(np.arctan2(-b, a)), residual_rms,
                   float(sinad), float((sinad - 1.76) / 6.02))


def coherent_sine(record, cycles, amplitude, phase=0.3):
    """A sine of exactly cycles periods over record samples."""
    if np.gcd(int(record), int(cycles)) != 1:
        raise ModelInputError("record and cycles must be coprime for a coherent test")
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(record) / record + phase)


def nominal(converter):
    """The same converter without comparator errors or noise."""
    return replace(converter, coarse_trip=None, coarse_noise=0.0, fine_cm=None, fine_trip=None,
                   fine_step_trip=None, fine_noise=0.0, sampling_noise=0.0, track_error=0.0, settling_error=0.0)
