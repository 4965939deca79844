"""Small GDS cases for the structure check: upright series stacks of the stand-in finger in a ring, drawn with klayout.db."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from cases.structure_layouts import HALF_L, HALF_W, PAD, STRIP_HALF, STRIP_X, Sketch, finger, ring

# stacks about the first stack's lowest channel, turned a quarter so that their channels run up the row
X0, Y0 = 6000, 5000
PITCH = 4000
SERIES = 2 * STRIP_X
MARGIN = (4000, 3000)
VIA, LINE, RISE = 150, 300, 400
BUS = 300


def stack_case(path: Path, pattern: str = "DABBAD", stack: int = 3, narrow: tuple[int, int, int] | None = None,
               loose_dummies: bool = False) -> Path:
    """One row of stacks by pattern: A and B drive the labelled drains d1 and d2 at the stacks' upper ends, and
    D is a dummy.

    The stacks' lower strips, which are their sources, lie on a metal 1 rail between the ring's sides. Each
    signal stack has its gate pads strapped up to the labelled metal 1 bus g above the row; a dummy's strap
    runs down to the rail and takes every strip of its stack, or with loose_dummies only its two end strips,
    so that its inner nodes join nothing but its own devices. `narrow` gives the device at (stack, device)
    a W of that many nm.
    """
    sketch = Sketch("mos_stack")
    last = len(pattern) - 1
    height = (stack - 1) * SERIES

    def x(index: int) -> int:
        return X0 + index * PITCH

    def device_y(index: int) -> int:
        return Y0 + index * SERIES

    low_strip = (Y0 - STRIP_X - STRIP_HALF, Y0 - STRIP_X + STRIP_HALF)
    high_strip = (device_y(stack - 1) + STRIP_X - STRIP_HALF, device_y(stack - 1) + STRIP_X + STRIP_HALF)
    lines = {"A": (high_strip[0] + high_strip[1]) // 2, "B": (high_strip[0] + high_strip[1]) // 2 + RISE}
    bus = lines["B"] + RISE
    outer = (x(0) - MARGIN[0], Y0 - MARGIN[1], x(last) + MARGIN[0], bus + MARGIN[1])
    ring(sketch, *outer)
    sketch.box("met1", outer[0], low_strip[0], outer[2], low_strip[1])

    drains: dict[str, list[int]] = {}
    for column, letter in enumerate(pattern):
        centre = x(column)
        pads = []
        for index in range(stack):
            half_w = narrow[2] // 2 if narrow and narrow[:2] == (column, index) else HALF_W
            cell = finger(sketch, half_w, HALF_L)
            sketch.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90, centre, device_y(index))))
            pads.append((centre - half_w - PAD[1] + HALF_W, centre - half_w - PAD[0] + HALF_W))
        left, right = max(pad[0] for pad in pads), min(pad[1] for pad in pads)
        pad_low, pad_high = Y0 - HALF_L + 20, device_y(stack - 1) + HALF_L - 20

        if letter == "D":
            sketch.box("met1", left, low_strip[0], right, high_strip[1])
            strips = [device_y(index) + STRIP_X for index in range(-1, stack)]
            if loose_dummies:
                strips = [strips[0], strips[-1]]
            for middle in strips:
                sketch.box("met1", left, middle - STRIP_HALF, centre - HALF_W + 200, middle + STRIP_HALF)
            continue
        sketch.box("met1", left, pad_low, right, bus + BUS // 2)
        drains.setdefault(letter, []).append(centre)
        if letter == "B":
            sketch.box("met1", centre - VIA, high_strip[0], centre + VIA, lines["B"] + VIA)

    gated = [x(column) for column, letter in enumerate(pattern) if letter != "D"]
    sketch.box("met1", min(gated) - HALF_W - PAD[1], bus - BUS // 2, max(gated) + HALF_W, bus + BUS // 2)
    sketch.label("met1", "g", min(gated), bus)

    for letter, net in (("A", "d1"), ("B", "d2")):
        y = lines[letter]
        for centre in drains.get(letter, []):
            sketch.box("via1", centre - VIA // 2, y - VIA // 2, centre + VIA // 2, y + VIA // 2)
        if letter in drains:
            sketch.box("met2", drains[letter][0] - LINE, y - LINE // 2, drains[letter][-1] + LINE, y + LINE // 2)
            sketch.label("met2", net, drains[letter][0], y)
    return sketch.write(path)
