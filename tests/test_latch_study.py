import os
import re
import stat

import pytest

import delay
import latch_review
import latch_study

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


def test_bypass_with_a_third_feedback_device_fails():
    text = SCHEMATIC.replace("XSFP ", "XSFX VDD qi sn VSS sg13_lv_nmos w=0.15u l=0.9u ng=1 m=1\nXSFP ")
    with pytest.raises(delay.BenchError, match="found 3"):
        latch_study.without_feedback(text)


def test_inner_nets_become_ports():
    text = latch_review.with_ports(SCHEMATIC, "isf_dlhq_rh_1", ("int3", "int6"))
    assert ".subckt isf_dlhq_rh_1 Q D GATE VDD VSS int3 int6\n" in text


@pytest.mark.parametrize("text", ["* empty\n", SCHEMATIC + SCHEMATIC])
def test_no_single_subcircuit_fails(text):
    with pytest.raises(delay.BenchError, match="no single"):
        latch_review.with_ports(text, "isf_dlhq_rh_1", ("int3",))


# forced hold deck

def elements(text):
    return {line.split()[0].lower(): line.split() for line in text.splitlines()
            if line.strip() and line.split()[0][0].lower() in "vsxc"}


def pwl(words):
    """The (time, level) points of a pwl source, flattened."""
    return [float(value) for value in " ".join(words[3:]).removeprefix("pwl(").removesuffix(")").split()]


def measure(text, name):
    line = re.search(rf"^meas tran {name} (.*)$", text, flags=re.M).group(1)
    return line.split()[:2], {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line) if key != "cross"}


def forced_level(parts, net):
    """The level that the switch on `net` connects it to."""
    switch = next(words for name, words in parts.items() if name[0] == "s" and net in words[1:3])
    other = switch[2] if switch[1] == net else switch[1]
    source = next(words for name, words in parts.items() if name[0] == "v" and words[1] == other)
    assert source[2] == "0"
    return float(source[3])


@pytest.mark.parametrize("stored, d, int3, int6", [(0, 0.0, 1.2, 0.0), (1, 1.2, 0.0, 1.2)])
def test_hold_deck_forces_part_3_to_the_wrong_value(tmp_path, stored, d, int3, int6):
    deck = latch_study.write_hold_deck(tmp_path, "cell", "net.spice", "models.spice", VDD, 25.0, stored)
    parts = elements(deck.read_text())
    assert float(parts["vd"][3]) == pytest.approx(d)
    assert forced_level(parts, "int3") == pytest.approx(int3)
    assert forced_level(parts, "int6") == pytest.approx(int6)


@pytest.mark.parametrize("stored", [0, 1])
def test_hold_deck_closes_gate_then_forces_and_releases(tmp_path, stored):
    text = latch_study.write_hold_deck(tmp_path, "cell", "net.spice", "models.spice", VDD, 25.0, stored).read_text()
    parts = elements(text)

    # GATE falls once at 2 ns over the full edge of a 0.1 ns 20-80% ramp
    assert pwl(parts["vgate"]) == pytest.approx([0, 1.2, 2e-9, 1.2, 2e-9 + 0.1e-9 / 0.6, 0])

    # switches on from 4 ns to 9 ns, with a 10 ps edge each way
    assert pwl(parts["vforce"]) == pytest.approx([0, 0, 4e-9, 0, 4.01e-9, 1, 9e-9, 1, 9.01e-9, 0])
    assert re.search(r"^\.model forcing sw vt=0\.5 ", text, flags=re.M)


@pytest.mark.parametrize("stored", [0, 1])
def test_hold_deck_judges_q_from_the_force_to_the_end(tmp_path, stored):
    text = latch_study.write_hold_deck(tmp_path, "cell", "net.spice", "models.spice", VDD, 25.0, stored).read_text()
    assert re.search(r"^tran \S+ 1\.5e-08 ", text, flags=re.M)
    assert measure(text, "m_before") == (["find", "v(q)"], {"at": pytest.approx(4e-9)})
    assert measure(text, "m_high") == (["max", "v(q)"], {"from": pytest.approx(4e-9), "to": pytest.approx(15e-9)})
    assert measure(text, "m_low") == (["min", "v(q)"], {"from": pytest.approx(4e-9), "to": pytest.approx(15e-9)})
    assert re.search(r"^meas tran m_back when v\(int3\)=0\.6 cross=last$", text, flags=re.M)
    assert measure(text, "m_end3") == (["find", "v(int3)"], {"at": pytest.approx(15e-9)})
    assert measure(text, "m_end6") == (["find", "v(int6)"], {"at": pytest.approx(15e-9)})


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
    figures = {"dq_ps": 200.4, "transparent_energy_fj": 20.0, "gate_energy_fj": 10.0, "gate_cap_ff": 2.92,
               "edge_capture_ps": 109.2}
    result = {"name": "sg13g2_dlhq_1", "reject": {"rise": None, "fall": 180e-12},
              **{corner: dict(figures) for corner in delay.CORNERS}}
    row = latch_study.kit_row(result)
    assert "reject_ps <167 180 (fast)" in row and "dq_ps 200 200 200" in row
    assert "gate_cap_ff 2.92" in row


