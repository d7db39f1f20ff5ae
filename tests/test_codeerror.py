# ==========================================================================
# test_codeerror.py: known answers of the endpoint-fit code error
# ==========================================================================
import numpy as np
import pytest

from sopsar import codeerror

RATE = 20e6
FREQUENCY = 7 / 16 * RATE
AMPLITUDE_LSB = 0.8913 / (2 / 256)
TIMES = np.arange(16) / RATE + 7e-9
PHASES = [0.3, 1.1, 2.0]


def quantised(phase, delay=150e-12, gain=1.0):
    level = gain * codeerror.sine_inputs(TIMES, AMPLITUDE_LSB, FREQUENCY, phase, delay) + 128
    return level, np.floor(level).astype(int)


def near_middle(level, rank=0):
    return int(np.argsort(np.abs(level - 128))[rank])


@pytest.mark.parametrize("phase", PHASES)
def test_ideal_quantiser_behind_a_delay_scores_zero(phase):
    _, codes = quantised(phase)
    result = codeerror.fit(codes, TIMES, AMPLITUDE_LSB, FREQUENCY, phase)
    assert result.code_error_lsb == 0
    assert result.distance_lsb == 0
    assert abs(result.aperture_s - 150e-12) <= 25e-12


@pytest.mark.parametrize("phase", PHASES)
def test_gain_is_fitted_not_scored(phase):
    _, codes = quantised(phase, gain=0.5)
    result = codeerror.fit(codes, TIMES, AMPLITUDE_LSB, FREQUENCY, phase)
    assert result.code_error_lsb == 0
    assert result.gain == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("phase", PHASES)
def test_two_code_step_at_mid_scale_is_seen(phase):
    level, codes = quantised(phase)
    result = codeerror.fit(codes + 2 * (level > 128), TIMES, AMPLITUDE_LSB, FREQUENCY, phase)
    assert result.code_error_lsb >= 1


# A known miss, kept as a listed case: sixteen samples and two floating
# anchors absorb a one-code step at mid-scale, so it scores 0 in every phase.
@pytest.mark.xfail(reason="a one-code step at mid-scale is absorbed by the endpoint fit", strict=False)
@pytest.mark.parametrize("phase", PHASES)
def test_one_code_step_at_mid_scale_is_seen(phase):
    level, codes = quantised(phase)
    result = codeerror.fit(codes + 1 * (level > 128), TIMES, AMPLITUDE_LSB, FREQUENCY, phase)
    assert result.code_error_lsb >= 1


@pytest.mark.parametrize("phase", PHASES)
@pytest.mark.parametrize("error", [3, -3])
def test_three_codes_off_scores_two(phase, error):
    level, codes = quantised(phase)
    codes[near_middle(level)] += error
    result = codeerror.fit(codes, TIMES, AMPLITUDE_LSB, FREQUENCY, phase)
    assert result.code_error_lsb == 2
    assert result.distance_lsb > 1


@pytest.mark.parametrize("phase", PHASES)
def test_worst_is_taken_in_both_orders(phase):
    level, codes = quantised(phase)
    first, second = near_middle(level, 0), near_middle(level, 1)
    one = codes.copy()
    one[first] += 1
    one[second] += 3
    other = codes.copy()
    other[first] += 3
    other[second] += 1
    scores = [codeerror.fit(c, TIMES, AMPLITUDE_LSB, FREQUENCY, phase).code_error_lsb for c in (one, other)]
    assert scores == [2, 2]


def test_inverted_codes_fail():
    _, codes = quantised(0.3)
    with pytest.raises(ValueError):
        codeerror.fit(255 - codes, TIMES, AMPLITUDE_LSB, FREQUENCY, 0.3)


@pytest.mark.parametrize("codes, times", [
    (np.arange(3), TIMES[:3]),
    (np.arange(16) + 0.5, TIMES),
    (np.arange(16), TIMES[:15]),
    (np.arange(16), np.where(np.arange(16) == 4, np.nan, TIMES)),
    (-np.arange(16), TIMES),
])
def test_garbled_input_fails(codes, times):
    with pytest.raises(ValueError):
        codeerror.fit(codes, times, AMPLITUDE_LSB, FREQUENCY, 0.3)


def test_constant_input_fails():
    with pytest.raises(ValueError):
        codeerror.fit(np.full(16, 128), TIMES, AMPLITUDE_LSB, FREQUENCY * 0, 0.3)


@pytest.mark.parametrize("step", [1, -1])
def test_given_aperture_skips_the_search_and_still_scores_a_step(step):
    times = np.arange(16) * 50e-9
    amplitude = 0.8913 / (2 / 256)
    inputs = codeerror.sine_inputs(times, amplitude, 8.75e6, 0.349, 0.0)
    codes = np.floor(inputs + 128).astype(int)
    assert codeerror.fit(codes, times, amplitude, 8.75e6, 0.349, aperture_s=0.0).code_error_lsb == 0
    worst = int(np.argmin(np.abs(inputs)))
    codes[worst] += 3 * step
    result = codeerror.fit(codes, times, amplitude, 8.75e6, 0.349, aperture_s=0.0)
    assert result.aperture_s == 0.0 and result.code_error_lsb >= 2


def test_given_aperture_must_be_finite():
    times = np.arange(16) * 50e-9
    with pytest.raises(ValueError):
        codeerror.fit(np.arange(16), times, 100, 8.75e6, 0.349, aperture_s=np.nan)
