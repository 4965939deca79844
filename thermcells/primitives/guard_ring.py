"""Guard ring: a closed loop of tap, licon, li, mcon and metal 1, with N-well under the nwell style."""

from __future__ import annotations

from dataclasses import dataclass

from ..geometry import Rect, nm
from ..magic import Drawing
from ..spice import KIT_PREFIX, Subcircuit
from . import mos
from .common import ParameterError, claim, length, tag
from .taps import CUT_NM, STYLES

CUT_GAP_NM = 200
# Magic takes the tap for a 3.3 V one once its well holds a 3.3 V device, and that needs 0.33 um of N-well.
NWELL_ENCLOSURE_NM = 330
MIN_WIDTH_UM = 0.41

# A ring signed off on its own holds one transistor whose body it ties, at this size.
SAMPLES = {"psub": "nfet_g5v0d10v5", "nwell": "pfet_g5v0d10v5"}
SAMPLE_W_NM, SAMPLE_L_NM = 2000, 500
SAMPLE_ROOM_UM = 5.0


@dataclass(frozen=True)
class GuardRingParameters:
    style: str
    inner_width: float
    inner_height: float
    width: float = 0.5
    net: str = ""
    sample: bool = False

    def __post_init__(self):
        owner = "guard_ring"
        if self.style not in STYLES:
            raise ParameterError(f"{owner}: unknown style {self.style!r}; the styles are {', '.join(STYLES)}")
        length(owner, "inner_width", self.inner_width, 1.0)
        length(owner, "inner_height", self.inner_height, 1.0)
        # the contact row sits on the ring's centre line, so the width keeps to a 10 nm grid
        length(owner, "width", self.width, MIN_WIDTH_UM, step_nm=10)
        if not self.net:
            object.__setattr__(self, "net", STYLES[self.style][2])
        if not self.net.isidentifier() or self.net in ("d", "g", "s"):
            raise ParameterError(f"{owner}: net {self.net!r} is not a plain name of its own")
        if not isinstance(self.sample, bool):
            raise ParameterError(f"{owner}: sample must be true or false, not {self.sample!r}")
        if self.sample and min(self.inner_width, self.inner_height) < SAMPLE_ROOM_UM:
            raise ParameterError(f"{owner}: a sample transistor needs an inner box of at least {SAMPLE_ROOM_UM} um a side")

    @property
    def name(self) -> str:
        sample = f"_{SAMPLES[self.style][:4]}" if self.sample else ""
        return (f"guard_ring_{self.style}_{tag(self.inner_width)}x{tag(self.inner_height)}_w{tag(self.width)}"
                f"_{self.net}{sample}")


class GuardRing:
    def __init__(self, parameters: GuardRingParameters):
        self.parameters = parameters
        self.name = claim(parameters)

    def paint(self, drawing: Drawing, inner: Rect) -> Rect:
        """Draw the ring around `inner`; returns its outer edge."""
        tap, contact, _ = STYLES[self.parameters.style]
        width = nm(self.parameters.width)
        outer = inner.grown(width)
        if self.parameters.style == "nwell":
            drawing.paint("nwell", outer.grown(NWELL_ENCLOSURE_NM))

        # Cuts run into the corners along the top and bottom; the side rows stop one cut space short of them,
        # so that Magic fills each row on its own and the corner gap stays small at any ring width.
        inset = (width - CUT_NM) // 2
        low, high = inner.y0 - inset + CUT_GAP_NM, inner.y1 + inset - CUT_GAP_NM
        sides = [
            (Rect(outer.x0, outer.y0, outer.x1, inner.y0), Rect(outer.x0 + inset, outer.y0 + inset, outer.x1 - inset, inner.y0 - inset)),
            (Rect(outer.x0, inner.y1, outer.x1, outer.y1), Rect(outer.x0 + inset, inner.y1 + inset, outer.x1 - inset, outer.y1 - inset)),
            (Rect(outer.x0, inner.y0, inner.x0, inner.y1), Rect(outer.x0 + inset, low, inner.x0 - inset, high)),
            (Rect(inner.x1, inner.y0, outer.x1, inner.y1), Rect(inner.x1 + inset, low, outer.x1 - inset, high)),
        ]
        for band, cuts in sides:
            for layer in (tap, "li", "met1"):
                drawing.paint(layer, band)
            drawing.paint(contact, cuts)
            drawing.paint("mcon", cuts)
        return outer

    def drawing(self) -> Drawing:
        p = self.parameters
        drawing = Drawing(self.name)
        width = nm(p.width)
        inner = Rect(width, width, width + nm(p.inner_width), width + nm(p.inner_height))
        if p.sample:
            x, y = (inner.x0 + inner.x1) // 2, (inner.y0 + inner.y1) // 2
            x -= x % 10
            y -= y % 10
            terminals = mos.place(drawing, SAMPLES[p.style], "M_sample", SAMPLE_W_NM, SAMPLE_L_NM, x, y)
            for name in ("d", "g", "s"):
                rect = terminals[name]
                drawing.paint("met1", rect)
                drawing.port(name, "met1", rect)
        outer = self.paint(drawing, inner)
        drawing.port(p.net, "met1", Rect(outer.x0, outer.y0, outer.x0 + width, outer.y0 + width))
        return drawing

    def subcircuit(self) -> Subcircuit:
        p = self.parameters
        if not p.sample:
            return Subcircuit(self.name, [p.net])
        circuit = Subcircuit(self.name, ["d", "g", "s", p.net])
        circuit.instance("M_sample", ["d", "g", "s", p.net], KIT_PREFIX + SAMPLES[p.style],
                         w=f"{SAMPLE_W_NM / 1000:g}", l=f"{SAMPLE_L_NM / 1000:g}")
        return circuit
