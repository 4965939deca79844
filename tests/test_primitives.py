from dataclasses import dataclass, replace

import pytest

from thermcells.primitives import GuardRing, GuardRingParameters, ParameterError, PnpArray, PnpArrayParameters
from thermcells.primitives.common import claim

SINGLE = "pnp_array_w3p40l3p40_single_d1_w0p5"


def test_pnp_array_names_itself_from_its_parameters():
    assert PnpArrayParameters().name == "pnp_array_w3p40l3p40_1to8_d1_w0p5"
    assert PnpArrayParameters(ratio=7).name != PnpArrayParameters().name
    assert PnpArrayParameters(dummies=2).name != PnpArrayParameters().name


@pytest.mark.parametrize("values, words", [
    ({"ratio": 7.5}, "whole number"),
    ({"ratio": "8"}, "whole number"),
    ({"ratio": True}, "whole number"),
    ({"ratio": -1}, "at least 0"),
    ({"ratio": 9}, "at most 1:8"),
    ({"dummies": 0}, "at least 1"),
    ({"unit": "W5p00L5p00"}, "no pnp_05v5"),
    ({"unit": "W0p68L0p68"}, "draws only"),
    ({"ring_width": 0.40}, "at least 0.41"),
    ({"ring_width": 0.415}, "grid"),
])
def test_pnp_array_refuses_bad_values(values, words):
    with pytest.raises(ParameterError, match=words):
        PnpArrayParameters(**values)


def test_pnp_array_netlist_has_the_ratio_and_its_dummies():
    text = PnpArray(PnpArrayParameters()).subcircuit().text()
    assert text.startswith(".subckt pnp_array_w3p40l3p40_1to8_d1_w0p5 e1 e8 vss\n")
    lines = [line for line in text.split("\n") if line.startswith("X")]
    assert sum(line.split()[3] == "e1" for line in lines) == 1
    assert sum(line.split()[3] == "e8" for line in lines) == 8
    assert sum(line.split()[1:4] == ["vss"] * 3 for line in lines) == 16
    assert all(line.split()[4] == "sky130_fd_pr__pnp_05v5_W3p40L3p40" for line in lines)
    assert " m=" not in text and "mult=" not in text


def test_smaller_ratio_keeps_the_unit_in_the_middle():
    roles = PnpArray(PnpArrayParameters(ratio=7)).roles()
    assert roles[2, 2] == "e1"
    assert list(roles.values()).count("e8") == 7
    assert all(roles[column, row] == "dummy" for column in range(5) for row in range(5) if 0 in (column, row) or 4 in (column, row))


def test_array_layout_places_every_device_and_labels_its_ports():
    drawing = PnpArray(PnpArrayParameters()).drawing()
    assert sum(line.startswith("magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40") for line in drawing.commands) == 25
    assert drawing.ports == ["e1", "e8", "vss"]



# single unit (Q3)

def test_single_unit_names_itself_from_every_parameter():
    single = PnpArrayParameters(ratio=0)
    assert single.name == SINGLE
    for values in ({"ratio": 1}, {"dummies": 2}, {"ring_width": 0.6}):
        assert replace(single, **values).name != SINGLE
    names = {PnpArrayParameters(ratio=ratio, dummies=dummies, ring_width=width).name
             for ratio in range(9) for dummies in (1, 2) for width in (0.5, 0.6)}
    assert len(names) == 9 * 2 * 2


@dataclass(frozen=True)
class Impostor:
    ratio: int = 1

    @property
    def name(self) -> str:
        return SINGLE


def test_registry_keeps_the_single_name_for_its_own_set():
    assert claim(PnpArrayParameters(ratio=0)) == SINGLE
    with pytest.raises(ParameterError, match=f"{SINGLE} already stands for"):
        claim(Impostor())


def test_single_unit_netlist_has_one_unit_and_eight_dummies():
    text = PnpArray(PnpArrayParameters(ratio=0)).subcircuit().text()
    assert text.startswith(f".subckt {SINGLE} e1 vss\n")
    lines = [line.split() for line in text.split("\n") if line.startswith("X")]
    assert len(lines) == 9
    assert [line[0] for line in lines if line[3] == "e1"] == ["XQ_c1r1"]
    dummies = [line for line in lines if line[1:4] == ["vss"] * 3]
    assert len(dummies) == 8 and all(line[0].startswith("XD_") for line in dummies)
    assert "e8" not in text
    assert all(line[4] == "sky130_fd_pr__pnp_05v5_W3p40L3p40" for line in lines)


def test_single_unit_stands_in_the_middle_of_its_dummies():
    roles = PnpArray(PnpArrayParameters(ratio=0, dummies=2)).roles()
    assert len(roles) == 25
    assert [place for place, role in roles.items() if role != "dummy"] == [(2, 2)]
    assert roles[2, 2] == "e1"


def test_single_unit_layout_labels_e1_and_vss():
    cell = PnpArray(PnpArrayParameters(ratio=0))
    drawing = cell.drawing()
    assert sum(line.startswith("magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40") for line in drawing.commands) == 9
    assert drawing.ports == cell.subcircuit().ports == ["e1", "vss"]
    assert "label e1 c metal3" in drawing.commands

@pytest.mark.parametrize("values, words", [
    ({"style": "pwell"}, "unknown style"),
    ({"style": "nokit"}, "unknown style"),
    ({"inner_width": 0.5}, "at least 1.0"),
    ({"width": 0.3}, "at least 0.41"),
    ({"net": "a b"}, "plain name"),
    ({"net": "d", "sample": True}, "plain name"),
    ({"sample": True, "inner_width": 3.0}, "sample transistor"),
])
def test_guard_ring_refuses_bad_values(values, words):
    arguments = {"style": "psub", "inner_width": 8.0, "inner_height": 6.0} | values
    with pytest.raises(ParameterError, match=words):
        GuardRingParameters(**arguments)


def test_guard_ring_ties_its_sample_body_to_the_ring():
    ring = GuardRing(GuardRingParameters("nwell", 8.0, 6.0, 0.41, sample=True))
    assert ring.name == "guard_ring_nwell_8x6_w0p41_vdd_pfet"
    text = ring.subcircuit().text()
    assert "XM_sample d g s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5" in text
    psub = GuardRing(GuardRingParameters("psub", 8.0, 6.0))
    assert psub.parameters.net == "vss"
    assert "nwell" not in "\n".join(psub.drawing().commands)


def test_guard_ring_draws_four_sides_in_every_layer():
    commands = GuardRing(GuardRingParameters("psub", 8.0, 6.0)).drawing().commands
    for layer in ("psd", "psc", "locali", "mcon", "metal1"):
        assert commands.count(f"paint {layer}") >= 4
