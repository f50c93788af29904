"""Inverter chains for the delay cells."""

from dataclasses import dataclass

from layout.cell import Break, Cell, Diff, Gate, LayoutError


@dataclass
class Stage:
    """One inverting stage; a stack of k devices on each side when `stack` > 1."""
    wn: float
    ln: float
    wp: float
    lp: float
    stack: int = 1


def chain(name, stages, shared=(), input_pin="A", output_pin="X", rules=None):
    """Stage k alone is drawn source, gate, drain; a stage k in `shared` is drawn drain, gate and
    shares its source with stage k + 1 (drain, gate, source, gate, drain). The input of a shared
    stage reaches back on a poly bar under its own drain to the drain before it, except for the
    first stage, whose input contact and pin sit over the shared source between the two gates."""
    if any(k < 0 or k + 1 >= len(stages) for k in shared) or any(k + 1 in shared for k in shared):
        raise LayoutError(f"{name}: stages {sorted(shared)} can't share sources")
    cell = Cell(name, rules)
    nets = [input_pin] + [f"int{k}" for k in range(1, len(stages))] + [output_pin]

    def gates(k):
        slots, names = [], []
        for j in range(stages[k].stack):
            if j:
                out = nets[k + 1]
                slots.append(Diff(f"series{k}_{j}", n=f"{out}_n{j}", p=f"{out}_p{j}", contact=False))
            names.append(f"gate{k}_{j}")
            s = stages[k]
            slots.append(Gate(names[-1], nets[k], s.wn, s.ln, s.wp, s.lp))
        return slots, names

    # columns: groups of one stage, or of two around a shared source
    names, groups = {}, []
    k = 0
    while k < len(stages):
        if k in shared:
            first, names[k] = gates(k)
            second, names[k + 1] = gates(k + 1)
            groups.append(((k, k + 1), [Diff(f"drain{k}", n=nets[k + 1], p=nets[k + 1]), *first,
                                        Diff(f"source{k}", n="VSS", p="VDD"), *second,
                                        Diff(f"drain{k + 1}", n=nets[k + 2], p=nets[k + 2])]))
            k += 2
        else:
            only, names[k] = gates(k)
            groups.append(((k,), [Diff(f"source{k}", n="VSS", p="VDD"), *only,
                                  Diff(f"drain{k}", n=nets[k + 1], p=nets[k + 1])]))
            k += 1
    r = cell.rules
    half = r["Cnt.a"] / 2
    endcap = half + r["M1.c1"]

    # A shared stage after the first reaches back to the drain before it, and its diffusion starts
    # a Metal1 space past that contact. The output drain leaves room on its right for a pin that
    # takes a via pad either way.
    reach = {}
    for index, (group, slots) in enumerate(groups):
        k = group[0]
        start = None
        if len(group) == 2 and k:
            reach[k] = max(cell.x(f"drain{k - 1}"), cell.clear_of(names[k - 1][-1]))
            start = reach[k] + endcap + r["M1.b"] - r["Cnt.c"]
        end = cell.pin_margin + 2 * cell.via_cap - half if index == len(groups) - 1 else 0.0
        cell.place([Break()] + slots if index else slots, start, end)

    # input contact of a shared first stage on track high over the source, its poly pad a poly
    # space from the second gate and its Metal1 a space from the first drain
    if 0 in shared:
        reach[0] = round(cell.columns[names[1][0]].left - r["Gat.b"] - r["Cnt.d"] - half, 3)
        least = cell.snap(cell.x("drain0") + half + r["M1.b"] + endcap)
        if reach[0] < least:
            raise LayoutError(f"{name}: no room for the input contact between {names[0][-1]} and {names[1][0]}")

    for k in range(len(stages)):
        cell.strap(f"drain{k}")
    for group, _ in groups:
        k = group[0]
        if len(group) == 1:
            x = cell.x(f"source{k}")
            if k:
                cell.wire("low", cell.x(f"drain{k - 1}"), x)
            else:
                x = max(x, cell.snap(cell.pin_margin + endcap))
            cell.gate_contact(names[k], x, "low")
            continue

        cell.gate_contact(names[k], reach[k], "high")

        # The second gate's contact clears the first gate by a poly space. Once both stages are
        # as wide as the contact's diffusion and the second gate is short, its Metal1 endcap
        # comes within M1.b of the next drain's strap, so the chain is refused.
        x = cell.clear_of(names[k][-1])
        space = round(cell.x(f"drain{k + 1}") - x - 2 * half - r["M1.c1"], 3)
        if space < r["M1.b"]:
            raise LayoutError(f"{name}: the {nets[k + 1]} contact on track low comes {space} um from the "
                              f"drain{k + 1} strap, under M1.b {r['M1.b']} um")
        cell.gate_contact(names[k + 1], x, "low")
        cell.wire("low", cell.x(f"drain{k}"), x)

    # input pin between the first two drains above the wire on track low, or over both tracks
    # left of the first drain
    top = cell.tracks["high"] + half
    if 0 in shared:
        left = cell.x("drain0") + half + r["M1.b"]
        right = cell.x("drain1") - half - r["M1.b"]
        bottom = cell.tracks["low"] + r["M1.a"] / 2 + r["M1.b"]
    else:
        left = cell.pin_margin
        right = cell.x("drain0") - half - r["M1.b"]
        bottom = cell.tracks["low"] - half
    cell.signal_pin(input_pin, left, bottom, right, top)

    # output pin over the last drain
    last = cell.columns[f"drain{len(stages) - 1}"]
    cell.signal_pin(output_pin, last.x - half, last.metal["n"][0], cell.width - cell.pin_margin, last.metal["p"][1])

    cell.frame()
    return cell
