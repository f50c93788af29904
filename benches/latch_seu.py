#!/usr/bin/env python3
"""Single-event strikes on every drain net of a D latch, in hold and just after a capture, and at
the drivers of its D and GATE pins: upsets, critical charge per node, restore time of part 3,
Q's longest excursion and the loops left flipped."""

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import delay
import latch
from delay import BenchError, number

BENCH = Path(__file__).resolve().parent
TEMPLATE = BENCH / "latch_seu.sp.tmpl"

RAMP = latch.RAMP
LOAD = delay.LOAD

# strikes
CHARGE = 1000e-15
CHARGE_STEP = 1e-15
SHAPES = {"fast": (5e-12, 50e-12), "slow": (20e-12, 200e-12)}
DIRECTIONS = ("down", "up")
CHARGE_TOLERANCE = 0.02
TENTH = 0.1
HUNDREDTH = 0.01

# judges, as fractions of the supply
UPSET_MOVE = 0.1
FLIP_MOVE = 0.5

# schedule of a run
CLOSE = 0.2e-9
STRIKE = 0.6e-9
OPEN_AFTER = 3e-9
OPEN_FOR = 1e-9
JUDGED_AFTER = 5e-9
OVERRUN = latch.OVERRUN
MAX_STEP = 50e-12
FINE_STEP = 5e-12
COMB_POINTS = 40

# the comb's time points crowd at the strike's start and end short of the judged window, whose own
# corner at the same instant would stop ngspice with too small a time step
COMB_SPAN = 0.9
COMB_DECAY = HUNDREDTH

# runs that land this close to a judge's limit, as a fraction of the supply, are run again at
# the fine step
MARGIN = 0.03

# captures: D changes at the setup time and the strike follows GATE's falling 50% point
AFTER_CLOSE = (100e-12, 300e-12, 600e-12)
SENSES = ("rise", "fall")
CAPTURE_LEAD = 0.5e-9

# strikes at the input drivers: D leaves the stored value while the latch holds
PIN_AWAY = 0.2e-9
PIN_BACK = 2e-9

# restore time of part 3, from the strike's start to GATE's rise
RESTORE_STEP = 10e-12

# setup search on the closing edge, D's 50% point ahead of GATE's
SETUP_LOW = 0.0
SETUP_HIGH = 4e-9
SETUP_STEP = 1e-12
SETUP_SETTLE = 5e-9
SETUP_CLOSE = 0.5e-9

# runs in one ngspice process
BATCH = 40

SUPPLIES = ("VDD", "VSS")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# isf_dlhq_rh_1: each loop's nodes hold the inverse of D and D, part 3 is restored by R,
# and qi and Q move Q directly
LOOPS = {"part1": ("int1", "int2"), "part2": ("int4", "int5"), "part3": ("int6", "int3")}
RESTORED = ("part3",)
OUTPUT = ("qi", "Q")
DIRECT = ("qi", "Q")
CAPTURE_NETS = ("ckb1", "d1", "int1", "int2", "k1n", "k1p", "ckb2", "d2", "int4", "int5", "k2n", "k2p")
RESTORE_NETS = ("ckb3", "d3", "int6", "int3", "k3n", "k3p")

BUFFER = "sg13g2_buf_1"


@dataclass
class Design:
    """What the bench needs to know of a latch beyond its netlist."""
    loops: dict = field(default_factory=lambda: dict(LOOPS))
    restored: tuple = RESTORED
    output: str = OUTPUT[0]
    direct: tuple = DIRECT
    capture_nets: tuple = CAPTURE_NETS
    restore_nets: tuple = RESTORE_NETS


@dataclass
class Run:
    """One transient: the deck's parameters, the struck net (or None) and the measures it prints."""
    key: tuple
    params: dict
    net: str = None
    charge: float = 0.0
    measures: dict = field(default_factory=dict)


# netlist

def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_lines(text, cell):
    lines = joined_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(starts) != 1:
        raise BenchError(f"no single .subckt {cell} in the netlist")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            return lines[start:end + 1]
    raise BenchError(f"subcircuit {cell} has no .ends")


def drain_nets(text, cell):
    """Every net of the cell on a MOS drain or source, except the supplies, sorted."""
    nets = set()
    for line in subckt_lines(text, cell)[1:-1]:
        words = line.split()
        if not words or words[0][0] in "*$":
            continue
        kind = words[0][0].upper()
        # capacitors, resistors and the sources of a stand-in carry no drain
        if kind in "CRVIE":
            continue
        if kind not in "XM" or len(words) < 6:
            raise BenchError(f"unexpected device in {cell}: {line.strip()}")
        if words[5] not in MOS_MODELS:
            raise BenchError(f"unknown device model {words[5]} in {cell}: {line.strip()}")
        nets.update((words[1], words[3]))
    nets -= {name for name in nets if name.upper() in SUPPLIES}
    if not nets:
        raise BenchError(f"{cell} has no drain nets")
    return sorted(nets)


