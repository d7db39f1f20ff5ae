# ==========================================================================
# test_model.py: known answers of the error and noise model
# ==========================================================================
import numpy as np
import pytest

from sopsar import blockruns, model, model_bench

UNIT = 5e-15
IDEAL = {"b_t1": 32 * UNIT, "b_t2": 32 * UNIT, "b_t3": 32 * UNIT,
         "b16": 16 * UNIT, "b8": 8 * UNIT, "b4": 4 * UNIT, "b2": 2 * UNIT, "b1": UNIT}


def converter(groups=IDEAL, parasitic=0.0):
    return model.Converter(model.side(groups, UNIT, parasitic), model.side(groups, UNIT, parasitic))


def quantiser(inputs, transitions):
    """Codes of a quantiser with the given transitions (code c starts at transitions[c - 1])."""
    return np.searchsorted(transitions, inputs, side="right")


def transitions_with(widths):
    """Transitions 1..255 from the widths of codes 1..254, first at 0."""
    return np.concatenate([[0.0], np.cumsum(widths)])


# --------------------------------------------------------------------------
# Sine fit
# --------------------------------------------------------------------------
@pytest.mark.parametrize("sigma, enob", [(1.0, 5.853), (0.5, 6.853), (2.0, 4.853)])
def test_sine_fit_gives_enob_of_a_known_noise(sigma, enob):
    rng = np.random.default_rng(3)
    samples = model.coherent_sine(8192, 1793, 100.0) + 20 + sigma * rng.standard_normal(8192)
    fit = model.sine_fit(samples, 1793)
    # SINAD = 10 log10(100^2 / 2 / sigma^2)
    assert fit.enob_bits == pytest.approx(enob, abs=0.03)
    assert fit.amplitude == pytest.approx(100.0, rel=1e-3)
    assert fit.offset == pytest.approx(20.0, abs=0.05)


def test_ideal_quantiser_at_minus_one_dbfs():
    inputs = model.coherent_sine(4096, 1793, 10 ** (-1 / 20))
    codes = model.convert(inputs, converter())[0]
    # quantisation alone: 8 bits less 1 dB, 7.80 bits
    assert model.sine_fit(codes, 1793).enob_bits == pytest.approx(7.80, abs=0.05)


@pytest.mark.parametrize("samples, cycles", [
    (np.ones(4), 1),
    (np.append(np.zeros(63), np.nan), 7),
    (np.zeros((8, 8)), 1),
    (np.sin(np.arange(64)), 40),
])
def test_sine_fit_refuses_garbled_input(samples, cycles):
    with pytest.raises(model.ModelInputError):
        model.sine_fit(samples, cycles)


def test_coherent_sine_needs_coprime_cycles():
    with pytest.raises(model.ModelInputError):
        model.coherent_sine(4096, 1792, 1.0)


# --------------------------------------------------------------------------
# Endpoint fit, DNL and INL
# --------------------------------------------------------------------------
def test_dnl_and_endpoint_inl_of_known_widths():
    dnl = model.dnl_from_widths([1.0, 1.5, 0.5, 1.0])
    np.testing.assert_allclose(dnl, [[0.0, 0.5, -0.5, 0.0]])
    np.testing.assert_allclose(model.inl_from_dnl(dnl), [[0.0, 0.0, 0.5, 0.0, 0.0]])


def test_endpoint_fit_takes_out_gain():
    dnl = model.dnl_from_widths(np.full(254, 1.3))
    assert model.peak(dnl)[0] == pytest.approx(0.0)
    assert model.peak(model.inl_from_dnl(dnl))[0] == pytest.approx(0.0)


@pytest.mark.parametrize("values, worst", [([0.2, -0.7], 0.7), ([-0.7, 0.2], 0.7),
                                           ([0.7, -0.2], 0.7), ([-0.2, 0.7], 0.7)])
def test_peak_picks_the_largest_magnitude_in_either_order(values, worst):
    assert model.peak(np.array(values)) == pytest.approx(worst)


