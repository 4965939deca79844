import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from thermcells import designs, sizing
from thermcells.blocks import PtatRef, PtatRefParameters
from thermcells.blocks.ptat_ref import PORTS, Chain, Mos
from thermcells.primitives import ParameterError

ROOT = Path(__file__).resolve().parents[1]
TABLE = tomllib.loads((ROOT / "designs/ptat_ref.toml").read_text())["block"]
CONFIG = tomllib.loads((ROOT / "signoff/ptat_ref.toml").read_text())


def committed() -> PtatRefParameters:
    table = dict(TABLE)
    table.pop("kind")
    return PtatRefParameters.from_table(table)


def instances(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_ports_and_subcells_are_the_signed_off_cells():
    block = PtatRef(committed())
    assert block.subcircuit().ports == PORTS
    signed_off = set(CONFIG["library"]["cells"]) | {cell["name"] for cell in CONFIG["cell"]}
    for cell in block.subcells():
        assert cell.name in signed_off, f"{cell.name} is not signed off on its own"
    named = {words[-1] for words in instances(block.subcircuit().text()) if "=" not in words[-1]}
    assert named == {cell.name for cell in block.subcells()}


def test_every_subcell_instance_has_its_ports():
    block = PtatRef(committed())
    ports = {cell.name: len(cell.subcircuit().ports) for cell in block.subcells()}
    for words in instances(block.subcircuit().text()):
        if words[-1] in ports:
            assert len(words) - 2 == ports[words[-1]], words


def test_no_multiplier_and_counts_as_sized():
    p = committed()
    text = PtatRef(p).subcircuit().text()
    assert not re.search(r"\bm=|\bmult=", text)
    names = [words[0] for words in instances(text)]
    assert len(names) == len(set(names))
    assert sum(name.startswith("XMT") for name in names) == p.main_tail_units
    assert sum(name.startswith("XMS") and name[3:].isdigit() for name in names) == p.second_stage_units
    assert sum(name.startswith("XMA") and name[3:].isdigit() for name in names) == p.aux_tail_units
    assert sum(name.startswith("XMAB") and name[4:].isdigit() for name in names) == p.aux_boost_units
    assert sum(name.startswith("XMVC") and name[4:].isdigit() for name in names) == p.aux_cascode_bias_units
    assert sum(name.startswith("XMVB") and name[4:].isdigit() for name in names) == p.aux_cascode_boost_units
    # the cascode bias follows the boost in the tail's ratio
    assert p.aux_cascode_boost_units * p.aux_tail_units == p.aux_cascode_bias_units * p.aux_boost_units
    assert sum(name.startswith("XMCX") and name[4:].isdigit() for name in names) == p.integration_mos_units
    assert sum(re.fullmatch(r"XCF\d+", name) is not None for name in names) == p.filter_mim_units
    assert sum(re.fullmatch(r"XMC\d+", name) is not None for name in names) == p.cascode_bias_units
    assert sum(re.fullmatch(r"XMSS\d+", name) is not None for name in names) == p.startup_sense_units
    assert sum(re.fullmatch(r"XMF\d+", name) is not None for name in names) == p.filter_mos_units


def test_the_feedforward_plate_is_the_miller_plate_from_vdd_into_the_load_diode():
    text = PtatRef(committed()).subcircuit().text()
    plates = {words[0]: words for words in instances(text) if words[0] in ("XCC", "XCFF")}
    assert plates["XCC"][1:3] == ["g", "comp"] and plates["XCFF"][1:3] == ["da", "vdd"]
    assert plates["XCC"][3:] == plates["XCFF"][3:]


def test_narrow_chains_are_written_as_one_device_of_their_length():
    p = committed()
    text = PtatRef(p).subcircuit().text()
    found = re.search(r"^XRF vraw vref vss sky130_fd_pr__res_xhigh_po_0p35 l=(\S+)$", text, re.M)
    assert found and float(found.group(1)) == pytest.approx(p.filter_resistor.units * p.filter_resistor.length)


def test_netlist_holds_every_subcircuit_once():
    text = PtatRef(committed()).netlist()
    names = re.findall(r"(?m)^\.subckt (\S+)", text)
    assert len(names) == len(set(names)) == 11
    assert names[-1] == "ptat_ref"


def test_loader_adds_a_block_subcell_that_no_primitive_file_holds(tmp_path):
    for path in (ROOT / "designs").glob("*.toml"):
        (tmp_path / path.name).write_text(path.read_text())
    pnp = tmp_path / "pnp_array.toml"
    pnp.write_text(pnp.read_text().split("# Q3")[0])
    block = tmp_path / "ptat_ref.toml"
    block.write_text(block.read_text().replace("ratio = 8,", "ratio = 7,", 1))
    names = [cell.name for cell in designs.load(tmp_path)]
    assert "pnp_array_w3p40l3p40_1to7_d1_w0p5" in names
    assert "pnp_array_w3p40l3p40_single_d1_w0p5" in names


@pytest.mark.parametrize("change, words", [
    ({"main_tail_units": 0}, "at least 1"),
    ({"main_tail_units": 2.5}, "whole number"),
    ({"load": Mos(5.0, 25.0)}, "stop at L 20"),
    ({"load": Mos(0.3, 10.0)}, "at least 0.42"),
    ({"filter_resistor": Chain(0, 20.0)}, "at least 1"),
    ({"load": Chain(1, 20.0)}, "must be a Mos"),
    ({"compensation_side": 1.0}, "at least 2.0"),
])
def test_refuses_bad_devices(change, words):
    with pytest.raises(ParameterError, match=words):
        dataclasses.replace(committed(), **change)


def test_refuses_wrong_subcells():
    p = committed()
    with pytest.raises(ParameterError, match="q3 a single unit"):
        dataclasses.replace(p, q3=p.pnp)
    with pytest.raises(ParameterError, match="3:3:3:2"):
        dataclasses.replace(p, mirror=dataclasses.replace(p.mirror, ratio=(3, 3, 3, 3)))
    plain = dataclasses.replace(p.pairs, also=())
    with pytest.raises(ParameterError, match="split sources"):
        dataclasses.replace(p, pairs=plain)


def test_table_with_a_missing_or_unknown_field_fails():
    table = dict(TABLE)
    table.pop("kind")
    with pytest.raises(ParameterError, match="missing \\['load'\\]"):
        PtatRefParameters.from_table({key: value for key, value in table.items() if key != "load"})
    with pytest.raises(ParameterError, match="unknown \\['spare'\\]"):
        PtatRefParameters.from_table(table | {"spare": 1})
    with pytest.raises(ParameterError, match="ptat_ref load"):
        PtatRefParameters.from_table(table | {"load": {"w": 5.0}})


def test_unknown_block_kind_fails(tmp_path):
    (tmp_path / "ptat_ref.toml").write_text('[block]\nkind = "nokit_ref"\n')
    with pytest.raises(ParameterError, match="unknown block"):
        designs.blocks(tmp_path)


def kit_device(words: list[str]) -> tuple[str, dict[str, str]]:
    """The kit device's name and parameters of an instance card."""
    index = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
    return words[index], dict(word.split("=", 1) for word in words[index + 1:])


def test_every_device_at_a_filtered_gate_is_a_pmos_on_its_driven_well_or_a_resistor():
    block = PtatRef(committed())
    cells = {cell.name for cell in block.subcells()}
    for filtered, driven in (("gf", "g"), ("casf", "cas")):
        touching = [words for words in instances(block.subcircuit().text()) if filtered in words[1:-1]]
        assert touching, f"nothing reaches {filtered}"
        for words in touching:
            if words[-1] in cells:
                assert words[0] in ("Xmirror", "Xgate_filter", "Xcas_filter"), words
                continue
            device, _ = kit_device(words)
            if device.endswith("res_xhigh_po_0p35"):
                continue
            assert device.endswith("pfet_g5v0d10v5") and words[4] == driven, \
                f"{words[0]} at {filtered} is {device} with its body on {words[4]}, not a PMOS on {driven}"


@pytest.mark.parametrize("path, driven, middle, filtered", [("G", "g", "s_g", "gf"), ("C", "cas", "s_cas", "casf")])
def test_the_two_switches_of_a_path_are_alike_with_half_size_dummies_on_both_sides(path, driven, middle, filtered):
    cards = {words[0]: words for words in instances(PtatRef(committed()).subcircuit().text())}
    sizes = []
    for number, (one, other) in ((1, (driven, middle)), (2, (middle, filtered))):
        main = cards[f"XMG{path}{number}"]
        assert {main[1], main[3]} == {one, other}
        _, size = kit_device(main)
        sizes.append(size)
        for side, node in (("DA", one), ("DB", other)):
            dummy = cards[f"XMG{path}{number}{side}"]
            assert dummy[1] == dummy[3] == node and dummy[2] != main[2]
            _, half = kit_device(dummy)
            assert float(half["w"]) == pytest.approx(float(size["w"]) / 2) and half["l"] == size["l"]
    assert sizes[0] == sizes[1]


def test_the_tie_is_a_switch_on_the_driven_side_and_about_a_megohm():
    cards = {words[0]: words for words in instances(PtatRef(committed()).subcircuit().text())}
    for path, driven, filtered in (("G", "g", "gf"), ("C", "cas", "casf")):
        switch, resistor = cards[f"XMJ{path}"], cards[f"XRJ{path}"]
        assert {switch[1], switch[3]} == {driven, f"t_{driven}"}
        assert resistor[1:3] == [f"t_{driven}", filtered]
        # 7.365 kohm per um of the narrow unit at tt
        assert 0.8e6 < float(kit_device(resistor)[1]["l"]) * 7365 < 1.3e6
