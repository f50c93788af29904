#!/usr/bin/env python3
"""Sizing study of the transient filter cell on schematic netlists: rejected widths at the
fast corner, delay and energy at the typical corner, for each candidate and its Schmitt bypass."""

import argparse
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# a study imports the benches, and they the layout generator
sys.path[:0] = [str(Path(__file__).resolve().parents[1] / name) for name in ("benches", "")]

import delay  # noqa: E402
import delay_study  # noqa: E402
import setfilt  # noqa: E402

from layout.delay import Stage  # noqa: E402
from layout.cell import LayoutError  # noqa: E402
from layout.filter import FilterSizes, filter_cell  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "study" / "filter"
FAST = "fast_1p32V_m40C"
TYPICAL = "typ_1p20V_25C"


@dataclass(frozen=True)
class Device:
    w: float
    l: float


INPUT = Stage(0.15, 0.13, 0.15, 0.13)
OUTPUT = Stage(0.74, 0.13, 1.12, 0.13)


def sizes(weak_n, weak_p, stack_n, stack_p, feedback_n, feedback_p, output=OUTPUT):
    def stage(n, p):
        return Stage(n.w, n.l, p.w, p.l)
    return FilterSizes(INPUT, stage(weak_n, weak_p), stage(stack_n, stack_p),
                       stage(feedback_n, feedback_p), output)


def netlist(name, sizes, feedback=True):
    """Schematic of the filter as layout/filter.py draws it; feedback=False leaves out S's
    feedback pair, which makes S a stacked inverter with the same load on int3."""
    def pair(label, drain, gate, source, stage):
        return [delay_study.device(f"XN{label}", drain["n"], gate, source["n"], "n", stage.wn, stage.ln),
                delay_study.device(f"XP{label}", drain["p"], gate, source["p"], "p", stage.wp, stage.lp)]

    def same(net):
        return {"n": net, "p": net}

    supply = {"n": "VSS", "p": "VDD"}
    lines = [f".subckt {name} X A VDD VSS"]
    lines += pair("I", same("d3"), "A", supply, sizes.input)
    lines += pair("3", same("int3"), "d3", supply, sizes.weak)
    lines += pair("S1", {"n": "sn", "p": "sp"}, "int3", supply, sizes.stack)
    lines += pair("S2", same("qi"), "int3", {"n": "sn", "p": "sp"}, sizes.stack)
    if feedback:
        lines += pair("SF", {"n": "VDD", "p": "VSS"}, "qi", {"n": "sn", "p": "sp"}, sizes.feedback)
    lines += pair("O", same("X"), "qi", supply, sizes.output)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def d(w, l):
    return Device(w, l)


