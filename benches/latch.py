#!/usr/bin/env python3
"""D-to-Q delay, energies, GATE pin capacitance, rejected pulse widths and edge capture of a D latch."""

import argparse
import functools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import delay
import setfilt
from delay import BenchError, number
from setfilt import NarrowError, WideError

BENCH = Path(__file__).resolve().parent
TEMPLATE = BENCH / "latch.sp.tmpl"
PULSE_TEMPLATE = BENCH / "latch_pulse.sp.tmpl"
CAPTURE_TEMPLATE = BENCH / "latch_capture.sp.tmpl"

RAMP = setfilt.RAMP
SLOW_RAMP = 1e-9 / 0.6
START = 1e-9
GAP = 5e-9
DQ_GAP = 6e-9
WINDOW = delay.WINDOW
SETTLE_FRACTION = delay.SETTLE_FRACTION

# ngspice refuses a find at the last time point, so every run goes a little past its last measure
OVERRUN = 0.1e-9

CAPTURE_AFTER = 5e-9
CAPTURE_NARROWEST = setfilt.RESOLUTION
CAPTURE_GUESS = 100e-12
CAPTURE_WIDEST = 4e-9

# first guesses as fractions of dq of the same sense, and the factor to the top of each bracket
REJECT_SEED = 0.55
REJECT_GROWTH = 1.35
CAPTURE_SEED = 0.12
CAPTURE_GROWTH = 1.75

MEASURES = (
    "delay_rise_s", "delay_fall_s", "settle_high_v", "settle_low_v",
    "energy_rise_j", "energy_fall_j", "slow_high_v", "slow_low_v",
    "gate_fall_low_j", "gate_rise_low_j", "gate_fall_high_j", "gate_rise_high_j",
    "held_fall_low_v", "held_rise_low_v", "held_fall_high_v", "held_rise_high_v",
    "gate_fall_low_c", "gate_rise_low_c", "gate_fall_high_c", "gate_rise_high_c",
)

# Q at the end of each window, as a fraction of the supply
RAILS = {
    "held_fall_low_v": 0.0,
    "held_rise_low_v": 0.0,
    "settle_high_v": 1.0,
    "held_fall_high_v": 1.0,
    "held_rise_high_v": 1.0,
    "settle_low_v": 0.0,
    "slow_high_v": 1.0,
    "slow_low_v": 0.0,
}

GATE_ENERGIES = ("gate_fall_low_j", "gate_rise_low_j", "gate_fall_high_j", "gate_rise_high_j")
GATE_CHARGES = ("gate_fall_low_c", "gate_rise_low_c", "gate_fall_high_c", "gate_rise_high_c")

PRINTED = (
    ("dq_rise_ps", 2), ("dq_fall_ps", 2), ("dq_ps", 2),
    ("transparent_energy_fj", 3), ("gate_energy_fj", 3), ("gate_cap_ff", 3),
    ("reject_rise_ps", 1), ("reject_fall_ps", 1), ("reject_ps", 1),
    ("edge_capture_ps", 1),
)


def schedule():
    """Start of every edge of the transparent deck and the end of its window, in seconds."""
    times = {}
    now = START
    for name, gap, window in (
        ("gate_fall_low", GAP, WINDOW),
        ("gate_rise_low", GAP, WINDOW),
        ("d_rise", DQ_GAP, DQ_GAP),
        ("gate_fall_high", GAP, WINDOW),
        ("gate_rise_high", GAP, WINDOW),
        ("d_fall", DQ_GAP, DQ_GAP),
        ("slow_rise", GAP, WINDOW),
        ("slow_fall", GAP, WINDOW),
    ):
        times[name] = now
        times[f"{name}_end"] = now + window
        now += gap
    times["stop"] = times["slow_fall_end"] + OVERRUN
    return times


def pwl(points):
    return " ".join(f"{number(time)} {number(level)}" for time, level in points)


def deck_values(cell, netlist, header, vdd, temp):
    return {"header": str(header), "netlist": str(netlist), "cell": cell, "temp": number(temp),
            "vdd": number(vdd), "load": number(delay.LOAD)}


def write_deck(folder, cell, netlist, header, vdd, temp):
    times = schedule()
    d_wave = [(0, 0)]
    for name, ramp, low, high in (("d_rise", RAMP, 0, vdd), ("d_fall", RAMP, vdd, 0),
                                  ("slow_rise", SLOW_RAMP, 0, vdd), ("slow_fall", SLOW_RAMP, vdd, 0)):
        d_wave += [(times[name], low), (times[name] + ramp, high)]
    gate_wave = [(0, vdd)]
    for name, low, high in (("gate_fall_low", vdd, 0), ("gate_rise_low", 0, vdd),
                            ("gate_fall_high", vdd, 0), ("gate_rise_high", 0, vdd)):
        gate_wave += [(times[name], low), (times[name] + RAMP, high)]

    values = {
        **deck_values(cell, netlist, header, vdd, temp),
        "half": number(vdd / 2),
        "d_wave": pwl(d_wave),
        "gate_wave": pwl(gate_wave),
        **{name: number(time) for name, time in times.items()},
    }
    deck = folder / "latch.sp"
    deck.write_text(delay.fill(TEMPLATE, values))
    return deck


