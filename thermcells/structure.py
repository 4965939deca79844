"""python -m thermcells.structure GDS [GDS ...]: what LVS cannot see in a matched layout."""

from __future__ import annotations

import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

KIT_PREFIX = "sky130_fd_pr__"
GDS_HEADER = b"\x00\x06\x00\x02"
GRID_NM = 5

NWELL, DIFF, TAP, POLY, POLY_RESISTOR = (64, 20), (65, 20), (65, 44), (66, 20), (66, 13)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, VIA4, MET5, CAPM = (70, 44), (71, 20), (71, 44), (72, 20), (89, 44)
PNP_MARKER, N_IMPLANT, P_IMPLANT = (82, 44), (93, 44), (94, 20)

# A via 3 on a MIM's top plate lands on capm and not on the metal 3 under it.
VIA3_ON_CAPM, VIA3_OFF_CAPM = ("via3", "capm"), ("via3", "metal 3")
CONDUCTORS = [DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, MET4, VIA4, MET5, CAPM,
              VIA3_ON_CAPM, VIA3_OFF_CAPM]
CONNECTIONS = [(DIFF, LICON), (TAP, LICON), (POLY, LICON), (LICON, LI), (LI, MCON), (MCON, MET1),
               (MET1, VIA1), (VIA1, MET2), (MET2, VIA2), (VIA2, MET3), (MET3, VIA3_OFF_CAPM), (VIA3_OFF_CAPM, MET4),
               (CAPM, VIA3_ON_CAPM), (VIA3_ON_CAPM, MET4), (MET4, VIA4), (VIA4, MET5)]
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}
NAMES = {LI: "li", MET1: "metal 1", LICON: "licon", MCON: "mcon"}

# Which lines of each kind of matched array must end in dummies: a PNP array at both ends of every row and
# every column, a resistor or transistor array at both ends of every row, and a MIM array either along all
# its rows or along all its columns.
ENDS = {"pnp": ("rows", "columns"), "resistor": ("rows",), "mim": ("rows or columns",), "mos": ("rows",)}

# Kinds that form two-dimensional arrays, whose columns link their units as rows do.
GRIDS = ("pnp", "mim")

# The kinds of matched device that a cell of our own promises by its name.
PROMISES = {"pnp_array": {"pnp"}, "res_array": {"resistor"}, "mim_array": {"mim"}, "current_mirror": {"mos"},
            "diff_pair": {"mos"}, "gate_cap": {"mim", "mos"}, "ptat_ref": {"pnp", "resistor", "mim", "mos"}}

# Grown by 0.25 um, the cuts bridge the 0.17 to 0.19 um between them at the kit's pitch and the widest
# corner of the built rings (0.175 um of reach on the PNP array's mcon), but not one missing cut, which
# leaves at least 0.51 um, nor a side without cuts.
CUT_REACH_NM = 250


class StructureError(Exception):
    """A file that the check cannot judge."""


@dataclass
class Device:
    cell: db.Cell
    trans: db.ICplxTrans


@dataclass
class Terminal:
    role: str
    layer: tuple
    shapes: db.Region
    net: int | None = None


@dataclass
class Unit:
    """One matched device: its kind, its outline and its signal terminals, and what the nets make of it."""
    kind: str
    box: db.Box
    terminals: list[Terminal]
    signal: frozenset = frozenset()
    floating: list[str] = field(default_factory=list)

    @property
    def dummy(self) -> bool:
        return not self.signal

    @property
    def size(self) -> tuple[int, int]:
        return self.box.width(), self.box.height()

    @property
    def x2(self) -> int:
        return self.box.left + self.box.right

    @property
    def y2(self) -> int:
        return self.box.bottom + self.box.top


