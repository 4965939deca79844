import re
import tomllib
from pathlib import Path

import pytest

from thermcells import sizing
from thermcells.primitives import ParameterError, ResArray, ResArrayParameters
from thermcells.primitives.res_array import STRIPS

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = tomllib.loads((ROOT / "designs/res_array.toml").read_text())["cell"][0]
FIRST_CORE = "DBBBBBABBBBBBBBBBABBBBBBBBBABBBBBBBBBBABBBBBD"


def core_array() -> ResArray:
    return ResArray(ResArrayParameters(**{key: value for key, value in COMMITTED.items() if key != "primitive"}))


@pytest.mark.parametrize("values, words", [
    ({"pattern": "ABBBA"}, "dummies"),
    ({"pattern": "DBBADABBD"}, "only at the ends"),
    ({"pattern": "DabbaD"}, "capital letters"),
    ({"pattern": "DD"}, "hold resistors"),
    ({"pattern": "DAABBD"}, "not centred"),
    ({"pattern": "DABBBBD"}, "not centred"),
    ({"pattern": 42}, "capital letters"),
    ({"unit_length": 6.065}, "grid"),
    ({"unit_length": 0.49}, "at least 0.5"),
    ({"unit_length": 100.01}, "longer than"),
    ({"ring_width": 0.4}, "at least 0.41"),
    # rows
    ({"pattern": "DABD/DBAD/DD"}, "hold resistors in every row"),
    ({"pattern": "DABAD/DBABD/BABAD"}, "dummies"),
    ({"pattern": "DABAD/DBABBD"}, "differ in length"),
    ({"pattern": "DAAD/DBBD"}, "not centred on the array"),
    ({"pattern": "DABCBAD"}, "two at most"),
    ({"pattern": "DAAD/DAAD/DAAD"}, "even number of elements"),
    ({"pattern": "DAAD/DBBD/DAAD"}, "skips a row"),
    ({"pattern": "DABABD/DBABAD"}, "two ports leave sideways"),
    # the kit's widths, and just off the narrowest and the widest
    ({"unit_width": 0.34}, "none of the kit's"),
    ({"unit_width": 5.74}, "none of the kit's"),
    ({"unit_width": 1.4}, "none of the kit's"),
    ({"unit_width": "5p73"}, "none of the kit's"),
    ({"unit_width": True}, "none of the kit's"),
    # parallel groups
    ({"parallel": {"A": 0}}, "at least 1"),
    ({"parallel": {"A": 2.5}}, "whole number"),
    ({"parallel": {"A": 3}}, "groups of 3"),
    ({"parallel": {"C": 2}}, "does not hold"),
    ({"parallel": {"D": 2}}, "does not hold"),
    ({"parallel": {"AB": 2}}, "does not hold"),
    ({"parallel": [("A", 2), ("A", 2)]}, "twice"),
    ({"parallel": "A2"}, "must map"),
    ({"parallel": [("A", 2, 1)]}, "must map"),
])
def test_refuses_bad_values(values, words):
    arguments = {"unit_length": 6.06, "pattern": "DBAABD"} | values
    with pytest.raises(ParameterError, match=words):
        ResArrayParameters(**arguments)


@pytest.mark.parametrize("width", list(STRIPS))
def test_every_kit_width_is_taken(width):
    parameters = ResArrayParameters(6.06, "DBAABD", unit_width=width)
    assert parameters.device == f"res_xhigh_po_{str(width).replace('.', 'p')}"
    assert f"__{parameters.device} l=6.06" in ResArray(parameters).subcircuit().text()


def test_pattern_width_and_groups_name_the_cell():
    one = ResArrayParameters(6.06, "DBAABBAABD")
    other = ResArrayParameters(6.06, "DABBAABBAD")
    assert one.counts == other.counts == {"A": 4, "B": 4}
    assert one.name != other.name
    wide = ResArrayParameters(6.06, "DBAABBAABD", unit_width=5.73)
    paired = ResArrayParameters(6.06, "DBAABBAABD", parallel={"A": 2})
    assert len({one.name, wide.name, paired.name}) == 3
    assert "_w5p73_" in wide.name and "_a2x2b4_" in paired.name


