import os
import re
import stat
import sys

import pytest

import delay
import latch_seu
import output_stage
from layout.cell import LayoutError

SCHEMATIC = output_stage.SCHEMATIC.read_text()
TYP = output_stage.TYPICAL


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def widths(text):
    return {name: float(re.search(r"w=([\d.]+)u", " ".join(words)).group(1)) for name, words in devices(text).items()}


# candidate netlists

def test_reference_candidate_is_the_committed_schematic():
    assert output_stage.schematic(output_stage.CELL, output_stage.CANDIDATES["O0"]) == SCHEMATIC


@pytest.mark.parametrize("factor", [2, 3])
def test_widening_scales_the_c_element_and_output_only(factor):
    text = output_stage.schematic("cell", (("single", output_stage.widened(factor), {})))
    wide, committed = widths(text), widths(SCHEMATIC)
    for name, width in committed.items():
        scaled = name in output_stage.ELEMENT + output_stage.OUTPUT
        assert wide[name] == pytest.approx(width * factor if scaled else width)


def test_output_can_be_widened_apart():
    sizes = output_stage.CANDIDATES["O4"][1]
    assert sizes["XC1N"] == (1.35, 0.13) and sizes["XON"] == (3.36, 0.13) and sizes["XI3N"] == (0.15, 0.6)


def test_widest_candidate_keeps_every_other_device():
    sizes = output_stage.CANDIDATES["O1"][1]
    changed = {name for name, size in sizes.items() if size != output_stage.reference.SIZES[name]}
    assert changed == set(output_stage.ELEMENT + output_stage.OUTPUT)


# the widest one-row candidate draws, and a device 0.01 um wider does not

def test_widest_candidate_draws_in_one_row():
    cell = output_stage.draw("isf_output_o1", output_stage.CANDIDATES["O1"])
    assert round(cell.width / cell.rules.row("site_width")) == 56


@pytest.mark.parametrize("device, message", [("XC1P", "poly route of D"), ("XC1N", "over the 0.74 um")])
def test_device_past_the_widest_does_not_draw(device, message):
    stage, sizes, merge = output_stage.CANDIDATES["O1"]
    w, l = sizes[device]
    with pytest.raises(LayoutError, match=message):
        output_stage.draw("isf_output_wider", (stage, {**sizes, device: (round(w + 0.01, 3), l)}, merge))


def test_split_stage_draws_in_one_row():
    cell = output_stage.draw("isf_output_s1", output_stage.CANDIDATES["S1"])
    assert round(cell.width / cell.rules.row("site_width")) == 75


def test_unknown_stage_has_no_layout():
    with pytest.raises(LayoutError, match="no layout"):
        output_stage.draw("isf_output_s9", ("triple", output_stage.reference.SIZES, {}))


def test_split_layout_draws_the_merging_pmos_no_wider():
    stage, sizes, merge = output_stage.CANDIDATES["S1"]
    with pytest.raises(LayoutError, match="poly route of D"):
        output_stage.draw("isf_output_wider", (stage, sizes, {**merge, "XMBP": (0.9, 0.13)}))


def test_sizes_are_read_from_every_device_line():
    assert output_stage.sizes_from(SCHEMATIC) == output_stage.reference.SIZES


# split stage

def split_text():
    return output_stage.schematic("cell", output_stage.CANDIDATES["S1"])


def test_split_doubles_the_c_element_and_s_onto_qia_and_qib():
    parts = devices(split_text())
    for name in output_stage.ELEMENT + output_stage.SCHMITT:
        original = devices(SCHEMATIC)[name]
        for suffix in output_stage.COPIES:
            copy = parts[name + suffix.upper()]
            expected = [word + suffix if word in output_stage.SPLIT_NETS else word for word in original[1:5]]
            assert copy[1:5] == expected and copy[5:] == original[5:]
        assert name not in parts


def test_split_merges_the_copies_into_q_in_place_of_the_inverter():
    parts = devices(split_text())
    assert not set(output_stage.OUTPUT) & set(parts)
    assert parts["XMBN"][1:4] == ["on", "qib", "VSS"] and parts["XMAN"][1:4] == ["Q", "qia", "on"]
    assert parts["XMBP"][1:4] == ["op", "qib", "VDD"] and parts["XMAP"][1:4] == ["Q", "qia", "op"]
    assert parts["XKN"][1:3] == ["qk", "Q"] and parts["XKFN"][1:3] == ["Q", "qk"]
    nets = {word for words in parts.values() for word in words[1:5]}
    assert "qi" not in nets and {"qia", "qib", "on", "op", "qk"} <= nets


