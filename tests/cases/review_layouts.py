"""Built cells with one fault drawn in with klayout.db, for the structure check's known misses."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from thermcells import structure

# sky130 layers, as in the kit's GDS layer map
DIFF = (65, 20)
MET3, MET3_LABEL = (70, 20), (70, 5)


def read(source: Path) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(str(source))
    return layout, layout.top_cell()


def emitters(layout: db.Layout, top: db.Cell) -> list[tuple[db.Box, db.Box]]:
    """The PNP marker and emitter diffusion of every kit device, placed, lowest row first."""
    sheet = structure.Sheet(layout, top)
    found = []
    for device in sheet.devices:
        marker = sheet.within(device, structure.PNP_MARKER).bbox()
        emitter = sheet.within(device, DIFF).inside(sheet.within(device, structure.PNP_MARKER)).bbox()
        found.append((marker, emitter))
    return sorted(found, key=lambda pair: (pair[0].bottom, pair[0].left))


def narrow_emitter(source: Path, path: Path, by: int = 100) -> Path:
    """The PNP array with its middle unit's emitter `by` nm narrower, taken off both sides so that its
    centre stays put.

    Every unit places the one kit cell, so the middle unit gets a copy of it whose emitter alone is narrowed.
    """
    layout, top = read(source)
    placed = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name.startswith(structure.KIT_PREFIX)]
    centre = top.bbox().center()
    middle = min(placed, key=lambda instance: instance.bbox().center().distance(centre))

    kit = layout.cell(middle.cell_index)
    narrowed = layout.create_cell(f"{kit.name}_narrow")
    narrowed.copy_shapes(kit)
    shapes = narrowed.shapes(layout.layer(*DIFF))
    emitter = next(iter(shapes.each()))
    box = emitter.box
    shapes.replace(emitter, db.Box(box.left + by // 2, box.bottom, box.right - by // 2, box.top))
    middle.cell_index = narrowed.cell_index()

    layout.write(str(path))
    return path


def trunks(layout: db.Layout, top: db.Cell) -> list[db.Box]:
    return [shape.box for shape in top.shapes(layout.layer(*MET3)).each() if shape.is_box()]


def trunk_pair(layout: db.Layout, top: db.Cell, net: str) -> tuple[db.Box, db.Box]:
    """The met3 trunk of `net` that carries its port label, and where its twin on the B side stands: the
    mirror image about the middle of the trunks."""
    label = next(text for text in top.shapes(layout.layer(*MET3_LABEL)).each() if text.is_text() and text.text_string == net)
    drawn = trunks(layout, top)
    own = next(trunk for trunk in drawn if trunk.contains(db.Point(label.text_pos.x, label.text_pos.y)))
    twice_middle = min(trunk.left for trunk in drawn) + max(trunk.right for trunk in drawn)
    twin = db.Box(twice_middle - own.right, own.bottom, twice_middle - own.left, own.top)
    return own, twin


def remove_twin_trunk(source: Path, path: Path, net: str = "s") -> Path:
    """The pair cell without the B side's met3 trunk of `net`; the vias under it stay."""
    layout, top = read(source)
    _, twin = trunk_pair(layout, top, net)
    shapes = top.shapes(layout.layer(*MET3))
    shapes.erase(next(shape for shape in shapes.each() if shape.is_box() and shape.box.left == twin.left))
    layout.write(str(path))
    return path
