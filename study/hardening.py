#!/usr/bin/env python3
"""The strike bench on isf_dlhq_rh_1 at three corners and on the kit's sg13g2_dlhq_1, extracted
alike, at the typical corner: critical charge per node and the bench's figures side by side."""

import argparse
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from xml.sax.saxutils import escape

# benches and studies
sys.path[:0] = [str(Path(__file__).resolve().parents[1] / name) for name in ("benches", "study")]

import delay  # noqa: E402
import kit_extracted  # noqa: E402
import latch_seu  # noqa: E402
import latch_study  # noqa: E402
from delay import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "study/hardening.py"
BENCH = ROOT / "benches" / "latch_seu.py"
FOLDER = ROOT / "build" / "study" / "hardening"
TABLE = ROOT / "doc" / "hardening_table.rst"
PLOT = ROOT / "doc" / "hardening_qcrit.svg"

CELL = "isf_dlhq_rh_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
KIT = "sg13g2_dlhq_1"
PORTS = ("Q", "D", "GATE", "VDD", "VSS")
TYPICAL = "typ_1p20V_25C"
SHORT = {"typ_1p20V_25C": "typ", "slow_1p08V_125C": "slow", "fast_1p32V_m40C": "fast"}

# nodes of isf_dlhq_rh_1 by role, R counted with the C-elements
ROLES = {
    "part 1": ("d1", "int1", "int2", "k1n", "k1p"),
    "part 2": ("d2", "int4", "int5", "k2n", "k2p"),
    "part 3": ("d3", "int6", "int3", "k3n", "k3p"),
    "S and C-elements": ("sp", "sn", "c1n", "c1p", "c2n", "c2p", "r1n", "r1p", "r2n", "r2p"),
    "output": ("qi", "Q"),
    "clock": ("ckb1", "ckb2", "ckb3", "ckbc"),
}

# the kit latch by its schematic names, its loop as the node holding the inverse of D and then D
KIT_LOOP = ("qint_b", "qint")
KIT_OUTPUT = "qint_b"
KIT_CLOCK = ("GATE_B", "GATE_BB")
KIT_ORDER = ("Db", "net4", "net7", "qint", "net8", "net9", "qint_b", "Q", "GATE_B", "GATE_BB")

FIGURES = ("upsets", "q_transient_ps", "latent_flips", "restore_ps", "unrestored_nets", "pin_upsets")
NOT_SEARCHED = "not searched"
LEAST_CHARGE = 1.0
MOST_CHARGE = 1000.0


# kit netlist matching

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_value(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", text.lower())
    if not found:
        raise BenchError(f"not a number: {text!r}")
    return float(found.group(1)) * UNITS.get(found.group(2), 1.0)


@dataclass(frozen=True)
class Device:
    model: str
    width: int
    length: int
    gate: str
    ends: tuple
    bulk: str

    def kind(self):
        return self.model, self.width, self.length


def devices(text, cell):
    """Ports and MOS devices of one subcircuit, sizes in nm, with parallel devices merged."""
    lines = latch_seu.subckt_lines(text, cell)
    ports = tuple(word for word in lines[0].split()[2:] if "=" not in word)
    merged = {}
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0][0] in "*$":
            continue
        if words[0][0].upper() in "CR":
            continue
        if words[0][0].upper() not in "MX" or len(words) < 6 or words[5] not in latch_seu.MOS_MODELS:
            raise BenchError(f"unexpected device in {cell}: {line.strip()}")
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in params or "l" not in params:
            raise BenchError(f"device without w or l in {cell}: {line.strip()}")
        width = spice_value(params["w"]) * spice_value(params.get("m", "1"))
        drain, gate, source, bulk = words[1:5]
        key = (words[5], round(spice_value(params["l"]) * 1e9), gate, tuple(sorted((drain, source))), bulk)
        merged[key] = merged.get(key, 0.0) + width
    found = [Device(model, round(width * 1e9), length, gate, ends, bulk)
             for (model, length, gate, ends, bulk), width in merged.items()]
    if not found:
        raise BenchError(f"{cell} has no MOS devices")
    return ports, found


