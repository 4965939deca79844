"""Resistor array: res_xhigh_po strips of one size on rows, interleaved by a pattern, in a psub guard ring."""

from __future__ import annotations

import numbers
import re
from dataclasses import dataclass

from ..geometry import Rect, centred, nm, snap
from ..magic import Drawing
from ..spice import KIT_PREFIX, Subcircuit
from .common import ParameterError, claim, length, pattern_tag, tag, whole
from .guard_ring import GuardRing, GuardRingParameters

DUMMY = "D"


@dataclass(frozen=True)
class Strip:
    """The generator's strip of one width, in nm about the middle of its body."""
    pitch: int
    head_from: int
    head_to: int
    head_half: int
    implant_half: int


# Measured on Magic's own generator output (nx 2, guard 0) at each width. The metal 1 of each head runs from
# head_from past the body's end to head_to past it, and head_half either side of the strip's centre line. The
# widest implant stands implant_half either side. Poly runs 2.08 um past each end of the body at every width.
# We step the strips at the generator's own pitch.
STRIPS = {
    0.35: Strip(830, -55, 2050, 125, 635),
    0.69: Strip(1170, -55, 2050, 295, 635),
    1.41: Strip(1890, -55, 2050, 655, 905),
    2.85: Strip(3330, -25, 2020, 1405, 1625),
    5.73: Strip(6210, -25, 2020, 2845, 3065),
}
# the width that the first arrays were drawn in, whose names carry no width
FIRST_WIDTH = 1.41

WIRE_NM = 500
TRACK_GAP_NM = 400
# A port's metal 2 pad is narrowed where pads on neighbouring strips would break met2.2 (0.83 um pitch at 0.35 um).
PAD_NM = 700
MET2_SPACING_NM = 140
RING_GAP_NM = 1000
MIN_LENGTH_UM, MAX_LENGTH_UM = 0.5, 100.0


def parse(owner: str, pattern) -> list[str]:
    """The pattern's rows, top row first, refused unless every rule of a matched array holds."""
    shape = f"{owner}: pattern {pattern!r} must be rows of capital letters, split by '/', with dummies (D) at both ends of each"
    if not isinstance(pattern, str):
        raise ParameterError(shape)
    rows = pattern.split("/")
    for row in rows:
        if not re.fullmatch(r"D+[A-Z]*D+", row):
            raise ParameterError(shape)
        middle = row.strip(DUMMY)
        if not middle or DUMMY in middle:
            raise ParameterError(f"{owner}: pattern {pattern!r} must hold resistors in every row, with its dummies only at the ends")
    if len({len(row) for row in rows}) > 1:
        raise ParameterError(f"{owner}: the rows of pattern {pattern!r} differ in length "
                             f"({', '.join(str(len(row)) for row in rows)})")
    letters = sorted(set(pattern) - {DUMMY, "/"})
    if len(letters) > 2:
        raise ParameterError(f"{owner}: pattern {pattern!r} holds {len(letters)} resistors, and the array routes two at most")

    # places doubled and counted from the middle, so that the centre is 0 in whole numbers
    width, height = len(rows[0]), len(rows)
    for letter in letters:
        places = [(column, row) for row, line in enumerate(rows) for column, found in enumerate(line) if found == letter]
        x = sum(2 * column - (width - 1) for column, _ in places)
        y = sum(2 * row - (height - 1) for _, row in places)
        if height == 1 and x:
            raise ParameterError(f"{owner}: resistor {letter} of pattern {pattern} is not centred on the row")
        if x or y:
            found = f"column {x / len(places) / 2 + (width - 1) / 2:g}, row {y / len(places) / 2 + (height - 1) / 2:g}"
            raise ParameterError(f"{owner}: resistor {letter} of pattern {pattern} is not centred on the array: its units "
                                 f"centre on {found}, counted from 0 at the top left")
    return rows


