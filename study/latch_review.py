#!/usr/bin/env python3
"""Reruns the closing-edge race and the int3 strike of the second design review on a latch netlist."""

import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

# benches and layout generator
sys.path[:0] = [str(Path(__file__).resolve().parents[1] / name) for name in ("benches", "")]

import delay  # noqa: E402
import latch  # noqa: E402
from latch_seu import decayed_after, level, move, peak_current, with_ports  # noqa: E402
from delay import BenchError, number  # noqa: E402

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parent
RACE_TEMPLATE = STUDY / "latch_race.sp.tmpl"
STRIKE_TEMPLATE = STUDY / "latch_strike.sp.tmpl"
FOLDER = ROOT / "build" / "review" / "latch"
CELL = "isf_dlhq_rh_1"

# race
RAMP = latch.RAMP
CLOSE = 3e-9
LEAD = 100e-12
SOON = 0.5e-9
LATE = 5e-9

# strike on int3
HOLD_FROM = 1e-9
STRIKE = 4e-9
OPEN_AFTER = 3e-9
OPEN_FOR = 2e-9
AFTER_OPEN = 5e-9
CHARGE = 1000e-15
SHAPES = {"fast": (5e-12, 50e-12), "slow": (20e-12, 200e-12)}
CHARGE_TOLERANCE = 0.02

# a copy without R drops every device and capacitor on these nets, which only R has
R_NETS = ("r1n", "r2n", "r1p", "r2p")
R_DEVICES = 6

RACE_NETS = ("int2", "int5", "int3", "qi", "q")
RACE_MEASURES = tuple(f"{net}_{when}_v" for when in ("soon", "late") for net in RACE_NETS)
STRIKE_MEASURES = ("charge_c", "judged_high_v", "judged_low_v", "whole_high_v", "whole_low_v", "int3_open_v")


class Strike(NamedTuple):
    judged: float
    whole: float
    int3_at_open: float


def without_nets(text, nets):
    kept, devices = [], 0
    for line in text.splitlines(keepends=True):
        words = line.split()
        if words and words[0][0] in "XxCcMm":
            device = words[0][0] in "XxMm"
            if any(word in nets for word in (words[1:5] if device else words[1:3])):
                devices += device
                continue
        kept.append(line)
    if devices != R_DEVICES:
        raise BenchError(f"R should be {R_DEVICES} devices on {', '.join(nets)}, found {devices}")
    return "".join(kept)


def race(cell, netlist, folder, vdd, temp, header, sense):
    """Where each node of parts 1 to 3 ends ("old", "new" or "between"), soon and long after
    GATE falls, with D changing LEAD ahead of it."""
    old, new = (0.0, vdd) if sense == "rise" else (vdd, 0.0)
    new_logic = 1 if sense == "rise" else 0

    # both ramps have the same slope, so starts LEAD apart put the 50% points LEAD apart
    edge = CLOSE - LEAD
    values = {
        "sense": "rising" if sense == "rise" else "falling",
        "lead": number(LEAD),
        **latch.deck_values(cell, netlist, header, vdd, temp),
        "close": number(CLOSE),
        "closed": number(CLOSE + RAMP),
        "old": number(old),
        "new": number(new),
        "d_start": number(edge),
        "d_end": number(edge + RAMP),
        "soon": number(CLOSE + SOON),
        "late": number(CLOSE + LATE),
        "stop": number(CLOSE + LATE + latch.OVERRUN),
    }
    deck = folder / f"race_{sense}.sp"
    deck.write_text(delay.fill(RACE_TEMPLATE, values))
    measures = delay.ngspice(deck, RACE_MEASURES)

    # qi holds the inverse of D
    ends = {}
    for name, value in measures.items():
        logic = level(value, vdd)
        if logic is not None and name.startswith("qi_"):
            logic = 1 - logic
        ends[name[:-2]] = "between" if logic is None else ("new" if logic == new_logic else "old")
    return ends


