import re
from dataclasses import replace

import pytest

from thermcells.primitives import CurrentMirror, CurrentMirrorParameters, DiffPair, DiffPairParameters, ParameterError
from thermcells.primitives.current_mirror import spread
from thermcells.primitives.diff_pair import patterns

CORE_MIRROR = CurrentMirrorParameters(ratio=(3, 3, 3, 2), w=5.0, l=20.0, cascode_l=5.0)
INPUT_PAIR = DiffPairParameters(w=10.0, l=4.0, fingers=8)


def cards(text: str) -> list[list[str]]:
    return [line.split() for line in text.split("\n") if line.startswith("X")]


# refusals

@pytest.mark.parametrize("values, words", [
    ({"ratio": (2.5, 1)}, "each term of the ratio must be a whole number, not 2.5"),
    ({"ratio": "3,3"}, "ratio must list two or more whole numbers, one per output, not '3,3'"),
    ({"ratio": (3,)}, "ratio must list two or more whole numbers, one per output, not (3,)"),
    ({"fingers": 0}, "fingers must be at least 1, not 0"),
    ({"dummies": 0}, "dummies must be at least 1, not 0"),
    ({"kind": "nokit_fet"}, "thermcells draws pfet_g5v0d10v5, nfet_g5v0d10v5, not 'nokit_fet'"),
    ({"w": 0.41}, "w must be at least 0.42 um"),
    ({"l": 0.49}, "l must be at least 0.5 um"),
    ({"cascode_l": 0.49}, "cascode_l must be at least 0.5 um"),
    ({"w": 5.005}, "w = 5.005 um is not on the 10 nm grid"),
    ({"l": 20.005}, "l = 20.005 um is not on the 10 nm grid"),
    ({"ratio": (3, 3, 3, 2), "w": 2.0}, "a row of W 2.0 um has room for 3 source and drain nets, not 5"),
    ({"ratio": (3, 3, 3, 2), "w": 3.0}, "a row of W 3.0 um has room for 5 source and drain nets, not 9"),
])
def test_mirror_refuses_bad_values(values, words):
    with pytest.raises(ParameterError, match=re.escape(f"current_mirror: {words}")):
        CurrentMirrorParameters(**values)


def test_mirror_without_cascode_needs_fewer_lines():
    assert CurrentMirrorParameters(ratio=(3, 3, 3, 2), w=3.0, cascode=False).name.startswith("current_mirror_p_w3_")


def test_mirror_takes_the_ratio_as_a_list():
    assert CurrentMirrorParameters(ratio=[3, 3, 3, 2], w=5.0, l=20.0, cascode_l=5.0) == CORE_MIRROR


@pytest.mark.parametrize("values, words", [
    ({"fingers": 3}, "fingers per side must be 2 or a multiple of 4 for ABBA over BAAB, not 3"),
    ({"fingers": 6}, "fingers per side must be 2 or a multiple of 4 for ABBA over BAAB, not 6"),
    ({"w": 0.41}, "w must be at least 0.42 um"),
    ({"kind": "nokit_fet"}, "thermcells draws pfet_g5v0d10v5, nfet_g5v0d10v5, not 'nokit_fet'"),
])
def test_pair_refuses_bad_values(values, words):
    with pytest.raises(ParameterError, match=re.escape(f"diff_pair: {words}")):
        DiffPairParameters(**values)


# names

def test_core_cells_are_named_as_built():
    assert CORE_MIRROR.name == "current_mirror_p_w5_l20_3x3x3x2_f1_d1_c5_w0p5"
    assert INPUT_PAIR.name == "diff_pair_p_w10_l4_f8_d1_w0p5"


def test_every_mirror_parameter_names_the_cell():
    changes = [{"ratio": (2, 3, 3, 3)}, {"ratio": (3, 3, 2)}, {"w": 5.5}, {"l": 10.0}, {"fingers": 2},
               {"kind": "nfet_g5v0d10v5"}, {"dummies": 2}, {"cascode": False}, {"cascode_l": 4.0}, {"ring_width": 0.6}]
    names = {CORE_MIRROR.name} | {replace(CORE_MIRROR, **change).name for change in changes}
    assert len(names) == len(changes) + 1


def test_every_pair_parameter_names_the_cell():
    changes = [{"w": 12.0}, {"l": 2.0}, {"fingers": 4}, {"kind": "nfet_g5v0d10v5"}, {"dummies": 2}, {"ring_width": 0.6}]
    names = {INPUT_PAIR.name} | {replace(INPUT_PAIR, **change).name for change in changes}
    assert len(names) == len(changes) + 1


def test_mirror_without_cascode_keeps_one_layout_per_name():
    # cascode_l is left out of the name when there is no cascode row, so it must not change the drawing
    short, long = (CurrentMirror(CurrentMirrorParameters(l=2.0, cascode=False, cascode_l=length)) for length in (2.0, 5.0))
    assert short.name == long.name and short.parameters == long.parameters
    assert short.drawing().commands == long.drawing().commands


# finger order