def groups(owner: str, parallel, rows: list[str]) -> tuple[tuple[str, int], ...]:
    """Each resistor whose units are joined in parallel, with the units in each of its groups.

    A group of one unit is no group, so it is dropped and the parameter set equals the one without it.
    """
    if isinstance(parallel, dict):
        parallel = list(parallel.items())
    if isinstance(parallel, str) or not hasattr(parallel, "__iter__"):
        raise ParameterError(f"{owner}: parallel must map resistors to the units of each group, as {{A = 2}}, not {parallel!r}")
    found = {}
    for entry in parallel:
        if isinstance(entry, str) or not hasattr(entry, "__len__") or len(entry) != 2:
            raise ParameterError(f"{owner}: parallel must map resistors to the units of each group, not {parallel!r}")
        letter, count = entry
        if not isinstance(letter, str) or len(letter) != 1 or letter == DUMMY or not any(letter in row for row in rows):
            raise ParameterError(f"{owner}: parallel names resistor {letter!r}, which the pattern does not hold")
        if letter in found:
            raise ParameterError(f"{owner}: parallel names resistor {letter} twice")
        count = whole(owner, f"the parallel units of resistor {letter}", count, 1)
        for number, row in enumerate(rows):
            if row.count(letter) % count:
                raise ParameterError(f"{owner}: resistor {letter} has {row.count(letter)} units in row {number + 1}, "
                                     f"which do not make groups of {count}")
        found[letter] = count
    return tuple(sorted((letter, count) for letter, count in found.items() if count > 1))


def chains(rows: list[str], parallel: dict[str, int]) -> dict[str, list[tuple[int, ...]]]:
    """Each resistor's elements in series order, each a group of strips in parallel.

    Strips are numbered row by row from the top left. The order runs left to right along the first row, back
    along the second and so on, and each run of `parallel` units in that order is one element.
    """
    width = len(rows[0])
    units: dict[str, list[int]] = {}
    for number, row in enumerate(rows):
        columns = range(width) if number % 2 == 0 else range(width - 1, -1, -1)
        for column in columns:
            if row[column] != DUMMY:
                units.setdefault(row[column], []).append(number * width + column)
    return {letter: [tuple(strips[k:k + parallel.get(letter, 1)]) for k in range(0, len(strips), parallel.get(letter, 1))]
            for letter, strips in sorted(units.items())}


@dataclass(frozen=True)
class Track:
    """A piece of one resistor's track on one side of a row, with drops from the heads of `drops`."""
    letter: str
    row: int
    side: str
    drops: tuple[int, ...]
    span: tuple[int, int]


@dataclass(frozen=True)
class Jog:
    """A link from the bottom track of `row` to the top track of the row under it, at `column`."""
    letter: str
    row: int
    column: int


@dataclass(frozen=True)
class End:
    port: str
    strip: int
    side: str
    exit: str


def other(side: str) -> str:
    return "bottom" if side == "top" else "top"


