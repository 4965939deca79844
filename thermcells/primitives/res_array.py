"""Resistor array: res_xhigh_po_1p41 strips of one unit length, interleaved by a pattern, in a psub guard ring."""

from __future__ import annotations

import re
from dataclasses import dataclass

from ..geometry import Rect, centred, nm, snap
from ..magic import Drawing
from ..spice import KIT_PREFIX, Subcircuit
from .common import ParameterError, claim, length, pattern_tag, tag
from .guard_ring import GuardRing, GuardRingParameters

DEVICE = "res_xhigh_po_1p41"
WIDTH_NM = 1410

# The generator's strip, in nm about the middle of its body: poly runs 2.08 um past each end of the body,
# and the metal 1 of each head from 55 nm inside the body's end to 2.05 um past it. We step the strips at
# the generator's own pitch.
PITCH_NM = 1890
POLY_BEYOND_NM = 2080
HEAD_FROM_NM, HEAD_TO_NM, HEAD_HALF_NM = -55, 2050, 655
IMPLANT_BEYOND_NM, IMPLANT_HALF_NM = 2280, 905

WIRE_NM = 500
TRACK_GAP_NM = 400
RING_GAP_NM = 1000
MIN_LENGTH_UM, MAX_LENGTH_UM = 0.5, 100.0


@dataclass(frozen=True)
class ResArrayParameters:
    unit_length: float
    pattern: str
    ring_width: float = 0.5

    def __post_init__(self):
        owner = "res_array"
        length(owner, "unit_length", self.unit_length, MIN_LENGTH_UM, step_nm=10)
        if self.unit_length > MAX_LENGTH_UM:
            raise ParameterError(f"{owner}: unit_length {self.unit_length} um is longer than {MAX_LENGTH_UM} um")
        length(owner, "ring_width", self.ring_width, 0.41, step_nm=10)
        pattern = self.pattern
        if not isinstance(pattern, str) or not re.fullmatch(r"D+[A-Z]*D+", pattern):
            raise ParameterError(f"{owner}: pattern {pattern!r} must be capital letters with dummies (D) at both ends")
        middle = pattern.strip("D")
        if not middle or "D" in middle:
            raise ParameterError(f"{owner}: pattern {pattern!r} must hold resistors, with its dummies only at the ends")
        centre = (len(pattern) - 1) / 2
        for letter in sorted(set(middle)):
            places = [index for index, mark in enumerate(pattern) if mark == letter]
            if abs(sum(places) / len(places) - centre) > 1e-9:
                raise ParameterError(f"{owner}: resistor {letter} of pattern {pattern} is not centred on the row")

    @property
    def counts(self) -> dict[str, int]:
        return {letter: self.pattern.count(letter) for letter in sorted(set(self.pattern) - {"D"})}

    @property
    def name(self) -> str:
        units = "".join(f"{letter.lower()}{count}" for letter, count in self.counts.items())
        return f"res_array_l{tag(self.unit_length)}_{units}_{pattern_tag(self.pattern)}_w{tag(self.ring_width)}"


