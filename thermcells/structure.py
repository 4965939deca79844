"""python -m thermcells.structure GDS [GDS ...]: closed guard rings, enclosed devices and dummies at the row ends."""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

KIT_PREFIX = "sky130_fd_pr__"
GDS_HEADER = b"\x00\x06\x00\x02"

DIFF, TAP, POLY, POLY_RESISTOR = (65, 20), (65, 44), (66, 20), (66, 13)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, VIA4, MET5, CAPM = (70, 44), (71, 20), (71, 44), (72, 20), (89, 44)
PNP_MARKER = (82, 44)

# A via 3 on a MIM's top plate lands on capm and not on the metal 3 under it.
VIA3_ON_CAPM, VIA3_OFF_CAPM = ("via3", "capm"), ("via3", "metal 3")
CONDUCTORS = [DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, MET4, VIA4, MET5, CAPM,
              VIA3_ON_CAPM, VIA3_OFF_CAPM]
CONNECTIONS = [(DIFF, LICON), (TAP, LICON), (POLY, LICON), (LICON, LI), (LI, MCON), (MCON, MET1),
               (MET1, VIA1), (VIA1, MET2), (MET2, VIA2), (VIA2, MET3), (MET3, VIA3_OFF_CAPM), (VIA3_OFF_CAPM, MET4),
               (CAPM, VIA3_ON_CAPM), (VIA3_ON_CAPM, MET4), (MET4, VIA4), (VIA4, MET5)]
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}
NAMES = {LI: "li", MET1: "metal 1", LICON: "licon", MCON: "mcon"}

# Which lines of each kind of matched device must end in dummies: a PNP array has a dummy at both ends of
# every row and every column, a resistor or transistor row at both ends, and a MIM array either along its
# rows or its columns. A grid must also have no empty place.
RULES = {"pnp": ("rows", "columns", "grid"), "resistor": ("rows",), "mim": ("rows or columns", "grid"), "mos": ("rows",)}

# Grown by 0.25 um, the cuts bridge the 0.17 to 0.19 um between them at the kit's pitch and the widest
# corner of the built rings (0.175 um of reach on the PNP array's mcon), but not a side without cuts,
# which leaves at least the 1 um shortest inner side open.
CUT_REACH_NM = 250


class StructureError(Exception):
    """A file that the check cannot judge."""


@dataclass
class Device:
    cell: db.Cell
    trans: db.ICplxTrans


@dataclass
class Unit:
    """One matched device: its kind, its outline and the shapes of its signal terminals by layer."""
    kind: str
    box: db.Box
    terminals: list[tuple[tuple, db.Region]]
    dummy: bool = False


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

    def point(self, box: db.Box) -> str:
        centre = box.center()
        return f"({self.um(centre.x)}, {self.um(centre.y)}) um"

    def span(self, box: db.Box) -> str:
        return f"({self.um(box.left)}, {self.um(box.bottom)})-({self.um(box.right)}, {self.um(box.top)}) um"


def is_loop(region: db.Region) -> bool:
    pieces = list(region.merged().each())
    return len(pieces) == 1 and pieces[0].holes() == 1


def signal_terminals(sheet: Sheet, device: Device) -> list[Unit]:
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
            units.append(Unit("pnp", marker.bbox(), [(DIFF, diffusion.inside(db.Region(marker)))]))
    elif "__res_" in name:
        bodies = sheet.within(device, POLY_RESISTOR).merged()
        heads = sheet.within(device, POLY).merged() - bodies
        for body in bodies.each():
            ends = heads.interacting(db.Region(body))
            units.append(Unit("resistor", body.bbox(), [(POLY, db.Region(head)) for head in ends.each()]))
    elif "fet_" in name:
        poly, diffusion = sheet.within(device, POLY).merged(), sheet.within(device, DIFF).merged()
        for channel in (poly & diffusion).each():
            gate = poly.interacting(db.Region(channel))
            ends = (diffusion - poly).interacting(db.Region(channel).sized(1))
            units.append(Unit("mos", channel.bbox(), [(POLY, gate)] + [(DIFF, db.Region(end)) for end in ends.each()]))
    elif "cap_mim" in name:
        for plate in sheet.within(device, CAPM).merged().each():
            units.append(Unit("mim", plate.bbox(), [(CAPM, db.Region(plate))]))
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

        # nets that hold no tap, with whether they carry a label
        self.untapped: list[tuple[bool, dict]] = []
        for circuit in extractor.netlist().each_circuit_top_down():
            for net in circuit.each_net():
                if extractor.shapes_of_net(net, regions[TAP]).is_empty():
                    shapes = {layer: extractor.shapes_of_net(net, regions[layer]) for layer in (DIFF, POLY, CAPM)}
                    self.untapped.append((bool(net.name), shapes))
        self.signals: list[dict] = []

    def find_signals(self, units: list[Unit]) -> None:
        """A signal net holds no tap and is labelled or joins the terminals of two units (a series node)."""

        def touches(shapes: dict, unit: Unit) -> bool:
            return any(not terminal.interacting(shapes[layer]).is_empty() for layer, terminal in unit.terminals)

        self.signals = [shapes for labelled, shapes in self.untapped
                        if labelled or sum(touches(shapes, unit) for unit in units) >= 2]

    def on_signal(self, layer: tuple, terminal: db.Region) -> bool:
        """Whether the terminal lies on a signal net."""
        return any(not terminal.interacting(net[layer]).is_empty() for net in self.signals)


