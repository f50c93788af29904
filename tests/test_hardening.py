import copy
import json
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

import hardening
import kit_extracted
import latch_seu
from delay import BenchError

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL, FAST = "typ_1p20V_25C", "fast_1p32V_m40C"
ROLES = {"part 1": ("int1",), "output": ("qi",), "clock": ("ckb1",)}
NAMES = {"qint": "qint", "qint_b": "qint_b", "gate_b": "GATE_B"}


@pytest.fixture(autouse=True)
def small_roles(monkeypatch):
    monkeypatch.setattr(hardening, "ROLES", ROLES)


def record(name):
    return hardening.load(CASES / f"hardening_{name}.json")


def latch(name, restore=True, names=None, wall=100.0):
    return {"record": record(name), "restore": restore, "names": names or {}, "wall_s": wall}


def swapped(found):
    """The record with the two stored values of every critical charge exchanged."""
    found = copy.deepcopy(found)
    figures = found["figures"]
    for name in [name for name in figures if name.startswith("qcrit_") and name.endswith("_0_fc")]:
        other = name[:-len("_0_fc")] + "_1_fc"
        figures[name], figures[other] = figures[other], figures[name]
    return found


def cell(rows, first, column):
    return next(row for row in rows if row[2] == first)[column]


# kit netlist matching

@pytest.fixture
def schematic(kit):
    cdl = kit / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
    return kit_extracted.subcircuit(cdl.read_text(), hardening.KIT)[1]


def test_renamed_kit_latch_is_matched_by_connection_and_size(schematic):
    text = (CASES / "hardening_kit_renamed.spice").read_text()
    nets = hardening.match(schematic, text, hardening.KIT)
    assert {name: nets[name] for name in ("qint", "qint_b", "GATE_B", "GATE_BB", "Db", "net4", "net9")} == {
        "qint": "n8", "qint_b": "n9", "GATE_B": "n2", "GATE_BB": "n3", "Db": "n1", "net4": "n4", "net9": "n7"}
    options = hardening.kit_options(nets, latch_seu.drain_nets(text, hardening.KIT))
    assert options[:6] == ["--loops", "latch=n9:n8", "--restored=", "--output", "n9", "--direct"]
    assert options[6:] == ["n9,Q", "--capture-nets", "n1,n2,n3,n4,n5,n6,n7,n8,n9", "--no-restore"]


@pytest.mark.parametrize("width, matches", [("1.1204u", True), ("1.1196u", True), ("1.1206u", False),
                                             ("1.1194u", False)])
def test_widths_match_to_the_nearest_nanometre(schematic, width, matches):
    text = (CASES / "hardening_kit_renamed.spice").read_text().replace("M13 n9 n8 VDD VDD sg13_lv_pmos w=1.12u",
                                                                       f"M13 n9 n8 VDD VDD sg13_lv_pmos w={width}")
    if matches:
        assert hardening.match(schematic, text, hardening.KIT)["qint_b"] == "n9"
    else:
        with pytest.raises(BenchError, match="in number or size"):
            hardening.match(schematic, text, hardening.KIT)


def test_twin_nets_that_match_two_ways_fail():
    text = (CASES / "hardening_twin.spice").read_text()
    with pytest.raises(BenchError, match="more than one way.*a is a or b"):
        hardening.match(text, text, "twin")


@pytest.mark.parametrize("old, new, message", [
    ("M13 n9 n8 VDD VDD sg13_lv_pmos w=1.12u", "M13 n9 n8 VDD VDD sg13_lv_pmos w=1.13u", "in number or size"),
    ("M5 n6 n3 n8 VDD", "M5 n6 n2 n8 VDD", "does not match"),
    ("M12 n1 D VSS VSS sg13_lv_nmos", "M12 n1 D VSS VSS sg13_hv_nmos", "in number or size"),
    ("C0 D VDD", "L0 D VDD", "unexpected device"),
    (".subckt sg13g2_dlhq_1 Q D GATE", ".subckt sg13g2_dlhq_1 D Q GATE", "has ports D Q GATE VDD VSS extracted"),
    ("M2 Q n9 VDD VDD sg13_lv_pmos w=0.56u l=0.13u", "M2 Q n9 VDD VDD sg13_lv_pmos w=0.56u", "without w or l"),
])
def test_changed_kit_latch_fails(schematic, old, new, message):
    text = (CASES / "hardening_kit_renamed.spice").read_text()
    assert old in text
    with pytest.raises(BenchError, match=message):
        hardening.match(schematic, text.replace(old, new, 1), hardening.KIT)


