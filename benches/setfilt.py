#!/usr/bin/env python3
"""Delay, energy and rejected pulse widths of the transient filter cell."""

import argparse
import sys
from pathlib import Path

import delay
from delay import BenchError, number

BENCH = Path(__file__).resolve().parent
TEMPLATE = BENCH / "setfilt.sp.tmpl"

PULSE_START = 1e-9
RAMP = delay.SLEW / 0.6
AFTER = 4e-9
RESOLUTION = 2e-12
FIRST_GUESS = 0.25e-9
WIDEST = 16e-9
REST_FRACTION = 0.05
QUIET = 0.1


class NarrowError(BenchError):
    """The filter passes even the narrowest pulse that the bench draws."""


class WideError(BenchError):
    """The filter rejects every pulse up to the widest that the search draws."""


SENSES = {
    # sense: (A at rest, A during the pulse, extreme of X that the judge reads)
    "rise": ("low", "high", "max"),
    "fall": ("high", "low", "min"),
}


def write_pulse_deck(folder, cell, netlist, header, vdd, temp, sense, width, template=TEMPLATE):
    """A pulse of `width` between the 50% points of edges of the delay bench's slew."""
    if width < RAMP:
        raise BenchError(f"a pulse of {width * 1e12:.1f} ps is narrower than the {RAMP * 1e12:.1f} ps edge")
    rest, peak, extreme = SENSES[sense]
    level = {"low": 0.0, "high": vdd}
    stop = PULSE_START + width + RAMP + AFTER
    values = {
        "sense": "positive" if sense == "rise" else "negative",
        "width": number(width),
        "header": str(header),
        "netlist": str(netlist),
        "cell": cell,
        "temp": number(temp),
        "vdd": number(vdd),
        "rest": number(level[rest]),
        "peak": number(level[peak]),
        "start": number(PULSE_START),
        "top": number(PULSE_START + RAMP),
        "back": number(PULSE_START + width),
        "end": number(PULSE_START + width + RAMP),
        "load": number(delay.LOAD),
        "step": "1p",
        "max_step": "2p",
        "stop": number(stop),
        "extreme": extreme,
    }
    deck = folder / f"pulse_{sense}.sp"
    deck.write_text(delay.fill(template, values))
    return deck


def rejected(measures, vdd, sense, fraction=0.5):
    """True when X moved by less than `fraction` of the supply from its rail, through the pulse
    and after it."""
    rest = 0.0 if sense == "rise" else vdd
    if abs(measures["before_v"] - rest) > REST_FRACTION * vdd:
        raise BenchError(f"the output is at {measures['before_v']:.4g} V before the {sense} pulse, not at its rail")
    return abs(measures["extreme_v"] - rest) < fraction * vdd


def bracket(is_rejected, narrowest=RAMP, guess=FIRST_GUESS, widest=WIDEST, resolution=RESOLUTION, growth=2.0):
    """Widest width found rejected and narrowest found passed, at most `resolution` apart. The
    bracket grows by `growth` from `guess` until a pulse passes, then halves."""
    if not is_rejected(narrowest):
        raise NarrowError(f"the narrowest pulse that the bench draws ({narrowest * 1e12:.1f} ps) is not rejected")
    low, high = narrowest, max(guess, narrowest)
    while is_rejected(high):
        low = high
        if high >= widest:
            raise WideError(f"every pulse up to {widest * 1e12:.0f} ps is rejected")
        high = min(growth * high, widest)
    while high - low > resolution:
        middle = (low + high) / 2
        if is_rejected(middle):
            low = middle
        else:
            high = middle
    return low, high


def widest_rejected(is_rejected, narrowest=RAMP, guess=FIRST_GUESS, widest=WIDEST, resolution=RESOLUTION):
    """Widest width for which is_rejected holds, to within `resolution` below the first width that
    passes."""
    return bracket(is_rejected, narrowest, guess, widest, resolution)[0]


def pulse_judge(cell, netlist, folder, vdd, temp, header, sense, fraction=0.5, template=TEMPLATE):
    """is_rejected(width) of one sense, one ngspice run a call."""
    def is_rejected(width):
        deck = write_pulse_deck(folder, cell, netlist, header, vdd, temp, sense, width, template)
        return rejected(delay.ngspice(deck, ("before_v", "extreme_v")), vdd, sense, fraction)
    return is_rejected


def reject_width(cell, netlist, folder, vdd, temp, header, sense, fraction=0.5):
    return widest_rejected(pulse_judge(cell, netlist, folder, vdd, temp, header, sense, fraction))


def pick(rise, fall):
    """The figures of both senses and the smaller of the two as reject_ps."""
    return {"reject_rise_ps": rise * 1e12, "reject_fall_ps": fall * 1e12, "reject_ps": min(rise, fall) * 1e12}


def searches(cell, netlist, folder, vdd, temp, header):
    """Widest rejected pulse of each sense, judged at half and at a tenth of the supply, in
    seconds, and None where the cell passes even the narrowest pulse."""
    widths = {}
    for fraction in (0.5, QUIET):
        for sense in SENSES:
            try:
                widths[fraction, sense] = reject_width(cell, netlist, folder, vdd, temp, header, sense, fraction)
            except NarrowError:
                widths[fraction, sense] = None
    return widths


def run(cell, netlist, folder, vdd, temp, process=None, header=None):
    netlist, folder, header = delay.prepare(netlist, folder, process, header)
    result = delay.run(cell, netlist, folder, vdd, temp, header=header)
    widths = searches(cell, netlist, folder, vdd, temp, header)
    narrow = [f"{sense} at {fraction:g} of the supply" for (fraction, sense), width in widths.items() if width is None]
    if narrow:
        raise NarrowError(f"the narrowest pulse that the bench draws ({RAMP * 1e12:.1f} ps) is not rejected: "
                          f"{', '.join(narrow)}")
    result.update(pick(widths[0.5, "rise"], widths[0.5, "fall"]))
    result["reject_quiet_ps"] = min(widths[QUIET, sense] for sense in SENSES) * 1e12
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="isf_setfilt_1", help="subcircuit name, ports X A VDD VSS")
    parser.add_argument("--netlist", help="file holding the subcircuit (else SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help=f"one of {', '.join(delay.CORNERS)} (else SIGNOFF_CORNER)")
    parser.add_argument("--dir", help="run folder (else SIGNOFF_DIR, else under build/)")
    args = parser.parse_args(argv)

    try:
        netlist, folder, vdd, temp, process, header = delay.settings(args, "setfilt")
        result = run(args.cell, netlist, folder, vdd, temp, process, header)
    except BenchError as error:
        print(f"setfilt bench: {error}", file=sys.stderr)
        return 1

    print(f"delay_ps = {result['delay_ps']:.2f}")
    print(f"energy_fj = {result['energy_fj']:.3f}")
    for name in ("reject_rise_ps", "reject_fall_ps", "reject_ps", "reject_quiet_ps"):
        print(f"{name} = {result[name]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
