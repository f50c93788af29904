import os
import re
from pathlib import Path

import pytest

import delay
import latch_review

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.2
SCHEMATIC_PATH = ROOT / "cells" / "isf_dlhq_rh_1.spice"
SCHEMATIC = SCHEMATIC_PATH.read_text()

# 0.1 ns from 20% to 80%
RAMP = 0.1e-9 / 0.6

# the strike current falls below a tenth of its peak this long after it starts
DECAY = {"fast": 133.19e-12, "slow": 532.76e-12}
PEAK = {"fast": 1000e-15 / 45e-12, "slow": 1000e-15 / 180e-12}


def values_of(text):
    return [float(word) for word in text.split()]


def pwl(deck, name):
    match = re.search(rf"^{name} \S+ \S+ pwl\(([^)]*)\)", deck, flags=re.M)
    assert match, f"no pwl source {name}"
    return values_of(match.group(1))


def level_of(deck, name):
    match = re.search(rf"^{name} \S+ \S+ (\S+)$", deck, flags=re.M)
    assert match, f"no dc source {name}"
    return float(match.group(1))


def measures_of(deck):
    """{name: (kind, expression, {from, to, at})} of every meas line."""
    found = {}
    for match in re.finditer(r"^meas tran (\w+) (\w+) (\S+) (.*)$", deck, flags=re.M):
        name, kind, expression, rest = match.groups()
        found[name] = (kind, expression, {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", rest)})
    return found


def stop_of(deck):
    return float(re.search(r"^tran \S+ (\S+)", deck, flags=re.M).group(1))


def stub_ngspice(monkeypatch, values):
    def measured(deck, names):
        return {name: values[name] for name in names}
    monkeypatch.setattr(latch_review.delay, "ngspice", measured)


def strike_measures(charge=-1000e-15, judged=(0.0, 0.0), whole=(0.0, 0.0), int3=0.0):
    return {"charge_c": charge, "judged_high_v": judged[0], "judged_low_v": judged[1],
            "whole_high_v": whole[0], "whole_low_v": whole[1], "int3_open_v": int3}


def run_strike(tmp_path, stored=1, shape="slow"):
    return latch_review.strike("cell", tmp_path / "cell.spice", tmp_path, VDD, 25, tmp_path / "models.spice", stored, shape)


def run_race(tmp_path, sense):
    return latch_review.race("cell", tmp_path / "cell.spice", tmp_path, VDD, 25, tmp_path / "models.spice", sense)


# strike charge

@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("factor", [1.021, 0.979])
def test_strike_charge_past_its_tolerance_fails(tmp_path, monkeypatch, factor, sign):
    stub_ngspice(monkeypatch, strike_measures(charge=sign * factor * 1000e-15))
    with pytest.raises(delay.BenchError, match="delivered"):
        run_strike(tmp_path)


@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("factor", [1.019, 0.981])
def test_strike_charge_within_its_tolerance_passes(tmp_path, monkeypatch, factor, sign):
    stub_ngspice(monkeypatch, strike_measures(charge=sign * factor * 1000e-15, judged=(VDD, VDD), whole=(VDD, VDD)))
    assert run_strike(tmp_path).judged == 0


# moves of Q

@pytest.mark.parametrize("stored, judged, whole, expected", [
    (1, (1.32, 1.2), (1.44, 1.2), (0.1, 0.2)),
    (0, (0.0, -0.12), (0.0, -0.24), (0.1, 0.2)),
    (1, (1.26, 1.02), (1.32, 0.84), (0.15, 0.3)),
    (1, (1.38, 1.14), (1.56, 1.08), (0.15, 0.3)),
    (0, (0.24, -0.12), (0.36, -0.06), (0.2, 0.3)),
    (0, (0.12, -0.24), (0.06, -0.36), (0.2, 0.3)),
])
def test_q_move_is_the_larger_side_from_the_rail(tmp_path, monkeypatch, stored, judged, whole, expected):
    stub_ngspice(monkeypatch, strike_measures(judged=judged, whole=whole, int3=0.7))
    result = run_strike(tmp_path, stored)
    assert isinstance(result, latch_review.Strike)
    assert (result.judged, result.whole) == pytest.approx(expected)
    assert result.int3_at_open == 0.7


# race deck

@pytest.mark.parametrize("sense, old, new", [("rise", 0.0, VDD), ("fall", VDD, 0.0)])
def test_race_deck_sources_and_windows(tmp_path, monkeypatch, sense, old, new):
    monkeypatch.setattr(latch_review.delay, "ngspice", lambda deck, names: dict.fromkeys(names, 0.0))
    run_race(tmp_path, sense)
    deck = (tmp_path / f"race_{sense}.sp").read_text()

    assert level_of(deck, "vdd") == VDD
    gate = pwl(deck, "vgate")
    assert gate == pytest.approx([0, VDD, 3e-9, VDD, 3e-9 + RAMP, 0])
    d = pwl(deck, "vd")
    assert d == pytest.approx([0, old, 2.9e-9, old, 2.9e-9 + RAMP, new])
    assert (gate[2] + gate[4]) / 2 - (d[2] + d[4]) / 2 == pytest.approx(100e-12)

    measures = measures_of(deck)
    assert set(measures) == {f"m_{net}_{when}" for net in ("int2", "int5", "int3", "qi", "q") for when in ("soon", "late")}
    for name, (kind, expression, window) in measures.items():
        net, when = name[2:].rsplit("_", 1)
        assert (kind, expression) == ("find", f"v({net})")
        assert window == pytest.approx({"at": 3.5e-9 if when == "soon" else 8e-9})
        assert gate[-2] < window["at"] < stop_of(deck)


@pytest.mark.parametrize("sense, old, new", [("rise", "old", "new"), ("fall", "new", "old")])
def test_race_reads_qi_inverted(tmp_path, monkeypatch, sense, old, new):
    def measured(deck, names):
        values = dict.fromkeys(names, VDD)
        values["qi_soon_v"] = 0.0
        values["qi_late_v"] = VDD
        values["int3_late_v"] = 0.5 * VDD
        return values
    monkeypatch.setattr(latch_review.delay, "ngspice", measured)
    ends = run_race(tmp_path, sense)
    assert ends["qi_soon"] == new and ends["qi_late"] == old
    assert ends["int3_late"] == "between" and ends["q_late"] == new


# strike deck

@pytest.mark.parametrize("shape", ["fast", "slow"])
@pytest.mark.parametrize("stored, rail, source, meter", [(0, 0.0, "0 meter", "meter int3 0"), (1, VDD, "int3 meter", "meter 0 0")])
def test_strike_deck_sources_and_windows(tmp_path, monkeypatch, stored, rail, source, meter, shape):
    stub_ngspice(monkeypatch, strike_measures())
    run_strike(tmp_path, stored, shape)
    deck = (tmp_path / f"strike_with_r_{stored}_{shape}.sp").read_text()
    rise, fall = {"fast": (5e-12, 50e-12), "slow": (20e-12, 200e-12)}[shape]

    assert level_of(deck, "vdd") == VDD
    assert level_of(deck, "vd") == rail
    gate = pwl(deck, "vgate")
    assert gate == pytest.approx([0, VDD, 1e-9, VDD, 1e-9 + RAMP, 0, 7e-9, 0, 7e-9 + RAMP, VDD,
                                  9e-9, VDD, 9e-9 + RAMP, 0])

    match = re.search(r"^istrike (\S+ \S+) exp\(([^)]*)\)$", deck, flags=re.M)
    assert match.group(1) == source
    assert values_of(match.group(2)) == pytest.approx([0, PEAK[shape], 4e-9, rise, 4e-9, fall])
    assert re.search(rf"^vmeter {meter}$", deck, flags=re.M)

    assert stop_of(deck) == pytest.approx(12e-9)
    assert pwl(deck, "vjudged") == pytest.approx([0, 0, 4e-9 + DECAY[shape], 0, 12e-9, 1], abs=0.01e-12)
    assert measures_of(deck) == {
        "m_charge": ("integ", "i(vmeter)", pytest.approx({"from": 0, "to": 12e-9})),
        "m_judged_high": ("max", "v(q)", pytest.approx({"from": 4e-9 + DECAY[shape], "to": 12e-9}, abs=0.01e-12)),
        "m_judged_low": ("min", "v(q)", pytest.approx({"from": 4e-9 + DECAY[shape], "to": 12e-9}, abs=0.01e-12)),
        "m_whole_high": ("max", "v(q)", pytest.approx({"from": 4e-9, "to": 12e-9})),
        "m_whole_low": ("min", "v(q)", pytest.approx({"from": 4e-9, "to": 12e-9})),
        "m_int3_open": ("find", "v(int3)", pytest.approx({"at": 7e-9})),
    }


# copy without R

def test_copy_without_r_loses_its_six_devices_and_their_capacitors():
    text = SCHEMATIC.replace(".ends", "Cw1 r1n VSS 1e-16\nCw2 int3 VSS 1e-16\n.ends")
    bare = latch_review.without_nets(text, latch_review.R_NETS)
    assert not any(line.startswith("XR") for line in bare.splitlines())
    assert "Cw1" not in bare and "Cw2" in bare
    assert len(text.splitlines()) - len(bare.splitlines()) == 7


def test_copy_without_r_fails_on_five_devices():
    text = "\n".join(line for line in SCHEMATIC.splitlines() if not line.startswith("XR1N")) + "\n"
    with pytest.raises(delay.BenchError, match="found 5"):
        latch_review.without_nets(text, latch_review.R_NETS)


def test_copy_without_r_fails_on_seven_devices():
    extra = "XR3P r2p int4 r1p VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1\n.ends"
    with pytest.raises(delay.BenchError, match="found 7"):
        latch_review.without_nets(SCHEMATIC.replace(".ends", extra), latch_review.R_NETS)


# failed ngspice runs

def fake_ngspice(tmp_path, monkeypatch, mode):
    """An ngspice on PATH that prints nothing, garbles every measure, fails, or answers the race
    decks alone."""
    folder = tmp_path / "bin"
    folder.mkdir()
    names = latch_review.RACE_MEASURES + latch_review.STRIKE_MEASURES
    body = {
        "silent": "exit 0",
        "garbled": "\n".join(f"echo '{name} = 0.5 V'" for name in names),
        "failing": "echo 'simulation interrupted' >&2\nexit 1",
        "race_only": 'case "$2" in race_*) ' + "; ".join(f"echo '{name} = 0.5'" for name in latch_review.RACE_MEASURES)
                     + ";; *) echo 'no such vector';; esac",
    }[mode]
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("mode, message", [("silent", "missing"), ("garbled", "garbled"), ("failing", "exit code 1")])
def test_race_fails_on_a_bad_run(tmp_path, monkeypatch, mode, message):
    fake_ngspice(tmp_path, monkeypatch, mode)
    with pytest.raises(delay.BenchError, match=message):
        run_race(tmp_path, "rise")


@pytest.mark.parametrize("mode, message", [("silent", "missing"), ("garbled", "garbled"), ("failing", "exit code 1")])
def test_strike_fails_on_a_bad_run(tmp_path, monkeypatch, mode, message):
    fake_ngspice(tmp_path, monkeypatch, mode)
    with pytest.raises(delay.BenchError, match=message):
        run_strike(tmp_path)


@pytest.mark.parametrize("mode, message", [("silent", "missing"), ("garbled", "garbled"), ("failing", "exit code 1"),
                                           ("race_only", "missing")])
def test_main_fails_on_a_bad_run(tmp_path, monkeypatch, capsys, kit, mode, message):
    fake_ngspice(tmp_path, monkeypatch, mode)
    assert latch_review.main(["--netlist", str(SCHEMATIC_PATH), "--dir", str(tmp_path / "run")]) == 1
    assert message in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert latch_review.main(["--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err
