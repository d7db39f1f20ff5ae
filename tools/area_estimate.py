#!/usr/bin/env python3
# ==========================================================================
# area_estimate.py: area of the blocks that are not drawn, from their netlists
# ==========================================================================
"""Estimates the area of the converter's undrawn blocks from their devices.

Only the DAC array and its drivers and the controller are drawn. For the
other blocks this script sums a footprint of each device in cells/*.spice and
multiplies it by a block factor for wells, guard rings and wiring:

- MOS finger: (w / ng + 0.6 um) x (l + 0.6 um), for diffusion ends and the
  contacted source and drain beside the gate.
- cap_cmim: (w + 0.6 um) x (l + 0.6 um), the MIM plate with its spacing.
- rsil: (w + 0.6 um) x (l + 2 um), the strip with its two contact heads.
- standard cell: its SIZE in the kit's LEF.

Factors: 2.5 for the MOS devices of analog blocks (matched devices, guard
rings, wiring), 1.3 for the MOS decoupling arrays (a regular tiling), 1.2 for
cap_cmim and rsil and 1.4 for standard cells (70 % placement density). The
MIM capacitors are not stacked over devices, although the kit would allow
it. The figures are estimates, not layout.

Usage: python3 tools/area_estimate.py [--pdk-root DIR]
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# block: (netlist, copies in the converter, factor of its MOS devices)
BLOCKS = {
    "bootstrap": ("bootstrap.spice", 2, 2.5),
    "coarse_th": ("coarse_th.spice", 1, 2.5),
    "strongarm": ("strongarm.spice", 6, 2.5),
    "finecmp":   ("finecmp.spice", 1, 2.5),
    "bias":      ("bias.spice", 1, 2.5),
    "ladder":    ("ladder.spice", 1, 2.5),
    "decap_ref": ("decap_ref.spice", 1, 1.3),
    "decap_vdd": ("decap_vdd.spice", 1, 1.3),
}
PASSIVE_FACTOR = 1.2
STDCELL_FACTOR = 1.4
UNIT = {"u": 1.0, "n": 1e-3, "m": 1e3}


def logical_lines(path):
    """Netlist lines with continuations joined and comments removed."""
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def microns(value):
    match = re.fullmatch(r"([0-9.]+)([unm]?)", value.lower())
    if not match:
        raise ValueError(f"cannot read the length {value}")
    return float(match.group(1)) * UNIT.get(match.group(2) or "u", 1.0)


def device_area(line):
    """Kind ("mos" or "passive") and footprint in um2 of a device line, or None."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    params = dict(word.lower().split("=", 1) for word in words if "=" in word)
    model = next((word for word in words[1:] if "=" not in word and
                  word in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rsil")), None)
    if model is None:
        return None
    w, l = microns(params["w"]), microns(params["l"])
    copies = int(params.get("m", "1"))
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = int(params.get("ng", "1"))
        return "mos", copies * fingers * (w / fingers + 0.6) * (l + 0.6)
    if model == "cap_cmim":
        return "passive", copies * (w + 0.6) * (l + 0.6)
    return "passive", copies * (w + 0.6) * (l + 2.0)


def stdcell_sizes(pdk_root):
    lef = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    sizes, name = {}, None
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            name = words[1]
        elif words[:1] == ["SIZE"] and name:
            sizes[name] = float(words[1]) * float(words[3])
    if not sizes:
        raise ValueError(f"no cell sizes in {lef}")
    return sizes


def stdcell_area(path, sizes, copies=1):
    """Standard cells instantiated in a netlist, each at its LEF size."""
    total = 0.0
    for line in logical_lines(path):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            cells = [word for word in words[1:] if word in sizes]
            total += sum(sizes[cell] for cell in cells)
    return copies * total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)
    sizes = stdcell_sizes(args.pdk_root)

    total = 0.0
    print(f"{'block':<26}{'MOS (um2)':>10}{'passive':>10}{'cells':>8}{'copies':>8}{'area (um2)':>12}")
    for block, (netlist, copies, factor) in BLOCKS.items():
        path = CELLS / netlist
        found = [device_area(line) for line in logical_lines(path)]
        mos = sum(area for kind, area in filter(None, found) if kind == "mos")
        passive = sum(area for kind, area in filter(None, found) if kind == "passive")
        cells = stdcell_area(path, sizes)
        area = copies * (factor * mos + PASSIVE_FACTOR * passive + STDCELL_FACTOR * cells)
        total += area
        print(f"{block:<26}{mos:>10.0f}{passive:>10.0f}{cells:>8.0f}{copies:>8}{area:>12.0f}")
    cells = stdcell_area(CELLS / "sopsar.spice", sizes)
    area = cells * STDCELL_FACTOR
    total += area
    print(f"{'kit cells of the top level':<26}{0:>10.0f}{0:>10.0f}{cells:>8.0f}{1:>8}{area:>12.0f}")
    print(f"{'total, blocks not drawn':<26}{'':>10}{'':>10}{'':>8}{'':>8}{total:>12.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
