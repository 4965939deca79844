"""3.3 V kit transistors from Magic's generator, one finger each, and rows of them wired on metal 1 and 2."""

from __future__ import annotations

from dataclasses import dataclass

from ..geometry import Rect, centred
from ..magic import Drawing
from .common import ParameterError
from .taps import CUT_NM, STYLES

KINDS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

# Offsets of the generator's metal 1 for nf = 1 with gate contacts at both ends, measured from its
# output for several sizes: source and drain strips start 30 nm off the gate and are 230 nm wide, the
# gate pads are 40 nm narrower than the gate and sit above and below the channel.
STRIP_GAP_NM, STRIP_NM = 30, 230
PAD_INSET_NM, PAD_NM = 20, 230
PAD_GAP_NM = {"nfet_g5v0d10v5": 160, "pfet_g5v0d10v5": 205}
MIN_W_NM, MIN_L_NM = 420, 500

# Rows: the finger pitch leaves 0.3 um between diffusions and room for the via pads on the strips;
# each source or drain net has a metal 2 line across the channel.
FINGER_SPACE_NM = 1100
VIA_PAD_NM = 320
LINE_NM, LINE_PITCH_NM = 320, 500
LINE_MARGIN_NM = 200
BUS_GAP_NM, BUS_NM = 200, 300
# Two gates on one side of a row take metal 2 buses at this pitch, so that a strap can cross one bus to reach
# the other; a trunk's 0.4 um via 2 on one bus leaves 0.25 um to the next.
SPLIT_BUS_PITCH_NM = 600


def check(owner: str, kind: str, width_nm: int, length_nm: int) -> None:
    if kind not in KINDS:
        raise ParameterError(f"{owner}: thermcells draws {', '.join(KINDS)}, not {kind!r}")
    if width_nm < MIN_W_NM or length_nm < MIN_L_NM:
        raise ParameterError(f"{owner}: sky130 has no {kind} of W {width_nm / 1000} um and L {length_nm / 1000} um "
                             f"(least {MIN_W_NM / 1000} by {MIN_L_NM / 1000})")
    if width_nm % 10 or length_nm % 10:
        raise ParameterError(f"{owner}: W and L must keep to a 10 nm grid, so that a finger's centre is on the 5 nm grid")


