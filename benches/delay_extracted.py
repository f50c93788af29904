#!/usr/bin/env python3
"""Delay cell candidates drawn by the layout generator, extracted, at the typical corner."""

import argparse
import subprocess
import sys
from pathlib import Path

import delay
import delay_study

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "study" / "extracted"
CORNER = "typ_1p20V_25C"

sys.path.insert(0, str(ROOT))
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
]

CONFIG = """kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["{cell}"]
layout = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}.spice"

[[cell]]
name = "{cell}"
ports = "X A VDD VSS"
"""


def candidate(name, weak, restoring, shared):
    """Draws, extracts and simulates one candidate in a project folder of its own."""
    cell = f"isf_study_{name.lower()}"
    stages = [INPUT, Stage(0.15, weak, 0.15, weak), Stage(0.15, restoring, 0.15, restoring), OUTPUT]
    folder = FOLDER / name
    for part in ("signoff", "cells", "build/gds"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    layout = chain(cell, stages, shared=shared)
    layout.write(folder / "build" / "gds" / f"{cell}.gds")
    text, _, _ = delay_study.netlist(cell, [("inverter", s.wn, s.ln, s.wp, s.lp) for s in stages])
    (folder / "cells" / f"{cell}.spice").write_text(f"* {cell}: extracted study candidate\n" + text)
    (folder / "signoff" / "study.toml").write_text(CONFIG.format(cell=cell))

    result = subprocess.run(["signoff", "extract", "signoff/study.toml", cell], cwd=folder,
                            capture_output=True, text=True)
    netlist = folder / "build" / "extracted" / f"{cell}.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise delay.BenchError(f"{name}: extraction failed\n{result.stdout}{result.stderr}")
    process, vdd, temp = delay.CORNERS[CORNER]
    figures = delay.run(cell, netlist, folder / "run", vdd, temp, process)
    return layout.width, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="candidates to run (default: all)")
    args = parser.parse_args(argv)
    chosen = [c for c in CANDIDATES if not args.names or c[0] in args.names]
    if args.names and len(chosen) != len(args.names):
        print("delay_extracted: unknown candidate", file=sys.stderr)
        return 1

    print(f"{'name':5} {'shared':6} {'weak L':>7} {'rest. L':>7} {'width':>6} {'rise':>7} {'fall':>7} "
          f"{'delay_ps':>8} {'energy_fj':>9}")
    for name, weak, restoring, shared in chosen:
        try:
            width, figures = candidate(name, weak, restoring, shared)
        except (delay.BenchError, delay_study.StudyError) as error:
            print(f"delay_extracted: {error}", file=sys.stderr)
            return 1
        print(f"{name:5} {','.join(map(str, shared)):6} {weak:7.2f} {restoring:7.2f} {width:6.2f} "
              f"{figures['delay_rise_ps']:7.1f} {figures['delay_fall_ps']:7.1f} {figures['delay_ps']:8.1f} {figures['energy_fj']:9.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
