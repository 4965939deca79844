"""The entry of a command bench that signoff runs once for each corner."""

from __future__ import annotations

import os
import sys
from pathlib import Path


def main(label: str, run, errors: tuple) -> int:
    """Call run(folder, header, netlist, root) with what signoff sets, print its figures, and exit non-zero
    when a simulation or a reading fails."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])
        print(run(folder, header, netlist, Path.cwd()))
    except KeyError as missing:
        print(f"{label}: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    except errors as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    return 0
