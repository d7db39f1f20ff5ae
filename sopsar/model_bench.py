# ==========================================================================
# model_bench.py: model figures at one corner
# ==========================================================================
"""Model ENOB and DNL at the corner that signoff gives, from this corner's own runs."""

import sys
import time
from dataclasses import replace

import numpy as np

from sopsar import blockruns, model

DRAWS          = 500
DRAW_SEED      = 20240
NOISE_SEED     = 7
OFFSET_SEED    = 11
RECORD         = 4096
CYCLES         = 1793            # 8.755 MHz at 20 MS/s, coprime with the record
SAMPLE_RATE    = 20e6
AMPLITUDE_DBFS = -1.0
RAMP_STEP_LSB  = 1 / 64
CHUNK          = 25


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------
def array(corner):
    """Kit capacitor model and the extracted side of the array, both sides alike."""
    caps = blockruns.cap_model(corner.header)
    side = blockruns.read_array(corner.netlist, caps)
    return caps, side


def nominal_side(side):
    groups = {node: sum(side.units[node]) + side.wiring[node] for node in side.units}
    return model.side(groups, side.dummy, side.parasitic)


def drawn_side(side, draws, rng):
    return model.draw_side(side.units, side.unit_sigma, side.wiring, side.dummy, side.parasitic, draws, rng)


def converter_nominal(side, vref):
    return model.Converter(nominal_side(side), nominal_side(side), vref=vref)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
def dnl_draws(side, vref, rng, draws=DRAWS):
    """Peak DNL and INL of every mismatch draw from a fine ramp, without noise."""
    inputs = model.ramp(RAMP_STEP_LSB)
    peak_dnl, peak_inl = [], []
    for start in range(0, draws, CHUNK):
        count = min(CHUNK, draws - start)
        converter = model.Converter(drawn_side(side, count, rng), drawn_side(side, count, rng), vref=vref)
        dnl = model.ramp_dnl(model.convert(inputs, converter))
        peak_dnl.append(model.peak(dnl))
        peak_inl.append(model.peak(model.inl_from_dnl(dnl)))
    return np.concatenate(peak_dnl), np.concatenate(peak_inl)


def sine_codes(converter, rng):
    amplitude = 10 ** (AMPLITUDE_DBFS / 20) * 1.0
    inputs = model.coherent_sine(RECORD, CYCLES, amplitude)
    return model.convert(inputs, converter, rng)[0]


def enob(converter, rng):
    return model.sine_fit(sine_codes(converter, rng), CYCLES)