def match(schematic, extracted, cell):
    """Extracted net of every schematic net, found by connection and device size alone. A netlist
    that matches in no way, or in more than one, fails."""
    ports, wanted = devices(schematic, cell)
    outer, present = devices(extracted, cell)
    if [port.upper() for port in ports] != [port.upper() for port in outer]:
        raise BenchError(f"{cell} has ports {' '.join(outer)} extracted, {' '.join(ports)} in the schematic")
    kinds = sorted(device.kind() for device in wanted)
    if kinds != sorted(device.kind() for device in present):
        raise BenchError(f"{cell}: the extracted devices differ from the schematic's in number or size")

    candidates = [[index for index, device in enumerate(present) if device.kind() == want.kind()] for want in wanted]
    solutions = []

    def bind(nets, used, pairs):
        nets, used = dict(nets), dict(used)
        for net, other in pairs:
            if nets.get(net, other) != other or used.get(other, net) != net:
                return None
            nets[net], used[other] = other, net
        return nets, used

    def search(nets, used, taken):
        if len(solutions) > 1:
            return
        left = [index for index in range(len(wanted)) if index not in taken]
        if not left:
            if nets not in solutions:
                solutions.append(nets)
            return

        def known(index):
            device = wanted[index]
            return sum(net in nets for net in (device.gate, *device.ends, device.bulk)), -len(candidates[index])

        index = max(left, key=known)
        want = wanted[index]
        for choice in candidates[index]:
            if choice in taken.values():
                continue
            have = present[choice]
            for ends in dict.fromkeys((have.ends, have.ends[::-1])):
                pairs = [(want.gate, have.gate), (want.bulk, have.bulk), *zip(want.ends, ends)]
                bound = bind(nets, used, pairs)
                if bound is not None:
                    search(*bound, {**taken, index: choice})

    start = bind({}, {}, list(zip(ports, outer)))
    if start is None:
        raise BenchError(f"{cell} repeats a port")
    search(*start, {})
    if not solutions:
        raise BenchError(f"{cell}: the extracted netlist does not match the schematic")
    if len(solutions) > 1:
        first, second = solutions[:2]
        differ = sorted(net for net in first if first[net] != second[net])
        raise BenchError(f"{cell}: the extracted netlist matches the schematic in more than one way "
                         f"({', '.join(f'{net} is {first[net]} or {second[net]}' for net in differ)})")
    return solutions[0]


def kit_options(nets, drain_nets):
    """The bench's description of the kit latch from its matched nets: one unrestored loop, the
    output node that drives Q, and every drain net but Q struck after a capture."""
    inverse, true = (nets[name] for name in KIT_LOOP)
    output = nets[KIT_OUTPUT]
    missing = [name for name in (*KIT_LOOP, *KIT_CLOCK) if nets[name] not in drain_nets]
    if missing:
        raise BenchError(f"{KIT}: no drain on {', '.join(missing)} in the extracted netlist")
    capture = [net for net in drain_nets if net != nets["Q"]]
    return ["--loops", f"latch={inverse}:{true}", "--restored=", "--output", output,
            "--direct", f"{output},{nets['Q']}", "--capture-nets", ",".join(capture), "--no-restore"]


# runs

@dataclass
class Run:
    cell: str
    corner: str
    netlist: Path
    options: list
    restore: bool = True
    names: dict = field(default_factory=dict)

    def name(self):
        return f"{self.cell}_{self.corner}"

    def command(self, folder, jobs):
        return [sys.executable, str(BENCH), "--cell", self.cell, "--netlist", str(self.netlist),
                "--corner", self.corner, "--dir", str(folder / self.name()), "--jobs", str(jobs),
                "--record", str(folder / f"{self.name()}.json"), *self.options]


def kit_run():
    """The kit latch extracted in its own signoff project, matched to its schematic."""
    netlist = kit_extracted.extract(KIT, PORTS)
    cdl = kit_extracted.library() / "cdl" / "sg13g2_stdcell.cdl"
    _, schematic = kit_extracted.subcircuit(cdl.read_text(), KIT)
    text = netlist.read_text()
    nets = match(schematic, text, KIT)
    options = kit_options(nets, latch_seu.drain_nets(text, KIT))
    names = {extracted: name for name, extracted in nets.items()}
    return Run(KIT, TYPICAL, netlist, options, restore=False, names=names)


def plan(netlist):
    return [Run(CELL, corner, Path(netlist), []) for corner in delay.CORNERS]