def test_one_unit_a_group_is_no_group():
    assert ResArrayParameters(6.06, "DBAABD", parallel={"A": 1}) == ResArrayParameters(6.06, "DBAABD")


def test_the_first_core_array_keeps_its_name_and_ends():
    assert sizing.interleave(4, 39) == FIRST_CORE
    array = ResArray(ResArrayParameters(6.06, FIRST_CORE))
    assert array.name == "res_array_l6p06_a4b39_5c51e51893_w0p5"
    assert array.ends() == {"A": ((6, "bottom"), (38, "bottom")), "B": ((1, "bottom"), (43, "top"))}
    tracks, jogs, _ = array.plan()
    assert [track.side for track in tracks if track.letter == "A"] == ["top", "bottom", "top"]
    assert not jogs


def test_core_pattern_is_common_centroid_on_five_rows():
    pattern = sizing.interleave(sizing.R1_UNITS * sizing.R1_PARALLEL ** 2, sizing.R2_UNITS, rows=sizing.RES_ROWS,
                                parallel=sizing.R1_PARALLEL)
    assert pattern == COMMITTED["pattern"]
    rows = pattern.split("/")
    assert len(rows) == 5 and {len(row) for row in rows} == {13}
    assert (pattern.count("A"), pattern.count("B"), pattern.count("D")) == (16, 39, 10)
    assert all(row[0] == row[-1] == "D" for row in rows)
    for letter in "AB":
        places = [(column, row) for row, line in enumerate(rows) for column, mark in enumerate(line) if mark == letter]
        assert sum(column for column, _ in places) / len(places) == 6
        assert sum(row for _, row in places) / len(places) == 2
    # the two units of every R1 pair stand side by side
    assert all(len(run) == 2 for row in rows for run in re.findall("A+", row))


def test_interleave_refuses_what_it_cannot_centre():
    # an odd number of A units centres only on an odd row
    assert sizing.interleave(3, 4) == "DBABABABD"
    with pytest.raises(ValueError, match="centres"):
        sizing.interleave(3, 5)
    with pytest.raises(ValueError, match="do not fill"):
        sizing.interleave(16, 39, rows=4, parallel=2)
    with pytest.raises(ValueError, match="runs of"):
        sizing.interleave(15, 40, rows=5, parallel=2)


def test_netlist_chains_pairs_of_r1_and_the_units_of_r2():
    text = core_array().subcircuit().text()
    assert text.split("\n")[0].endswith(" a0 a1 b0 b1 vss")
    cards = [line.split() for line in text.split("\n") if line.startswith("X")]
    a_nodes = sorted(card[1:3] for card in cards if card[0].startswith("XRA_"))
    chain = ["a0"] + [f"a_{k}" for k in range(1, 8)] + ["a1"]
    assert a_nodes == sorted([list(pair) for pair in zip(chain, chain[1:])] * 2)
    b_nodes = [card[1:3] for card in cards if card[0].startswith("XRB_")]
    assert len(b_nodes) == 39 and len({node for pair in b_nodes for node in pair}) == 40
    assert [card[1:4] for card in cards if card[0].startswith("XRD_")] == [["vss"] * 3] * 10
    assert all(card[4] == "sky130_fd_pr__res_xhigh_po_5p73" and card[5] == "l=25.44" for card in cards)
    assert " m=" not in text and len(cards) == 65


def test_ports_of_the_core_array():
    array = core_array()
    exits = {end.port: (end.side, end.exit) for end in array.plan()[2]}
    assert exits == {"a0": ("top", "top"), "a1": ("top", "right"), "b0": ("top", "top"), "b1": ("bottom", "bottom")}
    assert array.drawing().ports == ["a0", "a1", "b0", "b1", "vss"]


