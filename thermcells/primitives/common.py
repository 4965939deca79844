"""What every primitive shares: names from parameters, and the checks on them."""

from __future__ import annotations

import math
import numbers
import zlib

from ..geometry import GRID_NM


class ParameterError(ValueError):
    """A parameter set that thermcells refuses to draw."""


def tag(value: float) -> str:
    """A number as it stands in a cell name: 0.5 -> 0p5, 10 -> 10."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p").replace("-", "m")


def pattern_tag(pattern: str) -> str:
    """Four hex digits from a pattern, so that two interleavings of the same units are two cells."""
    return f"{zlib.crc32(pattern.encode()) & 0xFFFF:04x}"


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