@pytest.mark.parametrize("wide, narrow", [(100, 101), (101, 100)])
def test_ramp_dnl_of_a_known_pattern(wide, narrow):
    widths = np.ones(254)
    widths[wide - 1], widths[narrow - 1] = 1.6, 0.4
    inputs = np.arange(-2, 258, 1 / 256)
    codes = quantiser(inputs, transitions_with(widths))
    dnl = model.ramp_dnl(codes)[0]
    assert dnl[wide - 1] == pytest.approx(0.6, abs=0.01)
    assert dnl[narrow - 1] == pytest.approx(-0.6, abs=0.01)
    inl = model.inl_from_dnl(dnl[None, :])[0]
    # the endpoint INL peaks at the transition between the two codes
    assert np.argmax(np.abs(inl)) == min(wide, narrow)
    assert inl[min(wide, narrow)] == pytest.approx(0.6 if wide < narrow else -0.6, abs=0.02)


@pytest.mark.parametrize("wide, narrow", [(60, 61), (200, 199)])
def test_sine_histogram_dnl_of_a_known_pattern(wide, narrow):
    widths = np.ones(254)
    widths[wide - 1], widths[narrow - 1] = 1.5, 0.5
    transitions = transitions_with(widths) - 127
    inputs = model.coherent_sine(2 ** 20, 2 ** 18 + 1, 131.0)
    dnl = model.sine_histogram_dnl(quantiser(inputs, transitions))[0]
    assert dnl[wide - 1] == pytest.approx(0.5, abs=0.05)
    assert dnl[narrow - 1] == pytest.approx(-0.5, abs=0.05)
    assert np.max(np.abs(np.delete(dnl, [wide - 1, narrow - 1]))) < 0.1


def test_sine_histogram_needs_both_end_codes():
    with pytest.raises(model.ModelInputError):
        model.sine_histogram_dnl(np.arange(1, 255))


@pytest.mark.parametrize("codes", [[0, 1, 256], [0, -1, 3], [0.5, 1, 2], []])
def test_histogram_refuses_garbled_codes(codes):
    with pytest.raises(model.ModelInputError):
        model.histogram(codes)


# --------------------------------------------------------------------------
# Conversion
# --------------------------------------------------------------------------
def test_ideal_array_is_an_ideal_quantiser():
    inputs = (np.arange(-130, 130) + 0.5) * model.LSB_V
    codes = model.convert(inputs, converter())[0]
    np.testing.assert_array_equal(codes, np.clip(np.arange(-130, 130) + 128, 0, 255))


def test_top_plate_parasitic_is_a_gain():
    codes = model.convert(model.ramp(), converter(parasitic=0.05 * 128 * UNIT))
    # g = 128 / 134.4 moves every code alike, so DNL stays small
    assert model.peak(model.ramp_dnl(codes))[0] < 0.05
    assert converter(parasitic=0.05 * 128 * UNIT).positive.gain[0] == pytest.approx(128 / 134.4)


@pytest.mark.parametrize("group", ["b_t1", "b_t2", "b_t3"])
def test_short_thermometer_group_moves_dnl_past_half_an_lsb(group):
    short = dict(IDEAL, **{group: 31 * UNIT})
    dnl = model.ramp_dnl(model.convert(model.ramp(), converter(short)))
    assert 0.5 < model.peak(dnl)[0] < 1.3


@pytest.mark.parametrize("sign", [1, -1])
def test_fine_trip_point_shifts_every_code_against_it(sign):
    # a trip point 3 LSB up needs 3 LSB more input for every transition
    shifted = converter()
    shifted.fine_cm, shifted.fine_trip = np.array([0.0]), np.array([sign * 3 * model.LSB_V])
    inputs = (np.arange(-100, 100) + 0.5) * model.LSB_V
    difference = model.convert(inputs, shifted)[0] - model.convert(inputs, converter())[0]
    assert np.all(difference == -3 * sign)


def test_coarse_offsets_within_redundancy_change_no_code():
    shifted = converter()
    shifted.coarse_trip = np.array([12, -12, 12, -12, 12, -12]) * model.LSB_V
    inputs = (np.arange(-128, 128) + 0.5) * model.LSB_V
    np.testing.assert_array_equal(model.convert(inputs, shifted), model.convert(inputs, converter()))


def test_missing_group_and_bad_inputs_fail():
    with pytest.raises(model.ModelInputError):
        model.side({"b_t1": UNIT}, UNIT, 0.0)
    with pytest.raises(model.ModelInputError):
        model.convert([0.0, np.nan], converter())


