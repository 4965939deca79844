"""Current mirror: the fingers of several outputs interleaved in one row, an optional cascode row above, in a ring."""

from __future__ import annotations

from dataclasses import dataclass

from ..geometry import Rect, nm
from ..magic import Drawing
from ..spice import KIT_PREFIX, Subcircuit
from . import mos
from .common import ParameterError, claim, length, tag, whole
from .guard_ring import GuardRing, GuardRingParameters

# the ring and the net that sources, bodies and dummies sit on, for each kind
SUPPLIES = {"pfet_g5v0d10v5": ("nwell", "vdd"), "nfet_g5v0d10v5": ("psub", "vss")}
ROW_GAP_NM = 1000
CASCODE_L_UNUSED = 2.0


def add_fingers(circuit: Subcircuit, rows: list[list[mos.Finger]], kind: str, body: str, width_um: float,
                lengths_um: list[float]) -> None:
    """One kit transistor per finger, row by row, with its body on `body`."""
    for row, fingers in enumerate(rows):
        for finger in fingers:
            circuit.instance(finger.name, [finger.drain, finger.gate, finger.source, body], KIT_PREFIX + kind,
                             w=f"{width_um:g}", l=f"{lengths_um[row]:g}")


def draw_in_ring(drawing: Drawing, make_block, style: str, supply: str, ring_width_um: float) -> None:
    """Draw the block once at the origin to size its ring, then again with the ring's outer corner there."""
    ring_width = nm(ring_width_um)
    inner = make_block(0, 0).inner()
    placed = make_block(ring_width - inner.x0, ring_width - inner.y0)
    inner = placed.inner()
    ring = GuardRing(GuardRingParameters(style, inner.width / 1000, inner.height / 1000, ring_width_um, supply))
    outer = placed.draw(drawing, ring, ring_width)
    drawing.port(supply, "met1", Rect(outer.x0, outer.y0, outer.x0 + ring_width, outer.y0 + ring_width))


def spread(counts: list[int]) -> list[int]:
    """Output indices in row order, each output's fingers spread evenly along the row.

    Each finger has an ideal place, (j + 1/2) N / n for its output's n of N fingers. Ties go in output
    order on the left half and in reverse order on the right half, so that the row is close to mirror
    symmetric.
    """
    total = sum(counts)
    places = []
    for output, count in enumerate(counts):
        for j in range(count):
            ideal = (j + 0.5) * total / count
            side = -1 if ideal > total / 2 else 1
            places.append((round(ideal, 9), side * output, output))
    return [output for *_, output in sorted(places)]


@dataclass(frozen=True)
class CurrentMirrorParameters:
    ratio: tuple = (1, 1)
    w: float = 5.0
    l: float = 20.0
    fingers: int = 1
    kind: str = "pfet_g5v0d10v5"
    dummies: int = 1
    cascode: bool = True
    cascode_l: float = 2.0
    ring_width: float = 0.5

    def __post_init__(self):
        owner = "current_mirror"
        if isinstance(self.ratio, str) or not hasattr(self.ratio, "__iter__") or len(self.ratio) < 2:
            raise ParameterError(f"{owner}: ratio must list two or more whole numbers, one per output, not {self.ratio!r}")
        object.__setattr__(self, "ratio", tuple(whole(owner, "each term of the ratio", term, 1) for term in self.ratio))
        object.__setattr__(self, "fingers", whole(owner, "fingers", self.fingers, 1))
        object.__setattr__(self, "dummies", whole(owner, "dummies", self.dummies, 1))
        if self.kind not in SUPPLIES:
            raise ParameterError(f"{owner}: thermcells draws {', '.join(SUPPLIES)}, not {self.kind!r}")
        for name in ("w", "l", "cascode_l"):
            length(owner, name, getattr(self, name), 0.42 if name == "w" else 0.5, step_nm=10)
        mos.check(owner, self.kind, nm(self.w), nm(self.l))
        if not isinstance(self.cascode, bool):
            raise ParameterError(f"{owner}: cascode must be true or false, not {self.cascode!r}")
        # without a cascode row its length draws nothing, so every such set is made equal to one name's
        if not self.cascode:
            object.__setattr__(self, "cascode_l", CASCODE_L_UNUSED)
        length(owner, "ring_width", self.ring_width, 0.41, step_nm=10)
        # the rows must have room for a line per source and drain net
        outputs = len(self.ratio)
        for nets in ([outputs + 1] + ([2 * outputs + 1] if self.cascode else [])):
            room = (nm(self.w) - 2 * mos.LINE_MARGIN_NM - mos.LINE_NM) // mos.LINE_PITCH_NM + 1
            if nets > room:
                raise ParameterError(f"{owner}: a row of W {self.w} um has room for {room} source and drain nets, not {nets}")

    @property
    def name(self) -> str:
        kind = self.kind[0]
        cascode = f"_c{tag(self.cascode_l)}" if self.cascode else ""
        ratio = "x".join(str(term) for term in self.ratio)
        return (f"current_mirror_{kind}_w{tag(self.w)}_l{tag(self.l)}_{ratio}_f{self.fingers}_d{self.dummies}"
                f"{cascode}_w{tag(self.ring_width)}")


