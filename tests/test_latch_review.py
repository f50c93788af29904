import math
from pathlib import Path

import pytest

import delay
import latch_review

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.2
SCHEMATIC = (ROOT / "cells" / "isf_dlhq_rh_1.spice").read_text()


# strike source

@pytest.mark.parametrize("rise, fall", [(5e-12, 50e-12), (20e-12, 200e-12)])
def test_peak_current_gives_the_charge(rise, fall):
    peak = latch_review.peak_current(1000e-15, rise, fall)
    # the integral of I0 (exp(-t/tf) - exp(-t/tr)) from 0 to infinity
    assert peak * (fall - rise) == pytest.approx(1000e-15)


@pytest.mark.parametrize("rise, fall", [(50e-12, 5e-12), (20e-12, 20e-12), (0.0, 50e-12)])
def test_strike_shape_out_of_order_fails(rise, fall):
    with pytest.raises(delay.BenchError, match="tr < tf"):
        latch_review.peak_current(1000e-15, rise, fall)


@pytest.mark.parametrize("rise, fall", [(5e-12, 50e-12), (20e-12, 200e-12)])
def test_judging_starts_where_the_current_falls_below_a_tenth(rise, fall):
    def shape(t):
        return math.exp(-t / fall) - math.exp(-t / rise)
    top = max(shape(k * 1e-14) for k in range(1, 100000))
    moment = latch_review.decayed_after(rise, fall)
    assert shape(moment) == pytest.approx(0.1 * top, rel=1e-6)
    assert shape(moment - 1e-12) > 0.1 * top > shape(moment + 1e-12)


def test_strike_charge_off_by_more_than_its_tolerance_fails(tmp_path, monkeypatch):
    def measured(deck, names):
        return {"charge_c": -0.97 * latch_review.CHARGE, "high_v": VDD, "low_v": VDD, "int3_open_v": VDD}
    monkeypatch.setattr(latch_review.delay, "ngspice", measured)
    with pytest.raises(delay.BenchError, match="delivered"):
        latch_review.strike("cell", tmp_path / "cell.spice", tmp_path, VDD, 25, tmp_path / "models.spice", 1, "slow")


def test_strike_charge_within_its_tolerance_passes(tmp_path, monkeypatch):
    def measured(deck, names):
        return {"charge_c": -0.99 * latch_review.CHARGE, "high_v": VDD, "low_v": 0.9 * VDD, "int3_open_v": VDD}
    monkeypatch.setattr(latch_review.delay, "ngspice", measured)
    excursion, _ = latch_review.strike("cell", tmp_path / "cell.spice", tmp_path, VDD, 25, tmp_path / "models.spice", 1, "slow")
    assert excursion == pytest.approx(0.1)


@pytest.mark.parametrize("stored, source", [(0, "istrike 0 meter"), (1, "istrike int3 meter")])
def test_strike_pulls_int3_away_from_its_value(tmp_path, monkeypatch, stored, source):
    def measured(deck, names):
        return {"charge_c": latch_review.CHARGE, "high_v": 0, "low_v": 0, "int3_open_v": 0}
    monkeypatch.setattr(latch_review.delay, "ngspice", measured)
    latch_review.strike("cell", tmp_path / "cell.spice", tmp_path, VDD, 25, tmp_path / "models.spice", stored, "fast")
    deck = (tmp_path / f"strike_with_r_{stored}_fast.sp").read_text()
    assert source in deck
    assert f"vmeter meter {'int3' if stored == 0 else '0'} 0" in deck


# copy without R

def test_copy_without_r_loses_its_six_devices_and_their_capacitors():
    text = SCHEMATIC.replace(".ends", "Cw1 r1n VSS 1e-16\nCw2 int3 VSS 1e-16\n.ends")
    bare = latch_review.without_nets(text, latch_review.R_NETS)
    assert not any(line.startswith("XR") for line in bare.splitlines())
    assert "Cw1" not in bare and "Cw2" in bare
    assert len(text.splitlines()) - len(bare.splitlines()) == 7


def test_copy_without_r_fails_when_r_is_not_six_devices():
    text = "\n".join(line for line in SCHEMATIC.splitlines() if not line.startswith("XR1N")) + "\n"
    with pytest.raises(delay.BenchError, match="found 5"):
        latch_review.without_nets(text, latch_review.R_NETS)


# logic levels and the race

@pytest.mark.parametrize("value, logic", [(0.099 * VDD, 0), (0.101 * VDD, None), (0.899 * VDD, None), (0.901 * VDD, 1)])
def test_levels_within_a_tenth_of_a_rail(value, logic):
    assert latch_review.level(value, VDD) == logic


def test_race_reads_qi_inverted(tmp_path, monkeypatch):
    def measured(deck, names):
        values = dict.fromkeys(names, VDD)
        values["qi_soon_v"] = 0.0
        values["qi_late_v"] = VDD
        values["int3_late_v"] = 0.5 * VDD
        return values
    monkeypatch.setattr(latch_review.delay, "ngspice", measured)
    ends = latch_review.race("cell", tmp_path / "cell.spice", tmp_path, VDD, 25, tmp_path / "models.spice", "rise")
    assert ends["qi_soon"] == "new" and ends["qi_late"] == "old"
    assert ends["int3_late"] == "between" and ends["q_late"] == "new"


def test_race_edge_is_100_ps_ahead_of_the_gate(tmp_path, monkeypatch):
    monkeypatch.setattr(latch_review.delay, "ngspice", lambda deck, names: dict.fromkeys(names, 0.0))
    latch_review.race("cell", tmp_path / "cell.spice", tmp_path, VDD, 25, tmp_path / "models.spice", "fall")
    deck = (tmp_path / "race_fall.sp").read_text()
    ramp = latch_review.RAMP
    d_half = latch_review.CLOSE - latch_review.LEAD + ramp / 2
    gate_half = latch_review.CLOSE + ramp / 2
    assert gate_half - d_half == pytest.approx(100e-12)
    assert f"{d_half - ramp / 2:.9g}" in deck


# missing and garbled input

def test_missing_race_measure_fails():
    text = "\n".join(f"{name} = 0" for name in latch_review.RACE_MEASURES if name != "qi_late_v")
    with pytest.raises(delay.BenchError, match="qi_late_v"):
        delay.parse_measures(text, latch_review.RACE_MEASURES)


def test_garbled_strike_measure_fails():
    text = "\n".join(f"{name} = 0" for name in latch_review.STRIKE_MEASURES).replace("charge_c = 0", "charge_c = 1e-12 C")
    with pytest.raises(delay.BenchError, match="garbled"):
        delay.parse_measures(text, latch_review.STRIKE_MEASURES)


def test_missing_netlist_fails(tmp_path, capsys):
    assert latch_review.main(["--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err