def test_spread_centres_every_output():
    counts = [3, 3, 3, 2]
    order = spread(counts)
    middle = (len(order) - 1) / 2
    for output, count in enumerate(counts):
        places = [index for index, mark in enumerate(order) if mark == output]
        assert len(places) == count
        assert abs(sum(places) / count - middle) <= 1


def test_spread_alternates_equal_outputs():
    assert spread([1, 1]) == [0, 1]
    order = spread([3, 3])
    assert sorted(order) == [0, 0, 0, 1, 1, 1]
    assert max(len(run) for run in re.findall(r"0+|1+", "".join(map(str, order)))) <= 2


def test_spread_puts_a_single_finger_in_the_middle():
    assert spread([1, 4]) == [1, 1, 0, 1, 1]


def test_pair_rows_are_abba_over_baab():
    assert patterns(2) == ("AB", "BA")
    assert patterns(4) == ("ABBA", "BAAB")
    assert patterns(8) == ("ABBAABBA", "BAABBAAB")
    rows = DiffPair(INPUT_PAIR).rows()
    assert ["".join(finger.name[0] for finger in row) for row in rows] == ["DABBAABBAD", "DBAABBAABD"]


# netlists

def test_mirror_netlist_has_each_output_and_its_cascode():
    mirror = CurrentMirror(CORE_MIRROR)
    text = mirror.subcircuit().text()
    assert text.startswith(f".subckt {CORE_MIRROR.name} g cas out1 out2 out3 out4 vdd\n")
    assert " m=" not in text and "mult=" not in text
    instances = cards(text)
    assert all(card[4] == "vdd" and card[5] == "sky130_fd_pr__pfet_g5v0d10v5" for card in instances)

    dummies = [card[0] for card in instances if card[1:5] == ["vdd"] * 4]
    assert dummies == ["XD_0", "XD_12", "XDC_0", "XDC_12"]
    main = {card[0].split("_")[1]: card for card in instances if card[2] == "g"}
    upper = {card[0].split("_")[1]: card for card in instances if card[2] == "cas"}
    assert main.keys() == upper.keys()
    for place, below in main.items():
        assert below[1] == upper[place][3]
        assert below[3] == "vdd" and below[6:] == ["w=5", "l=20"]
        assert upper[place][6:] == ["w=5", "l=5"]
    for output, count in enumerate(CORE_MIRROR.ratio, 1):
        assert sum(card[1] == f"mid{output}" for card in main.values()) == count
        assert sum(card[1] == f"out{output}" for card in upper.values()) == count

    assert mirror.drawing().ports == mirror.ports() == ["g", "cas", "out1", "out2", "out3", "out4", "vdd"]


def test_pair_netlist_has_eight_fingers_a_side():
    pair = DiffPair(INPUT_PAIR)
    text = pair.subcircuit().text()
    assert text.startswith(f".subckt {INPUT_PAIR.name} ga gb da db s vdd\n")
    assert " m=" not in text and "mult=" not in text
    instances = cards(text)
    assert all(card[4] == "vdd" and card[5:] == ["sky130_fd_pr__pfet_g5v0d10v5", "w=10", "l=4"] for card in instances)
    for side in "ab":
        assert sum(card[1:4] == [f"d{side}", f"g{side}", "s"] for card in instances) == 8
    assert [card[0] for card in instances if card[1:5] == ["vdd"] * 4] == ["XD0_0", "XD0_9", "XD1_0", "XD1_9"]
    assert len(instances) == 20
    assert pair.drawing().ports == ["ga", "gb", "da", "db", "s", "vdd"]


# pairs sharing one ring

def test_further_pairs_take_prefixed_ports_and_their_own_sizes():
    group = DiffPair(DiffPairParameters(w=10.0, l=4.0, fingers=8, also=({"name": "null", "w": 4.0, "l": 4.0, "fingers": 4},)))
    assert group.ports() == ["ga", "gb", "da", "db", "s", "null_ga", "null_gb", "null_da", "null_db", "null_s", "vdd"]
    assert group.name.endswith("_nullw4l4f4")
    cards = [line.split() for line in group.subcircuit().text().split("\n") if line.startswith("X")]
    null = [card for card in cards if card[2] == "null_ga"]
    assert len(null) == 4 and all(card[6:8] == ["w=4", "l=4"] for card in null)
    assert group.drawing().ports == group.ports()


@pytest.mark.parametrize("also, words", [
    ({"name": "null", "w": 4.0, "l": 4.0, "fingers": 4}, "must list further pairs"),
    (({"name": "null", "w": 4.0, "l": 4.0},), "takes name, w, l and fingers"),
    (({"name": "null", "w": 4.0, "l": 4.0, "fingers": 3},), "multiple of 4"),
    (({"name": "two words", "w": 4.0, "l": 4.0, "fingers": 4},), "plain name"),
    (({"name": "null", "w": 4.0, "l": 4.0, "fingers": 4}, {"name": "null", "w": 4.0, "l": 2.0, "fingers": 2}), "of their own"),
])
def test_further_pairs_refuse_bad_entries(also, words):
    with pytest.raises(ParameterError, match=words):
        DiffPairParameters(w=10.0, l=4.0, fingers=8, also=also)