def execute(run, folder, jobs):
    """One bench run with its log; the wall time, or a BenchError with the log's tail."""
    command = run.command(folder, jobs)
    log = folder / f"{run.name()}.log"
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - start
    log.write_text(" ".join(command) + "\n\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join(result.stderr.strip().splitlines()[-5:])
        raise BenchError(f"{run.name()} exited with {result.returncode} after {wall:.0f} s (log {log})\n{tail}")
    return wall


def provenance(argv):
    return f"``{' '.join([SCRIPT, *argv])}`` on {latch_study.stamp()}"


# records

def load(path):
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"record {path} not found") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"record {path} is not JSON: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("figures"), dict) \
            or not isinstance(record.get("strikes"), list) or not all(isinstance(record.get(key), str)
                                                                       for key in ("cell", "corner")):
        raise BenchError(f"record {path} lacks its cell, corner, figures or strikes")
    return record


def figure(record, name):
    value = record["figures"].get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{record['cell']} {record['corner']}: figure {name} is missing or not a number")
    return value


def struck_nets(record):
    nets = []
    for strike in record["strikes"]:
        key = strike.get("key") if isinstance(strike, dict) else None
        if not isinstance(key, list) or len(key) < 2:
            raise BenchError(f"{record['cell']} {record['corner']}: a strike has no key")
        if key[0] == "hold" and key[1] not in nets:
            nets.append(key[1])
    if not nets:
        raise BenchError(f"{record['cell']} {record['corner']}: no strike in hold")
    return nets


def critical_charges(record):
    """Critical charge in fC of every net struck in hold and each stored value."""
    charges = {}
    for net in struck_nets(record):
        for stored in (0, 1):
            value = figure(record, f"qcrit_{latch_seu.figure_name(net)}_{stored}_fc")
            if not LEAST_CHARGE <= value <= MOST_CHARGE:
                raise BenchError(f"{record['cell']} {record['corner']}: qcrit of {net} with {stored} stored "
                                 f"is {value} fC, outside {LEAST_CHARGE:g} to {MOST_CHARGE:g}")
            charges[net, stored] = value
    return charges


def least(charges):
    """The least critical charge of each net over both stored values."""
    found = {}
    for (net, _), value in charges.items():
        found[net] = min(found.get(net, value), value)
    return found


def isf_groups(nets):
    """The struck nets of isf_dlhq_rh_1 in the order of ROLES; a net without a role, or a role's
    net that was not struck, fails."""
    known = [net for members in ROLES.values() for net in members]
    stray = [net for net in nets if net not in known]
    absent = [net for net in known if net not in nets]
    if stray or absent:
        raise BenchError(f"{CELL}: nets without a role: {', '.join(stray) or 'none'}; "
                         f"roles not struck: {', '.join(absent) or 'none'}")
    return [(role, list(members)) for role, members in ROLES.items()]


def kit_nodes(nets, names):
    """The kit's struck nets, by schematic name, in the order of KIT_ORDER."""
    unnamed = [net for net in nets if net not in names]
    if unnamed:
        raise BenchError(f"{KIT}: no schematic name for {', '.join(unnamed)}")
    rank = {name: index for index, name in enumerate(KIT_ORDER)}
    return sorted(nets, key=lambda net: (rank.get(names[net], len(rank)), names[net]))


# table

def rst_table(headings, rows):
    widths = [max(len(str(line[index])) for line in [headings, *rows]) for index in range(len(headings))]
    rule = "  ".join("=" * width for width in widths)

    def line(words):
        return "  ".join(f"{word:<{width}}" for word, width in zip(map(str, words), widths)).rstrip()

    return [rule, line(headings), rule, *(line(words) for words in rows), rule]


def shown(value):
    return f"{value:.0f}" if isinstance(value, (int, float)) else value


def charge_rows(isf, kit):
    """Rows of the critical charge table: isf nodes by role at every corner of `isf`, then the
    kit's nodes at its own corner. `isf` is {corner: record}."""
    corners = list(isf)
    charges = {corner: critical_charges(record) for corner, record in isf.items()}
    first = isf[corners[0]]
    nets = struck_nets(first)
    for corner in corners[1:]:
        if sorted(struck_nets(isf[corner])) != sorted(nets):
            raise BenchError(f"{CELL}: the struck nets differ between {corners[0]} and {corner}")
    headings = ["cell", "role", "node", "net"] + [f"{SHORT[corner]} {stored}" for corner in corners
                                                for stored in (0, 1)]
    rows = []
    for role, members in isf_groups(nets):
        for net in members:
            rows.append([CELL, role, net, net] + [shown(charges[corner][net, stored])
                                                  for corner in corners for stored in (0, 1)])
    kit_charges = critical_charges(kit["record"])
    for net in kit_nodes(struck_nets(kit["record"]), kit["names"]):
        values = [shown(kit_charges[net, stored]) if corner == kit["record"]["corner"] else "-"
                  for corner in corners for stored in (0, 1)]
        rows.append([KIT, "kit latch", kit["names"][net], net] + values)
    return headings, rows


