import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import delay_study  # noqa: E402

GRID = 0.005


@pytest.mark.parametrize("kind, limits", [("n", delay_study.NMOS_WIDTH), ("p", delay_study.PMOS_WIDTH)])
def test_width_limits_hold_just_past_each_end(kind, limits):
    low, high = limits
    delay_study.check_device(kind, low, 0.13)
    delay_study.check_device(kind, high, 0.13)
    for width in (round(low - GRID, 3), round(high + GRID, 3)):
        with pytest.raises(delay_study.StudyError, match="width"):
            delay_study.check_device(kind, width, 0.13)


def test_length_just_under_the_least_fails():
    with pytest.raises(delay_study.StudyError, match="length"):
        delay_study.check_device("n", 0.15, round(delay_study.LENGTH_MIN - GRID, 3))


def test_off_grid_size_fails():
    with pytest.raises(delay_study.StudyError, match="grid"):
        delay_study.check_device("n", 0.152, 0.13)


def test_netlist_names_devices_by_stage():
    text, columns, _ = delay_study.netlist("isf_x_1", [("inverter", 0.15, 0.13, 0.15, 0.13)] * 4)
    assert columns == 4
    assert "XN4 X int3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1" in text
    assert text.startswith(".subckt isf_x_1 X A VDD VSS")
