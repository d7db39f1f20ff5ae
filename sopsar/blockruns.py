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
    return CapModel(_number(area[1]), _number(perimeter[1]), _number(matching[1]) * 100)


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
                     r".*unable to open|.*undefined parameter|.*measure.*failed)")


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
