import re
from pathlib import Path

import klayout.db as db
import pytest

from thermcells import designs, structure

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build/gds"
CELLS = designs.load(ROOT / "designs")
PAIR = "diff_pair_p_w10_l4_f8_d1_w0p5"


def built(name: str) -> Path:
    path = BUILT / f"{name}.gds"
    assert path.is_file(), f"{path} has not been built, so it cannot be checked (run make gds)"
    return path


def expected(cell) -> tuple[int, int]:
    """Kit devices and dummies as the cell's own netlist gives them: one unit a device, dummies named D."""
    names = [line.split()[0] for line in cell.subcircuit().text().splitlines() if line.startswith("X")]
    return len(names), sum(bool(re.match(r"XR?D", name)) for name in names)


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_every_built_cell_passes_with_its_own_counts(cell):
    name, failures, summary = structure.check(built(cell.name))
    assert name == cell.name
    assert failures == []
    devices, dummies = expected(cell)
    found = re.fullmatch(r"1 ring closed, (\d+) devices? enclosed \((\d+) dummies\), (\d+) of (\d+) rows? and "
                         r"(\d+) of (\d+) columns? end in dummies, (\d+) of (\d+) groups? centred", summary)
    assert found, summary
    enclosed, dummy_count, good_rows, rows, good_columns, columns, centred, groups = map(int, found.groups())
    assert (enclosed, dummy_count) == (devices, dummies)
    assert (good_rows, good_columns, centred) == (rows, columns, groups)
    assert (groups > 0) == (devices > 1)


def copy_of(tmp_path: Path, change) -> Path:
    layout = db.Layout()
    layout.read(str(built(PAIR)))
    change(layout, layout.top_cells()[0])
    path = tmp_path / "copy.gds"
    layout.write(str(path))
    return path


def kit_cells(layout: db.Layout) -> list[db.Cell]:
    return [cell for cell in layout.each_cell() if cell.name.startswith(structure.KIT_PREFIX)]


def test_flattened_pair_fails(tmp_path):
    path = copy_of(tmp_path, lambda layout, top: top.flatten(True))
    _, failures, _ = structure.check(path)
    assert failures[0] == "has no kit device, so there is nothing to enclose or match"
    assert any(reason.startswith("diffusion at ") and reason.endswith("lies outside every kit device") for reason in failures)
    assert "the name promises mos devices, and the check finds none" in failures


def test_pair_with_renamed_devices_fails(tmp_path):
    def rename(layout, top):
        for number, cell in enumerate(kit_cells(layout)):
            cell.name = f"pfet_copy_{number}"
    _, failures, _ = structure.check(copy_of(tmp_path, rename))
    assert failures[0] == "has no kit device, so there is nothing to enclose or match"
    assert "the name promises mos devices, and the check finds none" in failures


def test_kit_device_of_no_known_kind_fails(tmp_path):
    def rename(layout, top):
        for number, cell in enumerate(kit_cells(layout)):
            cell.name = f"{structure.KIT_PREFIX}nokit_{number}"
    _, failures, _ = structure.check(copy_of(tmp_path, rename))
    assert any(reason.endswith("yields no unit that the check knows") for reason in failures)
    assert "the name promises mos devices, and the check finds none" in failures


@pytest.mark.parametrize("layer", [structure.MET2, structure.MET3])
def test_pnp_leads_are_mirror_images(layer):
    # over the units, each lead has its mirror image about both centre lines of the array
    cell = next(cell for cell in CELLS if cell.name.startswith("pnp_array"))
    layout = db.Layout()
    layout.read(str(built(cell.name)))
    sheet = structure.Sheet(layout, layout.top_cells()[0])
    units = db.Region()
    for device in sheet.devices:
        units += sheet.within(device, structure.PNP_MARKER)
    area = units.merged().bbox()
    metal = sheet.outside(layer) & db.Region(area)
    assert not metal.is_empty()
    centre = area.center()
    for mirror in (db.Trans(db.Trans.M0, 0, 2 * centre.y), db.Trans(db.Trans.M90, 2 * centre.x, 0)):
        assert (metal.transformed(mirror) ^ metal).is_empty()


@pytest.mark.parametrize("cell", [cell for cell in CELLS if cell.name.startswith("pnp_array")], ids=lambda cell: cell.name)
def test_pnp_emitter_ports_reach_the_top_edge(cell):
    layout = db.Layout()
    layout.read(str(built(cell.name)))
    top = layout.top_cells()[0]
    sheet = structure.Sheet(layout, top)
    ring = sheet.outside(structure.TAP).bbox()
    layers = {"e1": structure.MET3, "e8": structure.MET2}
    emitters = [port for port in cell.subcircuit().ports if port != "vss"]
    assert emitters and set(emitters) <= set(layers)
    for port in emitters:
        labels = [text for text in sheet.labels(structure.LABELS[layers[port]]).each() if text.string == port]
        assert len(labels) == 1, port
        under = sheet.outside(layers[port]).interacting(db.Region(labels[0].bbox().enlarged(1)))
        assert under.bbox().top == ring.top, port
        assert under.bbox().bottom < ring.center().y, port
