# ==========================================================================
# test_model_review.py: hand-worked cases against the error model
# ==========================================================================
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sopsar import blockruns, model, model_bench

UNIT  = 5e-15
IDEAL = {"b_t1": 32 * UNIT, "b_t2": 32 * UNIT, "b_t3": 32 * UNIT,
         "b16": 16 * UNIT, "b8": 8 * UNIT, "b4": 4 * UNIT, "b2": 2 * UNIT, "b1": UNIT}
ARRAY = 128 * UNIT
LSB   = model.LSB_V
ROOT  = Path(__file__).resolve().parent.parent


def converter(parasitic=0.0, **settings):
    return model.Converter(model.side(IDEAL, UNIT, parasitic), model.side(IDEAL, UNIT, parasitic), **settings)


def decision_common_modes(walked, monkeypatch, inputs):
    """Top-plate common mode that convert hands to the fine trip point, (decisions, inputs)."""
    seen = []
    original = model.fine_trip_at

    def spy(common_mode, points, trips):
        seen.append(np.array(common_mode[0]))
        return original(common_mode, points, trips)

    monkeypatch.setattr(model, "fine_trip_at", spy)
    model.convert(inputs, walked)
    return np.array(seen)


# --------------------------------------------------------------------------
# Common mode of each fine decision
# --------------------------------------------------------------------------
K_INPUTS_LSB = np.array([0.3, 30.3, 60.3, 100.3, -30.3, -60.3, -100.3])
K_OF_INPUTS  = np.array([0, 1, 2, 3, -1, -2, -3])


@pytest.mark.parametrize("gain, first_even, first_odd, falls_mv", [
    (1.0, 0.250, 0.125, [62.5, 93.75, 109.375, 117.1875, 121.09375]),
    (0.98, 0.255, 0.1325, [61.25, 91.875, 107.1875, 114.84375, 118.671875]),
])
def test_common_mode_of_each_decision(monkeypatch, gain, first_even, first_odd, falls_mv):
    parasitic = ARRAY * (1 / gain - 1)
    walked = converter(parasitic, fine_cm=np.array([-0.02, 0.30]), fine_trip=np.zeros(2))
    cm = decision_common_modes(walked, monkeypatch, K_INPUTS_LSB * LSB)
    assert cm.shape == (6, K_INPUTS_LSB.size)
    first = np.where(K_OF_INPUTS % 2 == 0, first_even, first_odd)
    np.testing.assert_allclose(cm[0], first, atol=1e-9)
    np.testing.assert_allclose((cm[0] - cm[1:]).T * 1e3, np.tile(falls_mv, (K_INPUTS_LSB.size, 1)), atol=1e-6)


# --------------------------------------------------------------------------
# Step-dependent fine trip point against a hand calculation
# --------------------------------------------------------------------------
def walked_trip_lsb(common_mode, end_lsb):
    """0 at 0.30 V, end_lsb at -0.02 V, straight between."""
    return end_lsb * (0.30 - common_mode) / 0.32


def hand_codes(x_lsb, end_lsb):
    """Codes of an ideal array whose fine trip point walks with the common mode.

    Transition F of region k sits at 32 k + F - 32 plus the trip point of the
    decision that sets F's lowest bit, at that decision's own common mode.
    """
    codes = np.empty(x_lsb.size, dtype=int)
    k_all = (x_lsb[:, None] > model.COARSE_THRESHOLDS_LSB).sum(-1) - 3
    binary = np.array([16, 8, 4, 2, 1])
    for k in range(-3, 4):
        extra = int(abs(k) <= 1)
        first = 0.5 - (max(k, 0) + max(-k, 0) + 2 * extra) * 32 / 128 / 2
        cm = first - np.concatenate([[0.0], np.cumsum(binary / 128 / 2)])
        fine = np.arange(1, 64)
        decision = 5 - np.array([(value & -value).bit_length() - 1 for value in range(1, 64)])
        transitions = 32 * k + fine - 32 + walked_trip_lsb(cm[decision], end_lsb)
        assert np.all(np.diff(transitions) > 0)
        inside = k_all == k
        codes[inside] = 96 + 32 * k + (transitions[None, :] < x_lsb[inside, None]).sum(-1)
    return codes


