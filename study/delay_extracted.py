#!/usr/bin/env python3
"""Delay cell candidates drawn by the layout generator, extracted, at the typical corner."""

import argparse
import sys
from pathlib import Path

# a study imports the benches, and they the layout generator
sys.path[:0] = [str(Path(__file__).resolve().parents[1] / name) for name in ("benches", "")]

import delay  # noqa: E402
import delay_study  # noqa: E402
import filter_study  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "study" / "extracted"
CORNER = "typ_1p20V_25C"

from layout.cell import LayoutError  # noqa: E402
from layout.delay import Stage, chain  # noqa: E402

# weak and restoring stage lengths in um, and the stages that share a source with the next;
# every other device as in the chosen cells
INPUT = Stage(0.15, 0.13, 0.15, 0.13)
OUTPUT = Stage(0.56, 0.13, 0.84, 0.13)
MIDDLE = (1,)
PAIRS = (0, 2)
CANDIDATES = [
    ("E1", 0.30, 0.20, MIDDLE),
    ("E2", 0.25, 0.20, MIDDLE),
    ("E3", 0.25, 0.15, MIDDLE),
    ("E4", 0.22, 0.15, MIDDLE),
    ("E5", 0.20, 0.20, MIDDLE),
    ("E6", 0.25, 0.13, MIDDLE),
    ("F1", 0.65, 0.45, MIDDLE),
    ("F2", 0.60, 0.40, MIDDLE),
    ("F3", 0.55, 0.40, MIDDLE),
    ("F4", 0.60, 0.35, MIDDLE),
    ("F5", 0.55, 0.35, MIDDLE),
    ("F6", 0.50, 0.40, MIDDLE),
    ("F7", 0.70, 0.30, MIDDLE),
    ("G1", 0.25, 0.15, PAIRS),
    ("G2", 0.30, 0.15, PAIRS),
    ("G3", 0.25, 0.20, PAIRS),
    ("G4", 0.22, 0.15, PAIRS),
    ("G5", 0.28, 0.13, PAIRS),
    ("H1", 0.55, 0.40, PAIRS),
    ("H2", 0.60, 0.40, PAIRS),
    ("H3", 0.55, 0.45, PAIRS),
    ("H4", 0.50, 0.40, PAIRS),
    ("H5", 0.60, 0.35, PAIRS),
    ("H6", 0.55, 0.33, PAIRS),
    ("H7", 0.50, 0.38, PAIRS),
    ("H8", 0.48, 0.40, PAIRS),
    ("H9", 0.60, 0.28, PAIRS),
    ("H10", 0.52, 0.36, PAIRS),
    ("H11", 0.50, 0.35, PAIRS),
]

# restoring stage as the filter's Schmitt trigger, drawn by layout/filter.py with the delay cells'
# input and output stages: weak L, stack n and p widths, feedback pair 0.15/1.0
SCHMITT = [
    ("S1", 0.15, 0.15, 0.15),
    ("S2", 0.13, 0.15, 0.15),
    ("S3", 0.40, 0.15, 0.15),
    ("S4", 0.50, 0.15, 0.15),
    ("S5", 0.13, 0.30, 0.30),
    ("S6", 0.20, 0.30, 0.30),
    ("S7", 0.15, 0.30, 0.45),
]


def candidate(name, weak, restoring, shared):
    """Draws, extracts and simulates one candidate in a project folder of its own."""
    cell = f"isf_study_{name.lower()}"
    stages = [INPUT, Stage(0.15, weak, 0.15, weak), Stage(0.15, restoring, 0.15, restoring), OUTPUT]
    folder = FOLDER / name
    layout = chain(cell, stages, shared=shared)
    text, _, _ = delay_study.netlist(cell, [("inverter", s.wn, s.ln, s.wp, s.lp) for s in stages])
    netlist = filter_study.extract_project(folder, layout, text, filter_study.PORTS, "study/delay_extracted.py")
    process, vdd, temp = delay.CORNERS[CORNER]
    figures = delay.run(cell, netlist, folder / "run", vdd, temp, process)
    return layout.width, figures


def schmitt_candidate(name, weak, stack_n, stack_p):
    cell = f"isf_study_{name.lower()}"
    d = filter_study.d
    sizes = filter_study.sizes(d(0.15, weak), d(0.15, weak), d(stack_n, 0.13), d(stack_p, 0.13),
                               d(0.15, 1.0), d(0.15, 1.0), OUTPUT)
    folder = FOLDER / name
    netlist = filter_study.extract(folder, cell, sizes)
    process, vdd, temp = delay.CORNERS[CORNER]
    figures = delay.run(cell, netlist, folder / "run", vdd, temp, process)
    return filter_study.filter_cell(cell, sizes).width, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="candidates to run (default: all)")
    args = parser.parse_args(argv)
    known = [c[0] for c in CANDIDATES + SCHMITT]
    unknown = [name for name in args.names if name not in known]
    if unknown:
        print(f"delay_extracted: unknown candidates {', '.join(unknown)}", file=sys.stderr)
        return 1

    def wanted(name):
        return not args.names or name in args.names

    def measured(width, figures):
        return (f"{width:6.2f} {figures['delay_rise_ps']:7.1f} {figures['delay_fall_ps']:7.1f} "
                f"{figures['delay_ps']:8.1f} {figures['energy_fj']:9.2f}")

    print(f"{'name':5} {'shared':6} {'weak L':>7} {'rest. L':>7} {'width':>6} {'rise':>7} {'fall':>7} "
          f"{'delay_ps':>8} {'energy_fj':>9}")
    try:
        for name, weak, restoring, shared in CANDIDATES:
            if wanted(name):
                result = measured(*candidate(name, weak, restoring, shared))
                print(f"{name:5} {','.join(map(str, shared)):6} {weak:7.2f} {restoring:7.2f} {result}", flush=True)

        print(f"\n{'name':5} {'weak L':>6} {'stack W':>9} {'width':>6} {'rise':>7} {'fall':>7} "
              f"{'delay_ps':>8} {'energy_fj':>9}")
        for name, weak, stack_n, stack_p in SCHMITT:
            if wanted(name):
                result = measured(*schmitt_candidate(name, weak, stack_n, stack_p))
                print(f"{name:5} {weak:6.2f} {stack_n:4.2f}/{stack_p:4.2f} {result}", flush=True)
    except (delay.BenchError, delay_study.StudyError, LayoutError) as error:
        print(f"delay_extracted: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