class Sheet:
    """One top cell, with the kit devices kept apart from everything drawn around them."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        self.layout = layout
        self.top = top
        self.devices = list(self._kit_devices(top, db.ICplxTrans()))
        self._outside: dict[tuple[int, int], db.Region] = {}

    def _kit_devices(self, cell: db.Cell, trans: db.ICplxTrans):
        for instance in cell.each_inst():
            child = self.layout.cell(instance.cell_index)
            for element in instance.cell_inst.each_cplx_trans():
                placed = trans * element
                if child.name.startswith(KIT_PREFIX):
                    yield Device(child, placed)
                else:
                    yield from self._kit_devices(child, placed)

    def _iterator(self, cell: db.Cell, layer: tuple[int, int]) -> db.RecursiveShapeIterator:
        return cell.begin_shapes_rec(self.layout.layer(*layer))

    def outside(self, layer: tuple[int, int]) -> db.Region:
        """Shapes drawn outside the kit devices, flattened and merged."""
        if layer not in self._outside:
            shapes = self._iterator(self.top, layer)
            shapes.unselect_cells(KIT_PREFIX + "*")
            self._outside[layer] = db.Region(shapes).merged()
        return self._outside[layer]

    def everywhere(self, layer: tuple[int, int]) -> db.Region:
        return db.Region(self._iterator(self.top, layer))

    def labels(self, layer: tuple[int, int]) -> db.Texts:
        # the kit cells carry their own Emitter, Base and Collector text, which names no net of ours
        shapes = self._iterator(self.top, layer)
        shapes.unselect_cells(KIT_PREFIX + "*")
        return db.Texts(shapes)

    def within(self, device: Device, layer: tuple[int, int]) -> db.Region:
        return db.Region(self._iterator(device.cell, layer)).transformed(device.trans)

    def body(self, device: Device) -> db.Region:
        body = db.Region()
        for layer in (DIFF, POLY, PNP_MARKER):
            body += self.within(device, layer)
        if body.is_empty():
            body.insert(device.cell.bbox().transformed(device.trans))
        return body.merged()

    def um(self, value: float) -> str:
        return f"{value * self.layout.dbu:.3f}"

    def at(self, x2: int, y2: int) -> str:
        """A point given in doubled database units."""
        return f"({self.um(x2 / 2)}, {self.um(y2 / 2)}) um"

    def point(self, box: db.Box) -> str:
        return self.at(box.left + box.right, box.bottom + box.top)

    def span(self, box: db.Box) -> str:
        return f"({self.um(box.left)}, {self.um(box.bottom)})-({self.um(box.right)}, {self.um(box.top)}) um"

    def size(self, size: tuple[int, int]) -> str:
        return f"{self.um(size[0])} by {self.um(size[1])} um"


def opening(ring: db.Polygon) -> db.Polygon:
    """The inside of a closed ring."""
    return db.Polygon(list(ring.each_point_hole(0)))


def is_loop(region: db.Region) -> bool:
    pieces = list(region.merged().each())
    return len(pieces) == 1 and pieces[0].holes() == 1


def plural(count: int, word: str) -> str:
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def inner_point(region: db.Region) -> db.Point | None:
    """A point inside the region's first piece, found on its trapezoids."""
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            centre = piece.bbox().center()
            if polygon.inside(centre):
                return centre
    return None


# units

