# ==========================================================================
# model_bench.py: model figures at one corner
# ==========================================================================
"""Model ENOB, DNL and yield at the corner that signoff gives, from this corner's own runs."""

import sys
import time
from dataclasses import dataclass, replace

import numpy as np

from sopsar import blockruns, codeerror, model

DRAWS          = 500
DRAW_SEED      = 20240
NOISE_SEED     = 7
OFFSET_SEED    = 11
YIELD_SEED     = 31
RECORD         = 4096
CYCLES         = 1793            # 8.755 MHz at 20 MS/s, coprime with the record
SAMPLE_RATE    = 20e6
AMPLITUDE_DBFS = -1.0
RAMP_STEP_LSB  = 1 / 64
CHUNK          = 25

# the specification's 16-point sine, as tb/sine.sp drives it
SINE_POINTS    = 16
SINE_FREQUENCY = 8.75e6
SINE_AMPLITUDE = 0.8913
SINE_PHASE     = np.deg2rad(20)

CODE_ERROR_MAX = 1.5             # LSB, the code_error row's limit


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------
@dataclass
class Parameters:
    corner: blockruns.Corner
    caps: blockruns.CapModel
    side: blockruns.ArraySide        # extracted array, top-plate load of the whole run
    top_load: object
    coarse: object
    trips: object
    fine_noise: float                # V rms
    track_error: float               # V
    settling_error: float            # V

    @property
    def vref(self):
        return self.corner.vref

    # coarse trip points at the converter input, measured StrongARM draws
    @property
    def coarse_trip_draws(self):
        return self.trips.coarse_raw / self.coarse.attenuation

    @property
    def coarse_noise(self):
        """StrongARM noise and the coarse sample error, both at the converter input.

        The sample error is a peak that follows the input's slope; drawn as an
        rms error it is overstated.
        """
        return float(np.hypot(self.coarse.strongarm_noise / self.coarse.attenuation, self.coarse.sample_error))

    @property
    def fine_mean(self):
        return self.trips.fine.mean(0)

    @property
    def fine_covariance(self):
        return np.cov(self.trips.fine, rowvar=False)


def parameters(corner):
    caps = blockruns.cap_model(corner.header)
    side = blockruns.read_array(corner.netlist, caps)
    load = blockruns.top_plate_load(corner, caps, side)
    side = replace(side, parasitic=load.parasitic)
    return Parameters(
        corner=corner, caps=caps, side=side, top_load=load,
        coarse=blockruns.coarse_errors(corner, caps),
        trips=blockruns.comparator_trips(corner, OFFSET_SEED),
        fine_noise=blockruns.fine_noise(corner),
        track_error=blockruns.track_error(corner) * model.LSB_V,
        settling_error=blockruns.dac_residue(corner) * model.LSB_V,
    )


def nominal_side(side):
    groups = {node: sum(side.units[node]) + side.wiring[node] for node in side.units}
    return model.side(groups, side.dummy, side.parasitic)


def drawn_side(side, draws, rng):
    return model.draw_side(side.units, side.unit_sigma, side.wiring, side.dummy, side.parasitic, draws, rng)


def converter_nominal(side, vref):
    return model.Converter(nominal_side(side), nominal_side(side), vref=vref)


def loaded_converter(side, load, vref):
    """The nominal converter with the top-plate load and held gain of a top-plate run."""
    positive = nominal_side(replace(side, parasitic=load.positive))
    negative = nominal_side(replace(side, parasitic=load.negative))
    return model.Converter(positive, negative, vref=vref, held_gain=load.sampling_gain,
                           thermometer_load=load.thermometer, thermometer_slope=load.thermometer_slope,
                           thermometer_input=load.thermometer_input)


