"""Faults planted in a copy of the built current mirror whose filtered outputs take gf and casf."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

VIA1 = (68, 44)


def gate_cuts(layout: db.Layout, top: db.Cell) -> tuple[list[db.Box], list[db.Box]]:
    """The via 1 cuts of the main row's gate straps, on its near bus and on its far bus, each from the left.

    The main row's two gate buses run below everything else in the cell, so their cuts are its two lowest
    rows of via 1.
    """
    cuts = [shape.box for shape in top.shapes(layout.layer(*VIA1)).each() if shape.is_box()]
    far, near = sorted({box.center().y for box in cuts})[:2]
    return tuple(sorted((box for box in cuts if box.center().y == level), key=lambda box: box.left)
                 for level in (near, far))


def swapped_gates(source: Path, path: Path, near: int = 0, far: int = 0) -> Path:
    """A copy of the built mirror in which two main stacks trade gates: the strap cut of stack `near` on the
    near bus (g) and that of stack `far` on the far bus (gf), each counted from the left among its bus's
    stacks, move to the other bus.

    Every strap crosses both buses, so only the cuts move and no drawn size changes.
    """
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    near_cuts, far_cuts = gate_cuts(layout, top)
    first, second = near_cuts[near], far_cuts[far]
    shapes = top.shapes(layout.layer(*VIA1))
    for shape in [shape for shape in shapes.each() if shape.is_box() and shape.box in (first, second)]:
        shapes.erase(shape)
    step = first.center().y - second.center().y
    shapes.insert(first.moved(0, -step))
    shapes.insert(second.moved(0, step))
    layout.write(str(path))
    return path
