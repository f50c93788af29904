import re
from pathlib import Path

import pytest

import delay
import latch_review
import latch_study

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.2
SCHEMATIC = latch_study.SCHEMATIC.read_text()
CHOSEN = "M0.13-0.45"


def schematic_sizes(text):
    return {name: (float(w), float(l))
            for name, w, l in re.findall(r"^(X\w+) .*? w=([\d.]+)u l=([\d.]+)u", text, flags=re.M)}


# sizes

def test_chosen_candidate_is_the_committed_schematic():
    assert latch_study.sizes_of(latch_study.CANDIDATES[CHOSEN], SCHEMATIC) == schematic_sizes(SCHEMATIC)


def test_sizing_writes_every_device():
    sizes = latch_study.sizes_of(latch_study.CANDIDATES["A0"], SCHEMATIC)
    sizes["XOP"] = (0.84, 0.13)
    assert schematic_sizes(latch_study.sized(SCHEMATIC, sizes)) == sizes


def test_candidate_naming_a_missing_device_fails():
    with pytest.raises(delay.BenchError, match="XNONE"):
        latch_study.sizes_of({"XNONE": (0.15, 0.13)}, SCHEMATIC)


def test_sizes_missing_a_device_fail():
    sizes = latch_study.sizes_of({}, SCHEMATIC)
    del sizes["XON"]
    with pytest.raises(delay.BenchError, match="exactly"):
        latch_study.sized(SCHEMATIC, sizes)


def test_device_without_its_size_fails():
    sizes = latch_study.sizes_of({}, SCHEMATIC)
    text = re.sub(r"^(XON [^\n]*?) w=\S+ l=\S+", r"\1", SCHEMATIC, flags=re.M)
    assert text != SCHEMATIC
    with pytest.raises(delay.BenchError, match="XON"):
        latch_study.sized(text, sizes)


# netlist edits

def test_bypass_leaves_out_only_the_feedback_pair():
    text = latch_study.without_feedback(SCHEMATIC)
    assert set(latch_study.instances(SCHEMATIC)) - set(latch_study.instances(text)) == {"XSFN", "XSFP"}


def test_bypass_finds_the_pair_by_its_nets_under_other_names():
    renamed = re.sub(r"^XSF([NP])", r"X9\1", SCHEMATIC, flags=re.M)
    text = latch_study.without_feedback(renamed)
    assert set(latch_study.instances(renamed)) - set(latch_study.instances(text)) == {"X9N", "X9P"}


@pytest.mark.parametrize("device", ["XSFN", "XSFP"])
def test_bypass_without_both_feedback_devices_fails(device):
    text = re.sub(rf"^{device} .*\n", "", SCHEMATIC, flags=re.M)
    with pytest.raises(delay.BenchError, match="found 1"):
        latch_study.without_feedback(text)


def test_inner_nets_become_ports():
    text = latch_review.with_ports(SCHEMATIC, "isf_dlhq_rh_1", ("int3", "int6"))
    assert ".subckt isf_dlhq_rh_1 Q D GATE VDD VSS int3 int6\n" in text


@pytest.mark.parametrize("text", ["* empty\n", SCHEMATIC + SCHEMATIC])
def test_no_single_subcircuit_fails(text):
    with pytest.raises(delay.BenchError, match="no single"):
        latch_review.with_ports(text, "isf_dlhq_rh_1", ("int3",))


# judges of the forced hold

def measures(stored, high=None, low=None, back=None, end3=None, end6=None, before=None):
    rail = VDD if stored else 0.0
    return {
        "before_v": rail if before is None else before,
        "high_v": rail if high is None else high,
        "low_v": rail if low is None else low,
        "back_s": latch_study.RELEASE + 100e-12 if back is None else back,
        "end3_v": rail if end3 is None else end3,
        "end6_v": VDD - rail if end6 is None else end6,
    }


@pytest.mark.parametrize("stored", [0, 1])
def test_larger_move_of_either_sense_is_taken(stored):
    rail = VDD if stored else 0.0
    up, down = 0.02 * VDD, 0.07 * VDD
    first = latch_study.hold_figures(measures(stored, high=rail + up, low=rail - down), VDD, stored)[0]
    second = latch_study.hold_figures(measures(stored, high=rail + down, low=rail - up), VDD, stored)[0]
    assert first == pytest.approx(0.07) and second == pytest.approx(0.07)


@pytest.mark.parametrize("stored, offset, fails", [(0, 0.049, False), (0, 0.051, True), (1, -0.049, False), (1, -0.051, True)])
def test_q_before_the_force_must_sit_at_its_rail(stored, offset, fails):
    rail = VDD if stored else 0.0
    values = measures(stored, before=rail + offset * VDD)
    if fails:
        with pytest.raises(delay.BenchError, match="before part 3"):
            latch_study.hold_figures(values, VDD, stored)
    else:
        latch_study.hold_figures(values, VDD, stored)


def test_restore_time_is_counted_from_the_release():
    back = latch_study.RELEASE + 250e-12
    assert latch_study.hold_figures(measures(1, back=back), VDD, 1)[1] == pytest.approx(250)


def test_last_crossing_before_the_release_is_no_restore():
    assert latch_study.hold_figures(measures(1, back=latch_study.RELEASE - 1e-12), VDD, 1)[1] is None


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("net", ["end3", "end6"])
@pytest.mark.parametrize("fraction, restored", [(0.099, True), (0.101, False)])
def test_part_3_must_end_within_a_tenth_of_its_rail(stored, net, fraction, restored):
    rail = VDD if stored else 0.0
    if net == "end6":
        rail = VDD - rail
    value = rail + fraction * VDD if rail == 0.0 else rail - fraction * VDD
    restore = latch_study.hold_figures(measures(stored, **{net: value}), VDD, stored)[1]
    assert (restore is not None) == restored


def test_missing_hold_measure_fails():
    text = "\n".join(f"{name} = 0" for name in latch_study.HOLD_MEASURES if name != "back_s")
    with pytest.raises(delay.BenchError, match="back_s"):
        delay.parse_measures(text, latch_study.HOLD_MEASURES)


def test_garbled_hold_measure_fails():
    text = "\n".join(f"{name} = 0" for name in latch_study.HOLD_MEASURES).replace("end3_v = 0", "end3_v = nan")
    with pytest.raises(delay.BenchError, match="end3_v"):
        delay.parse_measures(text, latch_study.HOLD_MEASURES)


# the kit's latch

def test_kit_extraction_failure_is_reported_not_zero(monkeypatch):
    def refuse(cell, ports):
        raise delay.BenchError("extraction failed")
    monkeypatch.setattr(latch_study.kit_extracted, "extract", refuse)
    result = latch_study.kit()
    assert result["error"] == "extraction failed"
    assert latch_study.kit_row(result) == "sg13g2_dlhq_1 extraction failed"


def test_kit_row_shows_a_latch_without_filter_as_a_bound():
    figures = {"dq_ps": 200.4, "transparent_energy_fj": 20.0, "gate_energy_fj": 10.0, "edge_capture_ps": 109.2}
    result = {"name": "sg13g2_dlhq_1", "reject": {"rise": None, "fall": 180e-12},
              **{corner: dict(figures) for corner in delay.CORNERS}}
    row = latch_study.kit_row(result)
    assert "reject_ps <167 180 (fast)" in row and "dq_ps 200 200 200" in row
