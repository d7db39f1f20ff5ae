# ==========================================================================
# test_area.py: known answers of the area estimate
# ==========================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import area_estimate  # noqa: E402


def test_mos_fingers_and_copies():
    kind, area = area_estimate.device_area("XM1 d g s b sg13_lv_nmos w=4u l=0.4u ng=2 m=3")
    assert kind == "mos"
    assert area == pytest.approx(3 * 2 * (2 + 0.6) * (0.4 + 0.6))


def test_passives():
    assert area_estimate.device_area("XC a b cap_cmim w=10u l=5u") == ("passive", pytest.approx(10.6 * 5.6))
    assert area_estimate.device_area("XR a b vss rsil w=1u l=80u b=0") == ("passive", pytest.approx(1.6 * 82))


def test_lines_that_are_no_device():
    assert area_estimate.device_area("Xbuf a y vdd vss sg13g2_buf_2") is None
    assert area_estimate.device_area(".subckt foo a b") is None


def test_continuation_and_comments(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* comment\nXM1 d g s b sg13_lv_pmos w=1u\n+ l=0.13u $ a comment\n")
    lines = area_estimate.logical_lines(path)
    assert lines == ["XM1 d g s b sg13_lv_pmos w=1u  l=0.13u"]


def test_garbled_length_fails():
    with pytest.raises(ValueError):
        area_estimate.device_area("XM1 d g s b sg13_lv_nmos w=4q l=0.4u")
