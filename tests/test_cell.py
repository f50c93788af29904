import klayout.db as db
import pytest

from layout.cell import Break, Cell, Diff, Gate, LayoutError
from layout.delay import Stage, chain
from layout.rules import Rules

RULES = Rules()
GRID = RULES["grid"]


def inverter(wn=0.42, ln=0.13, wp=0.42, lp=0.13):
    cell = Cell("isf_test_1", RULES)
    cell.place([Diff("source", n="VSS", p="VDD"), Gate("gate", "A", wn, ln, wp, lp), Diff("drain", n="Y", p="Y")])
    return cell


def test_least_sizes_pass():
    inverter(wn=RULES["Act.a"], ln=RULES["Gat.a"], wp=RULES["Act.a"], lp=RULES["Gat.a"])


@pytest.mark.parametrize("field", ["wn", "wp"])
def test_width_just_under_act_a_fails(field):
    with pytest.raises(LayoutError, match="under Act.a"):
        inverter(**{field: round(RULES["Act.a"] - GRID, 3)})


@pytest.mark.parametrize("field", ["ln", "lp"])
def test_length_just_under_gat_a_fails(field):
    with pytest.raises(LayoutError, match="under Gat.a"):
        inverter(**{field: round(RULES["Gat.a"] - GRID, 3)})


# n: the row template's nmos_width_max. p: pSD ends at psd_top 3.60 and keeps pSD.i 0.30 from the
# gate, which starts at the channel edge 2.18, so 3.60 - 0.30 - 2.18 = 1.12
@pytest.mark.parametrize("row, limit", [("n", 0.74), ("p", 1.12)])
def test_width_just_over_the_row_fails(row, limit):
    assert Cell("isf_test_1", RULES).max_width[row] == pytest.approx(limit)
    inverter(**{"w" + row: limit})
    with pytest.raises(LayoutError, match="over the"):
        inverter(**{"w" + row: round(limit + GRID, 3)})


def test_off_grid_length_fails():
    with pytest.raises(LayoutError, match="off the"):
        inverter(ln=0.132)


def test_rows_hold_the_kit_output_stage():
    cell = Cell("isf_test_1", RULES)
    assert cell.max_width["n"] >= 0.74
    assert cell.max_width["p"] >= 1.12


def test_columns_must_alternate():
    cell = Cell("isf_test_1", RULES)
    with pytest.raises(LayoutError, match="two diffusion columns"):
        cell.place([Diff("a", n="VSS"), Diff("b", n="Y")])
    with pytest.raises(LayoutError, match="lacks a diffusion"):
        Cell("isf_test_1", RULES).place([Diff("a", n="VSS"), Gate("g", "A", 0.42, 0.13), Gate("h", "B", 0.42, 0.13),
                                         Diff("b", n="Y")])
    with pytest.raises(LayoutError, match="last column"):
        Cell("isf_test_1", RULES).place([Diff("a", n="VSS"), Gate("g", "A", 0.42, 0.13), Diff("b", n="Y"), Break()])


def test_strap_refuses_two_nets():
    cell = Cell("isf_test_1", RULES)
    cell.place([Diff("s", n="VSS", p="VDD"), Gate("g", "A", 0.42, 0.13, 0.42, 0.13), Diff("d", n="Y", p="Z")])
    with pytest.raises(LayoutError, match="carry Y and Z"):
        cell.strap("d")


def test_contact_to_gate_space_grows_beside_a_wider_contact():
    narrow = inverter(wn=0.15, wp=0.15)
    wide = inverter(wn=0.42, wp=0.42)
    gap = lambda cell: round(cell.columns["gate"].left - cell.columns["source"].x - RULES["Cnt.a"] / 2, 3)
    assert gap(wide) == RULES["Cnt.f"]
    assert gap(narrow) == round(RULES["Gat.d"] + RULES["Cnt.c"], 3)


def test_chain_is_whole_sites_with_pins():
    cell = chain("isf_test_1", [Stage(0.42, 0.13, 0.42, 0.13), Stage(0.15, 0.5, 0.15, 0.5),
                                Stage(0.15, 0.13, 0.15, 0.13, stack=2), Stage(0.74, 0.13, 1.12, 0.13)])
    site = RULES.row("site_width")
    assert round(cell.width / site, 6) == int(round(cell.width / site))
    texts = db.Texts(cell.top.begin_shapes_rec(cell.layout.layer(*RULES.layer("Metal1.text"))))
    assert sorted(text.string for text in texts.each()) == ["A", "VDD", "VSS", "X"]
    boundary = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*RULES.layer("prBoundary"))))
    assert boundary.bbox() == db.Box(0, 0, round(cell.width * 1000), round(RULES.row("row_height") * 1000))


def test_chain_with_shared_first_stage_keeps_pins_inside():
    stages = [Stage(0.15, 0.13, 0.15, 0.13), Stage(0.15, 0.25, 0.15, 0.25),
              Stage(0.15, 0.15, 0.15, 0.15), Stage(0.56, 0.13, 0.84, 0.13)]
    cell = chain("isf_test_1", stages, shared=[0, 2])
    pins = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*RULES.layer("Metal1.pin"))))
    keep_out = round(RULES["M1.b"] / 2 * 1000)
    width = round(cell.width * 1000)
    signals = [shape.bbox() for shape in pins.each() if shape.bbox().width() < width]
    assert len(signals) == 2
    assert all(keep_out <= box.left and box.right <= width - keep_out for box in signals)
    assert cell.width == 3.84


