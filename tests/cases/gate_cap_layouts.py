"""Copies of a built gate capacitor with one fault planted, written with klayout.db for the structure check."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

KIT_PREFIX = "sky130_fd_pr__"
PFET = KIT_PREFIX + "pfet_g5v0d10v5"
MIM = KIT_PREFIX + "cap_mim_m3_1"
DIFF, POLY, CAPM = (65, 20), (66, 20), (89, 44)


def places(layout: db.Layout, top: db.Cell, kind: str) -> dict[tuple[int, int], db.Instance]:
    """The top cell's instances of one kit device by (column, row), row 0 at the bottom."""
    found = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name.startswith(kind)]
    xs = sorted({instance.bbox().center().x for instance in found})
    ys = sorted({instance.bbox().center().y for instance in found})
    return {(xs.index(instance.bbox().center().x), ys.index(instance.bbox().center().y)): instance
            for instance in found}


def channel(layout: db.Layout, cell: db.Cell) -> db.Box:
    """Where the gate poly crosses the diffusion, in the cell's own coordinates."""
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*POLY)))
    diffusion = db.Region(cell.begin_shapes_rec(layout.layer(*DIFF)))
    return (poly & diffusion).bbox()


def copy(source: Path, path: Path, change) -> Path:
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cells()[0])
    layout.write(str(path))
    return path


def without_pmos(source: Path, path: Path, place: tuple[int, int]) -> Path:
    """The PMOS at (column, row) taken out, its MIM unit and wiring left as they are."""
    return copy(source, path, lambda layout, top: places(layout, top, PFET)[place].delete())


def with_short_gate(source: Path, path: Path, place: tuple[int, int], by: int) -> Path:
    """The PMOS at (column, row) given a copy of its kit cell whose gate is `by` nm shorter at each side of the
    channel, over the diffusion only, so that the gate stays one piece with its contact heads."""
    def change(layout: db.Layout, top: db.Cell) -> None:
        instance = places(layout, top, PFET)[place]
        kit = layout.cell(instance.cell_index)
        short = kit.dup()
        short.name = f"{kit.name}_short"
        gate = channel(layout, short)
        poly = layout.layer(*POLY)
        trimmed = db.Region(short.shapes(poly)) - db.Region(db.Box(gate.left, gate.bottom, gate.left + by, gate.top)) \
            - db.Region(db.Box(gate.right - by, gate.bottom, gate.right, gate.top))
        short.shapes(poly).clear()
        short.shapes(poly).insert(trimmed)
        instance.cell_index = short.cell_index()
    return copy(source, path, change)


def flattened(source: Path, path: Path) -> Path:
    return copy(source, path, lambda layout, top: top.flatten(True))


def without_every_pmos(source: Path, path: Path) -> Path:
    """Every PMOS kit cell deleted, and with it every instance of it."""
    def change(layout: db.Layout, top: db.Cell) -> None:
        kits = [cell.cell_index() for cell in layout.each_cell() if cell.name.startswith(PFET)]
        for index in kits:
            layout.delete_cell(index)
    return copy(source, path, change)
