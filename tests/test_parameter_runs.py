# ==========================================================================
# test_parameter_runs.py: top-plate load, run corners and coarse errors
# ==========================================================================
import numpy as np
import pytest

from sopsar import blockruns, post_sine
from test_post import AMPLITUDE, FREQUENCY, LAG, PERIOD, CYCLES, PHASE, START, ideal_codes, write_model_files

LSB = 2.0 / 256


# --------------------------------------------------------------------------
# Corner of a deck bench's run
# --------------------------------------------------------------------------
RUN_HEADER = [
    "* run at tt, 1.2 V, 27 C",
    ".lib /kit/cornerMOSlv.lib mos_tt",
    ".lib /kit/cornerCAP.lib cap_typ",
    ".option seed=1 method=trap reltol=1e-3",
    ".temp 27",
    ".param vdd=1.2",
]


def run_environment(folder, **changes):
    environ = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "typ", "SIGNOFF_PROCESS": "tt",
               "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_VREFP": "1.0", "SIGNOFF_VREFN": "0.25",
               "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_HEADER": str(folder / "header.spice")}
    environ.update(changes)
    return environ


def write_run(folder, include=".include cells.spice"):
    (folder / "run.sp").write_text("\n".join(RUN_HEADER + [include, ".param fin = 8.75e6", "Xadc a b sopsar", ""]))
    (folder / "cells.spice").write_text(".subckt cdac top\n.ends cdac\n")


def test_corner_of_a_run_takes_the_header_ahead_of_the_cells(tmp_path):
    write_run(tmp_path)
    corner = blockruns.corner_of_run(run_environment(tmp_path))
    assert corner.folder == tmp_path / "model" and corner.folder.is_dir()
    assert corner.header.read_text().split("\n")[:-1] == RUN_HEADER
    assert corner.netlist == tmp_path / "cells.spice"
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("typ", "tt", 1.2, 27.0)
    assert corner.vref == pytest.approx(0.75)


@pytest.mark.parametrize("include", [".include cells.sp", "* .include cells.spice"])
def test_a_run_without_its_cells_line_fails(tmp_path, include):
    write_run(tmp_path, include)
    with pytest.raises(blockruns.RunError, match="cells.spice"):
        blockruns.corner_of_run(run_environment(tmp_path))


def test_a_run_without_a_mos_corner_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "run.sp").read_text().replace("cornerMOSlv", "cornerRES")
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(blockruns.RunError, match="MOS corner"):
        blockruns.corner_of_run(run_environment(tmp_path))


@pytest.mark.parametrize("changes", [{"SIGNOFF_CORNER": ""}, {"SIGNOFF_VDD": "1.2 V"}, {"SIGNOFF_DIR": "/nowhere"}])
def test_a_garbled_run_environment_fails(tmp_path, changes):
    write_run(tmp_path)
    with pytest.raises(blockruns.RunError):
        blockruns.corner_of_run(run_environment(tmp_path, **changes))


# --------------------------------------------------------------------------
# Top-plate load
# --------------------------------------------------------------------------
GROUPS = {"b_t1": 160e-15, "b_t2": 160e-15, "b_t3": 160e-15, "b16": 80e-15,
          "b8": 40e-15, "b4": 20e-15, "b2": 10e-15, "b1": 5e-15}
DUMMY = 5e-15
ARRAY = sum(GROUPS.values()) + DUMMY
VDD = 1.2


PATHS_START = 70e-9
# switch instant (half a cycle ahead of a fine clock edge), k, input and the groups of each side
PATHS = [(80e-9, 1, 0.25, ("b_t1", "b_t2"), ("b_t1",)),
         (100e-9, 2, 0.5, ("b_t1", "b_t2"), ()),
         (120e-9, 3, 0.75, ("b_t1", "b_t2", "b_t3"), ()),
         (140e-9, 3, 0.9, ("b_t1", "b_t2", "b_t3"), ())]


