"""Differential pair: ABBA over BAAB in two rows, a dummy at both ends of each row, inside an N-well ring."""

from __future__ import annotations

from dataclasses import dataclass

from ..geometry import nm
from ..magic import Drawing
from ..spice import Subcircuit
from . import mos
from .common import ParameterError, length, tag, whole
from .current_mirror import ROW_GAP_NM, SUPPLIES, add_fingers, draw_in_ring


def patterns(fingers: int) -> tuple[str, str]:
    """The two rows for `fingers` per side: AB over BA, or ABBA over BAAB repeated."""
    if fingers == 2:
        return "AB", "BA"
    return "ABBA" * (fingers // 4), "BAAB" * (fingers // 4)


@dataclass(frozen=True)
class DiffPairParameters:
    w: float = 20.0
    l: float = 4.0
    fingers: int = 4
    kind: str = "pfet_g5v0d10v5"
    dummies: int = 1
    ring_width: float = 0.5

    def __post_init__(self):
        owner = "diff_pair"
        fingers = whole(owner, "fingers", self.fingers, 2)
        if fingers != 2 and fingers % 4:
            raise ParameterError(f"{owner}: fingers per side must be 2 or a multiple of 4 for ABBA over BAAB, not {fingers}")
        object.__setattr__(self, "fingers", fingers)
        object.__setattr__(self, "dummies", whole(owner, "dummies", self.dummies, 1))
        if self.kind not in SUPPLIES:
            raise ParameterError(f"{owner}: thermcells draws {', '.join(SUPPLIES)}, not {self.kind!r}")
        length(owner, "w", self.w, 0.42, step_nm=10)
        length(owner, "l", self.l, 0.5, step_nm=10)
        mos.check(owner, self.kind, nm(self.w), nm(self.l))
        length(owner, "ring_width", self.ring_width, 0.41, step_nm=10)
        room = (nm(self.w) - 2 * mos.LINE_MARGIN_NM - mos.LINE_NM) // mos.LINE_PITCH_NM + 1
        if room < 4:
            raise ParameterError(f"{owner}: a row of W {self.w} um has room for {room} source and drain nets, not 4")

    @property
    def name(self) -> str:
        return f"diff_pair_{self.kind[0]}_w{tag(self.w)}_l{tag(self.l)}_f{self.fingers}_d{self.dummies}_w{tag(self.ring_width)}"


class DiffPair:
    PORTS = ["ga", "gb", "da", "db", "s"]

    def __init__(self, parameters: DiffPairParameters):
        self.parameters = parameters
        self.name = parameters.name
        self.ring_style, self.supply = SUPPLIES[parameters.kind]

    def ports(self) -> list[str]:
        return self.PORTS + [self.supply]

    def rows(self) -> list[list[mos.Finger]]:
        p, supply = self.parameters, self.supply
        rows = []
        for number, pattern in enumerate(patterns(p.fingers)):
            ends = [mos.Finger(f"D{number}_{index}", supply, supply, supply, dummy=True) for index in range(p.dummies)]
            fingers = [mos.Finger(f"{side}{number}_{index + p.dummies}", f"g{side.lower()}", "s", f"d{side.lower()}")
                       for index, side in enumerate(pattern)]
            tail = [mos.Finger(f"D{number}_{index + p.dummies + len(pattern)}", supply, supply, supply, dummy=True)
                    for index in range(p.dummies)]
            rows.append(ends + fingers + tail)
        return rows

    def subcircuit(self) -> Subcircuit:
        p = self.parameters
        circuit = Subcircuit(self.name, self.ports())
        add_fingers(circuit, self.rows(), p.kind, self.supply, p.w, [p.l, p.l])
        return circuit

    def drawing(self) -> Drawing:
        p = self.parameters
        drawing = Drawing(self.name)
        width = nm(p.w)
        reach = mos.Row.reach_of(p.kind, width)

        # A's gates on a bus above each row and B's below; A's nets leave on the left and B's on the right
        def block(dx: int, dy: int) -> mos.Block:
            rows = []
            for index, fingers in enumerate(self.rows()):
                y = dy - index * (2 * reach + ROW_GAP_NM)
                rows.append(mos.Row(p.kind, width, nm(p.l), fingers, dx, y, {"ga": "top", "gb": "bottom"}))
            return mos.Block(rows, ["ga", "da", "s"], ["gb", "db"], self.supply, self.PORTS)

        draw_in_ring(drawing, block, self.ring_style, self.supply, p.ring_width)
        return drawing
