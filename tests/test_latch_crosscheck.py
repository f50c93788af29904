import functools
import math
import subprocess
import sys
from pathlib import Path

import pytest

import delay
import latch
import setfilt

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

CORNER = "typ_1p20V_25C"
PROCESS, VDD, TEMP = delay.CORNERS[CORNER]
RC = CASES / "latch_rc.spice"
SWITCHED = CASES / "latch_switched_cap.spice"
GATE_CAP = CASES / "latch_bench_gate_cap.spice"
DELAYED = CASES / "latch_bench_delayed.spice"
# the time constants of the RC stand-ins while GATE is high
TAU = {"latch_rc": 40e3 * 10e-15, "latch_rc_fast": 6e3 * 10e-15, "latch_bench_delayed": 40e3 * 10e-15}
PS = 1e-12


# hand calculation: the RC node's closed-form response to the bench's ramps

def ramp_response(time, tau):
    """RC node for an input that rises at 1 V/s from time 0."""
    return time - tau * (1 - math.exp(-time / tau)) if time > 0 else 0.0


def node(time, corners, tau):
    """RC node for a piecewise-linear input given as (time, change of slope in V/s)."""
    return sum(slope * ramp_response(time - start, tau) for start, slope in corners)


def pulse(width):
    """Corners of a positive pulse starting at 0, with `width` between its 50% points; below one
    ramp it is a triangle."""
    ramp, slope = latch.RAMP, VDD / latch.RAMP
    if width >= ramp:
        return [(0, slope), (ramp, -slope), (width, -slope), (width + ramp, slope)]
    top = (width + ramp) / 2
    return [(0, slope), (top, -2 * slope), (2 * top, slope)]


