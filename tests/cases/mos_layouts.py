"""Small GDS cases for the structure check: rows of a stand-in pfet_g5v0d10v5 finger in a ring, drawn with klayout.db."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from cases.structure_layouts import CUT, Sketch, ring

DEVICE = "sky130_fd_pr__pfet_g5v0d10v5"

# the stand-in finger, in nm about the middle of its channel: W 2 um, L 0.5 um
HALF_W, HALF_L = 1000, 250
DIFF_HALF = HALF_L + 290
STRIP_X = HALF_L + 145
STRIP_HALF, STRIP_REACH = 115, 900
PAD = (1150, 1500)
POLY_END = 1130

# the row about its first finger's channel
X0, YC = 5000, 6000
PITCH = 2000
MARGIN = (3000, 4000)
BAND = 250
BUS = (1700, 2000)
DRAIN_Y = {"A": 400, "B": -400}
VIA = 150
LINE = 300


def finger(sketch: Sketch) -> db.Cell:
    """The finger stand-in, drawn once: diffusion crossed by the gate, contacts up to metal 1 on both sides and on the gate."""
    if sketch.layout.has_cell(DEVICE):
        return sketch.layout.cell(DEVICE)
    cell = sketch.layout.create_cell(DEVICE)
    sketch.box("diff", -DIFF_HALF, -HALF_W, DIFF_HALF, HALF_W, cell)
    sketch.box("poly", -HALF_L, -POLY_END, HALF_L, PAD[1], cell)

    # source and drain
    for x in (-STRIP_X, STRIP_X):
        sketch.box("li", x - CUT // 2, -STRIP_REACH, x + CUT // 2, STRIP_REACH, cell)
        sketch.box("met1", x - STRIP_HALF, -STRIP_REACH, x + STRIP_HALF, STRIP_REACH, cell)
        for layer, pitch in (("licon", 340), ("mcon", 360)):
            for y in range(-STRIP_REACH + 100, STRIP_REACH - CUT - 99, pitch):
                sketch.box(layer, x - CUT // 2, y, x + CUT // 2, y + CUT, cell)

    # gate contact above the channel
    middle = sum(PAD) // 2
    sketch.box("li", -HALF_L, PAD[0] + 30, HALF_L, PAD[1], cell)
    sketch.box("met1", -HALF_L + 20, PAD[0], HALF_L - 20, PAD[1], cell)
    for layer in ("licon", "mcon"):
        sketch.box(layer, -CUT // 2, middle - CUT // 2, CUT // 2, middle + CUT // 2, cell)
    return cell


def row_case(path: Path, pattern: str = "DABBAD", bussed: str = "") -> Path:
    """One row of fingers by pattern: A and B drive the labelled drains d1 and d2, D is a dummy.

    Every gate but a dummy's is on the labelled metal 1 bus g above the row. Sources, and a dummy's source,
    drain and gate, are strapped to the ring's metal 1. The dummy at the end named by `bussed` (left or
    right) has its gate on the bus instead. A pattern of one letter is a lone transistor.
    """
    sketch = Sketch("mos_row")
    cell = finger(sketch)

    def x(index: int) -> int:
        return X0 + index * PITCH

    last = len(pattern) - 1
    outer = (X0 - MARGIN[0], YC - MARGIN[1], x(last) + MARGIN[0], YC + MARGIN[1])
    ring(sketch, *outer)

    ends = {"left": 0, "right": last}
    gated = [index for index, letter in enumerate(pattern) if letter != "D"]
    if bussed:
        gated.append(ends[bussed])
    for index, letter in enumerate(pattern):
        centre = x(index)
        sketch.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(centre, YC)))
        source, drain = centre - STRIP_X, centre + STRIP_X
        tied = (source, drain) if letter == "D" else (source,)
        for strip in tied:
            sketch.box("met1", strip - STRIP_HALF, outer[1] + BAND, strip + STRIP_HALF, YC)

        # gate to the bus, or a dummy's gate out to the ring's nearer side
        if index in gated:
            sketch.box("met1", centre - HALF_L + 20, YC + PAD[0], centre + HALF_L - 20, YC + BUS[1])
        elif index < len(pattern) / 2:
            sketch.box("met1", outer[0] + BAND, YC + PAD[0], centre + HALF_L - 20, YC + PAD[1])
        else:
            sketch.box("met1", centre - HALF_L + 20, YC + PAD[0], outer[2] - BAND, YC + PAD[1])

    left, right = x(min(gated)), x(max(gated))
    sketch.box("met1", left - HALF_L, YC + BUS[0], right + HALF_L, YC + BUS[1])
    sketch.label("met1", "g", left, YC + sum(BUS) // 2)

    # drains on a metal 2 line for each letter
    for letter, net in (("A", "d1"), ("B", "d2")):
        drains = [x(index) + STRIP_X for index, mark in enumerate(pattern) if mark == letter]
        if not drains:
            continue
        y = YC + DRAIN_Y[letter]
        for drain in drains:
            sketch.box("via1", drain - VIA // 2, y - VIA // 2, drain + VIA // 2, y + VIA // 2)
        sketch.box("met2", drains[0] - LINE // 2, y - LINE // 2, drains[-1] + LINE // 2, y + LINE // 2)
        sketch.label("met2", net, drains[0], y)
    return sketch.write(path)
