# ==========================================================================
# post_sine.py: figures of the sine benches
# ==========================================================================
"""Reads a sine bench's run folder and prints its figures.

Run as the bench's post, in the project root, with SIGNOFF_DIR set to the run
folder (or the folder as the first argument).
"""

import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from sopsar import blockruns, codeerror, model, model_bench
from sopsar.waves import (BenchDataError, average_power, column, conversions,
                          crossings, read_params, read_waves, run_post, sample)

LSB_V = 2.0 / 256


PARAMS = ["vdd", "vrefp", "amplitude", "frequency", "phase", "period", "cycles", "warmup", "count"]


def reference_deviation(waves, sampled, decisions):
    """Largest change of vrefp - vrefn at the fine decisions, from its value at sampling."""
    time = column(waves, "time")
    reference = column(waves, "vref")
    worst = 0.0
    for start, stop in zip(sampled, list(sampled[1:]) + [time[-1]]):
        inside = decisions[(decisions > start) & (decisions < stop)]
        if inside.size:
            quiet = sample(time, reference, start)
            worst = max(worst, float(np.max(np.abs(sample(time, reference, inside) - quiet))))
    return worst


def decision_margin(waves, vdd, decisions):
    """Least time from a fine decision settling to the next rising clock edge."""
    time = column(waves, "time")
    rising = crossings(time, column(waves, "clk"), vdd / 2, +1)
    settled = np.sort(np.concatenate([crossings(time, column(waves, "fine_p"), vdd / 2, +1),
                                      crossings(time, column(waves, "fine_n"), vdd / 2, +1)]))
    margins = []
    for fired in decisions:
        after = settled[settled > fired]
        edge = rising[rising > fired]
        if after.size == 0 or edge.size == 0 or after[0] > edge[0]:
            margins.append(-np.inf)
        else:
            margins.append(edge[0] - after[0])
    if not margins:
        raise BenchDataError("no fine decisions found")
    return min(margins)


def sine_conversions(folder):
    """Parameters, waves, sampling edges, codes and endpoint fit of a sine run."""
    folder = Path(folder)
    params = read_params(folder / "params.txt", PARAMS)
    waves = read_waves(folder / "waves.txt")
    warmup, count = int(params["warmup"]), int(params["count"])
    sampled, codes = conversions(waves, params["vdd"], params["period"], int(params["cycles"]))
    if len(codes) < warmup + count:
        raise BenchDataError(f"{len(codes)} conversions, {warmup + count} needed")
    sampled, codes = sampled[warmup:warmup + count], codes[warmup:warmup + count]

    result = codeerror.fit(codes, sampled, params["amplitude"] / LSB_V, params["frequency"], params["phase"])
    return params, waves, sampled, codes, result


# --------------------------------------------------------------------------
# Model on the same inputs
# --------------------------------------------------------------------------
# The run folder holds the run's own deck (with the kit's capacitor corner)
# and its netlist (with the extracted array), so the model is built from the
# same extraction that the transistors simulated.
def reference_span(environ=None):
    environ = os.environ if environ is None else environ
    missing = [name for name in ("SIGNOFF_VREFP", "SIGNOFF_VREFN") if not environ.get(name)]
    if missing:
        raise BenchDataError(f"{', '.join(missing)} unset, so the model has no reference")
    return float(environ["SIGNOFF_VREFP"]) - float(environ["SIGNOFF_VREFN"])


def model_codes(folder, params, sampled, aperture_s, vref):
    """Codes of the nominal model, fed the run's inputs at its fitted aperture.

    Each side's top-plate load and the held gain come from a block run at the
    run's own corner, so the model sees the fine comparator and the sampling
    switches as well.
    """
    folder = Path(folder)
    try:
        corner = blockruns.corner_of_run({**os.environ, "SIGNOFF_DIR": str(folder)})
        caps = blockruns.cap_model(folder / "run.sp")
        side = blockruns.read_array(folder / "cells.spice", caps)
        load = blockruns.top_plate_load(corner, caps, side)
    except (blockruns.RunError, OSError) as error:
        raise BenchDataError(f"model: {error}") from error
    positive = model_bench.nominal_side(replace(side, parasitic=load.positive))
    negative = model_bench.nominal_side(replace(side, parasitic=load.negative))
    converter = model.Converter(positive, negative, vref=vref)
    inputs = codeerror.sine_inputs(sampled, params["amplitude"], params["frequency"], params["phase"], aperture_s)
    return model.convert(inputs * load.sampling_gain, converter)[0]


def figures(folder):
    params, waves, sampled, codes, result = sine_conversions(folder)
    predicted = model_codes(folder, params, sampled, result.aperture_s, reference_span())
    vdd, period, cycles = params["vdd"], params["period"], int(params["cycles"])
    count = int(params["count"])
    start = sampled[0]
    stop = start + count * cycles * period
    supply = average_power(waves, {"i_vdd": vdd}, start, stop)
    reference = average_power(waves, {"i_vrefp": params["vrefp"]}, start, stop)

    time = column(waves, "time")
    fired = crossings(time, column(waves, "fine_clk"), vdd / 2, +1)
    fired = fired[(fired > start) & (fired < stop)]
    values = {
        "code_err_lsb": result.code_error_lsb,
        "code_dist_lsb": result.distance_lsb,
        "aperture_ps": result.aperture_s * 1e12,
        "gain": result.gain,
        "power_mw": (supply + reference) * 1e3,
        "power_vdd_mw": supply * 1e3,
        "power_vrefp_mw": reference * 1e3,
        "ref_dev_mv": reference_deviation(waves, sampled, fired) * 1e3,
        "decision_margin_ps": decision_margin(waves, vdd, fired) * 1e12,
        "codes_counted": len(codes),
        "code_diff_lsb": float(np.max(np.abs(predicted - np.asarray(codes)))),
        "code_diff_count": int(np.count_nonzero(predicted != np.asarray(codes))),
    }
    return values, codes, predicted


def main(argv=None):
    def listed(folder):
        values, codes, predicted = figures(folder)
        return values, {"codes": codes, "model codes": predicted}

    return run_post("post_sine", sys.argv[1:] if argv is None else argv, listed)


if __name__ == "__main__":
    sys.exit(main())
