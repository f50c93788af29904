#!/usr/bin/env python3
"""Delay cell candidates at the typical corner on schematic netlists, with the width that the
layout generator draws for each."""

import argparse
import importlib
import os
import sys
from multiprocessing import Pool
from pathlib import Path

# a study imports the benches, and they the layout generator
sys.path[:0] = [str(Path(__file__).resolve().parents[1] / name) for name in ("benches", "")]

import delay  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "study" / "delay"
CORNER = "typ_1p20V_25C"

from layout.cell import Cell, LayoutError  # noqa: E402
from layout.delay import Stage, chain  # noqa: E402
from layout.filter import FilterSizes, filter_cell  # noqa: E402
from layout.rules import RuleError, Rules  # noqa: E402

# device limits as the generator draws them
RULES = Rules()
ROW = Cell("isf_study_row", RULES)
WIDTHS = {kind: (RULES["Act.a"], ROW.max_width[kind]) for kind in "np"}
LENGTH_MIN = RULES["Gat.a"]
SITE = RULES.row("site_width")

CLASSES = {
    "dly200": ((200.0, 260.0), 8.0),
    "dly400": ((400.0, 520.0), 12.0),
}

# stage sizes in um: inverter (wn, ln, wp, lp), stacked (count, wn, ln, wp, lp),
# Schmitt (wn, ln, wp, lp, feedback wn, feedback wp) with feedback at 0.13 um
IN_MIN = ("inverter", 0.15, 0.13, 0.15, 0.13)
IN_MID = ("inverter", 0.15, 0.13, 0.22, 0.13)
RS_MIN = ("inverter", 0.15, 0.13, 0.15, 0.13)
ST_MIN = ("schmitt", 0.15, 0.13, 0.15, 0.13, 0.15, 0.15)
OUT_BUF1 = ("inverter", 0.72, 0.13, 1.10, 0.13)
OUT_SMALL = ("inverter", 0.52, 0.13, 0.80, 0.13)
OUT_THREE_QUARTERS = ("inverter", 0.56, 0.13, 0.84, 0.13)

