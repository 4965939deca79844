"""The entry of a command bench that signoff runs once for each corner."""

from __future__ import annotations

import os
import re
import subprocess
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


def ngspice(folder: Path, name: str, deck: str, error: type) -> str:
    """Run a deck as name.sp in the bench's folder, keep its log as name.log, and return what it printed; a failed
    run or an error line raises `error`."""
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)", output):
        raise error(f"ngspice failed on {name}.sp: {output[-400:]}")
    return output


def reading(output: str, name: str, error: type) -> float:
    """The one value of name that a deck printed."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", output)
    if len(found) != 1:
        raise error(f"the deck printed {len(found)} values of {name}, not one")
    return float(found[0])
