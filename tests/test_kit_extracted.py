from pathlib import Path

import klayout.db as db
import pytest

import kit_extracted as kit
from delay import BenchError

SD1, SD3 = kit.CELLS
TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"

CDL = """* library
.SUBCKT sg13g2_dlygate4sd1_10 X A VDD VSS
.ENDS
.SUBCKT sg13g2_dlygate4sd1_1 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS
.subckt swapped A X VDD VSS
.ends
.SUBCKT open X A VDD VSS
MN0 X A VSS VSS sg13_lv_nmos
"""


def figures(delay_ps, reject_ps=None):
    values = {"delay_ps": delay_ps, "energy_fj": 10.0}
    if reject_ps is not None:
        values.update(dict.fromkeys(kit.REJECT_COLUMNS, reject_ps))
    return values, None


# kit copies

def test_subcircuit_is_taken_whole_by_its_exact_name():
    ports, text = kit.subcircuit(CDL, SD1)
    assert ports == kit.PORTS
    assert text.startswith(".SUBCKT sg13g2_dlygate4sd1_1 X A VDD VSS\n")
    assert text.rstrip().endswith("ng=1\n.ENDS")


@pytest.mark.parametrize("cell, message", [("sg13g2_dlygate4sd3_1", "not found"), ("open", "no .ENDS")])
def test_missing_or_open_subcircuit_fails(cell, message):
    with pytest.raises(BenchError, match=message):
        kit.subcircuit(CDL, cell)


def test_port_order_other_than_the_benches_fails(tmp_path, monkeypatch):
    for part in ("cdl", "gds"):
        (tmp_path / part).mkdir()
    (tmp_path / "cdl" / "sg13g2_stdcell.cdl").write_text(CDL)
    (tmp_path / "gds" / "sg13g2_stdcell.gds").write_text("")
    monkeypatch.setattr(kit, "library", lambda: tmp_path)
    with pytest.raises(BenchError, match="ports A X VDD VSS"):
        kit.project("swapped", tmp_path / "project")


def test_layout_copy_holds_the_cell_and_its_hierarchy_only(tmp_path):
    layout = db.Layout()
    top, child, other = (layout.create_cell(name) for name in ("top", "child", "other"))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    source = tmp_path / "library.gds"
    layout.write(str(source))

    kit.copy_layout("top", source, tmp_path / "top.gds")
    copy = db.Layout()
    copy.read(str(tmp_path / "top.gds"))
    assert sorted(cell.name for cell in copy.each_cell()) == ["child", "top"]
    with pytest.raises(BenchError, match="not found"):
        kit.copy_layout("absent", source, tmp_path / "absent.gds")


# runs and table

def test_filter_bench_runs_at_every_corner_on_the_filter_cell_only():
    assert kit.plan([SD1]) == [(SD1, TYPICAL, "delay")]
    jobs = kit.plan([SD1, SD3])
    assert [job for job in jobs if job[2] == "setfilt"] == [(SD3, corner, "setfilt") for corner in kit.delay.CORNERS]


@pytest.mark.parametrize("order", [1, -1])
def test_delay_bench_wins_over_filter_bench_in_either_order(order):
    measured = {(SD3, TYPICAL, "delay"): figures(410.0), (SD3, TYPICAL, "setfilt"): figures(420.0, 200.0)}
    jobs = list(measured)[::order]
    [row] = kit.rows(jobs, set(), measured)
    assert row["delay_ps"] == 410.0
    assert row["reject_ps"] == 200.0


def test_failed_and_unrun_figures_are_never_zero():
    jobs = [(SD1, TYPICAL, "delay"), (SD3, SLOW, "setfilt")]
    measured = {jobs[1]: (None, "the narrowest pulse that the bench draws (166.7 ps) is not rejected")}
    table = kit.rows(jobs, {SD1}, measured)
    assert table[0]["delay_ps"] == kit.FAILED
    assert table[0]["reject_ps"] == kit.NOT_RUN
    assert all(table[1][column] == kit.FAILED for column in kit.DELAY_COLUMNS + kit.REJECT_COLUMNS)

    lines = kit.format_table(table)
    assert lines[1].split()[2:] == ["error", "error", "-", "-", "-", "-"]
    assert lines[-2] == f"{SD1} {TYPICAL} delay: not run, the extraction failed"
    assert lines[-1].endswith("setfilt: the narrowest pulse that the bench draws (166.7 ps) is not rejected")


def test_table_prints_figures_with_their_digits():
    [row] = kit.rows([(SD3, TYPICAL, "setfilt")], set(), {(SD3, TYPICAL, "setfilt"): figures(407.84, 201.76)})
    lines = kit.format_table([row])
    assert lines[1].split() == [SD3, TYPICAL, "407.8", "10.00", "201.8", "201.8", "201.8", "201.8"]
    assert len(lines) == 2


# arguments

def test_cells_are_run_in_the_kit_order():
    assert kit.arguments([]).cells == [SD1, SD3]
    assert kit.arguments([SD3, SD1]).cells == [SD1, SD3]


@pytest.mark.parametrize("argv", [["sg13g2_buf_1"], ["--jobs", "0"], ["--jobs", "two"]])
def test_bad_arguments_fail(argv):
    with pytest.raises(SystemExit):
        kit.arguments(argv)


# filter figures, with a bound where the narrowest pulse passes

@pytest.mark.parametrize("widths, smallest", [
    ({"rise": 300e-12, "fall": 250e-12}, 250.0),
    ({"rise": 250e-12, "fall": 300e-12}, 250.0),
    ({"rise": None, "fall": 300e-12}, "<167"),
    ({"rise": 300e-12, "fall": None}, "<167"),
])
def test_filter_figures_take_the_smaller_sense_or_a_bound(tmp_path, monkeypatch, widths, smallest):
    monkeypatch.setattr(kit.delay, "prepare", lambda netlist, folder, process: (netlist, folder, "header"))
    monkeypatch.setattr(kit.delay, "run", lambda *args, **kwargs: {"delay_ps": 400.0, "energy_fj": 20.0})

    def reject_width(cell, netlist, folder, vdd, temp, header, sense, fraction=0.5):
        if widths[sense] is None:
            raise kit.setfilt.NarrowError("the narrowest pulse that the bench draws (166.7 ps) is not rejected")
        return widths[sense]
    monkeypatch.setattr(kit.setfilt, "reject_width", reject_width)

    result = kit.filter_figures(SD3, tmp_path / "n.spice", tmp_path, 1.2, 25.0, "tt")
    if isinstance(smallest, str):
        assert result["reject_ps"] == smallest
    else:
        assert result["reject_ps"] == pytest.approx(smallest)
    assert result["delay_ps"] == 400.0


def test_filter_figures_fail_on_any_other_bench_error(tmp_path, monkeypatch):
    monkeypatch.setattr(kit.delay, "prepare", lambda netlist, folder, process: (netlist, folder, "header"))
    monkeypatch.setattr(kit.delay, "run", lambda *args, **kwargs: {"delay_ps": 400.0, "energy_fj": 20.0})

    def reject_width(*args, **kwargs):
        raise BenchError("measurement missing from ngspice output: extreme_v")
    monkeypatch.setattr(kit.setfilt, "reject_width", reject_width)

    with pytest.raises(BenchError, match="extreme_v"):
        kit.filter_figures(SD3, tmp_path / "n.spice", tmp_path, 1.2, 25.0, "tt")
