#!/usr/bin/env python3
"""Sizing study of the hardened latch: the latch bench at the three corners, part 3 forced to
the wrong value in hold, and the widest rejected pulse with the Schmitt trigger's feedback pair
left out."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# a study imports the benches, and they the layout generator
sys.path[:0] = [str(Path(__file__).resolve().parents[1] / name) for name in ("benches", "")]

import delay  # noqa: E402
import filter_study  # noqa: E402
import kit_extracted  # noqa: E402
import latch  # noqa: E402
import latch_review  # noqa: E402
import setfilt  # noqa: E402
from delay import BenchError, number  # noqa: E402

from layout.cell import LayoutError  # noqa: E402
from layout.isf_dlhq_rh_1 import build  # noqa: E402

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parent
SCHEMATIC = ROOT / "cells" / "isf_dlhq_rh_1.spice"
HOLD_TEMPLATE = STUDY / "latch_hold.sp.tmpl"
FOLDER = ROOT / "build" / "study" / "latch"
CELL = "isf_dlhq_rh_1"
PORTS = "Q D GATE VDD VSS"
FAST = "fast_1p32V_m40C"
TYPICAL = "typ_1p20V_25C"

CLOSE = 2e-9
FORCE_ON = 4e-9
RELEASE = 9e-9
STOP = 15e-9
SWITCH = 10e-12
REST_FRACTION = 0.05
RESTORED_FRACTION = 0.1

# the first sizing, from which every candidate differs: least devices except for these
LEAST = (0.15, 0.13)
FIRST = {
    "XI3N": (0.15, 1.7), "XI3P": (0.15, 0.55),
    "XSFN": (0.15, 0.9), "XSFP": (0.15, 0.9),
    "XC1N": (0.3, 0.13), "XC2N": (0.3, 0.13), "XCCN": (0.3, 0.13),
    "XC1P": (0.6, 0.13), "XC2P": (0.6, 0.13), "XCCP": (0.6, 0.13),
    "XON": (0.74, 0.13), "XOP": (1.12, 0.13),
}

WEAK = ("XI3N", "XI3P")
STACK_N = ("XS1N", "XS2N")
STACK_P = ("XS1P", "XS2P")
FEEDBACK = ("XSFN", "XSFP")
C_N = ("XC1N", "XC2N", "XCCN")
C_P = ("XC1P", "XC2P", "XCCP")
R_N = ("XR1N", "XR2N", "XRCN")
R_P = ("XR1P", "XR2P", "XRCP")


def group(names, w, l):
    return {name: (w, l) for name in names}


def weak(ln, lp):
    return {"XI3N": (0.15, ln), "XI3P": (0.15, lp)}


CANDIDATES = {
    "A0": {},
    "A1": group(STACK_N, 0.15, 0.3),
    "A2": {**group(STACK_N, 0.15, 0.13), **group(C_P, 1.0, 0.13)},
    "A3": {**group(STACK_N, 0.15, 0.3), **group(C_P, 1.0, 0.13)},
    "A4": {**group(STACK_N, 0.15, 0.5), **group(C_P, 1.0, 0.13)},
    "A5": group(STACK_N, 0.15, 0.5),
    "A6": group(STACK_N, 0.15, 0.8),
    "B1": {**group(STACK_N, 0.15, 0.3), **group(C_P, 0.3, 0.13)},
    "B2": {**group(STACK_N, 0.15, 0.5), **group(C_P, 0.3, 0.13)},
    "B3": {**weak(1.2, 0.45), **group(STACK_N, 0.15, 0.3), **group(C_P, 0.3, 0.13)},
    "B4": {**weak(1.2, 0.45), **group(STACK_N, 0.15, 0.3)},
    "B5": {**weak(1.2, 0.45), **group(STACK_N, 0.15, 0.5), **group(C_P, 0.3, 0.13)},
    "B6": {**weak(1.2, 0.45), **group(STACK_N, 0.15, 0.5)},
    "B7": {**weak(0.8, 0.4), **group(STACK_N, 0.15, 0.3), **group(C_P, 0.3, 0.13)},
    "B8": {**weak(0.8, 0.4), **group(STACK_N, 0.15, 0.3)},
    "B9": {**weak(0.8, 0.4), **group(STACK_N, 0.15, 0.5), **group(C_P, 0.3, 0.13)},
    "B10": {**weak(0.8, 0.4), **group(STACK_N, 0.15, 0.5)},
}

# stack n 0.5, then the p stack, C-element and I3
for ln in (0.8, 1.0):
    for lp in (0.2, 0.3):
        for suffix, (cp, cn) in zip("abc", ((0.3, 0.15), (0.3, 0.3), (0.45, 0.15))):
            CANDIDATES[f"C{ln:g}-{lp:g}{suffix}".replace(".", "")] = {
                **weak(ln, 0.4), **group(STACK_N, 0.15, 0.5), **group(STACK_P, 0.15, lp),
                **group(C_P, cp, 0.13), **group(C_N, cn, 0.13)}

# the feedback pair, then a shorter I3
SETTLED = {**group(STACK_N, 0.15, 0.5), **group(STACK_P, 0.15, 0.2), **group(C_P, 0.45, 0.13), **group(C_N, 0.15, 0.13)}
for ln in (0.6, 0.8):
    for length in (0.9, 0.5, 0.3, 0.13):
        CANDIDATES[f"D{ln:g}-{length:g}".replace(".", "")] = {**weak(ln, 0.4), **SETTLED, **group(FEEDBACK, 0.15, length)}
for ln, lp in ((0.4, 0.3), (0.3, 0.25)):
    for length in (0.9, 1.5):
        CANDIDATES[f"E{ln:g}-{length:g}".replace(".", "")] = {**weak(ln, lp), **SETTLED, **group(FEEDBACK, 0.15, length)}

# R wide enough to beat I3
for ln, lp in ((0.4, 0.3), (0.6, 0.3), (0.8, 0.3)):
    for wp in (0.3, 0.45, 0.6):
        CANDIDATES[f"F{ln:g}-{wp:g}".replace(".", "")] = {**weak(ln, lp), **SETTLED, **group(R_P, wp, 0.13)}

# S weaker still, against strikes that drive int3 past the rails
STRUCK = {**SETTLED, **group(STACK_N, 0.15, 0.8), **group(STACK_P, 0.15, 0.3)}
for ln, lp in ((0.6, 0.3), (0.4, 0.25), (0.4, 0.2), (0.3, 0.2)):
    for wp in (0.45, 0.6):
        CANDIDATES[f"G{ln:g}-{lp:g}-{wp:g}".replace(".", "")] = {**weak(ln, lp), **STRUCK, **group(R_P, wp, 0.13)}

# or the C-element stronger
for lp, cp, cn in ((0.2, 0.8, 0.3), (0.2, 0.8, 0.45), (0.2, 1.0, 0.3), (0.2, 1.0, 0.45), (0.3, 0.8, 0.3)):
    CANDIDATES[f"H{lp:g}-{cp:g}-{cn:g}"] = {
        **weak(0.6, 0.3), **SETTLED, **group(R_P, 0.6, 0.13), **group(STACK_P, 0.15, lp),
        **group(C_P, cp, 0.13), **group(C_N, cn, 0.13)}

# the output stage and the feedback pair, which load qi
OUTPUT = ("XON", "XOP")
STRONG = {**weak(0.6, 0.3), **SETTLED, **group(R_P, 0.6, 0.13), **group(C_P, 0.8, 0.13), **group(C_N, 0.45, 0.13)}
for wn, wp in ((0.56, 0.84), (0.42, 0.63)):
    for length in (0.9, 1.5):
        CANDIDATES[f"J{wn:g}-{length:g}"] = {**STRONG, "XON": (wn, 0.13), "XOP": (wp, 0.13), **group(FEEDBACK, 0.15, length)}

# the strike on int3 alone: S stacks against the C-element, on I3 0.6/0.3 and R p 0.6
for ln in (0.5, 0.8, 1.2):
    for cp in (0.45, 0.8):
        for lp in (0.2, 0.3, 0.4):
            for cn in (0.15, 0.3):
                if lp == 0.3 and (ln, cp) != (0.8, 0.45):
                    continue
                candidate = {**weak(0.6, 0.3), **SETTLED, **group(R_P, 0.6, 0.13), **group(STACK_N, 0.15, ln),
                             **group(STACK_P, 0.15, lp), **group(C_P, cp, 0.13), **group(C_N, cn, 0.13)}
                if candidate not in CANDIDATES.values():
                    CANDIDATES[f"K{ln:g}-{cp:g}-{lp:g}-{cn:g}"] = candidate

# I3 and R on the chosen C-element, S and output stage (I3 0.6/0.3 with R p 0.6 is J0.56-0.9)
CHOSEN = {**STRONG, "XON": (0.56, 0.13), "XOP": (0.84, 0.13)}
for ln, lp in ((0.6, 0.3), (0.45, 0.25), (0.4, 0.2), (0.3, 0.2), (0.3, 0.15)):
    for wp in (0.45, 0.6):
        if (ln, lp, wp) != (0.6, 0.3, 0.6):
            CANDIDATES[f"L{ln:g}-{lp:g}-{wp:g}"] = {**CHOSEN, **weak(ln, lp), **group(R_P, wp, 0.13)}

# I3 unbalanced: a short pmos sets the rejected positive pulse, a long nmos lets R restore 1
for lp, wn in ((0.13, 0.15), (0.13, 0.3), (0.15, 0.15), (0.15, 0.3), (0.18, 0.15), (0.18, 0.3),
               (0.13, 0.45), (0.13, 0.6), (0.14, 0.3), (0.14, 0.45)):
    CANDIDATES[f"M{lp:g}-{wn:g}"] = {**CHOSEN, **weak(0.6, lp), **group(R_P, 0.6, 0.13), **group(R_N, wn, 0.13)}


def instances(text):
    return re.findall(r"^(X\w+) ", text, flags=re.M)


def sizes_of(candidate, text):
    """Every device of the schematic with its (w, l) in um for this candidate."""
    unknown = sorted(set(candidate) - set(instances(text)))
    if unknown:
        raise BenchError(f"the candidate sizes devices that the schematic lacks: {', '.join(unknown)}")
    return {name: candidate.get(name, FIRST.get(name, LEAST)) for name in instances(text)}


def sized(text, sizes):
    """The schematic with every device's w and l replaced."""
    names = instances(text)
    if sorted(names) != sorted(sizes):
        raise BenchError("the sizes don't name exactly the schematic's devices")
    for name, (w, l) in sizes.items():
        text, count = re.subn(rf"^({name} [^\n]*?) w=\S+ l=\S+", rf"\g<1> w={w:g}u l={l:g}u", text, flags=re.M)
        if count != 1:
            raise BenchError(f"device {name} has no single w= l= to size")
    return text