@pytest.mark.parametrize("end_lsb", [1.0, -1.0])
def test_walking_trip_point_gives_the_hand_codes_and_dnl(end_lsb):
    walked = converter(fine_cm=np.array([-0.02, 0.30]), fine_trip=np.array([end_lsb * LSB, 0.0]))
    # off the dyadic grid, so that no input sits exactly on a transition
    inputs = model.ramp() + 3e-4 * LSB
    codes = model.convert(inputs, walked)[0]
    expected = hand_codes(inputs / LSB, end_lsb)
    assert np.count_nonzero(codes != expected) == 0

    dnl = model.ramp_dnl(codes)[0]
    np.testing.assert_allclose(dnl, model.ramp_dnl(expected)[0], atol=1e-12)
    # code 128 starts at decision 0 (0.250 V) and ends at decision 5 (0.1289 V)
    step = walked_trip_lsb(0.12890625, end_lsb) - walked_trip_lsb(0.25, end_lsb)
    assert step == pytest.approx(0.3784 * end_lsb, abs=1e-4)
    assert dnl[127] == pytest.approx(step, abs=0.03)
    assert dnl[126] == pytest.approx(-step, abs=0.03)


# --------------------------------------------------------------------------
# Coarse trips at the edge of the redundancy
# --------------------------------------------------------------------------
@pytest.mark.parametrize("threshold", range(6))
@pytest.mark.parametrize("sign", [1, -1])
def test_coarse_trip_inside_redundancy_changes_no_code(threshold, sign):
    inputs = model.ramp(1 / 16, 127.9)
    reference = model.convert(inputs, converter())[0]
    trip = np.zeros(6)
    trip[threshold] = sign * 15.9 * LSB
    assert np.array_equal(model.convert(inputs, converter(coarse_trip=trip))[0], reference)


@pytest.mark.parametrize("threshold", range(6))
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("size, worst", [(16.5, 1), (18.0, 2)])
def test_coarse_trip_outside_redundancy_shows(threshold, sign, size, worst):
    inputs = model.ramp(1 / 16, 127.9)
    reference = model.convert(inputs, converter())[0]
    trip = np.zeros(6)
    trip[threshold] = sign * size * LSB
    difference = model.convert(inputs, converter(coarse_trip=trip))[0] - reference
    assert np.max(np.abs(difference)) == worst
    # a late coarse decision clips F at 63 and an early one at 0
    assert np.all(-sign * difference >= 0)


# Top-plate load and held gain of the typical corner's block runs.
TYP_BINARY      = 33.7e-15
TYP_THERMOMETER = 27e-15
TYP_HELD_GAIN   = 0.989


def typical_loaded(coarse_trip=None):
    load = np.full((2, 7), TYP_THERMOMETER)
    return converter(TYP_BINARY, held_gain=TYP_HELD_GAIN, thermometer_load=load, coarse_trip=coarse_trip)


def overflow_steps(inputs, loaded):
    """Largest last-decision residue in fine steps; above one, F was clipped."""
    _, top = model.convert(inputs, loaded, residue=True)
    return np.max(np.abs(top)) / model.fine_lsb(loaded)[0]


@pytest.mark.parametrize("threshold, outward", [(5, 1), (0, -1)])
def test_top_plate_gain_takes_redundancy_at_the_outer_thresholds(threshold, outward):
    # The ladder places the thresholds in input volts and the DAC in code
    # steps 1.04 times smaller, so a +-80 LSB threshold that moves outward
    # clips F after about 12.9 LSB, not 16.
    inputs = model.ramp(1 / 16, 118)
    assert overflow_steps(inputs, typical_loaded()) < 1.001
    trip = np.zeros(6)
    trip[threshold] = outward * 12.5 * LSB
    assert overflow_steps(inputs, typical_loaded(trip)) < 1.001
    trip[threshold] = outward * 13.5 * LSB
    assert overflow_steps(inputs, typical_loaded(trip)) > 1.05


