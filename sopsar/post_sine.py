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


PARAMS = ["vdd", "vrefp", "amplitude", "frequency", "phase", "period", "cycles", "count"]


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


def pin_delays(waves, vdd, start, stop):
    """Largest delay from the clock pin's rising edge to valid's rise and to a change of d.

    Each rise of valid between start and stop is timed from the last rising
    edge of the clock pin before it, and every crossing of d0..d7 in the
    period after that edge from the same edge. A run without a valid pulse or
    a valid rise with no clock edge within a period before it fails.
    """
    time = column(waves, "time")
    clock = crossings(time, column(waves, "clk_pin"), vdd / 2, +1)
    if clock.size < 2:
        raise BenchDataError("the clock pin has no rising edges")
    period = float(np.median(np.diff(clock)))
    rises = crossings(time, column(waves, "valid"), vdd / 2, +1)
    rises = rises[(rises > start) & (rises < stop)]
    if rises.size == 0:
        raise BenchDataError("valid never rose")
    changes = np.sort(np.concatenate([crossings(time, column(waves, f"d{bit}"), vdd / 2, direction)
                                      for bit in range(8) for direction in (+1, -1)]))
    to_valid, to_d = [], []
    for rise in rises:
        before = clock[clock < rise]
        if before.size == 0 or rise - before[-1] > period:
            raise BenchDataError(f"valid rose at {rise * 1e9:.2f} ns with no clock edge in the period before")
        edge = before[-1]
        to_valid.append(rise - edge)
        moved = changes[(changes > edge) & (changes < edge + period)]
        to_d.extend(moved - edge)
    if not to_d:
        raise BenchDataError("d never changed after a valid clock edge")
    return max(to_valid), max(to_d)


def sine_conversions(folder):
    """Parameters, waves, sampling edges, codes and endpoint fit of a sine run."""
    folder = Path(folder)
    params = read_params(folder / "params.txt", PARAMS)
    waves = read_waves(folder / "waves.txt")
    count = int(params["count"])
    sampled, codes = conversions(waves, params["vdd"], params["period"], int(params["cycles"]))
    if len(codes) < count:
        raise BenchDataError(f"{len(codes)} conversions, {count} needed")
    sampled, codes = sampled[:count], codes[:count]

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


def model_converter(folder, vref):
    """Nominal model of the run's own extracted array and top-plate load.

    The top-plate load and the held gain come from a block run at the run's
    own corner, so the model sees the fine comparator and the sampling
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
    return model_bench.loaded_converter(side, load, vref)


def model_codes(converter, params, sampled, aperture_s):
    """Codes of the nominal model, fed the run's inputs at its fitted aperture."""
    inputs = codeerror.sine_inputs(sampled, params["amplitude"], params["frequency"], params["phase"], aperture_s)
    return model.convert(inputs, converter)[0]


# --------------------------------------------------------------------------
# Residue at the last fine decision
# --------------------------------------------------------------------------
FINE_DECISIONS = 6
EDGE_START     = 0.1             # of vdd, where a fine clock edge is taken to begin


def last_decisions(waves, vdd, sampled, span):
    """Instant at which each conversion's sixth fine clock edge begins to rise.

    The top plate is read where the edge leaves 10 % of vdd, because the
    comparator's input pair kicks the top plates only after its own clock
    inverter has switched.
    """
    time = column(waves, "time")
    clock = column(waves, "fine_clk")
    edges = crossings(time, clock, vdd / 2, +1)
    starts = crossings(time, clock, EDGE_START * vdd, +1)
    instants = []
    for start in sampled:
        inside = edges[(edges > start) & (edges < start + span)]
        if inside.size != FINE_DECISIONS:
            raise BenchDataError(f"{inside.size} fine clock edges after sampling at {start * 1e9:.2f} ns, "
                                 f"not {FINE_DECISIONS}")
        begun = starts[(starts > start) & (starts <= inside[-1])]
        if begun.size == 0:
            raise BenchDataError(f"the fine clock edge at {inside[-1] * 1e9:.2f} ns has no start")
        instants.append(begun[-1])
    return np.array(instants)


def line_fit(times, fractional, params):
    """Aperture and the fractional codes less a straight line through them (s, LSB).

    The line and the aperture are fitted to the fractional codes in least
    squares, because the endpoint line of the integer codes can move by
    tenths of an LSB and its aperture by tens of ps.
    """
    amplitude = params["amplitude"] / LSB_V
    best, best_aperture = None, None
    for aperture in np.arange(0.0, codeerror.APERTURE_MAX_S + codeerror.APERTURE_STEP_S / 2, codeerror.APERTURE_STEP_S):
        inputs = codeerror.sine_inputs(times, amplitude, params["frequency"], params["phase"], aperture)
        design = np.stack([np.ones_like(inputs), inputs], axis=1)
        solution, *_ = np.linalg.lstsq(design, fractional, rcond=None)
        errors = fractional - design @ solution
        if best is None or np.sum(errors ** 2) < np.sum(best ** 2):
            best, best_aperture = errors, aperture
    return best_aperture, best


