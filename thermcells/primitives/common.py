"""What every primitive shares: names from parameters, and the checks on them."""

from __future__ import annotations

import hashlib
import math
import numbers

from ..geometry import GRID_NM


class ParameterError(ValueError):
    """A parameter set that thermcells refuses to draw."""


def tag(value: float) -> str:
    """A number as it stands in a cell name: 0.5 -> 0p5, 10 -> 10."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p").replace("-", "m")


def pattern_tag(pattern: str) -> str:
    """Ten hex digits of a pattern's SHA-256, so that two interleavings of the same units are two cells.

    Forty bits keep a collision unlikely among a million orders; the sixteen-bit CRC used before collided
    after a few hundred.
    """
    return hashlib.sha256(pattern.encode()).hexdigest()[:10]


# every cell name handed out in this process, with the parameter set it stands for
_claimed: dict[str, object] = {}


def claim(parameters) -> str:
    """The cell name of a parameter set, refused if an unequal parameter set holds that name already."""
    name = parameters.name
    held = _claimed.setdefault(name, parameters)
    if held != parameters:
        raise ParameterError(f"cell name {name} already stands for {held}, so it cannot also name {parameters}")
    return name


def whole(owner: str, name: str, value, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value != int(value):
        raise ParameterError(f"{owner}: {name} must be a whole number, not {value!r}")
    if value < least:
        raise ParameterError(f"{owner}: {name} must be at least {least}, not {value!r}")
    return int(value)


def length(owner: str, name: str, value, least: float, step_nm: int = GRID_NM) -> float:
    """A length in um, at least `least` and on a grid of step_nm."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ParameterError(f"{owner}: {name} must be a length in um, not {value!r}")
    if value < least:
        raise ParameterError(f"{owner}: {name} must be at least {least} um, not {value}")
    if abs(value * 1000 / step_nm - round(value * 1000 / step_nm)) > 1e-6:
        raise ParameterError(f"{owner}: {name} = {value} um is not on the {step_nm} nm grid")
    return float(value)
