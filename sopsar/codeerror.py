# ==========================================================================
# codeerror.py: peak code error after an endpoint fit
# ==========================================================================
"""Peak code error of a converter against a sine, after an endpoint fit.

The input of sample k is the source's differential sine at its sampling edge
t_k, taken ``aperture`` seconds earlier: x_k = A sin(2 pi f (t_k - aperture) + phi).
The aperture is the lag of the held value behind the source (input RC less
the switch's turn-off delay) and is fitted within 0..0.5 ns.

The aperture is first fitted by least squares (a free straight line from the
sine to the bin centres), then trimmed within 25 ps of that value together
with the endpoint line.  The endpoint line maps x (in LSB) to a position in
code space; the lowest and highest samples anchor it anywhere inside their own
codes' bins, and the anchors and the trim are chosen to minimise the worst
distance of the other samples outside their codes' bins, with the summed
squared distance from the bin centres as tie-break.  The reported peak code
error is the largest difference between an output code and the code that an
ideal quantiser gives on that line, so a perfect quantiser scores 0 and a code
two steps off scores 2 however close to a bin edge it lies.
"""

from dataclasses import dataclass

import numpy as np

APERTURE_MAX_S = 0.5e-9
APERTURE_STEP_S = 1e-12
APERTURE_TRIM_S = 25e-12
ANCHOR_STEPS = 64


@dataclass
class Fit:
    code_error_lsb: float
    distance_lsb: float
    aperture_s: float
    gain: float
    offset_lsb: float
    positions: np.ndarray
    codes: np.ndarray


def sine_inputs(times, amplitude, frequency, phase, aperture):
    """Source differential sine at t - aperture, in the units of amplitude."""
    times = np.asarray(times, dtype=float)
    return amplitude * np.sin(2 * np.pi * frequency * (times - aperture) + phase)


def _check(codes, times):
    codes = np.asarray(codes)
    times = np.asarray(times, dtype=float)
    if codes.ndim != 1 or times.shape != codes.shape:
        raise ValueError("codes and times must be one-dimensional and of equal length")
    if codes.size < 4:
        raise ValueError(f"{codes.size} samples are too few for an endpoint fit")
    if not np.all(np.isfinite(times)):
        raise ValueError("sample times are not all finite")
    if not np.all(np.equal(np.mod(codes, 1), 0)) or codes.min() < 0:
        raise ValueError("codes must be whole, non-negative numbers")
    return codes.astype(int), times


def _score(inputs, codes):
    """Worst distance outside the bins and the tie-break for every anchor pair.

    inputs is (apertures, samples) in LSB; returns arrays over (apertures, s, r).
    """
    low = np.argmin(inputs, axis=1)
    high = np.argmax(inputs, axis=1)
    rows = np.arange(inputs.shape[0])
    u_low = inputs[rows, low]
    u_high = inputs[rows, high]
    span = u_high - u_low
    if np.any(span <= 0):
        raise ValueError("the samples do not span a range of the input")

    fraction = (np.arange(ANCHOR_STEPS) + 0.5) / ANCHOR_STEPS
    pos_low = codes[low][:, None, None] + fraction[None, :, None]
    pos_high = codes[high][:, None, None] + fraction[None, None, :]
    gain = (pos_high - pos_low) / span[:, None, None]
    offset = pos_low - gain * u_low[:, None, None]

    positions = offset[..., None] + gain[..., None] * inputs[:, None, None, :]
    below = codes - positions
    above = positions - (codes + 1)
    distance = np.maximum(0.0, np.maximum(below, above)).max(axis=-1)
    spread = ((positions - (codes + 0.5)) ** 2).sum(axis=-1)
    return distance, spread, gain, offset


def _least_squares_aperture(apertures, inputs, codes):
    """Aperture whose sine best fits the bin centres with a free straight line."""
    centres = codes + 0.5
    residuals = []
    for row in inputs:
        design = np.stack([np.ones_like(row), row], axis=1)
        _, residual, _, _ = np.linalg.lstsq(design, centres, rcond=None)
        residuals.append(residual[0] if residual.size else 0.0)
    return int(np.argmin(residuals))


def fit(codes, times, amplitude_lsb, frequency, phase, aperture_s=None):
    """Endpoint fit of codes against the sine sampled at times (seconds).

    A model, whose inputs are known exactly, gives its aperture_s, and then
    only the endpoint line is searched.
    """
    codes, times = _check(codes, times)
    if not amplitude_lsb > 0 or not frequency > 0:
        raise ValueError("amplitude and frequency must be positive")
    if aperture_s is None:
        apertures = np.arange(0.0, APERTURE_MAX_S + APERTURE_STEP_S / 2, APERTURE_STEP_S)
    elif np.isfinite(aperture_s):
        apertures = np.array([float(aperture_s)])
    else:
        raise ValueError("the given aperture is not finite")
    inputs = np.stack([sine_inputs(times, amplitude_lsb, frequency, phase, a) for a in apertures])

    # The aperture comes from a least-squares fit and is only trimmed by the
    # endpoint search, because a freely floating aperture hides a step of one code.
    if aperture_s is None:
        centre = _least_squares_aperture(apertures, inputs, codes)
        trim = int(round(APERTURE_TRIM_S / APERTURE_STEP_S))
        window = slice(max(0, centre - trim), min(len(apertures), centre + trim + 1))
    else:
        window = slice(0, 1)
    distance, spread, gain, offset = _score(inputs[window], codes)
    key = np.where(gain > 0, distance + 1e-9 * spread, np.inf)
    if not np.isfinite(key).any():
        raise ValueError("the codes fall as the input rises")
    best = np.unravel_index(np.argmin(key), key.shape)
    index = window.start + best[0]
    positions = offset[best] + gain[best] * inputs[index]
    ideal = np.floor(positions).astype(int)
    return Fit(
        code_error_lsb=float(np.max(np.abs(codes - ideal))),
        distance_lsb=float(distance[best]),
        aperture_s=float(apertures[index]),
        gain=float(gain[best]),
        offset_lsb=float(offset[best]),
        positions=positions,
        codes=codes,
    )
