# ==========================================================================
# waves.py: reads bench outputs and finds edges and codes
# ==========================================================================
"""Readers for the files that the transient benches write.

A bench writes ``params.txt`` (lines ``name = value``) and ``waves.txt``
(ngspice wrdata with wr_singlescale and wr_vecnames: one time column, then one
column a vector, names in the first line).
"""

import os
import sys
from pathlib import Path

import numpy as np


class BenchDataError(ValueError):
    """A bench output that is missing, short or garbled."""


def read_params(path, required=()):
    """Bench parameters by name; every name in required must be present."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} is missing")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        if not sep:
            raise BenchDataError(f"{path}:{number}: no '=' in {line!r}")
        try:
            params[name.strip()] = float(value)
        except ValueError:
            raise BenchDataError(f"{path}:{number}: {value.strip()!r} is not a number") from None
    if not params:
        raise BenchDataError(f"{path} is empty")
    missing = [name for name in required if name not in params]
    if missing:
        raise BenchDataError(f"{path.name} lacks {', '.join(missing)}")
    return params


def read_waves(path):
    """Columns of a wrdata file by vector name, time under 'time'."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} is missing")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchDataError(f"{path}: {error}") from None
    if not names or data.size == 0:
        raise BenchDataError(f"{path} holds no data")
    if data.shape[1] != len(names):
        raise BenchDataError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path}: values that are not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    if "time" not in columns:
        raise BenchDataError(f"{path}: no time column")
    if np.any(np.diff(columns["time"]) < 0):
        raise BenchDataError(f"{path}: time runs backwards")
    return columns


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise BenchDataError(f"no vector {name} in the waves") from None


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1), interpolated."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, when):
    return np.interp(when, time, value)


def codes_at(waves, strobes, vdd, bits=8):
    """Output codes read from d0..d(bits-1) at the strobe times."""
    time = column(waves, "time")
    codes = np.zeros(len(strobes), dtype=int)
    for bit in range(bits):
        level = sample(time, column(waves, f"d{bit}"), strobes)
        undecided = np.abs(level - vdd / 2) < 0.3 * vdd
        if np.any(undecided):
            raise BenchDataError(f"d{bit} is between the rails at a strobe ({level[undecided][0]:.3f} V)")
        codes += (level > vdd / 2).astype(int) << bit
    return codes


def paired_samples(sampled, strobes, latency_min):
    """Sampling edge of each strobe: the last one latency_min or more before it."""
    edges = []
    for strobe in strobes:
        before = sampled[sampled <= strobe - latency_min]
        if before.size == 0:
            raise BenchDataError(f"valid at {strobe * 1e9:.1f} ns has no sampling edge before it")
        edges.append(before[-1])
    edges = np.array(edges)
    if np.any(np.diff(edges) <= 0):
        raise BenchDataError("two valid pulses pair with one sampling edge")
    return edges


def edges_and_strobes(waves, vdd):
    """Falling edges of smp and of valid; a run without a valid pulse fails."""
    time = column(waves, "time")
    sampled = crossings(time, column(waves, "smp"), vdd / 2, -1)
    strobes = crossings(time, column(waves, "valid"), vdd / 2, -1)
    if len(strobes) == 0:
        raise BenchDataError("valid never pulsed")
    return sampled, strobes


def conversions(waves, vdd, period, cycles):
    """Sampling edges and codes of each conversion.

    A conversion samples at the falling edge of smp and presents its code at
    the next valid pulse; the code is read at valid's falling edge. Each code
    is paired with the last smp edge at least cycles - 1.5 periods before it,
    so smp edges while the supplies ramp up under reset are passed over. An
    smp edge between two paired ones is a conversion without a code.
    """
    sampled, strobes = edges_and_strobes(waves, vdd)
    edges = paired_samples(sampled, strobes, (cycles - 1.5) * period)
    inner = np.count_nonzero((sampled > edges[0]) & (sampled < edges[-1]))
    if inner != len(edges) - 2:
        raise BenchDataError(f"smp fell {inner - len(edges) + 2} times without a code")
    latency = strobes - edges
    expected = (cycles - 1) * period
    if np.any(np.abs(latency - expected) > period):
        raise BenchDataError(f"valid comes {latency.min() / period:.2f}..{latency.max() / period:.2f} "
                             f"cycles after sampling, not {cycles - 1}")
    return edges, codes_at(waves, strobes, vdd)


def average_power(waves, sources, start, stop):
    """Mean power delivered by voltage sources over start..stop, in watts.

    sources maps a current vector (ngspice sign: into the + terminal) to the
    source's voltage.
    """
    time = column(waves, "time")
    if not time[0] <= start < stop <= time[-1]:
        raise BenchDataError(f"power window {start:.3e}..{stop:.3e} s lies outside the run")
    # The simulator's own time points, so that current spikes narrower than
    # any fixed grid keep their charge.
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    total = 0.0
    for name, volts in sources.items():
        current = np.interp(grid, time, column(waves, name))
        total += -volts * np.trapezoid(current, grid) / (stop - start)
    return total


def run_post(name, argv, figures):
    """Print a bench's code listings and figures; figures(folder) returns both.

    The run folder is argv[0] or SIGNOFF_DIR. Returns the exit status.
    """
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    try:
        values, listings = figures(folder)
    except BenchDataError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for label, codes in listings.items():
        print(f"{label}: " + " ".join(str(code) for code in codes))
    for figure, value in values.items():
        print(f"{figure} = {value:.6g}")
    return 0