class ResArray:
    def __init__(self, parameters: ResArrayParameters):
        self.parameters = parameters
        self.name = claim(parameters)

    def ports(self) -> list[str]:
        return [f"{letter.lower()}{end}" for letter in self.parameters.counts for end in (0, 1)] + ["vss"]

    def chains(self) -> dict[str, list[int]]:
        """The strips of each resistor, left to right; they are joined in series, top and bottom in turn."""
        chains: dict[str, list[int]] = {}
        for index, letter in enumerate(self.parameters.pattern):
            if letter != "D":
                chains.setdefault(letter, []).append(index)
        return chains

    def links(self) -> list[tuple[str, int, int, str]]:
        """(resistor, strip, next strip, side) for every series link; the first link is at the top."""
        return [(letter, strips[k], strips[k + 1], "top" if k % 2 == 0 else "bottom")
                for letter, strips in self.chains().items() for k in range(len(strips) - 1)]

    def ends(self) -> dict[str, tuple[tuple[int, str], tuple[int, str]]]:
        """Where each resistor's two ports leave: (strip, side)."""
        ends = {}
        for letter, strips in self.chains().items():
            last = "top" if len(strips) % 2 else "bottom"
            ends[letter] = ((strips[0], "bottom"), (strips[-1], last))
        return ends

    def subcircuit(self) -> Subcircuit:
        p = self.parameters
        circuit = Subcircuit(self.name, self.ports())
        nodes = {}
        for letter, strips in self.chains().items():
            for k, strip in enumerate(strips):
                below = f"{letter.lower()}0" if k == 0 else f"{letter.lower()}_{k}"
                above = f"{letter.lower()}1" if k == len(strips) - 1 else f"{letter.lower()}_{k + 1}"
                nodes[strip] = (below, above)
        for index, letter in enumerate(p.pattern):
            ends = ("vss", "vss") if letter == "D" else nodes[index]
            prefix = "D" if letter == "D" else letter
            circuit.instance(f"R{prefix}_{index}", [*ends, "vss"], KIT_PREFIX + DEVICE, l=f"{p.unit_length:g}")
        return circuit

    def drawing(self) -> Drawing:
        p = self.parameters
        drawing = Drawing(self.name)
        body = nm(p.unit_length)
        half = body // 2
        ring_width = nm(p.ring_width)
        strips = len(p.pattern)

        # tracks: metal 1 for the first-listed resistors' links, metal 2 above it for the rest
        head_top = half + HEAD_TO_NM
        track1 = head_top + TRACK_GAP_NM
        track2 = track1 + WIRE_NM + TRACK_GAP_NM
        reach = track2 + WIRE_NM + RING_GAP_NM

        inner_half_width = (strips - 1) * PITCH_NM // 2 + IMPLANT_HALF_NM + RING_GAP_NM
        inner = Rect(ring_width, ring_width, ring_width + 2 * inner_half_width, ring_width + 2 * reach)
        x0 = inner.x0 + RING_GAP_NM + IMPLANT_HALF_NM
        yc = inner.y0 + reach

        def x(strip: int) -> int:
            return x0 + strip * PITCH_NM

        def head(strip: int, side: str) -> Rect:
            sign = 1 if side == "top" else -1
            near, far = yc + sign * (half + HEAD_FROM_NM), yc + sign * head_top
            return Rect(x(strip) - HEAD_HALF_NM, min(near, far), x(strip) + HEAD_HALF_NM, max(near, far))

        def level(side: str, track: int) -> tuple[int, int]:
            return (yc + track, yc + track + WIRE_NM) if side == "top" else (yc - track - WIRE_NM, yc - track)

        for strip, letter in enumerate(p.pattern):
            drawing.device(KIT_PREFIX + DEVICE, f"R_{strip}", x(strip), yc,
                           {"w": f"{WIDTH_NM / 1000:g}", "l": f"{p.unit_length:g}", "nx": 1, "guard": 0}, centred=True)

        # series links: the resistor with the most units on metal 1, the others on metal 2
        letters = sorted(p.counts, key=lambda letter: -p.counts[letter])
        for letter, left, right, side in self.links():
            head_left, head_right = head(left, side), head(right, side)
            if letter == letters[0]:
                low, high = level(side, track1)
                for strip, rect in ((left, head_left), (right, head_right)):
                    drawing.paint("met1", Rect(x(strip) - WIRE_NM // 2, min(rect.y0, low), x(strip) + WIRE_NM // 2, max(rect.y1, high)))
                drawing.paint("met1", Rect(x(left) - WIRE_NM // 2, low, x(right) + WIRE_NM // 2, high))
            else:
                low, high = level(side, track2)
                for strip, rect in ((left, head_left), (right, head_right)):
                    centre_y = snap((rect.y0 + rect.y1) // 2)
                    drawing.paint("via1", centred(x(strip), centre_y, WIRE_NM, WIRE_NM))
                    drawing.paint("met2", Rect(x(strip) - WIRE_NM // 2, min(centre_y - WIRE_NM // 2, low),
                                               x(strip) + WIRE_NM // 2, max(centre_y + WIRE_NM // 2, high)))
                drawing.paint("met2", Rect(x(left) - WIRE_NM // 2, low, x(right) + WIRE_NM // 2, high))

        # dummies at both ends, both heads to the ring
        runs = re.match(r"D+", p.pattern).end(), len(p.pattern) - re.search(r"D+$", p.pattern).start()
        for side in ("top", "bottom"):
            first, last = head(0, side), head(runs[0] - 1, side)
            drawing.paint("met1", Rect(inner.x0, first.y0, last.x1, first.y1))
            first, last = head(strips - runs[1], side), head(strips - 1, side)
            drawing.paint("met1", Rect(first.x0, first.y0, inner.x1, first.y1))

        ring = GuardRing(GuardRingParameters("psub", inner.width / 1000, inner.height / 1000, p.ring_width, "vss"))
        outer = ring.paint(drawing, inner)

        # ports leave on metal 3 through the ring
        for letter, ends in sorted(self.ends().items()):
            for number, (strip, side) in enumerate(ends):
                rect = head(strip, side)
                centre_y = snap((rect.y0 + rect.y1) // 2)
                edge = outer.y1 if side == "top" else outer.y0
                drawing.paint("via1", centred(x(strip), centre_y, WIRE_NM, WIRE_NM))
                drawing.paint("met2", centred(x(strip), centre_y, WIRE_NM + 200, WIRE_NM + 200))
                drawing.paint("via2", centred(x(strip), centre_y, WIRE_NM, WIRE_NM))
                drawing.paint("met3", Rect(x(strip) - WIRE_NM // 2, min(centre_y, edge), x(strip) + WIRE_NM // 2, max(centre_y, edge)))
                port = Rect(x(strip) - WIRE_NM // 2, edge - WIRE_NM if side == "top" else edge, x(strip) + WIRE_NM // 2,
                            edge if side == "top" else edge + WIRE_NM)
                drawing.port(f"{letter.lower()}{number}", "met3", port)
        drawing.port("vss", "met1", Rect(outer.x0, outer.y0, outer.x0 + ring_width, outer.y0 + ring_width))
        return drawing