CANDIDATES = [
    # first sweep, output near buf_1
    ("A1", IN_MIN, ("stacked", 1, 0.15, 0.50, 0.15, 0.50), RS_MIN, OUT_BUF1),
    ("A2", IN_MIN, ("stacked", 1, 0.15, 1.00, 0.15, 1.00), RS_MIN, OUT_BUF1),
    ("A3", IN_MIN, ("stacked", 1, 0.15, 2.00, 0.15, 2.00), RS_MIN, OUT_BUF1),
    ("A4", IN_MIN, ("stacked", 1, 0.15, 0.50, 0.15, 0.50), RS_MIN, OUT_SMALL),
    ("A5", IN_MIN, ("stacked", 2, 0.15, 0.50, 0.15, 0.50), RS_MIN, OUT_BUF1),
    ("A6", IN_MIN, ("stacked", 3, 0.15, 0.50, 0.15, 0.50), RS_MIN, OUT_BUF1),
    ("B1", IN_MIN, ("stacked", 1, 0.15, 0.50, 0.15, 0.50), ST_MIN, OUT_BUF1),
    ("B2", IN_MIN, ("stacked", 1, 0.15, 1.00, 0.15, 1.00), ST_MIN, OUT_BUF1),
    ("B3", IN_MIN, ("stacked", 2, 0.15, 0.50, 0.15, 0.50), ST_MIN, OUT_BUF1),
    # output widths
    ("O1", IN_MIN, ("stacked", 1, 0.15, 0.50, 0.15, 0.50), RS_MIN, ("inverter", 0.64, 0.13, 0.96, 0.13)),
    ("O2", IN_MIN, ("stacked", 1, 0.15, 0.50, 0.15, 0.50), RS_MIN, ("inverter", 0.56, 0.13, 0.84, 0.13)),
    ("O3", IN_MIN, ("stacked", 1, 0.15, 0.50, 0.15, 0.50), RS_MIN, ("inverter", 0.42, 0.13, 0.64, 0.13)),
    ("O4", IN_MIN, ("stacked", 1, 0.15, 0.50, 0.15, 0.50), RS_MIN, ("inverter", 0.32, 0.13, 0.48, 0.13)),
    # restoring stage
    ("R1", IN_MIN, ("stacked", 1, 0.15, 0.50, 0.15, 0.50), ("inverter", 0.22, 0.13, 0.30, 0.13), OUT_SMALL),
    ("R2", IN_MIN, ("stacked", 1, 0.15, 0.50, 0.15, 0.50), ("inverter", 0.30, 0.13, 0.45, 0.13), OUT_SMALL),
    ("R3", IN_MIN, ("stacked", 1, 0.15, 0.50, 0.15, 0.50), ("inverter", 0.15, 0.13, 0.22, 0.13), OUT_SMALL),
    ("R4", IN_MIN, ("stacked", 1, 0.15, 0.50, 0.15, 0.50), ("inverter", 0.15, 0.20, 0.15, 0.20), OUT_SMALL),
    ("R5", IN_MIN, ("stacked", 1, 0.15, 0.50, 0.15, 0.50), ("inverter", 0.15, 0.30, 0.15, 0.30), OUT_SMALL),
    # weak stage, one column
    ("W1", IN_MIN, ("stacked", 1, 0.15, 0.40, 0.15, 0.40), RS_MIN, OUT_SMALL),
    ("W2", IN_MIN, ("stacked", 1, 0.15, 0.60, 0.15, 0.60), RS_MIN, OUT_SMALL),
    ("W3", IN_MIN, ("stacked", 1, 0.15, 0.60, 0.15, 0.40), RS_MIN, OUT_SMALL),
    ("W4", IN_MIN, ("stacked", 1, 0.15, 0.40, 0.15, 0.60), RS_MIN, OUT_SMALL),
    ("W5", IN_MIN, ("stacked", 1, 0.20, 0.65, 0.20, 0.65), RS_MIN, OUT_SMALL),
    ("W6", IN_MIN, ("stacked", 1, 0.15, 1.10, 0.15, 1.10), RS_MIN, OUT_SMALL),
    ("W7", IN_MIN, ("stacked", 1, 0.15, 1.20, 0.15, 1.20), RS_MIN, OUT_SMALL),
    ("W8", IN_MIN, ("stacked", 1, 0.15, 1.30, 0.15, 1.30), RS_MIN, OUT_SMALL),
    ("W9", IN_MIN, ("stacked", 1, 0.15, 1.40, 0.15, 1.40), RS_MIN, OUT_SMALL),
    # weak stage, stacked
    ("K1", IN_MIN, ("stacked", 2, 0.15, 0.25, 0.15, 0.25), RS_MIN, OUT_SMALL),
    ("K2", IN_MIN, ("stacked", 2, 0.15, 0.30, 0.15, 0.30), RS_MIN, OUT_SMALL),
    ("K3", IN_MIN, ("stacked", 3, 0.15, 0.20, 0.15, 0.20), RS_MIN, OUT_SMALL),
    ("K4", IN_MIN, ("stacked", 2, 0.15, 0.60, 0.15, 0.60), RS_MIN, OUT_SMALL),
    ("K5", IN_MIN, ("stacked", 2, 0.15, 0.65, 0.15, 0.65), RS_MIN, OUT_SMALL),
    ("K6", IN_MIN, ("stacked", 3, 0.15, 0.40, 0.15, 0.40), RS_MIN, OUT_SMALL),
    # Schmitt restoring stage
    ("S1", IN_MIN, ("stacked", 1, 0.15, 0.30, 0.15, 0.30), ST_MIN, OUT_SMALL),
    ("S2", IN_MIN, ("stacked", 1, 0.15, 0.60, 0.15, 0.60), ST_MIN, OUT_SMALL),
    ("S3", IN_MIN, ("stacked", 1, 0.15, 0.30, 0.15, 0.30), ("schmitt", 0.15, 0.13, 0.15, 0.13, 0.30, 0.30), OUT_SMALL),
    ("S4", IN_MIN, ("stacked", 1, 0.15, 0.30, 0.15, 0.30), ("schmitt", 0.30, 0.13, 0.45, 0.13, 0.15, 0.15), OUT_SMALL),
    # input stage
    ("I1", IN_MID, ("stacked", 1, 0.15, 0.50, 0.15, 0.50), RS_MIN, OUT_SMALL),
    # 200 ps class, long restoring stage
    ("C1", IN_MIN, ("stacked", 1, 0.15, 0.45, 0.15, 0.45), RS_MIN, OUT_THREE_QUARTERS),
    ("C2", IN_MIN, ("stacked", 1, 0.15, 0.40, 0.15, 0.50), RS_MIN, OUT_THREE_QUARTERS),
    ("C3", IN_MIN, ("stacked", 1, 0.15, 0.30, 0.15, 0.30), ("inverter", 0.15, 0.20, 0.15, 0.20), OUT_THREE_QUARTERS),
    ("C4", IN_MIN, ("stacked", 1, 0.15, 0.30, 0.15, 0.30), ("inverter", 0.15, 0.25, 0.15, 0.25), OUT_THREE_QUARTERS),
    ("C5", IN_MIN, ("stacked", 1, 0.15, 0.20, 0.15, 0.20), ("inverter", 0.15, 0.30, 0.15, 0.30), OUT_THREE_QUARTERS),
    ("C6", IN_MIN, ("stacked", 1, 0.15, 0.25, 0.15, 0.35), ("inverter", 0.15, 0.20, 0.15, 0.20), OUT_THREE_QUARTERS),
    ("C7", ("inverter", 0.15, 0.30, 0.15, 0.30), ("stacked", 1, 0.15, 0.35, 0.15, 0.35), RS_MIN, OUT_THREE_QUARTERS),
    ("C8", ("inverter", 0.15, 0.50, 0.15, 0.50), ("stacked", 1, 0.15, 0.25, 0.15, 0.25), RS_MIN, OUT_THREE_QUARTERS),
    # 400 ps class, long restoring stage
    ("D1", IN_MIN, ("stacked", 1, 0.15, 1.30, 0.15, 1.30), RS_MIN, OUT_THREE_QUARTERS),
    ("D2", IN_MIN, ("stacked", 1, 0.15, 1.00, 0.15, 1.00), ("inverter", 0.15, 0.30, 0.15, 0.30), OUT_THREE_QUARTERS),
    ("D3", IN_MIN, ("stacked", 1, 0.15, 0.80, 0.15, 0.80), ("inverter", 0.15, 0.40, 0.15, 0.40), OUT_THREE_QUARTERS),
    ("D4", IN_MIN, ("stacked", 1, 0.15, 0.80, 0.15, 0.80), ("inverter", 0.15, 0.50, 0.15, 0.50), OUT_THREE_QUARTERS),
    ("D5", IN_MIN, ("stacked", 1, 0.15, 0.60, 0.15, 0.60), ("inverter", 0.15, 0.60, 0.15, 0.60), OUT_THREE_QUARTERS),
    ("D6", IN_MIN, ("stacked", 1, 0.15, 0.70, 0.15, 0.90), ("inverter", 0.15, 0.40, 0.15, 0.40), OUT_THREE_QUARTERS),
    ("D7", IN_MIN, ("stacked", 1, 0.15, 0.80, 0.15, 0.80), ("inverter", 0.15, 0.30, 0.15, 0.50), OUT_THREE_QUARTERS),
    ("D8", ("inverter", 0.15, 0.50, 0.15, 0.50), ("stacked", 1, 0.15, 0.80, 0.15, 0.80), ("inverter", 0.15, 0.30, 0.15, 0.30), OUT_THREE_QUARTERS),
    # 200 ps class, rise and fall balance
    ("E1", IN_MIN, ("stacked", 1, 0.15, 0.30, 0.15, 0.35), ("inverter", 0.15, 0.20, 0.15, 0.20), OUT_THREE_QUARTERS),
    ("E2", IN_MIN, ("stacked", 1, 0.15, 0.25, 0.15, 0.40), ("inverter", 0.15, 0.20, 0.15, 0.15), OUT_THREE_QUARTERS),
    ("E3", IN_MIN, ("stacked", 1, 0.15, 0.30, 0.15, 0.40), ("inverter", 0.15, 0.25, 0.15, 0.15), OUT_THREE_QUARTERS),
    ("E4", IN_MIN, ("stacked", 1, 0.15, 0.30, 0.15, 0.30), ("inverter", 0.15, 0.25, 0.15, 0.20), OUT_THREE_QUARTERS),
    ("E5", IN_MIN, ("stacked", 1, 0.15, 0.25, 0.15, 0.35), ("inverter", 0.15, 0.25, 0.15, 0.20), OUT_THREE_QUARTERS),
    ("E6", IN_MIN, ("stacked", 1, 0.15, 0.20, 0.15, 0.40), ("inverter", 0.15, 0.30, 0.15, 0.13), OUT_THREE_QUARTERS),
    ("E7", IN_MIN, ("stacked", 2, 0.15, 0.15, 0.15, 0.20), ("inverter", 0.15, 0.20, 0.15, 0.20), OUT_THREE_QUARTERS),
    # 400 ps class, rise and fall balance
    ("F1", IN_MIN, ("stacked", 1, 0.15, 0.75, 0.15, 0.75), ("inverter", 0.15, 0.40, 0.15, 0.40), OUT_THREE_QUARTERS),
    ("F2", IN_MIN, ("stacked", 1, 0.15, 0.70, 0.15, 0.70), ("inverter", 0.15, 0.45, 0.15, 0.45), OUT_THREE_QUARTERS),
    ("F3", IN_MIN, ("stacked", 1, 0.15, 0.60, 0.15, 0.80), ("inverter", 0.15, 0.45, 0.15, 0.45), OUT_THREE_QUARTERS),
    ("F4", IN_MIN, ("stacked", 1, 0.15, 0.60, 0.15, 0.60), ("inverter", 0.15, 0.50, 0.15, 0.50), OUT_THREE_QUARTERS),
    ("F5", IN_MIN, ("stacked", 1, 0.15, 0.65, 0.15, 0.85), ("inverter", 0.15, 0.35, 0.15, 0.35), OUT_THREE_QUARTERS),
    ("F6", IN_MIN, ("stacked", 1, 0.15, 0.70, 0.15, 0.80), ("inverter", 0.15, 0.45, 0.15, 0.35), OUT_THREE_QUARTERS),
    ("F7", IN_MIN, ("stacked", 1, 0.15, 0.65, 0.15, 0.90), ("inverter", 0.15, 0.40, 0.15, 0.30), OUT_THREE_QUARTERS),
    ("F8", IN_MIN, ("stacked", 2, 0.15, 0.40, 0.15, 0.40), ("inverter", 0.15, 0.40, 0.15, 0.40), OUT_THREE_QUARTERS),
    ("F9", IN_MIN, ("stacked", 1, 0.15, 0.60, 0.15, 0.80), ST_MIN, OUT_THREE_QUARTERS),
    # 200 ps class, near the pick
    ("G1", IN_MIN, ("stacked", 1, 0.15, 0.30, 0.15, 0.30), ("inverter", 0.15, 0.22, 0.15, 0.22), OUT_THREE_QUARTERS),
    ("G2", IN_MIN, ("stacked", 1, 0.15, 0.30, 0.15, 0.30), ("inverter", 0.15, 0.20, 0.20, 0.20), OUT_THREE_QUARTERS),
    ("G3", IN_MIN, ("stacked", 1, 0.15, 0.25, 0.15, 0.30), ("inverter", 0.15, 0.25, 0.15, 0.15), OUT_THREE_QUARTERS),
    ("G4", IN_MIN, ("stacked", 1, 0.15, 0.32, 0.15, 0.32), ("inverter", 0.15, 0.20, 0.15, 0.20), OUT_THREE_QUARTERS),
    ("G5", IN_MIN, ("stacked", 1, 0.15, 0.30, 0.15, 0.30), ("inverter", 0.15, 0.20, 0.15, 0.20), ("inverter", 0.72, 0.13, 1.10, 0.13)),
    ("G6", IN_MIN, ("stacked", 1, 0.15, 0.30, 0.15, 0.30), ("inverter", 0.15, 0.20, 0.15, 0.20), ("inverter", 0.42, 0.13, 0.64, 0.13)),
    # 400 ps class, near the pick
    ("H1", IN_MIN, ("stacked", 1, 0.15, 0.55, 0.15, 0.60), ("inverter", 0.15, 0.50, 0.15, 0.45), OUT_THREE_QUARTERS),
    ("H2", IN_MIN, ("stacked", 1, 0.15, 0.60, 0.15, 0.60), ("inverter", 0.15, 0.50, 0.15, 0.45), OUT_THREE_QUARTERS),
    ("H3", IN_MIN, ("stacked", 1, 0.15, 0.55, 0.15, 0.55), ("inverter", 0.15, 0.55, 0.15, 0.55), OUT_THREE_QUARTERS),
    ("H4", IN_MIN, ("stacked", 1, 0.15, 0.65, 0.15, 0.65), ("inverter", 0.15, 0.45, 0.15, 0.45), OUT_THREE_QUARTERS),
    ("H5", IN_MIN, ("stacked", 1, 0.15, 0.60, 0.15, 0.60), ("inverter", 0.15, 0.50, 0.15, 0.50), ("inverter", 0.72, 0.13, 1.10, 0.13)),
    ("H6", IN_MIN, ("stacked", 1, 0.15, 0.60, 0.15, 0.60), ("inverter", 0.15, 0.50, 0.15, 0.50), ("inverter", 0.42, 0.13, 0.64, 0.13)),
]