# worst of the hold figures

def result(hold=None, strike=None, name="A0", **extra):
    """A finished candidate whose corners are all alike except where `hold` or `strike` names one."""
    corners = {}
    for corner in delay.CORNERS:
        corners[corner] = {
            "dq_ps": 700.0, "transparent_energy_fj": 22.0, "gate_energy_fj": 3.5,
            "hold": {0: (0.01, 200.0), 1: (0.01, 200.0), **(hold or {}).get(corner, {})},
            "strike": {"judged": 0.001, "whole": 0.05, **(strike or {}).get(corner, {})},
        }
    sizes = latch_study.sizes_of(latch_study.CANDIDATES["A0"], SCHEMATIC)
    return {"name": name, "sizes": sizes, **corners, "reject": {"rise": 250e-12, "fall": None},
            "bypass": {"rise": 220e-12, "fall": 230e-12}, **extra}


TYP, SLOW, FAST = delay.CORNERS


@pytest.mark.parametrize("worse, better", [(TYP, FAST), (FAST, TYP)])
def test_forced_move_is_the_worst_corner(worse, better):
    hold = {worse: {1: (0.06, 200.0)}, better: {1: (0.03, 200.0)}}
    assert latch_study.worst(result(hold=hold))["forced"] == pytest.approx(0.06)


@pytest.mark.parametrize("worse, better", [(0, 1), (1, 0)])
def test_forced_move_is_the_worst_stored_value(worse, better):
    hold = {SLOW: {worse: (0.08, 200.0), better: (0.04, 200.0)}}
    assert latch_study.worst(result(hold=hold))["forced"] == pytest.approx(0.08)


@pytest.mark.parametrize("worse, better", [(TYP, SLOW), (SLOW, TYP)])
def test_restore_is_the_slowest_corner(worse, better):
    hold = {worse: {0: (0.01, 650.0)}, better: {0: (0.01, 450.0)}}
    assert latch_study.worst(result(hold=hold))["restore"] == pytest.approx(650)


@pytest.mark.parametrize("worse, better", [(0, 1), (1, 0)])
def test_restore_is_the_slowest_stored_value(worse, better):
    hold = {FAST: {worse: (0.01, 900.0), better: (0.01, 300.0)}}
    assert latch_study.worst(result(hold=hold))["restore"] == pytest.approx(900)


@pytest.mark.parametrize("corner", list(delay.CORNERS))
def test_part_3_staying_wrong_at_one_corner_shows_as_stays(corner):
    figures = result(hold={corner: {1: (0.01, None)}})
    assert latch_study.worst(figures)["restore"] is None
    assert latch_study.row(figures, False)[latch_study.headings(False).index("restore_ps")] == "stays"


@pytest.mark.parametrize("worse, better", [(TYP, FAST), (FAST, TYP)])
def test_strike_moves_are_the_worst_corner(worse, better):
    strike = {worse: {"judged": 0.007, "whole": 0.09}, better: {"judged": 0.003, "whole": 0.06}}
    hold = latch_study.worst(result(strike=strike))
    assert hold["strike_judged"] == pytest.approx(0.007) and hold["strike_whole"] == pytest.approx(0.09)


def test_strike_moves_are_taken_apart():
    strike = {TYP: {"judged": 0.007, "whole": 0.06}, FAST: {"judged": 0.003, "whole": 0.09}}
    hold = latch_study.worst(result(strike=strike))
    assert hold["strike_judged"] == pytest.approx(0.007) and hold["strike_whole"] == pytest.approx(0.09)


