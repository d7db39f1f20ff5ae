#!/usr/bin/env python3
# ==========================================================================
# gmid.py: gm/ID, switch and delay tables of sg13_lv devices
# ==========================================================================
"""Build the sizing tables from ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos.

Writes build/tables/CORNER/{gmid_nmos,gmid_pmos,ron,delay}.csv for the corners
typ, slow and fast (process, supply and temperature as in the locked corners).
"""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

CORNERS = {
    "typ":  {"mos": "mos_tt", "vdd": 1.20, "temp": 27},
    "slow": {"mos": "mos_ss", "vdd": 1.08, "temp": -40},
    "fast": {"mos": "mos_ff", "vdd": 1.32, "temp": 85},
}

LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0]
WIDTH_UM = 2.0
VGS_STEP = 0.025
AC_FREQ = 1e6

INVERTER_WN_UM = [0.5, 1.0, 2.0, 4.0]
INVERTER_LOAD_FF = [5, 10, 20, 50, 100]
SWITCH_VIN = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]


def header(corner):
    spec = CORNERS[corner]
    return "\n".join([
        f"* sg13_lv table sweep, {corner}",
        f".lib {MODELS}/cornerMOSlv.lib {spec['mos']}",
        f".temp {spec['temp']}",
        ".option reltol=1e-5",
        "",
    ])


def diffusion(w_um):
    """Junction area and perimeter of a single-finger device (0.34 um ends)."""
    return f"as={w_um * 0.34:.4g}p ad={w_um * 0.34:.4g}p ps={2 * (w_um + 0.34):.4g}u pd={2 * (w_um + 0.34):.4g}u"


def spiceinit(folder):
    """ngspice loads the kit's compiled PSP and resistor models from this file."""
    osdi = sorted((MODELS.parent / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name):
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)|unknown model type", log, re.I | re.M):
        raise RuntimeError(f"ngspice failed on {path}, see {name}.log")
    return log


def rows_after(log, tag):
    rows = []
    for line in log.splitlines():
        if line.startswith(tag + " "):
            rows.append([float(x) for x in line.split()[1:]])
    if not rows:
        raise RuntimeError(f"no {tag} rows in the ngspice output")
    return rows


# --------------------------------------------------------------------------
# gm/ID sweep
# --------------------------------------------------------------------------
def gmid_table(corner, device, folder):
    vdd = CORNERS[corner]["vdd"]
    sign = 1 if device == "nmos" else -1
    lines = [header(corner)]
    points = [round(VGS_STEP * i, 4) for i in range(1, int(round(vdd / VGS_STEP)) + 1)]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"vg{index} g{index} 0 dc 0 ac 1")
        lines.append(f"vd{index} d{index} 0 dc {sign * vdd / 2}")
        lines.append(f"xm{index} d{index} g{index} 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=1 "
                     + diffusion(WIDTH_UM))
    lines.append(".control")
    lines.append("set num_threads=1")
    for vgs in points:
        for index in range(len(LENGTHS_UM)):
            lines.append(f"alter vg{index} dc = {sign * vgs}")
        lines.append(f"ac lin 1 {AC_FREQ} {AC_FREQ}")
        for index, length in enumerate(LENGTHS_UM):
            # gm from the drain current's real part, cgg from the gate current's imaginary part
            lines.append(f"let gm{index} = abs(real(i(vd{index})))")
            lines.append(f"let cg{index} = abs(imag(i(vg{index}))) / (2 * pi * {AC_FREQ})")
            lines.append(f"let id{index} = abs(@n.xm{index}.nsg13_lv_{device}[ids])")
        lines.append(f"op")
        for index, length in enumerate(LENGTHS_UM):
            lines.append(f"let idop{index} = abs(i(vd{index}))")
            lines.append(f"echo ROW {length} {vgs} $&idop{index} $&ac1.gm{index} $&ac1.cg{index}")
        lines.append("destroy all")
    lines.append(".endc")
    lines.append(".end")
    deck = "\n".join(lines)
    log = run(deck, folder, f"gmid_{device}")
    table = []
    for length, vgs, ids, gm, cgg in rows_after(log, "ROW"):
        if ids <= 0:
            continue
        table.append({
            "l_um": length,
            "vgs": vgs,
            "id_per_um": ids / WIDTH_UM,
            "gm_id": gm / ids,
            "ft_ghz": gm / (2 * 3.141592653589793 * cgg) / 1e9 if cgg > 0 else 0.0,
            "cgg_ff_per_um": cgg * 1e15 / WIDTH_UM,
        })
    return table


