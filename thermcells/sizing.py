"""Sizes taken from the kit's models: python -m thermcells.sizing writes them into designs/.

make never runs this, so a planted fault is built with the committed sizes and is not re-fitted.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

RESISTOR = "sky130_fd_pr__res_xhigh_po_1p41"
UNIT_TARGET_OHM = 9000.0
LENGTH_GRID_UM = 0.01
R1_UNITS, R2_UNITS = 4, 39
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


def unit_resistance(length_um: float, temps_c=(27.0,), corner: str = "tt") -> list[float]:
    """The unit's resistance in ohm at each temperature, from 1 uA through it with its substrate on ground."""
    lines = [f"* {RESISTOR} l={length_um}", f".lib {library()} {corner}",
             f"X1 top 0 0 {RESISTOR} l={length_um}", "I1 0 top 1u", ".control"]
    for temp in temps_c:
        lines += [f"set temp = {temp}", "op", "let unit_ohm = v(top) / 1u", "print unit_ohm"]
    lines += [".endc", ".end", ""]
    found = [float(value) for value in re.findall(r"(?m)^unit_ohm\s*=\s*(\S+)", run_ngspice("\n".join(lines)))]
    if len(found) != len(temps_c):
        raise SizingError(f"ngspice printed {len(found)} resistances for {len(temps_c)} temperatures")
    return found


def unit_length(target_ohm: float = UNIT_TARGET_OHM) -> float:
    """The unit length, on the 10 nm grid, whose resistance at tt and 27 C is nearest the target.

    The body is linear in length and the heads are fixed, so two lengths fix the line.
    """
    short, long = 4.0, 8.0
    low, high = unit_resistance(short)[0], unit_resistance(long)[0]
    slope = (high - low) / (long - short)
    return round((short + (target_ohm - low) / slope) / LENGTH_GRID_UM) * LENGTH_GRID_UM


def interleave(few: int, many: int, dummies: int = 1) -> str:
    """A row of A (few) and B (many) units with both centroids in the middle and dummies at both ends.

    The A units are spread evenly and mirrored about the centre, so their mean position is the middle.
    """
    count = few + many
    if few % 2 and count % 2 == 0:
        raise ValueError("an odd number of A units needs an odd row to sit on its centre")
    places = set()
    for index in range(few // 2):
        place = round((index + 0.5) * count / few - 0.5)
        places |= {place, count - 1 - place}
    if few % 2:
        places.add((count - 1) // 2)
    row = "".join("A" if place in places else "B" for place in range(count))
    return "D" * dummies + row + "D" * dummies


def write_res_array(path: Path, length_um: float, pattern: str) -> None:
    path.write_text("\n".join([
        "# Written by python -m thermcells.sizing from the kit's models; rerun it rather than editing by hand.",
        f"# R1 is {R1_UNITS} units (A) and R2 {R2_UNITS} (B), interleaved with a common centroid.",
        "[[cell]]",
        'primitive = "res_array"',
        f"unit_length = {length_um:.2f}",
        f'pattern = "{pattern}"',
        "ring_width = 0.5",
        "",
    ]))


def main(arguments: list[str]) -> int:
    if arguments:
        print("usage: python -m thermcells.sizing", file=sys.stderr)
        return 2
    length = unit_length()
    resistance = unit_resistance(length)[0]
    write_res_array(Path("designs/res_array.toml"), length, interleave(R1_UNITS, R2_UNITS))
    print(f"res_array: unit {length:.2f} um, {resistance:.1f} ohm at tt and 27 C")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
