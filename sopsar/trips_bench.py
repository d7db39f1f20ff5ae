# ==========================================================================
# trips_bench.py: comparator trip-point statistics at one corner
# ==========================================================================
"""Trip points of the comparator search decks at the corner that signoff gives."""

import argparse
import sys

import numpy as np

from sopsar import blockruns

SEED = 11


def statistics(trips):
    """Figures of one run, in mV and s."""
    low, middle, high = trips.fine[:, 0], trips.fine[:, 1], trips.fine[:, 2]
    weight = (trips.fine_cm[1] - trips.fine_cm[0]) / (trips.fine_cm[2] - trips.fine_cm[0])
    departure = middle - (low + weight * (high - low))
    figures = {
        "coarse_count":        trips.coarse_raw.size,
        "coarse_mean_mv":      np.mean(trips.coarse_raw) * 1e3,
        "coarse_sigma_mv":     np.std(trips.coarse_raw, ddof=1) * 1e3,
        "fine_count":          trips.fine.shape[0],
    }
    for point, common in enumerate(trips.fine_cm):
        label = f"{round(common * 100):+03d}".replace("+", "p").replace("-", "m")
        figures[f"fine_cm_{label}_v"] = common
        figures[f"fine_mean_{label}_mv"] = np.mean(trips.fine[:, point]) * 1e3
        figures[f"fine_sigma_{label}_mv"] = np.std(trips.fine[:, point], ddof=1) * 1e3
    figures["fine_change_sigma_mv"] = np.std(high - low, ddof=1) * 1e3
    figures["fine_change_max_mv"] = np.max(np.abs(high - low)) * 1e3
    figures["fine_bow_max_mv"] = np.max(np.abs(departure)) * 1e3
    figures["cpu_s"] = trips.cpu_s
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--nominal", action="store_true", help="no MOS mismatch")
    parser.add_argument("--list", action="store_true", help="print every trip point too")
    options = parser.parse_args(argv)
    try:
        corner = blockruns.corner_from_environment()
        trips = blockruns.comparator_trips(corner, options.seed, mismatch=not options.nominal)
    except blockruns.RunError as error:
        print(f"trips: {error}", file=sys.stderr)
        return 1

    if options.list:
        print("# instance, trip point (mV): StrongARM, then fine at " +
              ", ".join(f"{common:g} V" for common in trips.fine_cm))
        for index, trip in enumerate(trips.coarse_raw):
            print(f"# coarse {index:2d} {trip * 1e3:8.3f}")
        for index, row in enumerate(trips.fine):
            print(f"# fine   {index:2d} " + " ".join(f"{trip * 1e3:8.3f}" for trip in row))
    for name, value in statistics(trips).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
