#!/usr/bin/env python3
# ==========================================================================
# plots.py: datasheet plots from the sign-off run folders
# ==========================================================================
"""Write the datasheet's PNG plots from the run folders of `signoff run`.

Every plot names the run folder it was read from in its title line.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sopsar import post_sine
from sopsar.waves import BenchDataError

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


# --------------------------------------------------------------------------
# Transistor sine
# --------------------------------------------------------------------------
def code_error(spec, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        folder = spec / "sine" / corner
        result = post_sine.sine_conversions(folder)[4]
        order = np.argsort(result.positions)
        deviation = result.codes - np.floor(result.positions)
        axis.plot(result.positions[order], deviation[order], "o", color=COLOURS[corner], ms=5, alpha=0.8,
                  label=f"{corner}, peak {result.code_error_lsb:.0f} LSB")
    axis.axhline(1.5, color="grey", ls="--", lw=0.8)
    axis.axhline(-1.5, color="grey", ls="--", lw=0.8)
    axis.set_xlabel("input on the endpoint line (LSB)")
    axis.set_ylabel("code error (LSB)")
    axis.set_ylim(-2, 2)
    axis.set_title("Code error, 16-point sine at 20 MS/s, extracted DAC", fontsize=10)
    axis.legend(fontsize=8)
    save(figure, out / "code_error.png")


# --------------------------------------------------------------------------
# Model
# --------------------------------------------------------------------------
def read_table(path):
    if not path.is_file():
        raise BenchDataError(f"missing {path}")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0:
        raise BenchDataError(f"{path} holds no rows")
    return data


def linearity(spec, out, corner):
    data = read_table(spec / "model" / corner / "linearity.csv")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(data["code"], data["dnl_lsb"], lw=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(data["code"], data["inl_lsb"], lw=0.8, color="tab:red")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"Model DNL and INL, extracted capacitors, {corner}", fontsize=10)
    save(figure, out / "dnl_inl.png")


def spectrum(spec, out, corner):
    data = read_table(spec / "model" / corner / "spectrum.csv")
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(data["frequency_hz"] / 1e6, data["power_dbfs"], lw=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title(f"Model spectrum near Nyquist at 20 MS/s, {corner}", fontsize=10)
    save(figure, out / "spectrum.png")


def segmented_binary(spec, out, corner):
    data = read_table(spec / "model" / corner / "dnl_draws.csv")
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    bins = np.linspace(0, max(data["segmented_lsb"].max(), data["binary_lsb"].max()) * 1.05, 40)
    axis.hist(data["segmented_lsb"], bins=bins, alpha=0.7, label="segmented (this DAC)")
    axis.hist(data["units_only_lsb"], bins=bins, alpha=0.7, label="segmented, units without wiring")
    axis.hist(data["binary_lsb"], bins=bins, alpha=0.7, label="plain binary, same units")
    axis.axvline(0.5, color="grey", ls="--", lw=0.8)
    axis.set_xlabel("peak |DNL| of a draw (LSB)")
    axis.set_ylabel("draws")
    axis.set_title(f"Model peak DNL over mismatch draws, {corner}", fontsize=10)
    axis.legend(fontsize=8)
    save(figure, out / "dnl_segmented_binary.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/sopsar/spec",
                        help="spec folder of a signoff run of signoff/sopsar.toml")
    parser.add_argument("--corner", default="slow", help="corner of the model plots")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    spec, out = Path(args.runs), Path(args.out)
    try:
        code_error(spec, out)
        linearity(spec, out, args.corner)
        spectrum(spec, out, args.corner)
        segmented_binary(spec, out, args.corner)
    except (BenchDataError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