REFERENCES = ["sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd3_1"]
CHOSEN = ["isf_dly200_1", "isf_dly400_1"]

NODES = ["A", "int1", "int2", "int3", "X"]
FIELDS = {"inverter": 5, "stacked": 6, "schmitt": 7}
SHARED = [0, 2]


class StudyError(Exception):
    pass


def check_device(kind, width, length):
    if kind not in WIDTHS:
        raise StudyError(f"device kind {kind!r} is neither n nor p")
    for value in (width, length):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise StudyError(f"size {value!r} is not a number")
        try:
            RULES.dbu(value)
        except RuleError as error:
            raise StudyError(str(error)) from None

    # compared in nm so that a size equal to a limit is not lost to float error
    low, high = WIDTHS[kind]
    if not round(low * 1000) <= round(width * 1000) <= round(high * 1000):
        raise StudyError(f"{kind}mos width {width} um outside {low} to {high} um")
    if round(length * 1000) < round(LENGTH_MIN * 1000):
        raise StudyError(f"length {length} um below Gat.a {LENGTH_MIN} um")


def check_stages(stages):
    if len(stages) != len(NODES) - 1:
        raise StudyError(f"{len(stages)} stages given, {len(NODES) - 1} expected")
    for stage in stages:
        if not isinstance(stage, (tuple, list)) or not stage:
            raise StudyError(f"stage {stage!r} is not a tuple of kind and sizes")
        kind = stage[0]
        if kind not in FIELDS:
            raise StudyError(f"unknown stage kind {kind!r}")
        if len(stage) != FIELDS[kind]:
            raise StudyError(f"{kind} stage {tuple(stage)} has {len(stage) - 1} values after its kind, "
                             f"{FIELDS[kind] - 1} expected")
        if kind == "stacked" and (type(stage[1]) is not int or stage[1] < 1):
            raise StudyError(f"stack count {stage[1]!r} is not a whole number of devices")