def test_split_keeps_the_ports_and_the_other_devices():
    text = split_text()
    assert ".subckt cell Q D GATE VDD VSS" in text and text.rstrip().endswith(".ends")
    kept = set(devices(SCHEMATIC)) - set(output_stage.ELEMENT + output_stage.SCHMITT + output_stage.OUTPUT)
    assert {name: devices(text)[name] for name in kept} == {name: devices(SCHEMATIC)[name] for name in kept}


def test_split_leaves_no_empty_heading():
    lines = split_text().splitlines()
    assert not [line for line, following in zip(lines, lines[1:]) if line.startswith("* ") and following.startswith("* ")]


@pytest.mark.parametrize("device", ["XON", "XCCP", "XSFN"])
def test_split_of_a_schematic_without_a_device_fails(device):
    text = re.sub(rf"^{device} .*\n", "", SCHEMATIC, flags=re.M)
    with pytest.raises(delay.BenchError, match=device):
        output_stage.split(text, output_stage.MERGE)


@pytest.mark.parametrize("change", ["missing", "extra"])
def test_split_needs_exactly_the_merging_sizes(change):
    merge = dict(output_stage.MERGE)
    if change == "missing":
        del merge["XKFP"]
    else:
        merge["XKX"] = (0.15, 0.13)
    with pytest.raises(delay.BenchError, match="exactly"):
        output_stage.split(SCHEMATIC, merge)


def test_unknown_stage_fails():
    with pytest.raises(delay.BenchError, match="unknown output stage"):
        output_stage.schematic("cell", ("triple", output_stage.reference.SIZES, {}))


@pytest.mark.parametrize("name", list(output_stage.CANDIDATES))
def test_struck_nets_are_drain_nets_of_the_candidate(name):
    stage = output_stage.CANDIDATES[name][0]
    text = output_stage.schematic("cell", output_stage.CANDIDATES[name])
    nets = output_stage.struck_nets(stage)
    assert len(set(nets)) == len(nets) and set(nets) <= set(latch_seu.drain_nets(text, "cell"))


def test_split_judges_only_q_from_a_hundredth():
    single, split = output_stage.design("single"), output_stage.design("split")
    assert single.direct == ("qi", "Q") and split.direct == ("Q",)
    assert split.output == "qia" and split.loops == single.loops


# worst picks

def record(net, move, beyond, upset=None, stored=0, direction="down", shape="fast", corner=TYP):
    return {"key": ["hold", net, stored, direction, shape], "judged_move": move, "beyond_ps": beyond,
            "upset": move > 0.1 if upset is None else upset, "corner": corner}


@pytest.mark.parametrize("first, second", [((0.3, 100.0), (0.05, 900.0)), ((0.05, 900.0), (0.3, 100.0))])
def test_per_net_takes_the_largest_move_and_longest_time_apart(first, second):
    records = [record("qi", *first, stored=0), record("qi", *second, stored=1)]
    entry = output_stage.per_net(records)["qi"]
    assert entry["judged_move"] == 0.3 and entry["beyond_ps"] == 900.0 and entry["upsets"] == 1
    assert entry["worst"]["key"][2] == (0 if first[0] == 0.3 else 1)


def test_per_net_keeps_nets_apart():
    nets = output_stage.per_net([record("qi", 0.5, 10.0), record("Q", 0.02, 5.0), record("qi", 0.2, 3.0)])
    assert nets["qi"]["upsets"] == 2 and nets["Q"]["upsets"] == 0 and nets["Q"]["judged_move"] == 0.02


def test_per_net_without_records_fails():
    with pytest.raises(delay.BenchError, match="no strike records"):
        output_stage.per_net([])


@pytest.mark.parametrize("order", [("qi", "Q"), ("Q", "qi")])
def test_worst_is_taken_over_nets_in_either_order(order):
    moves = {"qi": (0.4, 200.0), "Q": (0.05, 700.0)}
    result = {"name": "O0", "strikes": output_stage.per_net([record(net, *moves[net]) for net in order])}
    figures = output_stage.worst(result)
    assert figures == {"failing": ["qi"], "judged_move": 0.4, "beyond_ps": 700.0}


@pytest.mark.parametrize("rise, fall, text", [(3e-10, 2e-10, "200"), (2e-10, 3e-10, "200"), (None, 2e-10, "<167"),
                                              (2e-10, None, "<167")])
def test_reject_is_the_smaller_sense_or_a_bound(rise, fall, text):
    assert output_stage.reject({"rise": rise, "fall": fall}) == text


def test_reject_without_both_senses_fails():
    with pytest.raises(delay.BenchError, match="not of both senses"):
        output_stage.reject({"rise": 2e-10})


# table

