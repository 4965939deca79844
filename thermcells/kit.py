"""Running ngspice on the kit's models, for the sizing code and the loop model."""

from __future__ import annotations

import os
import re
import subprocess
import tempfile
from pathlib import Path

SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SizingError(RuntimeError):
    """ngspice did not give what the sizing needs."""


def library() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def run_ngspice(deck: str) -> str:
    """Run a deck in a folder of its own, one thread, and return what it printed."""
    with tempfile.TemporaryDirectory(prefix="thermcells-sizing-") as folder:
        Path(folder, ".spiceinit").write_text(SPICE_INIT)
        Path(folder, "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)", done.stdout + done.stderr):
        raise SizingError(f"ngspice failed: {(done.stdout + done.stderr)[-600:]}")
    return done.stdout


def kit_deck(title: str, lines: list[str], corner: str = "tt") -> str:
    return "\n".join([f"* {title}", f".lib {library()} {corner}", *lines, ".end", ""])


def printed(text: str, name: str) -> list[float]:
    return [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)]


def reading(text: str, name: str) -> float:
    """The one value of name that a deck printed."""
    found = printed(text, name)
    if len(found) != 1:
        raise SizingError(f"ngspice printed {len(found)} values of {name}, not one")
    return found[0]
