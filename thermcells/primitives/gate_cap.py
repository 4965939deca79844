"""Gate capacitor: a MIM unit over a PMOS gate at every place of a common-centroid grid, to vdd, in an nwell ring."""

from __future__ import annotations

from dataclasses import dataclass

from ..geometry import Rect, centred, nm, snap
from ..magic import Drawing
from ..spice import KIT_PREFIX, Subcircuit
from . import mos
from .common import ParameterError, claim, length, pattern_tag, tag
from .current_mirror import LATCH_UP_NM, ROW_GAP_NM, draw_in_ring
from .mim_array import (ARRAY_GAP, BAND, CAPM_INSET, DUMMY, PLATE_EXTRA, SIDE_UM, STRIP_END, TOP_LINE, TOP_PITCH,
                        TOP_PLATE, UNIT_GAP, VIA2_OFFSET, VIA4, Grid, grid_roles, parse)
from .taps import CUT_NM, STYLES

MIM = "cap_mim_m3_1"
PFET = "pfet_g5v0d10v5"
SUPPLY = "vdd"
# the kit's g5v0d10v5 models stop at L 20 um
GATE_L_UM = 20.0

# The first capacitor's gates meet a bus above each row and a trunk on the left, the second's a bus below and a
# trunk on the right; the bus climbs to the metal 4 trunk through vias stepped away from the row.
SIDES = ("top", "bottom")
VIA_STEP_NM = mos.VIA_PAD_NM + 200
VIA_NM = 400
PLATE_VIA_NM = 500


