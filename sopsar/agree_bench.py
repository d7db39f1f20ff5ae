# ==========================================================================
# agree_bench.py: model codes against the transistor sine
# ==========================================================================
"""Transistor sine of tb/sine.sp at this corner, and the model on the same inputs."""

import re
import sys
from pathlib import Path

import numpy as np

from sopsar import blockruns, codeerror, model, model_bench
from sopsar.post_sine import LSB_V, sine_conversions
from sopsar.waves import BenchDataError


TITLE = "* transistor sine for the model agreement"


# --------------------------------------------------------------------------
# The sine run of the same signoff run
# --------------------------------------------------------------------------
# signoff has already run tb/sine.sp at this corner for the code-error rows.
# Its codes are taken when that run has finished on the same header, deck
# lines and cells, with a controller library no newer than its waves, to avoid
# a second identical transient. Otherwise the sine is simulated here.
def spice_lines(text):
    """A deck's statements: continuations joined, comments and blank lines dropped,
    inline $ comments cut, blanks squeezed, lower case."""
    text = re.sub(r"\n\+", " ", text)
    lines = []
    for line in text.split("\n"):
        line = re.sub(r"\s\$\s.*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        lines.append(" ".join(line.lower().split()))
    return lines


def subcircuits(text):
    """Every .subckt ... .ends block of a netlist as its statements, sorted."""
    blocks, block = [], None
    for line in spice_lines(text):
        if line.startswith(".subckt"):
            block = [line]
        elif block is not None:
            block.append(line)
            if line.startswith(".ends"):
                blocks.append(tuple(block))
                block = None
    return sorted(blocks)


def in_order(wanted, lines):
    """True when every line of wanted occurs in lines, in the same order."""
    found = iter(lines)
    return all(any(line == have for have in found) for line in wanted)


def shared_sine_run(corner, text):
    """The finished sine run of this signoff run at this corner, or None and the reason."""
    run = corner.folder.parent.parent / "sine" / corner.name
    names = ["run.sp", "cells.spice", "waves.txt", "params.txt", "post.log"]
    missing = [name for name in names if not (run / name).is_file()]
    if missing:
        return None, f"{run} has no {', '.join(missing)}"
    if not re.search(r"(?m)^code_err_lsb = ", (run / "post.log").read_text()):
        return None, f"the post of {run} has not printed its code error"
    if subcircuits((run / "cells.spice").read_text()) != subcircuits(corner.netlist.read_text()):
        return None, f"the cells of {run} differ from this bench's netlist"
    ours = [line for line in spice_lines(text) if not line.startswith(".include") and line != ".end"]
    if not in_order(ours, spice_lines((run / "run.sp").read_text())):
        return None, f"the deck of {run} differs from tb/sine.sp with this corner's header"
    waves_time = (run / "waves.txt").stat().st_mtime
    for library in re.findall(r'(?i)simulation\s*=\s*"([^"]+)"', text):
        if not Path(library).is_file() or Path(library).stat().st_mtime > waves_time:
            return None, f"{library} is missing or newer than the waves of {run}"
    return run, f"codes of the signoff sine run in {run}, whose header, deck and cells equal this bench's"


def transistor_sine(corner):
    """The transistor sine of tb/sine.sp at this corner: signoff's own run, else a new one."""
    text = blockruns.deck(TITLE, corner, blockruns.inline(blockruns.ROOT / "tb/sine.sp"))
    folder, reason = shared_sine_run(corner, text)
    if folder is None:
        print(f"simulating the sine: {reason}")
        folder = corner.folder / "sine"
        blockruns.run_ngspice(text, folder, "sine")
    else:
        print(f"transistor sine: {reason}")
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