def held_inputs(waves, params, sampled, codes, converter):
    """Where each conversion's held input lies in code space, from the last decision's residue."""
    span = int(params["cycles"]) * params["period"]
    instants = last_decisions(waves, params["vdd"], sampled, span)
    residue = sample(column(waves, "time"), column(waves, "top"), instants)
    try:
        return model.fractional_codes(np.asarray(codes), residue, converter)
    except model.ModelInputError as error:
        raise BenchDataError(f"residue: {error}") from error


def model_held_inputs(converter, params, sampled, aperture_s):
    """The nominal model's codes and held inputs in code space, at the run's inputs."""
    inputs = codeerror.sine_inputs(sampled, params["amplitude"], params["frequency"], params["phase"], aperture_s)
    codes, residue = model.convert(inputs, converter, residue=True)
    return codes[0], model.fractional_codes(codes, residue, converter)[0]


def mismatch_sample(environ=None):
    """True in a run of a mismatch sample, whose seed signoff gives."""
    environ = os.environ if environ is None else environ
    return bool(environ.get("SIGNOFF_SEED", "").strip())


def figures(folder):
    params, waves, sampled, codes, result = sine_conversions(folder)
    if mismatch_sample():
        # The nominal model, and the top-plate run that it needs, are left
        # out of mismatch samples, because no row judges them there.
        predicted, errors = None, None
    else:
        # The model is fed the run's inputs at the aperture of the held
        # inputs, which sets it within a few ps where the code fit leaves tens.
        converter = model_converter(folder, reference_span())
        held = held_inputs(waves, params, sampled, codes, converter)
        aperture, held_errors = line_fit(sampled, held, params)
        predicted, modelled = model_held_inputs(converter, params, sampled, aperture)
        _, model_errors = line_fit(sampled, modelled, params)
        errors = (held_errors, model_errors, modelled - held, aperture)
    vdd, period, cycles = params["vdd"], params["period"], int(params["cycles"])
    count = int(params["count"])
    start = sampled[0]
    stop = start + count * cycles * period
    # The controller's stand-in load (tb/harness.spice) draws from the same
    # vdd; the power rows leave the controller out, so its current, measured
    # on its own, is taken off vdd's and reported apart with its charge per
    # clock cycle.
    controller = -average_power(waves, {"i_ctrl": vdd}, start, stop)
    supply = average_power(waves, {"i_vdd": vdd}, start, stop) - controller
    reference = average_power(waves, {"i_vrefp": params["vrefp"]}, start, stop)

    time = column(waves, "time")
    fired = crossings(time, column(waves, "fine_clk"), vdd / 2, +1)
    fired = fired[(fired > start) & (fired < stop)]
    clk_to_valid, clk_to_d = pin_delays(waves, vdd, start, stop + period)
    values = {
        "code_err_lsb": result.code_error_lsb,
        "code_dist_lsb": result.distance_lsb,
        "aperture_ps": result.aperture_s * 1e12,
        "gain": result.gain,
        "power_mw": (supply + reference) * 1e3,
        "power_vdd_mw": supply * 1e3,
        "power_vrefp_mw": reference * 1e3,
        "ctrl_load_mw": controller * 1e3,
        "ctrl_charge_pc": controller / vdd * period * 1e12,
        "ref_dev_mv": reference_deviation(waves, sampled, fired) * 1e3,
        "decision_margin_ps": decision_margin(waves, vdd, fired) * 1e12,
        "codes_counted": len(codes),
        "clk_to_valid_ns": clk_to_valid * 1e9,
        "clk_to_d_ns": clk_to_d * 1e9,
    }
    if predicted is not None:
        values.update({
            "code_diff_lsb": float(np.max(np.abs(predicted - np.asarray(codes)))),
            "code_diff_count": int(np.count_nonzero(predicted != np.asarray(codes))),
            "residue_err_lsb": float(np.max(np.abs(errors[0]))),
            "model_residue_err_lsb": float(np.max(np.abs(errors[1]))),
            "held_diff_lsb": float(np.max(np.abs(errors[2]))),
            "held_aperture_ps": errors[3] * 1e12,
        })
    return values, codes, predicted, errors


def main(argv=None):
    def listed(folder):
        values, codes, predicted, errors = figures(folder)
        if predicted is None:
            return values, {"codes": codes}
        return values, {"codes": codes, "model codes": predicted,
                        "residue errors": [f"{error:+.3f}" for error in errors[0]],
                        "model residue errors": [f"{error:+.3f}" for error in errors[1]],
                        "model less held inputs": [f"{error:+.3f}" for error in errors[2]]}

    return run_post("post_sine", sys.argv[1:] if argv is None else argv, listed)


if __name__ == "__main__":
    sys.exit(main())
