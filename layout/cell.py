"""Row cells on the kit's CoreSite, drawn with klayout.db from the rule table."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from layout.rules import Rules, RuleError

SUPPLIES = {"n": "VSS", "p": "VDD"}


class LayoutError(Exception):
    pass


@dataclass
class Diff:
    """A diffusion column, contacted in each row where a net is given. A contacted column before
    a break or at the end of the columns may have its p contact `shift` um right of its n contact,
    with the p diffusion run out under it."""
    name: str
    n: str | None = None
    p: str | None = None
    contact: bool = True
    shift: float = 0.0


@dataclass
class Gate:
    """A poly column over both rows; a width of 0 leaves that row out."""
    name: str
    net: str
    wn: float = 0.0
    ln: float = 0.0
    wp: float = 0.0
    lp: float = 0.0


@dataclass
class Break:
    """Ends the diffusion of both rows; the next column starts a new one."""
    name: str = ""


@dataclass
class Column:
    slot: object
    x: float = 0.0
    left: float = 0.0
    right: float = 0.0
    heights: dict = field(default_factory=dict)
    metal: dict = field(default_factory=dict)

    def contact_x(self, row):
        shift = getattr(self.slot, "shift", 0.0) if row == "p" else 0.0
        return round(self.x + shift, 3)


class Cell:
    def __init__(self, name, rules=None):
        self.name = name
        self.rules = rules or Rules()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.columns = {}
        self.placed = []
        self.width = None
        self.signal_labels = []
        self._row_geometry()

    # geometry of the row

    def _row_geometry(self):
        r = self.rules
        height = r.row("row_height")
        half_rail = r.row("rail_width") / 2
        half_tie = r.row("tie_width") / 2
        self.height = height
        self.rail_inner = {"n": half_rail, "p": height - half_rail}

        # farthest gate edges from the channel, set by the ties under the rails
        self.n_far = max(half_tie + r["Act.b"],
                         half_tie + r["Gat.d"] + r["Gat.c"],
                         r.row("tie_psd_half_height") + r["pSD.j"],
                         half_rail + r["M1.b"] + r["M1.c1"] - r["Cnt.c"])
        self.p_far = min(height - half_tie - r["Act.b"],
                         height - half_tie - r["Gat.d"] - r["Gat.c"],
                         r.row("psd_top") - r["pSD.c"],
                         r.row("psd_top") - r["pSD.i"],
                         height - half_rail - r["M1.b"] - r["M1.c1"] + r["Cnt.c"])

        # two contact tracks between the rows, their poly pads one space apart
        clear = max(r["Cnt.e"] + r["Cnt.a"] / 2,
                    -r["Cnt.c"] + r["M1.c1"] + r["M1.b"] + r["Cnt.a"] / 2)
        self.n_edge = self.n_far + r.row("nmos_width_max")
        self.tracks = {"low": self.n_edge + clear}
        self.tracks["high"] = self.tracks["low"] + r["Cnt.a"] + 2 * r["Cnt.d"] + r["Gat.b"]
        self.p_edge = max(self.tracks["high"] + clear, r.row("nwell_bottom") + r["NW.c"])
        for name in ("p_edge", "p_far", "n_edge", "n_far"):
            setattr(self, name, round(getattr(self, name), 3))
        self.tracks = {k: round(v, 3) for k, v in self.tracks.items()}
        self.max_width = {"n": round(self.n_edge - self.n_far, 3),
                          "p": round(self.p_far - self.p_edge, 3)}
        self.margin = max(r["Act.b"] / 2, r["pSD.c"] - r.row("psd_overhang"))

        # wires between a row's diffusion and its rail, and the tallest diffusion that they pass.
        # A rail is wider than 0.3 um, so a wire that runs along it for over 1 um keeps M1.e.
        low = self.rail_inner["n"] + r["M1.e"]
        high = self.rail_inner["p"] - r["M1.e"]
        self.outer = {"n": (round(low, 3), round(low + r["M1.a"], 3)),
                      "p": (round(high - r["M1.a"], 3), round(high, 3))}
        self.outer_height = {
            "n": round(self.n_edge - (self.outer["n"][1] + r["M1.b"] + r["M1.c1"] - r["Cnt.c"]), 3),
            "p": round(self.outer["p"][0] - r["M1.b"] - r["M1.c1"] + r["Cnt.c"] - self.p_edge, 3)}

        # a Via1 landed anywhere on a signal pin keeps half a Metal1 space from the cell's sides
        self.pin_margin = self.snap(r["V1.a"] / 2 + max(r["V1.c"], r["V1.c1"]) + r["M1.b"] / 2)

    def snap(self, value):
        grid = self.rules["grid"]
        return round(math.ceil(round(value / grid, 6)) * grid, 3)

    def _box(self, x0, y0, x1, y1):
        d = self.rules.dbu
        return db.Box(d(round(min(x0, x1), 3)), d(round(min(y0, y1), 3)),
                      d(round(max(x0, x1), 3)), d(round(max(y0, y1), 3)))

    def _draw(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*self.rules.layer(layer))
        self.top.shapes(index).insert(self._box(x0, y0, x1, y1))

    # device columns

    def _check_gate(self, gate):
        r = self.rules
        for row, w, l in (("n", gate.wn, gate.ln), ("p", gate.wp, gate.lp)):
            if w == 0:
                continue
            if w < r["Act.a"]:
                raise LayoutError(f"{self.name} {gate.name}: {row}mos width {w} um is under Act.a {r['Act.a']} um")
            if w > self.max_width[row]:
                raise LayoutError(f"{self.name} {gate.name}: {row}mos width {w} um is over the {self.max_width[row]} um "
                                  f"that the row holds")
            if l < r["Gat.a"]:
                raise LayoutError(f"{self.name} {gate.name}: {row}mos length {l} um is under Gat.a {r['Gat.a']} um")
            try:
                r.dbu(w), r.dbu(l)
            except RuleError as error:
                raise LayoutError(f"{self.name} {gate.name}: {error}") from None
        if gate.wn == 0 and gate.wp == 0:
            raise LayoutError(f"{self.name} {gate.name}: gate has no device")

    def place(self, slots, start=None, end=0.0):
        """Places the columns left to right, at the least pitch that the rules allow, with the
        first diffusion at `start` or at the least margin from the left edge. A later call goes
        on to the right of the columns already placed and starts with a break, after which its
        first diffusion is at `start` or at the least space. The right edge is at least `end` past
        the centre of the last column."""
        r = self.rules
        contact_height = round(r["Cnt.a"] + 2 * r["Cnt.c"], 3)
        previous = self.placed[-1] if self.placed else None
        if previous is not None:
            if not slots or not isinstance(slots[0], Break):
                raise LayoutError(f"{self.name}: columns placed after others must start with a break")
        columns = [Column(slot) for slot in slots]
        for column in columns:
            if isinstance(column.slot, Gate):
                self._check_gate(column.slot)
            if column.slot.name:
                if column.slot.name in self.columns:
                    raise LayoutError(f"{self.name}: column {column.slot.name} is placed twice")
                self.columns[column.slot.name] = column

        # a shifted p contact leaves no room for a gate after it
        for i, column in enumerate(columns):
            slot = column.slot
            if not isinstance(slot, Diff) or not slot.shift:
                continue
            following = columns[i + 1].slot if i + 1 < len(columns) else None
            if not slot.contact or slot.p is None or not (following is None or isinstance(following, Break)):
                raise LayoutError(f"{self.name} {slot.name}: only a contacted p diffusion before a break or at the "
                                  f"end of the columns can shift its contact")
            if slot.shift < 0:
                raise LayoutError(f"{self.name} {slot.name}: shift {slot.shift} um is negative")
            try:
                r.dbu(slot.shift)
            except RuleError as error:
                raise LayoutError(f"{self.name} {slot.name}: {error}") from None

        # every device sits between two diffusion columns of its row
        for i, column in enumerate(columns):
            if not isinstance(column.slot, Gate):
                continue
            for row in "np":
                if not getattr(column.slot, "w" + row):
                    continue
                sides = [columns[j].slot for j in (i - 1, i + 1) if 0 <= j < len(columns)]
                if len(sides) < 2 or not all(isinstance(side, Diff) and getattr(side, row) for side in sides):
                    raise LayoutError(f"{self.name} {column.slot.name}: {row}mos lacks a diffusion on a side")

        # diffusion heights at each contact, from the gates beside it
        for i, column in enumerate(columns):
            if not isinstance(column.slot, Diff):
                continue
            for row in "np":
                if getattr(column.slot, row) is None:
                    continue
                widths = []
                for j in (i - 1, i + 1):
                    if 0 <= j < len(columns) and isinstance(columns[j].slot, Gate):
                        widths.append(getattr(columns[j].slot, "w" + row))
                if column.slot.contact:
                    widths.append(contact_height)
                elif len(set(widths)) > 1:
                    raise LayoutError(f"{self.name} {column.slot.name}: uncontacted {row} diffusion between unequal widths")
                column.heights[row] = max(widths)

        # x positions
        x = self.margin if start is None else max(self.margin, self.snap(start))
        for column in columns:
            slot = column.slot
            if isinstance(slot, Break):
                if not isinstance(previous, Column) or not isinstance(previous.slot, Diff):
                    raise LayoutError(f"{self.name}: a break must follow a diffusion column")
                x = previous.right + r["Act.b"]
                if start is not None and column is columns[0]:
                    x = max(x, self.snap(start))
                previous = "break"
                continue
            if isinstance(slot, Diff):
                half = r["Cnt.a"] / 2 if slot.contact else 0.0
                if isinstance(previous, Column) and isinstance(previous.slot, Gate):
                    centre = previous.right + self._gap(previous.slot, column) + half
                elif isinstance(previous, Column) and isinstance(previous.slot, Diff):
                    raise LayoutError(f"{self.name} {slot.name}: two diffusion columns without a gate or break")
                else:
                    centre = x + r["Cnt.c"] + half
                column.x = self.snap(centre)
                column.left = column.x - half - (r["Cnt.c"] if slot.contact else r["Gat.b"] / 2)
                column.right = column.x + half + (r["Cnt.c"] if slot.contact else r["Gat.b"] / 2) + slot.shift
                if not slot.contact:
                    column.left = column.right = column.x
            else:
                length = max(slot.ln, slot.lp)
                if previous.slot.contact:
                    left = previous.x + r["Cnt.a"] / 2 + self._gap(slot, previous)
                else:
                    left = previous.x + r["Gat.b"] / 2
                column.left = self.snap(left)
                column.right = round(column.left + length, 3)
                column.x = round(column.left + length / 2, 3)
            previous = column
        if not isinstance(previous, Column) or not isinstance(previous.slot, Diff) or not previous.slot.contact:
            raise LayoutError(f"{self.name}: the last column must be a contacted diffusion")

        site = r.row("site_width")
        right = max(previous.right + self.margin, previous.x + end)
        self.width = round(math.ceil(round(right / site, 6)) * site, 3)
        self.placed += columns
        self._draw_devices(columns)
        return self.width

    def _gap(self, gate, diff_column):
        """Space from a contact to a gate: larger where the diffusion widens beside the gate."""
        r = self.rules
        if not diff_column.slot.contact:
            return r["Gat.b"] / 2
        gap = r["Cnt.f"]
        for row in "np":
            w = getattr(gate, "w" + row)
            if w and diff_column.heights.get(row, 0) > w:
                gap = max(gap, r["Gat.d"] + r["Cnt.c"])
        return gap

    def _rows(self, row, width):
        """Bottom and top of a diffusion of this width, aligned to the channel between the rows."""
        if row == "n":
            return self.n_edge - width, self.n_edge
        return self.p_edge, self.p_edge + width

    def _draw_devices(self, columns):
        r = self.rules
        for index, column in enumerate(columns):
            slot = column.slot
            if isinstance(slot, Gate):
                left_diff, right_diff = columns[index - 1], columns[index + 1]
                for row in "np":
                    w, l = getattr(slot, "w" + row), getattr(slot, "l" + row)
                    if not w:
                        continue
                    y0, y1 = self._rows(row, w)
                    self._draw("Activ", left_diff.x, y0, right_diff.x, y1)
                    x0 = column.x - l / 2
                    self._draw("GatPoly", x0, y0 - r["Gat.c"], x0 + l, y1 + r["Gat.c"])
                if slot.wn and slot.wp:
                    l = min(slot.ln, slot.lp)
                    self._draw("GatPoly", column.x - l / 2, self.n_edge, column.x + l / 2, self.p_edge)
            elif isinstance(slot, Diff):
                for row in "np":
                    net = getattr(slot, row)
                    if net is None or not slot.contact:
                        continue
                    y0, y1 = self._rows(row, column.heights[row])
                    right = column.right - (slot.shift if row == "n" else 0.0)
                    self._draw("Activ", column.left, y0, right, y1)
                    column.metal[row] = self._contacts(row, column.contact_x(row), y0, y1, net)

    def _contacts(self, row, x, y0, y1, net):
        r = self.rules
        half = r["Cnt.a"] / 2
        low, high = y0 + r["Cnt.c"], y1 - r["Cnt.c"]
        supply = net == SUPPLIES[row]
        if not supply:
            if row == "n":
                low = max(low, self.rail_inner["n"] + r["M1.b"] + r["M1.c1"])
            else:
                high = min(high, self.rail_inner["p"] - r["M1.b"] - r["M1.c1"])
        pitch = r["Cnt.a"] + r["Cnt.b"]
        count = math.floor((high - low + r["Cnt.b"]) / pitch + 1e-9)
        if count < 1:
            raise LayoutError(f"{self.name}: no room for a contact on {net} at x = {x}")
        span = count * pitch - r["Cnt.b"]
        grid = r["grid"]
        start = round(low + math.floor(round((high - low - span) / 2 / grid, 6)) * grid, 3)
        for k in range(count):
            y = start + k * pitch
            self._draw("Cont", x - half, y, x + half, y + r["Cnt.a"])
        top, bottom = round(start + span + r["M1.c1"], 3), round(start - r["M1.c1"], 3)
        if supply:
            rail = self.rail_inner[row]
            self._draw("Metal1", x - half, rail, x + half, top if row == "n" else bottom)
        else:
            self._draw("Metal1", x - half, bottom, x + half, top)
        return bottom, top

    # wiring

    def x(self, name):
        try:
            return self.columns[name].x
        except KeyError:
            raise LayoutError(f"{self.name}: no column {name}") from None

    def strap(self, name):
        """Joins the n and p contacts of a diffusion column through the channel between the rows."""
        column = self.columns.get(name)
        if column is None or not isinstance(column.slot, Diff) or column.slot.n is None or column.slot.p is None:
            raise LayoutError(f"{self.name}: {name} is not a diffusion column in both rows")
        if column.slot.n != column.slot.p:
            raise LayoutError(f"{self.name} {name}: rows carry {column.slot.n} and {column.slot.p}")
        if column.slot.shift:
            raise LayoutError(f"{self.name} {name}: the p contact is shifted off the n contact")
        half = self.rules["Cnt.a"] / 2
        self._draw("Metal1", column.x - half, column.metal["n"][0], column.x + half, column.metal["p"][1])

    def _contacted(self, name, row):
        column = self.columns.get(name)
        if column is None or not isinstance(column.slot, Diff) or row not in column.metal:
            raise LayoutError(f"{self.name}: {name} has no contact in the {row} row")
        return column

    def rail_strap(self, name, row):
        """Joins a VDD contact in the n row, or a VSS contact in the p row, to its rail across the
        other row."""
        r = self.rules
        column = self._contacted(name, row)
        other = "p" if row == "n" else "n"
        net = getattr(column.slot, row)
        if net != SUPPLIES[other]:
            raise LayoutError(f"{self.name} {name}: {net} in the {row} row has no rail across the {other} row")
        x = column.contact_x(row)
        if other in column.metal and getattr(column.slot, other) != net:
            apart = round(abs(column.contact_x(other) - x) - r["Cnt.a"], 3)
            if apart < r["M1.b"]:
                raise LayoutError(f"{self.name} {name}: the {net} strap passes {apart} um from the "
                                  f"{getattr(column.slot, other)} contact, under M1.b {r['M1.b']} um")
        half = r["Cnt.a"] / 2
        bottom, top = column.metal[row]
        if row == "n":
            self._draw("Metal1", x - half, bottom, x + half, self.rail_inner["p"])
        else:
            self._draw("Metal1", x - half, self.rail_inner["n"], x + half, top)

    def lengthen(self, name, row):
        """Lengthens a contact's Metal1 toward its rail until it alone meets M1.d."""
        r = self.rules
        column = self._contacted(name, row)
        bottom, top = column.metal[row]
        need = self.snap(r["M1.d"] / r["Cnt.a"])
        if round(top - bottom, 3) >= need:
            return
        if row == "n":
            bottom = round(top - need, 3)
        else:
            top = round(bottom + need, 3)
        if bottom < self.outer["n"][0] or top > self.outer["p"][1]:
            raise LayoutError(f"{self.name} {name}: no room toward the rail for the Metal1 area of the {row} contact")
        x = column.contact_x(row)
        half = r["Cnt.a"] / 2
        self._draw("Metal1", x - half, bottom, x + half, top)
        column.metal[row] = (bottom, top)

    def outer_wire(self, row, first, second):
        """Joins the contacts of two columns in a row on Metal1 run between the row's diffusion and
        its rail. Every other contact that the wire passes must sit on a diffusion short enough to
        clear it by M1.b."""
        r = self.rules
        ends = [self._contacted(name, row) for name in (first, second)]
        nets = {getattr(column.slot, row) for column in ends}
        if len(nets) != 1:
            raise LayoutError(f"{self.name}: {first} and {second} carry {sorted(nets)} in the {row} row")
        net = nets.pop()
        x0, x1 = sorted(column.contact_x(row) for column in ends)
        other = "p" if row == "n" else "n"
        reach = r["Cnt.a"] + r["M1.b"]
        limit = self.outer_height[row]
        for column in self.placed:
            slot = column.slot
            if not isinstance(slot, Diff) or any(column is end for end in ends):
                continue

            # a supply contact of this row, or one of the other row that is strapped across it
            for side in (row, other):
                if side in column.metal and getattr(slot, side) == SUPPLIES[row] \
                        and x0 - reach < column.contact_x(side) < x1 + reach:
                    raise LayoutError(f"{self.name}: the {net} wire crosses the {SUPPLIES[row]} strap of {slot.name}")

            if row not in column.metal or getattr(slot, row) == net:
                continue
            if not x0 - reach < column.contact_x(row) < x1 + reach:
                continue
            if column.heights[row] > limit:
                raise LayoutError(f"{self.name} {slot.name}: the {row} diffusion is {column.heights[row]} um wide, over the "
                                  f"{limit} um that clears the {net} wire beside the rail")
            bottom, top = column.metal[row]
            if (row == "n" and bottom < self.outer["n"][1] + r["M1.b"]) or (row == "p" and top > self.outer["p"][0] - r["M1.b"]):
                raise LayoutError(f"{self.name} {slot.name}: the {row} contact's Metal1 comes within M1.b of the {net} wire")

        y0, y1 = self.outer[row]
        half = r["Cnt.a"] / 2
        self._draw("Metal1", x0 - half, y0, x1 + half, y1)
        for column in ends:
            x = column.contact_x(row)
            bottom, top = column.metal[row]
            if row == "n":
                self._draw("Metal1", x - half, y0, x + half, bottom)
            else:
                self._draw("Metal1", x - half, top, x + half, y1)

    def gate_contact(self, gates, x, track, endcap="x"):
        """A poly contact on the track at x, with a poly bar to each gate. The Metal1 endcaps of
        the contact are on its left and right, or with `endcap` "y" above and below it."""
        r = self.rules
        y = self.tracks[track]
        x = self.snap(x)
        pad = r["Cnt.a"] / 2 + r["Cnt.d"]
        half = r["Cnt.a"] / 2
        nets = {self.columns[g].slot.net for g in gates}
        if len(nets) != 1:
            raise LayoutError(f"{self.name}: gates {gates} carry {sorted(nets)}")
        net = nets.pop()
        left = min([x - pad] + [self.columns[g].left for g in gates])
        right = max([x + pad] + [self.columns[g].right for g in gates])
        for column in self.placed:
            slot = column.slot
            if isinstance(slot, Gate) and slot.net != net \
                    and round(column.left - right, 3) < r["Gat.b"] and round(left - column.right, 3) < r["Gat.b"]:
                raise LayoutError(f"{self.name}: the poly bar of {net} on track {track} reaches gate {slot.name} ({slot.net})")
        self._draw("GatPoly", left, y - pad, right, y + pad)
        self._draw("Cont", x - half, y - half, x + half, y + half)
        if endcap == "x":
            self._draw("Metal1", x - half - r["M1.c1"], y - half, x + half + r["M1.c1"], y + half)
        elif endcap == "y":
            self._draw("Metal1", x - half, y - half - r["M1.c1"], x + half, y + half + r["M1.c1"])
        else:
            raise LayoutError(f"{self.name}: endcap {endcap!r} is neither x nor y")
        return x, y

    def clear_of(self, gate):
        """Least x of a poly contact to the right of a gate that its pad can't touch."""
        r = self.rules
        return self.snap(self.columns[gate].right + r["Gat.b"] + r["Cnt.d"] + r["Cnt.a"] / 2)

    def wire(self, track, x0, x1):
        """Metal1 along a track between two x positions."""
        r = self.rules
        y = self.tracks[track]
        half = r["M1.a"] / 2
        self._draw("Metal1", min(x0, x1) - half, y - half, max(x0, x1) + half, y + half)

    def metal(self, x0, y0, x1, y1):
        self._draw("Metal1", x0, y0, x1, y1)

    def pin(self, net, x0, y0, x1, y1):
        """Pin shape over Metal1, with its label at the centre."""
        self._draw("Metal1", x0, y0, x1, y1)
        self._draw("Metal1.pin", x0, y0, x1, y1)
        return self._label(net, (x0 + x1) / 2, (y0 + y1) / 2)

    def signal_pin(self, net, x0, y0, x1, y1):
        """A pin kept pin_margin inside both sides of the cell."""
        if self.width is None:
            raise LayoutError(f"{self.name}: place the columns before the pins")
        if round(x0, 3) < self.pin_margin or round(x1, 3) > round(self.width - self.pin_margin, 3):
            raise LayoutError(f"{self.name}: pin {net} from x = {round(x0, 3)} to {round(x1, 3)} um comes within "
                              f"{self.pin_margin} um of a side")
        if round(x1 - x0, 3) <= 0 or round(y1 - y0, 3) <= 0:
            raise LayoutError(f"{self.name}: pin {net} is empty")
        self.signal_labels.append((net, *self.pin(net, x0, y0, x1, y1)))

    def _label(self, net, x, y):
        index = self.layout.layer(*self.rules.layer("Metal1.text"))
        d = self.rules.dbu
        x, y = self.snap(x), self.snap(y)
        self.top.shapes(index).insert(db.Text(net, d(x), d(y)))
        return x, y

    # frame

    def frame(self):
        """Rails, ties under them, NWell, pSD and the boundary, as the kit's cells have them."""
        if self.width is None:
            raise LayoutError(f"{self.name}: place the columns before the frame")
        r = self.rules
        width, height = self.width, self.height
        half_rail = r.row("rail_width") / 2
        half_tie = r.row("tie_width") / 2
        well = r.row("nwell_overhang")
        implant = r.row("psd_overhang")

        self._draw("prBoundary", 0, 0, width, height)
        for y, net in ((0, "VSS"), (height, "VDD")):
            self.pin(net, 0, y - half_rail, width, y + half_rail)
            self._draw("Activ", 0, y - half_tie, width, y + half_tie)
            x = r.row("tie_offset")
            while x + r["Cnt.a"] + r.row("tie_offset") <= width + 1e-9:
                self._draw("Cont", x, y - r["Cnt.a"] / 2, x + r["Cnt.a"], y + r["Cnt.a"] / 2)
                x = round(x + r.row("tie_pitch"), 3)
        self._draw("pSD", -implant, -r.row("tie_psd_half_height"), width + implant, r.row("tie_psd_half_height"))
        self._draw("pSD", -implant, r.row("psd_bottom"), width + implant, r.row("psd_top"))
        self._draw("NWell", -well, r.row("nwell_bottom"), width + well, r.row("nwell_top"))

    def merged(self):
        """Merges each layer's shapes into polygons, as a finished cell is written, and checks
        the least areas and the metal of the signal pins."""
        texts = {self.layout.layer(*self.rules.layer(name)) for name in self.rules.layers if name.endswith(".text")}
        for index in self.layout.layer_indexes():
            if index in texts:
                continue
            shapes = self.top.shapes(index)
            region = db.Region(shapes)
            region.merge()
            shapes.clear()
            shapes.insert(region)
        self._check_areas()
        self._check_signal_metal()

    def _region(self, layer):
        return db.Region(self.top.shapes(self.layout.layer(*self.rules.layer(layer)))).merged()

    def _place_of(self, box):
        return f"({round(box.left * self.layout.dbu, 3)}, {round(box.bottom * self.layout.dbu, 3)})"

    def _check_areas(self):
        r = self.rules
        square = self.layout.dbu ** 2
        for layer, rule in (("Metal1", "M1.d"), ("GatPoly", "Gat.e")):
            least = round(r[rule] / square)
            for polygon in self._region(layer).each():
                if polygon.area() < least:
                    raise LayoutError(f"{self.name}: {layer} at {self._place_of(polygon.bbox())} has an area of "
                                      f"{round(polygon.area() * square, 6)} um2, under {rule} {r[rule]} um2")

    def _check_signal_metal(self):
        """The LEF turns the Metal1 off a pin shape into an obstruction, so all the metal joined
        to a signal pin keeps pin_margin from both sides, as the pin does."""
        if not self.signal_labels:
            return
        d = self.rules.dbu
        low, high = d(self.pin_margin), d(round(self.width - self.pin_margin, 3))
        metal = list(self._region("Metal1").each())
        for net, x, y in self.signal_labels:
            point = db.Point(d(x), d(y))
            for polygon in metal:
                box = polygon.bbox()
                if polygon.inside(point) and (box.left < low or box.right > high):
                    raise LayoutError(f"{self.name}: the Metal1 of pin {net} spans x = "
                                      f"{round(box.left * self.layout.dbu, 3)} to {round(box.right * self.layout.dbu, 3)} um, "
                                      f"within {self.pin_margin} um of a side")

    def write(self, path):
        self.merged()
        self.layout.write(str(path))