def find_units(sheet: Sheet, device: Device) -> list[Unit]:
    """The matched units in one kit device, with the terminals that must stay off signal nets in a dummy.

    A PNP unit is one marker, and its terminal is the emitter diffusion inside it. A resistor unit is one
    body of poly resistor marker, and its terminals are the two poly heads that touch it. A transistor unit
    is one channel, and its terminals are its gate and the diffusion on either side, since the layout does
    not tell source from drain. A MIM unit is one top plate (capm).
    """
    name = device.cell.name
    units = []
    if "pnp" in name:
        diffusion = sheet.within(device, DIFF)
        for marker in sheet.within(device, PNP_MARKER).merged().each():
            emitter = diffusion.inside(db.Region(marker))
            units.append(Unit("pnp", marker.bbox(), [Terminal("emitter", DIFF, emitter)]))
    elif "__res_" in name:
        bodies = sheet.within(device, POLY_RESISTOR).merged()
        heads = sheet.within(device, POLY).merged() - bodies
        for body in bodies.each():
            ends = heads.interacting(db.Region(body))
            units.append(Unit("resistor", body.bbox(), [Terminal("head", POLY, db.Region(head)) for head in ends.each()]))
    elif "fet_" in name:
        poly, diffusion = sheet.within(device, POLY).merged(), sheet.within(device, DIFF).merged()
        for channel in (poly & diffusion).each():
            gate = poly.interacting(db.Region(channel))
            ends = (diffusion - poly).interacting(db.Region(channel).sized(1))
            units.append(Unit("mos", channel.bbox(), [Terminal("gate", POLY, gate)]
                              + [Terminal("diffusion", DIFF, db.Region(end)) for end in ends.each()]))
    elif "cap_mim" in name:
        for plate in sheet.within(device, CAPM).merged().each():
            units.append(Unit("mim", plate.bbox(), [Terminal("top plate", CAPM, db.Region(plate))]))
    return units


class Nets:
    """Connectivity of the whole cell, flattened, from diffusion, tap and poly up to metal 5."""

    def __init__(self, sheet: Sheet):
        layout = db.Layout()
        layout.dbu = sheet.layout.dbu
        top = layout.create_cell("nets")

        # the channel splits source from drain, and a resistor body splits its heads
        shapes = {layer: sheet.everywhere(layer) for layer in CONDUCTORS if isinstance(layer[0], int)}
        shapes[DIFF] -= sheet.everywhere(POLY)
        shapes[POLY] -= sheet.everywhere(POLY_RESISTOR)
        via3, capm = sheet.everywhere(VIA3), shapes[CAPM]
        shapes[VIA3_ON_CAPM], shapes[VIA3_OFF_CAPM] = via3 & capm, via3 - capm
        numbers = {layer: index for index, layer in enumerate(CONDUCTORS)}
        for layer, region in shapes.items():
            top.shapes(layout.layer(1000 + numbers[layer], 0)).insert(region)
        for label in LABELS.values():
            top.shapes(layout.layer(*label)).insert(sheet.labels(label))

        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        regions = {layer: extractor.make_polygon_layer(layout.layer(1000 + numbers[layer], 0), f"layer{numbers[layer]}")
                   for layer in CONDUCTORS}
        for region in regions.values():
            extractor.connect(region)
        for lower, upper in CONNECTIONS:
            extractor.connect(regions[lower], regions[upper])
        for layer, label in LABELS.items():
            texts = extractor.make_text_layer(layout.layer(*label), f"{label[0]}_{label[1]}")
            extractor.connect(regions[layer], texts)
        extractor.extract_netlist()
        self.extractor, self.regions = extractor, regions

        self.tapped, self.names = set(), {}
        for circuit in extractor.netlist().each_circuit_top_down():
            for net in circuit.each_net():
                if not extractor.shapes_of_net(net, regions[TAP]).is_empty():
                    self.tapped.add(net.cluster_id)
                if net.name:
                    self.names[net.cluster_id] = net.name

    def net_at(self, layer: tuple, shapes: db.Region) -> int | None:
        point = inner_point(shapes)
        if point is None:
            return None
        net = self.extractor.probe_net(self.regions[layer], point)
        return None if net is None else net.cluster_id

    def judge(self, sheet: Sheet, units: list[Unit], failures: list[str]) -> None:
        """Find each terminal's net, then which units are dummies and which terminals float.

        A signal net holds no tap and is labelled or joins the terminals of two units (a series node). A
        terminal on an untapped net that is neither floats.
        """
        touching: dict[int, set[int]] = {}
        for index, unit in enumerate(units):
            for terminal in unit.terminals:
                terminal.net = self.net_at(terminal.layer, terminal.shapes)
                if terminal.net is None:
                    failures.append(f"the {terminal.role} of the {unit.kind} at {sheet.point(unit.box)} lies on no "
                                    f"shape that the check can connect")
                elif terminal.net not in self.tapped:
                    touching.setdefault(terminal.net, set()).add(index)
        self.touching = touching
        # pieces that carry one label are one net, as LVS would join them by name
        for index, unit in enumerate(units):
            signal = set()
            for terminal in unit.terminals:
                if terminal.net is None or terminal.net in self.tapped:
                    continue
                if terminal.net in self.names or len(touching[terminal.net]) > 1:
                    signal.add(self.names.get(terminal.net, terminal.net))
                else:
                    unit.floating.append(terminal.role)
            unit.signal = frozenset(signal)

        # A series stack whose only signal nets are its own inner nodes is a dummy, and so is each of its units.
        for chain in self.chains(units, range(len(units))):
            if not self.outer(units, chain):
                for index in chain:
                    units[index].signal = frozenset()

    def chains(self, units: list[Unit], indices, parallel: bool = False) -> list[list[int]]:
        """The units among `indices` joined through series nodes, each chain in one list."""
        links = Links(len(units))
        by_node: dict[int, int] = {}
        for index in indices:
            for net in units[index].signal:
                if self.series(net, parallel):
                    if net in by_node:
                        links.join(by_node[net], index)
                    by_node.setdefault(net, index)
        return links.groups(indices)

    def outer(self, units: list[Unit], chain: list[int], parallel: bool = False) -> frozenset:
        """The signal nets of a chain, without its series nodes."""
        return frozenset(net for index in chain for net in units[index].signal if not self.series(net, parallel))

    def series(self, key, parallel: bool = False) -> bool:
        """An unlabelled net between exactly two units, which joins them into one resistor or stack.

        With `parallel`, for resistors, a net between more units counts too: it is where the units of a
        parallel group meet each other and the next element of their resistor.
        """
        touching = len(self.touching.get(key, ()))
        return not isinstance(key, str) and (touching >= 2 if parallel else touching == 2)