def with_errors(params, positive, negative, coarse_trip, fine_trip):
    """A converter with the corner's comparator trips and every noise."""
    nominal = nominal_side(params.side)
    return model.Converter(
        positive, negative, vref=params.vref,
        held_gain=params.top_load.sampling_gain, thermometer_load=params.top_load.thermometer,
        thermometer_slope=params.top_load.thermometer_slope, thermometer_input=params.top_load.thermometer_input,
        coarse_trip=params.coarse.tap_trip + coarse_trip, coarse_noise=params.coarse_noise,
        fine_cm=params.trips.fine_cm, fine_trip=fine_trip, fine_noise=params.fine_noise,
        sampling_noise=model.sampling_noise(params.corner.temp, nominal.total, nominal.total),
        track_error=params.track_error, settling_error=params.settling_error)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
def missing_codes(dnl):
    """Inner codes that a ramp never hit, per draw."""
    return np.count_nonzero(dnl <= -1 + 1e-9, axis=-1)


def dnl_draws(side, vref, rng, draws=DRAWS):
    """Peak DNL and INL of every mismatch draw of the capacitors alone, from a fine ramp."""
    inputs = model.ramp(RAMP_STEP_LSB)
    peak_dnl, peak_inl = [], []
    for start in range(0, draws, CHUNK):
        count = min(CHUNK, draws - start)
        converter = model.Converter(drawn_side(side, count, rng), drawn_side(side, count, rng), vref=vref)
        dnl = model.ramp_dnl(model.convert(inputs, converter))
        peak_dnl.append(model.peak(dnl))
        peak_inl.append(model.peak(model.inl_from_dnl(dnl)))
    return np.concatenate(peak_dnl), np.concatenate(peak_inl)


def sixteen_point_sine():
    times = np.arange(SINE_POINTS) / SAMPLE_RATE
    return times, codeerror.sine_inputs(times, SINE_AMPLITUDE, SINE_FREQUENCY, SINE_PHASE, 0.0)


def code_errors(codes, times):
    """Peak code error of each draw's 16 codes, endpoint fit at the known aperture of zero."""
    amplitude = SINE_AMPLITUDE / model.LSB_V
    return np.array([codeerror.fit(row, times, amplitude, SINE_FREQUENCY, SINE_PHASE, aperture_s=0.0).code_error_lsb
                     for row in codes])


def whole_converter_draws(params, rng, draws=DRAWS):
    """Peak code error, DNL, INL and missing codes of draws of the whole converter.

    Every draw takes its own units, six StrongARM trips from the measured
    draws' mean and sigma, a fine trip at each common mode from the measured
    draws' mean and covariance, and fresh noise on every conversion.
    """
    coarse = params.coarse_trip_draws
    coarse_mean, coarse_sigma = float(np.mean(coarse)), float(np.std(coarse, ddof=1))
    ramp = model.ramp(RAMP_STEP_LSB)
    times, sine = sixteen_point_sine()
    errors, peak_dnl, peak_inl, missing = [], [], [], []
    for start in range(0, draws, CHUNK):
        count = min(CHUNK, draws - start)
        positive = drawn_side(params.side, count, rng)
        negative = drawn_side(params.side, count, rng)
        coarse_trip = coarse_mean + coarse_sigma * rng.standard_normal((count, 6))
        fine_trip = rng.multivariate_normal(params.fine_mean, params.fine_covariance, count)
        converter = with_errors(params, positive, negative, coarse_trip, fine_trip)
        dnl = model.ramp_dnl(model.convert(ramp, converter, rng))
        peak_dnl.append(model.peak(dnl))
        peak_inl.append(model.peak(model.inl_from_dnl(dnl)))
        missing.append(missing_codes(dnl))
        errors.append(code_errors(model.convert(sine, converter, rng), times))
    return (np.concatenate(errors), np.concatenate(peak_dnl), np.concatenate(peak_inl),
            np.concatenate(missing))


def sine_codes(converter, rng):
    amplitude = 10 ** (AMPLITUDE_DBFS / 20) * 1.0
    inputs = model.coherent_sine(RECORD, CYCLES, amplitude)
    return model.convert(inputs, converter, rng)[0]