class CurrentMirror:
    def __init__(self, parameters: CurrentMirrorParameters):
        self.parameters = parameters
        self.name = claim(parameters)
        self.ring_style, self.supply = SUPPLIES[parameters.kind]

    def order(self) -> list[int | None]:
        """Output index of each finger along the row, None for a dummy."""
        p = self.parameters
        ends = [None] * p.dummies
        return ends + spread([term * p.fingers for term in p.ratio]) + ends

    def outputs(self) -> list[str]:
        return [f"out{index + 1}" for index in range(len(self.parameters.ratio))]

    def ports(self) -> list[str]:
        return ["g"] + (["cas"] if self.parameters.cascode else []) + self.outputs() + [self.supply]

    def rows(self) -> list[list[mos.Finger]]:
        p, supply = self.parameters, self.supply
        main, upper = [], []
        for index, output in enumerate(self.order()):
            if output is None:
                main.append(mos.Finger(f"D_{index}", supply, supply, supply, dummy=True))
                upper.append(mos.Finger(f"DC_{index}", supply, supply, supply, dummy=True))
                continue
            middle = f"mid{output + 1}" if p.cascode else f"out{output + 1}"
            main.append(mos.Finger(f"M{output + 1}_{index}", "g", supply, middle))
            upper.append(mos.Finger(f"C{output + 1}_{index}", "cas", middle, f"out{output + 1}"))
        return [main, upper] if p.cascode else [main]

    def subcircuit(self) -> Subcircuit:
        p = self.parameters
        circuit = Subcircuit(self.name, self.ports())
        add_fingers(circuit, self.rows(), p.kind, self.supply, p.w, [p.l, p.cascode_l])
        return circuit

    def drawing(self) -> Drawing:
        p = self.parameters
        drawing = Drawing(self.name)
        width = nm(p.w)
        lengths = [nm(p.l), nm(p.cascode_l)]
        pitch = max(lengths[: len(self.rows())]) + mos.FINGER_SPACE_NM
        reach = mos.Row.reach_of(p.kind, width)
        outputs = self.outputs()
        middles = [f"mid{index + 1}" for index in range(len(p.ratio))] if p.cascode else []
        left = ["g"] + outputs[0::2] + middles[0::2]
        right = (["cas"] if p.cascode else []) + outputs[1::2] + middles[1::2]

        # the main row's gate bus below it and the cascode's above, so that nothing crosses between the rows
        def block(dx: int, dy: int) -> mos.Block:
            rows = []
            for index, fingers in enumerate(self.rows()):
                gate, side = ("g", "bottom") if index == 0 else ("cas", "top")
                y = dy + index * (2 * reach + ROW_GAP_NM)
                rows.append(mos.Row(p.kind, width, lengths[index], fingers, dx, y, {gate: side}, pitch))
            return mos.Block(rows, left, right, self.supply, ["g", "cas", *outputs])

        draw_in_ring(drawing, block, self.ring_style, self.supply, p.ring_width)
        return drawing