def terminals(kind: str, width_nm: int, length_nm: int, x: int, y: int) -> dict[str, Rect]:
    """Metal 1 of a finger centred on (x, y): source strip left, drain strip right, gate pads above and below."""
    inner = length_nm // 2 + STRIP_GAP_NM
    pad_half = length_nm // 2 - PAD_INSET_NM
    pad = width_nm // 2 + PAD_GAP_NM[kind]
    return {
        "s": Rect(x - inner - STRIP_NM, y - width_nm // 2, x - inner, y + width_nm // 2),
        "d": Rect(x + inner, y - width_nm // 2, x + inner + STRIP_NM, y + width_nm // 2),
        "g": Rect(x - pad_half, y + pad, x + pad_half, y + pad + PAD_NM),
        "g_low": Rect(x - pad_half, y - pad - PAD_NM, x + pad_half, y - pad),
    }


def place(drawing: Drawing, kind: str, name: str, width_nm: int, length_nm: int, x: int, y: int) -> dict[str, Rect]:
    """Draw one finger centred on (x, y), without its own guard ring; returns its terminals' metal 1."""
    drawing.device(f"sky130_fd_pr__{kind}", name, x, y,
                   {"w": f"{width_nm / 1000:g}", "l": f"{length_nm / 1000:g}", "nf": 1, "guard": 0}, centred=True)
    return terminals(kind, width_nm, length_nm, x, y)


@dataclass(frozen=True)
class Finger:
    name: str
    gate: str
    source: str
    drain: str
    dummy: bool = False

    def devices(self, stack: int = 1) -> list[tuple[str, str, str]]:
        """Name, source and drain of each device of a series stack, from its source end. A lone device keeps the
        finger's name, and a dummy's inner nodes are on its source like the rest of it."""
        if stack == 1:
            return [(self.name, self.source, self.drain)]
        inner = [self.source if self.dummy else f"{self.name}_n{index}" for index in range(1, stack)]
        nodes = [self.source, *inner, self.drain]
        return [(f"{self.name}_{index}", nodes[index], nodes[index + 1]) for index in range(stack)]


class Lines:
    """What a row of fingers and a row of stacks share: a common pitch from x0, and gate buses above and below.

    A side with one gate has a metal 1 bus that the gate straps run onto. A side with two or more gates has a
    metal 2 bus for each, outwards from the row in the order gate_sides lists them; every strap of that side
    runs in metal 1 across all its buses and drops onto its own through a via 1, so that each gate net is
    drawn like the others.
    """

    def x(self, index: int) -> int:
        return self.x0 + index * self.pitch

    def buses(self, side: str) -> list[str]:
        """The gates with a bus on one side, nearest the row first."""
        return [gate for gate, where in self.gate_sides.items() if where == side]

    def split(self, side: str) -> bool:
        return len(self.buses(side)) > 1

    def bus_at(self, side: str, index: int) -> int:
        outwards = 1 if side == "top" else -1
        return self.bus_y[side] + outwards * index * SPLIT_BUS_PITCH_NM

    def gate_bus(self, gate: str) -> int:
        side = self.gate_sides[gate]
        return self.bus_at(side, self.buses(side).index(gate))

    def last_bus(self, side: str) -> int:
        """The bus furthest from the row on one side, or where a lone bus would run."""
        return self.bus_at(side, max(len(self.buses(side)) - 1, 0))

    def signal(self, gate: str) -> bool:
        return any(finger.gate == gate and not finger.dummy for finger in self.fingers)

    @property
    def top(self) -> int:
        return self.last_bus("top") + BUS_NM // 2

    @property
    def bottom(self) -> int:
        return self.last_bus("bottom") - BUS_NM // 2

    def strap(self, drawing: Drawing, gate: str, pad: Rect) -> None:
        """Metal 1 from a gate's pads out to its bus, or over a split side out to the last bus and a via 1 onto its own."""
        side = self.gate_sides[gate]
        last = self.last_bus(side)
        drawing.paint("met1", Rect(pad.x0, min(pad.y0, last - BUS_NM // 2), pad.x1, max(pad.y1, last + BUS_NM // 2)))
        if self.split(side):
            drawing.paint("via1", centred((pad.x0 + pad.x1) // 2, self.gate_bus(gate), VIA_PAD_NM, VIA_PAD_NM))

    def draw_lines(self, drawing: Drawing, reach: tuple[int, int]) -> None:
        """The metal 2 line of each source or drain net and the gate bus of each signal gate, across reach."""
        for net, y in self.line_y.items():
            drawing.paint("met2", Rect(reach[0], y - LINE_NM // 2, reach[1], y + LINE_NM // 2))
        for gate, side in self.gate_sides.items():
            if self.signal(gate):
                y = self.gate_bus(gate)
                layer = "met2" if self.split(side) else "met1"
                drawing.paint(layer, Rect(reach[0], y - BUS_NM // 2, reach[1], y + BUS_NM // 2))


class Row(Lines):
    """One row of fingers at a common pitch, centred on y, with a metal 2 line across the channel for each
    source or drain net and a gate bus above or below the row for each gate net.

    A dummy has its gate strapped to its source in metal 1 over the source side, and it needs no gate bus.
    """

    tied = False

    def __init__(self, kind: str, width_nm: int, length_nm: int, fingers: list[Finger], x0: int, y: int,
                 gate_sides: dict[str, str], pitch_nm: int = 0):
        self.kind, self.width, self.length = kind, width_nm, length_nm
        self.fingers, self.x0, self.y = fingers, x0, y
        self.pitch = max(pitch_nm, length_nm + FINGER_SPACE_NM)
        self.gate_sides = gate_sides
        nets = []
        for finger in fingers:
            for net in (finger.source, finger.drain):
                if net not in nets:
                    nets.append(net)
        room = (width_nm - 2 * LINE_MARGIN_NM - LINE_NM) // LINE_PITCH_NM + 1
        if len(nets) > room:
            raise ParameterError(f"a row of W {width_nm / 1000} um has room for {room} source and drain nets, not {len(nets)}")
        top = y + width_nm // 2 - LINE_MARGIN_NM - LINE_NM // 2
        self.line_y = {net: top - index * LINE_PITCH_NM for index, net in enumerate(nets)}
        pad = width_nm // 2 + PAD_GAP_NM[kind] + PAD_NM
        self.bus_y = {"top": y + pad + BUS_GAP_NM + BUS_NM // 2, "bottom": y - pad - BUS_GAP_NM - BUS_NM // 2}

    @staticmethod
    def reach_of(kind: str, width_nm: int) -> int:
        """How far the row reaches above and below its centre line, gate buses included."""
        return width_nm // 2 + PAD_GAP_NM[kind] + PAD_NM + BUS_GAP_NM + BUS_NM

    @property
    def left(self) -> int:
        return self.x(0) - self.length // 2 - STRIP_GAP_NM - STRIP_NM

    @property
    def right(self) -> int:
        return self.x(len(self.fingers) - 1) + self.length // 2 + STRIP_GAP_NM + STRIP_NM

    def tie_columns(self) -> list[Rect]:
        return []

    def draw(self, drawing: Drawing, reach: tuple[int, int]) -> None:
        """Place and wire the fingers; every line and bus runs from reach[0] to reach[1] so trunks can meet it."""
        for index, finger in enumerate(self.fingers):
            x = self.x(index)
            metal = place(drawing, self.kind, finger.name, self.width, self.length, x, self.y)
            for terminal, net in (("s", finger.source), ("d", finger.drain)):
                strip = metal[terminal]
                centre = (strip.x0 + strip.x1) // 2
                drawing.paint("via1", centred(centre, self.line_y[net], VIA_PAD_NM, VIA_PAD_NM))
            if finger.dummy:
                source, pad = metal["s"], metal["g"]
                drawing.paint("met1", Rect(source.x0, source.y1 - VIA_PAD_NM, source.x1, pad.y1))
                drawing.paint("met1", Rect(source.x0, pad.y0, pad.x1, pad.y1))
                continue
            side = self.gate_sides[finger.gate]
            self.strap(drawing, finger.gate, metal["g"] if side == "top" else metal["g_low"])

        self.draw_lines(drawing, reach)


# Series stacks stand upright: each device is turned a quarter, and the devices of a stack are tiled up the
# row at the pitch at which the generator tiles nf > 1, so that they share their diffusion. Every inner node
# keeps the generator's contacted strip, which nothing else touches.
SERIES_GAP_NM = 2 * STRIP_GAP_NM + STRIP_NM
# A stack is longer than the latch-up reach of the ring, so a well tie column stands between each two stacks,
# clear of the gate pads' li by more than the li spacing.
TIE_COLUMN_NM, TIE_COLUMN_GAP_NM = 500, 700
STRIP_OVERLAP_NM = 100


def turned_terminals(kind: str, width_nm: int, length_nm: int, x: int, y: int) -> dict[str, Rect]:
    """Metal 1 of a turned finger centred on (x, y): strips below and above the channel, gate pads left and right."""
    half_w, half_l = width_nm // 2, length_nm // 2
    inner = half_l + STRIP_GAP_NM
    pad = half_w + PAD_GAP_NM[kind]
    pad_half = half_l - PAD_INSET_NM
    return {
        "low": Rect(x - half_w, y - inner - STRIP_NM, x + half_w, y - inner),
        "high": Rect(x - half_w, y + inner, x + half_w, y + inner + STRIP_NM),
        "left": Rect(x - pad - PAD_NM, y - pad_half, x - pad, y + pad_half),
        "right": Rect(x + pad, y - pad_half, x + pad + PAD_NM, y + pad_half),
    }


class StackRow(Lines):
    """A row of upright series stacks at a common pitch, centred on y, with the same lines and buses as a Row.

    Sources meet a metal 2 line per net below the row and drains one per net above it. The first line on each
    side runs over the stacks' end strips and meets them through a via; the others are reached by a metal 1
    riser. Every stack has its gate pads strapped in metal 1 up its left side, and a signal stack's strap runs
    on to its gate bus. A dummy's strap takes every strip of its stack instead, so that all its nodes are on
    its source. `room` keeps space for at least that many lines below and above, so that rows holding
    different nets stand at one pitch.
    """

    tied = True

    def __init__(self, kind: str, width_nm: int, length_nm: int, stack: int, fingers: list[Finger], x0: int, y: int,
                 gate_sides: dict[str, str], pitch_nm: int = 0, room: tuple[int, int] = (1, 1)):
        self.kind, self.width, self.length, self.stack = kind, width_nm, length_nm, stack
        self.fingers, self.x0, self.y = fingers, x0, y
        self.pitch = max(pitch_nm, self.least_pitch(width_nm))
        self.gate_sides = gate_sides
        self.series_pitch = length_nm + SERIES_GAP_NM
        self.half_span = (stack - 1) * self.series_pitch // 2 + length_nm // 2

        sources = list(dict.fromkeys(finger.source for finger in fingers))
        drains = list(dict.fromkeys(finger.drain for finger in fingers if not finger.dummy))
        if set(sources) & set(drains):
            raise ParameterError(f"a row of stacks cannot have {sorted(set(sources) & set(drains))} both below and above it")
        low = y - self.half_span - STRIP_GAP_NM - STRIP_NM // 2
        high = y + self.half_span + STRIP_GAP_NM + STRIP_NM // 2
        self.line_y = {net: low - index * LINE_PITCH_NM for index, net in enumerate(sources)}
        self.line_y.update({net: high + index * LINE_PITCH_NM for index, net in enumerate(drains)})
        self.over_strips = set(sources[:1] + drains[:1])
        edge = LINE_NM // 2 + BUS_GAP_NM + BUS_NM // 2
        below, above = max(len(sources), room[0]) - 1, max(len(drains), room[1]) - 1
        self.bus_y = {"top": high + above * LINE_PITCH_NM + edge, "bottom": low - below * LINE_PITCH_NM - edge}

    @staticmethod
    def least_pitch(width_nm: int) -> int:
        return width_nm + 2 * TIE_COLUMN_GAP_NM + TIE_COLUMN_NM

    @staticmethod
    def reach_across(kind: str, width_nm: int) -> int:
        """How far a stack reaches left and right of its centre line, gate pads included."""
        return width_nm // 2 + PAD_GAP_NM[kind] + PAD_NM

    def device_y(self, index: int) -> int:
        return self.y + (2 * index - (self.stack - 1)) * self.series_pitch // 2

    @property
    def left(self) -> int:
        return self.x(0) - self.reach_across(self.kind, self.width)

    @property
    def right(self) -> int:
        return self.x(len(self.fingers) - 1) + self.reach_across(self.kind, self.width)

    def tie_columns(self) -> list[Rect]:
        """The tap of each well tie column, over the stacks' diffusion."""
        reach = self.half_span + SERIES_GAP_NM
        return [centred((self.x(index) + self.x(index + 1)) // 2, self.y, TIE_COLUMN_NM, 2 * reach)
                for index in range(len(self.fingers) - 1)]

    def draw(self, drawing: Drawing, reach: tuple[int, int]) -> None:
        """Place and wire the stacks; every line and bus runs from reach[0] to reach[1] so trunks can meet it."""
        for column, finger in enumerate(self.fingers):
            x = self.x(column)
            strips, pads = [], []
            for index, (name, _, _) in enumerate(finger.devices(self.stack)):
                y = self.device_y(index)
                drawing.device(f"sky130_fd_pr__{self.kind}", name, x, y,
                               {"w": f"{self.width / 1000:g}", "l": f"{self.length / 1000:g}", "nf": 1, "guard": 0},
                               centred=True, turned=True)
                metal = turned_terminals(self.kind, self.width, self.length, x, y)
                strips += [metal["low"]] if index == 0 else []
                strips.append(metal["high"])
                pads.append(metal["left"])

            # each end strip to its line, through a riser unless its line runs over it
            ends = [(strips[0], finger.source)] + ([] if finger.dummy else [(strips[-1], finger.drain)])
            for strip, net in ends:
                line = self.line_y[net]
                middle = (strip.y0 + strip.y1) // 2
                if net not in self.over_strips:
                    drawing.paint("met1", Rect(x - VIA_PAD_NM // 2, min(line, middle) - VIA_PAD_NM // 2,
                                               x + VIA_PAD_NM // 2, max(line, middle) + VIA_PAD_NM // 2))
                drawing.paint("via1", centred(x, line, VIA_PAD_NM, VIA_PAD_NM))

            strap = Rect(pads[0].x0, pads[0].y0, pads[0].x1, pads[-1].y1)
            if finger.dummy:
                drawing.paint("met1", Rect(strap.x0, strips[0].y0, strap.x1, strips[-1].y1))
                for strip in strips:
                    drawing.paint("met1", Rect(strap.x0, strip.y0, strip.x0 + STRIP_OVERLAP_NM, strip.y1))
                continue
            self.strap(drawing, finger.gate, strap)

        self.draw_lines(drawing, reach)


TRUNK_NM, TRUNK_PITCH_NM, TRUNK_GAP_NM = 400, 800, 1000
TIE_NM, TIE_CLEAR_NM, TIE_GAP_NM = 500, 500, 2500
VIA2_NM = 400
RING_GAP_NM = 1000


class Block:
    """Rows of fingers with met3 trunks beside them, one per net that leaves a row, inside a guard ring.

    Every row's lines and buses run across all trunks, and meet their own trunk through a via. The supply
    lines run on to the ring and drop onto its metal 1.

    A net may be listed on both sides, and then has a trunk on each, joined through the rows. With mirrored
    set, the trunks at the same place out from the array on either side run over the same height, so that
    each net of a pair sees what its twin sees.
    """

    def __init__(self, rows: list[Row], left: list[str], right: list[str], supply: str, ports: list[str],
                 ties: tuple[int, ...] = (), mirrored: bool = False):
        self.rows, self.supply, self.ports, self.ties = rows, supply, ports, ties
        if mirrored and len(left) != len(right):
            raise ParameterError(f"mirrored trunks need as many on the right as on the left, not {right} against {left}")
        self.array_left, self.array_right = min(row.left for row in rows), max(row.right for row in rows)
        self.trunks = [(net, self.array_left - TRUNK_GAP_NM - index * TRUNK_PITCH_NM) for index, net in enumerate(left)]
        self.trunks += [(net, self.array_right + TRUNK_GAP_NM + index * TRUNK_PITCH_NM) for index, net in enumerate(right)]

        # the twin net of each trunk, by the trunk's x
        self.twin = {}
        if mirrored:
            for index, (a, b) in enumerate(zip(left, right)):
                self.twin[self.trunks[index][1]] = b
                self.twin[self.trunks[len(left) + index][1]] = a

        # a net on both sides takes its port on its first trunk
        self.trunk_x = {}
        for net, x in self.trunks:
            self.trunk_x.setdefault(net, x)
        xs = [x for _, x in self.trunks] + [self.array_left, self.array_right]
        self.reach = (min(xs) - TRUNK_NM, max(xs) + TRUNK_NM)
        self.bottom = min(row.bottom for row in rows)
        self.top = max(row.top for row in rows)

    @staticmethod
    def bus_landings(row: Row, net: str) -> list[tuple[int, int]]:
        """(bus y, step to the via2) where a trunk of `net` meets the row's gate bus; the step leads away from the
        row off a metal 1 bus, and is 0 on a metal 2 bus, which takes the via2 itself."""
        landings = []
        for gate, side in row.gate_sides.items():
            if gate == net and row.signal(gate):
                step = 0 if row.split(side) else VIA_PAD_NM + 200 if side == "top" else -(VIA_PAD_NM + 200)
                landings.append((row.gate_bus(gate), step))
        return landings

    def own_span(self, net: str, top: int) -> tuple[int, int]:
        """Bottom and top of a trunk of `net` from its own vias, up to `top` for a port."""
        ys = []
        for row in self.rows:
            if net in row.line_y:
                ys.append(row.line_y[net])
            ys += [y + step for y, step in self.bus_landings(row, net)]
        if not ys:
            raise ParameterError(f"no row holds net {net}, so its trunk meets nothing")
        low, high = min(ys) - VIA2_NM // 2, max(ys) + VIA2_NM // 2
        return low, top if net in self.ports else high

    def span(self, net: str, x: int, top: int) -> tuple[int, int]:
        """Bottom and top of the trunk of `net` at x, stretched to its twin's when the block is mirrored."""
        spans = [self.own_span(net, top)]
        if x in self.twin:
            spans.append(self.own_span(self.twin[x], top))
        return min(low for low, _ in spans), max(high for _, high in spans)

    def inner(self) -> Rect:
        """The ring's inner box."""
        return Rect(self.reach[0] - RING_GAP_NM, self.bottom - RING_GAP_NM, self.reach[1] + RING_GAP_NM, self.top + RING_GAP_NM)

    def draw(self, drawing: Drawing, ring, ring_width_nm: int) -> Rect:
        inner = self.inner()
        for row in self.rows:
            row.draw(drawing, self.reach)

        # supply lines out to the ring on both sides
        half_line = LINE_NM // 2
        for row in self.rows:
            if self.supply in row.line_y:
                y = row.line_y[self.supply]
                for x0, x1 in ((inner.x0 - ring_width_nm // 2, self.reach[0]), (self.reach[1], inner.x1 + ring_width_nm // 2)):
                    drawing.paint("met2", Rect(x0, y - half_line, x1, y + half_line))
                drawing.paint("via1", centred(inner.x0 - ring_width_nm // 2, y, VIA_PAD_NM, VIA_PAD_NM))
                drawing.paint("via1", centred(inner.x1 + ring_width_nm // 2, y, VIA_PAD_NM, VIA_PAD_NM))

        outer = ring.paint(drawing, inner)

        # well ties across the block, in li and metal 1 to the ring, where rows stand too far from it
        tap, contact, _ = STYLES[ring.parameters.style]
        for y in self.ties:
            drawing.paint(tap, Rect(inner.x0 + TIE_CLEAR_NM, y - TIE_NM // 2, inner.x1 - TIE_CLEAR_NM, y + TIE_NM // 2))
            cuts = Rect(inner.x0 + TIE_CLEAR_NM + 200, y - CUT_NM // 2, inner.x1 - TIE_CLEAR_NM - 200, y + CUT_NM // 2)
            drawing.paint(contact, cuts)
            drawing.paint("mcon", cuts)
            for layer in ("li", "met1"):
                drawing.paint(layer, Rect(inner.x0, y - TIE_NM // 2, inner.x1, y + TIE_NM // 2))

        # tie columns between upright stacks, in li down to the ring
        for row in self.rows:
            for column in row.tie_columns():
                drawing.paint(tap, column)
                cuts = Rect(column.x0 + (TIE_COLUMN_NM - CUT_NM) // 2, column.y0 + 200,
                            column.x1 - (TIE_COLUMN_NM - CUT_NM) // 2, column.y1 - 200)
                drawing.paint(contact, cuts)
                drawing.paint("li", Rect(column.x0, inner.y0 - ring_width_nm // 2, column.x1, column.y1))

        # trunks, with a via from each row's line or bus of the same net
        for net, x in self.trunks:
            for row in self.rows:
                if net in row.line_y:
                    drawing.paint("via2", centred(x, row.line_y[net], VIA2_NM, VIA2_NM))
                for y, step in self.bus_landings(row, net):
                    if not step:
                        drawing.paint("via2", centred(x, y, VIA2_NM, VIA2_NM))
                        continue
                    drawing.paint("via1", centred(x, y, VIA_PAD_NM, VIA_PAD_NM))
                    drawing.paint("met2", Rect(x - VIA2_NM // 2, min(y, y + step) - VIA2_NM // 2,
                                               x + VIA2_NM // 2, max(y, y + step) + VIA2_NM // 2))
                    drawing.paint("via2", centred(x, y + step, VIA2_NM, VIA2_NM))
            low, high = self.span(net, x, outer.y1)
            drawing.paint("met3", Rect(x - TRUNK_NM // 2, low, x + TRUNK_NM // 2, high))

        # ports in the order the subcircuit lists them
        for net in self.ports:
            if net in self.trunk_x:
                x = self.trunk_x[net]
                drawing.port(net, "met3", Rect(x - TRUNK_NM // 2, outer.y1 - 1000, x + TRUNK_NM // 2, outer.y1))
        return outer
