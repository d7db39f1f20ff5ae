# ==========================================================================
# blockruns.py: block runs and netlist reading for the model
# ==========================================================================
"""Parameters of the error and noise model, taken at one corner.

Every figure here comes from a run or a file of this corner: the extracted
DAC array in $SIGNOFF_NETLIST, the kit's capacitor models named in
$SIGNOFF_HEADER, and short ngspice runs of the comparators built from the
project's block decks.
"""

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sopsar.waves import BenchDataError, crossings, read_waves

ROOT = Path(__file__).resolve().parent.parent
DAC_NODES = ("b_t1", "b_t2", "b_t3", "b16", "b8", "b4", "b2", "b1")
KIT_CELL_LINE = re.compile(r"(?i)^\.(lib|include)\s+\S*/libs\.tech/")


class RunError(RuntimeError):
    """A block run that failed, or a netlist or kit file that could not be read."""


# --------------------------------------------------------------------------
# Corner
# --------------------------------------------------------------------------
@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    vref: float
    seed: str = ""

    def describe(self):
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C)"


def corner_from_environment(environ=None):
    environ = os.environ if environ is None else environ
    needed = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
              "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VREFP", "SIGNOFF_VREFN"]
    missing = [name for name in needed if not environ.get(name)]
    if missing:
        raise RunError(f"not run by signoff: {', '.join(missing)} unset")
    corner = Corner(
        name=environ["SIGNOFF_CORNER"],
        process=environ["SIGNOFF_PROCESS"],
        vdd=float(environ["SIGNOFF_VDD"]),
        temp=float(environ["SIGNOFF_TEMP"]),
        header=Path(environ["SIGNOFF_HEADER"]),
        netlist=Path(environ["SIGNOFF_NETLIST"]),
        folder=Path(environ["SIGNOFF_DIR"]),
        vref=float(environ["SIGNOFF_VREFP"]) - float(environ["SIGNOFF_VREFN"]),
        seed=environ.get("SIGNOFF_SEED", ""),
    )
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise RunError(f"{path} is missing")
    return corner


RUN_INCLUDE = re.compile(r"""(?i)^\s*\.include\s+["']?cells\.spice["']?\s*$""")
RUN_SUBFOLDER = "model"


def corner_of_run(environ=None):
    """The corner of a deck bench's run, for a post that runs block decks of its own.

    signoff gives a post no header file, so the header is taken from the
    lines of run.sp ahead of its cells and written to a subfolder of the run
    folder, where the block runs then work.
    """
    environ = os.environ if environ is None else environ
    needed = ["SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
              "SIGNOFF_VREFP", "SIGNOFF_VREFN"]
    missing = [name for name in needed if not environ.get(name)]
    if missing:
        raise RunError(f"not run by signoff: {', '.join(missing)} unset")
    folder = Path(environ["SIGNOFF_DIR"])
    run, cells = folder / "run.sp", folder / "cells.spice"
    for path in (run, cells):
        if not path.is_file():
            raise RunError(f"{path} is missing")

    lines = run.read_text().split("\n")
    place = next((index for index, line in enumerate(lines) if RUN_INCLUDE.match(line)), None)
    if place is None:
        raise RunError(f"{run} does not include cells.spice")
    header = lines[:place]
    if not any(re.match(r"(?i)^\s*\.lib\s+\S+cornerMOSlv\.lib\s+\w+", line) for line in header):
        raise RunError(f"{run} loads no MOS corner ahead of its cells")
    try:
        vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
        vref = float(environ["SIGNOFF_VREFP"]) - float(environ["SIGNOFF_VREFN"])
    except ValueError as error:
        raise RunError(f"a corner value is not a number: {error}") from None

    work = folder / RUN_SUBFOLDER
    work.mkdir(exist_ok=True)
    (work / "header.spice").write_text("\n".join(header) + "\n")
    return Corner(name=environ["SIGNOFF_CORNER"], process=environ["SIGNOFF_PROCESS"], vdd=vdd, temp=temp,
                  header=work / "header.spice", netlist=cells, folder=work, vref=vref,
                  seed=environ.get("SIGNOFF_SEED", ""))


# --------------------------------------------------------------------------
# Kit capacitor model
# --------------------------------------------------------------------------
@dataclass
class CapModel:
    area_f_per_um2: float
    perimeter_f_per_um: float
    matching_pct_um: float

    def unit(self, width_um, length_um):
        return width_um * length_um * self.area_f_per_um2 + 2 * (width_um + length_um) * self.perimeter_f_per_um

    def sigma(self, width_um, length_um):
        """Relative sigma of one capacitor."""
        return self.matching_pct_um / 100 / np.sqrt(width_um * length_um)