# weak n, weak p, stack n, stack p, feedback n, feedback p
CANDIDATES = {
    "A1": sizes(d(0.15, 2.0), d(0.15, 0.8), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.13)),
    "A2": sizes(d(0.15, 2.5), d(0.15, 1.0), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.13)),
    "A3": sizes(d(0.15, 3.0), d(0.15, 1.0), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.13)),
    "B1": sizes(d(0.15, 2.0), d(0.15, 0.8), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.3), d(0.15, 0.3)),
    "B2": sizes(d(0.15, 2.0), d(0.15, 0.8), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.6), d(0.15, 0.6)),
    "B3": sizes(d(0.15, 1.5), d(0.15, 0.6), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 0.3)),
    "B4": sizes(d(0.15, 1.0), d(0.15, 0.4), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 0.3)),
    "B5": sizes(d(0.15, 1.0), d(0.15, 0.4), d(0.15, 0.5), d(0.15, 0.5), d(0.15, 0.5), d(0.15, 0.5)),
    "B6": sizes(d(0.15, 0.6), d(0.15, 0.3), d(0.15, 0.5), d(0.15, 0.5), d(0.15, 0.5), d(0.15, 0.5)),
    "B7": sizes(d(0.15, 1.5), d(0.15, 0.6), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 0.6), d(0.15, 0.6)),
    "B8": sizes(d(0.15, 1.0), d(0.15, 0.4), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 1.0), d(0.15, 1.0)),
    "B9": sizes(d(0.15, 2.0), d(0.15, 0.6), d(0.15, 0.2), d(0.15, 0.2), d(0.15, 0.4), d(0.15, 0.4)),
    "C1": sizes(d(0.15, 0.8), d(0.15, 0.4), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 1.0), d(0.15, 1.0)),
    "C2": sizes(d(0.15, 0.7), d(0.15, 0.45), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 1.0), d(0.15, 1.0)),
    "C3": sizes(d(0.15, 0.8), d(0.15, 0.45), d(0.15, 0.25), d(0.15, 0.25), d(0.15, 0.8), d(0.15, 0.8)),
    "C4": sizes(d(0.15, 0.6), d(0.15, 0.4), d(0.15, 0.4), d(0.15, 0.4), d(0.15, 1.0), d(0.15, 1.0)),
    "C5": sizes(d(0.15, 1.2), d(0.15, 0.5), d(0.15, 0.2), d(0.15, 0.2), d(0.15, 1.0), d(0.15, 1.0)),
    "C6": sizes(d(0.15, 0.8), d(0.15, 0.4), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 1.5), d(0.15, 1.5)),
    "C7": sizes(d(0.15, 0.8), d(0.15, 0.4), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 0.6), d(0.15, 1.0)),
    "C8": sizes(d(0.15, 0.9), d(0.15, 0.5), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 1.0), d(0.15, 1.0)),
    "D1": sizes(d(0.15, 0.5), d(0.15, 0.5), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 0.6), d(0.15, 1.0)),
    "D2": sizes(d(0.15, 0.55), d(0.15, 0.5), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 0.4), d(0.15, 1.0)),
    "D3": sizes(d(0.15, 0.5), d(0.15, 0.45), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 1.5)),
    "D4": sizes(d(0.15, 0.6), d(0.15, 0.5), d(0.15, 0.25), d(0.15, 0.25), d(0.15, 0.4), d(0.15, 1.0)),
    "D5": sizes(d(0.15, 0.45), d(0.15, 0.45), d(0.15, 0.35), d(0.15, 0.35), d(0.15, 0.5), d(0.15, 1.0)),
    "D6": sizes(d(0.15, 0.5), d(0.15, 0.5), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 0.13), d(0.15, 1.0)),
    "D7": sizes(d(0.15, 0.4), d(0.15, 0.6), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 1.0), d(0.15, 1.0)),
    "D8": sizes(d(0.15, 0.5), d(0.15, 0.55), d(0.15, 0.25), d(0.15, 0.25), d(0.15, 0.3), d(0.15, 1.0)),
    "E1": sizes(d(0.15, 0.35), d(0.15, 0.5), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 1.0), d(0.15, 1.0)),
    "E2": sizes(d(0.15, 0.4), d(0.15, 0.5), d(0.15, 0.25), d(0.15, 0.25), d(0.15, 1.0), d(0.15, 1.0)),
    "E3": sizes(d(0.15, 0.3), d(0.15, 0.45), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 1.0), d(0.15, 1.0)),
    "E4": sizes(d(0.15, 0.35), d(0.15, 0.55), d(0.15, 0.25), d(0.15, 0.25), d(0.15, 0.8), d(0.15, 1.0)),
    "E5": sizes(d(0.15, 0.4), d(0.15, 0.55), d(0.15, 0.25), d(0.15, 0.25), d(0.15, 1.5), d(0.15, 1.5)),
    "E6": sizes(d(0.15, 0.45), d(0.15, 0.65), d(0.15, 0.2), d(0.15, 0.2), d(0.15, 1.0), d(0.15, 1.0)),
    "E7": sizes(d(0.15, 0.3), d(0.15, 0.4), d(0.15, 0.35), d(0.15, 0.35), d(0.15, 1.0), d(0.15, 1.0)),
    "E8": sizes(d(0.15, 0.35), d(0.15, 0.5), d(0.15, 0.3), d(0.15, 0.3), d(0.15, 2.0), d(0.15, 2.0)),
    "F1": sizes(d(0.15, 0.3), d(0.15, 0.55), d(0.15, 0.25), d(0.15, 0.25), d(0.15, 1.0), d(0.15, 1.0)),
    "F2": sizes(d(0.15, 0.35), d(0.15, 0.6), d(0.15, 0.22), d(0.15, 0.22), d(0.15, 1.0), d(0.15, 1.0)),
    "F3": sizes(d(0.15, 0.4), d(0.15, 0.7), d(0.15, 0.2), d(0.15, 0.2), d(0.15, 1.0), d(0.15, 1.0)),
    "F4": sizes(d(0.15, 0.5), d(0.15, 0.8), d(0.15, 0.15), d(0.15, 0.15), d(0.15, 1.0), d(0.15, 1.0)),
    "F5": sizes(d(0.15, 0.6), d(0.15, 1.0), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 1.0), d(0.15, 1.0)),
    "F6": sizes(d(0.15, 0.35), d(0.15, 0.6), d(0.15, 0.2), d(0.15, 0.2), d(0.15, 0.6), d(0.15, 1.0)),
    "F7": sizes(d(0.15, 0.4), d(0.15, 0.65), d(0.15, 0.2), d(0.15, 0.2), d(0.15, 1.0), d(0.15, 0.6)),
    "F8": sizes(d(0.15, 0.45), d(0.15, 0.75), d(0.15, 0.18), d(0.15, 0.18), d(0.15, 1.0), d(0.15, 1.0)),
    "G1": sizes(d(0.15, 2.5), d(0.15, 1.0), d(0.3, 0.13), d(0.3, 0.13), d(0.15, 0.6), d(0.15, 0.6)),
    "G2": sizes(d(0.15, 2.0), d(0.15, 0.8), d(0.3, 0.13), d(0.3, 0.13), d(0.15, 0.6), d(0.15, 0.6)),
    "G3": sizes(d(0.15, 1.5), d(0.15, 0.6), d(0.5, 0.13), d(0.5, 0.13), d(0.15, 0.4), d(0.15, 0.4)),
    "G4": sizes(d(0.15, 2.0), d(0.15, 0.8), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.6), d(0.15, 0.6)),
    "G5": sizes(d(0.15, 3.0), d(0.15, 1.2), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.6), d(0.15, 0.6)),
    "G6": sizes(d(0.15, 1.5), d(0.15, 0.6), d(0.3, 0.2), d(0.3, 0.2), d(0.15, 0.6), d(0.15, 0.6)),
    "H1": sizes(d(0.15, 2.0), d(0.15, 1.0), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 1.0), d(0.15, 0.13)),
    "H2": sizes(d(0.15, 1.5), d(0.15, 1.0), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 1.0), d(0.15, 0.13)),
    "H3": sizes(d(0.15, 1.5), d(0.15, 0.9), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.6), d(0.3, 0.13)),
    "H4": sizes(d(0.15, 2.0), d(0.15, 0.9), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.6), d(0.15, 0.13)),
    "H5": sizes(d(0.15, 1.2), d(0.15, 1.0), d(0.15, 0.2), d(0.15, 0.2), d(0.15, 1.0), d(0.3, 0.13)),
    "H6": sizes(d(0.15, 1.8), d(0.15, 0.8), d(0.2, 0.13), d(0.2, 0.13), d(0.15, 0.6), d(0.15, 0.13)),
    "H7": sizes(d(0.15, 2.5), d(0.15, 1.0), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 1.0), d(0.15, 1.0)),
    "J1": sizes(d(0.15, 2.0), d(0.15, 0.8), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 1.0), d(0.15, 1.0)),
    "J2": sizes(d(0.15, 1.8), d(0.15, 0.7), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 1.0), d(0.15, 1.0)),
    "J3": sizes(d(0.15, 1.6), d(0.15, 0.65), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 1.0), d(0.15, 1.0)),
    "J4": sizes(d(0.15, 1.5), d(0.15, 0.6), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.6), d(0.15, 0.6)),
    "J5": sizes(d(0.15, 2.0), d(0.15, 0.7), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 1.0), d(0.15, 1.0)),
    "J6": sizes(d(0.15, 1.7), d(0.15, 0.75), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 1.5), d(0.15, 1.5)),
    "J7": sizes(d(0.15, 1.2), d(0.15, 0.5), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 1.0), d(0.15, 1.0)),
    "J8": sizes(d(0.15, 1.4), d(0.15, 0.6), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 1.0), d(0.15, 1.0)),
    "K1": sizes(d(0.15, 1.6), d(0.15, 0.55), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 1.0), d(0.15, 1.0)),
    "K2": sizes(d(0.15, 1.7), d(0.15, 0.55), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 1.0), d(0.15, 1.0)),
    "K3": sizes(d(0.15, 1.7), d(0.15, 0.6), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 1.0), d(0.15, 1.0)),
    "K4": sizes(d(0.15, 1.6), d(0.15, 0.55), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.6), d(0.15, 0.6)),
    "K5": sizes(d(0.15, 1.5), d(0.15, 0.55), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.4), d(0.15, 0.4)),
    "K6": sizes(d(0.15, 1.5), d(0.15, 0.55), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.13)),
    "K7": sizes(d(0.15, 1.65), d(0.15, 0.6), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 2.0), d(0.15, 2.0)),
    "K8": sizes(d(0.15, 1.7), d(0.15, 0.55), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.9), d(0.15, 0.9)),
    "K9": sizes(d(0.15, 1.75), d(0.15, 0.55), d(0.15, 0.13), d(0.15, 0.13), d(0.15, 0.8), d(0.15, 0.8)),
}