def result(name="O0", extracted=False, error=None):
    figures = {"dq_ps": 600.0, "transparent_energy_fj": 22.44, "gate_energy_fj": 3.8, "gate_cap_ff": 4.1}
    value = {"name": name, "extracted": extracted, "stage": "single", "failed": [],
             "reject": {"rise": 2.2e-10, "fall": 4.5e-10},
             TYP: figures, "strikes": output_stage.per_net([record("qi", 0.3, 900.0), record("sn", 0.01, 0.0)])}
    if extracted:
        value.update({corner: figures for corner in delay.CORNERS}, sites=56)
    if error:
        value = {"name": name, "extracted": extracted, "stage": "single", "error": error}
    return value


def test_row_shows_every_figure_under_its_heading():
    cells = dict(zip(output_stage.HEADINGS, output_stage.row(result(extracted=True))))
    assert cells == {"name": "O0", "stage": "single", "view": "extracted", "sites": "56", "dq_typical": "600",
                     "dq_slow": "600", "dq_fast": "600", "transparent_fj": "22.44", "gate_fj": "3.80",
                     "gate_cap_ff": "4.10", "reject_ps": "220", "failing_nets": "1 of 2", "judged_%": "30.0",
                     "beyond_ps": "900"}


def test_schematic_row_leaves_the_other_corners_out():
    cells = dict(zip(output_stage.HEADINGS, output_stage.row(result())))
    assert (cells["sites"], cells["dq_slow"], cells["dq_fast"]) == ("-", "-", "-")


def stand_in_simulate(monkeypatch, failing):
    def simulate(job):
        name, extracted, _ = job
        return result(name, extracted, "extraction failed" if name in failing else None)
    monkeypatch.setattr(output_stage, "simulate", simulate)


def test_table_is_generated_rst(tmp_path, monkeypatch):
    stand_in_simulate(monkeypatch, ("O1",))
    path = tmp_path / "table.rst"
    arguments = ["O0", "O1", "--jobs", "1", "--table", str(path)]
    assert output_stage.main(arguments) == 1
    first, blank, *lines = path.read_text().splitlines()
    assert first.startswith(f".. written by study/output_stage.py {' '.join(arguments)} on ")
    assert blank == ""
    rules = [index for index, line in enumerate(lines) if line.startswith("=")]
    assert len(rules) == 6 and lines[rules[0]] == lines[rules[1]] == lines[rules[2]]
    names = [line.split()[:3] for line in lines[rules[1] + 1:rules[2]]]
    assert names == [["O0", "single", "schematic"], ["O0", "single", "extracted"],
                     ["O1", "single", "schematic"], ["O1", "single", "extracted"]]
    nets = [line.split()[:3] for line in lines[rules[4] + 1:rules[5]]]
    assert nets == [["O0", "schematic", "qi"], ["O0", "schematic", "sn"], ["O0", "extracted", "qi"],
                    ["O0", "extracted", "sn"]]
    assert lines[rules[5] + 1:] == ["", "These runs could not be measured in full:", "",
                                    "- O1 schematic: ``extraction failed``", "- O1 extracted: ``extraction failed``"]


@pytest.mark.parametrize("failing, code", [((), 0), (("O1",), 1), (("O0",), 1)])
def test_study_fails_when_any_candidate_fails(monkeypatch, failing, code):
    stand_in_simulate(monkeypatch, failing)
    assert output_stage.main(["O0", "O1", "--jobs", "1"]) == code


@pytest.mark.parametrize("argument", ["O9", "--views=layout", "--corners=nokit_1p20V_25C"])
def test_unknown_candidate_view_or_corner_fails(monkeypatch, argument):
    stand_in_simulate(monkeypatch, ())
    assert output_stage.main([argument, "--jobs", "1"]) == 1


# missing or garbled runs, through a stand-in ngspice on PATH

def fake_ngspice(tmp_path, monkeypatch, stdout, code=0, runs=False):
    """An ngspice that prints `stdout`, or with `runs` prints it after the mark of every run of
    the batch deck that it is given, with the sign of that run's strike in place of SIGN."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"""#!{sys.executable}
import re, sys
text = {stdout!r}
if not {runs!r}:
    print(text)
else:
    sign = ""
    for line in open(sys.argv[2]):
        peak = re.search(r"(?:alterparam pk\\d+=|@istrike\\d+\\[exp\\] = \\[ 0 )(\\S+)", line)
        if peak and float(peak.group(1)) != 0:
            sign = "-" if float(peak.group(1)) < 0 else ""
        mark = re.match(r"echo (run = \\d+)", line)
        if mark:
            print(mark.group(1))
            print(text.replace("SIGN", sign))
