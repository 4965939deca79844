"""Small GDS cases for the structure check: MIM arrays of a stand-in cap_mim_m3_1 in a psub ring, drawn with klayout.db."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from cases import structure_layouts as base

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
LAYERS = base.LAYERS | {
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44),
}
LABELS = base.LABELS | {"met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# the stand-in unit, in nm from the lower left corner of its metal 3, laid out as the kit's generator does
SIDE = 8000
PLATE = (SIDE + 1860, SIDE + 400)
CAPM = 200
TOP = (395, SIDE + 5)
PITCH = (PLATE[0] + 1200, PLATE[1] + 1200)
ORIGIN = 3000
RING_GAP = 2000
LINE = 1600
TIE = 500


class Sketch(base.Sketch):
    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int, cell: db.Cell | None = None) -> None:
        (cell or self.top).shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(x0, y0, x1, y1))

    def label(self, layer: str, text: str, x: int, y: int, cell: db.Cell | None = None) -> None:
        (cell or self.top).shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, x, y))

    def mim(self, side: int = SIDE) -> db.Cell:
        """The MIM stand-in, drawn once for each side of capm: bottom plate, capm, and the top plate's metal 4
        on via 3, all placed from the bottom plate's lower left corner as the kit's generator does."""
        name = DEVICE if side == SIDE else f"{DEVICE}_{side}"
        if self.layout.has_cell(name):
            return self.layout.cell(name)
        cell = self.layout.create_cell(name)
        self.box("met3", 0, 0, *PLATE, cell)
        self.box("capm", CAPM, CAPM, CAPM + side, CAPM + side, cell)
        self.box("via3", CAPM + 1000, CAPM + 1000, CAPM + SIDE - 1000, CAPM + SIDE - 1000, cell)
        self.box("met4", TOP[0], TOP[0], TOP[1], TOP[1], cell)
        return cell


def centre(column: int, row: int) -> tuple[int, int]:
    """The middle of a unit's capm, which the check reports a unit by."""
    return ORIGIN + column * PITCH[0] + CAPM + SIDE // 2, ORIGIN + row * PITCH[1] + CAPM + SIDE // 2


def array_case(path: Path, pattern: str = "DABBAD/DBAABD/DABBAD/DBAABD", missing: tuple[int, int] | None = None,
               dummy_on_signal: tuple[int, int] | None = None, small: tuple[int, int] | None = None) -> Path:
    """Units by pattern, top row first; each letter's top plates on a labelled metal 5 line in every row.

    A dummy's top plate is tied to the ring through a via stack at the nearer side, or at the top or bottom
    edge for a dummy inside a dummy row. The unit at `missing` is left out, the dummy at `dummy_on_signal`
    is wired onto the line of the capacitor beside it instead of to the ring, and the unit at `small` has a
    capm 0.1 um smaller a side.
    """
    sketch = Sketch("mims")
    rows = pattern.split("/")
    columns = len(rows[0])
    roles = {(column, len(rows) - 1 - index): letter for index, line in enumerate(rows) for column, letter in enumerate(line)}
    letters = sorted(set(pattern) - {"D", "/"})
    outer = (ORIGIN - RING_GAP, ORIGIN - RING_GAP,
             ORIGIN + columns * PITCH[0] - 1200 + RING_GAP, ORIGIN + len(rows) * PITCH[1] - 1200 + RING_GAP)
    base.ring(sketch, *outer)

    for (column, row), role in sorted(roles.items()):
        if (column, row) == missing:
            continue
        x, y = ORIGIN + column * PITCH[0], ORIGIN + row * PITCH[1]
        cell = sketch.mim(SIDE - 100 if (column, row) == small else SIDE)
        sketch.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        if role == "D" and (column, row) != dummy_on_signal:
            tie(sketch, column, row, columns, len(rows), outer)

    # top plate lines, one track for each letter
    if dummy_on_signal:
        column, row = dummy_on_signal
        beside = roles[column + 1 if column == 0 else column - 1, row]
    for row in range(len(rows)):
        y0 = ORIGIN + row * PITCH[1]
        for index, letter in enumerate(letters):
            track = y0 + TOP[0] + (index + 1) * (TOP[1] - TOP[0]) // (len(letters) + 1)
            units = [column for column in range(columns) if roles[column, row] == letter and (column, row) != missing]
            if dummy_on_signal and dummy_on_signal[1] == row and letter == beside:
                units.append(dummy_on_signal[0])
            if not units:
                continue
            xs = [centre(column, row)[0] for column in units]
            sketch.box("met5", min(xs) - LINE, track - LINE // 2, max(xs) + LINE, track + LINE // 2)
            for x in xs:
                sketch.box("via4", x - 400, track - 400, x + 400, track + 400)
            sketch.label("met5", f"{letter.lower()}t", xs[0], track)
    return sketch.write(path)


def tie(sketch: Sketch, column: int, row: int, columns: int, rows: int, outer: tuple[int, int, int, int]) -> None:
    """Metal 4 from the dummy's top plate out to the ring band, then down to the ring's metal 1."""
    x, y = ORIGIN + column * PITCH[0], ORIGIN + row * PITCH[1]
    middle_x, middle_y = centre(column, row)
    if column in (0, columns - 1):
        band = outer[0] if column == 0 else outer[2] - 500
        stub = (band, middle_y - TIE, x + TOP[0] + 1000, middle_y + TIE) if column == 0 else \
            (x + TOP[1] - 1000, middle_y - TIE, band + 500, middle_y + TIE)
        stack = (band, middle_y - TIE, band + 500, middle_y + TIE)
    elif row in (0, rows - 1):
        band = outer[1] if row == 0 else outer[3] - 500
        stub = (middle_x - TIE, band, middle_x + TIE, y + TOP[0] + 1000) if row == 0 else \
            (middle_x - TIE, y + TOP[1] - 1000, middle_x + TIE, band + 500)
        stack = (middle_x - TIE, band, middle_x + TIE, band + 500)
    else:
        raise ValueError(f"the stand-in ties only dummies on the edge of the array, not ({column}, {row})")
    sketch.box("met4", *stub)
    for layer in ("via3", "met3", "via2", "met2", "via1", "met1"):
        sketch.box(layer, *stack)