def without_feedback(text):
    """The netlist without the feedback pair of S, the two devices gated by qi with a terminal on
    sn or sp. It works on the schematic and on an extracted netlist, whose devices are renamed."""
    kept, dropped = [], 0
    for line in text.splitlines(keepends=True):
        words = line.split()
        if len(words) > 4 and words[0][0] in "Xx" and words[2] == "qi" and {words[1], words[3]} & {"sn", "sp"}:
            dropped += 1
            continue
        kept.append(line)
    if dropped != 2:
        raise BenchError(f"S should have two feedback devices, found {dropped}")
    return "".join(kept)


def write_hold_deck(folder, cell, netlist, header, vdd, temp, stored):
    ramp = latch.RAMP
    level = vdd if stored else 0.0
    values = {
        "stored": str(stored),
        **latch.deck_values(cell, netlist, header, vdd, temp),
        "half": number(vdd / 2),
        "close": number(CLOSE),
        "closed": number(CLOSE + ramp),
        "stored_v": number(level),
        "force_on": number(FORCE_ON),
        "forced": number(FORCE_ON + SWITCH),
        "release": number(RELEASE),
        "released": number(RELEASE + SWITCH),
        "wrong3": number(vdd - level),
        "wrong6": number(level),
        "step": "2p",
        "max_step": "10p",
        "stop": number(STOP),
    }
    deck = folder / f"hold_{stored}.sp"
    deck.write_text(delay.fill(HOLD_TEMPLATE, values))
    return deck