# rings

def check_rings(sheet: Sheet, nets: Nets, failures: list[str]) -> list[db.Polygon]:
    closed, open_pieces = [], []
    for ring in sheet.outside(TAP).each():
        where = sheet.span(ring.bbox())
        if ring.holes() == 0:
            open_pieces.append(ring)
            continue
        if ring.holes() > 1:
            failures.append(f"tap ring {where} has {ring.holes()} holes, where a ring has one")
            continue
        closed.append(ring)

        band = db.Region(ring)
        for layer in (LI, MET1):
            if not is_loop(band & sheet.outside(layer)):
                failures.append(f"{NAMES[layer]} over the ring {where} is not closed")
        for layer in (LICON, MCON):
            cuts = sheet.outside(layer) & band
            if not is_loop(cuts.sized(round(CUT_REACH_NM / 1000 / sheet.layout.dbu)) & band):
                failures.append(f"{NAMES[layer]} cuts do not run all round the ring {where}")
        check_well(sheet, band, f"ring {where}", failures)

    # A well tie between rows is a box of tap inside a closed ring and on its net; anything else is broken.
    holes = [(db.Region(opening(ring)), ring) for ring in closed]
    for piece in open_pieces:
        where = sheet.span(piece.bbox())
        around = [ring for hole, ring in holes if (db.Region(piece) - hole).is_empty()]
        if not around:
            failures.append(f"tap ring {where} is not closed")
        elif not piece.is_box():
            failures.append(f"tap {where} inside a ring is no box, so it is a broken ring and not a well tie")
        elif nets.net_at(TAP, db.Region(piece)) not in {nets.net_at(TAP, db.Region(ring)) for ring in around}:
            failures.append(f"well tie {where} is not on the net of the ring around it")
        else:
            check_well(sheet, db.Region(piece), f"well tie {where}", failures)
    return closed