# --------------------------------------------------------------------------
# Thermometer and binary loads
# --------------------------------------------------------------------------
def residue_by_hand(x_lsb, k, thermometer_total, binary_total, fine_bits):
    """Differential top plate at the last decision, volts, ideal groups."""
    extra = int(abs(k) <= 1)
    switched_p, switched_n = (max(k, 0) + extra) * 32 * UNIT, (max(-k, 0) + extra) * 32 * UNIT
    top = x_lsb * LSB - switched_p / thermometer_total[0] + switched_n / thermometer_total[1]
    for bit, size in zip(fine_bits, (16, 8, 4, 2, 1)):
        top += (-1 if bit else 1) * size * UNIT / binary_total
    return top


@pytest.mark.parametrize("x_lsb, k", [(0.3, 0), (30.3, 1), (-30.3, -1), (60.3, 2), (-60.3, -2), (100.3, 3), (-100.3, -3)])
def test_thermometer_load_only_for_the_thermometer_step(x_lsb, k):
    loads = np.array([[21, 22, 23, 24, 25, 26, 27], [31, 32, 33, 34, 35, 36, 37]]) * 1e-15
    loaded = converter(TYP_BINARY, thermometer_load=loads)
    codes, top = model.convert(np.array([x_lsb * LSB]), loaded, residue=True)
    fine = int(codes[0, 0]) - 96 - 32 * k
    assert 0 <= fine <= 63
    bits = [(fine >> (5 - index)) & 1 for index in range(5)]
    thermometer_total = (ARRAY + loads[0, k + 3], ARRAY + loads[1, k + 3])
    assert top[0, 0] == pytest.approx(residue_by_hand(x_lsb, k, thermometer_total, ARRAY + TYP_BINARY, bits), abs=1e-12)


def test_negative_k_mirrors_positive_k():
    paths = [(0.004, 0.004, -0.25, -0.25, -160e-15, -160e-15),
             (0.25, 0.25, -0.48, -0.245, -320e-15, -160e-15),
             (0.5, 0.5, -0.47, 0.0, -320e-15, 0.0),
             (0.75, 0.75, -0.70, 0.0, -480e-15, 0.0),
             (0.9, 0.9, -0.70, 0.0, -480e-15, 0.0)]
    loads = blockruns.thermometer_loads(paths, ARRAY, TYP_BINARY)
    loaded = converter(TYP_BINARY, thermometer_load=loads)
    positive = np.arange(0.37, 127, 0.5)
    inputs = np.concatenate([-positive[::-1], positive]) * LSB
    codes = model.convert(inputs, loaded)[0]
    np.testing.assert_array_equal(codes[::-1], 255 - codes)


def test_each_side_keeps_its_own_load_at_k0():
    paths = [(0.004, 0.004, -0.23, -0.24, -160e-15, -160e-15),
             (0.25, 0.25, -0.48, -0.245, -320e-15, -160e-15),
             (0.5, 0.5, -0.47, 0.0, -320e-15, 0.0),
             (0.75, 0.75, -0.70, 0.0, -480e-15, 0.0),
             (0.9, 0.9, -0.70, 0.0, -480e-15, 0.0)]
    loads = blockruns.thermometer_loads(paths, ARRAY, TYP_BINARY)
    assert loads[0, 3] * 1e15 == pytest.approx((160e-15 / 0.23 - ARRAY) * 1e15)
    assert loads[1, 3] * 1e15 == pytest.approx((160e-15 / 0.24 - ARRAY) * 1e15)


@pytest.mark.parametrize("k_inputs, sign", [((50, 78), 1), ((-78, -50), -1)])
def test_larger_thermometer_load_moves_codes_away_from_mid_scale(k_inputs, sign):
    # 1.28 units more load at |k| = 2 shrinks the 64-unit step by 0.64 LSB
    base = np.full((2, 7), 0.0)
    heavy = base.copy()
    heavy[0, 5] = heavy[1, 1] = 1.28 * UNIT
    inputs = np.arange(*k_inputs, 1 / 64) * LSB
    light_codes = model.convert(inputs, converter(thermometer_load=base))[0]
    heavy_codes = model.convert(inputs, converter(thermometer_load=heavy))[0]
    assert np.mean(heavy_codes - light_codes) == pytest.approx(sign * 0.64, abs=0.02)


