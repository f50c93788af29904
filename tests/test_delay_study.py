from pathlib import Path

import pytest

import delay_study
from layout.cell import LayoutError
from layout.delay import Stage, chain
from layout.filter import FilterSizes, filter_cell
from layout.isf_dly200_1 import build as build_dly200

# limits worked out from the named rules. Least width Act.a 0.15, least length Gat.a 0.13, grid
# 0.005. Greatest nmos width is the row template's nmos_width_max 0.74. Greatest pmos width: pSD
# ends at psd_top 3.60 and keeps pSD.i 0.30 from the gate, which starts at the channel edge 2.18,
# so 3.60 - 0.30 - 2.18 = 1.12
GRID = 0.005
LENGTH_MIN = 0.13
WIDTHS = {"n": (0.15, 0.74), "p": (0.15, 1.12)}
SITE = 0.48

INVERTER = ("inverter", 0.15, 0.13, 0.15, 0.13)
OUTPUT = ("inverter", 0.56, 0.13, 0.84, 0.13)
SCHMITT = ("schmitt", 0.15, 0.13, 0.15, 0.13, 0.15, 0.30)


def candidate(weak=("stacked", 1, 0.15, 0.5, 0.15, 0.5), restoring=INVERTER):
    return [INVERTER, weak, restoring, OUTPUT]


# device limits

@pytest.mark.parametrize("kind", ["n", "p"])
def test_width_ends_pass_and_a_step_past_them_fails(kind):
    low, high = WIDTHS[kind]
    delay_study.check_device(kind, low, LENGTH_MIN)
    delay_study.check_device(kind, high, LENGTH_MIN)
    for width in (round(low - GRID, 3), round(high + GRID, 3)):
        with pytest.raises(delay_study.StudyError, match="width"):
            delay_study.check_device(kind, width, LENGTH_MIN)


def test_pmos_the_row_cannot_hold_fails():
    with pytest.raises(delay_study.StudyError, match="pmos width 1.25"):
        delay_study.check_device("p", 1.25, 0.13)


def test_least_length_passes_and_a_step_under_fails():
    delay_study.check_device("n", 0.15, LENGTH_MIN)
    with pytest.raises(delay_study.StudyError, match="length"):
        delay_study.check_device("n", 0.15, round(LENGTH_MIN - GRID, 3))


def test_sizes_on_the_grid_pass_and_a_nanometre_off_fails():
    delay_study.check_device("n", 0.155, 0.135)
    for width, length in ((0.154, 0.13), (0.156, 0.13), (0.15, 0.134), (0.15, 0.136)):
        with pytest.raises(delay_study.StudyError, match="grid"):
            delay_study.check_device("n", width, length)


@pytest.mark.parametrize("kind, width, length", [("x", 0.15, 0.13), ("n", "0.15", 0.13), ("p", 0.15, None)])
def test_garbled_device_fails(kind, width, length):
    with pytest.raises(delay_study.StudyError):
        delay_study.check_device(kind, width, length)


# netlists

def test_netlist_names_devices_by_stage():
    text, columns, lengths = delay_study.netlist("isf_x_1", [INVERTER] * 4)
    assert columns == 4
    assert lengths == [0.13] * 4
    assert "XN4 X int3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1" in text
    assert text.startswith(".subckt isf_x_1 X A VDD VSS")


def test_written_netlist_names_the_script_first(tmp_path):
    cell, path, columns = delay_study.write_netlist(tmp_path, "Z1", candidate(restoring=SCHMITT))
    lines = path.read_text().splitlines()
    assert cell == "cand_Z1" and path == tmp_path / "cand_Z1.spice"
    assert lines[0] == "* cand_Z1: written by study/delay_study.py"
    assert lines[1] == ".subckt cand_Z1 X A VDD VSS"
    assert "XN3F n3a int3 VDD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1" in lines
    assert "XP3F p3a int3 VSS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1" in lines
    assert columns == 6