def device(name, drain, gate, source, kind, width, length):
    check_device(kind, width, length)
    bulk, model = ("VSS", "sg13_lv_nmos") if kind == "n" else ("VDD", "sg13_lv_pmos")
    return f"{name} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u ng=1 m=1"


def stage_lines(index, stage, node_in, node_out):
    """Devices of one stage and the gate length of each of its columns."""
    kind = stage[0]
    if kind == "inverter":
        _, wn, ln, wp, lp = stage
        lines = [
            device(f"XN{index}", node_out, node_in, "VSS", "n", wn, ln),
            device(f"XP{index}", node_out, node_in, "VDD", "p", wp, lp),
        ]
        return lines, [max(ln, lp)]

    if kind == "stacked":
        _, count, wn, ln, wp, lp = stage
        if count == 1:
            return stage_lines(index, ("inverter", wn, ln, wp, lp), node_in, node_out)
        letters = "ABCDEFGH"[:count]
        lines = []
        for side, rail, width, length in (("n", "VSS", wn, ln), ("p", "VDD", wp, lp)):
            nodes = [node_out] + [f"{side}{index}{letter.lower()}" for letter in letters[:-1]] + [rail]
            for position, letter in enumerate(letters):
                lines.append(device(f"X{side.upper()}{index}{letter}", nodes[position], node_in,
                                    nodes[position + 1], side, width, length))
        return lines, [max(ln, lp)] * count

    _, wn, ln, wp, lp, wnf, wpf = stage
    middle_n, middle_p = f"n{index}a", f"p{index}a"
    lines = [
        device(f"XN{index}A", node_out, node_in, middle_n, "n", wn, ln),
        device(f"XN{index}B", middle_n, node_in, "VSS", "n", wn, ln),
        device(f"XN{index}F", middle_n, node_out, "VDD", "n", wnf, LENGTH_MIN),
        device(f"XP{index}A", node_out, node_in, middle_p, "p", wp, lp),
        device(f"XP{index}B", middle_p, node_in, "VDD", "p", wp, lp),
        device(f"XP{index}F", middle_p, node_out, "VSS", "p", wpf, LENGTH_MIN),
    ]
    return lines, [max(ln, lp), max(ln, lp), LENGTH_MIN]


