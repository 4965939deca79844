"""Small GDS cases for the structure check: guard rings and PNP-like devices drawn with klayout.db."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

DEVICE = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "marker": (82, 44),
    "poly": (66, 20), "resistor": (66, 13),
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
        """The PNP stand-in, drawn once: marker, emitter with its contacts up to metal 1, base and collector taps."""
        if self._device:
            return self._device
        cell = self._device = self.layout.create_cell(DEVICE)
        middle = SIZE // 2
        self.box("marker", 135, 135, SIZE - 135, SIZE - 135, cell)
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
         split: int = 0, split_layers: tuple[str, ...] = (), bare: tuple[str, ...] = ()) -> None:
    """A guard ring with its outer edge on the box.

    The right side of every layer in split_layers is drawn in two pieces at mid-height, `split` nm apart
    (a negative split overlaps them). The cut layers in `bare` have no cuts on the right side.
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
            if layer not in bare:
                sketch.box(layer, x1 - high, y, x1 - low, y + CUT)


def ring_case(path: Path, outer: tuple[int, int] = (8000, 6000), **options) -> Path:
    sketch = Sketch("ring")
    ring(sketch, 0, 0, *outer, **options)
    return sketch.write(path)


def place(sketch: Sketch, x: int, y: int, role: str) -> None:
    """One device with its lower left corner at (x, y), its base strapped to its collector.

    A dummy's emitter is strapped to its base too, unless the role is "floating".
    """
    sketch.top.insert(db.CellInstArray(sketch.device.cell_index(), db.Trans(x, y)))
    low, high = SIZE // 2 - STRAP // 2, SIZE // 2 + STRAP // 2
    sketch.box("li", x + COLLECTOR[1], y + low, x + BASE[0], y + high)
    sketch.box("li", x + SIZE - BASE[0], y + low, x + SIZE - COLLECTOR[1], y + high)
    if role == "dummy":
        sketch.box("li", x + BASE[1], y + low, x + EMITTER, y + high)
        sketch.box("li", x + SIZE - EMITTER, y + low, x + SIZE - BASE[1], y + high)


def array_case(path: Path, missing: tuple[int, int] | None = None, dummy: str = "dummy",
               outsider: bool = False, guard: bool = True) -> Path:
    """5x5 PNPs: e1 in the middle, e8 as its eight neighbours on a labelled metal 2 loop, sixteen dummies."""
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
            role = ("e1" if (column, row) == (2, 2) else "e8") if inner else dummy
            place(sketch, origin + column * PITCH, origin + row * PITCH, role)
            if role == "e8":
                sketch.box("via1", centre(column) - 150, centre(row) - 150, centre(column) + 150, centre(row) + 150)

    for index in (1, 3):
        sketch.box("met2", centre(1) - half, centre(index) - half, centre(3) + half, centre(index) + half)
        sketch.box("met2", centre(index) - half, centre(1) - half, centre(index) + half, centre(3) + half)
    sketch.label("met2", "e8", centre(1), centre(1))
    sketch.box("met1", centre(2) - half, centre(2) - half, centre(2) + half, centre(2) + half)
    sketch.label("met1", "e1", centre(2), centre(2))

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


def resistor(sketch: Sketch) -> db.Cell:
    """The strip stand-in, drawn once: poly, its resistor marker, and a head at each end up to metal 1."""
    cell = sketch.layout.cell(RESISTOR) if sketch.layout.has_cell(RESISTOR) else None
    if cell:
        return cell
    cell = sketch.layout.create_cell(RESISTOR)
    sketch.box("poly", -RES_HALF, -RES_BODY - RES_HEAD, RES_HALF, RES_BODY + RES_HEAD, cell)
    sketch.box("resistor", -RES_HALF, -RES_BODY, RES_HALF, RES_BODY, cell)
    for sign in (1, -1):
        low, high = sorted((sign * (RES_BODY + 200), sign * (RES_BODY + RES_HEAD - 100)))
        for layer in ("li", "met1"):
            sketch.box(layer, -RES_HALF + 50, low, RES_HALF - 50, high, cell)
        for layer in ("licon", "mcon"):
            sketch.box(layer, -CUT // 2, low + 200, CUT // 2, low + 200 + CUT, cell)
    return cell


def resistor_case(path: Path, pattern: str = "DABBAD", dummy_on: str = "") -> Path:
    """One row of strips: each letter's strips in series, top and bottom in turn, with labels at the free ends.

    A dummy has both heads on the ring's metal 1, or on the labelled net `dummy_on` where that is given.
    """
    sketch = Sketch("row")
    cell = resistor(sketch)
    x0, yc = 3000, 8000
    head_y = {"top": yc + RES_BODY + RES_HEAD // 2, "bottom": yc - RES_BODY - RES_HEAD // 2}
    for index in range(len(pattern)):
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