@dataclass(frozen=True)
class GateCapParameters(Grid):
    unit: float
    gate_w: float
    gate_l: float
    pattern: str
    ring_width: float = 0.5

    def __post_init__(self):
        owner = "gate_cap"
        length(owner, "unit", self.unit, 0.0, step_nm=10)
        if not SIDE_UM[0] <= self.unit <= SIDE_UM[1]:
            raise ParameterError(f"{owner}: sky130 has no {MIM} of {self.unit} um a side; "
                                 f"its units span {SIDE_UM[0]:g} to {SIDE_UM[1]:g} um")
        length(owner, "gate_w", self.gate_w, 0.42, step_nm=10)
        length(owner, "gate_l", self.gate_l, 0.5, step_nm=10)
        if self.gate_l > GATE_L_UM:
            raise ParameterError(f"{owner}: the kit's g5v0d10v5 models stop at L {GATE_L_UM:g} um, not {self.gate_l}")
        mos.check(owner, PFET, nm(self.gate_w), nm(self.gate_l))
        rows = parse(owner, self.pattern)
        length(owner, "ring_width", self.ring_width, 0.41, step_nm=10)

        # The transistors are matched row by row, so the rows, and not only the columns, end in dummies.
        if not all(row[0] == DUMMY == row[-1] for row in rows):
            raise ParameterError(f"{owner}: not every row of the pattern {self.pattern!r} has a dummy ({DUMMY}) at "
                                 f"both ends, which its PMOS rows need")
        count = len(set(self.pattern) - {DUMMY, "/"})
        if count > len(SIDES):
            raise ParameterError(f"{owner}: a row has gate buses for {len(SIDES)} capacitors, not {count}")

        # the PMOS under its unit
        side, width, gate = nm(self.unit), nm(self.gate_w), nm(self.gate_l)
        least = TOP_PITCH * (count + 1) + TOP_PLATE[0] - TOP_PLATE[1]
        if side < least:
            raise ParameterError(f"{owner}: a {self.unit:g} um unit leaves no room for the metal 5 lines of "
                                 f"{count} capacitors over a row; {count} take at least {least / 1000:g} um")
        if gate + 2 * (mos.STRIP_GAP_NM + mos.STRIP_NM) > side:
            raise ParameterError(f"{owner}: a PMOS of L {self.gate_l:g} um with its source and drain strips is wider "
                                 f"than the {self.unit:g} um unit over it")
        if width < 2 * mos.LINE_MARGIN_NM + mos.LINE_NM:
            raise ParameterError(f"{owner}: a PMOS of W {self.gate_w:g} um has no room for its vdd line; "
                                 f"W must be at least {(2 * mos.LINE_MARGIN_NM + mos.LINE_NM) / 1000:g} um")
        pitch = side + PLATE_EXTRA[1] + UNIT_GAP
        if pitch - 2 * mos.Row.reach_of(PFET, width) < ROW_GAP_NM:
            most = pitch - ROW_GAP_NM - 2 * (mos.Row.reach_of(PFET, width) - width // 2)
            raise ParameterError(f"{owner}: a PMOS of W {self.gate_w:g} um leaves no room for a well tie between "
                                 f"rows of {self.unit:g} um units; W may be at most {most / 1000:g} um")
        for name in ("unit", "gate_w", "gate_l"):
            object.__setattr__(self, name, float(getattr(self, name)))

    @property
    def name(self) -> str:
        return (f"gate_cap_{tag(self.unit)}_p{tag(self.gate_w)}x{tag(self.gate_l)}_{self.sizes}_"
                f"{pattern_tag(self.pattern)}_w{tag(self.ring_width)}")


class GateCap:
    def __init__(self, parameters: GateCapParameters):
        self.parameters = parameters
        self.name = claim(parameters)
        self.capacitors = parameters.capacitors

    def roles(self) -> dict[tuple[int, int], str]:
        return grid_roles(self.parameters.rows)

    def ports(self) -> list[str]:
        return [f"{letter.lower()}t" for letter in self.capacitors] + [SUPPLY]

    def subcircuit(self) -> Subcircuit:
        """Each place: the MIM unit, top plate on the capacitor and bottom plate on vdd, over a PMOS whose gate
        is the capacitor and whose source, drain and well are vdd. A dummy has every terminal on vdd."""
        p = self.parameters
        circuit = Subcircuit(self.name, self.ports())
        side = f"{p.unit:g}"
        for (column, row), role in sorted(self.roles().items(), key=lambda item: (item[0][1], item[0][0])):
            net = SUPPLY if role == DUMMY else f"{role.lower()}t"
            prefix = "D" if role == DUMMY else "C"
            circuit.instance(f"{prefix}_c{column}r{row}", [net, SUPPLY], KIT_PREFIX + MIM, w=side, l=side)
            circuit.instance(f"{prefix}M_c{column}r{row}", [SUPPLY, net, SUPPLY, SUPPLY], KIT_PREFIX + PFET,
                             w=f"{p.gate_w:g}", l=f"{p.gate_l:g}")
        return circuit

    def drawing(self) -> Drawing:
        drawing = Drawing(self.name)
        draw_in_ring(drawing, lambda dx, dy: Grid(self, dx, dy), "nwell", SUPPLY, self.parameters.ring_width)
        return drawing


def farthest(low: int, high: int, taps: list[int]) -> int:
    """How far the point of [low, high] that lies farthest from the tap lines is from the nearest one."""
    taps = sorted(taps)
    points = [low, high] + [(a + b) // 2 for a, b in zip(taps, taps[1:]) if low < (a + b) // 2 < high]
    return max(min(abs(point - tap) for tap in taps) for point in points)


def well_ties(rows: list[mos.Row], inner: Rect, ring_width: int) -> tuple[int, ...]:
    """Well ties in the gaps between rows, in mirrored pairs, until every diffusion lies within LATCH_UP_NM of
    the contacts of a tap.

    current_mirror.well_ties judges only the two edges of a row's diffusion, and a gate this wide can have its
    middle out of reach while both edges are near a tap, so the whole span is judged here.
    """
    gaps = [snap((low.top + high.bottom) // 2) for low, high in zip(rows, rows[1:])]
    ring = [inner.y0 - ring_width // 2, inner.y1 + ring_width // 2]
    chosen: set[int] = set()

    def reach(index: int, extra: set[int] = frozenset()) -> int:
        row = rows[index]
        taps = ring + [gaps[gap] for gap in chosen | extra]
        return farthest(row.y - row.width // 2, row.y + row.width // 2, taps)

    while True:
        far = next((index for index in range(len(rows)) if reach(index) > LATCH_UP_NM), None)
        if far is None:
            return tuple(sorted(gaps[gap] for gap in chosen))
        options = [{gap, len(gaps) - 1 - gap} for gap in (far - 1, far) if 0 <= gap < len(gaps) and gap not in chosen]
        if not options:
            raise ParameterError(f"row {far} of the gate capacitor lies more than {LATCH_UP_NM / 1000:g} um from any "
                                 f"tap, even with well ties beside it")
        chosen |= min(options, key=lambda option: reach(far, option))


class Grid:
    """The places of a gate capacitor, the lower left corner of the inner box at (dx, dy), with what draw_in_ring
    asks of a block: inner() and draw().

    Each place has a MIM unit as mim_array draws it and, centred under its capm, a PMOS of a mos.Row. Each row
    has one vdd line in metal 2 across the channels, which takes the strips through via 1 and the bottom plates
    through via 2 and runs on to the ring at both ends.
    """

    def __init__(self, cell: GateCap, dx: int, dy: int):
        p = cell.parameters
        self.parameters, self.capacitors = p, cell.capacitors
        self.roles = cell.roles()
        self.side = nm(p.unit)
        self.pitch = (self.side + PLATE_EXTRA[0] + UNIT_GAP, self.side + PLATE_EXTRA[1] + UNIT_GAP)
        self.columns, self.row_count = len(p.rows[0]), len(p.rows)
        room = ARRAY_GAP + BAND + ARRAY_GAP
        self.x0, self.y0 = dx + room, dy + ARRAY_GAP
        width = self.columns * self.pitch[0] - UNIT_GAP
        height = self.row_count * self.pitch[1] - UNIT_GAP
        self.box = Rect(dx, dy, self.x0 + width + room, self.y0 + height + ARRAY_GAP)
        self.reach = (dx + ARRAY_GAP, self.box.x1 - ARRAY_GAP)

        sides = {f"{letter.lower()}t": side for letter, side in zip(self.capacitors, SIDES)}
        self.rows = []
        for row in range(self.row_count):
            fingers = []
            for column in range(self.columns):
                role = self.roles[column, row]
                if role == DUMMY:
                    fingers.append(mos.Finger(f"DM_c{column}r{row}", SUPPLY, SUPPLY, SUPPLY, dummy=True))
                else:
                    fingers.append(mos.Finger(f"CM_c{column}r{row}", f"{role.lower()}t", SUPPLY, SUPPLY))
            x, y = self.centre(0, row)
            self.rows.append(mos.Row(PFET, nm(p.gate_w), nm(p.gate_l), fingers, x, y, sides, self.pitch[0]))
        self.ties = well_ties(self.rows, self.box, nm(p.ring_width))

    def corner(self, column: int, row: int) -> tuple[int, int]:
        """The lower left corner of a unit's metal 3 bottom plate."""
        return self.x0 + column * self.pitch[0], self.y0 + row * self.pitch[1]

    def centre(self, column: int, row: int) -> tuple[int, int]:
        x, y = self.corner(column, row)
        return x + CAPM_INSET + self.side // 2, y + CAPM_INSET + self.side // 2

    def inner(self) -> Rect:
        return self.box

    def trunk(self, index: int) -> tuple[int, int]:
        """Left and right edge of the index-th capacitor's metal 4 trunk, the first on the left."""
        if index == 0:
            return self.reach[0], self.reach[0] + BAND
        return self.reach[1] - BAND, self.reach[1]

    def draw(self, drawing: Drawing, ring, ring_width: int) -> Rect:
        p, side, inner = self.parameters, self.side, self.box
        half_line = mos.LINE_NM // 2

        # units, then the transistors under them
        for (column, row), role in sorted(self.roles.items()):
            x, y = self.corner(column, row)
            prefix = "D" if role == DUMMY else "C"
            drawing.device(f"sky130_fd_pr__{MIM}", f"{prefix}_c{column}r{row}", x, y,
                           {"w": f"{p.unit:g}", "l": f"{p.unit:g}", "nx": 1, "ny": 1})
        for row in self.rows:
            row.draw(drawing, self.reach)

        # bottom plates onto the vdd line, and the line out to the ring
        for row_index, row in enumerate(self.rows):
            y = row.line_y[SUPPLY]
            for column in range(self.columns):
                x = self.corner(column, row_index)[0] + side + VIA2_OFFSET
                drawing.paint("via2", Rect(x, y - PLATE_VIA_NM // 2, x + PLATE_VIA_NM, y + PLATE_VIA_NM // 2))
            ends = (inner.x0 - ring_width // 2, inner.x1 + ring_width // 2)
            drawing.paint("met2", Rect(ends[0], y - half_line, ends[1], y + half_line))
            for x in ends:
                drawing.paint("via1", centred(x, y, mos.VIA_PAD_NM, mos.VIA_PAD_NM))

        # dummies: metal 4 from 1 um inside the top plate across to the bottom plate's strip
        for (column, row), role in sorted(self.roles.items()):
            if role == DUMMY:
                x, y = self.corner(column, row)
                drawing.paint("met4", Rect(x + side + TOP_PLATE[1] - 1000, y + TOP_PLATE[0],
                                           x + side + STRIP_END, y + side + TOP_PLATE[1]))

        outer = ring.paint(drawing, inner)

        # well ties across the array, in li and metal 1 to the ring
        tap, contact, _ = STYLES[ring.parameters.style]
        for y in self.ties:
            drawing.paint(tap, Rect(inner.x0 + mos.TIE_CLEAR_NM, y - mos.TIE_NM // 2,
                                    inner.x1 - mos.TIE_CLEAR_NM, y + mos.TIE_NM // 2))
            cuts = Rect(inner.x0 + mos.TIE_CLEAR_NM + 200, y - CUT_NM // 2,
                        inner.x1 - mos.TIE_CLEAR_NM - 200, y + CUT_NM // 2)
            drawing.paint(contact, cuts)
            drawing.paint("mcon", cuts)
            for layer in ("li", "met1"):
                drawing.paint(layer, Rect(inner.x0, y - mos.TIE_NM // 2, inner.x1, y + mos.TIE_NM // 2))

        # top plates on a metal 5 line over each row, gates up from their bus, both to the capacitor's trunk
        count = len(self.capacitors)
        top_span = side - TOP_PLATE[0] + TOP_PLATE[1]
        tracks = [snap(TOP_PLATE[0] + (index + 1) * top_span // (count + 1)) for index in range(count)]
        for index, letter in enumerate(self.capacitors):
            net = f"{letter.lower()}t"
            left, right = self.trunk(index)
            middle = (left + right) // 2
            outside = left if index == 0 else right
            toward = 1 if index == 0 else -1
            low, high = [], []
            for row_index, row in enumerate(self.rows):
                units = [column for column in range(self.columns) if self.roles[column, row_index] == letter]
                if not units:
                    continue
                line = self.corner(0, row_index)[1] + CAPM_INSET + tracks[index]
                for column in units:
                    drawing.paint("via4", centred(self.centre(column, row_index)[0], line, VIA4, VIA4))
                drawing.paint("via4", centred(middle, line, VIA4, VIA4))
                far = self.centre(max(units) if toward == 1 else min(units), row_index)[0] + toward * TOP_LINE // 2
                drawing.paint("met5", Rect(min(outside, far), line - TOP_LINE // 2,
                                           max(outside, far), line + TOP_LINE // 2))

                bus = row.bus_y[SIDES[index]]
                step = VIA_STEP_NM if SIDES[index] == "top" else -VIA_STEP_NM
                drawing.paint("via1", centred(middle, bus, mos.VIA_PAD_NM, mos.VIA_PAD_NM))
                drawing.paint("met2", Rect(middle - VIA_NM // 2, min(bus, bus + step) - VIA_NM // 2,
                                           middle + VIA_NM // 2, max(bus, bus + step) + VIA_NM // 2))
                drawing.paint("via2", centred(middle, bus + step, VIA_NM, VIA_NM))
                drawing.paint("met3", Rect(middle - VIA_NM // 2, min(bus + step, bus + 2 * step) - VIA_NM // 2,
                                           middle + VIA_NM // 2, max(bus + step, bus + 2 * step) + VIA_NM // 2))
                drawing.paint("via3", centred(middle, bus + 2 * step, VIA_NM, VIA_NM))
                low += [line - TOP_LINE // 2, bus + 2 * step - VIA_NM // 2, bus - VIA_NM // 2]
                high += [line + TOP_LINE // 2, bus + 2 * step + VIA_NM // 2, bus + VIA_NM // 2]
            drawing.paint("met4", Rect(left, min(low), right, max(high)))
            drawing.port(net, "met4", Rect(left, max(high) - TOP_LINE, right, max(high)))
        return outer