def route(owner: str, elements: dict[str, list[tuple[int, ...]]], width: int, height: int):
    """Tracks, jogs and port ends that join each resistor's elements in series through the channels between rows.

    An element leaves on the other side from the one it was entered on. A resistor takes its rows from the top
    down without a gap, and leaves every row but its last on the bottom, so each row between its first and last
    must hold an odd number of its elements. A port whose channel lies between two rows leaves sideways.
    """
    tracks, jogs, ends = [], [], []

    def columns(element) -> list[int]:
        return [strip % width for strip in element]

    def track(letter, row, side, element, *more) -> None:
        reach = columns(element) + list(more)
        tracks.append(Track(letter, row, side, tuple(element), (min(reach), max(reach))))

    def end(letter, number, element, side) -> None:
        strip = element[0] if number == 0 else element[-1]
        row, column = divmod(strip, width)
        channel = row if side == "top" else row + 1
        if channel == 0:
            exit = "top"
        elif channel == height:
            exit = "bottom"
        else:
            exit = "left" if 2 * column <= width - 1 else "right"
        ends.append(End(f"{letter.lower()}{number}", strip, side, exit))
        if len(element) > 1:
            track(letter, row, side, element)

    for letter, chain in elements.items():
        rows: dict[int, list[tuple[int, ...]]] = {}
        for element in chain:
            rows.setdefault(element[0] // width, []).append(element)
        numbers = list(rows)
        if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
            raise ParameterError(f"{owner}: resistor {letter} skips a row between rows {numbers[0] + 1} and {numbers[-1] + 1}")
        for order, number in enumerate(numbers):
            found = rows[number]
            middle = 0 < order < len(numbers) - 1
            if middle and len(found) % 2 == 0:
                raise ParameterError(f"{owner}: resistor {letter} has an even number of elements ({len(found)}) in row "
                                     f"{number + 1}, so its chain cannot pass on to the next row")
            if order:
                side = "top"
            else:
                side = "bottom" if len(numbers) == 1 or len(found) % 2 == 0 else "top"
                end(letter, 0, found[0], side)
            for before, after in zip(found, found[1:]):
                side = other(side)
                track(letter, number, side, before + after)
            side = other(side)
            if order == len(numbers) - 1:
                end(letter, 1, found[-1], side)
                continue
            # the last element of the row and the first of the next one meet at the outer of them
            last, first = found[-1], rows[number + 1][0]
            outer = (max if number % 2 == 0 else min)(columns(last) + columns(first))
            track(letter, number, "bottom", last, outer)
            track(letter, number + 1, "top", first, outer)
            jogs.append(Jog(letter, number, outer))

    sideways: dict[tuple[int, str], list[tuple[int, int]]] = {}
    for found in ends:
        if found.exit in ("left", "right"):
            row, column = divmod(found.strip, width)
            run = (0, column) if found.exit == "left" else (column, width - 1)
            for low, high in sideways.get((row, found.side), []):
                if run[0] <= high and low <= run[1]:
                    raise ParameterError(f"{owner}: two ports leave sideways along the {found.side} of row {row + 1}")
            sideways.setdefault((row, found.side), []).append(run)
    return tracks, jogs, ends


@dataclass(frozen=True)
class ResArrayParameters:
    unit_length: float
    pattern: str
    ring_width: float = 0.5
    unit_width: float = FIRST_WIDTH
    parallel: tuple = ()

    def __post_init__(self):
        owner = "res_array"
        length(owner, "unit_length", self.unit_length, MIN_LENGTH_UM, step_nm=10)
        if self.unit_length > MAX_LENGTH_UM:
            raise ParameterError(f"{owner}: unit_length {self.unit_length} um is longer than {MAX_LENGTH_UM} um")
        length(owner, "ring_width", self.ring_width, 0.41, step_nm=10)
        width = self.unit_width
        if isinstance(width, bool) or not isinstance(width, numbers.Real) or float(width) not in STRIPS:
            raise ParameterError(f"{owner}: unit_width {width!r} um is none of the kit's res_xhigh_po widths "
                                 f"({', '.join(f'{known:g}' for known in STRIPS)})")
        object.__setattr__(self, "unit_width", float(width))
        rows = parse(owner, self.pattern)
        object.__setattr__(self, "parallel", groups(owner, self.parallel, rows))
        route(owner, chains(rows, dict(self.parallel)), len(rows[0]), len(rows))

    @property
    def rows(self) -> list[str]:
        return self.pattern.split("/")

    @property
    def device(self) -> str:
        return f"res_xhigh_po_{tag(self.unit_width)}"

    @property
    def counts(self) -> dict[str, int]:
        return {letter: self.pattern.count(letter) for letter in sorted(set(self.pattern) - {DUMMY, "/"})}

    @property
    def name(self) -> str:
        parallel = dict(self.parallel)
        units = "".join(f"{letter.lower()}{count // parallel[letter]}x{parallel[letter]}" if letter in parallel
                        else f"{letter.lower()}{count}" for letter, count in self.counts.items())
        width = "" if self.unit_width == FIRST_WIDTH else f"_w{tag(self.unit_width)}"
        return f"res_array{width}_l{tag(self.unit_length)}_{units}_{pattern_tag(self.pattern)}_w{tag(self.ring_width)}"


class ResArray:
    def __init__(self, parameters: ResArrayParameters):
        self.parameters = parameters
        self.name = claim(parameters)

    def ports(self) -> list[str]:
        return [f"{letter.lower()}{end}" for letter in self.parameters.counts for end in (0, 1)] + ["vss"]

    def chains(self) -> dict[str, list[tuple[int, ...]]]:
        """Each resistor's elements in series order, each a tuple of strips joined in parallel."""
        p = self.parameters
        return chains(p.rows, dict(p.parallel))

    def plan(self):
        p = self.parameters
        return route("res_array", self.chains(), len(p.rows[0]), len(p.rows))

    def ends(self) -> dict[str, tuple[tuple[int, str], tuple[int, str]]]:
        """Where each resistor's two ports leave: (strip, side)."""
        found: dict[str, list[tuple[int, str]]] = {}
        for end in sorted(self.plan()[2], key=lambda end: end.port):
            found.setdefault(end.port[0].upper(), []).append((end.strip, end.side))
        return {letter: tuple(pair) for letter, pair in found.items()}

    def subcircuit(self) -> Subcircuit:
        p = self.parameters
        circuit = Subcircuit(self.name, self.ports())
        nodes = {}
        for letter, elements in self.chains().items():
            name = letter.lower()
            for k, element in enumerate(elements):
                below = f"{name}0" if k == 0 else f"{name}_{k}"
                above = f"{name}1" if k == len(elements) - 1 else f"{name}_{k + 1}"
                for strip in element:
                    nodes[strip] = (below, above)
        for index, letter in enumerate(p.pattern.replace("/", "")):
            ends = ("vss", "vss") if letter == DUMMY else nodes[index]
            circuit.instance(f"R{letter}_{index}", [*ends, "vss"], KIT_PREFIX + p.device, l=f"{p.unit_length:g}")
        return circuit

    def drawing(self) -> Drawing:
        p = self.parameters
        strip = STRIPS[p.unit_width]
        drawing = Drawing(self.name)
        body = nm(p.unit_length)
        half = body // 2
        ring_width = nm(p.ring_width)
        rows = p.rows
        width, height = len(rows[0]), len(rows)

        # tracks beside each row's heads: metal 1 for the resistor with the most units, metal 2 beyond it for the other
        head_top = half + strip.head_to
        track1 = head_top + TRACK_GAP_NM
        track2 = track1 + WIRE_NM + TRACK_GAP_NM
        reach = track2 + WIRE_NM + RING_GAP_NM
        row_pitch = 2 * (track2 + WIRE_NM) + TRACK_GAP_NM

        inner_half_width = (width - 1) * strip.pitch // 2 + strip.implant_half + RING_GAP_NM
        inner = Rect(ring_width, ring_width, ring_width + 2 * inner_half_width,
                     ring_width + 2 * reach + (height - 1) * row_pitch)
        x0 = inner.x0 + RING_GAP_NM + strip.implant_half

        def x(index: int) -> int:
            return x0 + index % width * strip.pitch

        def y(row: int) -> int:
            return inner.y1 - reach - row * row_pitch

        def head(index: int, side: str) -> Rect:
            sign = 1 if side == "top" else -1
            middle = y(index // width)
            near, far = middle + sign * (half + strip.head_from), middle + sign * head_top
            return Rect(x(index) - strip.head_half, min(near, far), x(index) + strip.head_half, max(near, far))

        def level(row: int, side: str, track: int) -> tuple[int, int]:
            return (y(row) + track, y(row) + track + WIRE_NM) if side == "top" else (y(row) - track - WIRE_NM, y(row) - track)

        for index, letter in enumerate(p.pattern.replace("/", "")):
            drawing.device(KIT_PREFIX + p.device, f"R_{index}", x(index), y(index // width),
                           {"w": f"{p.unit_width:g}", "l": f"{p.unit_length:g}", "nx": 1, "guard": 0}, centred=True)

        # series and parallel links, each on its resistor's track of one row side
        tracks, jogs, ends = self.plan()
        lower = sorted(p.counts, key=lambda letter: -p.counts[letter])[0]
        for found in tracks:
            first = found.row * width
            if found.letter == lower:
                low, high = level(found.row, found.side, track1)
                for index in found.drops:
                    rect = head(index, found.side)
                    drawing.paint("met1", Rect(x(index) - WIRE_NM // 2, min(rect.y0, low), x(index) + WIRE_NM // 2, max(rect.y1, high)))
                drawing.paint("met1", Rect(x(first + found.span[0]) - WIRE_NM // 2, low, x(first + found.span[1]) + WIRE_NM // 2, high))
            else:
                low, high = level(found.row, found.side, track2)
                for index in found.drops:
                    rect = head(index, found.side)
                    centre_y = snap((rect.y0 + rect.y1) // 2)
                    drawing.paint("via1", centred(x(index), centre_y, WIRE_NM, WIRE_NM))
                    drawing.paint("met2", Rect(x(index) - WIRE_NM // 2, min(centre_y - WIRE_NM // 2, low),
                                               x(index) + WIRE_NM // 2, max(centre_y + WIRE_NM // 2, high)))
                drawing.paint("met2", Rect(x(first + found.span[0]) - WIRE_NM // 2, low, x(first + found.span[1]) + WIRE_NM // 2, high))

        # from one row's bottom track to the top track of the row under it
        for jog in jogs:
            layer, track = ("met1", track1) if jog.letter == lower else ("met2", track2)
            above, below = level(jog.row, "bottom", track), level(jog.row + 1, "top", track)
            centre_x = x(jog.column)
            drawing.paint(layer, Rect(centre_x - WIRE_NM // 2, below[0], centre_x + WIRE_NM // 2, above[1]))

        # dummies at both ends of every row, both heads to the ring
        for number, row in enumerate(rows):
            first = number * width
            runs = re.match(r"D+", row).end(), width - re.search(r"D+$", row).start()
            for side in ("top", "bottom"):
                left, last = head(first, side), head(first + runs[0] - 1, side)
                drawing.paint("met1", Rect(inner.x0, left.y0, last.x1, left.y1))
                left, last = head(first + width - runs[1], side), head(first + width - 1, side)
                drawing.paint("met1", Rect(left.x0, left.y0, inner.x1, left.y1))

        ring = GuardRing(GuardRingParameters("psub", inner.width / 1000, inner.height / 1000, p.ring_width, "vss"))
        outer = ring.paint(drawing, inner)

        # ports leave on metal 3 through the ring: up or down from the outer channels, sideways from the others
        pad = min(PAD_NM, strip.pitch - MET2_SPACING_NM)
        for end in sorted(ends, key=lambda end: end.port):
            rect = head(end.strip, end.side)
            centre_x, centre_y = x(end.strip), snap((rect.y0 + rect.y1) // 2)
            drawing.paint("via1", centred(centre_x, centre_y, WIRE_NM, WIRE_NM))
            drawing.paint("met2", centred(centre_x, centre_y, pad, pad))
            drawing.paint("via2", centred(centre_x, centre_y, WIRE_NM, WIRE_NM))
            if end.exit in ("top", "bottom"):
                edge = outer.y1 if end.exit == "top" else outer.y0
                drawing.paint("met3", Rect(centre_x - WIRE_NM // 2, min(centre_y, edge), centre_x + WIRE_NM // 2, max(centre_y, edge)))
                port = Rect(centre_x - WIRE_NM // 2, edge - WIRE_NM if end.exit == "top" else edge, centre_x + WIRE_NM // 2,
                            edge if end.exit == "top" else edge + WIRE_NM)
            else:
                edge = outer.x1 if end.exit == "right" else outer.x0
                drawing.paint("met3", Rect(min(centre_x, edge), centre_y - WIRE_NM // 2, max(centre_x, edge), centre_y + WIRE_NM // 2))
                port = Rect(edge - WIRE_NM if end.exit == "right" else edge, centre_y - WIRE_NM // 2,
                            edge if end.exit == "right" else edge + WIRE_NM, centre_y + WIRE_NM // 2)
            drawing.port(end.port, "met3", port)
        drawing.port("vss", "met1", Rect(outer.x0, outer.y0, outer.x0 + ring_width, outer.y0 + ring_width))
        return drawing
