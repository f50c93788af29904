import klayout.db as db
import pytest

from layout.cell import Cell, LayoutError
from layout.delay import Stage
from layout.filter import FilterSizes, filter_cell
from layout.isf_setfilt_1 import build
from layout.rules import Rules

RULES = Rules()
GRID = RULES["grid"]


def region(cell, layer):
    return db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*RULES.layer(layer))))


PROVISIONAL = dict(input=Stage(0.15, 0.13, 0.15, 0.13), weak=Stage(0.15, 1.0, 0.15, 0.6),
                   stack=Stage(0.15, 0.13, 0.15, 0.13), feedback=Stage(0.15, 0.13, 0.15, 0.13),
                   output=Stage(0.74, 0.13, 1.12, 0.13))


def sizes(**changes):
    return FilterSizes(**{**PROVISIONAL, **changes})


def test_cell_is_whole_sites_with_its_pins():
    cell = build()
    assert cell.width == 17 * RULES.row("site_width")
    texts = db.Texts(cell.top.begin_shapes_rec(cell.layout.layer(*RULES.layer("Metal1.text"))))
    assert sorted(text.string for text in texts.each()) == ["A", "VDD", "VSS", "X"]


def test_a_via_anywhere_on_a_pin_keeps_half_a_space_from_the_sides():
    cell = build()
    width = round(cell.width * 1000)
    reach = round((RULES["V1.a"] / 2 + RULES["V1.c1"]) * 1000)
    keep = round(RULES["M1.b"] / 2 * 1000)
    signals = [shape.bbox() for shape in region(cell, "Metal1.pin").each() if shape.bbox().width() < width]
    assert len(signals) == 2
    for box in signals:
        assert box.left - reach >= keep and width - box.right - reach >= keep


def stack(row, width):
    wn, wp = (width, 0.15) if row == "n" else (0.15, width)
    return Stage(wn, 0.13, wp, 0.13)


# limits from the named rules: the sn wire runs M1.e over the rail and the stack's contact metal
# keeps M1.b from it, n 1.22 + Cnt.c - M1.c1 - (0.22 + M1.e + M1.a + M1.b) = 0.46, and the same
# under the VDD rail for p, 3.56 - M1.e - M1.a - M1.b - 2.18 + Cnt.c - M1.c1 = 0.84
@pytest.mark.parametrize("row, limit", [("n", 0.46), ("p", 0.84)])
def test_stack_width_at_and_just_past_the_wire_limit(row, limit):
    assert Cell("isf_test_1", RULES).outer_height[row] == pytest.approx(limit)
    cell = filter_cell("isf_test_1", sizes(stack=stack(row, limit)))
    metal = region(cell, "Metal1").merged()
    assert metal.space_check(round(RULES["M1.b"] * 1000)).is_empty()
    with pytest.raises(LayoutError, match=f"over the {limit} um that clears the s{row} wire"):
        filter_cell("isf_test_1", sizes(stack=stack(row, round(limit + GRID, 3))))


def test_stacked_stage_is_refused():
    with pytest.raises(LayoutError, match="weak stage must have one device a side"):
        filter_cell("isf_test_1", sizes(weak=Stage(0.15, 0.5, 0.15, 0.5, stack=2)))


def wide_metal_spacing(metal):
    # the kit deck's M1.e: space to metal wider than 0.3 um over a parallel run of more than 1 um
    wide = metal.sized(-150).sized(150)
    return metal.separation_check(wide, round(RULES["M1.e"] * 1000), False, db.Metrics.Projection, None, 1001, None)


def test_wires_beside_the_rails_keep_m1_e():
    cell = build()
    assert wide_metal_spacing(region(cell, "Metal1").merged()).is_empty()
    rail = round(cell.rail_inner["n"] * 1000)
    closer = db.Region([db.Box(0, -rail, 3000, rail), db.Box(0, rail + 180, 1500, rail + 340)])
    assert not wide_metal_spacing(closer).is_empty()


def test_all_metal_of_the_signal_pins_keeps_the_pin_margin():
    cell = build()
    cell.merged()
    metal = list(region(cell, "Metal1").merged().each())
    pins = region(cell, "Metal1.pin")
    low, high = round(cell.pin_margin * 1000), round((cell.width - cell.pin_margin) * 1000)
    texts = db.Texts(cell.top.begin_shapes_rec(cell.layout.layer(*RULES.layer("Metal1.text"))))
    signals = [text for text in texts.each() if text.string in ("A", "X")]
    assert len(signals) == 2
    for text in signals:
        polygon = [polygon for polygon in metal if polygon.inside(text.position())][0]
        assert low <= polygon.bbox().left and polygon.bbox().right <= high
        assert (db.Region(polygon) - pins).is_empty()
