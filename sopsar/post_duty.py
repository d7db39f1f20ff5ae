# ==========================================================================
# post_duty.py: code errors at both ends of the clock duty range
# ==========================================================================
"""Reads the duty-cycle bench's run folder and prints the code error of each run.

Run as the bench's post, with SIGNOFF_DIR set to the run folder (or the
folder as the first argument).
"""

import sys
from pathlib import Path

from sopsar.post_sine import sine_conversions
from sopsar.waves import run_post

SHARES = (40, 60)


def figures(folder):
    values, listings = {}, {}
    for share in SHARES:
        _, _, _, codes, result = sine_conversions(Path(folder) / f"duty{share}")
        values[f"code_err_{share}_lsb"] = result.code_error_lsb
        listings[f"codes at {share} %"] = codes
    return values, listings


def main(argv=None):
    return run_post("post_duty", sys.argv[1:] if argv is None else argv, figures)


if __name__ == "__main__":
    sys.exit(main())
