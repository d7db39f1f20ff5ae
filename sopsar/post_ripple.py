# ==========================================================================
# post_ripple.py: code deviation under supply ripple
# ==========================================================================
"""Reads a ripple bench's run folder and prints the largest code deviation.

Conversions sampled before the ripple starts set the reference (their median
code); the figure is the largest distance of a rippled conversion's code from it.
"""

import sys
from pathlib import Path

import numpy as np

from sopsar.waves import BenchDataError, conversions, read_params, read_waves, run_post


PARAMS = ["vdd", "period", "cycles", "clean", "rippled", "ripple_start"]


def figures(folder):
    folder = Path(folder)
    params = read_params(folder / "params.txt", PARAMS)
    waves = read_waves(folder / "waves.txt")
    sampled, codes = conversions(waves, params["vdd"], params["period"], int(params["cycles"]))

    before = sampled < params["ripple_start"]
    clean, rippled = codes[before], codes[~before]
    if len(clean) < params["clean"] or len(rippled) < params["rippled"]:
        raise BenchDataError(f"{len(clean)} clean and {len(rippled)} rippled conversions, "
                             f"{int(params['clean'])} and {int(params['rippled'])} needed")
    clean, rippled = clean[:int(params["clean"])], rippled[:int(params["rippled"])]
    reference = float(np.median(clean))
    return {
        "code_dev_lsb": float(np.max(np.abs(rippled - reference))),
        "clean_spread_lsb": float(clean.max() - clean.min()),
        "clean_code": reference,
    }, clean, rippled


def main(argv=None):
    def listed(folder):
        values, clean, rippled = figures(folder)
        return values, {"clean codes": clean, "rippled codes": rippled}

    return run_post("post_ripple", sys.argv[1:] if argv is None else argv, listed)


if __name__ == "__main__":
    sys.exit(main())