def test_binary_dac_without_mismatch_is_exact():
    dnl = model.binary_dac_dnl(UNIT, 0.0, 3, np.random.default_rng(1))
    assert np.max(np.abs(dnl)) < 1e-9


def test_binary_dac_mid_scale_step_grows_with_sigma():
    small = model.peak(model.binary_dac_dnl(UNIT, 0.002, 200, np.random.default_rng(1)))
    large = model.peak(model.binary_dac_dnl(UNIT, 0.008, 200, np.random.default_rng(1)))
    assert np.median(large) == pytest.approx(4 * np.median(small), rel=0.1)


# --------------------------------------------------------------------------
# Netlist reading
# --------------------------------------------------------------------------
CAPS = blockruns.CapModel(area_f_per_um2=1.5e-15, perimeter_f_per_um=40e-18, matching_pct_um=1.0)


def test_unit_capacitance_and_sigma_of_the_kit_model():
    assert CAPS.unit(1.8, 1.8) == pytest.approx(5.148e-15)
    assert CAPS.sigma(1.8, 1.8) == pytest.approx(0.01 / 1.8)


def write_array(path, counts, extra=""):
    lines = [".subckt cdac top b_t1 b_t2 b_t3 b16 b8 b4 b2 b1 vrefp"]
    for node, count in counts.items():
        lines += [f"X{node}{index} top {node} cap_cmim l=1.8u w=1.8u" for index in range(count)]
    lines += ["Xd0 vrefp vrefp cap_cmim l=1.8u w=1.8u", "Cw0 top b_t1 1e-15", "Cw1 top vrefp 2e-15", extra, ".ends cdac"]
    path.write_text("\n".join(lines) + "\n")
    return path


COUNTS = {"b_t1": 32, "b_t2": 32, "b_t3": 32, "b16": 16, "b8": 8, "b4": 4, "b2": 2, "b1": 1, "vrefp": 1}


def test_array_reading_counts_units_wiring_and_parasitic(tmp_path):
    side = blockruns.read_array(write_array(tmp_path / "cells.spice", COUNTS), CAPS)
    assert len(side.units["b_t2"]) == 32 and len(side.units["b1"]) == 1
    assert side.wiring["b_t1"] == pytest.approx(1e-15)
    assert side.parasitic == pytest.approx(2e-15)
    assert side.dummy == pytest.approx(5.148e-15)


def test_array_with_an_empty_group_fails(tmp_path):
    with pytest.raises(blockruns.RunError):
        blockruns.read_array(write_array(tmp_path / "cells.spice", dict(COUNTS, b4=0)), CAPS)


def test_garbled_or_missing_netlist_fails(tmp_path):
    with pytest.raises(blockruns.RunError):
        blockruns.read_array(write_array(tmp_path / "cells.spice", COUNTS, "Cw2 top 0 lots"), CAPS)
    (tmp_path / "other.spice").write_text(".subckt ladder a b\n.ends ladder\n")
    with pytest.raises(blockruns.RunError):
        blockruns.read_array(tmp_path / "other.spice", CAPS)


def test_corner_without_signoff_fails():
    with pytest.raises(blockruns.RunError):
        blockruns.corner_from_environment({})


def test_spectrum_reads_a_sine_at_its_level_and_bin():
    record, cycles = 4096, 1793
    codes = 127.5 + 0.5 * 128 * np.sin(2 * np.pi * cycles * np.arange(record) / record)
    power = model_bench.spectrum(codes)
    assert np.argmax(power) == cycles
    assert power[cycles] == pytest.approx(-6.02, abs=0.01)
    assert np.delete(power, cycles).max() < -200


def test_track_error_adds_its_own_power():
    record, cycles = 4096, 1793
    inputs = model.coherent_sine(record, cycles, 0.95)
    ideal = converter()
    rough = model.Converter(ideal.positive, ideal.negative, track_error=model.LSB_V)
    quiet = model.sine_fit(model.convert(inputs, ideal)[0], cycles)
    noisy = model.sine_fit(model.convert(inputs, rough, np.random.default_rng(3))[0], cycles)
    # 1 LSB rms on top of 1/sqrt(12) LSB of quantisation
    expected = np.log2(np.sqrt(1 + 1 / 12) / np.sqrt(1 / 12))
    assert quiet.enob_bits - noisy.enob_bits == pytest.approx(expected, abs=0.15)


