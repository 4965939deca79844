"""Current mirror: the outputs' fingers on a common-centroid grid of rows, a cascode array above it, in a ring."""

from __future__ import annotations

from dataclasses import dataclass

from ..geometry import Rect, nm, snap
from ..magic import Drawing
from ..spice import KIT_PREFIX, Subcircuit
from . import mos
from .centroid import arrange
from .common import ParameterError, claim, length, tag, whole
from .guard_ring import GuardRing, GuardRingParameters

# the ring and the net that sources, bodies and dummies sit on, for each kind
SUPPLIES = {"pfet_g5v0d10v5": ("nwell", "vdd"), "nfet_g5v0d10v5": ("psub", "vss")}
ROW_GAP_NM = 1000
# latch-up rule LU.3: every diffusion within 15 um of a tap
LATCH_UP_NM = 15000
CASCODE_L_UNUSED = 2.0


def add_fingers(circuit: Subcircuit, rows: list[list[mos.Finger]], kind: str, body: str, width_um: float | list[float],
                lengths_um: list[float], stacks: list[int] | None = None) -> None:
    """One kit transistor per finger, or per device of a finger's series stack, row by row, with its body on `body`."""
    for row, fingers in enumerate(rows):
        width = width_um[row] if isinstance(width_um, list) else width_um
        for finger in fingers:
            for name, source, drain in finger.devices(stacks[row] if stacks else 1):
                circuit.instance(name, [drain, finger.gate, source, body], KIT_PREFIX + kind,
                                 w=f"{width:g}", l=f"{lengths_um[row]:g}")


def draw_in_ring(drawing: Drawing, make_block, style: str, supply: str, ring_width_um: float) -> None:
    """Draw the block once at the origin to size its ring, then again with the ring's outer corner there."""
    ring_width = nm(ring_width_um)
    inner = make_block(0, 0).inner()
    placed = make_block(ring_width - inner.x0, ring_width - inner.y0)
    inner = placed.inner()
    ring = GuardRing(GuardRingParameters(style, inner.width / 1000, inner.height / 1000, ring_width_um, supply))
    outer = placed.draw(drawing, ring, ring_width)
    drawing.port(supply, "met1", Rect(outer.x0, outer.y0, outer.x0 + ring_width, outer.y0 + ring_width))


def row_span(fingers: int, pitch_nm: int, length_nm: int) -> int:
    """Width of a row of fingers from the outer edge of its first source strip to that of its last drain strip."""
    return (fingers - 1) * pitch_nm + length_nm + 2 * (mos.STRIP_GAP_NM + mos.STRIP_NM)


