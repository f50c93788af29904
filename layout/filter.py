"""Transient filter: an input inverter, a weak long-channel inverter, a Schmitt trigger and an
output inverter."""

from dataclasses import dataclass

from layout.cell import Break, Cell, Diff, Gate, LayoutError
from layout.delay import Stage


@dataclass
class FilterSizes:
    """Each inverter as a stage; the Schmitt trigger as the size of each of its input-stack
    devices and of its feedback pair."""
    input: Stage
    weak: Stage
    stack: Stage
    feedback: Stage
    output: Stage


def feedback_pair(cell, gate, middle, suffix=""):
    """The Schmitt trigger's feedback pair in a diffusion of its own, with sn and sp run beside the
    rails to the middle column of the input stacks. Its p contact is shifted right so that the VDD
    and VSS straps pass each other. `suffix` names the columns and nets of one copy of S."""
    r = cell.rules
    inner, outer = f"feedback_inner{suffix}", f"feedback_outer{suffix}"
    cell.place([
        Break(),
        Diff(inner, n=f"sn{suffix}", p=f"sp{suffix}"),
        gate,
        Diff(outer, n="VDD", p="VSS", shift=r["Cnt.a"] + r["M1.b"]),
    ])
    cell.rail_strap(outer, "n")
    cell.rail_strap(outer, "p")
    cell.outer_wire("n", middle, inner)
    cell.outer_wire("p", middle, inner)


def filter_cell(name, sizes, input_pin="A", output_pin="X"):
    for label in ("input", "weak", "stack", "feedback", "output"):
        if getattr(sizes, label).stack != 1:
            raise LayoutError(f"{name}: the {label} stage must have one device a side")
    cell = Cell(name)
    r = cell.rules
    half = r["Cnt.a"] / 2

    def inverter(gate, net, stage):
        return Gate(gate, net, stage.wn, stage.ln, stage.wp, stage.lp)

    # input inverter
    cell.place([
        Diff("input_source", n="VSS", p="VDD"),
        inverter("input", input_pin, sizes.input),
        Diff("d3", n="d3", p="d3"),
    ])

    # weak inverter sharing its source with the Schmitt input stack. The weak gate's contact
    # reaches back to d3 on track high, so the int3 strap starts a Metal1 space past it.
    reach = max(cell.x("d3"), cell.clear_of("input"))
    start = reach + half + r["M1.c1"] + r["M1.b"] - r["Cnt.c"]
    cell.place([
        Break(),
        Diff("int3", n="int3", p="int3"),
        inverter("weak", "d3", sizes.weak),
        Diff("stack_source", n="VSS", p="VDD"),
        inverter("stack1", "int3", sizes.stack),
        Diff("stack_middle", n="sn", p="sp"),
        inverter("stack2", "int3", sizes.stack),
        Diff("qi", n="qi", p="qi"),
    ], start=start)

    # sn and sp contacts meet M1.d by themselves and not only through the wires below
    cell.lengthen("stack_middle", "n")
    cell.lengthen("stack_middle", "p")

    feedback_pair(cell, inverter("feedback", "qi", sizes.feedback), "stack_middle")

    # output inverter, with room on its right for pin X
    cell.place([
        Break(),
        Diff("output_source", n="VSS", p="VDD"),
        inverter("output", "qi", sizes.output),
        Diff("output_drain", n=output_pin, p=output_pin),
    ], end=half + cell.pin_margin)

    for column in ("d3", "int3", "qi", "output_drain"):
        cell.strap(column)

    # gate contacts, the input's clear of the left edge by the pin margin
    cell.gate_contact(["input"], max(cell.x("input_source"), cell.snap(cell.pin_margin + half + r["M1.c1"])), "low")
    cell.gate_contact(["weak"], reach, "high")
    x = max(cell.x("stack_source"), cell.clear_of("weak"))
    cell.gate_contact(["stack1", "stack2"], x, "low")
    cell.wire("low", cell.x("int3"), x)

    # qi reaches the output gate on one poly bar, under the feedback gate and its rail straps
    x = max(cell.x("qi"), cell.clear_of("stack2"))
    cell.gate_contact(["output"], x, "high")

    # pins
    right = min(cell.x("d3") - half, cell.snap(reach) - half - r["M1.c1"]) - r["M1.b"]
    cell.signal_pin(input_pin, cell.pin_margin, cell.tracks["low"] - half, right, cell.tracks["high"] + half)

    # X grows left over the output gate until it takes a via pad either way
    last = cell.columns["output_drain"]
    right = round(cell.width - cell.pin_margin, 3)
    left = min(last.x - half, round(right - 2 * cell.via_cap, 3))
    cell.signal_pin(output_pin, left, last.metal["n"][0], right, last.metal["p"][1])

    cell.frame()
    return cell