@pytest.mark.parametrize("text, value", [("840.00n", 840e-9), ("1.12u", 1.12e-6), ("1u", 1e-6), ("2meg", 2e6),
                                         ("1e-6", 1e-6)])
def test_spice_values(text, value):
    assert hardening.spice_value(text) == pytest.approx(value)


def test_garbled_spice_value_fails():
    with pytest.raises(BenchError, match="not a number"):
        hardening.spice_value("0.4.2u")


# records

def test_least_charge_is_picked_over_both_stored_values_in_both_orders():
    assert hardening.least({("a", 0): 30.0, ("a", 1): 45.0}) == {"a": 30.0}
    assert hardening.least({("a", 0): 45.0, ("a", 1): 30.0}) == {"a": 30.0}


@pytest.mark.parametrize("value, fails", [(1.0, False), (0.999, True), (1000.0, False), (1000.001, True),
                                          ("30", True), (None, True)])
def test_critical_charge_outside_1_to_1000_fc_or_not_a_number_fails(value, fails):
    found = record("isf_typ")
    found["figures"]["qcrit_int1_1_fc"] = value
    if fails:
        with pytest.raises(BenchError, match="int1"):
            hardening.critical_charges(found)
    else:
        assert hardening.critical_charges(found)["int1", 1] == value


def test_missing_critical_charge_fails():
    found = record("isf_typ")
    del found["figures"]["qcrit_qi_0_fc"]
    with pytest.raises(BenchError, match="qcrit_qi_0_fc is missing"):
        hardening.critical_charges(found)


@pytest.mark.parametrize("name", ["truncated", "absent"])
def test_garbled_or_absent_record_fails(name):
    with pytest.raises(BenchError, match="not JSON|not found"):
        record(name)


@pytest.mark.parametrize("key", ["figures", "strikes", "corner"])
def test_record_without_its_parts_fails(tmp_path, key):
    found = json.loads((CASES / "hardening_isf_typ.json").read_text())
    del found[key]
    path = tmp_path / "record.json"
    path.write_text(json.dumps(found))
    with pytest.raises(BenchError, match="lacks"):
        hardening.load(path)


def test_strike_without_key_or_no_hold_strike_fails():
    found = record("isf_typ")
    found["strikes"][0] = {"charge_fc": 1000.0}
    with pytest.raises(BenchError, match="has no key"):
        hardening.struck_nets(found)
    found["strikes"] = [strike for strike in record("isf_typ")["strikes"] if strike["key"][0] != "hold"]
    with pytest.raises(BenchError, match="no strike in hold"):
        hardening.struck_nets(found)


def test_net_without_role_or_role_not_struck_fails():
    with pytest.raises(BenchError, match="nets without a role: d1; roles not struck: none"):
        hardening.isf_groups(["ckb1", "d1", "int1", "qi"])
    with pytest.raises(BenchError, match="nets without a role: none; roles not struck: int1"):
        hardening.isf_groups(["ckb1", "qi"])


def test_kit_net_without_schematic_name_fails():
    with pytest.raises(BenchError, match="no schematic name for net7"):
        hardening.kit_nodes(["qint", "net7"], NAMES)


# table

def test_charge_table_holds_every_corner_and_the_kit_at_its_own():
    isf = {TYPICAL: record("isf_typ"), FAST: record("isf_fast")}
    headings, rows = hardening.charge_rows(isf, latch("kit_typ", names=NAMES))
    assert headings[4:] == ["typ 0", "typ 1", "fast 0", "fast 1"]
    assert [row[2] for row in rows] == ["int1", "qi", "ckb1", "qint", "qint_b", "GATE_B"]
    assert cell(rows, "int1", slice(4, 8)) == ["30", "45", "52", "38"]
    assert cell(rows, "GATE_B", slice(3, 8)) == ["gate_b", "1000", "260", "-", "-"]


def test_charge_table_fails_when_the_corners_struck_other_nets():
    fast = record("isf_fast")
    fast["strikes"] = [strike for strike in fast["strikes"] if strike["key"][1] != "qi"]
    with pytest.raises(BenchError, match="struck nets differ"):
        hardening.charge_rows({TYPICAL: record("isf_typ"), FAST: fast}, latch("kit_typ", names=NAMES))


