#!/usr/bin/env python3
"""Delay and energy per transition of a delay cell, from one ngspice run."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
TEMPLATE = BENCH / "delay.sp.tmpl"

CORNERS = {
    "typ_1p20V_25C": ("tt", 1.2, 25.0),
    "slow_1p08V_125C": ("ss", 1.08, 125.0),
    "fast_1p32V_m40C": ("ff", 1.32, -40.0),
}

LOAD = 5e-15
SLEW = 0.1e-9
RISE_START = 1e-9
FALL_START = 6e-9
WINDOW = 4e-9
SETTLE_FRACTION = 0.05

MEASURES = (
    "delay_rise_s",
    "delay_fall_s",
    "energy_rise_j",
    "energy_fall_j",
    "settle_high_v",
    "settle_low_v",
)

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(Exception):
    pass


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def ngspice_folder():
    return kit_path() / "libs.tech" / "ngspice"


def parse_measures(text, names=MEASURES):
    """Return {name: value} for every name printed as `name = value`, exactly once."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=(.*)$", line)
        if not match or match.group(1) not in names:
            continue
        name, rest = match.group(1), match.group(2).strip()
        try:
            value = float(rest)
        except ValueError:
            raise BenchError(f"garbled measurement line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"measurement {name} is not a finite number: {rest}")
        if name in values:
            raise BenchError(f"measurement {name} printed twice")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"measurement missing from ngspice output: {', '.join(missing)}")
    return values


def figures(measures, vdd, load=LOAD):
    """Delay in ps and energy in fJ per transition from the raw measures in seconds and joules."""
    delay_rise = measures["delay_rise_s"]
    delay_fall = measures["delay_fall_s"]
    if delay_rise <= 0 or delay_fall <= 0:
        raise BenchError(f"non-positive delay: rise {delay_rise:.4g} s, fall {delay_fall:.4g} s")

    for name, rail in (("settle_high_v", vdd), ("settle_low_v", 0.0)):
        if abs(measures[name] - rail) > SETTLE_FRACTION * vdd:
            raise BenchError(f"X has not settled within the window: {name} = {measures[name]:.4g} V")

    # the load's own charge is taken out on the rising output only
    energy_rise = measures["energy_rise_j"] - load * vdd**2
    energy_fall = measures["energy_fall_j"]
    return {
        "delay_rise_ps": delay_rise * 1e12,
        "delay_fall_ps": delay_fall * 1e12,
        "delay_ps": (delay_rise + delay_fall) / 2 * 1e12,
        "energy_fj": (energy_rise + energy_fall) / 2 * 1e15,
    }


def number(value):
    return f"{value:.9g}"


def fill(template, values):
    """Template text with every @field@ replaced; a field left over is an error."""
    text = template.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@\w+@", text)
    if left:
        raise BenchError(f"template {template.name} has unfilled fields: {', '.join(sorted(set(left)))}")
    return text


def write_deck(folder, cell, netlist, header, vdd, temp):
    ramp = SLEW / 0.6
    values = {
        "header": str(header),
        "netlist": str(netlist),
        "cell": cell,
        "temp": number(temp),
        "vdd": number(vdd),
        "half": number(vdd / 2),
        "load": number(LOAD),
        "rise_start": number(RISE_START),
        "rise_end": number(RISE_START + ramp),
        "rise_window_end": number(RISE_START + WINDOW),
        "fall_start": number(FALL_START),
        "fall_end": number(FALL_START + ramp),
        "fall_window_end": number(FALL_START + WINDOW),
        "step": "1p",
        "max_step": "2p",
        "stop": number(FALL_START + WINDOW),
    }
    deck = folder / "delay.sp"
    deck.write_text(fill(TEMPLATE, values))
    return deck


def write_spiceinit(folder):
    lines = ["* written by benches/delay.py"]
    for name in OSDI:
        path = ngspice_folder() / "osdi" / name
        if not path.is_file():
            raise BenchError(f"model library {path} not found")
        lines.append(f"osdi '{path}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_header(folder, process):
    library = ngspice_folder() / "models" / "cornerMOSlv.lib"
    if not library.is_file():
        raise BenchError(f"model library {library} not found")
    header = folder / "models.spice"
    header.write_text(f'* written by benches/delay.py\n.lib "{library}" mos_{process}\n')
    return header


def prepare(netlist, folder, process=None, header=None):
    """Resolved netlist, run folder and model header, with the folder's .spiceinit written."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist} not found")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    if header is None:
        header = write_header(folder, process)
    header = Path(header).resolve()
    if not header.is_file():
        raise BenchError(f"model header {header} not found")
    write_spiceinit(folder)
    return netlist, folder, header


def ngspice_output(deck):
    """Runs one deck in its own folder, keeps its log beside it and returns what it printed."""
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice not found on PATH") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join(result.stderr.strip().splitlines()[-5:])
        raise BenchError(f"ngspice failed with exit code {result.returncode} on {deck}\n{tail}")
    return result.stdout


def ngspice(deck, names):
    """Runs one deck in its own folder and returns the measures that it must print."""
    output = ngspice_output(deck)
    try:
        return parse_measures(output, names)
    except BenchError as error:
        raise BenchError(f"{error} (log in {deck.with_suffix('.log')})") from None


def run(cell, netlist, folder, vdd, temp, process=None, header=None):
    """Simulate one cell and return its figures; `header` wins over `process` when both are given."""
    netlist, folder, header = prepare(netlist, folder, process, header)
    deck = write_deck(folder, cell, netlist, header, vdd, temp)
    return figures(ngspice(deck, MEASURES), vdd)


def settings(args, bench="delay"):
    """Netlist, corner and run folder from the command line, else from signoff's variables."""
    environ = os.environ
    netlist = args.netlist or environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise BenchError("no netlist: give --netlist or set SIGNOFF_NETLIST")

    if args.corner:
        if args.corner not in CORNERS:
            raise BenchError(f"unknown corner {args.corner}, expected one of {', '.join(CORNERS)}")
        process, vdd, temp = CORNERS[args.corner]
        corner, header = args.corner, None
    elif environ.get("SIGNOFF_CORNER"):
        corner = environ["SIGNOFF_CORNER"]
        wanted = ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER")
        absent = [name for name in wanted if not environ.get(name)]
        if absent:
            raise BenchError(f"SIGNOFF_CORNER is set without {', '.join(absent)}")
        process, header = environ["SIGNOFF_PROCESS"], environ["SIGNOFF_HEADER"]
        try:
            vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
        except ValueError:
            raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    else:
        raise BenchError("no corner: give --corner or set SIGNOFF_CORNER")

    folder = args.dir or environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench" / bench / f"{args.cell}_{corner}"
    return netlist, folder, vdd, temp, process, header


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True, help="subcircuit name, ports X A VDD VSS")
    parser.add_argument("--netlist", help="file holding the subcircuit (else SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help=f"one of {', '.join(CORNERS)} (else SIGNOFF_CORNER)")
    parser.add_argument("--dir", help="run folder (else SIGNOFF_DIR, else under build/)")
    args = parser.parse_args(argv)

    try:
        netlist, folder, vdd, temp, process, header = settings(args)
        result = run(args.cell, netlist, folder, vdd, temp, process, header)
    except BenchError as error:
        print(f"delay bench: {error}", file=sys.stderr)
        return 1

    print(f"delay_ps = {result['delay_ps']:.2f}")
    print(f"energy_fj = {result['energy_fj']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