def figures(measures, vdd):
    """Delays in ps, energies in fJ and the GATE pin's capacitance in fF from the raw measures of
    the transparent deck."""
    for name, rail in RAILS.items():
        if abs(measures[name] - rail * vdd) > SETTLE_FRACTION * vdd:
            raise BenchError(f"Q has not settled within the window: {name} = {measures[name]:.4g} V")

    # the delay bench's arithmetic, with its energy edges being the 1 ns D edges here
    transparent = delay.figures(measures, vdd)
    gate = sum(measures[name] for name in GATE_ENERGIES) / len(GATE_ENERGIES)

    # a rising edge draws the charge from the GATE source and a falling one returns it
    gate_charge = max(abs(measures[name]) for name in GATE_CHARGES)
    return {
        "dq_rise_ps": transparent["delay_rise_ps"],
        "dq_fall_ps": transparent["delay_fall_ps"],
        "dq_ps": transparent["delay_ps"],
        "transparent_energy_fj": transparent["energy_fj"],
        "gate_energy_fj": gate * 1e15,
        "gate_cap_ff": gate_charge / vdd * 1e15,
    }


def transparent(cell, netlist, folder, vdd, temp, header):
    """dq, both energies and the GATE pin's capacitance, from one run."""
    deck = write_deck(folder, cell, netlist, header, vdd, temp)
    return figures(delay.ngspice(deck, MEASURES), vdd)


# searches

def seeded(is_rejected, guess, growth, narrowest, widest):
    """setfilt.bracket() started at a guess and grown by `growth`. A rejected guess stands for every
    narrower width, so the search then draws neither the narrowest pulse nor the ones between."""
    known = functools.cache(is_rejected)
    guess = min(max(guess, narrowest), widest)
    if known(guess):
        top = min(guess * growth, widest)
        return setfilt.bracket(known, narrowest=guess, guess=top, widest=widest, growth=growth)
    return setfilt.bracket(known, narrowest=narrowest, guess=guess, widest=widest)


def guesses(delays, seed, default):
    """First guess of each sense from dq of the same sense in ps, else `default` seconds."""
    if delays is None:
        return {sense: default for sense in setfilt.SENSES}
    return {sense: seed * delays[f"dq_{sense}_ps"] * 1e-12 for sense in setfilt.SENSES}


def per_sense(search, jobs=1):
    """{sense: search(sense)} for both senses, on up to `jobs` threads of one ngspice run each."""
    if jobs == 1:
        return {sense: search(sense) for sense in setfilt.SENSES}
    with ThreadPoolExecutor(min(jobs, len(setfilt.SENSES))) as pool:
        return dict(zip(setfilt.SENSES, pool.map(search, setfilt.SENSES)))


def sense_folder(folder, sense):
    """Run folder of one sense's search, so that the senses can run side by side."""
    path = Path(folder) / sense
    path.mkdir(parents=True, exist_ok=True)
    delay.write_spiceinit(path)
    return path


# rejected pulses while transparent

def reject_width(cell, netlist, folder, vdd, temp, header, sense, guess=setfilt.FIRST_GUESS):
    judge = setfilt.pulse_judge(cell, netlist, folder, vdd, temp, header, sense, template=PULSE_TEMPLATE)
    return seeded(judge, guess, REJECT_GROWTH, setfilt.RAMP, setfilt.WIDEST)[0]


def rejects(cell, netlist, folder, vdd, temp, header, delays=None, jobs=1):
    """Widest rejected pulse of each sense in seconds, None where even the narrowest passes.
    `delays` (the figures of transparent()) seeds the searches."""
    first = guesses(delays, REJECT_SEED, setfilt.FIRST_GUESS)

    def search(sense):
        try:
            return reject_width(cell, netlist, sense_folder(folder, sense), vdd, temp, header, sense, first[sense])
        except NarrowError:
            return None
    return per_sense(search, jobs)


# pulses that end as GATE closes

def capture_wave(sense, width, vdd):
    """D as (time, level) points: a pulse of `width` between its 50% points, at the bench's slew,
    starting at START. Below one full ramp it becomes a triangle whose peak stays under the rail."""
    if width <= 0:
        raise BenchError(f"a capture pulse of {width * 1e12:.1f} ps can't be drawn")
    rest, peak = (0.0, vdd) if sense == "rise" else (vdd, 0.0)
    end = START + width + RAMP
    if width > RAMP:
        middle = [(START + RAMP, peak), (START + width, peak)]
    else:
        top = (width + RAMP) / 2
        middle = [(START + top, rest + (peak - rest) * top / RAMP)]
    return [(0, rest), (START, rest), *middle, (end, rest)]


