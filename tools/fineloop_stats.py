#!/usr/bin/env python3
# ==========================================================================
# fineloop_stats.py: fine-loop offset, kick and decision statistics
# ==========================================================================
"""Collect the figures of fine-loop runs and print them per run and over runs.

Takes signoff sim output folders (or single run folders) and reads every
spec/fineloop/*/run.log below them. Exits non-zero if a figure is missing or
unparsed, a measure failed, or a threshold search ran off its range.
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURES = ["offset_hi_mv", "offset_lo_mv", "offset_change_mv", "bracket_hi_mv",
           "bracket_lo_mv", "cm_hi_v", "cm_lo_v", "kick_diff_mv", "kick_diff_fc",
           "kick_cm_mv", "decision_1mv_ns", "overdrive_min_mv", "wrong_1mv",
           "search_clipped", "vbp_drift_mv", "failed_meas"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run_logs(folders):
    logs = []
    for folder in map(Path, folders):
        if (folder / "run.log").is_file():
            logs.append(folder / "run.log")
        else:
            logs.extend(sorted(folder.glob("spec/fineloop/*/run.log")))
    return logs


def read_figures(log):
    found, unparsed, errors = {}, set(), []
    for line in log.read_text(errors="replace").splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if name not in FIGURES:
            continue
        if not re.fullmatch(NUMBER, value.strip()):
            errors.append(f"{log}: {name} unparsed: {value.strip()!r}")
            unparsed.add(name)
            continue
        found[name] = float(value)
    errors += [f"{log}: {name} missing" for name in FIGURES if name not in found.keys() | unparsed]
    if not errors and found["failed_meas"] != 0:
        errors.append(f"{log}: {found['failed_meas']:g} measures failed")
    if not errors and found["search_clipped"] != 0:
        errors.append(f"{log}: threshold search clipped")
    return found, errors


def spread(values):
    return statistics.stdev(values) if len(values) > 1 else float("nan")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args()

    logs = run_logs(args.folders)
    if not logs:
        sys.exit("no fineloop run.log found")
    runs, errors = {}, []
    for log in logs:
        figures, problems = read_figures(log)
        errors += problems
        runs[log.parent.name] = figures
    if errors:
        sys.exit("\n".join(errors))

    # per run
    print(f"{'run':<20} {'off_hi':>8} {'off_lo':>8} {'change':>8} {'kick_mv':>8} "
          f"{'kick_fc':>8} {'kick_cm':>8} {'dec_ns':>8} {'od_min':>8} {'wrong':>6} "
          f"{'cm_hi':>7} {'cm_lo':>7}")
    for name, run in runs.items():
        change = run["offset_hi_mv"] - run["offset_lo_mv"]
        print(f"{name:<20} {run['offset_hi_mv']:8.3f} {run['offset_lo_mv']:8.3f} {change:8.3f} "
              f"{run['kick_diff_mv']:8.3f} {run['kick_diff_fc']:8.3f} {run['kick_cm_mv']:8.3f} "
              f"{run['decision_1mv_ns']:8.3f} {run['overdrive_min_mv']:8.3f} {run['wrong_1mv']:6.0f} "
              f"{run['cm_hi_v']:7.3f} {run['cm_lo_v']:7.3f}")

    # over runs
    high = [run["offset_hi_mv"] for run in runs.values()]
    low = [run["offset_lo_mv"] for run in runs.values()]
    change = [h - l for h, l in zip(high, low)]
    print(f"runs                   {len(runs)}")
    print(f"offset_hi_mean_mv      {statistics.mean(high):.3f}")
    print(f"offset_hi_sigma_mv     {spread(high):.3f}")
    print(f"offset_lo_mean_mv      {statistics.mean(low):.3f}")
    print(f"offset_lo_sigma_mv     {spread(low):.3f}")
    print(f"offset_change_max_mv   {max(map(abs, change)):.3f}")
    print(f"offset_change_mean_mv  {statistics.mean(change):.3f}")
    print(f"offset_change_sigma_mv {spread(change):.3f}")
    print(f"kick_diff_max_mv       {max(run['kick_diff_mv'] for run in runs.values()):.3f}")
    print(f"kick_diff_max_fc       {max(run['kick_diff_fc'] for run in runs.values()):.3f}")
    print(f"kick_cm_max_mv         {max(run['kick_cm_mv'] for run in runs.values()):.3f}")
    print(f"decision_1mv_max_ns    {max(run['decision_1mv_ns'] for run in runs.values()):.3f}")
    print(f"overdrive_min_mv       {min(run['overdrive_min_mv'] for run in runs.values()):.3f}")
    print(f"wrong_1mv_total        {sum(run['wrong_1mv'] for run in runs.values()):.0f}")


if __name__ == "__main__":
    main()