def _number(text):
    text = text.strip().strip("'\"")
    product = 1.0
    for factor in text.split("*"):
        product *= float(factor)
    return product


def cap_model(header):
    """cap_cmim area, perimeter and matching at the header's capacitor corner.

    The matching comes from the kit's own ngspice mismatch model of cap_cmim,
    whose unit scale is 1 + (cap_carea_mm - 1) / sqrt(W L / um2) with
    cap_carea_mm = agauss(1, 0.01), that is 1 % um. The SG13G2 process
    specification on this machine is an image-font PDF that was not read.
    """
    text = Path(header).read_text()
    match = re.search(r"(?m)^\.lib\s+(\S+cornerCAP\.lib)\s+(\w+)", text)
    if not match:
        raise RunError(f"{header} loads no capacitor corner")
    library, section = Path(match[1]), match[2]
    corners = library.read_text()
    body = re.search(rf"(?ims)^\.lib\s+{section}\s*$(.*?)^\.endl", corners)
    if not body:
        raise RunError(f"{library} has no section {section}")
    area = re.search(r"(?m)^\.param\s+cap_carea\s*=\s*(\S+)", body[1])
    models = library.parent / "capacitors_mod.lib"
    mismatch = library.parent / "capacitors_mod_mismatch.lib"
    perimeter = re.search(r"(?m)^\.model\s+cmim_core\s+C\s*\(.*CJSW=(\S+?)\)", models.read_text())
    matching = re.search(r"cap_carea_mm\s*=\s*'agauss\(1,\s*([\d.eE+-]+)", mismatch.read_text())
    if not (area and perimeter and matching):
        raise RunError("the kit's cap_cmim area, perimeter or matching could not be read")
    # the kit gives the plate sizes in um, so CJ is per um2 and CJSW per um
    try:
        return CapModel(_number(area[1]), _number(perimeter[1]), _number(matching[1]) * 100)
    except ValueError as error:
        raise RunError(f"the kit's cap_cmim terms are not numbers: {error}") from None


# --------------------------------------------------------------------------
# Netlist reading
# --------------------------------------------------------------------------
def _subcircuit(netlist, name):
    text = Path(netlist).read_text().replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if not match:
        raise RunError(f"{netlist} holds no subcircuit {name}")
    return match[1].split(), match[2]


def _value(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+\d.eE]+)([fpnum]?)", word.lower())
    if not match:
        raise RunError(f"{word!r} is not a value")
    return float(match[1]) * scale.get(match[2], 1.0)


def _mim_instances(body):
    """(plus node, minus node, width um, length um) of each cap_cmim."""
    found = []
    for line in body.split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "xX" and words[3].lower() == "cap_cmim":
            size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            found.append((words[1], words[2], _value(size["w"]) * 1e6, _value(size["l"]) * 1e6))
    return found


def _wire_caps(body):
    """(node, node, farad) of each plain capacitor."""
    found = []
    for line in body.split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            found.append((words[1], words[2], _value(words[3])))
    return found


@dataclass
class ArraySide:
    """One side of the extracted DAC array."""
    units: dict                  # bottom node -> list of unit capacitances (F)
    unit_sigma: dict             # bottom node -> list of relative sigmas
    wiring: dict                 # bottom node -> top-plate wiring capacitance (F)
    parasitic: float             # top plate to fixed nodes, dummy excluded (F)
    dummy: float                 # unit capacitance held on vrefp (F)
    sources: list = field(default_factory=list)


def read_array(netlist, caps):
    """Units and top-plate capacitance of the cdac subcircuit as extracted."""
    ports, body = _subcircuit(netlist, "cdac")
    if ports[0].lower() != "top":
        raise RunError(f"cdac's first port is {ports[0]}, not top")
    units = {node: [] for node in DAC_NODES}
    sigmas = {node: [] for node in DAC_NODES}
    dummy = 0.0
    for plus, minus, width, length in _mim_instances(body):
        if plus.lower() != "top":
            continue
        value = caps.unit(width, length)
        if minus in units:
            units[minus].append(value)
            sigmas[minus].append(caps.sigma(width, length))
        elif minus.lower() == "vrefp":
            dummy += value
        else:
            raise RunError(f"a cdac unit joins top to {minus}")
    empty = [node for node, found in units.items() if not found]
    if empty:
        raise RunError(f"the extracted cdac has no units on {', '.join(empty)}")

    # Top-plate wiring to a bottom node moves with that node, so it counts
    # as part of the group. Every other capacitance on top is parasitic.
    wiring = {node: 0.0 for node in DAC_NODES}
    parasitic = 0.0
    for first, second, value in _wire_caps(body):
        if "top" not in (first.lower(), second.lower()):
            continue
        other = second if first.lower() == "top" else first
        if other in wiring:
            wiring[other] += value
        else:
            parasitic += value
    return ArraySide(units, sigmas, wiring, parasitic, dummy)


