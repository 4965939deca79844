import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from thermcells import designs, sizing
from thermcells.primitives import MimArray, MimArrayParameters, ParameterError

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = tomllib.loads((ROOT / "designs/mim_array.toml").read_text())["cell"][0]
HOLD = "DABBAD/DBAABD/DABBAD/DBAABD"
DEVICE = "sky130_fd_pr__cap_mim_m3_1"


def hold_pair() -> MimArray:
    return MimArray(MimArrayParameters(COMMITTED["unit"], COMMITTED["pattern"], COMMITTED["ring_width"]))


def test_committed_set_is_the_hold_pair():
    assert COMMITTED["pattern"] == HOLD
    assert hold_pair().name == "mim_array_17p49_2x8_601ec4eac9_w0p5"


def test_size_pattern_and_ring_name_the_cell():
    names = {MimArrayParameters(17.49, HOLD).name, MimArrayParameters(17.5, HOLD).name,
             MimArrayParameters(17.49, "DBAABD/DABBAD/DBAABD/DABBAD").name,
             MimArrayParameters(17.49, HOLD, ring_width=0.6).name}
    assert len(names) == 4
    assert MimArrayParameters(12.0, "DABAD").name.startswith("mim_array_12_a2b1_")


@pytest.mark.parametrize("values, words", [
    ({"unit": 1.5}, "no cap_mim_m3_1 of 1.5 um"),
    ({"unit": 30.5}, "no cap_mim_m3_1 of 30.5 um"),
    ({"unit": 17.495}, "grid"),
    ({"unit": "17.49"}, "length in um"),
    ({"unit": 9.98}, "no room for the metal 5 lines of 2 capacitors"),
    ({"pattern": ""}, "pattern is empty"),
    ({"pattern": "/"}, "pattern is empty"),
    ({"pattern": "DABBAD//DBAABD"}, "row 2 of the pattern"),
    ({"pattern": 42}, "string of rows"),
    ({"pattern": "DABBAD/DBAAB"}, "differ in length"),
    ({"pattern": "DAbbAD"}, "unknown letter 'b'"),
    ({"pattern": "DAB BAD"}, "unknown letter ' '"),
    ({"pattern": "DDD/DDD"}, "no capacitor"),
    ({"pattern": "ABBA/BAAB"}, "neither every row nor every column"),
    ({"pattern": "DABBAD/DBAABA"}, "neither every row nor every column"),
    ({"pattern": "DAABBD/DAABBD"}, "capacitor A .* is not common centroid"),
    ({"pattern": "DAAD/DBBD/DAAD/DBBD"}, "capacitor A .* is not common centroid"),
    ({"ring_width": 0.4}, "at least 0.41"),
])
def test_refuses_bad_values(values, words):
    arguments = {"unit": 17.49, "pattern": HOLD} | values
    with pytest.raises(ParameterError, match=words):
        MimArrayParameters(**arguments)


def test_dummies_at_the_column_ends_are_enough():
    parameters = MimArrayParameters(12.0, "DDDD/ABBA/BAAB/DDDD")
    assert parameters.capacitors == ["A", "B"]


def cards(text: str) -> list[list[str]]:
    return [line.split() for line in text.split("\n") if line.startswith("X")]


def test_netlist_has_eight_units_of_each_and_the_dummies_on_vss():
    text = hold_pair().subcircuit().text()
    assert text.split("\n")[0] == ".subckt mim_array_17p49_2x8_601ec4eac9_w0p5 at ab bt bb vss"
    units = cards(text)
    assert len(units) == 24
    assert sum(card[1:3] == ["at", "ab"] for card in units) == 8
    assert sum(card[1:3] == ["bt", "bb"] for card in units) == 8
    assert sum(card[1:3] == ["vss", "vss"] for card in units) == 8
    assert all(card[3:] == [DEVICE, "w=17.49", "l=17.49"] for card in units)
    assert " m=" not in text and "mult=" not in text


def test_top_plate_comes_first():
    # the kit's subcircuit takes c0 first, and Magic extracts the capm side as the first terminal
    for card in cards(hold_pair().subcircuit().text()):
        if card[0].startswith("XC_"):
            assert card[1].endswith("t") and card[2].endswith("b")


def test_layout_places_every_unit_and_labels_the_ports():
    drawing = hold_pair().drawing()
    placed = [line for line in drawing.commands if line.startswith(f"magic::gencell sky130::{DEVICE} ")]
    assert len(placed) == 24
    assert all(line.endswith(" w 17.49 l 17.49 nx 1 ny 1") for line in placed)
    assert drawing.ports == ["at", "ab", "bt", "bb", "vss"]
    for name, layer in (("at", "metal4"), ("ab", "metal1"), ("bt", "metal4"), ("bb", "metal1"), ("vss", "metal1")):
        assert f"label {name} c {layer}" in drawing.commands


def test_each_capacitor_gets_vias_only_on_its_own_units():
    drawing = hold_pair().drawing()
    # via 4: 16 top plates and one per row on each trunk; via 2: 16 bottom plates and 8 dummies
    assert drawing.commands.count("paint via4") == 16 + 2 * 4
    assert drawing.commands.count("paint via2") == 16 + 8


def test_three_capacitors_share_the_rows():
    array = MimArray(MimArrayParameters(14.0, "DABCCBAD/DCBAABCD"))
    assert array.ports() == ["at", "ab", "bt", "bb", "ct", "cb", "vss"]
    assert array.drawing().ports == array.ports()


def kit_mim_numbers() -> tuple[float, float]:
    """carea and cperi of cap_mim_m3_1 in the kit's typical model file, in fF/um2 and fF/um."""
    text = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice").read_text()
    area = re.search(r"camimc\s*=\s*(\S+)", text)
    perimeter = re.search(r"cpmimc\s*=\s*(\S+)", text)
    assert area and perimeter, "the kit's model file has no camimc or cpmimc"
    return float(area[1]) * 1e15, float(perimeter[1]) * 1e15


def test_bench_reads_the_hand_value_on_the_schematic():
    cell = next(cell for cell in designs.load(ROOT / "designs") if isinstance(cell, MimArray))
    bench = (ROOT / "benches/mim_array.sp").read_text().split("\n")
    assert cell.name in "\n".join(bench)
    deck = [bench[0], f".lib {sizing.library()} tt", ".temp 27", ".param vdd=3.3", cell.subcircuit().text(), *bench[1:]]
    printed = sizing.run_ngspice("\n".join(deck))
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", printed)}

    area, perimeter = kit_mim_numbers()
    side = cell.parameters.unit
    hand_pf = 8 * (area * side * side + perimeter * 4 * side) / 1000
    assert hand_pf == pytest.approx(5.0, rel=0.001)
    assert figures["c_a_pf"] == pytest.approx(hand_pf, rel=0.02)
    assert figures["c_b_pf"] == pytest.approx(figures["c_a_pf"], rel=1e-6)
    assert abs(figures["c_ratio_err_pct"]) < 1e-4
    assert math.isfinite(figures["c_ratio_err_pct"])
