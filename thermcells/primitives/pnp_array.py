"""PNP array: one unit in the middle of a 3x3 common centroid (or alone), a ring of dummies, a psub guard ring."""

from __future__ import annotations

from dataclasses import dataclass

from ..geometry import Rect, centred, nm
from ..magic import Drawing
from ..spice import KIT_PREFIX, Subcircuit
from .common import ParameterError, claim, length, tag, whole
from .guard_ring import GuardRing, GuardRingParameters

# Layout of the kit's fixed device, in nm from its lower left corner. The kit steps it at 6.44 um,
# so the collector taps of neighbours abut.
UNITS = {"W3p40L3p40": {"pitch": 6440, "size": 6700, "collector": (130, 625), "base": (945, 1305), "emitter": 1615}}
KIT_SIZES = ("W3p40L3p40", "W0p68L0p68")
STRAP_NM = 500
WIRE_NM = 1000
CORE = 3

# neighbours of the unit, edges first, so that small ratios stay symmetric
NEIGHBOURS = [(0, 1), (0, -1), (1, 0), (-1, 0), (1, 1), (-1, -1), (1, -1), (-1, 1)]


@dataclass(frozen=True)
class PnpArrayParameters:
    unit: str = "W3p40L3p40"
    ratio: int = 8
    dummies: int = 1
    ring_width: float = 0.5

    def __post_init__(self):
        owner = "pnp_array"
        if self.unit not in KIT_SIZES:
            raise ParameterError(f"{owner}: sky130 has no pnp_05v5 of size {self.unit!r}; it has {', '.join(KIT_SIZES)}")
        if self.unit not in UNITS:
            raise ParameterError(f"{owner}: thermcells draws only the {', '.join(UNITS)} unit, not {self.unit}")
        ratio = whole(owner, "ratio", self.ratio, 0)
        if ratio > len(NEIGHBOURS):
            raise ParameterError(f"{owner}: ratio 1:{ratio} does not fit around one unit in a 3x3 centroid (at most 1:8)")
        object.__setattr__(self, "ratio", ratio)
        object.__setattr__(self, "dummies", whole(owner, "dummies", self.dummies, 1))
        length(owner, "ring_width", self.ring_width, 0.41, step_nm=10)

    @property
    def name(self) -> str:
        ratio = f"1to{self.ratio}" if self.ratio else "single"
        return f"pnp_array_{self.unit.lower()}_{ratio}_d{self.dummies}_w{tag(self.ring_width)}"

    @property
    def device(self) -> str:
        return f"pnp_05v5_{self.unit}"