def coarse_capacitors(netlist, caps):
    """Sampling and fixed capacitance on the top plate of one coarse pair (cn0)."""
    _, body = _subcircuit(netlist, "coarse_th")
    sampling = fixed = 0.0
    for plus, minus, width, length in _mim_instances(body):
        if plus.lower() != "cn0":
            continue
        if minus.lower() == "vss":
            fixed += caps.unit(width, length)
        else:
            sampling += caps.unit(width, length)
    if sampling <= 0 or fixed <= 0:
        raise RunError("coarse_th has no sampling or fixed capacitor on cn0")
    return sampling, fixed


# --------------------------------------------------------------------------
# ngspice runs
# --------------------------------------------------------------------------
def inline(path, first=True):
    """A deck's text with $ROOT set and the project's includes read in, less its title."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text()).split("\n")
    if first:
        lines = lines[1:]
    kept = []
    for line in lines:
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match and not KIT_CELL_LINE.match(line.strip()):
            kept.append(inline(match[1], first=False))
        elif not re.match(r"(?i)\s*\.end\s*$", line):
            kept.append(line)
    return "\n".join(kept)


def deck(title, corner, body, mismatch=False):
    """Title, the corner's header (with MOS mismatch if asked), the netlist and the body."""
    header = corner.header.read_text()
    if mismatch:
        header, count = re.subn(r"(?m)^(\.lib\s+\S+cornerMOSlv\.lib\s+mos_\w+?)\s*$", r"\1_mismatch", header)
        if count != 1:
            raise RunError("the header's MOS models could not be given mismatch")
    return "\n".join([title, header, f".include {corner.netlist}", body, ".end", ""])


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"(?im)^\s*(error\b|.*simulation\(s\) aborted|.*timestep too small|"
                     r".*unable to open|.*undefined parameter|.*measure.*failed|.*\bmeas\w*\s.*failed)")