def add_paths(columns, top, time, paths):
    """Thermometer paths after PATHS_START, with the given load of each side (F) by path index."""
    for index, (switch, k, x, groups_p, groups_n) in enumerate(PATHS):
        start = switch - 15e-9 if index else PATHS_START
        inside = (time >= start) & ((time < switch + 5e-9) if index < len(PATHS) - 1 else True)
        after = inside & (time >= switch)
        load_p, load_n = paths.get(index, (0.0, 0.0))
        for place, sign, switched, load in (("p", 1, groups_p, load_p), ("n", -1, groups_n, load_n)):
            top[place][inside] = 0.5 + sign * x / 2
            for node in blockruns.DAC_NODES:
                columns[f"{blockruns.TOP_COLUMNS[node]}_{place}"][inside] = 1.0
            for node in switched:
                columns[f"{blockruns.TOP_COLUMNS[node]}_{place}"][after] = 0.0
                top[place][after] -= GROUPS[node] / (ARRAY + load)
        columns["vinp"][inside] = 0.5 + x / 2
        columns["vinn"][inside] = 0.5 - x / 2


def bench_waves(parasitic_p, parasitic_n, coupling=0.0, gain=1.0, drop=None, paths=None):
    """Top-plate run of known totals: every step lands half a cycle ahead of a fine clock edge.

    coupling moves the other top plate by that share of a side's own step.
    """
    total = {"p": ARRAY + parasitic_p, "n": ARRAY + parasitic_n}
    time = np.arange(0, 150e-9, 10e-12)
    edges = 12.5e-9 + 5e-9 * np.arange(len(blockruns.TOP_STEPS) + blockruns.TOP_PATH_EDGES)
    clock = np.zeros_like(time)
    for edge in edges:
        clock += VDD * ((time >= edge) & (time < edge + 2.5e-9))
    columns = {"time": time, "fine_clk": clock, "vrefp": np.ones_like(time),
               "vinp": np.full_like(time, 0.5 + 0.05), "vinn": np.full_like(time, 0.5 - 0.05)}
    top = {"p": np.full_like(time, 0.5 + gain * 0.05), "n": np.full_like(time, 0.5 - gain * 0.05)}
    for place in "pn":
        for node in blockruns.DAC_NODES:
            columns[f"{blockruns.TOP_COLUMNS[node]}_{place}"] = np.ones_like(time)
    for edge, (where, node) in zip(edges, blockruns.TOP_STEPS):
        after = (time >= edge - 2.5e-9) & (time < PATHS_START)
        sides = "pn" if where == "both" else where
        for place in sides:
            columns[f"{blockruns.TOP_COLUMNS[node]}_{place}"][after] = 0.0
            step = -GROUPS[node] / total[place]
            top[place][after] += step
            if where != "both":
                other = "n" if place == "p" else "p"
                top[other][after] += coupling * step
    add_paths(columns, top, time, paths or {})
    columns["topp"], columns["topn"] = top["p"], top["n"]
    if drop:
        columns.pop(drop)
    return columns


@pytest.mark.parametrize("parasitic", [30e-15, -4e-15])
def test_top_plate_load_of_known_totals(parasitic):
    waves = bench_waves(parasitic, parasitic + 2e-15)
    top_p, top_n, charge_p, charge_n = blockruns.step_table(waves, VDD, GROUPS, DUMMY)
    assert charge_p[0] == pytest.approx(-GROUPS["b_t1"]) and charge_n[1] == pytest.approx(0.0, abs=1e-20)
    assert top_p[1] == pytest.approx(-GROUPS["b16"] / (ARRAY + parasitic))
    positive, negative, common = blockruns.effective_totals(top_p, top_n, charge_p, charge_n)
    assert positive - ARRAY == pytest.approx(parasitic, abs=1e-18)
    assert negative - ARRAY == pytest.approx(parasitic + 2e-15, abs=1e-18)
    assert common - ARRAY == pytest.approx(parasitic + 1e-15, abs=1e-18)


def test_coupling_to_the_other_plate_counts_as_load():
    # a step that drags the other plate 1 % along looks 1 % smaller to the comparator
    waves = bench_waves(20e-15, 20e-15, coupling=0.01)
    positive, negative, _ = blockruns.effective_totals(*blockruns.step_table(waves, VDD, GROUPS, DUMMY))
    assert positive == pytest.approx((ARRAY + 20e-15) / 0.99, rel=1e-9)
    assert negative == pytest.approx((ARRAY + 20e-15) / 0.99, rel=1e-9)


