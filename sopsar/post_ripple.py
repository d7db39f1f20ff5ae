# ==========================================================================
# post_ripple.py: code deviation under supply ripple
# ==========================================================================
"""Reads a ripple bench's run folder and prints the largest code deviation.

Conversions sampled before the ripple starts set the reference (their median
code); the figure is the largest distance of a rippled conversion's code from it.
"""

import os
import sys
from pathlib import Path

import numpy as np

from sopsar.waves import BenchDataError, conversions, read_params, read_waves


def figures(folder):
    folder = Path(folder)
    params = read_params(folder / "params.txt")
    needed = ["vdd", "period", "cycles", "warmup", "clean", "rippled", "ripple_start"]
    missing = [name for name in needed if name not in params]
    if missing:
        raise BenchDataError(f"params.txt lacks {', '.join(missing)}")
    waves = read_waves(folder / "waves.txt")
    sampled, codes = conversions(waves, params["vdd"], params["period"], int(params["cycles"]))
    sampled, codes = sampled[int(params["warmup"]):], codes[int(params["warmup"]):]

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
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post_ripple: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    try:
        values, clean, rippled = figures(folder)
    except BenchDataError as error:
        print(f"post_ripple: {error}", file=sys.stderr)
        return 1
    print("clean codes: " + " ".join(str(code) for code in clean))
    print("rippled codes: " + " ".join(str(code) for code in rippled))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