def strike(cell, netlist, folder, vdd, temp, header, stored, shape, label="with_r"):
    """Q's largest move from its rail as a fraction of the supply, from the moment the strike
    current has fallen below a tenth of its peak and from the strike's start, each to 5 ns
    after GATE next rises, and int3 as GATE starts to rise."""
    rise, fall = SHAPES[shape]
    rail = vdd if stored else 0.0
    opened = STRIKE + OPEN_AFTER
    values = {
        "charge": number(CHARGE),
        "stored": str(stored),
        **latch.deck_values(cell, netlist, header, vdd, temp),
        "close": number(HOLD_FROM),
        "closed": number(HOLD_FROM + RAMP),
        "open": number(opened),
        "opened": number(opened + RAMP),
        "reclose": number(opened + OPEN_FOR),
        "reclosed": number(opened + OPEN_FOR + RAMP),
        "stored_v": number(rail),
        # away from the stored value
        "from": "int3" if stored else "0",
        "to": "0" if stored else "int3",
        "peak_current": number(peak_current(CHARGE, rise, fall)),
        "strike": number(STRIKE),
        "rise_tau": number(rise),
        "fall_tau": number(fall),
        "judged": number(STRIKE + decayed_after(rise, fall)),
        "stop": number(opened + AFTER_OPEN),
    }
    deck = folder / f"strike_{label}_{stored}_{shape}.sp"
    deck.write_text(delay.fill(STRIKE_TEMPLATE, values))
    measures = delay.ngspice(deck, STRIKE_MEASURES)

    if abs(abs(measures["charge_c"]) - CHARGE) > CHARGE_TOLERANCE * CHARGE:
        raise BenchError(f"the strike source delivered {measures['charge_c'] * 1e15:.1f} fC, not {CHARGE * 1e15:.0f} fC")
    return Strike(move(measures["judged_high_v"], measures["judged_low_v"], rail, vdd),
                  move(measures["whole_high_v"], measures["whole_low_v"], rail, vdd),
                  measures["int3_open_v"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / f"{CELL}.spice"))
    parser.add_argument("--corner", default="fast_1p32V_m40C", choices=list(delay.CORNERS))
    parser.add_argument("--dir", default=str(FOLDER))
    args = parser.parse_args(argv)
    process, vdd, temp = delay.CORNERS[args.corner]

    try:
        if not Path(args.netlist).is_file():
            raise BenchError(f"netlist {args.netlist} not found")
        text = Path(args.netlist).read_text()
        folder = Path(args.dir) / args.corner
        folder.mkdir(parents=True, exist_ok=True)

        # copies with inner nets as ports
        raced = folder / f"{CELL}_race.spice"
        raced.write_text(with_ports(text, CELL, ("int2", "int5", "int3", "qi")))
        struck = folder / f"{CELL}_strike.spice"
        struck.write_text(with_ports(text, CELL, ("int3",)))
        bare = folder / f"{CELL}_without_r.spice"
        bare.write_text(with_ports(without_nets(text, R_NETS), CELL, ("int3",)))

        # race
        net, run_folder, header = delay.prepare(raced, folder, process)
        for sense in ("rise", "fall"):
            ends = race(CELL, net, run_folder, vdd, temp, header, sense)
            print(f"race_{sense}: " + " ".join(f"{name} {value}" for name, value in ends.items()))

        # strikes
        for label, path in (("with_r", struck), ("without_r", bare)):
            for stored in (0, 1):
                for shape in SHAPES:
                    result = strike(CELL, path.resolve(), run_folder, vdd, temp, header, stored, shape, label)
                    print(f"strike_{label}_{stored}_{shape}: q_after_decay {result.judged * 100:.1f}%"
                          f" q_from_strike {result.whole * 100:.1f}% int3_at_open {result.int3_at_open:.3f} V")
    except BenchError as error:
        print(f"latch review: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