def netlist(name, stages):
    """Subcircuit text, the number of gate columns and the gate length of each column."""
    check_stages(stages)
    lines = [f".subckt {name} X A VDD VSS"]
    lengths = []
    for index, stage in enumerate(stages, start=1):
        stage_devices, stage_lengths = stage_lines(index, stage, NODES[index - 1], NODES[index])
        lines += stage_devices
        lengths += stage_lengths
    lines.append(".ends")
    return "\n".join(lines) + "\n", len(lengths), lengths


def write_netlist(folder, name, stages):
    cell = f"cand_{name}"
    text, columns, _ = netlist(cell, stages)
    path = folder / f"{cell}.spice"
    path.write_text(f"* {cell}: written by study/delay_study.py\n" + text)
    return cell, path, columns


def layout_stage(stage):
    if stage[0] == "inverter":
        _, wn, ln, wp, lp = stage
        return Stage(wn, ln, wp, lp)
    _, count, wn, ln, wp, lp = stage
    return Stage(wn, ln, wp, lp, stack=count)


def reason(cell, error):
    text = str(error).splitlines()[0]
    return text.removeprefix(cell).lstrip(": ")


def drawn_width(name, stages):
    """Width in um of the cell that the generator draws for the candidate, the layout that it is
    drawn with and, where the generator refuses it, no width and the reason."""
    check_stages(stages)
    cell = f"cand_{name}"
    kinds = [stage[0] for stage in stages]

    # a Schmitt restoring stage is drawn as the transient filter
    if "schmitt" in kinds:
        if kinds.index("schmitt") != 2 or kinds.count("schmitt") > 1:
            return None, "", "a Schmitt trigger is drawn only as the restoring stage"
        _, wn, ln, wp, lp, feedback_n, feedback_p = stages[2]
        sizes = FilterSizes(layout_stage(stages[0]), layout_stage(stages[1]), Stage(wn, ln, wp, lp),
                            Stage(feedback_n, LENGTH_MIN, feedback_p, LENGTH_MIN), layout_stage(stages[3]))
        try:
            return filter_cell(cell, sizes).width, "filter", ""
        except LayoutError as error:
            return None, "filter", reason(cell, error)

    arrangement = ",".join(map(str, SHARED))
    try:
        return chain(cell, [layout_stage(stage) for stage in stages], shared=SHARED).width, arrangement, ""
    except LayoutError as error:
        return None, arrangement, reason(cell, error)