def well_ties(rows: list[mos.Row], inner: Rect, ring_width_nm: int, images: dict[int, int]) -> tuple[int, ...]:
    """Well ties in the gaps between rows, bottom up, until every diffusion lies within LATCH_UP_NM of a tap.

    Magic measures LU.3 to the tap's contacts, which run along the middle of the ring and of each tie. Gap i
    lies above rows[i], and a tie in a gap that `images` maps to another gap goes in both, so that the ties
    keep to the array's symmetry. A row of stacks has tie columns of its own and is not judged here.
    """
    gaps = [snap((low.top + high.bottom) // 2) for low, high in zip(rows, rows[1:])]
    chosen: set[int] = set()

    def distance(y: int) -> int:
        taps = [inner.y0 - ring_width_nm // 2, inner.y1 + ring_width_nm // 2] + [gaps[gap] for gap in chosen]
        return min(abs(y - tap) for tap in taps)

    while True:
        far = next((index for index, row in enumerate(rows) if not row.tied
                    and max(distance(row.y - row.width // 2), distance(row.y + row.width // 2)) > LATCH_UP_NM), None)
        if far is None:
            return tuple(sorted(gaps[gap] for gap in chosen))
        gap = far - 1 if far else 0
        if gap in chosen:
            raise ParameterError(f"row {far} stands more than {LATCH_UP_NM / 1000:g} um from any tap, even with a well tie beside it")
        chosen |= {gap, images.get(gap, gap)}


@dataclass(frozen=True)
class CurrentMirrorParameters:
    ratio: tuple = (2, 2)
    w: float = 5.0
    l: float = 20.0
    fingers: int = 1
    kind: str = "pfet_g5v0d10v5"
    dummies: int = 1
    cascode: bool = True
    cascode_l: float = 2.0
    ring_width: float = 0.5
    rows: int = 1
    stack: int = 1
    cascode_w: float | None = None
    filtered: tuple = ()

    def __post_init__(self):
        owner = "current_mirror"
        if isinstance(self.ratio, str) or not hasattr(self.ratio, "__iter__") or len(self.ratio) < 2:
            raise ParameterError(f"{owner}: ratio must list two or more whole numbers, one per output, not {self.ratio!r}")
        object.__setattr__(self, "ratio", tuple(whole(owner, "each term of the ratio", term, 1) for term in self.ratio))
        object.__setattr__(self, "fingers", whole(owner, "fingers", self.fingers, 1))
        object.__setattr__(self, "dummies", whole(owner, "dummies", self.dummies, 1))
        object.__setattr__(self, "rows", whole(owner, "rows", self.rows, 1))
        object.__setattr__(self, "stack", whole(owner, "stack", self.stack, 1))
        if self.kind not in SUPPLIES:
            raise ParameterError(f"{owner}: thermcells draws {', '.join(SUPPLIES)}, not {self.kind!r}")
        for name in ("w", "l", "cascode_l"):
            length(owner, name, getattr(self, name), 0.42 if name == "w" else 0.5, step_nm=10)
        mos.check(owner, self.kind, nm(self.w), nm(self.l))
        if not isinstance(self.cascode, bool):
            raise ParameterError(f"{owner}: cascode must be true or false, not {self.cascode!r}")
        # The cascode takes the main W unless given its own, and without a cascode row neither its W nor its L
        # draws anything, so every such set is made equal to one name's.
        if self.cascode_w is not None:
            length(owner, "cascode_w", self.cascode_w, 0.42, step_nm=10)
        if self.cascode_w is None or not self.cascode:
            object.__setattr__(self, "cascode_w", self.w)
        mos.check(owner, self.kind, nm(self.cascode_w), nm(self.cascode_l))
        if not self.cascode:
            object.__setattr__(self, "cascode_l", CASCODE_L_UNUSED)
        length(owner, "ring_width", self.ring_width, 0.41, step_nm=10)
        # A row of fingers that holds every output needs a line per source and drain net across its channel;
        # a row of stacks has its lines beyond the stacks' ends.
        outputs = len(self.ratio)
        rows = ([] if self.stack > 1 else [(self.w, outputs + 1)]) + ([(self.cascode_w, 2 * outputs + 1)] if self.cascode else [])
        for width, nets in rows:
            room = (nm(width) - 2 * mos.LINE_MARGIN_NM - mos.LINE_NM) // mos.LINE_PITCH_NM + 1
            if nets > room:
                raise ParameterError(f"{owner}: a row of W {width} um has room for {room} source and drain nets, not {nets}")
        # outputs whose gate and cascode gate come from the filtered nets gf and casf, counted from 1
        if isinstance(self.filtered, str) or not hasattr(self.filtered, "__iter__"):
            raise ParameterError(f"{owner}: filtered must list outputs counted from 1, not {self.filtered!r}")
        filtered = tuple(sorted(whole(owner, "each filtered output", term, 1) for term in self.filtered))
        if len(set(filtered)) != len(filtered) or any(term > outputs for term in filtered):
            raise ParameterError(f"{owner}: filtered must name distinct outputs of 1 to {outputs}, not {self.filtered!r}")
        if len(filtered) == outputs:
            raise ParameterError(f"{owner}: at least one output must stay on g, so that the mirror has a driven gate")
        object.__setattr__(self, "filtered", filtered)
        try:
            arrange(self.counts, self.rows)
        except ParameterError as error:
            raise ParameterError(f"{owner}: {error}") from None

    @property
    def counts(self) -> tuple[int, ...]:
        """Fingers of each output."""
        return tuple(term * self.fingers for term in self.ratio)

    @property
    def name(self) -> str:
        kind = self.kind[0]
        stack = f"_s{self.stack}" if self.stack != 1 else ""
        rows = f"_r{self.rows}" if self.rows != 1 else ""
        cascode = ""
        if self.cascode:
            cascode = f"_c{tag(self.cascode_l)}" if self.cascode_w == self.w else f"_cw{tag(self.cascode_w)}l{tag(self.cascode_l)}"
        ratio = "x".join(str(term) for term in self.ratio)
        filtered = "_gf" + "".join(str(term) for term in self.filtered) if self.filtered else ""
        return (f"current_mirror_{kind}_w{tag(self.w)}_l{tag(self.l)}{stack}_{ratio}_f{self.fingers}_d{self.dummies}"
                f"{rows}{cascode}{filtered}_w{tag(self.ring_width)}")


class CurrentMirror:
    def __init__(self, parameters: CurrentMirrorParameters):
        self.parameters = parameters
        self.name = claim(parameters)
        self.ring_style, self.supply = SUPPLIES[parameters.kind]
        self.main_order = arrange(parameters.counts, parameters.rows)
        self.cascode_order = self.fit_cascode() if parameters.cascode else ()

    def pitches(self) -> tuple[int, int]:
        p = self.parameters
        main = mos.StackRow.least_pitch(nm(p.w)) if p.stack > 1 else nm(p.l) + mos.FINGER_SPACE_NM
        return main, nm(p.cascode_l) + mos.FINGER_SPACE_NM

    def main_span(self) -> int:
        """Width of a row of the main array, end dummies included."""
        p = self.parameters
        places = len(self.main_order[0]) + 2 * p.dummies
        if p.stack > 1:
            return (places - 1) * self.pitches()[0] + 2 * mos.StackRow.reach_across(p.kind, nm(p.w))
        return row_span(places, self.pitches()[0], nm(p.l))

    def fit_cascode(self) -> tuple[tuple[int | None, ...], ...]:
        """The cascode grid of fewest rows that is no wider than the main array, or else the narrowest."""
        p = self.parameters
        main_pitch, cascode_pitch = self.pitches()
        room = self.main_span()
        narrowest, narrowest_span = None, None
        for rows in range(1, sum(p.counts) + 1):
            try:
                grid = arrange(p.counts, rows)
            except ParameterError:
                continue
            span = row_span(len(grid[0]) + 2 * p.dummies, cascode_pitch, nm(p.cascode_l))
            if span <= room:
                return grid
            if narrowest_span is None or span < narrowest_span:
                narrowest, narrowest_span = grid, span
        return narrowest

    def outputs(self) -> list[str]:
        return [f"out{index + 1}" for index in range(len(self.parameters.ratio))]

    def gates(self) -> list[str]:
        """The gate nets, then the cascode gate nets, each driven one first."""
        p = self.parameters
        main = ["g", "gf"] if p.filtered else ["g"]
        return main + ([name.replace("g", "cas", 1) for name in main] if p.cascode else [])

    def gate_of(self, output: int, cascode: bool = False) -> str:
        """The gate net of an output counted from 0, in the main array or the cascode array."""
        net = "gf" if output + 1 in self.parameters.filtered else "g"
        return net.replace("g", "cas", 1) if cascode else net

    def ports(self) -> list[str]:
        return self.gates() + self.outputs() + [self.supply]

    def grid_rows(self, grid, prefix: str, gate, source, drain) -> list[list[mos.Finger]]:
        """The fingers of one array, bottom row first, with the end dummies; gate, source and drain map an output
        to its nets."""
        supply, ends = self.supply, self.parameters.dummies
        rows = []
        for number in reversed(range(len(grid))):
            marks = [None] * ends + list(grid[number]) + [None] * ends
            fingers = []
            for column, output in enumerate(marks):
                if output is None:
                    fingers.append(mos.Finger(f"D{prefix}_{number}_{column}", supply, supply, supply, dummy=True))
                else:
                    fingers.append(mos.Finger(f"{prefix or 'M'}{output + 1}_{number}_{column}", gate(output),
                                              source(output), drain(output)))
            rows.append(fingers)
        return rows

    def rows(self) -> list[list[mos.Finger]]:
        """Every row of fingers, bottom up: the main array, then the cascode array above it."""
        p = self.parameters
        if not p.cascode:
            return self.grid_rows(self.main_order, "", self.gate_of, lambda output: self.supply,
                                  lambda output: f"out{output + 1}")
        main = self.grid_rows(self.main_order, "", self.gate_of, lambda output: self.supply,
                              lambda output: f"mid{output + 1}")
        upper = self.grid_rows(self.cascode_order, "C", lambda output: self.gate_of(output, True),
                               lambda output: f"mid{output + 1}", lambda output: f"out{output + 1}")
        return main + upper

    def lengths(self) -> list[float]:
        p = self.parameters
        return [p.l] * len(self.main_order) + [p.cascode_l] * len(self.cascode_order)

    def widths(self) -> list[float]:
        p = self.parameters
        return [p.w] * len(self.main_order) + [p.cascode_w] * len(self.cascode_order)

    def stacks(self) -> list[int]:
        return [self.parameters.stack] * len(self.main_order) + [1] * len(self.cascode_order)

    def subcircuit(self) -> Subcircuit:
        p = self.parameters
        circuit = Subcircuit(self.name, self.ports())
        add_fingers(circuit, self.rows(), p.kind, self.supply, self.widths(), self.lengths(), self.stacks())
        return circuit

    def drawing(self) -> Drawing:
        p = self.parameters
        drawing = Drawing(self.name)
        main_pitch, cascode_pitch = self.pitches()
        outputs = self.outputs()
        middles = [f"mid{index + 1}" for index in range(len(p.ratio))] if p.cascode else []
        main_gates = [gate for gate in self.gates() if not gate.startswith("cas")]
        cascode_gates = [gate for gate in self.gates() if gate.startswith("cas")]
        left = main_gates + outputs[0::2] + middles[0::2]
        right = cascode_gates + outputs[1::2] + middles[1::2]
        fingers = self.rows()
        lengths = [nm(length) for length in self.lengths()]
        widths = [nm(width) for width in self.widths()]
        main_rows = len(self.main_order)

        def row_at(index: int, x0: int, y: int) -> mos.Row | mos.StackRow:
            if index < main_rows and p.stack > 1:
                return mos.StackRow(p.kind, widths[index], lengths[index], p.stack, fingers[index], x0, y,
                                    dict.fromkeys(main_gates, "bottom"), main_pitch, room=(1, len(p.ratio)))
            pitch = main_pitch if index < main_rows else cascode_pitch
            sides = dict.fromkeys(main_gates, "bottom") if index < main_rows else dict.fromkeys(cascode_gates, "top")
            return mos.Row(p.kind, widths[index], lengths[index], fingers[index], x0, y, sides, pitch)

        # rows stand one above the other, each ROW_GAP_NM clear of the one below
        heights = [0]
        for index in range(1, len(fingers)):
            below, above = row_at(index - 1, 0, 0), row_at(index, 0, 0)
            heights.append(heights[-1] + below.top + ROW_GAP_NM - above.bottom)

        # Main gate buses below their rows and cascode ones above, so no bus runs between the two arrays; the
        # filtered gates' buses lie beyond the others on the same side, with their trunks beside them.
        # The cascode array is centred on the main one, and ties keep to the main array's mirror image.
        def block(dx: int, dy: int) -> mos.Block:
            centre_twice = 2 * dx + (len(fingers[0]) - 1) * main_pitch
            rows = []
            for index, row in enumerate(fingers):
                pitch = main_pitch if index < main_rows else cascode_pitch
                x0 = (centre_twice - (len(row) - 1) * pitch) // 2
                rows.append(row_at(index, x0, dy + heights[index]))
            ports = [*self.gates(), *outputs]
            inner = mos.Block(rows, left, right, self.supply, ports).inner()
            images = {gap: main_rows - 2 - gap for gap in range(main_rows - 1)}
            ties = well_ties(rows, inner, nm(p.ring_width), images)
            return mos.Block(rows, left, right, self.supply, ports, ties)

        draw_in_ring(drawing, block, self.ring_style, self.supply, p.ring_width)
        return drawing