def ports_of(text, cell):
    return subckt_lines(text, cell)[0].split()[2:]


def with_ports(text, cell, nets):
    """The netlist with inner nets added to the end of the cell's port list."""
    pattern = re.compile(rf"^(\.subckt\s+{re.escape(cell)}\s[^\n]*)$", flags=re.M | re.I)
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"no single .subckt {cell} line in the netlist")
    return pattern.sub(lambda match: match.group(1) + " " + " ".join(nets), text)


# strike shape

def peak_current(charge, rise, fall):
    """I0 of I0 (exp(-t/tf) - exp(-t/tr)), whose integral is I0 (tf - tr)."""
    if not 0 < rise < fall:
        raise BenchError(f"a strike needs 0 < tr < tf, got tr {rise} s and tf {fall} s")
    return charge / (fall - rise)


def decayed_after(rise, fall, fraction=TENTH):
    """Time from the strike's start until its current has fallen below `fraction` of its peak."""
    def shape(t):
        return math.exp(-t / fall) - math.exp(-t / rise)

    top = math.log(fall / rise) * rise * fall / (fall - rise)
    low, high = top, top + 50 * fall
    target = fraction * shape(top)
    for _ in range(200):
        middle = (low + high) / 2
        if shape(middle) > target:
            low = middle
        else:
            high = middle
    return high


# judges

def level(value, vdd):
    """Logic value of a node voltage, or None between a tenth and nine tenths of the supply."""
    if value < 0.1 * vdd:
        return 0
    if value > 0.9 * vdd:
        return 1
    return None


def move(high, low, rail, vdd):
    return max(abs(high - rail), abs(low - rail)) / vdd


def flipped(voltages, expected, vdd):
    """True when any node of a loop is past half the supply away from its expected value."""
    return any((value > vdd / 2) != bool(want) for value, want in zip(voltages, expected))


# decks

def vector(values):
    return "[ " + " ".join(number(value) for value in values) + " ]"


def waveforms(params, count=COMB_POINTS):
    """pwl points of D, GATE, the judged window's corner and the comb, from a run's parameters."""
    p = params
    data = [0, p["dold"], p["dfirst"], p["dold"], p["dfirst"] + p["dramp"], p["dmid"],
            p["dsecond"], p["dmid"], p["dsecond"] + p["dramp"], p["dnew"]]
    vdd = p["vdd"]
    gate = [0, vdd, p["tclose"], vdd, p["tclose"] + p["gramp"], 0, p["trise"], 0, p["trise"] + p["gramp"], vdd,
            p["tfall"], vdd, p["tfall"] + p["gramp"], 0]
    judged = [0, 0, p["tj"], 0, p["tstop"], 1]
    comb = [0, 0]
    for index in range(1, count + 1):
        comb += [p["ts"] + index * index * p["bs"], index % 2]
    return {"vd": data, "vgate": gate, "vjudged": judged, "vcomb": comb}


def strike_lines(nodes):
    return "\n".join(f"istrike{index} {node} 0 exp(0 0 1n 5p 1n 50p)" for index, node in enumerate(nodes))


def run_block(number_in_batch, run, previous):
    """Control lines of one run: its waveforms, the transient and its printed measures."""
    p = run.params
    lines = []
    if previous is not None and previous.net is not None:
        lines.append(f"alter @istrike{previous.params['_index']}[exp] = [ 0 0 1n 5p 1n 50p ]")
    for source, points in waveforms(p).items():
        lines.append(f"alter @{source}[pwl] = {vector(points)}")
    lines.append(f"alter cload = {number(p['load'])}")
    if run.net is not None:
        index = p["_index"]
        lines.append(f"alter @istrike{index}[exp] = {vector([0, p['_peak'], p['ts'], p['tr'], p['ts'], p['tf']])}")
        lines.append(f"save all @istrike{index}[current]")
    lines.append(f"tran 1p {number(p['tstop'])} 0 {number(p.get('_step', MAX_STEP))}")
    names = []
    for index, (name, text) in enumerate(run.measures.items()):
        if text.startswith("let "):
            lines.append(text)
            continue
        lines.append(f"meas tran m{index} {text}")
        lines.append(f"let {name} = m{index}")
        names.append(name)
    lines.append(f"echo run = {number_in_batch}")
    if names:
        lines.append("print " + " ".join(names))
    lines.append("destroy all")
    return "\n".join(lines)


def printed_names(run):
    return [name for name, text in run.measures.items() if not text.startswith("let ")]


def parse_batch(text, runs):
    """Measures of every run of a batch, in order; a run missing or short of a measure fails."""
    marks = list(re.finditer(r"^run = (\d+)\s*$", text, flags=re.M))
    numbers = [int(mark.group(1)) for mark in marks]
    if numbers != list(range(len(runs))):
        raise BenchError(f"ngspice printed runs {numbers}, expected 0 to {len(runs) - 1}")
    results = []
    for index, run in enumerate(runs):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        segment = text[marks[index].end():end]
        try:
            results.append(delay.parse_measures(segment, printed_names(run)))
        except BenchError as error:
            raise BenchError(f"run {index} ({' '.join(map(str, run.key))}): {error}") from None
    return results


