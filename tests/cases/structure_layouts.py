"""Small GDS cases for the structure check: guard rings and PNP-like devices drawn with klayout.db."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

DEVICE = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "marker": (82, 44),
    "poly": (66, 20), "resistor": (66, 13), "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}

# cut size and pitch as in the kit
CUT = 170
CUT_PITCH = {"licon": 340, "mcon": 360}

# the kit device's outline, rings and emitter, in nm from its lower left corner
SIZE, PITCH = 6700, 6440
COLLECTOR = (130, 625)
BASE = (945, 1305)
EMITTER = 1615
STRAP = 500
WIRE = 1000


class Sketch:
    def __init__(self, name: str = "case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self._device: db.Cell | None = None

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int, cell: db.Cell | None = None) -> None:
        (cell or self.top).shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(x0, y0, x1, y1))

    def label(self, layer: str, text: str, x: int, y: int, cell: db.Cell | None = None) -> None:
        (cell or self.top).shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, x, y))

    def loop(self, layer: str, x0: int, y0: int, x1: int, y1: int, width: int, cell: db.Cell | None = None) -> None:
        self.box(layer, x0, y0, x1, y0 + width, cell)
        self.box(layer, x0, y1 - width, x1, y1, cell)
        self.box(layer, x0, y0 + width, x0 + width, y1 - width, cell)
        self.box(layer, x1 - width, y0 + width, x1, y1 - width, cell)

    def write(self, path: Path) -> Path:
        self.layout.write(str(path))
        return path

    @property
    def device(self) -> db.Cell:
        if not self._device:
            self._device = self.pnp()
        return self._device

    def pnp(self, inset: int = 135) -> db.Cell:
        """The PNP stand-in, drawn once for each marker inset: marker, emitter with its contacts up to metal 1,
        base and collector taps."""
        name = DEVICE if inset == 135 else f"{DEVICE}_{inset}"
        if self.layout.has_cell(name):
            return self.layout.cell(name)
        cell = self.layout.create_cell(name)
        middle = SIZE // 2
        self.box("marker", inset, inset, SIZE - inset, SIZE - inset, cell)
        self.box("nwell", 765, 765, SIZE - 765, SIZE - 765, cell)
        for outer, inner in (COLLECTOR, BASE):
            for layer in ("tap", "li"):
                self.loop(layer, outer, outer, SIZE - outer, SIZE - outer, inner - outer, cell)
            centre = (outer + inner) // 2
            for x, y in ((centre, middle), (SIZE - centre, middle), (middle, centre), (middle, SIZE - centre)):
                self.box("licon", x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2, cell)
        self.box("diff", 1650, 1650, SIZE - 1650, SIZE - 1650, cell)
        self.box("li", EMITTER, EMITTER, SIZE - EMITTER, SIZE - EMITTER, cell)
        self.box("met1", 1825, 1825, SIZE - 1825, SIZE - 1825, cell)
        for layer in ("licon", "mcon"):
            self.box(layer, middle - CUT // 2, middle - CUT // 2, middle + CUT // 2, middle + CUT // 2, cell)
        self.label("li", "Emitter", middle, middle, cell)
        self.label("li", "Base", middle, (BASE[0] + BASE[1]) // 2, cell)
        self.label("li", "Collector", middle, (COLLECTOR[0] + COLLECTOR[1]) // 2, cell)
        return cell


def centred_row(start: int, stop: int, pitch: int) -> list[int]:
    """Where cuts start along a side, spread as Magic does: as many as fit, centred."""
    count = (stop - start - CUT) // pitch + 1
    first = start + (stop - start - (count - 1) * pitch - CUT) // 2
    first -= first % 5
    return [first + index * pitch for index in range(count)]


def ring(sketch: Sketch, x0: int, y0: int, x1: int, y1: int, width: int = 500,
         split: int = 0, split_layers: tuple[str, ...] = (), bare: tuple[str, ...] = (), gap: tuple[str, int] | None = None,
         style: str = "psub", well: str = "whole") -> None:
    """A guard ring with its outer edge on the box.

    The right side of every layer in split_layers is drawn in two pieces at mid-height, `split` nm apart
    (a negative split overlaps them). The cut layers in `bare` have no cuts on the right side. `gap` names a
    cut layer and a gap in nm: the right side's cuts then leave that gap at mid-height and run on at the
    kit's pitch on either side of it. The psub style has p implant over the ring, the nwell style n implant
    and N-well 0.33 um beyond it, of which `well` keeps the "whole", the lower "part" or "none".
    """
    middle = (y0 + y1) // 2
    for layer in ("tap", "li", "met1"):
        sketch.box(layer, x0, y0, x1, y0 + width)
        sketch.box(layer, x0, y1 - width, x1, y1)
        sketch.box(layer, x0, y0 + width, x0 + width, y1 - width)
        if layer in split_layers:
            sketch.box(layer, x1 - width, y0 + width, x1, middle)
            sketch.box(layer, x1 - width, middle + split, x1, y1 - width)
        else:
            sketch.box(layer, x1 - width, y0 + width, x1, y1 - width)
    implant = "psdm" if style == "psub" else "nsdm"
    sketch.box(implant, x0, y0, x1, y1)
    if style == "nwell" and well != "none":
        top = y1 + 330 if well == "whole" else middle
        sketch.box("nwell", x0 - 330, y0 - 330, x1 + 330, top)

    # cuts on the band's centre line, none in the corners
    low, high = (width - CUT) // 2, (width + CUT) // 2
    for layer, pitch in CUT_PITCH.items():
        across = centred_row(x0 + width, x1 - width, pitch)
        up = centred_row(y0 + width, y1 - width, pitch)
        for x in across:
            sketch.box(layer, x, y0 + low, x + CUT, y0 + high)
            sketch.box(layer, x, y1 - high, x + CUT, y1 - low)
        for y in up:
            sketch.box(layer, x0 + low, y, x0 + high, y + CUT)
        if layer in bare:
            continue
        right = up
        if gap and gap[0] == layer:
            below = range(middle - gap[1] // 2 - CUT, y0 + width - 1, -pitch)
            above = range(middle + gap[1] // 2, y1 - width - CUT + 1, pitch)
            right = sorted([*below, *above])
        for y in right:
            sketch.box(layer, x1 - high, y, x1 - low, y + CUT)


def ring_case(path: Path, outer: tuple[int, int] = (8000, 6000), sample: bool = True, **options) -> Path:
    """A ring, by default around one labelled transistor as in the rings that are signed off alone."""
    sketch = Sketch("ring")
    ring(sketch, 0, 0, *outer, **options)
    if sample:
        lone_finger(sketch, outer[0] // 2, outer[1] // 2)
    return sketch.write(path)


# the transistor stand-in, in nm about the middle of its channel: W 2 um, L 0.5 um
FINGER = "sky130_fd_pr__pfet_g5v0d10v5"
HALF_W, HALF_L = 1000, 250
STRIP_X, STRIP_HALF, STRIP_REACH = 395, 115, 900
PAD = (1150, 1500)


def finger(sketch: Sketch, half_w: int = HALF_W, half_l: int = HALF_L) -> db.Cell:
    """The finger stand-in, drawn once for each size: diffusion crossed by the gate, contacts up to metal 1 on
    both sides and on the gate pad above the channel."""
    name = FINGER if (half_w, half_l) == (HALF_W, HALF_L) else f"{FINGER}_w{2 * half_w}_l{2 * half_l}"
    if sketch.layout.has_cell(name):
        return sketch.layout.cell(name)
    cell = sketch.layout.create_cell(name)
    strip_x = half_l + STRIP_X - HALF_L
    reach = half_w - 100
    pad = (half_w + PAD[0] - HALF_W, half_w + PAD[1] - HALF_W)
    sketch.box("diff", -half_l - 290, -half_w, half_l + 290, half_w, cell)
    sketch.box("poly", -half_l, -half_w - 130, half_l, pad[1], cell)
    for x in (-strip_x, strip_x):
        sketch.box("li", x - CUT // 2, -reach, x + CUT // 2, reach, cell)
        sketch.box("met1", x - STRIP_HALF, -reach, x + STRIP_HALF, reach, cell)
        for layer, pitch in (("licon", 340), ("mcon", 360)):
            for y in range(-reach + 100, reach - CUT - 99, pitch):
                sketch.box(layer, x - CUT // 2, y, x + CUT // 2, y + CUT, cell)
    middle = sum(pad) // 2
    sketch.box("li", -half_l, pad[0] + 30, half_l, pad[1], cell)
    sketch.box("met1", -half_l + 20, pad[0], half_l - 20, pad[1], cell)
    for layer in ("licon", "mcon"):
        sketch.box(layer, -CUT // 2, middle - CUT // 2, CUT // 2, middle + CUT // 2, cell)
    return cell


def lone_finger(sketch: Sketch, x: int, y: int) -> None:
    """One finger with its source, drain and gate on labelled metal 1, as a ring's sample transistor."""
    sketch.top.insert(db.CellInstArray(finger(sketch).cell_index(), db.Trans(x, y)))
    sketch.label("met1", "s", x - STRIP_X, y)
    sketch.label("met1", "d", x + STRIP_X, y)
    sketch.label("met1", "g", x, y + sum(PAD) // 2)


def place(sketch: Sketch, x: int, y: int, role: str, inset: int = 135) -> None:
    """One device with its lower left corner at (x, y), its base strapped to its collector.

    A dummy's emitter is strapped to its base too, unless the role is "floating".
    """
    sketch.top.insert(db.CellInstArray(sketch.pnp(inset).cell_index(), db.Trans(x, y)))
    low, high = SIZE // 2 - STRAP // 2, SIZE // 2 + STRAP // 2
    sketch.box("li", x + COLLECTOR[1], y + low, x + BASE[0], y + high)
    sketch.box("li", x + SIZE - BASE[0], y + low, x + SIZE - COLLECTOR[1], y + high)
    if role == "dummy":
        sketch.box("li", x + BASE[1], y + low, x + EMITTER, y + high)
        sketch.box("li", x + SIZE - EMITTER, y + low, x + SIZE - BASE[1], y + high)


def array_case(path: Path, missing: tuple[int, int] | None = None, dummy: str = "dummy",
               outsider: bool = False, guard: bool = True, unit: tuple[int, int] = (2, 2),
               small: tuple[int, int] | None = None) -> Path:
    """5x5 PNPs: e1 at `unit` (the middle), e8 as the rest of the middle 3x3 on a labelled metal 2 loop,
    sixteen dummies. The device at `small` has a marker 0.1 um smaller a side."""
    sketch = Sketch("array")
    origin = 2000
    half = WIRE // 2

    def centre(index: int) -> int:
        return origin + index * PITCH + SIZE // 2

    for column in range(5):
        for row in range(5):
            if (column, row) == missing:
                continue
            inner = 1 <= column <= 3 and 1 <= row <= 3
            role = ("e1" if (column, row) == unit else "e8") if inner else dummy
            place(sketch, origin + column * PITCH, origin + row * PITCH, role, 185 if (column, row) == small else 135)
            if role == "e8":
                sketch.box("via1", centre(column) - 150, centre(row) - 150, centre(column) + 150, centre(row) + 150)

    # e8 on a metal 2 loop, and down to it from the middle when e1 stands elsewhere; e1 on metal 1 alone
    for index in (1, 3):
        sketch.box("met2", centre(1) - half, centre(index) - half, centre(3) + half, centre(index) + half)
        sketch.box("met2", centre(index) - half, centre(1) - half, centre(index) + half, centre(3) + half)
    if unit != (2, 2):
        sketch.box("met2", centre(2) - half, centre(1) - half, centre(2) + half, centre(2) + half)
    sketch.label("met2", "e8", centre(1), centre(1))
    x, y = centre(unit[0]), centre(unit[1])
    sketch.box("met1", x - half, y - half, x + half, y + half)
    sketch.label("met1", "e1", x, y)

    far = origin + 4 * PITCH + SIZE
    if guard:
        ring(sketch, origin - 1000, origin - 1000, far + 1000, far + 1000)
    if outsider:
        place(sketch, far + 2000, origin + 2 * PITCH, "dummy")
    return sketch.write(path)


def empty_case(path: Path) -> Path:
    sketch = Sketch("wires")
    sketch.box("met1", 0, 0, 5000, 500)
    return sketch.write(path)


def two_tops_case(path: Path) -> Path:
    sketch = Sketch("ring")
    ring(sketch, 0, 0, 8000, 6000)
    other = sketch.layout.create_cell("other")
    sketch.box("met1", 0, 0, 1000, 1000, other)
    return sketch.write(path)


# resistor strips, in nm about the middle of the body, as the kit's generator draws a 6 um unit
RESISTOR = "sky130_fd_pr__res_xhigh_po_1p41"
RES_PITCH, RES_HALF, RES_BODY, RES_HEAD = 1890, 705, 3000, 2080
RES_ROW_PITCH = 16000


def resistor(sketch: Sketch, body: int = RES_BODY) -> db.Cell:
    """The strip stand-in, drawn once for each half length of body: poly, its resistor marker, and a head at
    each end up to metal 1, which stay where the full-length strip has them."""
    name = RESISTOR if body == RES_BODY else f"{RESISTOR}_{2 * body}"
    if sketch.layout.has_cell(name):
        return sketch.layout.cell(name)
    cell = sketch.layout.create_cell(name)
    sketch.box("poly", -RES_HALF, -RES_BODY - RES_HEAD, RES_HALF, RES_BODY + RES_HEAD, cell)
    sketch.box("resistor", -RES_HALF, -body, RES_HALF, body, cell)
    for sign in (1, -1):
        low, high = sorted((sign * (RES_BODY + 200), sign * (RES_BODY + RES_HEAD - 100)))
        for layer in ("li", "met1"):
            sketch.box(layer, -RES_HALF + 50, low, RES_HALF - 50, high, cell)
        for layer in ("licon", "mcon"):
            sketch.box(layer, -CUT // 2, low + 200, CUT // 2, low + 200 + CUT, cell)
    return cell


def resistor_case(path: Path, pattern: str = "DABBAD", dummy_on: str = "", short: int | None = None) -> Path:
    """One row of strips: each letter's strips in series, top and bottom in turn, with labels at the free ends.

    A dummy has both heads on the ring's metal 1, or on the labelled net `dummy_on` where that is given. The
    strip at index `short` has a body 0.1 um shorter.
    """
    sketch = Sketch("row")
    x0, yc = 3000, 8000
    head_y = {"top": yc + RES_BODY + RES_HEAD // 2, "bottom": yc - RES_BODY - RES_HEAD // 2}
    for index in range(len(pattern)):
        cell = resistor(sketch, RES_BODY - 50 if index == short else RES_BODY)
        sketch.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x0 + index * RES_PITCH, yc)))

    def x(index: int) -> int:
        return x0 + index * RES_PITCH

    outer = (x0 - 2500, yc - 7500, x(len(pattern) - 1) + 2500, yc + 7500)
    chains: dict[str, list[int]] = {}
    for index, letter in enumerate(pattern):
        chains.setdefault(letter, []).append(index)
    for letter, strips in chains.items():
        if letter == "D":
            for index in strips:
                for side in ("top", "bottom"):
                    if dummy_on:
                        sketch.box("met1", x(index) - 250, head_y[side] - 250, x(index) + 250, head_y[side] + 250)
                        sketch.label("met1", dummy_on, x(index), head_y[side])
                    else:
                        edge = outer[0] + 500 if index < len(pattern) // 2 else outer[2] - 500
                        sketch.box("met1", min(edge, x(index)), head_y[side] - 250, max(edge, x(index)), head_y[side] + 250)
            continue
        track = {"A": 1200, "B": 2200}.get(letter, 3200)
        for k in range(len(strips) - 1):
            side = "top" if k % 2 == 0 else "bottom"
            sign = 1 if side == "top" else -1
            y = head_y[side] + sign * track
            left, right = x(strips[k]), x(strips[k + 1])
            layer = "met1" if letter == "A" else "met2"
            for strip in (left, right):
                if layer == "met2":
                    sketch.box("via1", strip - 150, head_y[side] - 150, strip + 150, head_y[side] + 150)
                sketch.box(layer, strip - 250, min(y, head_y[side]) - 250, strip + 250, max(y, head_y[side]) + 250)
            sketch.box(layer, left - 250, y - 250, right + 250, y + 250)
        last = "top" if len(strips) % 2 else "bottom"
        sketch.label("met1", f"{letter.lower()}0", x(strips[0]), head_y["bottom"])
        sketch.label("met1", f"{letter.lower()}1", x(strips[-1]), head_y[last])
    ring(sketch, *outer)
    return sketch.write(path)