def check_well(sheet: Sheet, band: db.Region, what: str, failures: list[str]) -> None:
    """An n-tap lies on N-well along its whole length and a p-tap on none of it."""
    n_tap = not (band & sheet.everywhere(N_IMPLANT)).is_empty()
    p_tap = not (band & sheet.everywhere(P_IMPLANT)).is_empty()
    if n_tap == p_tap:
        failures.append(f"{what} has {'both tap implants' if n_tap else 'no tap implant'}, so its style is unknown")
        return
    well = sheet.everywhere(NWELL)
    if n_tap:
        off = band - well
        if not off.is_empty():
            failures.append(f"n-tap {what} lies off N-well over {sheet.span(off.bbox())} ({off.area() * sheet.layout.dbu ** 2:.3f} um2)")
    else:
        on = band & well
        if not on.is_empty():
            failures.append(f"p-tap {what} lies on N-well over {sheet.span(on.bbox())}")


def hole_of(holes: list[tuple[db.Region, float]], box: db.Box) -> int | None:
    """The innermost ring hole that holds the box."""
    inside = [(area, index) for index, (hole, area) in enumerate(holes) if (db.Region(box) - hole).is_empty()]
    return min(inside)[1] if inside else None


def check_enclosure(sheet: Sheet, rings: list[db.Polygon], failures: list[str]) -> int:
    if sheet.devices and not rings:
        failures.append(f"{plural(len(sheet.devices), 'kit device')} and no closed ring around them")
        return 0
    holes = [db.Region(opening(ring)) for ring in rings]
    enclosed = 0
    for device in sheet.devices:
        body = sheet.body(device)
        if any((body - hole).is_empty() for hole in holes):
            enclosed += 1
        else:
            failures.append(f"{device.cell.name} at {sheet.point(body.bbox())} is not inside a closed ring")
    return enclosed


# matched arrays

class Links:
    """Union-find over unit indices."""

    def __init__(self, count: int):
        self.parent = list(range(count))

    def find(self, index: int) -> int:
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, first: int, second: int) -> None:
        self.parent[self.find(first)] = self.find(second)

    def groups(self, indices) -> list[list[int]]:
        found: dict[int, list[int]] = {}
        for index in indices:
            found.setdefault(self.find(index), []).append(index)
        return list(found.values())


def bands(units: list[Unit], indices: list[int], axis: str) -> list[list[int]]:
    """Indices in rows (axis y) or columns (axis x): units whose centres lie within half a unit of the line's
    first, so that a unit slightly off its line stays in it even where the units of an array abut."""
    def centre(index: int) -> int:
        return units[index].y2 if axis == "y" else units[index].x2

    def extent(index: int) -> int:
        box = units[index].box
        return box.height() if axis == "y" else box.width()

    lines: list[list[int]] = []
    for index in sorted(indices, key=centre):
        if lines and centre(index) - centre(lines[-1][0]) < min(extent(index), extent(lines[-1][0])):
            lines[-1].append(index)
        else:
            lines.append([index])
    return lines


def mode(values) -> object:
    counts = Counter(values)
    return max(sorted(counts), key=lambda value: counts[value])


@dataclass
class Tally:
    rows: list[int] = field(default_factory=lambda: [0, 0])
    columns: list[int] = field(default_factory=lambda: [0, 0])
    groups: list[int] = field(default_factory=lambda: [0, 0])