def enob(converter, rng):
    return model.sine_fit(sine_codes(converter, rng), CYCLES)


def offset_patterns(coarse_sigma, fine_sigma, change_sigma, sigmas=4.0):
    """Coarse and fine trips at sigmas: every coarse sign pattern with every fine level and slope sign.

    The fine trip is a line over the top-plate common mode, at +-sigmas of
    the offset at the upper end and +-sigmas of its change to the lower end.
    """
    coarse = [np.ones(6), -np.ones(6), np.array([1, -1] * 3), np.array([-1, 1] * 3)]
    for coarse_signs in coarse:
        for level in (1, -1):
            for slope in (1, -1):
                yield (coarse_signs * sigmas * coarse_sigma, level * sigmas * fine_sigma,
                       slope * sigmas * change_sigma)


def offset_ramp(params, sigmas=4.0):
    """Missing codes and peak INL on a ramp with every trip point at sigmas, both signs."""
    fine = params.trips.fine
    points = params.trips.fine_cm
    upper = fine[:, -1]
    change = fine[:, 0] - fine[:, -1]
    share = (points[-1] - points) / (points[-1] - points[0])
    missing, worst = 0, 0.0
    inputs = model.ramp(RAMP_STEP_LSB)
    nominal = nominal_side(params.side)
    mean_coarse = float(np.mean(params.coarse_trip_draws))
    for coarse, level, slope in offset_patterns(float(np.std(params.coarse_trip_draws, ddof=1)),
                                                float(np.std(upper, ddof=1)), float(np.std(change, ddof=1)), sigmas):
        fine_trip = np.mean(upper) + level + (np.mean(change) + slope) * share
        converter = model.Converter(nominal, nominal, vref=params.vref, held_gain=params.top_load.sampling_gain,
                                    thermometer_load=params.top_load.thermometer,
                                    thermometer_slope=params.top_load.thermometer_slope,
                                    thermometer_input=params.top_load.thermometer_input,
                                    coarse_trip=params.coarse.tap_trip + mean_coarse + coarse,
                                    fine_cm=points, fine_trip=fine_trip)
        dnl = model.ramp_dnl(model.convert(inputs, converter))
        missing += int(missing_codes(dnl)[0])
        worst = max(worst, float(model.peak(model.inl_from_dnl(dnl))[0]))
    return missing, worst


def interpolation_departure(trips):
    """Largest distance of each middle trip point from the line through its end points (V)."""
    points, fine = trips.fine_cm, trips.fine
    share = (points[1:-1] - points[0]) / (points[-1] - points[0])
    line = fine[:, :1] + share * (fine[:, -1:] - fine[:, :1])
    return float(np.max(np.abs(fine[:, 1:-1] - line)))


def cm_label(common_mode):
    """cm300 for 0.30 V, cmm20 for -0.02 V."""
    millivolts = round(common_mode * 1e3)
    return f"cm{'m' if millivolts < 0 else ''}{abs(millivolts)}"


# --------------------------------------------------------------------------
# Plot data
# --------------------------------------------------------------------------
def write_csv(path, header, columns):
    table = np.column_stack(columns)
    np.savetxt(path, table, delimiter=",", header=",".join(header), comments="", fmt="%.6g")


def spectrum(codes):
    """Power of every bin up to fs/2 in dB against a full-scale sine."""
    centred = np.asarray(codes, float) - np.mean(codes)
    power = np.abs(np.fft.rfft(centred)) ** 2 / (centred.size / 2) ** 2 / 2
    full_scale = (model.CODES / 2) ** 2 / 2
    return 10 * np.log10(np.maximum(power / full_scale, 1e-30))


