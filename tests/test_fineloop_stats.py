# ==========================================================================
# test_fineloop_stats.py: fine-loop statistics script
# ==========================================================================
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "fineloop_stats.py"

spec = importlib.util.spec_from_file_location("fineloop_stats", SCRIPT)
stats = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stats)


def write_run(folder, name, **changes):
    figures = {figure: 0.0 for figure in stats.FIGURES}
    figures.update(offset_hi_mv=1.0, offset_lo_mv=1.0, decision_1mv_ns=0.45, cm_hi_v=0.3, cm_lo_v=-0.02)
    figures.update(changes)
    run = folder / "spec" / "fineloop" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    return run / "run.log"


def run_script(*folders):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)], capture_output=True, text=True)


def summary(output):
    return {line.split()[0]: float(line.split()[1]) for line in output.splitlines()
            if len(line.split()) == 2}


@pytest.mark.parametrize("first, second", [((4.0, -1.0), (0.0, 2.0)), ((0.0, 2.0), (4.0, -1.0))])
def test_statistics_pick_the_largest_change_in_either_order(tmp_path, first, second):
    write_run(tmp_path, "typ_sample_1", offset_hi_mv=first[0], offset_lo_mv=first[1])
    write_run(tmp_path, "typ_sample_2", offset_hi_mv=second[0], offset_lo_mv=second[1])
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = summary(done.stdout)
    assert figures["offset_change_max_mv"] == pytest.approx(5.0)
    assert figures["offset_hi_mean_mv"] == pytest.approx(2.0)
    assert figures["offset_hi_sigma_mv"] == pytest.approx(2.828, abs=1e-3)
    assert figures["offset_lo_mean_mv"] == pytest.approx(0.5)


def test_a_missing_figure_fails(tmp_path):
    log = write_run(tmp_path, "typ")
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("kick_diff_mv")))
    done = run_script(tmp_path)
    assert done.returncode != 0 and "kick_diff_mv missing" in done.stderr


def test_a_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "typ", offset_hi_mv="nan")
    done = run_script(tmp_path)
    assert done.returncode != 0 and "unparsed" in done.stderr


def test_a_failed_measure_fails(tmp_path):
    write_run(tmp_path, "typ", failed_meas=1)
    assert run_script(tmp_path).returncode != 0


def test_no_run_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0