def test_settling_error_is_left_out_without_a_generator():
    inputs = model.ramp(1 / 8) * 0.9
    ideal = converter()
    rough = model.Converter(ideal.positive, ideal.negative, settling_error=5 * model.LSB_V)
    assert np.array_equal(model.convert(inputs, ideal), model.convert(inputs, rough))
    assert not np.array_equal(model.convert(inputs, ideal), model.convert(inputs, rough, np.random.default_rng(1)))


# --------------------------------------------------------------------------
# Per-step fine trip points and the last decision's residue
# --------------------------------------------------------------------------
@pytest.mark.parametrize("size, sign", [(1.0, 1), (1.0, -1), (0.5, 1), (0.5, -1)])
def test_trip_point_on_the_last_decision_alone_gives_its_dnl_pattern(size, sign):
    # With the last decision's trip point size LSB up, each odd code loses
    # size LSB to the even code below it; down, the even code loses it to the
    # odd code below. The ideal array's fine step is one LSB.
    shifted = converter()
    shifted.fine_step_trip = np.array([0, 0, 0, 0, 0, sign * size * model.LSB_V])
    dnl = model.ramp_dnl(model.convert(model.ramp(), shifted))[0]
    codes = np.arange(1, 255)
    odd = codes % 2 == 1
    expected = np.where(odd, -size, size) * sign
    np.testing.assert_allclose(dnl, expected, atol=0.02)


def test_trip_point_follows_the_common_mode_of_each_decision():
    # A trip point that is zero at 0.30 V and rises to 2 LSB at -0.02 V moves
    # the transitions that late, low decisions set, and leaves codes near the
    # first decision's common mode alone.
    walked = converter()
    walked.fine_cm = np.array([-0.02, 0.30])
    walked.fine_trip = np.array([2 * model.LSB_V, 0.0])
    points = np.array([[0.1, 0.2, 0.30, 0.5, -0.02, -0.1]])
    trips = model.fine_trip_at(points, walked.fine_cm, np.atleast_2d(walked.fine_trip))
    np.testing.assert_allclose(trips[0] / model.LSB_V, [2 * 0.2 / 0.32, 2 * 0.1 / 0.32, 0, 0, 2, 2])
    dnl = model.ramp_dnl(model.convert(model.ramp(), walked))[0]
    assert model.peak(dnl[None])[0] > 0.2
    assert model.peak(model.ramp_dnl(model.convert(model.ramp(), converter())))[0] < 0.02


def test_fractional_code_of_an_ideal_array_is_the_input_position():
    inputs = (np.arange(-120, 120) + 0.37) * model.LSB_V
    ideal = converter()
    codes, residue = model.convert(inputs, ideal, residue=True)
    position = model.fractional_codes(codes, residue, ideal)[0]
    np.testing.assert_allclose(position, inputs / model.LSB_V + 128, atol=1e-9)


def test_fractional_code_holds_whatever_the_last_decision_said():
    inputs = (np.arange(-120, 120) + 0.37) * model.LSB_V
    ideal, shifted = converter(), converter()
    shifted.fine_step_trip = np.array([0, 0, 0, 0, 0, 0.9 * model.LSB_V])
    codes, residue = model.convert(inputs, shifted, residue=True)
    assert np.any(codes != model.convert(inputs, ideal))
    np.testing.assert_allclose(model.fractional_codes(codes, residue, shifted)[0], inputs / model.LSB_V + 128, atol=1e-9)


def test_fractional_code_refuses_garbled_residue():
    with pytest.raises(model.ModelInputError):
        model.fractional_codes(np.array([[3, 4]]), np.array([[0.0, np.nan]]), converter())
    with pytest.raises(model.ModelInputError):
        model.fractional_codes(np.array([[3, 4]]), np.array([[0.0]]), converter())


def test_trip_points_of_the_wrong_size_fail():
    bad = converter()
    bad.coarse_trip = np.zeros(5)
    with pytest.raises(model.ModelInputError):
        model.convert([0.0], bad)
    bad = converter()
    bad.fine_cm, bad.fine_trip = np.array([0.3, -0.02]), np.zeros(2)
    with pytest.raises(model.ModelInputError):
        model.convert([0.0], bad)