def test_figure_table_shows_restore_not_searched_and_none_restored():
    headings, rows = hardening.figure_rows([latch("isf_typ"), latch("isf_fast"),
                                            latch("kit_typ", restore=False, names=NAMES, wall=61.4)])
    table = {row[1] + row[0]: dict(zip(headings, row)) for row in rows}
    typical = table[TYPICAL + hardening.CELL]
    assert (typical["upsets"], typical["restore_ps"], typical["pin_upsets"]) == ("2", "1230", "1")
    assert typical["strikes"] == 8
    assert table[FAST + hardening.CELL]["restore_ps"] == "none"
    kit = table[TYPICAL + hardening.KIT]
    assert (kit["restore_ps"], kit["unrestored_nets"], kit["upsets"], kit["wall_s"]) == (
        hardening.NOT_SEARCHED, hardening.NOT_SEARCHED, "24", "61")



@pytest.mark.parametrize("name", ["upsets", "q_transient_ps", "latent_flips", "pin_upsets", "unrestored_nets"])
def test_missing_figure_fails(name):
    isf = latch("isf_typ")
    del isf["record"]["figures"][name]
    with pytest.raises(BenchError, match=f"{name} is missing"):
        hardening.figure_rows([isf])


def test_restore_figure_missing_while_every_net_was_restored_fails():
    isf = latch("isf_typ")
    del isf["record"]["figures"]["restore_ps"]
    with pytest.raises(BenchError, match="restore_ps is missing"):
        hardening.figure_rows([isf])


def test_table_names_its_generator_and_run_first():
    text = hardening.table_text([latch("isf_typ"), latch("kit_typ", restore=False, names=NAMES)], "a run")
    assert text.splitlines()[0] == f".. written by {hardening.SCRIPT} from the strike bench runs of a run"


# plot

@pytest.mark.parametrize("exchange", [False, True])
def test_plot_shows_the_least_charge_of_either_stored_value(exchange):
    isf, kit = record("isf_typ"), latch("kit_typ", names=NAMES)
    if exchange:
        isf, kit["record"] = swapped(isf), swapped(kit["record"])
    text = hardening.plot_text(isf, kit, "a run")
    titles = [element.text for element in ElementTree.fromstring(text).iter("{http://www.w3.org/2000/svg}title")]
    assert titles == ["int1 30 fC", "qi 800 fC", "ckb1 1000 fC", "qint 9 fC", "qint_b 17 fC", "GATE_B 260 fC"]


def test_plot_names_its_generator_and_run_on_its_first_line():
    run = "``study/hardening.py --jobs 3`` on 2026-12-20 at commit abc & co"
    text = hardening.plot_text(record("isf_typ"), latch("kit_typ", names=NAMES), run)
    assert f"written by {hardening.SCRIPT}" in text.splitlines()[0]
    desc = ElementTree.fromstring(text).find("{http://www.w3.org/2000/svg}desc")
    assert desc.text == f"written by {hardening.SCRIPT} from the strike bench runs of {run}"


def test_plot_bars_are_on_a_log_axis_from_1_to_1000_fc():
    text = hardening.plot_text(record("isf_typ"), latch("kit_typ", names=NAMES), "a run")
    bars = [element for element in ElementTree.fromstring(text).iter("{http://www.w3.org/2000/svg}rect")
            if element.find("{http://www.w3.org/2000/svg}title") is not None]
    heights = {bar.find("{http://www.w3.org/2000/svg}title").text.split()[0]: float(bar.get("height"))
               for bar in bars}
    assert heights["ckb1"] == pytest.approx(300.0, abs=0.1)
    assert heights["qint"] == pytest.approx(300.0 * hardening.math.log10(9) / 3, abs=0.1)


def test_plot_fails_on_a_missing_kit_charge():
    kit = latch("kit_typ", names=NAMES)
    del kit["record"]["figures"]["qcrit_qint_b_1_fc"]
    with pytest.raises(BenchError, match="qcrit_qint_b_1_fc"):
        hardening.plot_text(record("isf_typ"), kit, "a run")


# command