@dataclass
class Bench:
    """A latch netlist with its inner nets as ports, at one corner."""
    cell: str
    netlist: Path
    folder: Path
    header: Path
    vdd: float
    temp: float
    nodes: dict
    ports: list
    struck: list
    design: Design
    jobs: int = 1
    includes: str = ""
    drivers: str = ""
    batches: int = 0

    def node(self, net):
        try:
            return self.nodes[net]
        except KeyError:
            raise BenchError(f"net {net} is not a port of the struck netlist") from None

    def deck(self, runs, name):
        struck = self.strike_nodes()
        values = {
            "what": name,
            "header": str(self.header),
            "netlist": str(self.netlist),
            "includes": self.includes,
            "temp": number(self.temp),
            "vdd": number(self.vdd),
            "load": number(LOAD),
            "drivers": self.drivers,
            "ports": " ".join(self.nodes[port] for port in self.ports),
            "cell": self.cell,
            "strikes": strike_lines(struck),
            "runs": "\n\n".join(run_block(index, run, runs[index - 1] if index else None)
                                for index, run in enumerate(runs)),
        }
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        delay.write_spiceinit(folder)
        path = folder / f"{name}.sp"
        path.write_text(delay.fill(TEMPLATE, values))
        return path

    def strike_nodes(self):
        return [self.node(net) for net in self.struck]

    def simulate(self, runs):
        """Measures of every run, in batches of one ngspice process each, `jobs` at a time."""
        count = max(math.ceil(len(runs) / BATCH), min(self.jobs, len(runs)))
        size = math.ceil(len(runs) / count) if runs else 1
        batches = [runs[start:start + size] for start in range(0, len(runs), size)]
        names = []
        for batch in batches:
            names.append(f"batch{self.batches}")
            self.batches += 1

        def one(item):
            batch, name = item
            deck = self.deck(batch, name)
            return parse_batch(delay.ngspice_output(deck), batch)

        if self.jobs == 1:
            parts = [one(item) for item in zip(batches, names)]
        else:
            with ThreadPoolExecutor(self.jobs) as pool:
                parts = list(pool.map(one, zip(batches, names)))
        return [result for part in parts for result in part]


# runs

def schedule(strike, open_after=OPEN_AFTER):
    rise = strike + open_after
    end = rise + JUDGED_AFTER
    return {"ts": strike, "trise": rise, "tfall": rise + OPEN_FOR, "tstop": end + OVERRUN}, end


def strike_run(bench, key, net, stored, direction, shape, charge=CHARGE, strike=STRIKE, open_after=OPEN_AFTER,
               data=None, close=CLOSE):
    """A strike of `charge` on `net` with `stored` held. `data` gives D as (old, middle, new, first
    change, second change) in logic values and seconds; by default D stays at the stored value."""
    vdd = bench.vdd
    rise, fall = SHAPES[shape]
    times, end = schedule(strike, open_after)
    if data is None:
        # D stays put; its corners keep clear of GATE's
        data = (stored, stored, stored, close / 2, close / 2 + 1.5 * RAMP)
    old, middle, new, first, second = data
    direct = net in bench.design.direct
    judged = strike + decayed_after(rise, fall, HUNDREDTH if direct else TENTH)
    sign = 1 if direction == "down" else -1
    index = bench.struck.index(net)
    params = {
        "vdd": vdd, "dramp": RAMP, "gramp": RAMP, "load": LOAD,
        "dold": old * vdd, "dmid": middle * vdd, "dnew": new * vdd, "dfirst": first, "dsecond": second,
        "tclose": close, **times, "tr": rise, "tf": fall, "tj": judged,
        "bs": COMB_SPAN * decayed_after(rise, fall, COMB_DECAY) / COMB_POINTS**2,
        "_index": index, "_peak": sign * peak_current(charge, rise, fall),
    }
    rail = stored * vdd
    q = "v(q)"
    measures = {
        "charge_c": f"integ @istrike{index}[current] from={number(strike)} to={number(end)}",
        "judged_high_v": f"max {q} from={number(judged)} to={number(end)}",
        "judged_low_v": f"min {q} from={number(judged)} to={number(end)}",
        "whole_high_v": f"max {q} from={number(strike)} to={number(end)}",
        "whole_low_v": f"min {q} from={number(strike)} to={number(end)}",
        "beyond": f"let beyond = abs({q} - {number(rail)}) gt {number(UPSET_MOVE * vdd)}",
        "beyond_s": f"integ beyond from={number(strike)} to={number(end)}",
    }
    for loop, nodes in bench.design.loops.items():
        for position, loop_net in enumerate(nodes):
            measures[f"{loop}_{position}_v"] = f"find v({bench.node(loop_net)}) at={number(times['trise'])}"
    return Run(key=key, params=params, net=net, charge=charge, measures=measures)


