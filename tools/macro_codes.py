#!/usr/bin/env python3
# ==========================================================================
# macro_codes.py: nominal values and expected codes of the macro model
# ==========================================================================
"""Include and expected codes of the macro model from the nominal converter.

The converter is built as the model bench builds its nominal one, from the
array of cells/cdac.spice at the kit's typical cap_cmim and the reference of
the typical corner.
"""

import argparse
import os
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sopsar import blockruns, model, model_bench  # noqa: E402

NETLIST  = ROOT / "cells" / "cdac.spice"
LIMITS   = ROOT / "signoff" / "sopsar.limits.toml"
INCLUDE  = Path("rtl") / "sopsar_macro_nominal.svh"
CODES    = Path("tb") / "logic" / "macro_codes.txt"
CORNER   = "typ"
CAP_LIB  = "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
CAP_SECTION = "cap_typ"

# Every input lies at least this far from a code transition, so the bench's
# double arithmetic cannot round an input across one.
MARGIN_LSB = 0.01

WAKE_POINTS = 2
RAMP_START  = -131.95            # LSB, and the 0.9 LSB step keeps every point 0.05 LSB off a transition
RAMP_STEP   = 0.9
RAMP_POINTS = 294
LP_POINTS   = 36
LP_SPAN     = 1.05               # V, a little past full scale
LP_SEED     = 5


class GeneratorError(RuntimeError):
    """An input that the generator cannot use."""


# --------------------------------------------------------------------------
# Nominal converter
# --------------------------------------------------------------------------
def reference(limits=LIMITS, corner=CORNER):
    """vrefp - vrefn of a corner of the limits file."""
    with open(limits, "rb") as file:
        corners = tomllib.load(file).get("corner", [])
    for entry in corners:
        if entry.get("name") == corner:
            params = entry.get("params", {})
            if "vrefp" not in params or "vrefn" not in params:
                raise GeneratorError(f"corner {corner} of {limits} gives no vrefp and vrefn")
            return float(params["vrefp"]) - float(params["vrefn"])
    raise GeneratorError(f"{limits} has no corner {corner}")