sys.exit({code})
""")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


STRIKE_MEASURES = ("charge_c", "judged_high_v", "judged_low_v", "whole_high_v", "whole_low_v", "beyond_s",
                   "part1_0_v", "part1_1_v", "part2_0_v", "part2_1_v", "part3_0_v", "part3_1_v")


def measures(charge="SIGN1e-12", skip=None):
    return "\n".join(f"{name} = {charge if name == 'charge_c' else '0'}" for name in STRIKE_MEASURES if name != skip)


@pytest.mark.parametrize("stdout, code, runs, message", [
    ("", 0, False, "printed runs"),
    (measures(charge="SIGN1e-12.5"), 0, True, "garbled"),
    (measures(skip="beyond_s"), 0, True, "missing"),
    (measures(), 1, True, "exit code 1"),
    (measures(charge="2e-12"), 0, True, "delivered"),
])
def test_strikes_fail_on_broken_output(tmp_path, monkeypatch, stdout, code, runs, message, kit):
    fake_ngspice(tmp_path, monkeypatch, stdout, code, runs)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(SCHEMATIC)
    (tmp_path / "models.spice").write_text("* models\n")
    with pytest.raises(delay.BenchError, match=message):
        output_stage.strikes(output_stage.CELL, netlist, tmp_path / "run", 1.2, 25.0, tmp_path / "models.spice",
                             "single")


def test_stand_in_strikes_are_read(tmp_path, monkeypatch, kit):
    fake_ngspice(tmp_path, monkeypatch, measures(), runs=True)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(SCHEMATIC)
    (tmp_path / "models.spice").write_text("* models\n")
    records = output_stage.strikes(output_stage.CELL, netlist, tmp_path / "run", 1.2, 25.0, tmp_path / "models.spice",
                                   "single")
    nets = output_stage.per_net(records)
    assert list(nets) == output_stage.struck_nets("single")
    assert all(entry["upsets"] == 4 and entry["judged_move"] == pytest.approx(1.0) for entry in nets.values())


def test_strikes_short_of_a_record_fail(tmp_path, monkeypatch):
    def short(*args, **options):
        return {}, [{}] * (len(options["nets"]) * 8 - 1)
    monkeypatch.setattr(output_stage.latch_seu, "run", short)
    with pytest.raises(delay.BenchError, match="records for"):
        output_stage.strikes(output_stage.CELL, tmp_path / "cell.spice", tmp_path / "run", 1.2, 25.0,
                             tmp_path / "models.spice", "single")


def test_candidate_carries_the_error_of_its_first_run(tmp_path, monkeypatch, kit):
    fake_ngspice(tmp_path, monkeypatch, "")
    monkeypatch.setattr(output_stage, "FOLDER", tmp_path / "study")
    value = output_stage.simulate(("O0", False, (TYP,)))
    assert TYP not in value and "reject" not in value and "strikes" not in value
    assert [message.split(":")[0] for message in value["failed"]] == [
        f"latch bench at {TYP}", f"rejected pulses at {output_stage.FAST}", f"strikes at {TYP}"]
    assert all("missing" in message or "printed runs" in message for message in value["failed"])


def test_figures_left_out_show_as_dashes():
    value = result(extracted=True)
    del value[TYP], value["reject"], value["strikes"]
    cells = dict(zip(output_stage.HEADINGS, output_stage.row(value)))
    assert [cells[name] for name in ("dq_typical", "dq_slow", "transparent_fj", "reject_ps", "failing_nets")] == \
        ["-", "600", "-", "-", "-"]


def test_net_rows_name_the_corner_of_the_largest_move():
    value = result()
    value["strikes"] = output_stage.per_net([record("qi", 0.2, 5.0, corner="slow_1p08V_125C", stored=1),
                                             record("qi", 0.1, 9.0)])
    assert output_stage.net_rows(value) == [["O0", "schematic", "qi", "1", "20.0", "9", "slow_1p08V_125C 1 down fast"]]


def test_study_fails_when_a_figure_is_left_out(monkeypatch):
    def simulate(job):
        value = result(job[0], job[1])
        value["failed"] = ["strikes at typ_1p20V_25C: no"]
        return value
    monkeypatch.setattr(output_stage, "simulate", simulate)
    assert output_stage.main(["O0", "--jobs", "1", "--views", "schematic"]) == 1


def healthy(job):
    return result(job[0], job[1])


def test_pool_keeps_the_candidate_order(tmp_path, monkeypatch):
    monkeypatch.setattr(output_stage, "simulate", healthy)
    path = tmp_path / "table.rst"
    assert output_stage.main(["O0", "S1", "--jobs", "2", "--table", str(path)]) == 0
    lines = path.read_text().splitlines()
    rows = [line.split()[:3] for line in lines[5:9]]
    assert rows == [["O0", "single", "schematic"], ["O0", "single", "extracted"],
                    ["S1", "single", "schematic"], ["S1", "single", "extracted"]]
