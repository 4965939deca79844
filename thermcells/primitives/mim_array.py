"""MIM capacitor array: square cap_mim_m3_1 units on a grid in common centroid, dummies at the ends, a psub guard ring."""

from __future__ import annotations

import string
from dataclasses import dataclass

from ..geometry import Rect, centred, nm, snap
from ..magic import Drawing
from ..spice import KIT_PREFIX, Subcircuit
from .common import ParameterError, claim, length, pattern_tag, tag
from .guard_ring import GuardRing, GuardRingParameters

DEVICE = "cap_mim_m3_1"
DUMMY = "D"
SIDE_UM = (2.0, 30.0)

# The generator's unit of side w, in nm from the lower left corner of its metal 3 bottom plate: the plate is
# w + 1.86 by w + 0.4, capm starts 0.2 in, the top plate's metal 4 covers w - 0.39 from 0.395 in, and a metal 4
# strip on the bottom plate runs up the right edge, ending 0.02 um short of it. Units are spaced as the generator
# spaces its own arrays.
PLATE_EXTRA = (1860, 400)
CAPM_INSET = 200
TOP_PLATE = (395, 5)
STRIP_END = 1840
UNIT_GAP = 1200

# Top plates are joined by a metal 5 line over each row, bottom plates by a metal 2 line under it, with vias
# only on the units of the line's own capacitor. The trunks stand beside the array, top in metal 4 and bottom
# in metal 1, so that lines of another capacitor cross them on other layers.
TOP_LINE, TOP_PITCH = 1600, 3200
VIA4 = 1180
BOTTOM_LINE, BOTTOM_PITCH = 500, 640
VIA2_OFFSET = 600
LINE_END = 100
BAND, BAND_GAP = 2000, 1000
BOTTOM_TRUNK = 1000
STUB, STUB_GAP = 1200, 1000
ARRAY_GAP = 1500

def parse(owner: str, pattern) -> list[str]:
    """The pattern's rows, top row first, refused unless every rule of a matched array holds."""
    if not isinstance(pattern, str):
        raise ParameterError(f"{owner}: pattern must be a string of rows separated by '/', not {pattern!r}")
    if not pattern.replace("/", ""):
        raise ParameterError(f"{owner}: the pattern is empty")
    rows = pattern.split("/")
    for index, row in enumerate(rows):
        if not row:
            raise ParameterError(f"{owner}: row {index + 1} of the pattern {pattern!r} is empty")
        unknown = sorted(set(row) - set(string.ascii_uppercase))
        if unknown:
            raise ParameterError(f"{owner}: unknown letter {unknown[0]!r} in the pattern {pattern!r}; "
                                 f"capacitors are upper-case letters and {DUMMY} is a dummy")
    if len({len(row) for row in rows}) > 1:
        raise ParameterError(f"{owner}: the rows of the pattern {pattern!r} differ in length "
                             f"({', '.join(str(len(row)) for row in rows)})")
    if not set(pattern) - {DUMMY, "/"}:
        raise ParameterError(f"{owner}: the pattern {pattern!r} holds no capacitor, only dummies")

    columns = ["".join(row[index] for row in rows) for index in range(len(rows[0]))]
    if not all(line[0] == DUMMY == line[-1] for line in rows) and not all(line[0] == DUMMY == line[-1] for line in columns):
        raise ParameterError(f"{owner}: in the pattern {pattern!r} neither every row nor every column "
                             f"has a dummy ({DUMMY}) at both ends")

    # units counted from the middle, doubled, so that the centre is 0 in whole numbers
    width, height = len(rows[0]), len(rows)
    for letter in sorted(set(pattern) - {DUMMY, "/"}):
        places = [(column, row) for row, line in enumerate(rows) for column, found in enumerate(line) if found == letter]
        x = sum(2 * column - (width - 1) for column, _ in places)
        y = sum(2 * row - (height - 1) for _, row in places)
        if x or y:
            centre = f"column {(width - 1) / 2:g}, row {(height - 1) / 2:g}"
            found = f"column {x / len(places) / 2 + (width - 1) / 2:g}, row {y / len(places) / 2 + (height - 1) / 2:g}"
            raise ParameterError(f"{owner}: capacitor {letter} of the pattern {pattern!r} is not common centroid: "
                                 f"its units centre on {found}, not on the array centre ({centre}, counted from 0 "
                                 f"at the top left)")
    return rows


class Grid:
    """The rows, capacitor letters and size tag of a parameter set that holds a pattern."""

    @property
    def rows(self) -> list[str]:
        """Top row first."""
        return self.pattern.split("/")

    @property
    def capacitors(self) -> list[str]:
        return sorted(set(self.pattern) - {DUMMY, "/"})

    @property
    def sizes(self) -> str:
        """Capacitors and units, as 2x8 for two of eight units each, or a1b4."""
        counts = [self.pattern.count(letter) for letter in self.capacitors]
        if len(set(counts)) == 1:
            return f"{len(counts)}x{counts[0]}"
        return "".join(f"{letter.lower()}{count}" for letter, count in zip(self.capacitors, counts))