def figure_rows(latches):
    """One row a latch and corner. A latch run without the restore search shows so; any other
    missing figure fails."""
    headings = ["cell", "corner", *FIGURES, "strikes", "wall_s"]
    rows = []
    for latch in latches:
        record = latch["record"]
        values = []
        for name in FIGURES:
            if name in ("restore_ps", "unrestored_nets") and not latch["restore"]:
                values.append(NOT_SEARCHED)
            elif name == "restore_ps" and "restore_ps" not in record["figures"] \
                    and figure(record, "unrestored_nets") > 0:
                values.append("none")
            else:
                values.append(shown(figure(record, name)))
        rows.append([record["cell"], record["corner"], *values, len(record["strikes"]), shown(latch["wall_s"])])
    return headings, rows


def table_text(latches, run):
    """doc/hardening_table.rst from the runs: every isf corner and the kit at the typical one."""
    corners = [latch["record"]["corner"] for latch in latches if latch["record"]["cell"] == CELL]
    kits = [latch for latch in latches if latch["record"]["cell"] == KIT]
    if not corners or len(set(corners)) != len(corners) or len(kits) != 1 \
            or kits[0]["record"]["corner"] not in corners:
        raise BenchError(f"the table needs {CELL} once at each of its corners and {KIT} once at one of them")
    isf = {latch["record"]["corner"]: latch["record"] for latch in latches if latch["record"]["cell"] == CELL}
    ordered = {corner: isf[corner] for corner in delay.CORNERS if corner in isf}
    lines = [f".. written by {SCRIPT} from the strike bench runs of {run}", ""]
    lines += ["Critical charge in fC per node, with the corner and the stored value at the head of each",
              "column. For a node of a storage loop the criterion is that loop left flipped at the next GATE",
              "rise or Q moved past half the supply, and for any other node Q moved past half the supply. A",
              "value of 1000 means that no strike up to 1000 fC met the criterion, and a dash marks a corner",
              "that was not run.", ""]
    lines += rst_table(*charge_rows(ordered, kits[0]))
    lines += ["", "Figures of the strike bench. restore_ps is the longest restore time of the part-3 nets that",
              f"are restored within 3 ns, none where no net is. The restore search is not run on {KIT}, whose",
              "only loop is not restored. strikes counts the strike runs of the record, searches included,",
              "and wall_s is the time of the run in seconds.", ""]
    lines += rst_table(*figure_rows(latches))
    return "\n".join(lines) + "\n"


# plot

def plot_text(isf, kit, run):
    """doc/hardening_qcrit.svg: the least critical charge of each node over both stored values on
    a log axis, isf nodes by role and then the kit's, as bars from 1 fC."""
    isf_least = least(critical_charges(isf))
    groups = [(role, [(net, isf_least[net]) for net in members]) for role, members in isf_groups(struck_nets(isf))]
    kit_least = least(critical_charges(kit["record"]))
    groups.append((f"{KIT} (kit)", [(kit["names"][net], kit_least[net])
                                    for net in kit_nodes(struck_nets(kit["record"]), kit["names"])]))

    bar, gap, left, top, plot_height, bottom = 16, 24, 70, 64, 300, 110
    count = sum(len(members) for _, members in groups)
    width = left + count * bar + (len(groups) - 1) * gap + 50
    height = top + plot_height + bottom

    def y(value):
        return top + plot_height * (1 - math.log10(value) / math.log10(MOST_CHARGE))

    # the run goes in a desc element on the first line, because an XML comment can't hold the
    # double hyphen of a command option
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" '
             f'font-size="11"><desc>written by {SCRIPT} from the strike bench runs of {escape(run)}</desc>',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{left}" y="20" font-size="13">Least critical charge per node over both stored values, '
             f'{CELL} at {isf["corner"]} and {KIT} at {kit["record"]["corner"]}</text>',
             f'<text x="{left}" y="38">A bar at 1000 fC marks a node where no strike up to 1000 fC met the '
             f'criterion.</text>']
    for exponent in range(4):
        level = y(10 ** exponent)
        parts.append(f'<line x1="{left}" y1="{level:.1f}" x2="{width - 20}" y2="{level:.1f}" stroke="#ccc"/>')
        parts.append(f'<text x="{left - 6}" y="{level + 4:.1f}" text-anchor="end">{10 ** exponent}</text>')
    parts.append(f'<text x="16" y="{top + plot_height / 2}" transform="rotate(-90 16 {top + plot_height / 2})" '
                 f'text-anchor="middle">critical charge (fC)</text>')

    x = left + 4
    for index, (role, members) in enumerate(groups):
        colour = "#c44" if index == len(groups) - 1 else "#36c"
        start = x
        for name, value in members:
            parts.append(f'<rect x="{x}" y="{y(value):.1f}" width="{bar - 3}" '
                         f'height="{y(LEAST_CHARGE) - y(value):.1f}" fill="{colour}">'
                         f'<title>{escape(name)} {value:.0f} fC</title></rect>')
            label = top + plot_height + 8
            parts.append(f'<text x="{x + bar / 2}" y="{label}" transform="rotate(60 {x + bar / 2} {label})">'
                         f'{escape(name)}</text>')
            x += bar
        parts.append(f'<text x="{(start + x) / 2:.1f}" y="{height - 12}" text-anchor="middle">{escape(role)}</text>')
        x += gap
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


