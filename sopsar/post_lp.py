# ==========================================================================
# post_lp.py: code deviation around lp changes
# ==========================================================================
"""Reads an lp_change bench's run folder and prints the largest code deviation.

The clock period changes within the run and stale conversions have no valid
pulse, so each code is paired with the last sampling edge at least one
conversion's latency before it. The reference is the median code of the
conversions before lp rises, warm-up left out; every code after the first
change is held to it.
"""

import sys
from pathlib import Path

import numpy as np

from sopsar.waves import (BenchDataError, codes_at, edges_and_strobes, paired_samples, read_params,
                          read_waves, run_post)


PARAMS = ["vdd", "lp_rise", "lp_fall", "latency_min", "after_change"]


def figures(folder):
    folder = Path(folder)
    params = read_params(folder / "params.txt", PARAMS)
    waves = read_waves(folder / "waves.txt")
    sampled, strobes = edges_and_strobes(waves, params["vdd"])
    edges = paired_samples(sampled, strobes, params["latency_min"])
    codes = codes_at(waves, strobes, params["vdd"])

    # segments by sampling time
    before = edges < params["lp_rise"]
    low_power = (edges >= params["lp_rise"]) & (edges < params["lp_fall"])
    after = edges >= params["lp_fall"]

    settled = codes[before]
    if settled.size == 0:
        raise BenchDataError("no settled conversion before lp rises")
    needed = int(params["after_change"])
    for name, mask in (("after lp rises", low_power), ("after lp falls", after)):
        if np.count_nonzero(mask) < needed:
            raise BenchDataError(f"{np.count_nonzero(mask)} valid codes {name}, {needed} needed")

    reference = float(np.median(settled))
    changed = codes[low_power | after]
    return {
        "code_dev_lsb": float(np.max(np.abs(changed - reference))),
        "settled_code": reference,
        "codes_counted": int(changed.size),
    }, settled, codes[low_power], codes[after]


def main(argv=None):
    def listed(folder):
        values, settled, low_power, after = figures(folder)
        return values, {"settled codes": settled, "low-power codes": low_power,
                        "codes after return": after}

    return run_post("post_lp", sys.argv[1:] if argv is None else argv, listed)


if __name__ == "__main__":
    sys.exit(main())
