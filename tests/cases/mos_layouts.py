"""Small GDS cases for the structure check: rows of a stand-in pfet_g5v0d10v5 finger in a ring, drawn with klayout.db."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from cases.structure_layouts import FINGER, HALF_L, HALF_W, PAD, STRIP_HALF, STRIP_X, Sketch, finger, ring

DEVICE = FINGER

# the rows about the first finger's channel of the top row
X0, YC = 5000, 6000
PITCH = 2000
ROW_PITCH = 5000
MARGIN = (3000, 4000)
BAND = 250
BUS = (1700, 2000)
DRAIN_Y = {"A": 400, "B": -400}
VIA = 150
LINE = 300


def row_case(path: Path, pattern: str = "DABBAD", bussed: str = "", narrow: tuple[int, int] | None = None,
             dummy_l: int = HALF_L, signal_l: int = HALF_L, off_line: tuple[int, int] | None = None,
             far_dummy: int = 0) -> Path:
    """Rows of fingers by pattern, top row first and rows split by '/': A and B drive the labelled drains d1
    and d2, D is a dummy.

    Every gate but a dummy's is on a labelled metal 1 bus g above its row. Sources, and a dummy's source,
    drain and gate, are strapped to the ring's metal 1 below the row. The dummy at the end named by
    `bussed` (left or right, top row) has its gate on the bus instead. A pattern of one letter is a lone
    transistor. Faults for the size and placement rules: `narrow` gives the finger at (index, row) a W of
    that many nm, the dummies and the signal fingers get half lengths dummy_l and signal_l, `off_line`
    moves the finger at (index, row) up by nm, and the top row's right dummy stands far_dummy nm further out.
    """
    sketch = Sketch("mos_row")
    rows = pattern.split("/")
    last = len(rows[0]) - 1

    def x(index: int) -> int:
        return X0 + index * PITCH

    bottom = YC - (len(rows) - 1) * ROW_PITCH
    outer = (X0 - MARGIN[0], bottom - MARGIN[1], x(last) + far_dummy + MARGIN[0], YC + MARGIN[1])
    ring(sketch, *outer)

    for number, line in enumerate(rows):
        y = YC - number * ROW_PITCH
        ends = {"left": 0, "right": len(line) - 1}
        gated = [index for index, letter in enumerate(line) if letter != "D"]
        if bussed and number == 0:
            gated.append(ends[bussed])
        drains: dict[str, list[int]] = {}
        for index, letter in enumerate(line):
            centre = x(index) + (far_dummy if number == 0 and index == len(line) - 1 and letter == "D" else 0)
            half_w = narrow[1] // 2 if narrow and narrow[0] == (index, number) else HALF_W
            half_l = dummy_l if letter == "D" else signal_l
            lift = off_line[1] if off_line and off_line[0] == (index, number) else 0
            cell = finger(sketch, half_w, half_l)
            sketch.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(centre, y + lift)))
            strip_x = half_l + STRIP_X - HALF_L
            source, drain = centre - strip_x, centre + strip_x
            pad = (half_w + PAD[0] - HALF_W + lift, half_w + PAD[1] - HALF_W + lift)
            tied = (source, drain) if letter == "D" else (source,)
            for strip in tied:
                sketch.box("met1", strip - STRIP_HALF, y - ROW_PITCH // 2 + BAND, strip + STRIP_HALF, y)
            if letter != "D":
                drains.setdefault(letter, []).append(drain)

            # gate to the bus, or a dummy's gate out to its source strip
            if index in gated:
                sketch.box("met1", centre - half_l + 20, y + pad[0], centre + half_l - 20, y + BUS[1])
            else:
                sketch.box("met1", source - STRIP_HALF, y + pad[0], centre + half_l - 20, y + pad[1])
                sketch.box("met1", source - STRIP_HALF, y, source + STRIP_HALF, y + pad[1])

        left, right = x(min(gated)), x(max(gated))
        sketch.box("met1", left - HALF_L, y + BUS[0], right + HALF_L, y + BUS[1])
        sketch.label("met1", "g", left, y + sum(BUS) // 2)

        # drains on a metal 2 line for each letter
        for letter, net in (("A", "d1"), ("B", "d2")):
            if letter not in drains:
                continue
            line_y = y + DRAIN_Y[letter]
            for drain in drains[letter]:
                sketch.box("via1", drain - VIA // 2, line_y - VIA // 2, drain + VIA // 2, line_y + VIA // 2)
            sketch.box("met2", drains[letter][0] - LINE // 2, line_y - LINE // 2, drains[letter][-1] + LINE // 2,
                       line_y + LINE // 2)
            sketch.label("met2", net, drains[letter][0], line_y)

    # a metal 1 rail under each row, on the ring, for the sources and dummies
    for number in range(len(rows)):
        y = YC - number * ROW_PITCH - ROW_PITCH // 2
        sketch.box("met1", outer[0], y, outer[2], y + BAND)
    return sketch.write(path)