def test_row_shows_every_figure_under_its_heading():
    figures = result(hold={SLOW: {0: (0.053, 420.4)}}, strike={FAST: {"judged": 0.006, "whole": 0.081}})
    cells = dict(zip(latch_study.headings(False), latch_study.row(figures, False)))
    assert cells["weak"] == "n 0.15/1.7 p 0.15/0.55" and cells["output"] == "n 0.74/0.13 p 1.12/0.13"
    shown = {
        ("dq_typical", "reject_rise", "reject_fall", "bypass_fall"): ["700", "250", "<167", "230"],
        ("transparent_fj", "gate_fj"): ["22.00", "3.50"],
        ("forced_%", "restore_ps", "strike_judged_%", "strike_whole_%"): ["5.3", "420", "0.6", "8.1"],
    }
    for names, values in shown.items():
        assert [cells[name] for name in names] == values


# worst of the strikes

def stand_in_strikes(monkeypatch, judged, whole):
    calls = []

    def strike(cell, netlist, folder, vdd, temp, header, stored, shape):
        calls.append((stored, shape))
        return latch_review.Strike(judged[stored, shape], whole[stored, shape], 0.0)
    monkeypatch.setattr(latch_study.latch_review, "strike", strike)
    return calls


RUNS = [(0, "fast"), (0, "slow"), (1, "fast"), (1, "slow")]


@pytest.mark.parametrize("judged_worst, whole_worst", [(0, 3), (3, 0), (1, 2), (2, 1)])
def test_strikes_take_the_worst_stored_value_and_shape(tmp_path, monkeypatch, judged_worst, whole_worst):
    judged = {run: 0.002 for run in RUNS} | {RUNS[judged_worst]: 0.006}
    whole = {run: 0.04 for run in RUNS} | {RUNS[whole_worst]: 0.085}
    calls = stand_in_strikes(monkeypatch, judged, whole)
    netlist = tmp_path / "net.spice"
    netlist.write_text(SCHEMATIC)
    moves = latch_study.strikes("isf_dlhq_rh_1", netlist, tmp_path, VDD, 25.0, tmp_path / "models.spice")
    assert moves == {"judged": pytest.approx(0.006), "whole": pytest.approx(0.085)}
    assert sorted(calls) == RUNS


# missing or garbled ngspice output, through a stand-in ngspice on PATH

HOLD_OUTPUT = "before_v = 0\nhigh_v = 0.01\nlow_v = 0\nback_s = 9.2e-09\nend3_v = 0\nend6_v = 1.2"
BROKEN = {
    "silent": ("", 0, "missing"),
    "garbled": (HOLD_OUTPUT.replace("high_v = 0.01", "high_v = 0.0.1"), 0, "garbled"),
    "failed": (HOLD_OUTPUT, 1, "exit code 1"),
}


def fake_ngspice(tmp_path, monkeypatch, stdout, code=0):
    """An ngspice that logs each deck's name and prints `stdout`, or stdout[deck] by deck name."""
    folder = tmp_path / "bin"
    folder.mkdir()
    outputs = stdout if isinstance(stdout, dict) else {"*": stdout}
    cases = "".join(f"{deck}) cat <<'EOF'\n{text}\nEOF\n;;\n" for deck, text in outputs.items())
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho \"$2\" >> {folder}/calls\ncase \"$2\" in\n{cases}esac\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return folder / "calls"


def test_stand_in_hold_output_is_read(tmp_path, monkeypatch):
    stored_1 = "before_v = 1.2\nhigh_v = 1.2\nlow_v = 1.1\nback_s = 9.3e-09\nend3_v = 1.2\nend6_v = 0"
    fake_ngspice(tmp_path, monkeypatch, {"hold_0.sp": HOLD_OUTPUT, "hold_1.sp": stored_1})
    netlist = tmp_path / "net.spice"
    netlist.write_text(SCHEMATIC)
    result = latch_study.hold_check("isf_dlhq_rh_1", netlist, tmp_path, VDD, 25.0, tmp_path / "models.spice")
    assert result == {0: (pytest.approx(0.01 / VDD), pytest.approx(200)),
                      1: (pytest.approx(0.1 / VDD), pytest.approx(300))}


