import math
from pathlib import Path

import pytest

import delay
import latch_review
import latch_study

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

PROCESS, VDD, TEMP = delay.CORNERS["typ_1p20V_25C"]
STAND_IN = CASES / "latch_restore_rc.spice"
RC = 100e3 * 10e-15


# hand calculation: after the release int3 falls as VDD exp(-t / RC) and crosses half the supply
# at RC ln 2
def test_restore_time_is_rc_ln2_on_a_stand_in(tmp_path):
    netlist, folder, header = delay.prepare(STAND_IN, tmp_path, PROCESS)
    deck = latch_study.write_hold_deck(folder, "latch_restore_rc", netlist, header, VDD, TEMP, 0)
    excursion, restore = latch_study.hold_figures(delay.ngspice(deck, latch_study.HOLD_MEASURES), VDD, 0)
    assert restore == pytest.approx(RC * math.log(2) * 1e12, rel=0.02)
    assert excursion < 0.001


# second simulation: the charge that the strike source delivers, integrated by ngspice, against
# I0 (tf - tr) for both shapes and both directions
@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("shape", list(latch_review.SHAPES))
def test_strike_source_delivers_its_charge(tmp_path, monkeypatch, stored, shape):
    netlist, folder, header = delay.prepare(CASES / "latch_strike_stand_in.spice", tmp_path, PROCESS)
    seen = {}
    run = delay.ngspice

    def recorded(deck, names):
        seen.update(run(deck, names))
        return seen
    monkeypatch.setattr(latch_review.delay, "ngspice", recorded)
    latch_review.strike("latch_strike_rc", netlist, folder, VDD, TEMP, header, stored, shape)
    rise, fall = latch_review.SHAPES[shape]
    peak = latch_review.peak_current(latch_review.CHARGE, rise, fall)
    assert seen["charge_c"] == pytest.approx(peak * (fall - rise), rel=0.01)


# on 10 ohm Q moves by the current times 10 ohm from D's level; the current's peak is
# I0 (10^(-1/9) - 10^(-10/9)) for both shapes, whose fall is ten times their rise
@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("shape, peak", [("fast", 1000e-15 / 45e-12), ("slow", 1000e-15 / 180e-12)])
def test_q_moves_with_the_strike_current_on_a_resistor(tmp_path, stored, shape, peak):
    netlist, folder, header = delay.prepare(CASES / "latch_review_resistive.spice", tmp_path, PROCESS)
    result = latch_review.strike("latch_review_resistive", netlist, folder, VDD, TEMP, header, stored, shape)
    top = 10 * peak * (10 ** (-1 / 9) - 10 ** (-10 / 9)) / VDD
    assert result.whole == pytest.approx(top, rel=0.02)
    assert result.judged == pytest.approx(0.1 * top, rel=0.02)
    assert result.int3_at_open == pytest.approx(VDD if stored else 0.0, abs=1e-3)
