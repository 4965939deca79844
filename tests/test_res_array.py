import tomllib
from pathlib import Path

import pytest

from thermcells import sizing
from thermcells.primitives import ParameterError, ResArray, ResArrayParameters

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = tomllib.loads((ROOT / "designs/res_array.toml").read_text())["cell"][0]


def core_array() -> ResArray:
    return ResArray(ResArrayParameters(COMMITTED["unit_length"], COMMITTED["pattern"]))


@pytest.mark.parametrize("values, words", [
    ({"pattern": "ABBBA"}, "dummies"),
    ({"pattern": "DBBADABBD"}, "only at the ends"),
    ({"pattern": "DabbaD"}, "capital letters"),
    ({"pattern": "DD"}, "hold resistors"),
    ({"pattern": "DAABBD"}, "not centred"),
    ({"pattern": "DABBBBD"}, "not centred"),
    ({"unit_length": 6.065}, "grid"),
    ({"unit_length": 0.4}, "at least 0.5"),
    ({"unit_length": 120.0}, "longer than"),
    ({"ring_width": 0.3}, "at least 0.41"),
])
def test_refuses_bad_values(values, words):
    arguments = {"unit_length": 6.06, "pattern": "DBABD"} | values
    with pytest.raises(ParameterError, match=words):
        ResArrayParameters(**arguments)


def test_pattern_names_the_cell():
    one = ResArrayParameters(6.06, "DBAABBAABD")
    other = ResArrayParameters(6.06, "DABBAABBAD")
    assert one.counts == other.counts == {"A": 4, "B": 4}
    assert one.name != other.name


def test_core_pattern_is_common_centroid():
    pattern = sizing.interleave(sizing.R1_UNITS, sizing.R2_UNITS)
    assert pattern == COMMITTED["pattern"]
    assert (pattern.count("A"), pattern.count("B"), pattern.count("D")) == (4, 39, 2)
    centre = (len(pattern) - 1) / 2
    for letter in "AB":
        places = [index for index, mark in enumerate(pattern) if mark == letter]
        assert sum(places) / len(places) == centre


def test_netlist_chains_each_resistor_in_series():
    text = core_array().subcircuit().text()
    assert text.split("\n")[0].endswith(" a0 a1 b0 b1 vss")
    cards = [line.split() for line in text.split("\n") if line.startswith("X")]
    a_nodes = [card[1:3] for card in cards if card[0].startswith("XRA_")]
    assert a_nodes == [["a0", "a_1"], ["a_1", "a_2"], ["a_2", "a_3"], ["a_3", "a1"]]
    assert sum(card[0].startswith("XRB_") for card in cards) == 39
    assert [card[1:4] for card in cards if card[0].startswith("XRD_")] == [["vss"] * 3] * 2
    assert all(card[4] == "sky130_fd_pr__res_xhigh_po_1p41" and card[5] == "l=6.06" for card in cards)
    assert " m=" not in text


def test_links_alternate_and_ports_leave_at_the_free_ends():
    array = core_array()
    a_links = [link for link in array.links() if link[0] == "A"]
    assert [side for *_, side in a_links] == ["top", "bottom", "top"]
    assert array.ends()["A"] == ((6, "bottom"), (38, "bottom"))
    assert array.ends()["B"][1][1] == "top"
    assert array.drawing().ports == ["a0", "a1", "b0", "b1", "vss"]


def kit_unit_ohm(length_um: float) -> float:
    """The kit's res_xhigh_po equations at tt by hand: two heads and the body, small-signal."""
    weff = 1.41 - 0.056
    head = 188.2 / (weff + 1.41)
    body = 2000.0 * (length_um - 0.0592) / weff
    return 2 * head + body


def test_sized_length_meets_the_target_by_hand():
    # 6.06 um: heads 2 x 68.1 ohm, body 8863.8 ohm
    assert kit_unit_ohm(COMMITTED["unit_length"]) == pytest.approx(sizing.UNIT_TARGET_OHM, rel=0.002)
    assert kit_unit_ohm(COMMITTED["unit_length"] * 2) > 1.9 * sizing.UNIT_TARGET_OHM


def test_committed_length_is_the_sizing_output():
    assert sizing.unit_length() == pytest.approx(COMMITTED["unit_length"], abs=1e-9)


def test_unit_resistance_is_flat_with_temperature_in_ngspice():
    # Recorded with ngspice 45 on the kit's combined models: the body's -1.47e-3 - 5e-7 rs coefficient is
    # dropped for a behavioural resistor, so only the heads' small coefficient is left.
    cold, room, hot = sizing.unit_resistance(COMMITTED["unit_length"], (-40.0, 27.0, 125.0))
    assert (cold, room, hot) == pytest.approx((8996.3, 8999.9, 8976.4), rel=5e-4)
    assert abs(hot - cold) / room < 0.005
