"""Figures that benches print through a script after ngspice: python -m thermcells.post NAME [LOG]."""

from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    """A log that does not hold what the figure needs."""


def delta_vbe_mv(temp_c: float, ratio: float) -> float:
    """(kT/q) ln(ratio), in mV: delta-VBE of two equal currents at a 1:ratio emitter density."""
    return 1000 * BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE * math.log(ratio)


def one_value(text: str, pattern: str, what: str) -> float:
    """The one reading of a figure in a log; two readings fail even when they are equal."""
    try:
        found = [float(value) for value in re.findall(pattern, text, re.M)]
    except ValueError as error:
        raise MeasureError(f"{what}: {error}") from None
    if len(found) != 1:
        raise MeasureError(f"the log holds {len(found) or 'no'} {'values' if found else 'value'} of {what}, not one")
    value = found[0]
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {value}")
    return value


def dvbe_error(text: str, ratio: float = 8) -> dict[str, float]:
    """Error of the printed delta-VBE against (kT/q) ln(ratio) at the temperature that ngspice ran at."""
    temp_c = one_value(text, rf"^\s*Doing analysis at TEMP = ({NUMBER})", "the analysis temperature")
    dvbe_mv = one_value(text, rf"^\s*dvbe_mv\s*=\s*(\S+)", "dvbe_mv")
    ideal = delta_vbe_mv(temp_c, ratio)
    return {"dvbe_ideal_mv": ideal, "dvbe_err_pct": 100 * (dvbe_mv / ideal - 1)}


FIGURES = {"dvbe_error": dvbe_error}


def main(arguments: list[str]) -> int:
    if not arguments or arguments[0] not in FIGURES or len(arguments) > 2:
        print(f"usage: python -m thermcells.post {'|'.join(FIGURES)} [LOG]", file=sys.stderr)
        return 2
    if len(arguments) == 2:
        log = Path(arguments[1])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("thermcells.post: name the log, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        figures = FIGURES[arguments[0]](log.read_text())
    except (OSError, MeasureError) as error:
        print(f"thermcells.post: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
