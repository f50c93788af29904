#!/usr/bin/env python3
"""Delay cell candidates at the typical corner on schematic netlists."""

import argparse
import os
import sys
from multiprocessing import Pool
from pathlib import Path

import delay

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "study" / "delay"
KIT = delay.kit_path() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
CORNER = "typ_1p20V_25C"

# device limits of the layout generator, in um
NMOS_WIDTH = (0.15, 0.74)
PMOS_WIDTH = (0.15, 1.30)
LENGTH_MIN = 0.13
COLUMN_PITCH = 0.4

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

REFERENCES = [
    ("sg13g2_dlygate4sd1_1", KIT),
    ("sg13g2_dlygate4sd3_1", KIT),
]


class StudyError(Exception):
    pass


def check_device(kind, width, length):
    low, high = NMOS_WIDTH if kind == "n" else PMOS_WIDTH
    for value in (width, length):
        if abs(value * 200 - round(value * 200)) > 1e-6:
            raise StudyError(f"{value} um is off the 5 nm grid")
    if not low <= width <= high:
        raise StudyError(f"{kind}mos width {width} um outside {low} to {high} um")
    if length < LENGTH_MIN:
        raise StudyError(f"length {length} um below {LENGTH_MIN} um")


def device(name, drain, gate, source, kind, width, length):
    check_device(kind, width, length)
    bulk, model = ("VSS", "sg13_lv_nmos") if kind == "n" else ("VDD", "sg13_lv_pmos")
    return f"{name} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u ng=1 m=1"


def stage_lines(index, stage, node_in, node_out):
    """Devices of one stage and the gate lengths of its columns."""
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

    if kind == "schmitt":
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

    raise StudyError(f"unknown stage kind {kind}")


def netlist(name, stages):
    nodes = ["A", "int1", "int2", "int3", "X"]
    lines = [f".subckt {name} X A VDD VSS"]
    lengths = []
    for index, stage in enumerate(stages, start=1):
        stage_devices, stage_lengths = stage_lines(index, stage, nodes[index - 1], nodes[index])
        lines += stage_devices
        lengths += stage_lengths
    lines.append(".ends")
    width = sum(length + COLUMN_PITCH for length in lengths)
    return "\n".join(lines) + "\n", len(lengths), width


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

    rows, work = {}, []
    FOLDER.mkdir(parents=True, exist_ok=True)
    for name, *stages in CANDIDATES:
        if name in rows:
            print(f"delay study: candidate {name} is listed twice", file=sys.stderr)
            return 1
        try:
            text, columns, width = netlist(f"cand_{name}", stages)
        except StudyError as error:
            print(f"delay study: candidate {name}: {error}", file=sys.stderr)
            return 1
        path = FOLDER / f"cand_{name}.spice"
        path.write_text(text)
        rows[name] = [describe(stage) for stage in stages] + [str(columns), f"{width:.2f}"]
        work.append((name, f"cand_{name}", path))
    for cell, path in REFERENCES:
        rows[cell] = ["kit", "", "", "", "", ""]
        work.append((cell, cell, path))
    for cell in ("isf_dly200_1", "isf_dly400_1"):
        rows[cell] = ["cells/", "", "", "", "", ""]
        work.append((cell, cell, ROOT / "cells" / f"{cell}.spice"))

    # each worker keeps its own run folder and a fixed share of the list
    shares = [(FOLDER / f"worker{index}", work[index::jobs]) for index in range(jobs)]
    with Pool(jobs) as pool:
        outcomes = [outcome for share in pool.starmap(run_share, shares) for outcome in share]
    results = {name: (result, error) for name, result, error in outcomes}

    header = ["name", "input", "weak", "restoring", "output", "columns", "width_um",
              "rise_ps", "fall_ps", "delay_ps", "energy_fj", "class"]
    table = []
    failed = 0
    for name, row in rows.items():
        result, error = results[name]
        if result is None:
            failed += 1
            table.append([name, *row, "", "", "failed", error, ""])
        else:
            figures = [result[key] for key in ("delay_rise_ps", "delay_fall_ps", "delay_ps")]
            table.append([name, *row, *(f"{value:.1f}" for value in figures),
                          f"{result['energy_fj']:.2f}", verdict(result)])

    widths = [max(len(str(line[column])) for line in [header] + table) for column in range(len(header))]
    for line in [header] + table:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    print(f"{len(work)} ngspice runs, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