def describe(sizes):
    def pair(stage):
        return f"n {stage.wn:g}/{stage.ln:g} p {stage.wp:g}/{stage.lp:g}"
    return pair(sizes.weak), pair(sizes.stack), pair(sizes.feedback)


CONFIG = """# written by {script}
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["{cell}"]
layout = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}.spice"

[[cell]]
name = "{cell}"
ports = "{ports}"
"""
PORTS = "X A VDD VSS"


def extract_project(folder, layout, schematic, ports, script):
    """Writes a drawn cell and its schematic into a signoff project folder of its own and
    returns the netlist that `signoff extract` makes of them."""
    cell = layout.name
    for part in ("signoff", "cells", "build/gds"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    layout.write(folder / "build" / "gds" / f"{cell}.gds")
    (folder / "cells" / f"{cell}.spice").write_text(f"* {cell}: written by {script}\n" + schematic)
    (folder / "signoff" / "study.toml").write_text(CONFIG.format(cell=cell, ports=ports, script=script))
    path = folder / "build" / "extracted" / f"{cell}.spice"
    # a netlist left by an earlier run must not pass for this one
    path.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", "signoff/study.toml", cell], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or not path.is_file():
        raise delay.BenchError(f"{cell}: extraction failed in {folder}\n{result.stdout}{result.stderr}")
    return path


def extract(folder, cell, sizes):
    """Draws the candidate and extracts it in a signoff project folder of its own."""
    return extract_project(folder, filter_cell(cell, sizes), netlist(cell, sizes), PORTS, "study/filter_study.py")


def simulate(job):
    """Figures of one candidate: its schematic with or without the feedback pair, or its
    extracted layout."""
    name, sizes, kind = job
    label = {"schematic": name, "bypass": f"{name}-bypass", "extracted": f"{name}-extracted"}[kind]
    cell = f"isf_filter_{label.lower().replace('-', '_')}"
    folder = FOLDER / label
    folder.mkdir(parents=True, exist_ok=True)

    result = {"label": label}
    try:
        if kind == "extracted":
            path = extract(folder, cell, sizes)
        else:
            path = folder / f"{cell}.spice"
            path.write_text(f"* {cell}: written by study/filter_study.py\n"
                            + netlist(cell, sizes, kind == "schematic"))
        process, vdd, temp = delay.CORNERS[FAST]
        net, run_folder, header = delay.prepare(path, folder / FAST, process)
        for (fraction, sense), width in setfilt.searches(cell, net, run_folder, vdd, temp, header).items():
            key = "reject" if fraction == 0.5 else "clean"
            result[f"{key}_{sense}_ps"] = f"<{setfilt.RAMP * 1e12:.0f}" if width is None else f"{width * 1e12:.0f}"
        process, vdd, temp = delay.CORNERS[TYPICAL]
        result.update(delay.run(cell, path, folder / TYPICAL, vdd, temp, process))
    except (delay.BenchError, LayoutError) as error:
        result["error"] = str(error).splitlines()[0]
    return result


def row(name, sizes, result):
    weak, stack, feedback = describe(sizes)
    if "error" in result:
        figures = result["error"]
    else:
        figures = (f"{result['reject_rise_ps']:>7} {result['reject_fall_ps']:>7} "
                   f"{result['clean_rise_ps']:>7} {result['clean_fall_ps']:>7} "
                   f"{result['delay_ps']:8.1f} {result['energy_fj']:9.2f}")
    return f"{result['label']:10} {weak:24} {stack:24} {feedback:24} {figures}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="candidates to run (default: all)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--extracted", action="store_true", help="draw and extract each candidate")
    args = parser.parse_args(argv)
    unknown = [name for name in args.names if name not in CANDIDATES]
    if unknown:
        print(f"filter_study: unknown candidates {', '.join(unknown)}", file=sys.stderr)
        return 1
    names = args.names or list(CANDIDATES)
    kinds = ("extracted",) if args.extracted else ("schematic", "bypass")
    jobs = [(name, CANDIDATES[name], kind) for name in names for kind in kinds]

    print(f"{'name':10} {'weak':24} {'stack':24} {'feedback':24} {'rise':>7} {'fall':>7} {'rise10':>7} {'fall10':>7} {'delay_ps':>8} {'energy_fj':>9}")
    failed = False
    with ProcessPoolExecutor(args.jobs) as pool:
        for (name, sizes, _), result in zip(jobs, pool.map(simulate, jobs)):
            failed |= "error" in result
            print(row(name, sizes, result), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
