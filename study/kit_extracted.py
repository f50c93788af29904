#!/usr/bin/env python3
"""The kit's delay gates sg13g2_dlygate4sd1_1 and sg13g2_dlygate4sd3_1, extracted by signoff and
measured with the project's own delay and filter benches."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

# a study imports the benches, and they the layout generator
sys.path[:0] = [str(Path(__file__).resolve().parents[1] / name) for name in ("benches", "")]

import delay  # noqa: E402
import filter_study  # noqa: E402
import setfilt  # noqa: E402
from delay import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "study" / "kit"
TYPICAL = "typ_1p20V_25C"
PORTS = ("X", "A", "VDD", "VSS")

CELLS = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd3_1")
FILTER = "sg13g2_dlygate4sd3_1"

DELAY_COLUMNS = ("delay_ps", "energy_fj")
REJECT_COLUMNS = ("reject_rise_ps", "reject_fall_ps", "reject_ps", "reject_quiet_ps")
DIGITS = {"delay_ps": 1, "energy_fj": 2}
NOT_RUN = "-"
FAILED = "error"


def library():
    return delay.kit_path() / "libs.ref" / "sg13g2_stdcell"


def subcircuit(text, cell):
    """Ports and text of one .SUBCKT of a CDL or SPICE file, up to its .ENDS."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            break
    else:
        raise BenchError(f"subcircuit {cell} not found")

    for end in range(start + 1, len(lines)):
        if lines[end].lower().split()[:1] == [".ends"]:
            ports = tuple(word for word in lines[start].split()[2:] if "=" not in word)
            return ports, "\n".join(lines[start:end + 1]) + "\n"
    raise BenchError(f"subcircuit {cell} has no .ENDS")


def copy_layout(cell, source, target):
    """Writes one cell of a GDS library with its hierarchy and nothing else."""
    layout = db.Layout()
    layout.read(str(source))
    found = layout.cell(cell)
    if found is None:
        raise BenchError(f"cell {cell} not found in {source}")
    options = db.SaveLayoutOptions()
    options.clear_cells()
    options.add_cell(found.cell_index())
    layout.write(str(target), options)


