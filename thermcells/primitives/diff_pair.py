"""Differential pair: ABBA over BAAB in two rows, a dummy at both ends of each row, inside an N-well ring."""

from __future__ import annotations

from dataclasses import dataclass

from ..geometry import nm, snap
from ..magic import Drawing
from ..spice import Subcircuit
from . import mos
from .common import ParameterError, claim, length, tag, whole
from .current_mirror import ROW_GAP_NM, SUPPLIES, add_fingers, draw_in_ring


def patterns(fingers: int) -> tuple[str, str]:
    """The two rows for `fingers` per side: AB over BA, or ABBA over BAAB repeated."""
    if fingers == 2:
        return "AB", "BA"
    return "ABBA" * (fingers // 4), "BAAB" * (fingers // 4)


def check_size(owner: str, kind: str, w, l, fingers, nets: int = 4) -> int:
    """Refuse a pair size thermcells cannot draw with `nets` source and drain lines a row; returns the fingers per
    side as a whole number."""
    fingers = whole(owner, "fingers", fingers, 2)
    if fingers != 2 and fingers % 4:
        raise ParameterError(f"{owner}: fingers per side must be 2 or a multiple of 4 for ABBA over BAAB, not {fingers}")
    length(owner, "w", w, 0.42, step_nm=10)
    length(owner, "l", l, 0.5, step_nm=10)
    mos.check(owner, kind, nm(w), nm(l))
    room = (nm(w) - 2 * mos.LINE_MARGIN_NM - mos.LINE_NM) // mos.LINE_PITCH_NM + 1
    if room < nets:
        raise ParameterError(f"{owner}: a row of W {w} um has room for {room} source and drain nets, not {nets}")
    return fingers


class PairRow(mos.Row):
    """A row whose metal 2 lines stand in the order given, centred on the channel."""

    def __init__(self, kind: str, width_nm: int, length_nm: int, fingers: list[mos.Finger], x0: int, y: int,
                 gate_sides: dict[str, str], lines: list[str]):
        super().__init__(kind, width_nm, length_nm, fingers, x0, y, gate_sides)
        if sorted(lines) != sorted(self.line_y):
            raise ParameterError(f"a pair row has lines for {sorted(self.line_y)}, not {sorted(lines)}")
        top = y + (len(lines) - 1) * mos.LINE_PITCH_NM // 2
        self.line_y = {net: top - index * mos.LINE_PITCH_NM for index, net in enumerate(lines)}


@dataclass(frozen=True)
class PairSize:
    """A further pair in the same ring, whose ports are prefixed with its name (null_ga, null_da, ...).

    With split_source, A's sources are on {name}_sa and B's on {name}_sb in place of one {name}_s, so that a
    resistor can join the two sides' sources and each side have a tail of its own.
    """
    name: str
    w: float
    l: float
    fingers: int
    split_source: bool = False

    @property
    def sources(self) -> tuple[str, str]:
        """The source nets of A and of B, without the prefix."""
        return ("sa", "sb") if self.split_source else ("s", "s")

    @property
    def ports(self) -> list[str]:
        """The pair's ports, without the prefix."""
        return ["ga", "gb", "da", "db", *dict.fromkeys(self.sources)]


@dataclass(frozen=True)
class DiffPairParameters:
    w: float = 20.0
    l: float = 4.0
    fingers: int = 4
    kind: str = "pfet_g5v0d10v5"
    dummies: int = 1
    ring_width: float = 0.5
    also: tuple = ()

    def __post_init__(self):
        owner = "diff_pair"
        if self.kind not in SUPPLIES:
            raise ParameterError(f"{owner}: thermcells draws {', '.join(SUPPLIES)}, not {self.kind!r}")
        object.__setattr__(self, "fingers", check_size(owner, self.kind, self.w, self.l, self.fingers))
        object.__setattr__(self, "dummies", whole(owner, "dummies", self.dummies, 1))
        length(owner, "ring_width", self.ring_width, 0.41, step_nm=10)
        if isinstance(self.also, (str, dict)) or not hasattr(self.also, "__iter__"):
            raise ParameterError(f"{owner}: also must list further pairs, each with name, w, l and fingers "
                                 f"(and split_source if wanted)")
        sizes = []
        for entry in self.also:
            if isinstance(entry, dict):
                if not {"name", "w", "l", "fingers"} <= set(entry) <= {"name", "w", "l", "fingers", "split_source"}:
                    raise ParameterError(f"{owner}: a further pair takes name, w, l, fingers and optionally "
                                         f"split_source, not {sorted(entry)}")
                entry = PairSize(**entry)
            if not isinstance(entry, PairSize) or not str(entry.name).isidentifier():
                raise ParameterError(f"{owner}: a further pair needs a plain name, not {entry!r}")
            if not isinstance(entry.split_source, bool):
                raise ParameterError(f"{owner} {entry.name}: split_source must be true or false, "
                                     f"not {entry.split_source!r}")
            # a split source takes one more line a row: supply, sa, sb, da and db
            fingers = check_size(f"{owner} {entry.name}", self.kind, entry.w, entry.l, entry.fingers,
                                 5 if entry.split_source else 4)
            sizes.append(PairSize(entry.name, float(entry.w), float(entry.l), fingers, entry.split_source))
        names = [size.name for size in sizes]
        if len(set(names)) != len(names) or "vdd" in names or "vss" in names:
            raise ParameterError(f"{owner}: the further pairs need names of their own, not {names}")
        object.__setattr__(self, "also", tuple(sizes))

    @property
    def sizes(self) -> list[tuple[str, PairSize]]:
        """(port prefix, size) of every pair, the main pair first with no prefix."""
        return [("", PairSize("", self.w, self.l, self.fingers))] + [(f"{size.name}_", size) for size in self.also]

    @property
    def name(self) -> str:
        further = "".join(f"_{size.name}w{tag(size.w)}l{tag(size.l)}f{size.fingers}{'ss' * size.split_source}"
                          for size in self.also)
        return (f"diff_pair_{self.kind[0]}_w{tag(self.w)}_l{tag(self.l)}_f{self.fingers}_d{self.dummies}"
                f"_w{tag(self.ring_width)}{further}")


class DiffPair:
    def __init__(self, parameters: DiffPairParameters):
        self.parameters = parameters
        self.name = claim(parameters)
        self.ring_style, self.supply = SUPPLIES[parameters.kind]

    def ports(self) -> list[str]:
        return [prefix + port for prefix, size in self.parameters.sizes for port in size.ports] + [self.supply]

    def rows(self, prefix: str = "", size: PairSize | None = None) -> list[list[mos.Finger]]:
        """The two rows of one pair, the main pair unless a further pair's prefix and size are given."""
        p, supply = self.parameters, self.supply
        size = size or p.sizes[0][1]
        source = dict(zip("AB", size.sources))
        rows = []
        for number, pattern in enumerate(patterns(size.fingers)):
            label = f"{prefix.upper()}{number}"
            ends = [mos.Finger(f"D{label}_{index}", supply, supply, supply, dummy=True) for index in range(p.dummies)]
            fingers = [mos.Finger(f"{side}{label}_{index + p.dummies}", f"{prefix}g{side.lower()}",
                                  f"{prefix}{source[side]}", f"{prefix}d{side.lower()}")
                       for index, side in enumerate(pattern)]
            tail = [mos.Finger(f"D{label}_{index + p.dummies + len(pattern)}", supply, supply, supply, dummy=True)
                    for index in range(p.dummies)]
            rows.append(ends + fingers + tail)
        return rows

    def subcircuit(self) -> Subcircuit:
        p = self.parameters
        circuit = Subcircuit(self.name, self.ports())
        for prefix, size in p.sizes:
            add_fingers(circuit, self.rows(prefix, size), p.kind, self.supply, size.w, [size.l, size.l])
        return circuit

    def block(self, dx: int = 0, dy: int = 0) -> mos.Block:
        """The rows and trunks of every pair, the widest row's left end at dx and the first row's centre at dy.

        Each pair's two rows stand below the last, with a well tie between pairs, because the latch-up rule
        wants every diffusion within 15 um of an N-tap. A's gates are on a bus above each row and B's below.
        A's nets leave on the left and B's on the right, as mirror images, and the common source has a trunk
        on both sides, so that each gate trunk has the same neighbours as its twin. A split source needs no
        twin trunk: sa leaves on the left and sb on the right, where the two trunks of s would stand. For the
        same reason the lines are centred on the channel, and the second row's lines read as the first row's
        upside down with A and B exchanged, so that A's buses and B's see the same lines and each drain or
        split source line has the same neighbours as its twin.
        """
        p, supply = self.parameters, self.supply
        left = [prefix + net for prefix, size in p.sizes for net in ("ga", "da", size.sources[0])]
        right = [prefix + net for prefix, size in p.sizes for net in ("gb", "db", size.sources[1])]

        # every pair centred under the widest
        ends = []
        for prefix, size in p.sizes:
            row = mos.Row(p.kind, nm(size.w), nm(size.l), self.rows(prefix, size)[0], 0, 0, {})
            ends.append((row.left, row.right))
        widest = max(end - start for start, end in ends)

        rows, ties, y, above = [], [], dy, 0
        for (prefix, size), (start, end) in zip(p.sizes, ends):
            reach = mos.Row.reach_of(p.kind, nm(size.w))
            x0 = dx - start + snap((widest - end + start) // 2)
            for index, fingers in enumerate(self.rows(prefix, size)):
                if rows:
                    gap = mos.TIE_GAP_NM if index == 0 else ROW_GAP_NM
                    if index == 0:
                        ties.append(snap(y - above - gap // 2))
                    y -= above + gap + reach
                sides = {f"{prefix}ga": "top", f"{prefix}gb": "bottom"}
                sources = [f"{prefix}{net}" for net in dict.fromkeys(size.sources)]
                lines = [supply, *sources, f"{prefix}da", f"{prefix}db"]
                if index == 1:
                    lines = [f"{prefix}da", f"{prefix}db", *sources, supply]
                rows.append(PairRow(p.kind, nm(size.w), nm(size.l), fingers, x0, y, sides, lines))
                above = reach
        return mos.Block(rows, left, right, self.supply, self.ports(), tuple(ties), mirrored=True)

    def drawing(self) -> Drawing:
        drawing = Drawing(self.name)
        draw_in_ring(drawing, self.block, self.ring_style, self.supply, self.parameters.ring_width)
        return drawing
