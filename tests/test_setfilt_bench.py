import os
import stat
from pathlib import Path

import pytest

import delay
import setfilt

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.2
PS = 1e-12


def threshold(edge, calls=None):
    """A filter that rejects every pulse narrower than `edge`."""
    def is_rejected(width):
        if calls is not None:
            calls.append(width)
        return width < edge
    return is_rejected


# bisection

@pytest.mark.parametrize("edge", [200 * PS, 333 * PS, 1900 * PS, 170 * PS])
def test_bisection_lands_within_resolution_below_the_edge(edge):
    width = setfilt.widest_rejected(threshold(edge))
    assert edge - setfilt.RESOLUTION <= width < edge


def test_bisection_grows_the_bracket_from_the_guess():
    calls = []
    width = setfilt.widest_rejected(threshold(5000 * PS, calls), guess=250 * PS)
    assert 5000 * PS - setfilt.RESOLUTION <= width < 5000 * PS
    assert calls[1:5] == pytest.approx([250 * PS, 500 * PS, 1000 * PS, 2000 * PS])


def test_edge_just_past_the_narrowest_pulse_is_found():
    narrowest = setfilt.RAMP
    width = setfilt.widest_rejected(threshold(narrowest + PS))
    assert width == pytest.approx(narrowest)


def test_edge_just_under_the_narrowest_pulse_fails():
    with pytest.raises(delay.BenchError, match="narrowest pulse"):
        setfilt.widest_rejected(threshold(setfilt.RAMP - PS))


def test_edge_just_past_the_widest_pulse_fails():
    with pytest.raises(delay.BenchError, match="every pulse up to"):
        setfilt.widest_rejected(threshold(setfilt.WIDEST + PS))


def test_edge_just_under_the_widest_pulse_is_found():
    edge = setfilt.WIDEST - PS
    width = setfilt.widest_rejected(threshold(edge))
    assert edge - setfilt.RESOLUTION <= width < edge


def test_failed_run_inside_the_bisection_is_not_a_pass():
    def is_rejected(width):
        if width > 400 * PS:
            raise delay.BenchError("measurement missing from ngspice output: extreme_v")
        return True
    with pytest.raises(delay.BenchError, match="extreme_v"):
        setfilt.widest_rejected(is_rejected)


# smaller polarity

@pytest.mark.parametrize("rise, fall, smaller", [(250, 310, 250), (310, 250, 250)])
def test_reject_is_the_smaller_polarity(rise, fall, smaller):
    result = setfilt.pick(rise * PS, fall * PS)
    assert result["reject_ps"] == pytest.approx(smaller)
    assert result["reject_rise_ps"] == pytest.approx(rise)
    assert result["reject_fall_ps"] == pytest.approx(fall)


# judge of one pulse

@pytest.mark.parametrize("sense, extreme, expected", [
    ("rise", VDD / 2 - 0.001, True),
    ("rise", VDD / 2 + 0.001, False),
    ("fall", VDD / 2 + 0.001, True),
    ("fall", VDD / 2 - 0.001, False),
])
def test_judge_at_half_supply(sense, extreme, expected):
    rest = 0.0 if sense == "rise" else VDD
    assert setfilt.rejected({"before_v": rest, "extreme_v": extreme}, VDD, sense) is expected


@pytest.mark.parametrize("sense, before", [("rise", 0.07), ("fall", VDD - 0.07)])
def test_output_off_its_rail_before_the_pulse_fails(sense, before):
    with pytest.raises(delay.BenchError, match="not at its rail"):
        setfilt.rejected({"before_v": before, "extreme_v": VDD / 2}, VDD, sense)


def test_pulse_narrower_than_an_edge_is_refused(tmp_path):
    with pytest.raises(delay.BenchError, match="narrower"):
        setfilt.write_pulse_deck(tmp_path, "cell", tmp_path / "n.spice", tmp_path / "h.spice",
                                 VDD, 25.0, "rise", setfilt.RAMP - PS)


