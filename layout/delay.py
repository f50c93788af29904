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


def chain(name, stages, shared=(), input_pin="A", output_pin="X"):
    """Stage k alone is drawn source, gate, drain; a stage k in `shared` is drawn drain, gate and
    shares its source with stage k + 1 (drain, gate, source, gate, drain). The input of a shared
    stage reaches back on a poly bar under its own drain, to the drain before it or, for the
    first stage, to the input pin at the left edge."""
    if any(k < 0 or k + 1 >= len(stages) for k in shared) or any(k + 1 in shared for k in shared):
        raise LayoutError(f"{name}: stages {sorted(shared)} can't share sources")
    cell = Cell(name)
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
    slots, names, groups = [], {}, []
    k = 0
    while k < len(stages):
        if slots:
            slots.append(Break())
        if k in shared:
            first, names[k] = gates(k)
            second, names[k + 1] = gates(k + 1)
            slots += [Diff(f"drain{k}", n=nets[k + 1], p=nets[k + 1]), *first,
                      Diff(f"source{k}", n="VSS", p="VDD"), *second,
                      Diff(f"drain{k + 1}", n=nets[k + 2], p=nets[k + 2])]
            groups.append((k, k + 1))
            k += 2
        else:
            only, names[k] = gates(k)
            slots += [Diff(f"source{k}", n="VSS", p="VDD"), *only, Diff(f"drain{k}", n=nets[k + 1], p=nets[k + 1])]
            groups.append((k,))
            k += 1
    r = cell.rules
    half = r["Cnt.a"] / 2
    edge = r["M1.b"] / 2

    # a shared first stage leaves room at the left edge for the input contact and pin
    start = None
    if 0 in shared:
        contact = cell.snap(r["Gat.b"] / 2 + r["Cnt.d"] + half)
        pin_right = contact + half + r["M1.c1"]
        start = pin_right + r["M1.b"] - r["Cnt.c"]
    cell.place(slots, start)

    for k in range(len(stages)):
        cell.strap(f"drain{k}")
    for group in groups:
        if len(group) == 1:
            k = group[0]
            cell.gate_contact(names[k], cell.x(f"source{k}"), "low")
            if k:
                cell.wire("low", cell.x(f"drain{k - 1}"), cell.x(f"source{k}"))
            continue

        # the first gate reaches back under its own drain to the previous drain or the pin
        k = group[0]
        if k:
            x = max(cell.x(f"drain{k - 1}"), cell.clear_of(names[k - 1][-1]))
        else:
            x = contact
        cell.gate_contact(names[k], x, "high")

        # the second gate's contact clears the first gate by a poly space
        x = cell.clear_of(names[k][-1])
        cell.gate_contact(names[k + 1], x, "low")
        cell.wire("low", cell.x(f"drain{k}"), x)

    # input pin over both tracks, clear of the first drain
    right = cell.x("drain0") - half - r["M1.b"]
    cell.pin(input_pin, edge, cell.tracks["low"] - half, right, cell.tracks["high"] + half)

    # output pin over the last drain; as wide metal it keeps M1.e to a neighbour's edge metal
    last = cell.columns[f"drain{len(stages) - 1}"]
    right = cell.width - (r["M1.e"] - edge)
    cell.pin(output_pin, last.x - half, last.metal["n"][0], max(right, last.x + half), last.metal["p"][1])

    cell.frame()
    return cell