# --------------------------------------------------------------------------
# Switch on-resistance
# --------------------------------------------------------------------------
def ron_table(corner, folder):
    vdd = CORNERS[corner]["vdd"]
    lines = [header(corner)]
    for index, vin in enumerate(SWITCH_VIN):
        lines.append(f"vs{index} s{index} 0 dc {vin}")
        lines.append(f"vn{index} dn{index} s{index} dc 1m")
        lines.append(f"xn{index} dn{index} gn s{index} 0 sg13_lv_nmos w=1u l=0.13u ng=1 " + diffusion(1.0))
        lines.append(f"vp{index} dp{index} s{index} dc 1m")
        lines.append(f"xp{index} dp{index} 0 s{index} pb sg13_lv_pmos w=1u l=0.13u ng=1 " + diffusion(1.0))
    lines.append(f"vgn gn 0 dc {vdd}")
    lines.append(f"vpb pb 0 dc {vdd}")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("op")
    for index, vin in enumerate(SWITCH_VIN):
        lines.append(f"let rn = 1m / abs(i(vn{index}))")
        lines.append(f"let rp = 1m / abs(i(vp{index}))")
        lines.append(f"echo RON {vin} $&rn $&rp")
    lines.append(".endc")
    lines.append(".end")
    log = run("\n".join(lines), folder, "ron")
    return [{"vin": vin, "ron_nmos_ohm_um": rn, "ron_pmos_ohm_um": rp}
            for vin, rn, rp in rows_after(log, "RON")]


# --------------------------------------------------------------------------
# Inverter delay
# --------------------------------------------------------------------------
def delay_table(corner, folder):
    vdd = CORNERS[corner]["vdd"]
    lines = [header(corner), f"vdd vdd 0 dc {vdd}",
             f"vin in 0 pulse(0 {vdd} 0.2n 50p 50p 1.5n 3n)"]
    index = 0
    cases = []
    for wn in INVERTER_WN_UM:
        for load in INVERTER_LOAD_FF:
            wp = 2 * wn
            lines.append(f"xp{index} o{index} in vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng=1 " + diffusion(wp))
            lines.append(f"xn{index} o{index} in 0 0 sg13_lv_nmos w={wn}u l=0.13u ng=1 " + diffusion(wn))
            lines.append(f"cl{index} o{index} 0 {load}f")
            cases.append((wn, load))
            index += 1
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("tran 2p 3.2n")
    half = vdd / 2
    for index, (wn, load) in enumerate(cases):
        lines.append(f"meas tran tf{index} trig v(in) val={half} rise=1 targ v(o{index}) val={half} fall=1")
        lines.append(f"meas tran tr{index} trig v(in) val={half} fall=1 targ v(o{index}) val={half} rise=1")
        lines.append(f"echo DELAY {wn} {load} $&tf{index} $&tr{index}")
    lines.append(".endc")
    lines.append(".end")
    log = run("\n".join(lines), folder, "delay")
    return [{"wn_um": wn, "wp_um": 2 * wn, "load_ff": load,
             "tphl_ps": tf * 1e12, "tplh_ps": tr * 1e12}
            for wn, load, tf, tr in rows_after(log, "DELAY")]


def write(path, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by tools/gmid.py, do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    for corner in args.corners:
        if corner not in CORNERS:
            parser.error(f"unknown corner {corner}")
        folder = Path(args.out) / corner
        folder.mkdir(parents=True, exist_ok=True)
        write(folder / "gmid_nmos.csv", gmid_table(corner, "nmos", folder))
        write(folder / "gmid_pmos.csv", gmid_table(corner, "pmos", folder))
        write(folder / "ron.csv", ron_table(corner, folder))
        write(folder / "delay.csv", delay_table(corner, folder))
        print(f"tables for {corner} in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