def test_pulse_deck_has_width_between_half_points(tmp_path):
    width = 300 * PS
    deck = setfilt.write_pulse_deck(tmp_path, "cell", tmp_path / "n.spice", tmp_path / "h.spice",
                                    VDD, 25.0, "fall", width)
    text = deck.read_text()
    assert text.splitlines()[0].startswith("isf transient filter testbench from benches/setfilt.py")
    pwl = next(line for line in text.splitlines() if line.startswith("va "))
    points = [float(value) for value in pwl[pwl.index("(") + 1:pwl.index(")")].split()]
    times, levels = points[0::2], points[1::2]
    assert levels == [VDD, VDD, 0.0, 0.0, VDD]
    first_half = (times[1] + times[2]) / 2
    second_half = (times[3] + times[4]) / 2
    assert second_half - first_half == pytest.approx(width)
    assert "meas tran m_extreme min v(x)" in text


# ngspice output, through a stand-in ngspice on PATH

def fake_ngspice(tmp_path, monkeypatch, stdout, code=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{stdout}\nEOF\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def pulse(tmp_path):
    deck = setfilt.write_pulse_deck(tmp_path, "cell", tmp_path / "n.spice", tmp_path / "h.spice",
                                    VDD, 25.0, "rise", 300 * PS)
    return delay.ngspice(deck, ("before_v", "extreme_v"))


def test_stand_in_output_is_read(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "before_v = 0\nextreme_v = 0.25")
    assert pulse(tmp_path)["extreme_v"] == pytest.approx(0.25)


@pytest.mark.parametrize("stdout, message", [
    ("", "missing"),
    ("before_v = 0", "extreme_v"),
    ("before_v = 0\nextreme_v = 0.2.5", "garbled"),
    ("before_v = 0\nextreme_v = nan", "finite"),
])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, stdout, message):
    fake_ngspice(tmp_path, monkeypatch, stdout)
    with pytest.raises(delay.BenchError, match=message):
        pulse(tmp_path)


def test_ngspice_error_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "before_v = 0\nextreme_v = 0.2", code=1)
    with pytest.raises(delay.BenchError, match="exit code 1"):
        pulse(tmp_path)


# whole bench, with the simulations stood in for

def stand_in(monkeypatch, widths):
    monkeypatch.setattr(delay, "prepare", lambda netlist, folder, process, header: (netlist, folder, "header"))
    monkeypatch.setattr(delay, "run", lambda *args, **kwargs: {"delay_ps": 500.0, "energy_fj": 12.0})

    def reject_width(cell, netlist, folder, vdd, temp, header, sense, fraction=0.5):
        width = widths[fraction, sense]
        if width is None:
            raise setfilt.NarrowError("the narrowest pulse that the bench draws (166.7 ps) is not rejected")
        return width * PS
    monkeypatch.setattr(setfilt, "reject_width", reject_width)


@pytest.mark.parametrize("quiet_rise, quiet_fall", [(230, 210), (210, 230)])
def test_bench_takes_the_smaller_sense_at_both_judges(tmp_path, monkeypatch, quiet_rise, quiet_fall):
    stand_in(monkeypatch, {(0.5, "rise"): 250, (0.5, "fall"): 240,
                           (setfilt.QUIET, "rise"): quiet_rise, (setfilt.QUIET, "fall"): quiet_fall})
    result = setfilt.run("cell", tmp_path / "n.spice", tmp_path, VDD, 25.0, "tt")
    assert result["reject_ps"] == pytest.approx(240)
    assert result["reject_quiet_ps"] == pytest.approx(210)
    assert result["delay_ps"] == 500.0


def test_bench_fails_when_one_search_passes_the_narrowest_pulse(tmp_path, monkeypatch):
    stand_in(monkeypatch, {(0.5, "rise"): 250, (0.5, "fall"): 240,
                           (setfilt.QUIET, "rise"): 230, (setfilt.QUIET, "fall"): None})
    with pytest.raises(setfilt.NarrowError, match="fall at 0.1 of the supply"):
        setfilt.run("cell", tmp_path / "n.spice", tmp_path, VDD, 25.0, "tt")