def run_ngspice(text, folder, name):
    """Run one deck in its own folder; returns the figures that it echoed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failure = FAILURE.search(log)
    if done.returncode != 0 or failure:
        reason = failure[0].strip() if failure else f"exit status {done.returncode}"
        raise RunError(f"ngspice run {name} failed: {reason[:160]} (see {folder / name}.log)")
    figures = {}
    for line in log.split("\n"):
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return figures


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_timed(text, folder, name):
    """run_ngspice, with the CPU seconds that the run took."""
    started = child_cpu()
    figures = run_ngspice(text, folder, name)
    return figures, child_cpu() - started


def need(figures, names, run):
    missing = [name for name in names if name not in figures or not np.isfinite(figures[name])]
    if missing:
        raise RunError(f"run {run} gave no {', '.join(missing)}")
    return [figures[name] for name in names]


# --------------------------------------------------------------------------
# Comparator runs
# --------------------------------------------------------------------------
def fine_noise(corner):
    """Input-referred noise of the fine comparator (V rms), a .noise estimate."""
    body = inline(ROOT / "tb/blocks/finecmp_noise.sp")
    figures = run_ngspice(deck("* fine comparator noise for the model", corner, body),
                          corner.folder / "noise", "finecmp_noise")
    noise_mv, failed = need(figures, ["noise_mv_rms", "failed_meas"], "finecmp_noise")
    if failed != 0:
        raise RunError("finecmp_noise: a measure of the integration window failed")
    return noise_mv * 1e-3


@dataclass
class Trips:
    """Comparator trip points from the search decks, one mismatch draw an instance.

    A comparator says "higher" when its differential input (inp - inn) lies
    above its trip point.
    """
    coarse_raw: np.ndarray       # (n,) StrongARM trip points at their own inputs (V)
    fine_cm: np.ndarray          # (3,) top-plate common modes, ascending (V)
    fine: np.ndarray             # (n, 3) fine comparator trip points, columns as fine_cm (V)
    cpu_s: float                 # ngspice CPU of both runs


TRIP_COUNT_MIN = 20
FINE_POINTS    = 3
# Both searches start at 12.8 mV and halve over ten decisions, so they end
# on odd multiples of 25 uV up to 25.575 mV. A search that ends there may
# have run into its end.
SEARCH_EDGE_V  = 25.55e-3

TRIP_NAME = re.compile(r"(?i)^\s*(coarse\d+|fine\d+_\d+|cm\d+)\b")
TRIP_LINE = re.compile(r"^\s*([a-z]+\d+(?:_\d+)?)\s*=\s*(\S+)\s*$")
FAILED_MEASURE = re.compile(r"(?im)^.*\bmeas\w*\b.*\bfailed\b.*$")


def trip_figures(log, run):
    """Every trip-point figure that a search run printed, by name.

    A failed measure, an ngspice error, a repeated name or a trip-point line
    that cannot be read raises RunError.
    """
    failure = FAILURE.search(log) or FAILED_MEASURE.search(log)
    if failure:
        line = log[failure.start():].split("\n", 1)[0]
        raise RunError(f"{run}: {line.strip()[:160]}")
    figures = {}
    for line in log.split("\n"):
        if not TRIP_NAME.match(line):
            continue
        match = TRIP_LINE.match(line.lower())
        try:
            value = float(match[2]) if match else float("nan")
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise RunError(f"{run}: unreadable line {line.strip()[:80]!r}")
        if match[1] in figures:
            raise RunError(f"{run}: {match[1]} printed twice")
        figures[match[1]] = value
    return figures


def _inside_search(trips, run):
    outside = np.abs(trips) > SEARCH_EDGE_V
    if np.any(outside):
        worst = trips.flat[np.argmax(np.abs(trips))]
        raise RunError(f"{run}: a trip point at {worst * 1e3:.2f} mV ran into the end of the search")
    return trips


def coarse_trips(figures, run="trips_strongarm"):
    """StrongARM trip points (n,) from coarse0, coarse1, ..."""
    count = sum(1 for name in figures if re.fullmatch(r"coarse\d+", name))
    if count < TRIP_COUNT_MIN:
        raise RunError(f"{run}: {count} StrongARM trip points, {TRIP_COUNT_MIN} needed")
    trips = np.array(need(figures, [f"coarse{index}" for index in range(count)], run))
    return _inside_search(trips, run)


def fine_trips(figures, run="trips_finecmp"):
    """Common modes (3,) ascending and fine trip points (n, 3) in their order."""
    count = sum(1 for name in figures if re.fullmatch(r"fine\d+_0", name))
    if count < TRIP_COUNT_MIN:
        raise RunError(f"{run}: {count} fine comparator trip points, {TRIP_COUNT_MIN} needed")
    extra = [name for name in figures if re.fullmatch(r"fine\d+_\d+", name)
             and int(name.split("_")[1]) >= FINE_POINTS]
    if extra:
        raise RunError(f"{run}: {extra[0]} has no common mode")
    common = np.array(need(figures, [f"cm{point}" for point in range(FINE_POINTS)], run))
    names = [[f"fine{index}_{point}" for point in range(FINE_POINTS)] for index in range(count)]
    trips = np.array(need(figures, sum(names, []), run)).reshape(count, FINE_POINTS)
    order = np.argsort(common)
    if np.any(np.diff(common[order]) <= 0):
        raise RunError(f"{run}: the common modes {common} are not distinct")
    return common[order], _inside_search(trips[:, order], run)


def _search_run(corner, bench, seed, mismatch):
    """Log and ngspice CPU (s) of one search deck at this corner."""
    body = inline(ROOT / "tb" / "blocks" / f"{bench}.sp")
    text = deck(f"* {bench} for the model", corner, body, mismatch=mismatch)
    text, count = re.subn(r"(?m)^(\.option\s+seed=)\d+", rf"\g<1>{seed}", text)
    if count != 1:
        raise RunError(f"{corner.header} sets no seed")
    folder = corner.folder / "trips"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{bench}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"{bench}.log").write_text(log)
    if done.returncode != 0:
        raise RunError(f"ngspice run {bench} failed: exit status {done.returncode} (see {folder / bench}.log)")
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return log, cpu


def comparator_trips(corner, seed, mismatch=True):
    """Trip points of 24 StrongARMs at vcmc and of 20 fine comparators at three common modes.

    The two decks take seed and seed + 1, so that their draws are not
    repeated from one deck to the other.
    """
    coarse_log, coarse_cpu = _search_run(corner, "trips_strongarm", seed, mismatch)
    fine_log, fine_cpu = _search_run(corner, "trips_finecmp", seed + 1, mismatch)
    coarse = coarse_trips(trip_figures(coarse_log, "trips_strongarm"))
    common, fine = fine_trips(trip_figures(fine_log, "trips_finecmp"))
    return Trips(coarse, common, fine, coarse_cpu + fine_cpu)


# --------------------------------------------------------------------------
# Sampling and DAC settling runs
# --------------------------------------------------------------------------
def settled_figure(corner, bench, title, figure):
    """One figure of a block deck at this corner, refused if its measures failed.

    The bootstrap deck prints 1e3 and the residue deck 99 in place of a figure
    whose measures failed, so anything from 99 up is refused.
    """
    body = inline(ROOT / "tb" / "blocks" / f"{bench}.sp")
    figures = run_ngspice(deck(f"* {title} for the model", corner, body), corner.folder / bench, bench)
    (value,) = need(figures, [figure], bench)
    if not 0 <= value < 99:
        raise RunError(f"{bench}: {figure} = {value:g} is no settled figure")
    return value


def track_error(corner):
    """Bootstrap track error at 8.75 MHz after a fitted delay and gain (LSB, peak)."""
    return settled_figure(corner, "bootstrap", "bootstrap track error", "track_err_lsb")


def dac_residue(corner):
    """Worst DAC residue 1.2 ns after a switch edge (LSB)."""
    return settled_figure(corner, "cdac_drv", "DAC residue", "residue_lsb")


# --------------------------------------------------------------------------
# Top-plate load
# --------------------------------------------------------------------------
# Bench order of the switched groups: T1 on both sides, then every binary
# group one side a cycle, P before N. Each step is read between two fine
# clock edges, one cycle apart.
TOP_STEPS = [("both", "b_t1")] + [(place, node) for node in ("b16", "b8", "b4", "b2", "b1") for place in ("p", "n")]
# the thermometer paths after them, with the sides that switch (0 for P, 1 for N)
TOP_PATHS = [(0, (0, 1)), (1, (0, 1)), (2, (0,)), (3, (0,)), (3, (0,))]
TOP_PATH_EDGES = 16
TOP_COLUMNS = {"b_t1": "bt1", "b_t2": "bt2", "b_t3": "bt3", "b16": "b16", "b8": "b8", "b4": "b4", "b2": "b2", "b1": "b1"}
FINE_CLOCK_LINES = re.compile(r"(?im)^X(fine|fine_set|fine_rst|bias)\s.*$")


@dataclass
class TopPlateLoad:
    """Top-plate capacitance to fixed nodes that the model's Side.parasitic takes (F)."""
    positive: float              # from the P side's binary steps, differential
    negative: float              # from the N side's binary steps, differential
    common: float                # from the T1 step on both sides, single-ended, mean of the sides
    array: float                 # the extracted array's own, from the netlist
    sampling_gain: float = 1.0   # held differential over the differential input before T1
    bootstrap: float = None      # added by the sampling switches, with parts only
    comparator: float = None     # added by the fine comparator, with parts only
    cpu_s: float = 0.0
    thermometer: np.ndarray = None   # (2, 7) P and N load of the thermometer step at k = -3..3
    thermometer_slope: np.ndarray = None   # (2, 7) F per V of |x| about thermometer_input, k = +-3 only
    thermometer_input: np.ndarray = None   # (7,) V, |x| at which the thermometer load was taken

    @property
    def parasitic(self):
        return (self.positive + self.negative) / 2