def main():
    started = time.perf_counter()
    try:
        corner = blockruns.corner_from_environment()
        params = parameters(corner)
    except blockruns.RunError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    side, vref = params.side, params.vref

    # one mismatch draw with the first measured comparators, for ENOB and the plots
    unit = float(np.mean(side.units["b_t1"]))
    sigma = float(np.mean(side.unit_sigma["b_t1"]))
    nominal = nominal_side(side)
    draw = np.random.default_rng(DRAW_SEED + 1)
    converter = with_errors(params, drawn_side(side, 1, draw), drawn_side(side, 1, draw),
                            params.coarse_trip_draws[:6], params.trips.fine[:1])
    codes = sine_codes(converter, np.random.default_rng(NOISE_SEED))
    fit = model.sine_fit(codes, CYCLES)
    quiet = enob(model.nominal(converter), None)

    # the capacitors alone: model_dnl
    peak_dnl, peak_inl = dnl_draws(side, vref, np.random.default_rng(DRAW_SEED))
    binary = model.peak(model.binary_dac_dnl(unit, sigma, DRAWS, np.random.default_rng(DRAW_SEED)))
    bare = replace(side, wiring={node: 0.0 for node in side.wiring})
    peak_bare, _ = dnl_draws(bare, vref, np.random.default_rng(DRAW_SEED))

    # the whole converter at yield
    errors, all_dnl, all_inl, missing = whole_converter_draws(params, np.random.default_rng(YIELD_SEED))
    good = (errors <= CODE_ERROR_MAX) & (missing == 0)

    # every trip point at 4 sigma of this corner's draws
    offset_missing, offset_inl = offset_ramp(params)

    # plot data: the sine's draw without noise, its spectrum, every draw's peak DNL
    folder = corner.folder
    dnl = model.ramp_dnl(model.convert(model.ramp(RAMP_STEP_LSB), model.nominal(converter)))[0]
    inl = model.inl_from_dnl(dnl)[0]
    write_csv(folder / "linearity.csv", ["code", "dnl_lsb", "inl_lsb"],
              [np.arange(1, model.CODES - 1), dnl, inl[:-1]])
    frequency = np.arange(RECORD // 2 + 1) * SAMPLE_RATE / RECORD
    write_csv(folder / "spectrum.csv", ["frequency_hz", "power_dbfs"], [frequency[1:], spectrum(codes)[1:]])
    write_csv(folder / "dnl_draws.csv", ["segmented_lsb", "binary_lsb", "units_only_lsb", "whole_lsb"],
              [peak_dnl, binary, peak_bare, all_dnl])

    # parameters, each with its corner and source
    trips, coarse = params.trips, params.coarse
    coarse_input = params.coarse_trip_draws
    change = trips.fine[:, 0] - trips.fine[:, -1]
    where = corner.describe()
    rows = [
        ("unit_cap_ff",            unit * 1e15,                           "kit cap_cmim model on the extracted unit size"),
        ("unit_sigma_pct",         sigma * 100,                           "kit cap_cmim mismatch model"),
        ("array_cap_ff",           (nominal.total - nominal.parasitic)[0] * 1e15, "extracted array, one side"),
        ("top_parasitic_ff",       nominal.parasitic[0] * 1e15,           "top-plate load run, extracted array with bootstrap and fine comparator"),
        ("top_gain",               nominal.gain[0],                       "extracted array and top-plate load run"),
        ("top_thermometer_min_ff", np.min(params.top_load.thermometer) * 1e15, "top-plate load run, thermometer paths k = 0..3"),
        ("top_thermometer_max_ff", np.max(params.top_load.thermometer) * 1e15, "top-plate load run, thermometer paths k = 0..3"),
        ("held_gain",              params.top_load.sampling_gain,         "top-plate load run, held over applied differential input"),
        ("ktc_noise_uv",           model.sampling_noise(corner.temp, nominal.total, nominal.total) * 1e6, "kT/C of the whole top plate"),
        ("fine_noise_mv",          params.fine_noise * 1e3,               "fine comparator .noise estimate, schematic"),
        ("track_error_lsb",        params.track_error / model.LSB_V,      "bootstrap track error, peak, schematic"),
        ("dac_residue_lsb",        params.settling_error / model.LSB_V,   "cdac_drv residue 1.2 ns after a switch edge, extracted array and drivers"),
        ("coarse_attenuation",     coarse.attenuation,                    "coarse attenuation run, schematic"),
        ("coarse_tap_trip_max_mv", np.max(np.abs(coarse.tap_trip)) * 1e3, "ladder run, tap differences at the converter input"),
        ("coarse_sample_mv",       coarse.sample_error * 1e3,             "coarse sample against the DAC's, schematic"),
        ("strongarm_noise_mv",     coarse.strongarm_noise * 1e3,          "StrongARM .noise estimate at its input, schematic"),
        ("coarse_trip_mean_mv",    np.mean(coarse_input) * 1e3,           f"{coarse_input.size} StrongARM draws at the converter input"),
        ("coarse_trip_sigma_mv",   np.std(coarse_input, ddof=1) * 1e3,    f"{coarse_input.size} StrongARM draws at the converter input"),
        ("coarse_trip_max_mv",     np.max(np.abs(coarse_input)) * 1e3,    f"{coarse_input.size} StrongARM draws at the converter input"),
        ("fine_trip_draws",        trips.fine.shape[0],                   "fine comparator draws, schematic"),
        *[(f"fine_trip_mean_{cm_label(cm)}_mv", np.mean(trips.fine[:, index]) * 1e3,
           f"fine comparator draws at {cm:.2f} V") for index, cm in enumerate(trips.fine_cm)],
        *[(f"fine_trip_sigma_{cm_label(cm)}_mv", np.std(trips.fine[:, index], ddof=1) * 1e3,
           f"fine comparator draws at {cm:.2f} V") for index, cm in enumerate(trips.fine_cm)],
        ("fine_change_sigma_mv",   np.std(change, ddof=1) * 1e3,          "change from the upper to the lower common mode, same draws"),
        ("fine_change_max_mv",     np.max(np.abs(change)) * 1e3,          "change from the upper to the lower common mode, same draws"),
        ("fine_bend_max_mv",       interpolation_departure(trips) * 1e3,  "middle point against the line through the ends, same draws"),
        ("spice_cpu_s",            params.top_load.cpu_s + coarse.cpu_s + trips.cpu_s, "top-plate, coarse and trip-point runs"),
    ]
    for name, value, source in rows:
        print(f"parameter {name} from {where}: {value:.6g} ({source})")

    print(f"model figures at {where}, {DRAWS} draws, seeds {DRAW_SEED} {NOISE_SEED} {OFFSET_SEED} {YIELD_SEED}")
    figures = {
        "enob_bits":           fit.enob_bits,
        "sinad_db":            fit.sinad_db,
        "enob_quiet_bits":     quiet.enob_bits,
        "dnl_p95_lsb":         np.percentile(peak_dnl, 95),
        "dnl_max_lsb":         np.max(peak_dnl),
        "inl_p95_lsb":         np.percentile(peak_inl, 95),
        "binary_dnl_p95_lsb":  np.percentile(binary, 95),
        "units_dnl_p95_lsb":   np.percentile(peak_bare, 95),
        "code_error_yield":    np.mean(good),
        "code_error_p99_lsb":  np.percentile(errors, 99),
        "missing_code_parts":  np.count_nonzero(missing),
        "dnl_all_p95_lsb":     np.percentile(all_dnl, 95),
        "dnl_all_p99_lsb":     np.percentile(all_dnl, 99),
        "inl_all_p95_lsb":     np.percentile(all_inl, 95),
        "inl_all_p99_lsb":     np.percentile(all_inl, 99),
        "offset4_missing":     offset_missing,
        "offset4_inl_lsb":     offset_inl,
        **{name: value for name, value, _ in rows},
        "run_s":               time.perf_counter() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