# B's last unit in one row and first in the next: the upper one is outer at the first turn and the lower one
# at the second, then the lower one at the first turn, then the upper one at the second
@pytest.mark.parametrize("pattern", ["DAAAABD/DABBBAD/DBAAAAD", "DAAABAD/DABBABD/DBAAAAD", "DAAAABD/DBABBAD/DABAAAD"])
def test_rows_meet_at_the_outer_of_their_two_elements(pattern):
    # the first row runs left to right and turns down at the right, the second turns at the left
    tracks, jogs, _ = ResArray(ResArrayParameters(6.06, pattern, parallel={"A": 2})).plan()
    assert [(jog.row, jog.column) for jog in jogs if jog.letter == "B"] == [(0, 5), (1, 1)]
    for jog in jogs:
        for row, side in ((jog.row, "bottom"), (jog.row + 1, "top")):
            assert any(track.letter == jog.letter and (track.row, track.side) == (row, side)
                       and track.span[0] <= jog.column <= track.span[1] for track in tracks)


def kit_unit_ohm(length_um: float, width_um: float = 5.73) -> float:
    """The kit's res_xhigh_po equations at tt by hand: two heads and the body, small-signal."""
    weff = width_um - 0.056
    head = 188.2 / (weff + 1.41)
    body = 2000.0 * (length_um - 0.0592) / weff
    return 2 * head + body


def test_sized_length_meets_the_target_by_hand():
    # 25.44 um: heads 2 x 26.6 ohm, body 8946.3 ohm
    assert COMMITTED["unit_width"] == sizing.UNIT_WIDTH_UM == 5.73
    assert kit_unit_ohm(COMMITTED["unit_length"]) == pytest.approx(sizing.UNIT_TARGET_OHM, rel=0.002)
    assert kit_unit_ohm(COMMITTED["unit_length"] * 2) > 1.9 * sizing.UNIT_TARGET_OHM


def test_committed_length_is_the_sizing_output():
    assert sizing.unit_length() == pytest.approx(COMMITTED["unit_length"], abs=1e-9)


def test_committed_file_is_the_sizing_output(tmp_path):
    command = "python -m thermcells.sizing"
    path = tmp_path / "res_array.toml"
    sizing.write_res_array(path, command, sizing.unit_length(), COMMITTED["pattern"])
    assert path.read_text() == (ROOT / "designs/res_array.toml").read_text()
    assert path.read_text().startswith(f"# Generated by {command} ")


def test_unit_resistance_is_flat_with_temperature_in_ngspice():
    # Recorded with ngspice 45 on the kit's combined models: the body's -1.47e-3 - 5e-7 rs coefficient is
    # dropped for a behavioural resistor, so only the heads' small coefficient is left.
    cold, room, hot = sizing.unit_resistance(COMMITTED["unit_length"], (-40.0, 27.0, 125.0))
    assert (cold, room, hot) == pytest.approx((8998.1, 8999.4, 8990.3), rel=5e-4)
    assert abs(hot - cold) / room < 0.005


def test_sizing_refuses_an_unknown_option(capsys):
    assert sizing.main(["--resistor-only"]) == 2
    assert "usage" in capsys.readouterr().err


def kit_body_mismatch() -> float:
    """sw_mm_sky130_fd_pr__res_xhigh_po of the kit's global model parameters."""
    text = (sizing.library().parent / "continuous/models_global.spice").read_text()
    found = re.search(r"sw_mm_sky130_fd_pr__res_xhigh_po\s*=\s*(\S+)", text)
    assert found, "the kit's global parameters have no body mismatch for res_xhigh_po"
    return float(found[1])


def test_bench_reads_the_ratio_and_the_hand_sigma_on_the_schematic():
    array = core_array()
    bench = (ROOT / "benches/res_array.sp").read_text().split("\n")
    assert array.name in "\n".join(bench)
    deck = [bench[0], f".lib {sizing.library()} tt", ".temp 27", array.subcircuit().text(), *bench[1:]]
    printed = sizing.run_ngspice("\n".join(deck))
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", printed)}

    p = array.parameters
    r1_units, r2_units = 16, 39
    hand = 100 * kit_body_mismatch() / (p.unit_width * p.unit_length) ** 0.5 * (1 / r1_units + 1 / r2_units) ** 0.5
    assert hand == pytest.approx(0.114, abs=0.001)
    assert figures["res_hand_sigma_pct"] == pytest.approx(hand, rel=1e-4)
    assert figures["r1_kohm"] == pytest.approx(4 * sizing.UNIT_TARGET_OHM / 1000, rel=0.002)
    assert abs(figures["r_ratio_err_pct"]) < 0.05