def group_capacitances(side):
    """Group capacitance by bottom node (units and top-plate wiring), as the model counts it."""
    return {node: sum(side.units[node]) + side.wiring[node] for node in DAC_NODES}


def top_column(waves, name):
    """One vector of the top-plate run, refused when the run did not write it."""
    if name not in waves:
        raise RunError(f"the top-plate run wrote no {name}")
    return np.asarray(waves[name], dtype=float)


def fine_clock_edges(time, clock, vdd, count):
    """Rising fine clock edges; the bench must give exactly count of them."""
    edges = crossings(time, clock, vdd / 2, +1)
    if edges.size != count:
        raise RunError(f"the fine clock rose {edges.size} times, {count} expected")
    return edges


def step_instants(time, clock, vdd):
    """Fine clock edges of the first steps, with the instant one cycle ahead of the first.

    The thermometer paths that follow add TOP_PATH_EDGES edges.
    """
    edges = fine_clock_edges(time, clock, vdd, len(TOP_STEPS) + TOP_PATH_EDGES)[:len(TOP_STEPS)]
    return np.concatenate([[edges[0] - (edges[1] - edges[0])], edges])


def thermometer_paths(waves, vdd, groups, dummy):
    """Top-plate steps of the thermometer paths k = 0..3, each read at the fine clock edges around it.

    Returns (input, held, dVp, dVn, Qp, Qn) for each path, in the order in
    which bt1_p falls (k = 0, 1, 2, 3).
    """
    def get(name):
        return top_column(waves, name)

    time = get("time")
    edges = fine_clock_edges(time, get("fine_clk"), vdd, len(TOP_STEPS) + TOP_PATH_EDGES)
    bottom = get("bt1_p")
    falls = crossings(time, bottom, (np.max(bottom) + np.min(bottom)) / 2, -1)
    if falls.size != len(TOP_PATHS):
        raise RunError(f"bt1_p fell {falls.size} times, {len(TOP_PATHS)} expected")
    paths = []
    for fall in falls:
        earlier, later = edges[edges < fall], edges[edges > fall]
        before = earlier[-1] if earlier.size else fall - (edges[1] - edges[0]) / 2
        if later.size == 0:
            raise RunError(f"no fine clock edge after the thermometer step at {fall * 1e9:.1f} ns")
        after = later[0]

        def at(name, instant):
            return float(np.interp(instant, time, get(name)))

        applied = at("vinp", before) - at("vinn", before)
        held = at("topp", before) - at("topn", before)
        row = [applied, held]
        steps, charges = [], []
        for place in ("p", "n"):
            steps.append(at(f"top{place}", after) - at(f"top{place}", before))
            charge = dummy * (at("vrefp", after) - at("vrefp", before))
            for node in DAC_NODES:
                column = f"{TOP_COLUMNS[node]}_{place}"
                charge += groups[node] * (at(column, after) - at(column, before))
            charges.append(charge)
        paths.append(row + steps + charges)
    return np.array(paths)