def check_arrays(sheet: Sheet, nets: Nets, units: list[Unit], rings: list[db.Polygon], failures: list[str]) -> Tally:
    """Split the units into arrays and judge each matched group in them.

    An array is the units of one kind inside one ring that are linked by sharing a row, a column (in a
    two-dimensional kind) or a signal net. Its rows are matched groups by their units' size, so that a
    cascode row is judged apart from the mirror under it.
    """
    tally = Tally()
    holes = [(db.Region(opening(ring)), opening(ring).area()) for ring in rings]
    places: dict[tuple[str, int | None], list[int]] = {}
    for index, unit in enumerate(units):
        places.setdefault((unit.kind, hole_of(holes, unit.box)), []).append(index)

    links = Links(len(units))
    for (kind, _), indices in places.items():
        for axis in ("y", "x") if kind in GRIDS else ("y",):
            for line in bands(units, indices, axis):
                for index in line[1:]:
                    links.join(line[0], index)
        by_net: dict[int, int] = {}
        for index in indices:
            for net in units[index].signal:
                if net in by_net:
                    links.join(by_net[net], index)
                by_net.setdefault(net, index)

        for array in links.groups(indices):
            if len(array) > 1:
                check_array(sheet, nets, units, kind, array, tally, failures)
    return tally


def check_array(sheet: Sheet, nets: Nets, units: list[Unit], kind: str, array: list[int], tally: Tally,
                failures: list[str]) -> None:
    groups: dict[tuple[int, int], list[list[int]]] = {}
    for row in bands(units, array, "y"):
        signal = [units[index].size for index in row if not units[index].dummy]
        nominal = mode(signal or [units[index].size for index in row])
        groups.setdefault(nominal, []).append(row)

    for nominal, rows in sorted(groups.items()):
        members = [index for row in rows for index in row]
        lines = {"row": rows}
        if kind in GRIDS:
            lines["column"] = bands(units, members, "x")
        check_ends(sheet, units, kind, lines, tally, failures)
        check_grid(sheet, units, kind, rows, failures)
        check_sizes(sheet, units, kind, members, nominal, failures)
        for line, found in lines.items():
            for indices in found:
                check_line(sheet, units, kind, line, indices, failures)
        check_centroids(sheet, nets, units, kind, members, lines, tally, failures)


def check_sizes(sheet: Sheet, units: list[Unit], kind: str, members: list[int], nominal: tuple[int, int],
                failures: list[str]) -> None:
    for index in members:
        unit = units[index]
        if unit.size != nominal:
            role = "dummy" if unit.dummy else kind
            failures.append(f"{role} at {sheet.point(unit.box)} is drawn {sheet.size(unit.size)}, where the units of "
                            f"its group are {sheet.size(nominal)}")


def check_line(sheet: Sheet, units: list[Unit], kind: str, line: str, indices: list[int], failures: list[str]) -> None:
    """Every unit of a row (or column) on one line, at one pitch along it."""
    across, along = ("y2", "x2") if line == "row" else ("x2", "y2")
    middle = mode(getattr(units[index], across) for index in indices)
    for index in indices:
        offset = getattr(units[index], across) - middle
        if abs(offset) > 2 * GRID_NM:
            failures.append(f"{kind} at {sheet.point(units[index].box)} stands {sheet.um(abs(offset) / 2)} um off "
                            f"the line of its {line}")
    ordered = sorted(indices, key=lambda index: getattr(units[index], along))
    steps = [getattr(units[b], along) - getattr(units[a], along) for a, b in zip(ordered, ordered[1:])]
    if not steps:
        return
    pitch = mode(steps)
    for (a, b), step in zip(zip(ordered, ordered[1:]), steps):
        if abs(step - pitch) > 2 * GRID_NM:
            failures.append(f"{kind} at {sheet.point(units[b].box)} stands {sheet.um(step / 2)} um from the one at "
                            f"{sheet.point(units[a].box)}, where the pitch of its {line} is {sheet.um(pitch / 2)} um")