def grid_roles(rows: list[str]) -> dict[tuple[int, int], str]:
    """The letter of every (column, row) of the grid, row 0 at the bottom."""
    return {(column, len(rows) - 1 - index): letter for index, line in enumerate(rows) for column, letter in enumerate(line)}


@dataclass(frozen=True)
class MimArrayParameters(Grid):
    unit: float
    pattern: str
    ring_width: float = 0.5

    def __post_init__(self):
        owner = "mim_array"
        length(owner, "unit", self.unit, 0.0, step_nm=10)
        if not SIDE_UM[0] <= self.unit <= SIDE_UM[1]:
            raise ParameterError(f"{owner}: sky130 has no {DEVICE} of {self.unit} um a side; "
                                 f"its units span {SIDE_UM[0]:g} to {SIDE_UM[1]:g} um")
        parse(owner, self.pattern)
        length(owner, "ring_width", self.ring_width, 0.41, step_nm=10)

        count = len(set(self.pattern) - {DUMMY, "/"})
        least = TOP_PITCH * (count + 1) + TOP_PLATE[0] - TOP_PLATE[1]
        if nm(self.unit) < least or (nm(self.unit) + PLATE_EXTRA[1]) // (count + 2) < BOTTOM_PITCH:
            raise ParameterError(f"{owner}: a {self.unit:g} um unit leaves no room for the metal 5 lines of "
                                 f"{count} capacitors over a row; {count} take at least {least / 1000:g} um")
        object.__setattr__(self, "unit", float(self.unit))

    @property
    def name(self) -> str:
        return f"mim_array_{tag(self.unit)}_{self.sizes}_{pattern_tag(self.pattern)}_w{tag(self.ring_width)}"