def judged(bench, run, values):
    """The record of one strike: Q's moves, its time beyond 10% and the loops left flipped."""
    vdd = bench.vdd
    key = run.key
    stored = key[2]
    delivered = abs(values["charge_c"])
    expected_sign = 1 if key[3] == "down" else -1
    if abs(delivered - run.charge) > CHARGE_TOLERANCE * run.charge or values["charge_c"] * expected_sign < 0:
        raise BenchError(f"{' '.join(map(str, key))}: the strike source delivered "
                         f"{values['charge_c'] * 1e15:.1f} fC, not {run.charge * 1e15:.0f} fC")
    rail = stored * vdd
    nodes = [values[f"{loop}_{position}_v"] for loop in bench.design.loops for position in (0, 1)]
    loops = [loop for loop in bench.design.loops
             if flipped([values[f"{loop}_{position}_v"] for position in (0, 1)], (1 - stored, stored), vdd)]
    judged_move = move(values["judged_high_v"], values["judged_low_v"], rail, vdd)
    whole_move = move(values["whole_high_v"], values["whole_low_v"], rail, vdd)
    upset = judged_move > UPSET_MOVE
    return {
        "key": list(key), "charge_fc": round(run.charge * 1e15, 3),
        "judged_move": judged_move, "whole_move": whole_move, "beyond_ps": values["beyond_s"] * 1e12,
        "loops": loops, "nodes": nodes, "upset": upset, "past_half": whole_move > FLIP_MOVE,
        "latent": not upset and any(loop not in bench.design.restored for loop in loops),
    }


def marginal(record, vdd):
    """True when a move or a loop node lies within MARGIN of the limit that judges it."""
    moves = [abs(record["judged_move"] - UPSET_MOVE), abs(record["whole_move"] - FLIP_MOVE)]
    nodes = [abs(value / vdd - 0.5) for value in record["nodes"]]
    return min(moves + nodes) < MARGIN


def loop_of(design, net):
    for loop, nodes in design.loops.items():
        if net in nodes:
            return loop
    return None


def critical(design, record, net):
    """True when a strike on `net` meets the critical-charge criterion: Q past half the supply,
    or, for a loop node, its own loop flipped just before GATE rises."""
    loop = loop_of(design, net)
    return record["past_half"] or (loop is not None and loop in record["loops"])


# searches

