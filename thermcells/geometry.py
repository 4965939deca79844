"""Rectangles on the 5 nm manufacturing grid, in integer nanometres."""

from __future__ import annotations

from dataclasses import dataclass

GRID_NM = 5


def nm(micrometres: float) -> int:
    """A length in um as whole nanometres; it must lie on the grid."""
    value = round(micrometres * 1000)
    if abs(value - micrometres * 1000) > 1e-6 or value % GRID_NM:
        raise ValueError(f"{micrometres} um is not on the {GRID_NM} nm grid")
    return value


def snap(nanometres: int) -> int:
    """Down to the grid."""
    return nanometres - nanometres % GRID_NM


def um(nanometres: int) -> str:
    return f"{nanometres / 1000:.3f}um"


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"rectangle {self} is inverted")
        if any(value % GRID_NM for value in (self.x0, self.y0, self.x1, self.y1)):
            raise ValueError(f"rectangle {self} is off the {GRID_NM} nm grid")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    def moved(self, dx: int, dy: int) -> Rect:
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, by: int) -> Rect:
        return Rect(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)

    def union(self, other: Rect) -> Rect:
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


def centred(x: int, y: int, width: int, height: int) -> Rect:
    return Rect(x - width // 2, y - height // 2, x + width // 2, y + height // 2)