def check_grid(sheet: Sheet, units: list[Unit], kind: str, rows: list[list[int]], failures: list[str]) -> None:
    """Every row of a group holds a unit in every column that any row of it has one in."""
    if len(rows) < 2:
        return
    members = [index for row in rows for index in row]
    columns = bands(units, members, "x")
    empty = []
    for row in rows:
        y2 = mode(units[index].y2 for index in row)
        for column in columns:
            if not set(row) & set(column):
                empty.append((mode(units[index].x2 for index in column), y2))
    if empty:
        x2, y2 = min(empty, key=lambda place: (place[1], place[0]))
        failures.append(f"the {len(columns)} by {len(rows)} {kind} array does not fill its grid: "
                        f"{plural(len(empty), 'place')} empty, the first at {sheet.at(x2, y2)}")


def check_ends(sheet: Sheet, units: list[Unit], kind: str, lines: dict[str, list[list[int]]], tally: Tally,
               failures: list[str]) -> None:
    judged = {}
    for line, found in lines.items():
        across, along, ends = ("y", "x2", ("left", "right")) if line == "row" else ("x", "y2", ("bottom", "top"))
        reasons, good = [], 0
        for indices in found:
            ordered = sorted(indices, key=lambda index: getattr(units[index], along))
            lacking = [(end, units[index]) for end, index in zip(ends, (ordered[0], ordered[-1]))
                       if not units[index].dummy]
            centre = mode(getattr(units[index], "y2" if line == "row" else "x2") for index in indices)
            for end, unit in lacking:
                reasons.append(f"{kind} {line} at {across} {sheet.um(centre / 2)} um does not end in a dummy at its "
                               f"{end} end (device at {sheet.point(unit.box)})")
            good += not lacking
        judged[line] = (reasons, good, len(found))

    for rule in ENDS[kind]:
        if rule == "rows or columns":
            line = min(judged, key=lambda name: len(judged[name][0]))
        else:
            line = rule[:-1]
        reasons, good, count = judged[line]
        failures += reasons
        count_of = tally.rows if line == "row" else tally.columns
        count_of[0] += good
        count_of[1] += count


def check_centroids(sheet: Sheet, nets: Nets, units: list[Unit], kind: str, members: list[int],
                    lines: dict[str, list[list[int]]], tally: Tally, failures: list[str]) -> None:
    """The units of each signal group have their centroid on the centre of their matched group.

    Units joined through series nodes form a chain (in a resistor, also through the nodes of parallel groups),
    and chains on the same signal nets beyond their series nodes form a group, so that the stacks of one branch
    are judged together. The centre lies midway between the outermost row lines, and the outermost column
    lines or units, so that a unit off its line moves its own group's centroid but not the centre.
    """
    rows = [mode(units[index].y2 for index in row) for row in lines["row"]]
    if "column" in lines:
        columns = [mode(units[index].x2 for index in column) for column in lines["column"]]
    else:
        columns = [units[index].x2 for index in members]
    centre = ((min(columns) + max(columns)) / 2, (min(rows) + max(rows)) / 2)

    links = Links(len(units))
    leaders: dict[frozenset, int] = {}
    signal = [index for index in members if not units[index].dummy]
    resistor = kind == "resistor"
    for chain in nets.chains(units, signal, resistor):
        leader = leaders.setdefault(nets.outer(units, chain, resistor), chain[0])
        for index in chain:
            links.join(index, leader)

    def label(group: list[int]) -> str:
        named = sorted({key for index in group for key in units[index].signal if isinstance(key, str)})
        return ", ".join(named) if named else "unlabelled nets"

    for group in sorted(links.groups(signal), key=lambda group: (label(group), min(group))):
        x = sum(units[index].x2 for index in group) / len(group)
        y = sum(units[index].y2 for index in group) / len(group)
        tally.groups[1] += 1
        if max(abs(x - centre[0]), abs(y - centre[1])) <= 2 * GRID_NM:
            tally.groups[0] += 1
            continue
        first = min(group, key=lambda index: (units[index].x2, units[index].y2))
        failures.append(f"the {plural(len(group), kind + ' unit')} on {label(group)} (the first at {sheet.point(units[first].box)}) "
                        f"centre on {sheet.at(round(x), round(y))}, not on the centre of their array at "
                        f"{sheet.at(round(centre[0]), round(centre[1]))}")