@pytest.mark.parametrize("stages, message", [
    (candidate(restoring=("nand", 0.15, 0.13, 0.15, 0.13)), "unknown stage kind"),
    (candidate(restoring=("inverter", 0.15, 0.13, 0.15)), "3 values after its kind, 4 expected"),
    (candidate(weak=("stacked", 0.15, 0.5, 0.15, 0.5)), "4 values after its kind, 5 expected"),
    (candidate(restoring=SCHMITT[:-1]), "5 values after its kind, 6 expected"),
    (candidate(weak=("stacked", 1.5, 0.15, 0.5, 0.15, 0.5)), "stack count"),
    (candidate(weak=("stacked", 0, 0.15, 0.5, 0.15, 0.5)), "stack count"),
    (candidate(restoring=None), "not a tuple"),
    (candidate(restoring=()), "not a tuple"),
    (candidate()[:3], "3 stages given"),
    ([], "0 stages given"),
])
def test_garbled_candidate_fails(stages, message):
    with pytest.raises(delay_study.StudyError, match=message):
        delay_study.netlist("cand_Z1", stages)
    with pytest.raises(delay_study.StudyError, match=message):
        delay_study.drawn_width("Z1", stages)


def test_listed_candidates_all_make_netlists():
    names = [name for name, *_ in delay_study.CANDIDATES]
    assert len(names) == len(set(names)) == 82
    for name, *stages in delay_study.CANDIDATES:
        delay_study.netlist(f"cand_{name}", stages)


# drawn widths

def test_width_of_the_shipped_sizes_is_the_shipped_cell():
    stages = [INVERTER, ("stacked", 1, 0.15, 0.25, 0.15, 0.25), ("inverter", 0.15, 0.15, 0.15, 0.15), OUTPUT]
    width, arrangement, note = delay_study.drawn_width("Z1", stages)
    assert (width, arrangement, note) == (build_dly200().width, "0,2", "")
    assert delay_study.sites(width) * SITE == pytest.approx(width)


def test_stacked_stage_is_drawn_as_a_stack():
    width, arrangement, _ = delay_study.drawn_width("Z1", candidate(weak=("stacked", 3, 0.15, 0.5, 0.15, 0.5)))
    stages = [Stage(0.15, 0.13, 0.15, 0.13), Stage(0.15, 0.5, 0.15, 0.5, stack=3),
              Stage(0.15, 0.13, 0.15, 0.13), Stage(0.56, 0.13, 0.84, 0.13)]
    assert arrangement == "0,2"
    assert width == chain("isf_test_1", stages, shared=[0, 2]).width
    assert width > chain("isf_test_1", [*stages[:1], Stage(0.15, 0.5, 0.15, 0.5), *stages[2:]], shared=[0, 2]).width


def test_schmitt_candidate_is_drawn_as_the_filter_with_short_feedback():
    width, arrangement, note = delay_study.drawn_width("Z1", candidate(restoring=SCHMITT))
    sizes = FilterSizes(Stage(0.15, 0.13, 0.15, 0.13), Stage(0.15, 0.5, 0.15, 0.5), Stage(0.15, 0.13, 0.15, 0.13),
                        Stage(0.15, 0.13, 0.30, 0.13), Stage(0.56, 0.13, 0.84, 0.13))
    assert (width, arrangement, note) == (filter_cell("isf_test_1", sizes).width, "filter", "")


def test_schmitt_after_a_stacked_weak_stage_is_not_drawn():
    stages = candidate(weak=("stacked", 2, 0.15, 0.5, 0.15, 0.5), restoring=SCHMITT)
    width, arrangement, note = delay_study.drawn_width("Z1", stages)
    assert width is None and arrangement == "filter"
    assert note == "the weak stage must have one device a side"


def test_schmitt_out_of_the_restoring_place_is_not_drawn():
    width, _, note = delay_study.drawn_width("Z1", candidate(weak=SCHMITT))
    assert width is None and "restoring stage" in note


def test_candidate_that_the_chain_refuses_has_no_width(monkeypatch):
    def refuse(name, stages, shared=()):
        raise LayoutError(f"{name}: no room")

    monkeypatch.setattr(delay_study, "chain", refuse)
    assert delay_study.drawn_width("Z1", candidate()) == (None, "0,2", "no room")


def test_width_off_the_sites_fails():
    assert delay_study.sites(9 * SITE) == 9
    with pytest.raises(delay_study.StudyError, match="sites"):
        delay_study.sites(9 * SITE + GRID)