@pytest.mark.parametrize("shared", [[3], [-1], [0, 1]])
def test_chain_refuses_impossible_sharing(shared):
    stages = [Stage(0.15, 0.13, 0.15, 0.13)] * 4
    with pytest.raises(LayoutError, match="can't share sources"):
        chain("isf_test_1", stages, shared=shared)


def test_device_without_diffusion_on_a_side_fails():
    cell = Cell("isf_test_1", RULES)
    with pytest.raises(LayoutError, match="pmos lacks a diffusion"):
        cell.place([Diff("s", n="VSS", p="VDD"), Gate("g", "A", 0.42, 0.13, 0.42, 0.13), Diff("d", n="Y")])


SHIFT = round(RULES["Cnt.a"] + RULES["M1.b"], 3)


def nm(value):
    return round(value * 1000)


def shifted_pair(shift):
    cell = Cell("isf_test_1", RULES)
    cell.place([Diff("inner", n="Y", p="Z"), Gate("g", "A", 0.15, 0.13, 0.15, 0.13),
                Diff("outer", n="VDD", p="VSS", shift=shift)])
    cell.rail_strap("outer", "n")
    cell.rail_strap("outer", "p")
    return cell


def test_shift_is_refused_before_a_gate():
    with pytest.raises(LayoutError, match="can shift its contact"):
        Cell("isf_test_1", RULES).place([Diff("s", n="VSS", p="VDD", shift=SHIFT), Gate("g", "A", 0.15, 0.13, 0.15, 0.13),
                                         Diff("d", n="Y", p="Y")])


def test_shift_is_taken_before_a_break():
    cell = Cell("isf_test_1", RULES)
    cell.place([Diff("s", n="VSS", p="VDD"), Gate("g", "A", 0.15, 0.13, 0.15, 0.13), Diff("d", n="Y", p="Y", shift=SHIFT),
                Break(), Diff("t", n="VSS", p="VDD"), Gate("h", "Y", 0.15, 0.13, 0.15, 0.13), Diff("e", n="Z", p="Z")])
    assert cell.columns["d"].contact_x("p") == round(cell.x("d") + SHIFT, 3)
    with pytest.raises(LayoutError, match="shifted off"):
        cell.strap("d")


def test_rail_straps_of_a_shifted_column_keep_m1_b():
    cell = shifted_pair(SHIFT)
    metal = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*RULES.layer("Metal1")))).merged()
    vdd = metal.interacting(db.Region(db.Box(0, nm(3.5), nm(cell.width), nm(3.55))))
    vss = metal.interacting(db.Region(db.Box(0, nm(0.23), nm(cell.width), nm(0.28))))
    assert vdd.count() == 1 and vss.count() == 1 and (vdd & vss).is_empty()
    assert vdd.separation_check(vss, nm(RULES["M1.b"])).is_empty()
    assert not vdd.separation_check(vss, nm(RULES["M1.b"]) + 5).is_empty()
    with pytest.raises(LayoutError, match="under M1.b"):
        shifted_pair(round(SHIFT - GRID, 3))


def test_later_columns_start_with_a_break():
    cell = inverter()
    with pytest.raises(LayoutError, match="start with a break"):
        cell.place([Diff("t", n="VSS", p="VDD"), Gate("h", "Y", 0.15, 0.13, 0.15, 0.13), Diff("e", n="Z", p="Z")])


def test_poly_bar_refuses_a_gate_of_another_net():
    cell = Cell("isf_test_1", RULES)
    cell.place([Diff("s", n="VSS", p="VDD"), Gate("g", "A", 0.15, 0.13, 0.15, 0.13), Diff("d", n="Y", p="Y"),
                Gate("h", "B", 0.15, 0.13, 0.15, 0.13), Diff("e", n="VSS", p="VDD")])
    with pytest.raises(LayoutError, match="reaches gate h"):
        cell.gate_contact(["g"], cell.x("d"), "low")


def test_outer_wire_refuses_to_cross_a_rail_strap():
    cell = Cell("isf_test_1", RULES)
    cell.place([Diff("a", n="Y", p="Y"), Gate("g", "A", 0.15, 0.13, 0.15, 0.13), Diff("s", n="VSS", p="VDD"),
                Gate("h", "A", 0.15, 0.13, 0.15, 0.13), Diff("b", n="Y", p="Y")])
    with pytest.raises(LayoutError, match="crosses the VSS strap of s"):
        cell.outer_wire("n", "a", "b")


def test_signal_pin_just_past_the_margin_fails():
    cell = inverter()
    margin = cell.pin_margin
    assert margin == 0.235
    cell.signal_pin("A", margin, 1.4, 0.4, 1.6)
    with pytest.raises(LayoutError, match="within"):
        cell.signal_pin("A", round(margin - GRID, 3), 1.4, 0.4, 1.6)
    cell.signal_pin("Y", 0.6, 1.4, round(cell.width - margin, 3), 1.6)
    with pytest.raises(LayoutError, match="within"):
        cell.signal_pin("Y", 0.6, 1.4, round(cell.width - margin + GRID, 3), 1.6)