@pytest.mark.parametrize("kind", list(BROKEN))
def test_hold_check_fails_on_broken_output(tmp_path, monkeypatch, kind):
    stdout, code, message = BROKEN[kind]
    calls = fake_ngspice(tmp_path, monkeypatch, stdout, code)
    netlist = tmp_path / "net.spice"
    netlist.write_text(SCHEMATIC)
    with pytest.raises(delay.BenchError, match=message):
        latch_study.hold_check("isf_dlhq_rh_1", netlist, tmp_path, VDD, 25.0, tmp_path / "models.spice")
    assert calls.read_text() == "hold_0.sp\n"


@pytest.mark.parametrize("kind, message", [("silent", "missing"), ("garbled", "missing"), ("failed", "exit code 1")])
def test_candidate_carries_the_error_of_its_first_run(tmp_path, monkeypatch, kind, message, kit):
    stdout, code, _ = BROKEN[kind]
    fake_ngspice(tmp_path, monkeypatch, stdout, code)
    monkeypatch.setattr(latch_study, "FOLDER", tmp_path / "study")
    result = latch_study.simulate(("J0.56-0.9", latch_study.CANDIDATES["J0.56-0.9"], False))
    assert message in result["error"] and TYP not in result


@pytest.mark.parametrize("kind", list(BROKEN))
def test_candidate_carries_the_error_of_its_hold_run(tmp_path, monkeypatch, kind, kit):
    stdout, code, message = BROKEN[kind]
    calls = fake_ngspice(tmp_path, monkeypatch, stdout, code)
    monkeypatch.setattr(latch_study, "FOLDER", tmp_path / "study")
    monkeypatch.setattr(latch_study.latch, "transparent", lambda *args: {"dq_ps": 700.0})
    result = latch_study.simulate(("J0.56-0.9", latch_study.CANDIDATES["J0.56-0.9"], False))
    assert message in result["error"] and "hold" not in result[TYP]
    assert calls.read_text() == "hold_0.sp\n"


@pytest.mark.parametrize("jobs", ["1", "2"])
def test_study_fails_when_ngspice_output_is_missing(tmp_path, monkeypatch, jobs, kit):
    fake_ngspice(tmp_path, monkeypatch, "")
    monkeypatch.setattr(latch_study, "FOLDER", tmp_path / "study")
    path = tmp_path / "table.rst"
    assert latch_study.main(["J0.56-0.9", "M0.13-0.45", "--jobs", jobs, "--table", str(path)]) == 1
    text = path.read_text()
    assert "- J0.56-0.9: ``measurement missing" in text and "- M0.13-0.45: ``measurement missing" in text


def stand_in_simulate(monkeypatch, failing):
    def simulate(job):
        name = job[0]
        return result(name=name, error="extraction failed") if name in failing else result(name=name)
    monkeypatch.setattr(latch_study, "simulate", simulate)


@pytest.mark.parametrize("failing, code", [((), 0), (("A1",), 1), (("A0",), 1)])
def test_study_fails_when_any_candidate_fails(tmp_path, monkeypatch, failing, code):
    stand_in_simulate(monkeypatch, failing)
    assert latch_study.main(["A0", "A1", "--jobs", "1", "--table", str(tmp_path / "table.rst")]) == code


# written table

def columns(rule):
    return [match.span() for match in re.finditer("=+", rule)]


@pytest.mark.parametrize("extracted", [False, True])
def test_table_is_an_rst_simple_table(tmp_path, monkeypatch, extracted):
    stand_in_simulate(monkeypatch, ("A1",))
    path = tmp_path / "table.rst"
    arguments = ["A0", "A1", "B10", "--jobs", "1", "--table", str(path)] + (["--extracted"] if extracted else [])
    latch_study.main(arguments)
    first, blank, *lines = path.read_text().splitlines()
    assert first.startswith(f".. written by study/latch_study.py {' '.join(arguments)} on ")
    assert blank == ""

    # three equal rules, and every gap between columns blank on every line
    table = lines[:lines.index(lines[0], 3) + 1]
    assert [line for line in table if line.startswith("=")] == [lines[0]] * 3
    spans = columns(lines[0])
    assert len(spans) == len(latch_study.headings(extracted))
    for line in table:
        assert all(line[end:start].strip() == "" for (_, end), (start, _) in zip(spans, spans[1:]))
        assert len(line) <= spans[-1][1]
    names = [line.split()[0] for line in table if not line.startswith("=")]
    assert names == ["name", "A0", "A1", "B10"]
    assert lines[len(table):] == ["", "These candidates could not be run:", "", "- A1: ``extraction failed``"]
