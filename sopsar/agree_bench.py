# ==========================================================================
# agree_bench.py: model codes against the transistor sine
# ==========================================================================
"""Transistor sine of tb/sine.sp at this corner, and the model on the same inputs."""

import sys

import numpy as np

from sopsar import blockruns, codeerror, model, model_bench
from sopsar.post_sine import LSB_V, sine_conversions
from sopsar.waves import BenchDataError


def transistor_sine(corner):
    """Run tb/sine.sp as it stands, with this corner's header and netlist."""
    body = blockruns.inline(blockruns.ROOT / "tb/sine.sp")
    folder = corner.folder / "sine"
    blockruns.run_ngspice(blockruns.deck("* transistor sine for the model agreement", corner, body), folder, "sine")
    return sine_conversions(folder)


def main():
    try:
        corner = blockruns.corner_from_environment()
        _, side = model_bench.array(corner)
        vref = corner.vref
        params, _, sampled, codes, fit = transistor_sine(corner)
    except (blockruns.RunError, BenchDataError, ValueError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    # same inputs, same fitted aperture, nominal array of this corner
    inputs = codeerror.sine_inputs(sampled, params["amplitude"], params["frequency"], params["phase"], fit.aperture_s)
    converter = model_bench.converter_nominal(side, vref)
    predicted = model.convert(inputs, converter)[0]
    difference = np.abs(predicted - np.asarray(codes))

    print(f"agreement at {corner.describe()}: transistors with the extracted array, model from the same extraction")
    print("transistor codes: " + " ".join(str(code) for code in codes))
    print("model codes: " + " ".join(str(code) for code in predicted))
    print("inputs lsb: " + " ".join(f"{value / LSB_V:.2f}" for value in inputs))
    figures = {
        "code_diff_lsb":    float(difference.max()),
        "code_diff_mean":   float(difference.mean()),
        "aperture_ps":      fit.aperture_s * 1e12,
        "code_err_lsb":     fit.code_error_lsb,
        "top_gain":         converter.positive.gain[0],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