def thermometer_loads(paths, array, binary):
    """Top-plate load (2, 7) of each side's thermometer step at k = -3..3 (F).

    A side that switches at k takes Q / dV less the array; a side that does
    not switch takes the binary load, which its later steps see. Negative k
    mirrors positive k between the sides, and k = 0 keeps each side's own.
    """
    paths = np.asarray(paths, dtype=float)
    if paths.shape != (len(TOP_PATHS), 6) or not np.all(np.isfinite(paths)):
        raise RunError(f"the thermometer paths must be {len(TOP_PATHS)} rows of six finite values")
    loads = np.full((2, 7), float(binary))
    seen = set()
    for (k, switched), (_, _, step_p, step_n, charge_p, charge_n) in zip(TOP_PATHS, paths):
        if k in seen:
            continue
        seen.add(k)
        for side, step, charge in ((0, step_p, charge_p), (1, step_n, charge_n)):
            if side not in switched:
                continue
            # A side that switches alone drags the other plate along through
            # the comparator, so its load is taken from the differential step.
            if len(switched) == 1:
                step = step - (step_n if side == 0 else step_p)
            if charge * step <= 0:
                raise RunError(f"the top plate of path k = {k} did not follow its switched groups")
            loads[side, 3 + k] = charge / step - array
            if k != 0:
                loads[1 - side, 3 - k] = loads[side, 3 + k]
    return loads


def held_gain(waves, vdd):
    """Differential top-plate voltage over the differential input, held, before T1 switches."""
    names = ["time", "fine_clk", "topp", "topn", "vinp", "vinn"]
    missing = [name for name in names if name not in waves]
    if missing:
        raise RunError(f"the top-plate run wrote no {', '.join(missing)}")
    time = np.asarray(waves["time"], dtype=float)
    before = step_instants(time, np.asarray(waves["fine_clk"], dtype=float), vdd)[0]
    held, applied = (np.interp(before, time, waves[plus]) - np.interp(before, time, waves[minus])
                     for plus, minus in (("topp", "topn"), ("vinp", "vinn")))
    if abs(applied) < 1e-4:
        raise RunError(f"the differential input is {applied * 1e3:.3f} mV, too small for a gain")
    return held / applied


def step_table(waves, vdd, groups, dummy):
    """Top-plate steps and switched charges of each bench step.

    Returns arrays (steps,) of the P and N top-plate steps (V) and the charge
    that every bottom plate and the dummy moved on each side, sum C dV (C).
    The first edge of the fine clock comes one cycle after T1 switched, so
    the voltages before T1 are taken one cycle ahead of it.
    """
    def get(name):
        return top_column(waves, name)

    time = get("time")
    instants = step_instants(time, get("fine_clk"), vdd)

    def steps(name):
        values = np.interp(instants, time, get(name))
        return np.diff(values)

    top = {place: steps(f"top{place}") for place in ("p", "n")}
    rail = steps("vrefp")
    charge = {}
    for place in ("p", "n"):
        total = dummy * rail
        for node in DAC_NODES:
            total = total + groups[node] * steps(f"{TOP_COLUMNS[node]}_{place}")
        charge[place] = total
    return top["p"], top["n"], charge["p"], charge["n"]


def effective_totals(top_p, top_n, charge_p, charge_n):
    """Whole top-plate capacitance of each side from the steps (F).

    The binary steps fit dVp - dVn = Qp / Cp - Qn / Cn in least squares,
    so a step that one side's switching couples into the other's top plate
    counts as the model will see it. The T1 step gives each side's
    single-ended Q / dV.
    """
    arrays = [np.asarray(values, dtype=float) for values in (top_p, top_n, charge_p, charge_n)]
    if any(values.shape != (len(TOP_STEPS),) or not np.all(np.isfinite(values)) for values in arrays):
        raise RunError(f"the top-plate steps must be {len(TOP_STEPS)} finite values a column")
    top_p, top_n, charge_p, charge_n = arrays
    design = np.stack([charge_p[1:], -charge_n[1:]], axis=1)
    (inverse_p, inverse_n), *_ = np.linalg.lstsq(design, top_p[1:] - top_n[1:], rcond=None)
    if inverse_p <= 0 or inverse_n <= 0 or top_p[0] == 0 or top_n[0] == 0:
        raise RunError("the top plates did not follow the switched groups")
    common = (charge_p[0] / top_p[0] + charge_n[0] / top_n[0]) / 2
    return 1 / inverse_p, 1 / inverse_n, common