# --------------------------------------------------------------------------
# Parameter functions
# --------------------------------------------------------------------------
def test_sampling_noise_of_one_picofarad_a_side_at_300_kelvin():
    assert model.sampling_noise(300 - 273.15, np.array([1e-12]), np.array([1e-12])) == pytest.approx(91.0e-6, rel=0.002)


def write_kit(folder, area="0.9*1.5E-15", perimeter="40E-18", matching="0.01"):
    (folder / "cornerCAP.lib").write_text(
        f".lib cap_wcs\n.param cap_carea = {area}\n.endl cap_wcs\n.lib cap_typ\n.param cap_carea = 1.5E-15\n.endl cap_typ\n")
    (folder / "capacitors_mod.lib").write_text(f".model cmim_core C (TC1=3.6E-6 CJ=cap_carea CJSW={perimeter})\n")
    (folder / "capacitors_mod_mismatch.lib").write_text(f".param cap_carea_mm = 'agauss(1, {matching}, 1)'\n")
    header = folder / "header.spice"
    header.write_text(f"* slow\n.lib {folder}/cornerCAP.lib cap_wcs\n")
    return header


def test_kit_capacitor_terms_at_the_header_corner(tmp_path):
    caps = blockruns.cap_model(write_kit(tmp_path))
    assert caps.area_f_per_um2 == pytest.approx(1.35e-15)
    assert caps.perimeter_f_per_um == pytest.approx(40e-18)
    assert caps.matching_pct_um == pytest.approx(1.0)
    assert caps.unit(1.8, 1.8) == pytest.approx(1.8 * 1.8 * 1.35e-15 + 4 * 1.8 * 40e-18)


@pytest.mark.parametrize("garble", [{"area": "lots"}, {"perimeter": ""}, {"matching": "x"}])
def test_garbled_kit_file_fails(tmp_path, garble):
    with pytest.raises(blockruns.RunError):
        blockruns.cap_model(write_kit(tmp_path, **garble))


@pytest.mark.parametrize("sign", [1, -1])
def test_coarse_trips_are_referred_to_the_input_through_the_attenuation(sign):
    from types import SimpleNamespace
    params = model_bench.Parameters(None, None, None, None, SimpleNamespace(attenuation=0.25, strongarm_noise=1e-3,
                                                                            sample_error=0.0),
                                    SimpleNamespace(coarse_raw=np.array([sign * 2e-3])), 0, 0, 0)
    assert params.coarse_trip_draws[0] == pytest.approx(sign * 8e-3)
    assert params.coarse_noise == pytest.approx(4e-3)


@pytest.mark.parametrize("line, failed", [
    ("meas tran flip when v(q)=0.6 cross=1 failed!", True),
    ("Error: measure  flip  :  failed", True),
    ("flip = 1.2e-08", False),
])
def test_failed_measures_in_a_log_are_seen(line, failed):
    assert bool(blockruns.FAILURE.search(line)) == failed


@pytest.mark.parametrize("sign", [1, -1])
def test_thermometer_load_follows_the_input_within_k3(sign):
    # a slope of 10 fF/V about 0.75 V gives at 0.90 V the load of a flat 1.5 fF more
    base = np.zeros((2, 7))
    slope = np.zeros((2, 7))
    slope[0, 6] = slope[1, 0] = 10e-15
    reference = np.full(7, 0.75)
    sloped = converter()
    sloped.thermometer_load, sloped.thermometer_slope, sloped.thermometer_input = base, slope, reference
    flat = converter()
    flat.thermometer_load = base.copy()
    flat.thermometer_load[0, 6] = flat.thermometer_load[1, 0] = 1.5e-15
    inputs = np.array([sign * 0.9])
    _, top_sloped = model.convert(inputs, sloped, residue=True)
    _, top_flat = model.convert(inputs, flat, residue=True)
    assert top_sloped[0, 0] == pytest.approx(top_flat[0, 0], abs=1e-12)
    _, top_plain = model.convert(inputs, converter(), residue=True)
    assert sign * (top_sloped[0, 0] - top_plain[0, 0]) > 0