def summary(tmp_path, kit="kit_typ"):
    runs = [{"cell": hardening.CELL, "corner": TYPICAL, "record": str(CASES / "hardening_isf_typ.json"),
             "wall_s": 900.0, "restore": True, "names": {}},
            {"cell": hardening.KIT, "corner": TYPICAL, "record": str(CASES / f"hardening_{kit}.json"),
             "wall_s": 300.0, "restore": False, "names": NAMES}]
    path = tmp_path / "runs.json"
    path.write_text(json.dumps({"run": "a run", "runs": runs}))
    return path


def written(tmp_path):
    return ["--write-only", "--folder", str(tmp_path), "--table", str(tmp_path / "table.rst"),
            "--plot", str(tmp_path / "plot.svg")]


def test_write_only_writes_table_and_plot(tmp_path):
    summary(tmp_path)
    assert hardening.main(written(tmp_path)) == 0
    assert "qint_b" in (tmp_path / "table.rst").read_text()
    assert "written by" in (tmp_path / "plot.svg").read_text().splitlines()[0]


@pytest.mark.parametrize("kit", ["truncated", "absent"])
def test_write_only_fails_on_a_bad_record_and_writes_nothing(tmp_path, kit):
    summary(tmp_path, kit)
    assert hardening.main(written(tmp_path)) == 1
    assert not (tmp_path / "table.rst").exists() and not (tmp_path / "plot.svg").exists()


@pytest.mark.parametrize("key", ["wall_s", "names", "record", "restore"])
def test_write_only_fails_on_a_garbled_run(tmp_path, key):
    path = summary(tmp_path)
    found = json.loads(path.read_text())
    del found["runs"][1][key]
    path.write_text(json.dumps(found))
    assert hardening.main(written(tmp_path)) == 1
    assert not (tmp_path / "table.rst").exists()


def test_write_only_without_runs_fails(tmp_path):
    assert hardening.main(written(tmp_path)) == 1
    assert not (tmp_path / "table.rst").exists()


# runs, with a stand-in for the bench

STAND_IN = """import json, sys
arguments = dict(zip(sys.argv[1::2], sys.argv[2::2]))
if {failing!r} in arguments["--corner"]:
    sys.exit("latch strike bench: ngspice failed")
name = "kit_typ" if arguments["--cell"] == "sg13g2_dlhq_1" else "isf_typ"
found = json.load(open({cases!r} + "/hardening_" + name + ".json"))
found["corner"] = arguments["--corner"]
open(arguments["--record"], "w").write(json.dumps(found))
"""


def stand_in(tmp_path, monkeypatch, failing):
    script = tmp_path / "bench.py"
    script.write_text(STAND_IN.format(failing=failing, cases=str(CASES)))
    monkeypatch.setattr(hardening, "BENCH", script)
    kit = hardening.Run(hardening.KIT, TYPICAL, CASES / "hardening_kit_renamed.spice", ["--no-restore"],
                        restore=False, names=NAMES)
    monkeypatch.setattr(hardening, "kit_run", lambda: kit)
    return ["--folder", str(tmp_path / "runs"), "--table", str(tmp_path / "table.rst"),
            "--plot", str(tmp_path / "plot.svg"), "--jobs", "2"]


def test_every_run_is_recorded_and_written(tmp_path, monkeypatch):
    assert hardening.main(stand_in(tmp_path, monkeypatch, "nocorner")) == 0
    runs = json.loads((tmp_path / "runs" / "runs.json").read_text())["runs"]
    assert [(run["cell"], run["corner"]) for run in runs] == [(hardening.KIT, TYPICAL)] + [
        (hardening.CELL, corner) for corner in hardening.delay.CORNERS]
    assert all(run["command"][run["command"].index("--jobs") + 1] == "1" for run in runs)
    rows = [line.split() for line in (tmp_path / "table.rst").read_text().splitlines()]
    assert [row[1] for row in rows if row[:1] == [hardening.CELL] and row[1].endswith("C")] == list(
        hardening.delay.CORNERS)


def test_failed_run_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    assert hardening.main(stand_in(tmp_path, monkeypatch, "slow")) == 1
    assert "isf_dlhq_rh_1_slow_1p08V_125C exited with 1" in capsys.readouterr().out
    assert not (tmp_path / "runs" / "runs.json").exists() and not (tmp_path / "table.rst").exists()