def thermometer_slopes(paths, array):
    """Change of the thermometer load with the input within k = +-3 (F per V of |x|), and the inputs it is taken from.

    k = 3 spans a quarter of the input range, over which the top plate that
    switches starts from 0.81 to 1.0 V, so its load is taken at two inputs
    and interpolated. Returns slopes (2, 7) and reference inputs (7,), both
    zero except at k = +-3.
    """
    paths = np.asarray(paths, dtype=float)
    rows = [index for index, (k, _) in enumerate(TOP_PATHS) if k == 3]
    slopes, inputs = np.zeros((2, 7)), np.zeros(7)
    (first, second) = rows
    loads = []
    for index in rows:
        _, _, step_p, step_n, charge_p, _ = paths[index]
        step = step_p - step_n
        if charge_p * step <= 0:
            raise RunError("the top plate of path k = 3 did not follow its switched groups")
        loads.append(charge_p / step - array)
    span = abs(paths[second, 0]) - abs(paths[first, 0])
    if not span > 0:
        raise RunError("the two k = 3 paths must take rising inputs")
    slopes[0, 6] = slopes[1, 0] = (loads[1] - loads[0]) / span
    inputs[6] = inputs[0] = abs(paths[first, 0])
    return slopes, inputs


def _top_load_run(corner, side, name, text):
    figures, cpu = run_timed(text, corner.folder / name, name)
    try:
        waves = read_waves(corner.folder / name / "top_load.txt")
    except BenchDataError as error:
        raise RunError(f"{name}: {error}") from None
    groups = group_capacitances(side)
    array = sum(groups.values()) + side.dummy
    totals = effective_totals(*step_table(waves, corner.vdd, groups, side.dummy))
    loads = [total - array for total in totals]
    paths = thermometer_paths(waves, corner.vdd, groups, side.dummy)
    thermometer = (thermometer_loads(paths, array, np.mean(loads[:2])),) + thermometer_slopes(paths, array)
    return loads, held_gain(waves, corner.vdd), thermometer, cpu


def top_plate_load(corner, caps, side=None, parts=False):
    """Top-plate capacitance to fixed nodes, per side, from a run at this corner.

    side is the netlist's array (read_array) and is read here when None.
    With parts, a second run without the fine comparator splits the load.
    """
    if side is None:
        side = read_array(corner.netlist, caps)
    body = inline(ROOT / "tb/blocks/top_load.sp")
    (positive, negative, common), gain, thermometer, cpu = _top_load_run(
        corner, side, "top_load", deck("* top-plate load for the model", corner, body))
    load = TopPlateLoad(positive, negative, common, side.parasitic, gain, cpu_s=cpu, thermometer=thermometer[0],
                        thermometer_slope=thermometer[1], thermometer_input=thermometer[2])
    if parts:
        bare, count = FINE_CLOCK_LINES.subn("", body)
        if count != 4:
            raise RunError("top_load.sp no longer holds the fine comparator, its latch and its bias as expected")
        (alone_p, alone_n, _), _, _, cpu = _top_load_run(
            corner, side, "top_load_bare", deck("* top-plate load without the fine comparator", corner, bare))
        alone = (alone_p + alone_n) / 2
        load.bootstrap = alone - side.parasitic
        load.comparator = load.parasitic - alone
        load.cpu_s += cpu
    return load


# --------------------------------------------------------------------------
# Coarse path
# --------------------------------------------------------------------------
# Pair i compares the input with a tap difference, (plus tap, minus tap).
COARSE_TAPS = [("t3", "t13"), ("t5", "t11"), ("t7", "t9"), ("t9", "t7"), ("t11", "t5"), ("t13", "t3")]
COARSE_LEVELS_LSB = np.array([-80, -48, -16, 16, 48, 80])
COARSE_SAMPLES = 4               # the first charges the boost capacitors and is not judged
COARSE_NEAR_LSB = 16


@dataclass
class CoarseErrors:
    attenuation: float           # StrongARM input over converter input, near mid-scale
    tap_trip: np.ndarray         # (6,) V at the converter input, -80..80 LSB; positive moves a threshold up
    sample_error: float          # V, largest coarse sample less the DAC's, near each pair's threshold
    strongarm_noise: float       # V rms at the StrongARM input
    cpu_s: float


