"""One 3.3 V kit transistor from Magic's generator, and where its metal 1 terminals land."""

from __future__ import annotations

from ..geometry import Rect
from ..magic import Drawing
from .common import ParameterError

KINDS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

# Offsets of the generator's metal 1 for nf = 1, measured from its output: source and drain strips
# start 30 nm off the gate and are 230 nm wide; the gate pads sit above and below the channel.
STRIP_GAP_NM, STRIP_NM = 30, 230
PAD_HALF_NM, PAD_NM = 230, 230
PAD_GAP_NM = {"nfet_g5v0d10v5": 160, "pfet_g5v0d10v5": 205}


def check(owner: str, kind: str, width_nm: int, length_nm: int) -> None:
    if kind not in KINDS:
        raise ParameterError(f"{owner}: thermcells draws {', '.join(KINDS)}, not {kind!r}")
    if width_nm < 420 or length_nm < 500:
        raise ParameterError(f"{owner}: sky130 has no {kind} of W {width_nm / 1000} um and L {length_nm / 1000} um (least 0.42 by 0.5)")


def place(drawing: Drawing, kind: str, name: str, width_nm: int, length_nm: int, x: int, y: int) -> dict[str, Rect]:
    """Draw the transistor centred on (x, y), without its own guard ring; returns its terminals' metal 1."""
    drawing.device(f"sky130_fd_pr__{kind}", name, x, y,
                   {"w": f"{width_nm / 1000:g}", "l": f"{length_nm / 1000:g}", "nf": 1, "guard": 0}, centred=True)
    inner = length_nm // 2 + STRIP_GAP_NM
    pad = width_nm // 2 + PAD_GAP_NM[kind]
    return {
        "s": Rect(x - inner - STRIP_NM, y - width_nm // 2, x - inner, y + width_nm // 2),
        "d": Rect(x + inner, y - width_nm // 2, x + inner + STRIP_NM, y + width_nm // 2),
        "g": Rect(x - PAD_HALF_NM, y + pad, x + PAD_HALF_NM, y + pad + PAD_NM),
    }