# the cell as a whole

def check_devices(sheet: Sheet, name: str, units: dict[int, list[Unit]], failures: list[str]) -> None:
    """Every kit device is one the check knows, nothing is drawn as a device outside one, and the kinds that
    the cell's name promises are there."""
    for index, device in enumerate(sheet.devices):
        if not units[index]:
            body = sheet.body(device)
            failures.append(f"{device.cell.name} at {sheet.point(body.bbox())} yields no unit that the check knows")
    for layer, word in ((DIFF, "diffusion"), (POLY, "poly")):
        stray = sheet.outside(layer)
        if not stray.is_empty():
            failures.append(f"{word} at {sheet.span(stray.bbox())} lies outside every kit device")
    found = {unit.kind for found in units.values() for unit in found}
    for prefix, kinds in PROMISES.items():
        if name.startswith(prefix) and not kinds <= found:
            missing = ", ".join(sorted(kinds - found))
            failures.append(f"the name promises {missing} devices, and the check finds none")
    if name.startswith("guard_ring") and name.endswith(("_nfet", "_pfet")) and "mos" not in found:
        failures.append("the name promises a sample transistor, and the check finds none")


def check_floating(sheet: Sheet, units: list[Unit], failures: list[str]) -> None:
    for unit in units:
        for role in unit.floating:
            what = "dummy" if unit.dummy else unit.kind
            failures.append(f"the {role} of the {what} at {sheet.point(unit.box)} floats, where it must be on a "
                            f"signal net or on a tapped one")


def open_gds(path: Path) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise StructureError("no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise StructureError("not a GDS file (it does not begin with a HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StructureError(f"cannot be read ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StructureError(f"has {len(tops)} top cells, where one is needed")
    return layout, tops[0]


def check(path: Path) -> tuple[str, list[str], str]:
    """The cell's name, the reasons it fails, and the counts it passes with."""
    try:
        layout, top = open_gds(path)
    except StructureError as error:
        return str(path), [str(error)], ""

    failures: list[str] = []
    try:
        sheet = Sheet(layout, top)
        if not sheet.devices:
            failures.append("has no kit device, so there is nothing to enclose or match")
        nets = Nets(sheet)
        rings = check_rings(sheet, nets, failures)
        enclosed = check_enclosure(sheet, rings, failures)
        found = {index: find_units(sheet, device) for index, device in enumerate(sheet.devices)}
        check_devices(sheet, top.name, found, failures)
        units = [unit for index in sorted(found) for unit in found[index]]
        nets.judge(sheet, units, failures)
        check_floating(sheet, units, failures)
        tally = check_arrays(sheet, nets, units, rings, failures)
    except Exception as error:
        return top.name, failures + [f"check stopped by {type(error).__name__}: {error}"], ""

    (good_rows, rows), (good_columns, columns), (centred, groups) = tally.rows, tally.columns, tally.groups
    dummies = sum(unit.dummy for unit in units)
    summary = (f"{plural(len(rings), 'ring')} closed, {plural(enclosed, 'device')} enclosed ({dummies} dummies), "
               f"{good_rows} of {plural(rows, 'row')} and {good_columns} of {plural(columns, 'column')} end in dummies, "
               f"{centred} of {plural(groups, 'group')} centred")
    return top.name, failures, summary


def main(arguments: list[str]) -> int:
    if not arguments:
        print("usage: python -m thermcells.structure GDS [GDS ...]", file=sys.stderr)
        return 2
    failed = False
    for argument in arguments:
        name, failures, summary = check(Path(argument))
        for reason in failures:
            print(f"structure: FAIL {name}: {reason}")
        if failures:
            failed = True
        else:
            print(f"structure: pass {name}: {summary}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