def coarse_table(waves, vdd):
    """Voltages at each judged coarse decision: DAC sample, tap differences and pair inputs.

    Returns the DAC sample (samples,), the tap differences (samples, 6) and
    the pair inputs cp - cn (samples, 6), read at the rising coarse clock.
    """
    names = ["time", "coarse_clk", "topp", "topn"] + [f"t{tap}" for tap in (3, 5, 7, 9, 11, 13)] + \
            [f"c{side}{index}" for side in "pn" for index in range(6)]
    missing = [name for name in names if name not in waves]
    if missing:
        raise RunError(f"the coarse run wrote no {', '.join(missing)}")
    time = np.asarray(waves["time"], dtype=float)
    clock = np.asarray(waves["coarse_clk"], dtype=float)
    above = clock > vdd / 2
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size != COARSE_SAMPLES:
        raise RunError(f"the coarse clock rose {index.size} times, {COARSE_SAMPLES} expected")
    rise = time[index] + (vdd / 2 - clock[index]) * (time[index + 1] - time[index]) / (clock[index + 1] - clock[index])
    instants = rise[1:]

    def at(name):
        return np.interp(instants, time, waves[name])

    dac = at("topp") - at("topn")
    taps = np.stack([at(plus) - at(minus) for plus, minus in COARSE_TAPS], axis=1)
    pairs = np.stack([at(f"cp{index}") - at(f"cn{index}") for index in range(6)], axis=1)
    return dac, taps, pairs


def coarse_figures(dac, taps, pairs, vref):
    """Attenuation, tap trip points and sample error from the decision table.

    Pairs 2 and 3 see the same input through thresholds two tap steps apart,
    so their difference over that step is the attenuation, as in coarse.sp;
    it is taken at the sample nearest mid-scale. A pair's sample error is
    its input over the attenuation less the DAC sample less its threshold,
    counted within 16 LSB of that threshold, where its sign is decided.
    """
    dac, taps, pairs = (np.asarray(values, dtype=float) for values in (dac, taps, pairs))
    if dac.ndim != 1 or taps.shape != (dac.size, 6) or pairs.shape != (dac.size, 6) or dac.size == 0:
        raise RunError("the coarse table must hold six taps and six pairs for each sample")
    if not (np.all(np.isfinite(dac)) and np.all(np.isfinite(taps)) and np.all(np.isfinite(pairs))):
        raise RunError("the coarse table holds values that are not finite")
    lsb = 2 * vref / 256
    middle = int(np.argmin(np.abs(dac)))
    step = taps[middle, 3] - taps[middle, 2]
    if step <= 0:
        raise RunError("the -16 and +16 LSB thresholds are not in order")
    attenuation = (pairs[middle, 2] - pairs[middle, 3]) / step
    if not 0 < attenuation < 1:
        raise RunError(f"the coarse attenuation {attenuation:.3f} is outside 0..1")
    trip = np.mean(taps, axis=0) - COARSE_LEVELS_LSB * lsb
    near = np.abs(dac[:, None] - taps) <= COARSE_NEAR_LSB * lsb
    if not np.any(near):
        raise RunError("no sample fell within 16 LSB of a coarse threshold")
    error = pairs / attenuation - (dac[:, None] - taps)
    return attenuation, trip, float(np.max(np.abs(error[near])))


def strongarm_noise(corner):
    """Input-referred noise of one StrongARM (V rms), a .noise estimate."""
    body = inline(ROOT / "tb/blocks/strongarm_noise.sp")
    figures, cpu = run_timed(deck("* StrongARM noise for the model", corner, body),
                             corner.folder / "strongarm_noise", "strongarm_noise")
    noise_mv, failed = need(figures, ["noise_mv_rms", "failed_meas"], "strongarm_noise")
    if failed != 0:
        raise RunError("strongarm_noise: a measure of the integration window failed")
    return noise_mv * 1e-3, cpu


def coarse_errors(corner, caps=None):
    """Coarse-path errors at this corner from a short flash run and the StrongARM noise deck.

    caps is taken for a like call with the other parameter runs; the coarse
    capacitors act only through the simulated attenuation.
    """
    body = inline(ROOT / "tb/blocks/coarse_errors.sp")
    _, cpu = run_timed(deck("* coarse path for the model", corner, body), corner.folder / "coarse_errors", "coarse_errors")
    try:
        waves = read_waves(corner.folder / "coarse_errors" / "coarse_errors.txt")
    except BenchDataError as error:
        raise RunError(f"coarse_errors: {error}") from None
    attenuation, trip, sample = coarse_figures(*coarse_table(waves, corner.vdd), corner.vref)
    noise, noise_cpu = strongarm_noise(corner)
    return CoarseErrors(attenuation, trip, sample, noise, cpu + noise_cpu)