# command

def latches(summary):
    """The runs of a summary with their records loaded."""
    found = []
    for run in summary["runs"]:
        try:
            found.append({"record": load(run["record"]), "names": dict(run["names"]), "restore": bool(run["restore"]),
                          "wall_s": float(run["wall_s"])})
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"garbled run in the summary: {run!r} ({error!r})") from None
    return found


def write(summary, table, plot):
    loaded = latches(summary)
    isf = [latch["record"] for latch in loaded if latch["record"]["cell"] == CELL
           and latch["record"]["corner"] == TYPICAL]
    kits = [latch for latch in loaded if latch["record"]["cell"] == KIT]
    if len(isf) != 1 or len(kits) != 1:
        raise BenchError(f"the plot needs {CELL} at {TYPICAL} and {KIT} once each")
    text = table_text(loaded, summary["run"])
    picture = plot_text(isf[0], kits[0], summary["run"])
    Path(table).write_text(text)
    Path(plot).write_text(picture)


def load_summary(path):
    try:
        summary = json.loads(Path(path).read_text())
    except (FileNotFoundError, json.JSONDecodeError) as error:
        raise BenchError(f"no usable run summary {path}: {error}") from None
    if not isinstance(summary, dict) or not isinstance(summary.get("runs"), list) or "run" not in summary:
        raise BenchError(f"run summary {path} lacks its runs")
    return summary


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once over every run")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"extracted {CELL}")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="run folder")
    parser.add_argument("--table", type=Path, default=TABLE, help="RST table to write")
    parser.add_argument("--plot", type=Path, default=PLOT, help="SVG plot to write")
    parser.add_argument("--write-only", action="store_true", help="write the table and plot from the last runs")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    folder = args.folder.resolve()
    summary_path = folder / "runs.json"

    try:
        if args.write_only:
            write(load_summary(summary_path), args.table, args.plot)
            return 0

        folder.mkdir(parents=True, exist_ok=True)
        runs = [kit_run(), *plan(args.netlist)]
        workers = min(args.jobs, len(runs))
        each = max(1, args.jobs // workers)

        def attempt(run):
            try:
                return execute(run, folder, each), None
            except BenchError as error:
                return None, str(error)

        with ThreadPoolExecutor(workers) as pool:
            results = list(pool.map(attempt, runs))
        for run, (wall, error) in zip(runs, results):
            print(f"{run.name()}: " + (error if error else f"{wall:.0f} s"), flush=True)
        if any(error for _, error in results):
            return 1

        summary = {"run": provenance(argv), "runs": [
            {"cell": run.cell, "corner": run.corner, "record": str(folder / f"{run.name()}.json"),
             "command": run.command(folder, each)[1:], "wall_s": wall, "restore": run.restore,
             "names": run.names}
            for run, (wall, _) in zip(runs, results)]}
        summary_path.write_text(json.dumps(summary, indent=1) + "\n")
        write(summary, args.table, args.plot)
    except BenchError as error:
        print(f"hardening: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