def offset_ramp(side, vref, coarse_sigma, fine_sigma, sigmas=4.0):
    """Missing codes and peak INL on a ramp with every offset at sigmas, in both directions and alternating."""
    missing, worst = 0, 0.0
    patterns = [np.ones(6), -np.ones(6), np.array([1, -1] * 3), np.array([-1, 1] * 3)]
    inputs = model.ramp(RAMP_STEP_LSB)
    for coarse_signs in patterns:
        for fine_sign in (1, -1):
            converter = model.Converter(nominal_side(side), nominal_side(side), vref=vref,
                                        coarse_trip=coarse_signs * sigmas * coarse_sigma,
                                        fine_cm=np.zeros(1), fine_trip=np.array([fine_sign * sigmas * fine_sigma]))
            dnl = model.ramp_dnl(model.convert(inputs, converter))
            missing += int(np.count_nonzero(dnl <= -1))
            worst = max(worst, float(model.peak(model.inl_from_dnl(dnl))[0]))
    return missing, worst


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
        caps, side = array(corner)
        vref = corner.vref
        noise = blockruns.fine_noise(corner)
        offsets = blockruns.comparator_offsets(corner, caps, OFFSET_SEED)
        track_lsb = blockruns.track_error(corner)
        residue_lsb = blockruns.dac_residue(corner)
    except blockruns.RunError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # converter at this corner, one mismatch draw for the sine
    unit = float(np.mean(side.units["b_t1"]))
    sigma = float(np.mean(side.unit_sigma["b_t1"]))
    nominal = nominal_side(side)
    sampling = model.sampling_noise(corner.temp, nominal.total, nominal.total)
    draw = np.random.default_rng(DRAW_SEED + 1)
    # Peak track error and worst residue are drawn as rms errors, which
    # overstates both.
    converter = model.Converter(drawn_side(side, 1, draw), drawn_side(side, 1, draw), vref=vref,
                                coarse_trip=offsets.coarse, fine_cm=np.zeros(1), fine_trip=offsets.fine[:1],
                                fine_noise=noise, sampling_noise=sampling,
                                track_error=track_lsb * model.LSB_V, settling_error=residue_lsb * model.LSB_V)
    codes = sine_codes(converter, np.random.default_rng(NOISE_SEED))
    fit = model.sine_fit(codes, CYCLES)
    quiet = enob(model.nominal(converter), None)
    peak_dnl, peak_inl = dnl_draws(side, vref, np.random.default_rng(DRAW_SEED))
    binary = model.peak(model.binary_dac_dnl(unit, sigma, DRAWS, np.random.default_rng(DRAW_SEED)))

    # every comparator offset at 4 sigma of this corner's draws
    coarse_sigma = float(np.std(offsets.coarse, ddof=1))
    fine_sigma = float(np.std(offsets.fine, ddof=1))
    offset_missing, offset_inl = offset_ramp(side, vref, coarse_sigma, fine_sigma)

    # the units alone, without the extracted wiring of each group
    bare = replace(side, wiring={node: 0.0 for node in side.wiring})
    peak_bare, _ = dnl_draws(bare, vref, np.random.default_rng(DRAW_SEED))

    # plot data: the sine's draw without noise, its spectrum, every draw's peak DNL
    folder = corner.folder
    dnl = model.ramp_dnl(model.convert(model.ramp(RAMP_STEP_LSB), model.nominal(converter)))[0]
    inl = model.inl_from_dnl(dnl)[0]
    write_csv(folder / "linearity.csv", ["code", "dnl_lsb", "inl_lsb"],
              [np.arange(1, model.CODES - 1), dnl, inl[:-1]])
    frequency = np.arange(RECORD // 2 + 1) * SAMPLE_RATE / RECORD
    write_csv(folder / "spectrum.csv", ["frequency_hz", "power_dbfs"], [frequency[1:], spectrum(codes)[1:]])
    write_csv(folder / "dnl_draws.csv", ["segmented_lsb", "binary_lsb", "units_only_lsb"],
              [peak_dnl, binary, peak_bare])

    # parameters, each with its corner and source
    where = corner.describe()
    rows = [
        ("unit_cap_ff",            unit * 1e15,                         "kit cap_cmim model on the extracted unit size"),
        ("unit_sigma_pct",         sigma * 100,                         "kit cap_cmim mismatch model"),
        ("array_cap_ff",           (nominal.total - nominal.parasitic)[0] * 1e15, "extracted array, one side"),
        ("top_parasitic_ff",       nominal.parasitic[0] * 1e15,         "extracted array, one side"),
        ("top_gain",               nominal.gain[0],                     "extracted array"),
        ("ktc_noise_uv",           sampling * 1e6,                      "kT/C of the extracted array"),
        ("fine_noise_mv",          noise * 1e3,                         "fine comparator .noise estimate, schematic"),
        ("track_error_lsb",        track_lsb,                           "bootstrap track error, peak, schematic"),
        ("dac_residue_lsb",        residue_lsb,                         "cdac_drv residue 1.2 ns after a switch edge, extracted array and drivers"),
        ("coarse_attenuation",     offsets.attenuation,                 "coarse_th capacitors and StrongARM input, schematic"),
        ("coarse_offset_sigma_mv", coarse_sigma * 1e3,                  "six StrongARM draws, schematic"),
        ("coarse_offset_max_mv",   np.max(np.abs(offsets.coarse)) * 1e3, "six StrongARM draws, schematic"),
        ("fine_offset_sigma_mv",   fine_sigma * 1e3,                    "four fine comparator draws, schematic"),
        ("fine_offset_used_mv",    offsets.fine[0] * 1e3,               "first fine comparator draw, schematic"),
    ]
    for name, value, source in rows:
        print(f"parameter {name} from {where}: {value:.6g} ({source})")

    print(f"model figures at {where}, {DRAWS} draws, seeds {DRAW_SEED} {NOISE_SEED} {OFFSET_SEED}")
    figures = {
        "enob_bits":           fit.enob_bits,
        "sinad_db":            fit.sinad_db,
        "enob_quiet_bits":     quiet.enob_bits,
        "dnl_p95_lsb":         np.percentile(peak_dnl, 95),
        "dnl_max_lsb":         np.max(peak_dnl),
        "inl_p95_lsb":         np.percentile(peak_inl, 95),
        "binary_dnl_p95_lsb":  np.percentile(binary, 95),
        "units_dnl_p95_lsb":   np.percentile(peak_bare, 95),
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