@pytest.mark.parametrize("corner, binary, low, high, held", [
    ("typ", 33.7e-15, 24e-15, 30e-15, 0.989),
    ("slow", 33.3e-15, 25e-15, 29e-15, 0.990),
    ("fast", 34.2e-15, 24e-15, 30e-15, 0.987),
])
def test_corner_loads_set_a_staircase_in_k(corner, binary, low, high, held):
    # A thermometer load below the binary load makes each group worth more
    # than 32 fine steps, so every k carries its own offset in code space.
    for load in (low, high):
        loaded = converter(binary, held_gain=held, thermometer_load=np.full((2, 7), load))
        plain = converter(binary, held_gain=held)
        inputs = (np.array([100.3, 60.3, 30.3, 0.3]) * LSB)
        position = model.fractional_codes(*model.convert(inputs, loaded, residue=True), loaded)[0]
        reference = model.fractional_codes(*model.convert(inputs, plain, residue=True), plain)[0]
        groups = np.array([3, 2, 1, 0])
        total = ARRAY + binary
        expected = -32 * groups * (total / (ARRAY + load) - 1)
        np.testing.assert_allclose(position - reference, expected, atol=1e-9)


def coupled_steps(charge_p, charge_n, total, coupling):
    """Top-plate steps of two plates of total C each, joined by a coupling capacitance."""
    matrix = np.array([[total + coupling, -coupling], [-coupling, total + coupling]])
    return np.linalg.solve(matrix, np.array([charge_p, charge_n]))


def test_thermometer_step_with_coupled_top_plates():
    parasitic, coupling = 24e-15, 5e-15
    total = ARRAY + parasitic
    group = -32 * UNIT
    charges = {0: (group, group), 1: (2 * group, group), 2: (2 * group, 0.0), 3: (3 * group, 0.0)}
    paths = []
    for k, (charge_p, charge_n) in charges.items():
        step_p, step_n = coupled_steps(charge_p, charge_n, total, coupling)
        paths.append((0.25 * k, 0.25 * k, step_p, step_n, charge_p, charge_n))
    paths.append((0.9,) + paths[-1][1:])
    # the binary fit sees the differential load, Cp + 2 Cx
    binary = parasitic + 2 * coupling
    loads = blockruns.thermometer_loads(paths, ARRAY, binary)
    loaded = converter(binary, thermometer_load=loads)
    for k, (charge_p, charge_n) in charges.items():
        x = (32 * k + 0.3) * LSB
        step_p, step_n = coupled_steps(charge_p, charge_n, total, coupling)
        codes, top = model.convert(np.array([x]), loaded, residue=True)
        position = model.fractional_codes(codes, top, loaded)[0, 0]
        # the same converter with the true thermometer step in place of its own
        modelled = charge_p / (ARRAY + loads[0, k + 3]) - charge_n / (ARRAY + loads[1, k + 3])
        error_lsb = (modelled - (step_p - step_n)) / model.fine_lsb(loaded)[0]
        assert abs(error_lsb) < 0.05, f"k = {k}: thermometer step {error_lsb:+.3f} LSB off at code {position:.2f}"


# --------------------------------------------------------------------------
# Sign conventions, reference and clamp
# --------------------------------------------------------------------------
@pytest.mark.parametrize("sign", [1, -1])
def test_coarse_and_fine_trips_share_a_sign(sign):
    # a tap 20 LSB high on the +16 LSB pair comes back as a +20 LSB trip
    levels = model.COARSE_THRESHOLDS_LSB * LSB
    taps = np.tile(levels, (3, 1))
    taps[:, 3] += sign * 20 * LSB
    dac = np.array([-0.01, 0.0, 0.13])
    pairs = 0.3 * (dac[:, None] - taps)
    _, trip, _ = blockruns.coarse_figures(dac, taps, pairs, 1.0)
    assert trip[3] == pytest.approx(sign * 20 * LSB)

    # both trips move a transition up the input when positive
    late = converter(coarse_trip=trip)
    edge = 16 + sign * 20 + np.array([-2, 2])
    codes = model.convert(edge * LSB, late)[0]
    inside = 96 + 32 * (0 if sign > 0 else 1)
    assert np.any(codes == inside + (63 if sign > 0 else 0))
    fine = converter(fine_cm=np.array([0.0]), fine_trip=np.array([sign * 0.5 * LSB]))
    assert model.convert(np.array([0.25 * LSB]), fine)[0, 0] == (127 if sign > 0 else 128)