HOLD_MEASURES = ("before_v", "high_v", "low_v", "back_s", "end3_v", "end6_v")


def hold_figures(measures, vdd, stored):
    """Q's largest move from its rail, as a fraction of the supply, from the moment part 3 is
    forced to the end, and the time that part 3 takes to come back once it is released."""
    rail = vdd if stored else 0.0
    if abs(measures["before_v"] - rail) > REST_FRACTION * vdd:
        raise BenchError(f"Q is at {measures['before_v']:.4g} V before part 3 is forced, not at its rail")
    excursion = max(abs(measures["high_v"] - rail), abs(measures["low_v"] - rail)) / vdd

    # int3 holds D and int6 its inverse
    restored = (abs(measures["end3_v"] - rail) < RESTORED_FRACTION * vdd
                and abs(measures["end6_v"] - (vdd - rail)) < RESTORED_FRACTION * vdd
                and measures["back_s"] > RELEASE)
    restore = (measures["back_s"] - RELEASE) * 1e12 if restored else None
    return excursion, restore


def hold_check(cell, netlist, folder, vdd, temp, header):
    """Excursion and restore time of both stored values, None where part 3 stays wrong. The
    folder must hold the .spiceinit of delay.prepare()."""
    forced = folder / f"{cell}_forced.spice"
    forced.write_text(latch_review.with_ports(Path(netlist).read_text(), cell, ("int3", "int6")))
    result = {}
    for stored in (0, 1):
        deck = write_hold_deck(folder, cell, forced, header, vdd, temp, stored)
        result[stored] = hold_figures(delay.ngspice(deck, HOLD_MEASURES), vdd, stored)
    return result


