import math
import re
from pathlib import Path

import pytest

from thermcells import gate_filter, psrr, sizing
from thermcells.designs import blocks

ROOT = Path(__file__).resolve().parents[1]
BLOCK = blocks(ROOT / "designs")[0]


def block_cards(text: str) -> list[str]:
    lines = gate_filter.cards(text)
    start, end = gate_filter.block_span(lines)
    return lines[start:end + 1]


def test_equivalent_copy_swaps_the_paths_for_resistors_and_opens_the_tie():
    text = gate_filter.equivalent(BLOCK.netlist(), 1.0e9)
    cards = block_cards(text)
    live = [card.split()[0] for card in cards if card and not card.startswith("*")]
    for name in ("XMGG1", "XMGG2", "XMGC1", "XMGC2", "XRJG", "XRJC"):
        assert name not in live
    assert "REQG g gf 1e+09" in cards and "REQC cas casf 1e+09" in cards
    assert "RSAMPLEG g s_g 1" in cards
    # the dummies and the tie's switch stay
    assert {"XMGG1DA", "XMGG2DB", "XMJG"} <= set(live)


def test_broken_copy_moves_only_the_main_pair_inputs():
    original = block_cards(BLOCK.netlist())
    copy = block_cards(gate_filter.broken(BLOCK.netlist()))
    changed = [(old, new) for old, new in zip(original, copy) if old != new]
    assert len(changed) == 1
    old, new = changed[0]
    assert old.split()[1:3] == ["vbe", "r1_top"] and new.split()[1:3] == ["stab_a", "stab_b"]
    assert old.split()[3:] == new.split()[3:]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XMGC2 ", "XMGX2 "), "xmgc2 0 times"),
    (lambda text: text.replace("XRJG ", "XMGG1 "), "xmgg1 2 times"),
    (lambda text: text.replace(".subckt ptat_ref ", ".subckt renamed "), "no subcircuit ptat_ref"),
])
def test_a_block_without_its_switched_paths_fails(edit, message):
    with pytest.raises(gate_filter.GateFilterError, match=message):
        gate_filter.equivalent(edit(BLOCK.netlist()), 1e9)


def test_a_pair_on_other_inputs_fails():
    text = BLOCK.netlist().replace("Xpairs vbe r1_top", "Xpairs r1_top vbe")
    with pytest.raises(gate_filter.GateFilterError, match="not \\['vbe', 'r1_top'\\]"):
        gate_filter.broken(text)


def stand_in(farad: str) -> str:
    return "\n".join([".subckt sample_stand at ab vss", f"C1 at ab {farad}", ".ends",
                      ".subckt ptat_ref vdd vss", "Xsample_g s_g vdd vss sample_stand", ".ends", ""])


def test_sample_capacitance_is_read_from_the_block(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(stand_in("0.22p"))
    header = tmp_path / "header.spice"
    header.write_text("* no corner\n")
    (tmp_path / ".spiceinit").write_text(sizing.SPICE_INIT)
    assert gate_filter.sample_farad(tmp_path, str(header), netlist) == pytest.approx(0.22e-12, rel=1e-3)


def test_a_sample_capacitor_out_of_range_fails(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(stand_in("20p"))
    header = tmp_path / "header.spice"
    header.write_text("* no corner\n")
    with pytest.raises(gate_filter.GateFilterError, match="no switched capacitor"):
        gate_filter.sample_farad(tmp_path, str(header), netlist)


def test_psrr_takes_the_lower_configuration_in_either_order():
    for first, second in ((60.0, 70.0), (70.0, 60.0)):
        found = {"tie": {"psrr_100_db": 80.0, "psrr_1k_db": first, "psrr_10k_db": 55.0},
                 "resistor": {"psrr_100_db": 81.0, "psrr_1k_db": second, "psrr_10k_db": 56.0}}
        lines = psrr.lowest(found)
        assert "psrr_1k_db = 60" in lines
        assert f"tie_psrr_1k_db = {first:g}" in lines and f"resistor_psrr_1k_db = {second:g}" in lines


@pytest.mark.parametrize("output", ["psrr_100_db = 80\npsrr_1k_db = 60\n",
                                    "psrr_100_db = 80\npsrr_1k_db = 60\npsrr_1k_db = 61\npsrr_10k_db = 50\n",
                                    "psrr_100_db = 80\npsrr_1k_db = nan-ish\npsrr_10k_db = 50\n"])
def test_a_missing_doubled_or_garbled_psrr_figure_fails(output):
    with pytest.raises((psrr.PsrrError, ValueError)):
        psrr.figures(output)


def test_gate_filter_hand_figures_follow_their_formulas():
    parameters = BLOCK.parameters
    found = sizing.gate_filter(parameters.sample.unit, (parameters.gate_switch.w, parameters.gate_switch.l),
                               parameters.gate_filter)
    # the kit's MIM: 2.00 fF/um2 on a side grown by 0.15 um
    assert found["sample_pf"] == pytest.approx(2.0e-3 * (parameters.sample.unit + 0.15) ** 2, rel=0.01)
    assert found["equivalent_gohm"] == pytest.approx(220e-6 / (found["sample_pf"] * 1e-12) / 1e9, rel=1e-6)
    assert found["pole_hz"] == pytest.approx(1 / (2 * math.pi * found["equivalent_gohm"] * 1e9
                                                  * found["gate_pf"] * 1e-12), rel=1e-6)
    # twelve places of a 20 um MIM unit (0.81 pF) over an 18/18 gate (0.84 to 0.90 pF)
    assert 19.5 < found["gate_pf"] < 21.0
    # a 0.84/0.5 switch at about 2.9 fF/um2 and 0.6 V over its threshold is about 0.7 fC, 3 mV on 0.22 pF
    assert 0.5 < found["charge_fc"] < 1.0
    assert found["charge_error_mv"] == pytest.approx(found["charge_fc"] / found["sample_pf"], rel=1e-6)


def test_the_block_file_header_carries_the_gate_filter_figures():
    text = (ROOT / "designs/ptat_ref.toml").read_text()
    assert re.search(r"(?m)^# Gate filter: C_s 0\.2\d\d pF .* pole \d+\.\d\d Hz;$", text)