def check_rings(sheet: Sheet, failures: list[str]) -> list[db.Polygon]:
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

    # a tap strip wholly inside a closed ring is a well tie between rows; any other open piece is a broken ring
    holes = [db.Region(db.Polygon(list(ring.each_point_hole(0)))) for ring in closed]
    for piece in open_pieces:
        if not any((db.Region(piece) - hole).is_empty() for hole in holes):
            failures.append(f"tap ring {sheet.span(piece.bbox())} is not closed")
    return closed


def check_enclosure(sheet: Sheet, rings: list[db.Polygon], failures: list[str]) -> int:
    if sheet.devices and not rings:
        failures.append(f"{plural(len(sheet.devices), 'kit device')} and no closed ring around them")
        return 0
    holes = [db.Region(db.Polygon(list(ring.each_point_hole(0)))) for ring in rings]
    enclosed = 0
    for device in sheet.devices:
        body = sheet.body(device)
        if any((body - hole).is_empty() for hole in holes):
            enclosed += 1
        else:
            failures.append(f"{device.cell.name} at {sheet.point(body.bbox())} is not inside a closed ring")
    return enclosed


def centre_twice(box: db.Box, axis: str) -> int:
    return box.left + box.right if axis == "x" else box.bottom + box.top


LINES = {"row": ("y", "x", ("left", "right")), "column": ("x", "y", ("bottom", "top"))}


def line_ends(sheet: Sheet, units: list[Unit], line: str) -> tuple[list[str], int, int]:
    """The failures of one kind's rows or columns, how many end in dummies, and how many there are."""
    across, along, ends = LINES[line]
    groups: dict[int, list[Unit]] = {}
    for unit in units:
        groups.setdefault(centre_twice(unit.box, across), []).append(unit)
    failures, good = [], 0
    # a lone device, such as the sample transistor in a ring, is no matched row
    groups = {key: members for key, members in groups.items() if len(members) > 1}
    for key, members in sorted(groups.items()):
        members.sort(key=lambda unit: centre_twice(unit.box, along))
        outermost = list(zip(ends, (members[0], members[-1])))
        lacking = [(end, unit) for end, unit in outermost if not unit.dummy]
        for end, unit in lacking:
            failures.append(f"{unit.kind} {line} at {across} {sheet.um(key / 2)} um does not end in a dummy at its {end} end "
                            f"(device at {sheet.point(unit.box)})")
        good += not lacking
    return failures, good, len(groups)


def empty_places(sheet: Sheet, units: list[Unit]) -> list[str]:
    """Every place of the grid holds a device, so a missing corner dummy shows too."""
    places = {(centre_twice(unit.box, "x"), centre_twice(unit.box, "y")) for unit in units}
    xs, ys = sorted({x for x, _ in places}), sorted({y for _, y in places})
    empty = [(x, y) for y in ys for x in xs if (x, y) not in places]
    if not empty:
        return []
    x, y = empty[0]
    return [f"the {len(xs)} by {len(ys)} {units[0].kind} array does not fill its grid: {plural(len(empty), 'place')} empty, "
            f"the first at ({sheet.um(x / 2)}, {sheet.um(y / 2)}) um"]


def check_dummies(sheet: Sheet, failures: list[str]) -> tuple[dict[str, tuple[int, int]], int]:
    """How many rows and columns end in dummies, out of how many, and how many dummies there are."""
    units = [unit for device in sheet.devices for unit in signal_terminals(sheet, device)]
    tally = {"row": [0, 0], "column": [0, 0]}
    if not units:
        return tally, 0
    nets = Nets(sheet)
    nets.find_signals(units)
    for unit in units:
        unit.dummy = not any(nets.on_signal(layer, terminal) for layer, terminal in unit.terminals)

    for kind, rules in RULES.items():
        members = [unit for unit in units if unit.kind == kind]
        if not members:
            continue
        judged = {line: line_ends(sheet, members, line) for line in LINES}
        for rule in rules:
            if rule in ("rows", "columns"):
                found, good, count = judged[rule[:-1]]
                failures += found
                tally[rule[:-1]][0] += good
                tally[rule[:-1]][1] += count
            elif rule == "rows or columns":
                line = min(LINES, key=lambda name: len(judged[name][0]))
                found, good, count = judged[line]
                failures += found
                tally[line][0] += good
                tally[line][1] += count
            else:
                failures += empty_places(sheet, members)
    return tally, sum(unit.dummy for unit in units)


def plural(count: int, word: str) -> str:
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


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
        if sheet.outside(TAP).is_empty() and not sheet.devices:
            return top.name, ["has neither a guard ring nor a kit device"], ""
        rings = check_rings(sheet, failures)
        enclosed = check_enclosure(sheet, rings, failures)
        tally, dummies = check_dummies(sheet, failures)
    except Exception as error:
        return top.name, failures + [f"check stopped by {type(error).__name__}: {error}"], ""

    (good_rows, rows), (good_columns, columns) = tally["row"], tally["column"]
    summary = (f"{plural(len(rings), 'ring')} closed, {plural(enclosed, 'device')} enclosed ({dummies} dummies), "
               f"{good_rows} of {plural(rows, 'row')} and {good_columns} of {plural(columns, 'column')} end in dummies")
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