def resistor_rows_case(path: Path, pattern: str, parallel: dict[str, int] | None = None, short: int | None = None) -> Path:
    """Rows of strips, top row first, on the channel scheme of the real array.

    Each letter's units run left to right along the first row and back along the next, and every
    `parallel[letter]` units in turn are one element, joined at both heads. Elements are joined in series,
    top and bottom in turn, and a letter passes from one row's bottom to the next row's top at the outer of
    the two elements that meet. A's tracks and drops are metal 1 and B's metal 2, A's on the inner track
    level. Labels mark the free ends. The strip numbered `short` (row by row from the top left) has a body
    0.1 um shorter. A letter other than A and B may only stand as one lone unit.
    """
    parallel = parallel or {}
    rows = pattern.split("/")
    width = len(rows[0])
    sketch = Sketch("rows")
    x0, top = 3000, 8000 + (len(rows) - 1) * RES_ROW_PITCH

    def x(index: int) -> int:
        return x0 + index % width * RES_PITCH

    def head_y(index: int, side: str) -> int:
        middle = top - index // width * RES_ROW_PITCH
        return middle + (1 if side == "top" else -1) * (RES_BODY + RES_HEAD // 2)

    for index, letter in enumerate(pattern.replace("/", "")):
        cell = resistor(sketch, RES_BODY - 50 if index == short else RES_BODY)
        sketch.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x(index), top - index // width * RES_ROW_PITCH)))
    outer = (x0 - 2500, top - (len(rows) - 1) * RES_ROW_PITCH - 7500, x(width - 1) + 2500, top + 7500)

    def join(letter: str, side: str, units: tuple[int, ...], reach: int | None = None) -> None:
        sign = 1 if side == "top" else -1
        y = head_y(units[0], side) + sign * {"A": 1200, "B": 2200}[letter]
        layer = "met1" if letter == "A" else "met2"
        for unit in units:
            if layer == "met2":
                sketch.box("via1", x(unit) - 150, head_y(unit, side) - 150, x(unit) + 150, head_y(unit, side) + 150)
            sketch.box(layer, x(unit) - 250, min(y, head_y(unit, side)) - 250, x(unit) + 250, max(y, head_y(unit, side)) + 250)
        xs = [x(unit) for unit in units] + ([reach] if reach is not None else [])
        sketch.box(layer, min(xs) - 250, y - 250, max(xs) + 250, y + 250)

    units: dict[str, list[int]] = {}
    for number, row in enumerate(rows):
        for column in (range(width) if number % 2 == 0 else range(width - 1, -1, -1)):
            if row[column] == "D":
                index = number * width + column
                for side in ("top", "bottom"):
                    edge = outer[0] + 500 if column < width // 2 else outer[2] - 500
                    sketch.box("met1", min(edge, x(index)), head_y(index, side) - 250, max(edge, x(index)), head_y(index, side) + 250)
            else:
                units.setdefault(row[column], []).append(number * width + column)
    for letter, strips in units.items():
        size = parallel.get(letter, 1)
        elements = [tuple(strips[k:k + size]) for k in range(0, len(strips), size)]
        by_row: dict[int, list[tuple[int, ...]]] = {}
        for element in elements:
            by_row.setdefault(element[0] // width, []).append(element)
        if letter not in "AB":
            assert len(strips) == 1, f"{letter} may only stand as one lone unit"
            sketch.label("met1", f"{letter.lower()}0", x(strips[0]), head_y(strips[0], "top"))
            sketch.label("met1", f"{letter.lower()}1", x(strips[0]), head_y(strips[0], "bottom"))
            continue
        numbers = sorted(by_row)
        side = "bottom" if len(numbers) == 1 or len(by_row[numbers[0]]) % 2 == 0 else "top"
        sketch.label("met1", f"{letter.lower()}0", x(elements[0][0]), head_y(elements[0][0], side))
        if len(elements[0]) > 1:
            join(letter, side, elements[0])
        for order, number in enumerate(numbers):
            found = by_row[number]
            if order:
                side = "top"
            for before, after in zip(found, found[1:]):
                side = "bottom" if side == "top" else "top"
                join(letter, side, before + after)
            side = "bottom" if side == "top" else "top"
            if order == len(numbers) - 1:
                break
            assert side == "bottom", f"{letter} cannot pass on from row {number} of {pattern}"
            last, first = found[-1], by_row[number + 1][0]
            pick = max if number % 2 == 0 else min
            outer_x = pick(x(unit) for unit in last + first)
            join(letter, "bottom", last, outer_x)
            join(letter, "top", first, outer_x)
            layer = "met1" if letter == "A" else "met2"
            low = head_y(first[0], "top") + {"A": 1200, "B": 2200}[letter]
            high = head_y(last[0], "bottom") - {"A": 1200, "B": 2200}[letter]
            sketch.box(layer, outer_x - 250, low - 250, outer_x + 250, high + 250)
        last = elements[-1]
        sketch.label("met1", f"{letter.lower()}1", x(last[-1]), head_y(last[-1], side))
        if len(last) > 1:
            join(letter, side, last)
    ring(sketch, *outer)
    return sketch.write(path)


def nested_case(path: Path, split: int = 2000) -> Path:
    """A ring around a second ring around a sample transistor; the inner ring's right side is split by
    `split` nm in tap, li and metal 1, and its left side is strapped to the outer ring in li and metal 1."""
    sketch = Sketch("nested")
    ring(sketch, 0, 0, 14000, 12000)
    ring(sketch, 3000, 3000, 11000, 9000, split=split, split_layers=("tap", "li", "met1") if split else ())
    for layer in ("li", "met1"):
        sketch.box(layer, 500, 5750, 3000, 6250)
    lone_finger(sketch, 7000, 6000)
    return sketch.write(path)


def tie_case(path: Path, shape: str = "box", tied: bool = True, inside: bool = True) -> Path:
    """A ring around a sample transistor with a tap strip across it below the transistor, in li and metal 1
    out to the ring where `tied`. An "L" shape turns the strip's right end up."""
    sketch = Sketch("tie")
    ring(sketch, 0, 0, 12000, 8000)
    lone_finger(sketch, 6000, 5000)
    x0, x1 = (1500, 10500) if inside else (13000, 20000)
    sketch.box("tap", x0, 1750, x1, 2250)
    sketch.box("psdm", x0, 1750, x1, 2250)
    if shape == "L":
        sketch.box("tap", x1 - 500, 2250, x1, 3500)
        sketch.box("psdm", x1 - 500, 2250, x1, 3500)
    for x in range(x0 + 200, x1 - 370, 340):
        sketch.box("licon", x, 1915, x + CUT, 2085)
    if tied and inside:
        for layer in ("li", "met1"):
            sketch.box(layer, 500, 1750, x1, 2250)
    else:
        sketch.box("li", x0, 1750, x1, 2250)
    return sketch.write(path)
