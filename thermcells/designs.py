"""The committed parameter sets under designs/: [[cell]] tables of primitives and [block] tables of blocks."""

from __future__ import annotations

import tomllib
from pathlib import Path

from .blocks import BLOCKS
from .primitives import PRIMITIVES, ParameterError


def read(folder: Path) -> list[tuple[Path, dict]]:
    files = sorted(Path(folder).glob("*.toml"))
    if not files:
        raise ParameterError(f"no parameter sets in {folder}")
    tables = []
    for path in files:
        try:
            tables.append((path, tomllib.loads(path.read_text())))
        except tomllib.TOMLDecodeError as error:
            raise ParameterError(f"{path}: {error}") from None
    return tables


def blocks(folder: Path) -> list:
    """Every block of designs/, as block objects."""
    found = []
    for path, document in read(folder):
        if "block" not in document:
            continue
        table = dict(document["block"])
        kind = table.pop("kind", None)
        if kind not in BLOCKS:
            raise ParameterError(f"{path}: unknown block {kind!r}")
        block, parameters = BLOCKS[kind]
        found.append(block(parameters.from_table(table)))
    return found


def primitives(folder: Path) -> list:
    """The [[cell]] tables of designs/ as cells, in file order."""
    cells, names = [], {}
    for path, document in read(folder):
        for table in document.get("cell", []):
            table = dict(table)
            kind = table.pop("primitive", None)
            if kind not in PRIMITIVES:
                raise ParameterError(f"{path}: unknown primitive {kind!r}")
            primitive, parameters = PRIMITIVES[kind]
            try:
                cell = primitive(parameters(**table))
            except TypeError as error:
                raise ParameterError(f"{path}: {kind}: {error}") from None
            if cell.name in names:
                raise ParameterError(f"{path}: cell {cell.name} is also in {names[cell.name]}")
            names[cell.name] = path
            cells.append(cell)
    return cells


def load(folder: Path) -> list:
    """Every drawn cell: the primitives of designs/ in file order, then any block subcell not among them."""
    cells = primitives(folder)
    names = {cell.name for cell in cells}
    for block in blocks(folder):
        for cell in block.subcells():
            if cell.name not in names:
                names.add(cell.name)
                cells.append(cell)
    return cells