@pytest.mark.parametrize("gain", [0.99, 1.01])
def test_held_gain(gain):
    assert blockruns.held_gain(bench_waves(20e-15, 20e-15, gain=gain), VDD) == pytest.approx(gain)


@pytest.mark.parametrize("drop", ["b8_n", "topp", "fine_clk"])
def test_top_plate_run_without_a_vector_fails(drop):
    with pytest.raises(blockruns.RunError):
        blockruns.step_table(bench_waves(20e-15, 20e-15, drop=drop), VDD, GROUPS, DUMMY)


def test_top_plate_run_with_a_missing_clock_edge_fails():
    waves = bench_waves(20e-15, 20e-15)
    waves["fine_clk"][waves["time"] > 60e-9] = 0.0
    with pytest.raises(blockruns.RunError, match="fine clock rose"):
        blockruns.step_table(waves, VDD, GROUPS, DUMMY)


@pytest.mark.parametrize("load", [30e-15, -4e-15])
def test_thermometer_loads_of_known_paths(load):
    known = {0: (load, load + 2e-15), 1: (load + 4e-15, 0.0), 2: (load + 6e-15, 0.0), 3: (load + 9e-15, 0.0)}
    waves = bench_waves(20e-15, 20e-15, paths=known)
    paths = blockruns.thermometer_paths(waves, VDD, GROUPS, DUMMY)
    np.testing.assert_allclose(paths[1:, 0], [0.25, 0.5, 0.75, 0.9])
    loads = blockruns.thermometer_loads(paths, ARRAY, 20e-15)
    # k = 0 switches T1 on both sides of the first steps, whose load is 20 fF
    np.testing.assert_allclose(loads[:, 3], [20e-15, 20e-15], atol=1e-19)
    np.testing.assert_allclose(loads[0, 4:], [load, load + 4e-15, load + 6e-15], atol=1e-19)
    np.testing.assert_allclose(loads[1, 4], load + 2e-15, atol=1e-19)
    # negative k mirrors the sides, and an unswitched side keeps the binary load
    np.testing.assert_allclose(loads[1, 2::-1], loads[0, 4:], atol=1e-19)
    np.testing.assert_allclose(loads[0, 2], loads[1, 4], atol=1e-19)
    assert loads[1, 5] == loads[0, 1] == 20e-15
    # within k = 3 the load moves by 3 fF over 0.15 V of input
    slopes, inputs = blockruns.thermometer_slopes(paths, ARRAY)
    assert slopes[0, 6] == pytest.approx(3e-15 / 0.15, rel=1e-6) and slopes[1, 0] == slopes[0, 6]
    assert inputs[6] == inputs[0] == pytest.approx(0.75)
    assert np.count_nonzero(slopes) == 2


def test_garbled_thermometer_paths_fail():
    waves = bench_waves(20e-15, 20e-15, paths={})
    paths = blockruns.thermometer_paths(waves, VDD, GROUPS, DUMMY)
    paths[2, 2] = np.nan
    with pytest.raises(blockruns.RunError):
        blockruns.thermometer_loads(paths, ARRAY, 20e-15)
    with pytest.raises(blockruns.RunError):
        blockruns.thermometer_loads(paths[:3], ARRAY, 20e-15)


def test_garbled_steps_fail():
    steps = [np.zeros(len(blockruns.TOP_STEPS))] * 4
    with pytest.raises(blockruns.RunError):
        blockruns.effective_totals(*steps)
    waves = bench_waves(20e-15, 20e-15)
    top_p, top_n, charge_p, charge_n = blockruns.step_table(waves, VDD, GROUPS, DUMMY)
    top_p[3] = np.nan
    with pytest.raises(blockruns.RunError, match="finite"):
        blockruns.effective_totals(top_p, top_n, charge_p, charge_n)