def sites(width):
    count = round(width / SITE)
    if abs(count * SITE - width) > 1e-6:
        raise StudyError(f"width {width} um is not a whole number of {SITE} um sites")
    return count


def describe(stage):
    kind = stage[0]
    if kind == "inverter":
        return f"n {stage[1]:g}/{stage[2]:g} p {stage[3]:g}/{stage[4]:g}"
    if kind == "stacked":
        return f"{stage[1]}x n {stage[2]:g}/{stage[3]:g} p {stage[4]:g}/{stage[5]:g}"
    return f"S n {stage[1]:g}/{stage[2]:g} p {stage[3]:g}/{stage[4]:g} fb {stage[5]:g} {stage[6]:g}"


def verdict(result):
    for name, ((low, high), energy) in CLASSES.items():
        if low <= result["delay_ps"] <= high:
            return f"{name} {'meets' if result['energy_fj'] <= energy else 'over energy'}"
    return ""


def simulate(folder, cell, path):
    process, vdd, temp = delay.CORNERS[CORNER]
    try:
        return delay.run(cell, path, folder, vdd, temp, process=process), None
    except delay.BenchError as error:
        return None, str(error).splitlines()[0]


def run_share(folder, share):
    folder.mkdir(parents=True, exist_ok=True)
    return [(name, *simulate(folder, cell, path)) for name, cell, path in share]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice processes at once")
    args = parser.parse_args(argv)
    jobs = max(1, min(args.jobs, os.cpu_count()))

    # netlists and drawn widths
    rows, work, undrawn = {}, [], 0
    FOLDER.mkdir(parents=True, exist_ok=True)
    for name, *stages in CANDIDATES:
        if name in rows:
            print(f"delay study: candidate {name} is listed twice", file=sys.stderr)
            return 1
        try:
            cell, path, columns = write_netlist(FOLDER, name, stages)
            width, arrangement, note = drawn_width(name, stages)
            drawn = ["", ""] if width is None else [f"{width:.2f}", str(sites(width))]
        except StudyError as error:
            print(f"delay study: candidate {name}: {error}", file=sys.stderr)
            return 1
        undrawn += width is None
        rows[name] = [*(describe(stage) for stage in stages), str(columns), arrangement, *drawn, note]
        work.append((name, cell, path))

    try:
        kit = delay.kit_path() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    except delay.BenchError as error:
        print(f"delay study: {error}", file=sys.stderr)
        return 1
    for cell in REFERENCES:
        rows[cell] = ["kit", "", "", "", "", "", "", "", "kit layout, not drawn"]
        work.append((cell, cell, kit))
    for cell in CHOSEN:
        try:
            width = importlib.import_module(f"layout.{cell}").build().width
            drawn = [f"{width:.2f}", str(sites(width))]
        except (LayoutError, StudyError) as error:
            print(f"delay study: {cell}: {error}", file=sys.stderr)
            return 1
        rows[cell] = ["cells/", "", "", "", "", "", *drawn, f"layout/{cell}.py"]
        work.append((cell, cell, ROOT / "cells" / f"{cell}.spice"))

    # each worker keeps its own run folder and a fixed share of the list
    shares = [(FOLDER / f"worker{index}", work[index::jobs]) for index in range(jobs)]
    with Pool(jobs) as pool:
        outcomes = [outcome for share in pool.starmap(run_share, shares) for outcome in share]
    results = {name: (result, error) for name, result, error in outcomes}

    header = ["name", "input", "weak", "restoring", "output", "columns", "layout", "width_um", "sites",
              "rise_ps", "fall_ps", "delay_ps", "energy_fj", "class", "note"]
    table = []
    failed = 0
    for name, row in rows.items():
        *fields, note = row
        result, error = results[name]
        if result is None:
            failed += 1
            table.append([name, *fields, "", "", "failed", "", "", "; ".join(filter(None, [note, error]))])
        else:
            figures = [result[key] for key in ("delay_rise_ps", "delay_fall_ps", "delay_ps")]
            table.append([name, *fields, *(f"{value:.1f}" for value in figures),
                          f"{result['energy_fj']:.2f}", verdict(result), note])

    widths = [max(len(str(line[column])) for line in [header] + table) for column in range(len(header))]
    for line in [header] + table:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    print(f"{len(work)} ngspice runs, {failed} failed; {undrawn} of {len(CANDIDATES)} candidates not drawn "
          f"by the generator")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
