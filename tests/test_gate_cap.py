import re
import tomllib
from dataclasses import fields, replace
from pathlib import Path

import klayout.db as db
import pytest

from cases import gate_cap_layouts as layouts
from thermcells import structure
from thermcells.primitives import GateCap, GateCapParameters, ParameterError

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = tomllib.loads((ROOT / "designs/gate_cap.toml").read_text())["cell"][0]
NAME = "gate_cap_20_p18x18_1x12_2896339984_w0p5"
FILTER = "DAAAAD/DAAAAD/DAAAAD"


def gate_filter() -> GateCap:
    table = {key: value for key, value in COMMITTED.items() if key != "primitive"}
    return GateCap(GateCapParameters(**table))


def built() -> Path:
    path = ROOT / "build/gds" / f"{NAME}.gds"
    assert path.is_file(), f"{path} has not been built, so it cannot be checked (run make gds)"
    return path


def cards(text: str) -> list[list[str]]:
    return [line.split() for line in text.split("\n") if line.startswith("X")]


# netlist

def test_committed_set_is_the_gate_filter():
    assert COMMITTED["pattern"] == FILTER
    assert gate_filter().name == NAME


def test_every_field_is_in_the_name():
    base = GateCapParameters(20.0, 18.0, 18.0, FILTER)
    variants = {"unit": 21.0, "gate_w": 17.0, "gate_l": 17.0, "pattern": "DAAD/DAAD/DAAD", "ring_width": 0.6}
    assert {field.name for field in fields(base)} == set(variants)
    names = {replace(base, **{field: value}).name for field, value in variants.items()}
    assert len(names | {base.name}) == len(variants) + 1


def test_netlist_puts_a_pmos_under_every_unit_and_the_dummies_on_vdd():
    text = gate_filter().subcircuit().text()
    assert text.split("\n")[0] == f".subckt {NAME} at vdd"
    units = cards(text)
    mims = [card for card in units if card[3] == "sky130_fd_pr__cap_mim_m3_1"]
    pmos = [card for card in units if card[5] == "sky130_fd_pr__pfet_g5v0d10v5"]
    assert (len(mims), len(pmos), len(units)) == (18, 18, 36)
    assert all(card[4:] == ["w=20", "l=20"] for card in mims)
    assert all(card[6:] == ["w=18", "l=18"] for card in pmos)
    assert sum(card[1:3] == ["at", "vdd"] for card in mims) == 12
    assert sum(card[1:5] == ["vdd", "at", "vdd", "vdd"] for card in pmos) == 12
    dummies = [card for card in units if re.match(r"XDM?_", card[0])]
    assert len(dummies) == 12
    assert all(set(card[1:-3]) == {"vdd"} for card in dummies)
    assert " m=" not in text and "mult=" not in text


def test_two_capacitors_share_the_rows():
    cell = GateCap(GateCapParameters(20.0, 18.0, 18.0, "DABD/DBAD"))
    assert cell.ports() == ["at", "bt", "vdd"]
    assert cell.drawing().ports == cell.ports()


def test_ports_are_the_trunk_and_the_ring():
    drawing = gate_filter().drawing()
    assert drawing.ports == ["at", "vdd"]
    assert "label at c metal4" in drawing.commands
    assert "label vdd c metal1" in drawing.commands


# refusals

@pytest.mark.parametrize("values, words", [
    ({"gate_l": 20.5}, "models stop at L 20 um"),
    ({"gate_l": 0.4}, "gate_l must be at least 0.5 um"),
    ({"gate_w": 18.005}, "not on the 10 nm grid"),
    ({"unit": 1.5}, "no cap_mim_m3_1 of 1.5 um"),
    ({"unit": 30.5}, "no cap_mim_m3_1 of 30.5 um"),
    ({"pattern": "DAABBD/DAABBD"}, "capacitor A .* is not common centroid"),
    ({"pattern": "AAAA/AAAA"}, "neither every row nor every column"),
    ({"pattern": "DDDD/AAAA/DDDD"}, "not every row of the pattern .* has a dummy"),
    ({"pattern": "DABCCBAD"}, "gate buses for 2 capacitors, not 3"),
    ({"gate_l": 19.49}, "L 19.49 um with its source and drain strips is wider than the 20 um unit"),
    ({"gate_w": 18.74}, "W 18.74 um leaves no room for a well tie .* at most 18.73 um"),
    ({"unit": 6.0, "gate_w": 2.0, "gate_l": 2.0}, "no room for the metal 5 lines of 1 capacitors"),
    ({"ring_width": 0.4}, "at least 0.41"),
])
def test_refuses_bad_values(values, words):
    arguments = {"unit": 20.0, "gate_w": 18.0, "gate_l": 18.0, "pattern": FILTER} | values
    with pytest.raises(ParameterError, match=f"gate_cap: .*{words}"):
        GateCapParameters(**arguments)


def test_refuses_a_row_out_of_latch_up_reach():
    cell = GateCap(GateCapParameters(30.0, 28.0, 20.0, "DAD/DAD/DAD/DAD"))
    with pytest.raises(ParameterError, match="more than 15 um from any tap"):
        cell.drawing()


# built layout

def test_every_pmos_is_centred_under_its_unit():
    layout = db.Layout()
    layout.read(str(built()))
    top = layout.top_cells()[0]
    mims, pmos = layouts.places(layout, top, layouts.MIM), layouts.places(layout, top, layouts.PFET)
    assert sorted(mims) == sorted(pmos) and len(pmos) == 18
    for place, instance in pmos.items():
        gate = layouts.channel(layout, layout.cell(instance.cell_index)).transformed(instance.cplx_trans)
        mim = mims[place]
        plate = db.Region(layout.cell(mim.cell_index).begin_shapes_rec(layout.layer(*layouts.CAPM))).bbox()
        assert gate.center() == plate.transformed(mim.cplx_trans).center(), place


def test_missing_end_dummy_pmos_fails(tmp_path):
    _, failures, _ = structure.check(layouts.without_pmos(built(), tmp_path / "copy.gds", (0, 1)))
    assert failures == [
        "mos row at y 33.800 um does not end in a dummy at its left end (device at (38.760, 33.800) um)",
        "the 6 by 3 mos array does not fill its grid: 1 place empty, the first at (15.700, 33.800) um",
    ]


def test_short_gate_fails(tmp_path):
    _, failures, _ = structure.check(layouts.with_short_gate(built(), tmp_path / "copy.gds", (2, 1), 50))
    assert failures == ["mos at (61.820, 33.800) um is drawn 17.900 by 18.000 um, where the units of its group are "
                        "18.000 by 18.000 um"]


def test_units_without_their_pmos_fail(tmp_path):
    _, failures, _ = structure.check(layouts.without_every_pmos(built(), tmp_path / "copy.gds"))
    assert failures == ["the name promises mos devices, and the check finds none"]


def test_flattened_cell_fails(tmp_path):
    _, failures, _ = structure.check(layouts.flattened(built(), tmp_path / "copy.gds"))
    assert failures[0] == "has no kit device, so there is nothing to enclose or match"
    assert "the name promises mim, mos devices, and the check finds none" in failures