class MimArray:
    def __init__(self, parameters: MimArrayParameters):
        self.parameters = parameters
        self.name = claim(parameters)
        self.capacitors = parameters.capacitors

    def roles(self) -> dict[tuple[int, int], str]:
        return grid_roles(self.parameters.rows)

    def ports(self) -> list[str]:
        return [f"{letter.lower()}{plate}" for letter in self.capacitors for plate in "tb"] + ["vss"]

    def subcircuit(self) -> Subcircuit:
        circuit = Subcircuit(self.name, self.ports())
        side = f"{self.parameters.unit:g}"
        for (column, row), role in sorted(self.roles().items(), key=lambda item: (item[0][1], item[0][0])):
            if role == DUMMY:
                circuit.instance(f"D_c{column}r{row}", ["vss", "vss"], KIT_PREFIX + DEVICE, w=side, l=side)
            else:
                letter = role.lower()
                circuit.instance(f"C_c{column}r{row}", [f"{letter}t", f"{letter}b"], KIT_PREFIX + DEVICE, w=side, l=side)
        return circuit

    def drawing(self) -> Drawing:
        p = self.parameters
        side = nm(p.unit)
        plate_width, plate_height = side + PLATE_EXTRA[0], side + PLATE_EXTRA[1]
        pitch_x, pitch_y = plate_width + UNIT_GAP, plate_height + UNIT_GAP
        roles = self.roles()
        columns, rows = len(p.rows[0]), len(p.rows)
        count = len(self.capacitors)
        ring_width = nm(p.ring_width)
        half = BOTTOM_LINE // 2
        drawing = Drawing(self.name)

        # floor plan: ring, vss stubs, trunk bands, the array, and the same on the right
        bands = (count + 1) // 2
        side_room = STUB + STUB_GAP + bands * BAND + (bands - 1) * BAND_GAP + ARRAY_GAP
        x0, y0 = ring_width + side_room, ring_width + ARRAY_GAP
        array_width, array_height = columns * pitch_x - UNIT_GAP, rows * pitch_y - UNIT_GAP
        inner = Rect(ring_width, ring_width, x0 + array_width + side_room, y0 + array_height + ARRAY_GAP)

        def corner(column: int, row: int) -> tuple[int, int]:
            return x0 + column * pitch_x, y0 + row * pitch_y

        for (column, row), role in sorted(roles.items()):
            x, y = corner(column, row)
            drawing.device(f"sky130_fd_pr__{DEVICE}", f"C_c{column}r{row}", x, y,
                           {"w": f"{p.unit:g}", "l": f"{p.unit:g}", "nx": 1, "ny": 1})

        # line tracks in a row: metal 5 spread over the top plate, metal 2 over the bottom plate, vss last
        top_span = side - TOP_PLATE[0] + TOP_PLATE[1]
        top_tracks = [snap(TOP_PLATE[0] + (index + 1) * top_span // (count + 1)) for index in range(count)]
        bottom_tracks = [snap((index + 1) * plate_height // (count + 2)) for index in range(count + 1)]

        def band(index: int) -> tuple[int, int, int]:
            """Left and right edge of the index-th capacitor's trunks, and the edge that faces away from the array.

            A and every second one after it stand on the left, the others on the right.
            """
            step = (index // 2) * (BAND + BAND_GAP)
            if index % 2 == 0:
                right = x0 - ARRAY_GAP - step
                return right - BAND, right, right - BAND
            left = x0 + array_width + ARRAY_GAP + step
            return left, left + BAND, left + BAND

        def span(x_from: int, x_to: int, y: int, width: int) -> Rect:
            return Rect(min(x_from, x_to), y - width // 2, max(x_from, x_to), y + width // 2)

        # dummies: metal 4 from 1 um inside the top plate across to the bottom plate's strip
        for (column, row), role in sorted(roles.items()):
            if role == DUMMY:
                x, y = corner(column, row)
                drawing.paint("met4", Rect(x + side + TOP_PLATE[1] - 1000, y + TOP_PLATE[0],
                                           x + side + STRIP_END, y + side + TOP_PLATE[1]))

        for index, letter in enumerate(self.capacitors):
            left, right, outside = band(index)
            middle = (left + right) // 2
            toward = 1 if outside == left else -1
            tops, bottoms = [], []
            for row in range(rows):
                units = [column for column in range(columns) if roles[column, row] == letter]
                if not units:
                    continue
                _, y = corner(0, row)
                top, bottom = y + top_tracks[index], y + bottom_tracks[index]
                tops.append(top)
                bottoms.append(bottom)
                far = max(units) if toward == 1 else min(units)

                # top plates: via 4 on the unit's top plate and on the trunk
                centres = [corner(column, row)[0] + CAPM_INSET + side // 2 for column in units]
                for x in centres + [middle]:
                    drawing.paint("via4", centred(x, top, VIA4, VIA4))
                reach = corner(far, row)[0] + CAPM_INSET + side // 2 + toward * TOP_LINE // 2
                drawing.paint("met5", span(outside, reach, top, TOP_LINE))

                # bottom plates: via 2 beside capm, via 1 on the trunk
                for column in units:
                    x = corner(column, row)[0] + side + VIA2_OFFSET
                    drawing.paint("via2", Rect(x, bottom - half, x + BOTTOM_LINE, bottom + half))
                drawing.paint("via1", centred(middle, bottom, BOTTOM_LINE, BOTTOM_LINE))
                via = corner(far, row)[0] + side + VIA2_OFFSET + BOTTOM_LINE // 2
                drawing.paint("met2", span(middle - toward * (half + LINE_END), via + toward * (half + LINE_END),
                                           bottom, BOTTOM_LINE))

            drawing.paint("met4", Rect(left, min(tops) - TOP_LINE // 2, right, max(tops) + TOP_LINE // 2))
            drawing.paint("met1", Rect(middle - BOTTOM_TRUNK // 2, min(bottoms) - half, middle + BOTTOM_TRUNK // 2, max(bottoms) + half))
            drawing.port(f"{letter.lower()}t", "met4", span(left, right, max(tops), TOP_LINE))
            drawing.port(f"{letter.lower()}b", "met1", span(middle - BOTTOM_TRUNK // 2, middle + BOTTOM_TRUNK // 2, max(bottoms), BOTTOM_LINE))

        # dummies to vss: a metal 2 line under every row that holds one, to metal 1 stubs on the ring
        track = bottom_tracks[count]
        for row in range(rows):
            dummies = [column for column in range(columns) if roles[column, row] == DUMMY]
            if not dummies:
                continue
            _, y = corner(0, row)
            for column in dummies:
                x = corner(column, row)[0] + side + VIA2_OFFSET
                drawing.paint("via2", Rect(x, y + track - half, x + BOTTOM_LINE, y + track + half))
            drawing.paint("met2", span(inner.x0 + LINE_END, inner.x1 - LINE_END, y + track, BOTTOM_LINE))
            for x in (inner.x0, inner.x1 - STUB):
                drawing.paint("met1", Rect(x, y + track - BOTTOM_TRUNK // 2, x + STUB, y + track + BOTTOM_TRUNK // 2))
                drawing.paint("via1", centred(x + STUB // 2, y + track, BOTTOM_LINE, BOTTOM_LINE))

        ring = GuardRing(GuardRingParameters("psub", inner.width / 1000, inner.height / 1000, p.ring_width, "vss"))
        outer = ring.paint(drawing, inner)

        drawing.port("vss", "met1", Rect(outer.x0, outer.y0, outer.x0 + ring_width, outer.y0 + ring_width))
        return drawing