class PnpArray:
    def __init__(self, parameters: PnpArrayParameters):
        self.parameters = parameters
        self.name = claim(parameters)
        self.core = CORE if parameters.ratio else 1
        self.side = self.core + 2 * parameters.dummies
        self.ports = ["e1", "e8", "vss"] if parameters.ratio else ["e1", "vss"]

    def roles(self) -> dict[tuple[int, int], str]:
        """e1, e8 or dummy for every (column, row) of the grid."""
        middle = self.parameters.dummies + self.core // 2
        roles = {(column, row): "dummy" for column in range(self.side) for row in range(self.side)}
        roles[middle, middle] = "e1"
        for dx, dy in NEIGHBOURS[: self.parameters.ratio]:
            roles[middle + dx, middle + dy] = "e8"
        return roles

    def subcircuit(self) -> Subcircuit:
        circuit = Subcircuit(self.name, self.ports)
        device = KIT_PREFIX + self.parameters.device
        for (column, row), role in sorted(self.roles().items(), key=lambda item: (item[0][1], item[0][0])):
            emitter = "vss" if role == "dummy" else role
            prefix = "D" if role == "dummy" else "Q"
            circuit.instance(f"{prefix}_c{column}r{row}", ["vss", "vss", emitter], device)
        return circuit

    def drawing(self) -> Drawing:
        p = self.parameters
        unit = UNITS[p.unit]
        pitch, size = unit["pitch"], unit["size"]
        collector_outer, collector_inner = unit["collector"]
        base_outer, base_inner = unit["base"]
        ring_width = nm(p.ring_width)
        drawing = Drawing(self.name)

        # devices, with the guard ring abutting their outer collector taps
        origin = ring_width - collector_outer
        def corner(column: int, row: int) -> tuple[int, int]:
            return origin + column * pitch, origin + row * pitch

        def centre(column: int, row: int) -> tuple[int, int]:
            x, y = corner(column, row)
            return x + size // 2, y + size // 2

        roles = self.roles()
        for (column, row), role in sorted(roles.items()):
            x, y = corner(column, row)
            drawing.device(f"sky130_fd_pr__{p.device}", f"Q_c{column}r{row}", x, y)

        # base to collector on both sides of every device, and dummy emitters to their base
        low, high = size // 2 - STRAP_NM // 2, size // 2 + STRAP_NM // 2
        for (column, row), role in sorted(roles.items()):
            x, y = corner(column, row)
            drawing.paint("li", Rect(x + collector_inner, y + low, x + base_outer, y + high))
            drawing.paint("li", Rect(x + size - base_outer, y + low, x + size - collector_inner, y + high))
            if role == "dummy":
                drawing.paint("li", Rect(x + base_inner, y + low, x + unit["emitter"], y + high))
                drawing.paint("li", Rect(x + size - unit["emitter"], y + low, x + size - base_inner, y + high))

        last = self.side - 1
        inner = Rect(origin + collector_outer, origin + collector_outer,
                     origin + last * pitch + size - collector_outer, origin + last * pitch + size - collector_outer)
        ring = GuardRing(GuardRingParameters("psub", inner.width / 1000, inner.height / 1000, p.ring_width, "vss"))
        outer = ring.paint(drawing, inner)

        if p.ratio:
            self._pair_leads(drawing, centre, outer)
        else:
            self._single_lead(drawing, centre, outer)
        drawing.port("vss", "met1", Rect(outer.x0, outer.y0, outer.x0 + ring_width, outer.y0 + ring_width))
        return drawing

    def _pair_leads(self, drawing: Drawing, centre, outer: Rect) -> None:
        p = self.parameters
        # e8: a metal 2 loop through the eight neighbours, led out at the top left corner. The other three
        # corners get the same stub out over their dummies, so that every corner unit sees the same metal.
        first, middle, far = p.dummies, p.dummies + 1, p.dummies + 2
        half = WIRE_NM // 2
        (x_first, y_first), (x_far, y_far) = centre(first, first), centre(far, far)
        for row in (first, far):
            _, y = centre(first, row)
            drawing.paint("met2", Rect(x_first - half, y - half, x_far + half, y + half))
        for column in (first, far):
            x, _ = centre(column, first)
            drawing.paint("met2", Rect(x - half, y_first - half, x + half, y_far + half))
        for x in (x_first, x_far):
            drawing.paint("met2", Rect(x - half, y_far, x + half, outer.y1))
            drawing.paint("met2", Rect(x - half, outer.y0, x + half, y_first))
        for (column, row), role in sorted(self.roles().items()):
            if role == "e8":
                drawing.paint("via1", centred(*centre(column, row), WIRE_NM, WIRE_NM))

        # e1: via 1 and via 2 side by side on the unit's emitter, metal 3 out at the top, and stubs of the same
        # length over the other three edge units of Q8
        x, y = centre(middle, middle)
        self._emitter_stack(drawing, x, y)
        drawing.paint("met3", Rect(x - half, outer.y0, x + half, outer.y1))
        drawing.paint("met3", Rect(outer.x0, y - half, outer.x1, y + half))

        drawing.port("e1", "met3", Rect(x - half, outer.y1 - WIRE_NM, x + half, outer.y1))
        drawing.port("e8", "met2", Rect(x_first - half, outer.y1 - WIRE_NM, x_first + half, outer.y1))

    def _single_lead(self, drawing: Drawing, centre, outer: Rect) -> None:
        # e1 on metal 3 up to the top edge
        half = WIRE_NM // 2
        middle = self.parameters.dummies
        x, y = centre(middle, middle)
        self._emitter_stack(drawing, x, y)
        drawing.paint("met3", Rect(x - half, y - 1200, x + half, outer.y1))
        drawing.port("e1", "met3", Rect(x - half, outer.y1 - WIRE_NM, x + half, outer.y1))

    @staticmethod
    def _emitter_stack(drawing: Drawing, x: int, y: int) -> None:
        half = WIRE_NM // 2
        drawing.paint("met2", Rect(x - half, y - 1200, x + half, y + 1200))
        drawing.paint("via1", Rect(x - half, y - 1200, x + half, y - 200))
        drawing.paint("via2", Rect(x - half, y + 200, x + half, y + 1200))
