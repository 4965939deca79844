"""The committed parameter sets under designs/, one [[cell]] table each."""

from __future__ import annotations

import tomllib
from pathlib import Path

from .primitives import PRIMITIVES, ParameterError


def load(folder: Path) -> list:
    """Every cell of every designs/*.toml, as primitive objects, in file order."""
    cells, names = [], {}
    files = sorted(Path(folder).glob("*.toml"))
    if not files:
        raise ParameterError(f"no parameter sets in {folder}")
    for path in files:
        try:
            tables = tomllib.loads(path.read_text()).get("cell", [])
        except tomllib.TOMLDecodeError as error:
            raise ParameterError(f"{path}: {error}") from None
        for table in tables:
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