def test_coarse_thresholds_follow_the_reference():
    vref = 0.9
    lsb = 2 * vref / 256
    scaled = converter(vref=vref, coarse_trip=np.array([0, 0, 0, 0, 0, 12 * lsb]))
    inputs = (np.arange(-127, 127) + 0.5) * lsb
    np.testing.assert_array_equal(model.convert(inputs, scaled)[0], np.arange(-127, 127) + 128)


def test_clamp_is_never_reached_and_fractional_codes_run_past_the_ends():
    inputs = np.array([-140.0, -129.0, 128.5, 140.0]) * LSB
    ideal = converter()
    codes, top = model.convert(inputs, ideal, residue=True)
    np.testing.assert_array_equal(codes[0], [0, 0, 255, 255])
    np.testing.assert_allclose(model.fractional_codes(codes, top, ideal)[0], inputs / LSB + 128, atol=1e-9)


def test_first_fine_decision_sees_the_thermometer_settling():
    rough = converter(settling_error=1.0 * LSB)
    inputs = np.full(2000, 0.2 * LSB)
    codes = model.convert(inputs, rough, np.random.default_rng(5))[0]
    assert np.any(codes < 128)


@pytest.mark.xfail(strict=True, reason="cdac_drv.sp divides a one-sided top-plate residue by half an LSB, while one "
                                       "side's step of one unit is a whole differential LSB in the model")
def test_residue_deck_lsb_matches_the_model():
    text = (ROOT / "tb/blocks/cdac_drv.sp").read_text()
    lsb_mv = eval(re.search(r"(?m)^let lsb_mv\s*=\s*(.+)$", text)[1])
    assert lsb_mv * 1e-3 == pytest.approx(model.fine_lsb(converter())[0])


# --------------------------------------------------------------------------
# Yield draws and the 4-sigma ramps
# --------------------------------------------------------------------------
def d1_parameters(change_sigma_mv):
    """Model bench parameters of an ideal array with D1-like fine trip draws."""
    rng = np.random.default_rng(2)
    upper = 4.44e-3 * rng.standard_normal(20)
    change = change_sigma_mv * 1e-3 * rng.standard_normal(20)
    fine = np.stack([upper + change, upper + change * 0.5, upper], axis=1)
    units = {node: [UNIT] * int(round(value / UNIT)) for node, value in IDEAL.items()}
    side = blockruns.ArraySide(units, {node: [0.0] * len(units[node]) for node in units},
                               {node: 0.0 for node in units}, 0.0, UNIT)
    return SimpleNamespace(
        side=side, vref=1.0,
        trips=SimpleNamespace(fine=fine, fine_cm=np.array([-0.02, 0.14, 0.30])),
        top_load=SimpleNamespace(sampling_gain=1.0, thermometer=None, thermometer_slope=None, thermometer_input=None),
        coarse=SimpleNamespace(tap_trip=np.zeros(6)),
        coarse_trip_draws=9.1e-3 * np.random.default_rng(3).standard_normal(24))


def test_four_sigma_ramp_sees_a_walking_fine_trip():
    missing, inl = model_bench.offset_ramp(d1_parameters(7.7))
    assert missing > 0
    quiet_missing, quiet_inl = model_bench.offset_ramp(d1_parameters(0.5))
    assert quiet_missing == 0 and quiet_inl < inl


def test_sigma_from_twenty_samples_spreads_widely():
    # The yield draws fine trips from the covariance of 20 instances as if it
    # were exact. The sample sigma of 20 draws is below 0.8 of the true one
    # in about one seed of ten.
    rng = np.random.default_rng(9)
    ratio = np.std(rng.standard_normal((4000, 20)), axis=1, ddof=1)
    assert 0.07 < np.mean(ratio < 0.8) < 0.13
    assert np.percentile(ratio, 5) == pytest.approx(0.73, abs=0.03)