def strikes(cell, netlist, folder, vdd, temp, header):
    """Q's largest move after a 1000 fC strike on int3 of either shape with either value stored."""
    struck = folder / f"{cell}_struck.spice"
    struck.write_text(latch_review.with_ports(Path(netlist).read_text(), cell, ("int3",)))
    return max(latch_review.strike(cell, struck, folder, vdd, temp, header, stored, shape)[0]
               for stored in (0, 1) for shape in latch_review.SHAPES)


def describe(sizes):
    def pair(n, p):
        return f"n {sizes[n][0]:g}/{sizes[n][1]:g} p {sizes[p][0]:g}/{sizes[p][1]:g}"
    return (pair(*WEAK), pair(STACK_N[0], STACK_P[0]), pair(*FEEDBACK), pair(C_N[0], C_P[0]), pair(R_N[0], R_P[0]),
            pair(*OUTPUT))


def simulate(job):
    """Figures of one candidate's schematic, or of its drawn and extracted layout."""
    name, candidate, extracted = job
    label = f"{name}-extracted" if extracted else name
    cell = f"isf_latch_{name.lower().replace('.', '_').replace('-', '_')}"
    folder = FOLDER / label
    folder.mkdir(parents=True, exist_ok=True)
    text = SCHEMATIC.read_text()
    result = {"name": label}
    try:
        sizes = sizes_of(candidate, text)
        result["sizes"] = sizes
        body = sized(text, sizes).replace(CELL, cell)
        if extracted:
            layout = build(sizes, cell)
            result["sites"] = round(layout.width / layout.rules.row("site_width"))
            path = filter_study.extract_project(folder, layout, body, PORTS, "study/latch_study.py")
            body = path.read_text()
        else:
            path = folder / f"{cell}.spice"
            path.write_text(f"* {cell}: written by study/latch_study.py\n" + body)
        bypass = folder / f"{cell}_bypass.spice"
        bypass.write_text(f"* {cell} without the feedback pair of S: written by study/latch_study.py\n"
                          + without_feedback(body))

        for corner, (process, vdd, temp) in delay.CORNERS.items():
            net, run_folder, header = delay.prepare(path, folder / corner, process)
            figures = latch.transparent(cell, net, run_folder, vdd, temp, header)
            result[corner] = figures
            result[corner]["hold"] = hold_check(cell, net, run_folder, vdd, temp, header)
            result[corner]["strike"] = strikes(cell, net, run_folder, vdd, temp, header)
            if corner == FAST:
                result["reject"] = latch.rejects(cell, net, run_folder, vdd, temp, header, figures)
                net, run_folder, header = delay.prepare(bypass, folder / f"{corner}_bypass", process)
                result["bypass"] = latch.rejects(cell, net, run_folder, vdd, temp, header, figures)
    except (BenchError, LayoutError) as error:
        result["error"] = str(error).splitlines()[0]
    return result


KIT = "sg13g2_dlhq_1"