def project(cell, folder, ports=PORTS):
    """Scratch signoff project of one kit cell: layout, schematic and configuration."""
    cdl = library() / "cdl" / "sg13g2_stdcell.cdl"
    gds = library() / "gds" / "sg13g2_stdcell.gds"
    for path in (cdl, gds):
        if not path.is_file():
            raise BenchError(f"kit file {path} not found")

    found, text = subcircuit(cdl.read_text(), cell)
    # a bench places the cell in one port order, so any other order can't be measured
    if found != ports:
        raise BenchError(f"{cell} has ports {' '.join(found)} in the kit, the benches need {' '.join(ports)}")

    for part in ("signoff", "cells", "build/gds"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    copy_layout(cell, gds, folder / "build" / "gds" / f"{cell}.gds")
    (folder / "cells" / f"{cell}.spice").write_text(f"* {cell}: copied from {cdl} by study/kit_extracted.py\n"
                                                     + text)
    (folder / "signoff" / "study.toml").write_text(filter_study.CONFIG.format(cell=cell, ports=" ".join(ports),
                                                                                  script="study/kit_extracted.py"))


def extract(cell, ports=PORTS):
    """Extracted netlist of one kit cell; a failure carries what signoff printed, unchanged."""
    folder = FOLDER / cell
    project(cell, folder, ports)
    netlist = folder / "build" / "extracted" / f"{cell}.spice"
    # a netlist left by an earlier run must not pass for this one
    netlist.unlink(missing_ok=True)
    command = ["signoff", "extract", "signoff/study.toml", cell]
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError("signoff not found on PATH") from None
    if result.returncode != 0 or not netlist.is_file():
        raise BenchError(f"`{' '.join(command)}` in {folder} exited with {result.returncode}, "
                         f"printing:\n{result.stdout}")
    return netlist


def plan(cells):
    """Bench runs as (cell, corner, bench): delay at the typical corner for every cell, and the
    filter bench at every corner for the kit's nearest cell to isf_setfilt_1."""
    jobs = [(cell, TYPICAL, "delay") for cell in cells]
    if FILTER in cells:
        jobs += [(FILTER, corner, "setfilt") for corner in delay.CORNERS]
    return jobs


def below(figure):
    return f"<{figure * 1e12:.0f}"


def filter_figures(cell, netlist, folder, vdd, temp, process):
    """The filter bench's figures, with a width under the narrowest pulse shown as a bound so
    that delay and energy are kept at a corner where the cell passes that pulse."""
    netlist, folder, header = delay.prepare(netlist, folder, process)
    result = delay.run(cell, netlist, folder, vdd, temp, header=header)
    widths = setfilt.searches(cell, netlist, folder, vdd, temp, header)

    def shown(width):
        return below(setfilt.RAMP) if width is None else width * 1e12

    def least(fraction):
        found = [widths[fraction, sense] for sense in setfilt.SENSES]
        return below(setfilt.RAMP) if None in found else min(found) * 1e12

    for sense in setfilt.SENSES:
        result[f"reject_{sense}_ps"] = shown(widths[0.5, sense])
    result["reject_ps"] = least(0.5)
    result["reject_quiet_ps"] = least(setfilt.QUIET)
    return result


def measure(job, netlist):
    cell, corner, bench = job
    process, vdd, temp = delay.CORNERS[corner]
    folder = FOLDER / cell / "run" / f"{bench}_{corner}"
    if bench == "setfilt":
        return filter_figures(cell, netlist, folder, vdd, temp, process)
    return delay.run(cell, netlist, folder, vdd, temp, process)


def attempt(function, *args):
    """Result of function(*args), or the text of the BenchError that it raised."""
    try:
        return function(*args), None
    except BenchError as error:
        return None, str(error)


def rows(jobs, unextracted, measured):
    """One row a cell and corner. A figure is a number, FAILED with the error that stands for it,
    or NOT_RUN. Delay and energy are taken from the delay bench where it ran, else from the filter
    bench."""
    table = {}
    for cell, corner, bench in jobs:
        row = table.setdefault((cell, corner), {"cell": cell, "corner": corner, "errors": [],
                                                **dict.fromkeys(DELAY_COLUMNS + REJECT_COLUMNS, NOT_RUN)})
        if cell in unextracted:
            figures, error = None, "not run, the extraction failed"
        else:
            figures, error = measured[(cell, corner, bench)]
        if error is not None:
            row["errors"].append(f"{cell} {corner} {bench}: {error}")

        columns = REJECT_COLUMNS if bench == "setfilt" else ()
        if bench == "delay" or row["delay_ps"] == NOT_RUN:
            columns = DELAY_COLUMNS + columns
        for column in columns:
            row[column] = FAILED if error is not None else figures[column]
    return list(table.values())


def shown(value, column):
    if isinstance(value, str):
        return value
    return f"{value:.{DIGITS.get(column, 1)}f}"


def format_table(rows):
    columns = ("cell", "corner") + DELAY_COLUMNS + REJECT_COLUMNS
    cells = [[shown(row[column], column) for column in columns] for row in rows]
    widths = [max(len(line[i]) for line in cells + [list(columns)]) for i in range(len(columns))]

    def line(words):
        left = [f"{word:<{width}}" for word, width in zip(words[:2], widths)]
        right = [f"{word:>{width}}" for word, width in zip(words[2:], widths[2:])]
        return "  ".join(left + right).rstrip()

    lines = [line(columns)] + [line(words) for words in cells]
    errors = [error for row in rows for error in row["errors"]]
    if errors:
        lines += ["", f"{FAILED}:"] + errors
    return lines


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help=f"kit cells to run (default: {' '.join(CELLS)})")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, one ngspice or signoff each")
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if cell not in CELLS]
    if unknown:
        parser.error(f"unknown cells {', '.join(unknown)}, expected some of {', '.join(CELLS)}")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    args.cells = [cell for cell in CELLS if cell in args.cells] if args.cells else list(CELLS)
    return args


def main(argv=None):
    args = arguments(argv)
    jobs = plan(args.cells)

    # threads are enough because every run is a signoff or ngspice child process
    with ThreadPoolExecutor(args.jobs) as pool:
        netlists = dict(zip(args.cells, pool.map(attempt, [extract] * len(args.cells), args.cells)))
        for cell, (_, error) in netlists.items():
            if error is not None:
                print(f"{cell}: {error}", flush=True)

        ready = [job for job in jobs if netlists[job[0]][1] is None]
        results = pool.map(attempt, [measure] * len(ready), ready, [netlists[job[0]][0] for job in ready])
        measured = dict(zip(ready, results))

    unextracted = {cell for cell, (_, error) in netlists.items() if error is not None}
    table = rows(jobs, unextracted, measured)
    print("\n".join(format_table(table)))
    return 1 if any(row["errors"] for row in table) else 0


if __name__ == "__main__":
    sys.exit(main())