def edge(crossed, low, high):
    """The value between low and high at which crossed() turns true, by bisection to 0.01 ps."""
    while high - low > 0.01 * PS:
        middle = (low + high) / 2
        if crossed(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def hand_dq(tau):
    # the node crosses half the supply on a full edge, timed from the input's 50% point
    full = [(0, VDD / latch.RAMP), (latch.RAMP, -VDD / latch.RAMP)]
    return edge(lambda time: node(time, full, tau) > VDD / 2, 0, 20 * tau) - latch.RAMP / 2


@functools.cache
def hand_reject(tau):
    # the node peaks on the falling edge; sampled every 0.1 ps well past it
    def passed(width):
        times = (index * 0.1 * PS for index in range(int((width + latch.RAMP + 2 * tau) / (0.1 * PS))))
        return max(node(time, pulse(width), tau) for time in times) > VDD / 2
    return edge(passed, 0, 10 * tau)


def hand_capture(tau):
    # GATE opens the switch at the trailing 50% point, which holds the node's value there
    return edge(lambda width: node(width + latch.RAMP / 2, pulse(width), tau) > VDD / 2, 0, 10 * tau)


def test_hand_model_on_a_step():
    # with a ramp much shorter than tau the figures tend to tau ln 2
    tau = 100e-9
    assert hand_dq(tau) == pytest.approx(tau * math.log(2), rel=1e-3)
    assert hand_capture(tau) == pytest.approx(tau * math.log(2), rel=1e-3)


# the whole bench on the RC stand-in, from the command line, both senses side by side

@pytest.fixture(scope="module")
def rc_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_rc")
    command = [sys.executable, str(ROOT / "benches" / "latch.py"), "--cell", "latch_rc", "--netlist", str(RC),
               "--corner", CORNER, "--dir", str(folder), "--jobs", "2"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    for name in ("latch.sp", "rise/pulse_rise.sp", "fall/capture_fall.sp", "models.spice", ".spiceinit"):
        assert "benches/" in (folder / name).read_text().splitlines()[0]
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_dq_against_hand_calculation(rc_figures):
    expected = hand_dq(TAU["latch_rc"]) / PS
    assert rc_figures["dq_rise_ps"] == pytest.approx(expected, rel=0.01)
    assert rc_figures["dq_fall_ps"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("name", ["reject_rise_ps", "reject_fall_ps", "reject_ps"])
def test_rejected_width_against_hand_calculation(rc_figures, name):
    expected = hand_reject(TAU["latch_rc"]) / PS
    assert expected == pytest.approx(321, abs=2)
    assert expected - setfilt.RESOLUTION / PS - 1 <= rc_figures[name] <= expected + 1


def test_edge_capture_against_hand_calculation(rc_figures):
    expected = hand_capture(TAU["latch_rc"]) / PS
    assert expected - 1 <= rc_figures["edge_capture_ps"] <= expected + setfilt.RESOLUTION / PS + 1


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_pulse_that_moves_q_after_it_ends_is_passed(tmp_path, sense):
    # Q of the stand-in answers 3 ns late, so it moves only after D is back at rest
    expected = hand_reject(TAU["latch_bench_delayed"])
    netlist, folder, header = delay.prepare(DELAYED, tmp_path, PROCESS)
    judge = setfilt.pulse_judge("latch_bench_delayed", netlist, folder, VDD, TEMP, header, sense,
                                template=latch.PULSE_TEMPLATE)
    assert judge(expected - 8 * PS)
    assert not judge(expected + 8 * PS)


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_rejected_width_with_a_late_q_against_hand_calculation(tmp_path, sense):
    expected = hand_reject(TAU["latch_bench_delayed"]) / PS
    netlist, folder, header = delay.prepare(DELAYED, tmp_path, PROCESS)
    width = latch.reject_width("latch_bench_delayed", netlist, folder, VDD, TEMP, header, sense) / PS
    assert expected - setfilt.RESOLUTION / PS - 1 <= width <= expected + 1


def test_triangle_pulse_capture_against_hand_calculation(tmp_path):
    expected = hand_capture(TAU["latch_rc_fast"])
    assert expected < latch.RAMP
    netlist, folder, header = delay.prepare(RC, tmp_path, PROCESS)
    width = latch.capture_width("latch_rc_fast", netlist, folder, VDD, TEMP, header, "rise", 50 * PS)
    assert width / PS == pytest.approx(expected / PS, abs=setfilt.RESOLUTION / PS + 1)


# energy against CV2 on known capacitors

def transparent(folder, cell):
    netlist, folder, header = delay.prepare(SWITCHED, folder, PROCESS)
    return latch.transparent(cell, netlist, folder, VDD, TEMP, header)


def test_energies_match_cv2(tmp_path):
    # 20 fF and the load charged on a rising D, less the load; 10 fF charged on a rising GATE,
    # one GATE edge in two. The ideal switches close between time points, which at the bench's
    # 10 ps step loses about 0.6% of the charging current's first peak.
    result = transparent(tmp_path, "latch_switched_cap")
    assert result["transparent_energy_fj"] == pytest.approx(20 * VDD**2 / 2, rel=0.01)
    assert result["gate_energy_fj"] == pytest.approx(10 * VDD**2 / 2, rel=0.01)


def test_input_pin_energy_is_counted(tmp_path):
    # 1 Meg from D and from GATE draws V^2/R while each is high, a third of it over a ramp
    conductance = VDD**2 / 1e6
    window, ramp, slow = delay.WINDOW, latch.RAMP, latch.SLOW_RAMP
    transparent_pins = conductance * (window + slow / 3 + (window - slow) / 2)
    gate_pins = conductance * (ramp / 3 + (window - ramp) / 2 + window / 2)
    result = transparent(tmp_path, "latch_switched_cap_input")
    assert result["transparent_energy_fj"] == pytest.approx(20 * VDD**2 / 2 + transparent_pins * 1e15, rel=0.01)
    assert result["gate_energy_fj"] == pytest.approx(10 * VDD**2 / 2 + gate_pins * 1e15, rel=0.01)

    # GATE's only load is the resistor, which draws the most charge over a rising edge's window
    charge = VDD / 1e6 * (window - ramp / 2)
    assert result["gate_cap_ff"] == pytest.approx(charge / VDD * 1e15, rel=0.001)


# GATE pin charge against CV on known capacitors

def test_gate_charge_is_cv_on_every_gate_edge(tmp_path):
    # 10 fF on GATE with D low and 14 fF with D high; the source draws the charge on a rising edge,
    # which ngspice gives as a negative current, and takes it back on a falling one
    netlist, folder, header = delay.prepare(GATE_CAP, tmp_path, PROCESS)
    deck = latch.write_deck(folder, "latch_bench_gate_cap", netlist, header, VDD, TEMP)
    measures = delay.ngspice(deck, latch.MEASURES)
    expected = {"gate_fall_low_c": 10 * VDD, "gate_rise_low_c": -10 * VDD,
                "gate_fall_high_c": 14 * VDD, "gate_rise_high_c": -14 * VDD}
    for name, charge in expected.items():
        assert measures[name] * 1e15 == pytest.approx(charge, rel=0.001), name
    assert latch.figures(measures, VDD)["gate_cap_ff"] == pytest.approx(14, rel=0.001)


# the kit's latch, which has no filter

def test_kit_latch_gives_dq_and_energies_without_rejecting(tmp_path, kit):
    library = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    netlist, folder, header = delay.prepare(library, tmp_path, PROCESS)
    result = latch.transparent("sg13g2_dlhq_1", netlist, folder, VDD, TEMP, header)
    # the limits were set from the kit's latch at about 7 fJ per GATE transition
    assert 5 < result["gate_energy_fj"] < 10
    # and at about 3.2 fF on the GATE pin, without wiring
    assert 2 < result["gate_cap_ff"] < 5
    assert 0 < result["dq_ps"] < 500
    assert latch.rejects("sg13g2_dlhq_1", netlist, folder, VDD, TEMP, header, result) == {"rise": None, "fall": None}