def kit():
    """The kit's latch, extracted by signoff, on the same bench: dq at every corner, both
    energies and the edge capture at the typical corner, and the widest rejected pulses at the
    fast corner."""
    result = {"name": KIT}
    try:
        netlist = kit_extracted.extract(KIT, tuple(PORTS.split()))
        for corner, (process, vdd, temp) in delay.CORNERS.items():
            net, run_folder, header = delay.prepare(netlist, FOLDER / KIT / corner, process)
            result[corner] = latch.transparent(KIT, net, run_folder, vdd, temp, header)
            if corner == TYPICAL:
                result[corner].update(latch.captures(KIT, net, run_folder, vdd, temp, header, result[corner]))
            if corner == FAST:
                result["reject"] = latch.rejects(KIT, net, run_folder, vdd, temp, header, result[corner])
    except BenchError as error:
        result["error"] = str(error).splitlines()[0]
    return result


def kit_row(result):
    if "error" in result:
        return f"{result['name']} {result['error']}"
    typical = result[TYPICAL]
    return (f"{result['name']}: dq_ps " + " ".join(f"{result[corner]['dq_ps']:.0f}" for corner in delay.CORNERS)
            + f", reject_ps {width(result['reject']['rise'])} {width(result['reject']['fall'])} (fast)"
            + f", transparent_energy_fj {typical['transparent_energy_fj']:.2f}, gate_energy_fj {typical['gate_energy_fj']:.2f}"
            + f", edge_capture_ps {typical['edge_capture_ps']:.0f} (typical)")


def width(seconds):
    return f"<{setfilt.RAMP * 1e12:.0f}" if seconds is None else f"{seconds * 1e12:.0f}"


def row(result):
    name = result["name"]
    if "error" in result:
        return f"{name:12} {result['error']}"
    weak_text, stack, feedback, element, restorer, output = describe(result["sizes"])
    dq = [result[corner]["dq_ps"] for corner in delay.CORNERS]
    typical = result[TYPICAL]
    excursion = max(result[corner]["hold"][stored][0] for corner in delay.CORNERS for stored in (0, 1))
    restores = [result[corner]["hold"][stored][1] for corner in delay.CORNERS for stored in (0, 1)]
    restore = "stays" if None in restores else f"{max(restores):.0f}"
    struck = max(result[corner]["strike"] for corner in delay.CORNERS)
    reject, bypass = result["reject"], result["bypass"]
    sites = f"{result['sites']:5d}" if "sites" in result else f"{'-':>5}"
    return (f"{name:12} {weak_text:20} {stack:20} {feedback:20} {element:22} {restorer:22} {output:22} {sites} "
            + " ".join(f"{value:6.0f}" for value in dq)
            + f" {width(reject['rise']):>5} {width(reject['fall']):>5} {width(bypass['rise']):>5} {width(bypass['fall']):>5}"
            + f" {typical['transparent_energy_fj']:6.2f} {typical['gate_energy_fj']:5.2f} {excursion * 100:5.1f} {restore:>6} {struck * 100:5.1f}")


HEADING = (f"{'name':12} {'weak':20} {'stack':20} {'feedback':20} {'C-element':22} {'R':22} {'output':22} {'sites':>5} {'dq_tt':>6} {'dq_ss':>6} {'dq_ff':>6}"
           f" {'rise':>5} {'fall':>5} {'brise':>5} {'bfall':>5} {'e_tr':>6} {'e_gt':>5} {'q_%':>5} {'rst_ps':>6} {'hit_%':>5}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="candidates to run (default: all)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--extracted", action="store_true", help="draw and extract each candidate")
    parser.add_argument("--kit", action="store_true", help=f"run {KIT}, extracted, instead")
    args = parser.parse_args(argv)
    if args.kit:
        result = kit()
        print(kit_row(result))
        return 1 if "error" in result else 0
    unknown = [name for name in args.names if name not in CANDIDATES]
    if unknown:
        print(f"latch_study: unknown candidates {', '.join(unknown)}", file=sys.stderr)
        return 1
    jobs = [(name, CANDIDATES[name], args.extracted) for name in args.names or CANDIDATES]

    print(HEADING)
    failed = False
    with ProcessPoolExecutor(args.jobs) as pool:
        for result in pool.map(simulate, jobs):
            failed |= "error" in result
            print(row(result), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
