# ==========================================================================
# test_trips.py: trip points read from search logs
# ==========================================================================
import numpy as np
import pytest

from sopsar import blockruns

COUNT = 20
COMMON = [0.30, 0.14, -0.02]


def coarse_log(trips):
    lines = ["Circuit: * trips_strongarm for the model", "No. of Data Rows : 561"]
    lines += [f"coarse{index:<14d} =  {trip:.6e}" for index, trip in enumerate(trips)]
    lines += ["Total elapsed time (seconds) = 9.017 "]
    return "\n".join(lines) + "\n"


def fine_log(trips, common=COMMON):
    lines = ["Circuit: * trips_finecmp for the model"]
    lines += [f"cm{point:<17d} =  {value:.6e}" for point, value in enumerate(common)]
    for index, row in enumerate(trips):
        lines += [f"fine{index}_{point:<12d} =  {trip:.6e}" for point, trip in enumerate(row)]
    return "\n".join(lines) + "\n"


def known_coarse():
    return np.linspace(-4e-3, 5e-3, COUNT)


def known_fine():
    # columns in the deck's order: 0.30, 0.14 and -0.02 V
    base = np.linspace(-6e-3, 7e-3, COUNT)
    return np.column_stack([base, base + 0.2e-3, base - 0.5e-3])


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------
def test_coarse_trips_read_in_both_signs():
    trips = blockruns.coarse_trips(blockruns.trip_figures(coarse_log(known_coarse()), "coarse"))
    assert trips.shape == (COUNT,)
    assert np.allclose(trips, known_coarse(), rtol=0, atol=1e-9)
    assert trips.min() < 0 < trips.max()


def test_fine_trips_come_in_ascending_common_mode():
    common, trips = blockruns.fine_trips(blockruns.trip_figures(fine_log(known_fine()), "fine"))
    assert np.allclose(common, [-0.02, 0.14, 0.30])
    assert trips.shape == (COUNT, 3)
    assert np.allclose(trips[:, 0], known_fine()[:, 2], rtol=0, atol=1e-9)
    assert np.allclose(trips[:, 1], known_fine()[:, 1], rtol=0, atol=1e-9)
    assert np.allclose(trips[:, 2], known_fine()[:, 0], rtol=0, atol=1e-9)
    assert trips.min() < 0 < trips.max()


def test_a_trip_point_inside_the_search_is_kept():
    trips = known_coarse()
    trips[3] = -25.525e-3
    assert blockruns.coarse_trips(blockruns.trip_figures(coarse_log(trips), "coarse"))[3] == pytest.approx(-25.525e-3)


# --------------------------------------------------------------------------
# Logs that must fail
# --------------------------------------------------------------------------
def test_garbled_log_fails():
    log = coarse_log(known_coarse()).replace("coarse7              =  ", "coarse7              =  -1.2e-0x")
    with pytest.raises(blockruns.RunError, match="unreadable"):
        blockruns.trip_figures(log, "coarse")


@pytest.mark.parametrize("edge", [25.575e-3, -25.575e-3])
def test_search_at_its_end_fails(edge):
    trips = known_coarse()
    trips[5] = edge
    with pytest.raises(blockruns.RunError, match="end of the search"):
        blockruns.coarse_trips(blockruns.trip_figures(coarse_log(trips), "coarse"))


def test_failed_measure_fails():
    log = fine_log(known_fine()) + " meas tran fine4_2 find v(xf4.a2) at=156n failed!\n"
    with pytest.raises(blockruns.RunError, match="failed"):
        blockruns.trip_figures(log, "fine")


def test_missing_instance_fails():
    log = "\n".join(line for line in fine_log(known_fine()).split("\n") if not line.startswith("fine6_1"))
    with pytest.raises(blockruns.RunError, match="fine6_1"):
        blockruns.fine_trips(blockruns.trip_figures(log, "fine"))


def test_too_few_instances_fail():
    with pytest.raises(blockruns.RunError, match="needed"):
        blockruns.coarse_trips(blockruns.trip_figures(coarse_log(known_coarse()[:COUNT - 1]), "coarse"))


def test_repeated_figure_fails():
    log = coarse_log(known_coarse()) + "coarse2 = 1.0e-03\n"
    with pytest.raises(blockruns.RunError, match="twice"):
        blockruns.trip_figures(log, "coarse")


def test_ngspice_error_fails():
    log = "Error: no such vector xs3.a\n" + coarse_log(known_coarse())
    with pytest.raises(blockruns.RunError, match="no such vector"):
        blockruns.trip_figures(log, "coarse")