# --------------------------------------------------------------------------
# Model codes with the top-plate load
# --------------------------------------------------------------------------
def model_on_ideal_array(tmp_path, monkeypatch, parasitic, gain=1.0):
    monkeypatch.setenv("SIGNOFF_VREFP", "1.0")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.0")
    monkeypatch.setattr(blockruns, "corner_of_run", lambda environ=None: None)
    monkeypatch.setattr(blockruns, "top_plate_load", lambda corner, caps, side:
                        blockruns.TopPlateLoad(parasitic, parasitic, parasitic, 0.0, gain))
    write_model_files(tmp_path)
    codes = ideal_codes()
    sampled = START + PERIOD + np.arange(codes.size) * CYCLES * PERIOD
    params = {"amplitude": AMPLITUDE, "frequency": FREQUENCY, "phase": PHASE}
    return codes, post_sine.model_codes(post_sine.model_converter(tmp_path, 1.0), params, sampled, LAG)


def test_model_codes_follow_the_top_plate_load(tmp_path, monkeypatch):
    codes, unloaded = model_on_ideal_array(tmp_path, monkeypatch, 0.0)
    assert list(unloaded) == list(codes)

    # 5 % of load moves the crests out by about 0.05 * 114 codes
    _, loaded = model_on_ideal_array(tmp_path, monkeypatch, 0.05 * 128 * 5.14e-15)
    crest = int(np.argmax(np.abs(codes - 128)))
    assert abs(loaded[crest] - 128) - abs(codes[crest] - 128) in (5, 6, 7)

    # a held gain below one moves them back in
    _, weaker = model_on_ideal_array(tmp_path, monkeypatch, 0.0, gain=0.95)
    assert abs(weaker[crest] - 128) < abs(codes[crest] - 128)


# --------------------------------------------------------------------------
# Coarse path
# --------------------------------------------------------------------------
THRESHOLDS = np.array([-80, -48, -16, 16, 48, 80]) * LSB


def coarse_case(attenuation=0.28, trip=np.zeros(6), error=0.0):
    """DAC samples, tap differences and pair inputs of a coarse path with known errors."""
    dac = np.array([0.05, 0.375, -0.625])
    taps = np.tile(THRESHOLDS + trip, (dac.size, 1))
    pairs = attenuation * (dac[:, None] + error - taps)
    return dac, taps, pairs


def test_coarse_figures_of_an_ideal_path():
    attenuation, trip, sample = blockruns.coarse_figures(*coarse_case(), 1.0)
    assert attenuation == pytest.approx(0.28)
    assert trip == pytest.approx(np.zeros(6), abs=1e-12)
    assert sample == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_coarse_trip_and_sample_error_in_both_signs(sign):
    trip = sign * np.array([4e-3, 3e-3, 1e-3, -1e-3, -3e-3, -4e-3])
    attenuation, found, sample = blockruns.coarse_figures(*coarse_case(0.3, trip, sign * 6e-3), 1.0)
    assert attenuation == pytest.approx(0.3)
    assert found == pytest.approx(trip)
    assert sample == pytest.approx(6e-3)


def test_coarse_levels_follow_the_reference():
    dac, taps, pairs = coarse_case()
    _, trip, _ = blockruns.coarse_figures(dac, taps * 0.5, pairs, 0.5)
    assert trip == pytest.approx(np.zeros(6), abs=1e-12)


def test_coarse_without_a_sample_near_a_threshold_fails():
    dac, taps, pairs = coarse_case()
    with pytest.raises(blockruns.RunError, match="16 LSB"):
        blockruns.coarse_figures(np.array([0.9, -0.9, 0.8]), taps, pairs, 1.0)


@pytest.mark.parametrize("garble", ["shape", "nan", "order"])
def test_garbled_coarse_table_fails(garble):
    dac, taps, pairs = coarse_case()
    if garble == "shape":
        taps = taps[:, :5]
    elif garble == "nan":
        pairs[1, 2] = np.nan
    else:
        taps[0, 2], taps[0, 3] = taps[0, 3], taps[0, 2]
    with pytest.raises(blockruns.RunError):
        blockruns.coarse_figures(dac, taps, pairs, 1.0)


def test_coarse_run_without_a_pair_fails():
    time = np.linspace(0, 80e-9, 801)
    waves = {name: np.zeros_like(time) for name in ["time", "coarse_clk", "topp", "topn", "t3", "t5", "t7", "t9",
                                                    "t11", "t13"] + [f"cp{index}" for index in range(6)]}
    waves["time"] = time
    with pytest.raises(blockruns.RunError, match="cn0"):
        blockruns.coarse_table(waves, VDD)