def write_capture_deck(folder, cell, netlist, header, vdd, temp, sense, width):
    # the trailing 50% point of D is START + width + RAMP / 2, and so is GATE's falling one
    gate_fall = START + width
    judge = gate_fall + RAMP / 2 + CAPTURE_AFTER
    values = {
        "sense": "positive" if sense == "rise" else "negative",
        "width": number(width),
        **deck_values(cell, netlist, header, vdd, temp),
        "d_wave": pwl(capture_wave(sense, width, vdd)),
        "gate_fall": number(gate_fall),
        "gate_low": number(gate_fall + RAMP),
        "start": number(START),
        "judge": number(judge),
        "stop": number(judge + OVERRUN),
    }
    deck = folder / f"capture_{sense}.sp"
    deck.write_text(delay.fill(CAPTURE_TEMPLATE, values))
    return deck


def stored(measures, vdd, sense):
    """True when Q is past half the supply toward the pulse's value, judged as the filter bench
    judges a passed pulse, with the same check that Q sat at its rail before it."""
    return not setfilt.rejected({"before_v": measures["before_v"], "extreme_v": measures["after_v"]}, vdd, sense)


def narrowest_stored(is_stored, guess=CAPTURE_GUESS):
    """Narrowest width that is stored, within the search's resolution above one that is not."""
    try:
        return seeded(lambda width: not is_stored(width), guess, CAPTURE_GROWTH,
                      CAPTURE_NARROWEST, CAPTURE_WIDEST)[1]
    except NarrowError:
        raise BenchError(f"the latch stores even a {CAPTURE_NARROWEST * 1e12:.0f} ps pulse") from None
    except WideError:
        raise BenchError(f"no pulse up to {CAPTURE_WIDEST * 1e12:.0f} ps is stored") from None


def capture_width(cell, netlist, folder, vdd, temp, header, sense, guess=CAPTURE_GUESS):
    def is_stored(width):
        deck = write_capture_deck(folder, cell, netlist, header, vdd, temp, sense, width)
        return stored(delay.ngspice(deck, ("before_v", "after_v")), vdd, sense)
    return narrowest_stored(is_stored, guess)


def captures(cell, netlist, folder, vdd, temp, header, delays=None, jobs=1):
    """Narrowest stored pulse of each polarity and the smaller one, in ps. `delays` seeds the
    searches as for rejects()."""
    first = guesses(delays, CAPTURE_SEED, CAPTURE_GUESS)
    widths = per_sense(lambda sense: capture_width(cell, netlist, sense_folder(folder, sense), vdd, temp, header,
                                                   sense, first[sense]), jobs)
    return {"edge_capture_rise_ps": widths["rise"] * 1e12, "edge_capture_fall_ps": widths["fall"] * 1e12,
            "edge_capture_ps": min(widths.values()) * 1e12}


def run(cell, netlist, folder, vdd, temp, process=None, header=None, jobs=1):
    """Every figure of one latch; `header` wins over `process` when both are given. A latch that
    passes the narrowest pulse raises NarrowError. With `jobs` 2 the two senses of each search run
    side by side."""
    netlist, folder, header = delay.prepare(netlist, folder, process, header)
    result = transparent(cell, netlist, folder, vdd, temp, header)

    widths = rejects(cell, netlist, folder, vdd, temp, header, result, jobs)
    narrow = [sense for sense, width in widths.items() if width is None]
    if narrow:
        raise NarrowError(f"the narrowest pulse that the bench draws ({RAMP * 1e12:.1f} ps) is not rejected: "
                          f"{', '.join(narrow)}")
    result.update(setfilt.pick(widths["rise"], widths["fall"]))

    result.update(captures(cell, netlist, folder, vdd, temp, header, result, jobs))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="isf_dlhq_rh_1", help="subcircuit name, ports Q D GATE VDD VSS")
    parser.add_argument("--netlist", help="file holding the subcircuit (else SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help=f"one of {', '.join(delay.CORNERS)} (else SIGNOFF_CORNER)")
    parser.add_argument("--dir", help="run folder (else SIGNOFF_DIR, else under build/)")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=1,
                        help="ngspice runs side by side, one for each sense of a search")
    args = parser.parse_args(argv)

    try:
        netlist, folder, vdd, temp, process, header = delay.settings(args, "latch")
        result = run(args.cell, netlist, folder, vdd, temp, process, header, args.jobs)
    except BenchError as error:
        print(f"latch bench: {error}", file=sys.stderr)
        return 1

    for name, digits in PRINTED:
        print(f"{name} = {result[name]:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