def bisect_groups(cases, evaluate, least=True):
    """Per group, the least (or greatest) threshold of its cases on an integer grid. A case is
    {"group", "low", "high"} with hit(low) false and hit(high) true; a low of None is tried first.
    `evaluate` takes [(case index, x)] and returns hits. Cases that can no longer decide their
    group's answer are dropped."""
    cases = [dict(case) for case in cases]
    for case in cases:
        if case["low"] is not None and case["low"] >= case["high"]:
            raise BenchError(f"search bracket {case['low']} to {case['high']} is empty")

    def best(group):
        members = [case for case in cases if case["group"] == group]
        if least:
            return min(case["high"] for case in members)
        return max((case["low"] for case in members if case["low"] is not None), default=None)

    while True:
        asked = []
        for index, case in enumerate(cases):
            if case["low"] is None:
                asked.append((index, case["start"]))
                continue
            low, high = case["low"], case["high"]
            if least:
                high = min(high, best(case["group"]))
            else:
                floor = best(case["group"])
                if floor is not None:
                    low = max(low, floor)
            if high - low <= 1:
                continue
            asked.append((index, (low + high) // 2))
        if not asked:
            break
        for (index, x), hit in zip(asked, evaluate(asked)):
            case = cases[index]
            if case["low"] is None:
                if hit:
                    case["low"], case["high"] = x - 1, x
                else:
                    case["low"] = x
            elif hit:
                case["high"] = x
            else:
                case["low"] = x

    answers = {}
    for case in cases:
        group = case["group"]
        if group not in answers:
            answers[group] = case["high"]
        else:
            answers[group] = min(answers[group], case["high"]) if least else max(answers[group], case["high"])
    return answers


def seeded_bisection(passes, low, high, step, guess=None):
    """Least x on a grid of `step` from `low` to `high` for which passes(x), from a first guess
    grown away from by doubling; `passes` must fail at `low` and hold at `high`."""
    cells = round((high - low) / step)
    if cells < 1:
        raise BenchError(f"search bracket {low} to {high} is empty")

    def at(cell):
        return passes(low + cell * step)

    lower, upper = 0, cells
    if guess is not None:
        cell = min(max(round((guess - low) / step), 1), cells - 1)
        if at(cell):
            upper, reach = cell, 1
            while upper - reach > lower:
                if not at(upper - reach):
                    lower = upper - reach
                    break
                upper -= reach
                reach *= 2
        else:
            lower, reach = cell, 1
            while lower + reach < upper:
                if at(lower + reach):
                    upper = lower + reach
                    break
                lower += reach
                reach *= 2
    if lower == 0 and at(0):
        raise BenchError(f"the search passes already at its lower end {low:.4g}")
    if upper == cells and not at(cells):
        raise BenchError(f"the search fails still at its upper end {high:.4g}")
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if at(middle):
            upper = middle
        else:
            lower = middle
    return low + upper * step


# benches

LINKS = "vdlink d din 0\nvglink gate gin 0"
DRIVERS = "xdrive0 d din vdd 0 bd isf_seu_buffer\nxdrive1 gate gin vdd 0 bg isf_seu_buffer"
DRIVER_NODES = {"D_driver": "bd", "GATE_driver": "bg"}
PIN_NETS = ("D", "D_driver", "GATE", "GATE_driver")


def make_bench(cell, netlist, folder, vdd, temp, header, design, struck, probes=(), jobs=1, drivers=False):
    """A copy of the netlist with every struck and probed inner net as a port, in its own folder.
    With `drivers`, sg13g2_buf_1 cells drive D and GATE, and their inner nets are D_driver and
    GATE_driver."""
    text = Path(netlist).read_text()
    outer = ports_of(text, cell)
    if [port.upper() for port in outer] != ["Q", "D", "GATE", "VDD", "VSS"]:
        raise BenchError(f"{cell} has ports {' '.join(outer)}, expected Q D GATE VDD VSS")
    nodes = {outer[0]: "q", outer[1]: "d", outer[2]: "gate"}
    wanted = [net for net in dict.fromkeys([*struck, *probes]) if net not in nodes]
    known = set(drain_nets(text, cell)) | set(nodes)
    driven = DRIVER_NODES if drivers else {}
    absent = [net for net in wanted if net not in known and net not in driven]
    if absent:
        raise BenchError(f"{cell} has no net {', '.join(absent)}")
    inner = [net for net in wanted if net not in driven]
    nodes.update({net: f"n{index}" for index, net in enumerate(inner)})

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{cell}_struck.spice"
    copy.write_text(with_ports(text, cell, inner))
    includes, lines = "", LINKS
    if driven:
        buffer = folder / "buffer.spice"
        buffer.write_text(buffer_netlist())
        includes = f'.include "{buffer.resolve()}"'
        lines = DRIVERS
        nodes.update(driven)
    return Bench(cell=cell, netlist=copy.resolve(), folder=folder.resolve(), header=Path(header).resolve(), vdd=vdd,
                 temp=temp, nodes=nodes, ports=inner, struck=list(struck), design=design, jobs=jobs,
                 includes=includes, drivers=lines)


def buffer_netlist():
    """The kit's sg13g2_buf_1 with its inner net as a fifth port."""
    path = delay.kit_path() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise BenchError(f"cell library {path} not found")
    lines = subckt_lines(path.read_text(), BUFFER)
    ports = lines[0].split()[2:]
    inner = sorted({word for line in lines[1:-1] for word in line.split()[1:4]} - set(ports))
    if len(inner) != 1:
        raise BenchError(f"{BUFFER} should have one inner net, found {', '.join(inner) or 'none'}")
    body = [f".subckt isf_seu_buffer {' '.join(ports)} {inner[0]}", *lines[1:]]
    return f"* {BUFFER} with its inner net as a port, written by benches/latch_seu.py\n" + "\n".join(body) + "\n"


# setup

def setup_run(bench, old, new, setup, d_ramp=RAMP, gate_ramp=RAMP, load=LOAD, step=FINE_STEP):
    """D from `old` to `new` with its 50% point `setup` ahead of GATE's falling one: the output
    node at that point and every loop node and the output 5 ns later. The judged window's corner
    puts a time point at GATE's 50% point."""
    first = SETUP_CLOSE
    gate_half = first + d_ramp / 2 + setup
    settled = gate_half + SETUP_SETTLE
    stop = settled + OVERRUN
    params = {
        "vdd": bench.vdd, "dold": old * bench.vdd, "dmid": new * bench.vdd, "dnew": new * bench.vdd,
        "dfirst": first, "dsecond": stop + 2e-9, "dramp": d_ramp, "gramp": gate_ramp, "load": load,
        "tclose": gate_half - gate_ramp / 2, "trise": stop + 1e-9, "tfall": stop + 2e-9,
        "ts": stop + 3e-9, "tj": gate_half, "tstop": stop, "bs": 1e-12, "_step": step,
    }
    output = bench.node(bench.design.output)
    measures = {"output_edge_v": f"find v({output}) at={number(gate_half)}",
                "output_settled_v": f"find v({output}) at={number(settled)}"}
    for loop, nodes in bench.design.loops.items():
        for position, net in enumerate(nodes):
            measures[f"{loop}_{position}_v"] = f"find v({bench.node(net)}) at={number(settled)}"
    return Run(key=("setup", old, new, setup), params=params, measures=measures)


def capture_settle(bench, sense, setup):
    """Time from GATE's falling 50% point until Q last comes within 10% of the supply of the new
    D, with D at the setup time and no strike."""
    old, new = (0, 1) if sense == "rise" else (1, 0)
    run = setup_run(bench, old, new, setup)
    edge = SETUP_CLOSE + RAMP / 2 + setup
    target = (0.9 if new else 0.1) * bench.vdd
    run.measures = {"q_settled_s": f"when v(q)={number(target)} cross=last"}
    settled = bench.simulate([run])[0]["q_settled_s"]
    return settled - edge


def setup_met(bench, values, new):
    """The output past half the supply toward the new D at the closing edge, and every loop and
    the output at the new D 5 ns later."""
    vdd = bench.vdd
    # the output node holds the inverse of D
    if (values["output_edge_v"] > vdd / 2) != (new == 0):
        return False
    if level(values["output_settled_v"], vdd) != 1 - new:
        return False
    return all(level(values[f"{loop}_{position}_v"], vdd) == want
               for loop in bench.design.loops for position, want in ((0, 1 - new), (1, new)))


def setup_time(cell, netlist, folder, vdd, temp, header, sense, design=None, d_ramp=RAMP, gate_ramp=RAMP,
               load=LOAD, guess=None, low=SETUP_LOW, high=SETUP_HIGH, step=SETUP_STEP):
    """Least time from D's 50% point to GATE's falling 50% point at which the latch has switched
    its output node by the closing edge and holds the new D in every loop 5 ns later."""
    design = design or Design()
    old, new = (0, 1) if sense == "rise" else (1, 0)
    probes = [design.output, *(net for nodes in design.loops.values() for net in nodes)]
    bench = make_bench(cell, netlist, Path(folder) / f"setup_{sense}", vdd, temp, header, design, [], probes)

    def passes(setup):
        run = setup_run(bench, old, new, setup, d_ramp, gate_ramp, load)
        return setup_met(bench, bench.simulate([run])[0], new)

    return seeded_bisection(passes, low, high, step, guess)


# strike sets

def combos():
    return [(stored, direction, shape) for stored in (0, 1) for direction in DIRECTIONS for shape in SHAPES]


def hold_runs(bench, nets):
    return [strike_run(bench, ("hold", net, stored, direction, shape), net, stored, direction, shape)
            for net in nets for stored, direction, shape in combos()]


def capture_runs(bench, setups):
    """Strikes on parts 1 and 2 after D changed at the setup time of its sense."""
    runs = []
    for sense in SENSES:
        new = 1 if sense == "rise" else 0
        first = CAPTURE_LEAD
        gate_half = first + RAMP / 2 + setups[sense]
        for after in AFTER_CLOSE:
            strike = gate_half + after
            data = (1 - new, new, new, first, strike + OPEN_AFTER)
            for net in bench.design.capture_nets:
                for direction in DIRECTIONS:
                    for shape in SHAPES:
                        key = ("capture", net, new, direction, shape, sense, round(after * 1e12))
                        runs.append(strike_run(bench, key, net, new, direction, shape, strike=strike, data=data,
                                               close=gate_half - RAMP / 2))
    return runs


def pin_runs(bench):
    """Strikes on the nets of the buffers that drive D and GATE, with D away from the stored
    value while the latch holds."""
    runs = []
    for net in bench.struck:
        for stored, direction, shape in combos():
            data = (stored, 1 - stored, stored, STRIKE - PIN_AWAY, STRIKE + PIN_BACK)
            runs.append(strike_run(bench, ("pin", net, stored, direction, shape), net, stored, direction, shape,
                                   data=data))
    return runs


class Strikes:
    """Every strike of one corner and what it left."""

    def __init__(self, bench):
        self.bench = bench
        self.records = []
        self.runs = []

    def run(self, runs):
        records = [judged(self.bench, run, values) for run, values in zip(runs, self.bench.simulate(runs))]
        close = [index for index, record in enumerate(records) if marginal(record, self.bench.vdd)]
        if close:
            for index, record in zip(close, self.fine([runs[index] for index in close])):
                records[index] = record
        self.records += records
        self.runs += runs
        return records

    def fine(self, runs):
        again = [replace(run, params={**run.params, "_step": FINE_STEP}) for run in runs]
        records = [judged(self.bench, run, values) for run, values in zip(again, self.bench.simulate(again))]
        for record in records:
            record["fine"] = True
        return records

    def longest_transient(self):
        """Runs the strike that leaves Q longest beyond a tenth of the supply again at the fine
        step, until the longest is one so run."""
        while True:
            judged_sets = [index for index, record in enumerate(self.records) if record["key"][0] in ("hold", "capture")]
            if not judged_sets:
                return
            longest = max(judged_sets, key=lambda index: self.records[index]["beyond_ps"])
            if self.records[longest].get("fine"):
                return
            self.records[longest] = self.fine([self.runs[longest]])[0]

    def critical_charges(self, hold, nets):
        """qcrit of every net and stored value in fC: bisection on the combinations whose 1000 fC
        strike met the criterion, the others standing at 1000."""
        cases = []
        for record in hold:
            _, net, stored, direction, shape = record["key"]
            if net in nets and critical(self.bench.design, record, net):
                cases.append({"group": (net, stored), "low": 0, "high": round(CHARGE / CHARGE_STEP),
                              "strike": (net, stored, direction, shape)})

        def evaluate(asked):
            runs = []
            for index, x in asked:
                net, stored, direction, shape = cases[index]["strike"]
                runs.append(strike_run(self.bench, ("hold", net, stored, direction, shape), net, stored, direction,
                                       shape, charge=x * CHARGE_STEP))
            return [critical(self.bench.design, record, record["key"][1]) for record in self.run(runs)]

        found = bisect_groups(cases, evaluate, least=True)
        full = round(CHARGE / CHARGE_STEP)
        return {(net, stored): found.get((net, stored), full) * CHARGE_STEP for net in nets for stored in (0, 1)}

    def restore_times(self, hold):
        """Per part-3 net, the least time from a 1000 fC strike's start to GATE's rise after
        which Q stays within 10% of its rail, or None where 3 ns is not enough."""
        design = self.bench.design
        cases, unrestored = [], set()
        for record in hold:
            _, net, stored, direction, shape = record["key"]
            if net not in design.restore_nets:
                continue
            if record["upset"]:
                unrestored.add(net)
                continue
            rise, fall = SHAPES[shape]
            start = math.ceil(decayed_after(rise, fall, TENTH) / RESTORE_STEP)
            cases.append({"group": net, "low": None, "start": start, "high": round(OPEN_AFTER / RESTORE_STEP),
                          "strike": (net, stored, direction, shape)})
        missing = [net for net in design.restore_nets if net not in self.bench.struck]
        if missing:
            raise BenchError(f"part-3 nets not struck: {', '.join(missing)}")

        def evaluate(asked):
            runs = []
            for index, x in asked:
                net, stored, direction, shape = cases[index]["strike"]
                open_after = x * RESTORE_STEP
                runs.append(strike_run(self.bench, ("restore", net, stored, direction, shape, round(open_after * 1e12)),
                                       net, stored, direction, shape, open_after=open_after))
            return [not record["upset"] for record in self.run(runs)]

        found = bisect_groups([case for case in cases if case["group"] not in unrestored], evaluate, least=False)
        return {net: None if net in unrestored else found[net] * RESTORE_STEP for net in design.restore_nets}


# figures

def figure_name(net):
    return re.sub(r"\W", "_", net)


def summary(records):
    """upsets, q_transient_ps and latent_flips over the hold and capture strikes."""
    judged_sets = [record for record in records if record["key"][0] in ("hold", "capture")]
    if not judged_sets:
        raise BenchError("no strike was judged")
    upset_keys = {tuple(record["key"]) for record in judged_sets if record["upset"]}
    latent_keys = {tuple(record["key"]) for record in judged_sets if record["latent"]}
    return {
        "upsets": len(upset_keys),
        "q_transient_ps": max(record["beyond_ps"] for record in judged_sets),
        "latent_flips": len(latent_keys),
    }


def run(cell, netlist, folder, vdd, temp, process=None, header=None, design=None, nets=None, qcrit=True,
        restore=True, capture=True, pins=True, jobs=1):
    """Every figure of one latch at one corner, and the record of every strike."""
    design = design or Design()
    netlist, folder, header = delay.prepare(netlist, folder, process, header)
    text = netlist.read_text()
    every = drain_nets(text, cell)
    nets = list(nets) if nets else every
    absent = [net for net in nets if net not in every]
    if absent:
        raise BenchError(f"no drain net {', '.join(absent)} in {cell}")
    probes = [net for nodes in design.loops.values() for net in nodes] + [design.output]
    result = {}

    setups = {}
    if capture:
        for sense in SENSES:
            setups[sense] = setup_time(cell, netlist, folder, vdd, temp, header, sense, design)
            result[f"setup_{sense}_ps"] = setups[sense] * 1e12

    struck = sorted(set(nets) | (set(design.capture_nets) if capture else set()))
    bench = make_bench(cell, netlist, folder / "strikes", vdd, temp, header, design, struck, probes, jobs)
    strikes = Strikes(bench)
    hold = strikes.run(hold_runs(bench, nets))
    if capture:
        strikes.run(capture_runs(bench, setups))
        for sense in SENSES:
            result[f"capture_settle_{sense}_ps"] = capture_settle(bench, sense, setups[sense]) * 1e12

    if qcrit:
        charges = strikes.critical_charges(hold, nets)
        for (net, stored), charge in charges.items():
            result[f"qcrit_{figure_name(net)}_{stored}_fc"] = charge * 1e15
    if restore:
        times = strikes.restore_times(hold)
        known = [time for time in times.values() if time is not None]
        for net, time in times.items():
            if time is not None:
                result[f"restore_{figure_name(net)}_ps"] = time * 1e12
        result["unrestored_nets"] = len(times) - len(known)
        if known:
            result["restore_ps"] = max(known) * 1e12
    strikes.longest_transient()
    result.update(summary(strikes.records))

    records = list(strikes.records)
    if pins:
        pin_bench = make_bench(cell, netlist, folder / "pins", vdd, temp, header, design, PIN_NETS, probes, jobs,
                               drivers=True)
        pin_records = Strikes(pin_bench).run(pin_runs(pin_bench))
        result["pin_upsets"] = sum(record["past_half"] for record in pin_records)
        records += pin_records
    return result, records


def upset_cases(records):
    """The record of each upset strike at its largest charge, in the order struck."""
    cases = {}
    for record in records:
        if record["upset"] and record["key"][0] in ("hold", "capture"):
            key = tuple(record["key"])
            if key not in cases or record["charge_fc"] > cases[key]["charge_fc"]:
                cases[key] = record
    return list(cases.values())


PRINTED_FIRST = ("upsets", "q_transient_ps", "latent_flips", "pin_upsets", "restore_ps", "unrestored_nets",
                 "setup_rise_ps", "setup_fall_ps", "capture_settle_rise_ps", "capture_settle_fall_ps")


def describe(record):
    key = " ".join(str(part) for part in record["key"])
    return (f"{key} {record['charge_fc']:g} fC: Q moved {record['judged_move'] * 100:.1f}% judged, "
            f"{record['whole_move'] * 100:.1f}% from the strike, {record['beyond_ps']:.0f} ps beyond 10%")


def loops_option(text):
    loops = {}
    for item in filter(None, text.split(",")):
        name, _, nodes = item.partition("=")
        pair = tuple(nodes.split(":"))
        if not name or len(pair) != 2 or not all(pair):
            raise argparse.ArgumentTypeError(f"a loop is NAME=INVERSE:TRUE, got {item!r}")
        loops[name] = pair
    return loops


def names_option(text):
    return tuple(filter(None, text.split(",")))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="isf_dlhq_rh_1", help="subcircuit name, ports Q D GATE VDD VSS")
    parser.add_argument("--netlist", help="file holding the subcircuit (else SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help=f"one of {', '.join(delay.CORNERS)} (else SIGNOFF_CORNER)")
    parser.add_argument("--dir", help="run folder (else SIGNOFF_DIR, else under build/)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes side by side")
    parser.add_argument("--nets", type=names_option, help="struck nets, comma separated (else every drain net)")
    parser.add_argument("--search-corners", type=names_option,
                        help="corners that search critical charges and restore times (else every corner)")
    parser.add_argument("--no-qcrit", action="store_true")
    parser.add_argument("--no-restore", action="store_true")
    parser.add_argument("--no-capture", action="store_true")
    parser.add_argument("--no-pins", action="store_true")
    parser.add_argument("--loops", type=loops_option, help="NAME=INVERSE:TRUE,... storage loops and their nodes")
    parser.add_argument("--restored", type=names_option, help="loops that the cell restores in hold")
    parser.add_argument("--output", help="the node that drives Q, holding the inverse of D")
    parser.add_argument("--direct", type=names_option, help="nets judged from a hundredth of the strike's peak")
    parser.add_argument("--capture-nets", type=names_option, help="nets struck after a capture")
    parser.add_argument("--restore-nets", type=names_option, help="nets whose restore time is searched")
    parser.add_argument("--record", help="JSON file for the figures and every strike")
    args = parser.parse_args(argv)

    design = Design()
    for name in ("loops", "restored", "output", "direct", "capture_nets", "restore_nets"):
        value = getattr(args, name)
        if value is not None:
            setattr(design, name, value)

    try:
        netlist, folder, vdd, temp, process, header = delay.settings(args, "latch_seu")
        corner = args.corner or os.environ.get("SIGNOFF_CORNER")
        searched = args.search_corners is None or corner in args.search_corners
        result, records = run(args.cell, netlist, Path(folder), vdd, temp, process, header, design, args.nets,
                              searched and not args.no_qcrit, searched and not args.no_restore,
                              not args.no_capture, not args.no_pins, args.jobs)
    except BenchError as error:
        print(f"latch strike bench: {error}", file=sys.stderr)
        return 1

    for record in upset_cases(records):
        print("upset " + describe(record))
    for name in PRINTED_FIRST:
        if name in result:
            print(f"{name} = {result[name]:.6g}")
    for name, value in result.items():
        if name not in PRINTED_FIRST:
            print(f"{name} = {value:.6g}")
    if args.record:
        Path(args.record).write_text(json.dumps({"cell": args.cell, "corner": corner, "figures": result,
                                                 "strikes": records}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