def kit_capacitors(pdk_root=None):
    """cap_cmim terms of the kit's typical capacitor corner."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GeneratorError("PDK_ROOT is not set")
    library = Path(pdk_root) / CAP_LIB
    if not library.is_file():
        raise GeneratorError(f"{library} is missing")
    with tempfile.TemporaryDirectory() as folder:
        header = Path(folder) / "header.spice"
        header.write_text(f".lib {library} {CAP_SECTION}\n")
        return blockruns.cap_model(header)


def nominal_converter(netlist, caps, vref):
    return model_bench.converter_nominal(blockruns.read_array(netlist, caps), vref)


# --------------------------------------------------------------------------
# Stimulus
# --------------------------------------------------------------------------
def codes_of(converter, inputs):
    return model.convert(np.asarray(inputs, dtype=float), converter)[0]


def clear_of_transitions(converter, inputs, margin=MARGIN_LSB):
    """True for each input whose code stays the same within margin either side."""
    inputs = np.asarray(inputs, dtype=float)
    step = margin * model.LSB_V
    code = codes_of(converter, inputs)
    return (codes_of(converter, inputs - step) == code) & (codes_of(converter, inputs + step) == code)


def drawn_inputs(converter, count, rng):
    """Uniform inputs over LP_SPAN, each drawn again while it sits on a transition."""
    inputs = rng.uniform(-LP_SPAN, LP_SPAN, count)
    for _ in range(100):
        close = ~clear_of_transitions(converter, inputs)
        if not np.any(close):
            return inputs
        inputs[close] = rng.uniform(-LP_SPAN, LP_SPAN, np.count_nonzero(close))
    raise GeneratorError("drawn inputs keep landing on transitions")


def stimulus(converter):
    """Sections of inputs in volts, in the order in which the bench converts them."""
    rng = np.random.default_rng(LP_SEED)
    _, sine = model_bench.sixteen_point_sine()
    ramp = (RAMP_START + RAMP_STEP * np.arange(RAMP_POINTS)) * model.LSB_V
    sections = {
        "wake": drawn_inputs(converter, WAKE_POINTS, rng),
        "sine": sine,
        "ramp": ramp,
        "lp":   drawn_inputs(converter, LP_POINTS, rng),
    }
    for name, inputs in sections.items():
        close = np.flatnonzero(~clear_of_transitions(converter, inputs))
        if close.size:
            raise GeneratorError(f"{name} inputs {close.tolist()} lie within {MARGIN_LSB} LSB of a transition")
    return sections


# --------------------------------------------------------------------------
# Files
# --------------------------------------------------------------------------
def banner(comment, name, description):
    rule = f"{comment} {'=' * 74}"
    return [rule, f"{comment} {name}: {description}", rule]


def include_text(converter, netlist):
    """SystemVerilog localparams of one nominal converter."""
    if converter.draws != 1:
        raise GeneratorError("the include takes one nominal array, not draws")
    if converter.thermometer_load is not None or converter.fine_cm is not None or converter.coarse_trip is not None:
        raise GeneratorError("the include takes a nominal converter without loads or trip points")
    thresholds = model.COARSE_THRESHOLDS_LSB * 2 * converter.vref / model.CODES
    lines = banner("//", INCLUDE.name, "nominal converter values of the macro model")
    lines += [f"// Generated by tools/macro_codes.py from {netlist} at the kit's",
              f"// {CAP_SECTION} cap_cmim; edit the generator, not this file.", ""]

    # Twelve significant digits: the last bits of a sum differ between numpy
    # builds, and the stimulus keeps every input clear of a transition.
    def value(name, number, unit=""):
        text = f"localparam real {name:<18} = {float(number):.12e};"
        return f"{text:<62}// {unit}" if unit else text

    lines += ["// reference and input"]
    lines += [value("VREF", converter.vref, "V"), value("INPUT_CM", converter.input_cm, "V"),
              value("HELD_GAIN", converter.held_gain), value("FINE_TRIP", 0.0, "V"), ""]
    lines += ["// coarse thresholds at the converter input"]
    lines += [value(f"COARSE_THRESHOLD_{j}", threshold, "V") for j, threshold in enumerate(thresholds)]
    for letter, side in (("P", converter.positive), ("N", converter.negative)):
        lines += ["", f"// {'positive' if letter == 'P' else 'negative'} side, total with dummy and top-plate parasitic"]
        for node, capacitance in zip(model.THERMOMETER + model.BINARY,
                                     np.concatenate([side.thermometer[0], side.binary[0]])):
            lines.append(value(f"C_{letter}_{node.upper()}", capacitance, "F"))
        lines.append(value(f"C_{letter}_TOTAL", side.total[0], "F"))
    return "\n".join(lines) + "\n"


def codes_text(converter, sections, netlist):
    lines = banner("#", CODES.name, "expected codes of the macro model bench")
    lines += [f"# Generated by tools/macro_codes.py from the nominal converter of {netlist}",
              "# with sopsar.model.convert; edit the generator, not this file.",
              "# section, index, differential input (V), code"]
    for name, inputs in sections.items():
        shown = np.array([float(f"{float(point):.12e}") for point in inputs])
        for index, (point, code) in enumerate(zip(shown, codes_of(converter, shown))):
            lines.append(f"{name} {index} {point:.12e} {int(code)}")
    return "\n".join(lines) + "\n"


def write(out, netlist=NETLIST, pdk_root=None):
    converter = nominal_converter(netlist, kit_capacitors(pdk_root), reference())
    shown = Path(netlist).resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    files = {INCLUDE: include_text(converter, shown), CODES: codes_text(converter, stimulus(converter), shown)}
    for path, text in files.items():
        target = Path(out) / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    return [Path(out) / path for path in files]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the macro model's include and expected codes.")
    parser.add_argument("--netlist", default=str(NETLIST), help="array netlist holding subcircuit cdac")
    parser.add_argument("--out", default=str(ROOT), help="folder that receives rtl/ and tb/logic/")
    args = parser.parse_args(argv)
    try:
        for path in write(args.out, args.netlist):
            print(f"wrote {path}")
    except (GeneratorError, blockruns.RunError, model.ModelInputError) as error:
        print(f"macro_codes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
