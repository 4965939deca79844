"""python -m thermcells cells | blocks | write BUILD"""

from __future__ import annotations

import sys
from pathlib import Path

from . import designs
from .primitives import ParameterError
from .spice import deck


def write_if_changed(path: Path, text: str) -> None:
    """Leave an unchanged file alone, so that make does not run Magic again for it."""
    if not path.exists() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def main(arguments: list[str]) -> int:
    root = Path.cwd()
    try:
        cells = designs.load(root / "designs")
        blocks = designs.blocks(root / "designs")
    except ParameterError as error:
        print(f"thermcells: {error}", file=sys.stderr)
        return 1

    if arguments == ["cells"]:
        print(" ".join(cell.name for cell in cells))
        return 0
    if arguments == ["blocks"]:
        print(" ".join(block.name for block in blocks))
        return 0
    if len(arguments) == 2 and arguments[0] == "write":
        build = Path(arguments[1])
        for cell in cells:
            write_if_changed(build / "spice" / f"{cell.name}.spice", deck(cell.subcircuit()))
            write_if_changed(build / "tcl" / f"{cell.name}.tcl", cell.drawing().script(f"{build}/gds/{cell.name}.gds"))
        for block in blocks:
            write_if_changed(build / "spice" / f"{block.name}.spice", block.netlist())
        return 0
    print("usage: python -m thermcells cells | blocks | write BUILD", file=sys.stderr)
    return 2


sys.exit(main(sys.argv[1:]))
