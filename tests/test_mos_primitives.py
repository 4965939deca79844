import hashlib
import re
from dataclasses import replace

import pytest

from thermcells.primitives import CurrentMirror, CurrentMirrorParameters, DiffPair, DiffPairParameters, ParameterError, mos
from thermcells.primitives.centroid import arrange
from thermcells.primitives.common import claim
from thermcells.primitives.diff_pair import patterns

CORE_MIRROR = CurrentMirrorParameters(ratio=(3, 3, 3, 2), w=5.0, l=20.0, cascode_l=5.0)
CORE_GRID = replace(CORE_MIRROR, rows=5)
CORE_STACKED = CurrentMirrorParameters(ratio=(3, 3, 3, 2), w=3.0, l=20.0, stack=3, cascode_w=5.0, cascode_l=5.0)
CORE_SPLIT = replace(CORE_STACKED, filtered=(3, 4))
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
    ({"rows": 0}, "rows must be at least 1, not 0"),
    ({"rows": 2.5}, "rows must be a whole number, not 2.5"),
    ({"kind": "nokit_fet"}, "thermcells draws pfet_g5v0d10v5, nfet_g5v0d10v5, not 'nokit_fet'"),
    ({"w": 0.41}, "w must be at least 0.42 um"),
    ({"l": 0.49}, "l must be at least 0.5 um"),
    ({"cascode_l": 0.49}, "cascode_l must be at least 0.5 um"),
    ({"w": 5.005}, "w = 5.005 um is not on the 10 nm grid"),
    ({"l": 20.005}, "l = 20.005 um is not on the 10 nm grid"),
    ({"ratio": (3, 3, 3, 2), "w": 2.0}, "a row of W 2.0 um has room for 3 source and drain nets, not 5"),
    ({"ratio": (3, 3, 3, 2), "w": 3.0}, "a row of W 3.0 um has room for 5 source and drain nets, not 9"),
    ({"ratio": (1, 1)}, "no order of counts 1:1 in 1 row puts every centroid on the middle"),
    ({"ratio": (3, 3, 3, 2), "rows": 2}, "no order of counts 3:3:3:2 in 2 rows puts every centroid on the middle"),
    ({"stack": 0}, "stack must be at least 1, not 0"),
    ({"stack": 2.5}, "stack must be a whole number, not 2.5"),
    ({"stack": "3"}, "stack must be a whole number, not '3'"),
    ({"stack": True}, "stack must be a whole number, not True"),
    ({"cascode_w": 0.41}, "cascode_w must be at least 0.42 um"),
    ({"cascode_w": 5.005}, "cascode_w = 5.005 um is not on the 10 nm grid"),
    ({"cascode_w": "5"}, "cascode_w must be a length in um, not '5'"),
    ({"ratio": (3, 3, 3, 2), "w": 3.0, "stack": 3, "cascode_w": 4.71},
     "a row of W 4.71 um has room for 8 source and drain nets, not 9"),
    ({"ratio": (3, 3, 3, 2), "filtered": (5,)}, "filtered must name distinct outputs of 1 to 4, not (5,)"),
    ({"ratio": (3, 3, 3, 2), "filtered": (0,)}, "each filtered output must be at least 1, not 0"),
    ({"ratio": (3, 3, 3, 2), "filtered": (3, 3)}, "filtered must name distinct outputs of 1 to 4, not (3, 3)"),
    ({"ratio": (3, 3, 3, 2), "filtered": (1, 2, 3, 4)}, "at least one output must stay on g"),
    ({"ratio": (3, 3, 3, 2), "filtered": "34"}, "filtered must list outputs counted from 1, not '34'"),
    ({"ratio": (3, 3, 3, 2), "filtered": 3}, "filtered must list outputs counted from 1, not 3"),
    ({"ratio": (3, 3, 3, 2), "filtered": (3.5,)}, "each filtered output must be a whole number, not 3.5"),
])
def test_mirror_refuses_bad_values(values, words):
    with pytest.raises(ParameterError, match=re.escape(f"current_mirror: {words}")):
        CurrentMirrorParameters(**values)


def test_mirror_without_cascode_needs_fewer_lines():
    assert CurrentMirrorParameters(ratio=(3, 3, 3, 2), w=3.0, cascode=False).name.startswith("current_mirror_p_w3_")


def test_stack_and_cascode_width_take_their_least_values():
    assert replace(CORE_STACKED, stack=1).stack == 1
    assert replace(CORE_STACKED, cascode_w=4.72).cascode_w == 4.72


def test_stacked_rows_need_no_lines_across_the_channel():
    # the lines of a row of stacks run beyond its ends, so a W that holds no five lines is drawn
    with pytest.raises(ParameterError, match="a row of W 2.0 um has room for 3 source and drain nets, not 5"):
        CurrentMirrorParameters(ratio=(3, 3, 3, 2), w=2.0, cascode_w=5.0)
    assert CurrentMirrorParameters(ratio=(3, 3, 3, 2), w=2.0, stack=2, cascode_w=5.0).w == 2.0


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
    assert CORE_GRID.name == "current_mirror_p_w5_l20_3x3x3x2_f1_d1_r5_c5_w0p5"
    assert INPUT_PAIR.name == "diff_pair_p_w10_l4_f8_d1_w0p5"
    assert CORE_STACKED.name == "current_mirror_p_w3_l20_s3_3x3x3x2_f1_d1_cw5l5_w0p5"
    assert CORE_SPLIT.name == "current_mirror_p_w3_l20_s3_3x3x3x2_f1_d1_cw5l5_gf34_w0p5"


def test_filtered_outputs_are_kept_in_order():
    assert replace(CORE_STACKED, filtered=[4, 3]) == CORE_SPLIT
    assert replace(CORE_STACKED, filtered=()).name == CORE_STACKED.name


def test_default_stack_and_cascode_width_leave_the_cell_as_it_was():
    for parameters in (replace(CORE_GRID, stack=1), replace(CORE_GRID, cascode_w=5.0)):
        assert parameters == CORE_GRID and parameters.name == CORE_GRID.name


def test_mirror_without_cascode_drops_its_width():
    plain, wide = (CurrentMirrorParameters(l=2.0, cascode=False, cascode_w=width) for width in (None, 6.0))
    assert plain == wide and plain.name == wide.name


def test_every_mirror_parameter_names_the_cell():
    changes = [{"ratio": (2, 3, 3, 3)}, {"ratio": (3, 3, 2)}, {"w": 5.5}, {"l": 10.0}, {"fingers": 2},
               {"kind": "nfet_g5v0d10v5"}, {"dummies": 2}, {"cascode": False}, {"cascode_l": 4.0}, {"ring_width": 0.6},
               {"rows": 3}, {"stack": 3}, {"cascode_w": 6.0}, {"filtered": (3, 4)}, {"filtered": (4,)}]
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

def places(grid, output) -> list[tuple[int, int]]:
    return [(row, column) for row, marks in enumerate(grid) for column, mark in enumerate(marks) if mark == output]


def equal_neighbours(grid) -> int:
    across = sum(a == b for marks in grid for a, b in zip(marks, marks[1:]))
    down = sum(a == b for upper, lower in zip(grid, grid[1:]) for a, b in zip(upper, lower))
    return across + down


@pytest.mark.parametrize("counts, rows, shape", [
    ((3, 3, 3, 2), 1, (1, 11)), ((3, 3, 3, 2), 3, (3, 5)), ((3, 3, 3, 2), 5, (5, 3)),
    ((6, 6, 6, 4), 2, (2, 11)), ((6, 6, 6, 4), 4, (4, 6)), ((2, 2), 1, (1, 4)), ((2, 2), 2, (2, 2)),
    ((12, 12, 12, 8), 5, (5, 9)), ((9, 9, 9, 6), 5, (5, 7)), ((1, 4), 1, (1, 5)),
])
def test_every_centroid_is_exactly_on_the_middle(counts, rows, shape):
    grid = arrange(counts, rows)
    assert (len(grid), len(grid[0])) == shape
    assert all(len(marks) == shape[1] for marks in grid)
    # twice the offset from the middle, so that every sum is a whole number
    for output in [*range(len(counts)), None]:
        found = places(grid, output)
        assert len(found) == (counts[output] if output is not None else shape[0] * shape[1] - sum(counts))
        assert sum(2 * column - (shape[1] - 1) for _, column in found) == 0
        assert sum(2 * row - (shape[0] - 1) for row, _ in found) == 0


def test_core_orders_have_no_equal_neighbours():
    for rows in (1, 3, 5):
        assert equal_neighbours(arrange((3, 3, 3, 2), rows)) == 0


def test_even_counts_take_places_in_turned_pairs():
    for counts, rows in (((6, 6, 6, 4), 2), ((6, 6, 6, 4), 4), ((12, 12, 12, 8), 5)):
        grid = arrange(counts, rows)
        assert all(grid[row][column] == grid[-1 - row][-1 - column]
                   for row in range(len(grid)) for column in range(len(grid[0])))


def test_a_single_odd_output_takes_the_middle():
    assert arrange((1, 4), 1) == ((1, 1, 0, 1, 1),)
    grid = arrange((8, 1), 3)
    assert grid[1][1] == 1 and places(grid, 1) == [(1, 1)]


@pytest.mark.parametrize("counts, rows, words", [
    ((1, 1), 1, "no order of counts 1:1 in 1 row"),
    ((1, 1), 3, "no order of counts 1:1 in 3 rows"),
    ((3, 3, 3, 2), 2, "no order of counts 3:3:3:2 in 2 rows"),
    ((3, 3, 3, 2), 4, "no order of counts 3:3:3:2 in 4 rows"),
])
def test_an_order_that_cannot_centre_is_refused(counts, rows, words):
    with pytest.raises(ParameterError, match=words):
        arrange(counts, rows)


def test_one_row_core_mirror_is_the_reviewed_order():
    mirror = CurrentMirror(CORE_MIRROR)
    assert mirror.main_order == mirror.cascode_order == ((0, 1, 2, 3, 1, 2, 0, 3, 2, 0, 1),)


def test_core_grid_and_its_cascode():
    mirror = CurrentMirror(CORE_GRID)
    letters = ["".join("." if mark is None else "ABCD"[mark] for mark in marks) for marks in mirror.main_order]
    assert letters == ["ABC", ".D.", "BCA", ".D.", "CAB"]
    assert mirror.cascode_order == ((0, 1, 2, 3, 1, 2, 0, 3, 2, 0, 1),)


def device_places(drawing) -> dict[str, tuple[int, int]]:
    """Centre of every kit device in a drawing, in nm, by instance name."""
    found = {}
    for index, command in enumerate(drawing.commands):
        match = re.match(r"magic::gencell sky130::\S+ (\S+)", command)
        if match:
            x, y = re.findall(r"\{(-?[\d.]+) -", drawing.commands[index + 3])
            found[match.group(1)] = (round(float(x) * 1000), round(float(y) * 1000))
    return found


@pytest.mark.parametrize("parameters", [CORE_MIRROR, CORE_GRID, replace(CORE_GRID, fingers=2, rows=4, dummies=2),
                                        replace(CORE_GRID, cascode=False)])
def test_drawing_places_each_finger_where_the_order_says(parameters):
    mirror = CurrentMirror(parameters)
    at = device_places(mirror.drawing())
    rows = mirror.rows()
    assert sorted(at) == sorted(finger.name for row in rows for finger in row)
    arrays = [(mirror.main_order, rows[:len(mirror.main_order)]), (mirror.cascode_order, rows[len(mirror.main_order):])]
    centres = []
    for grid, drawn in arrays:
        if not grid:
            continue
        # rows are drawn bottom up and the order lists them from the top, all on one grid of columns
        heights = [at[row[0].name][1] for row in drawn]
        assert heights == sorted(heights) and len({b - a for a, b in zip(heights, heights[1:])}) <= 1
        assert len({tuple(at[finger.name][0] for finger in row) for row in drawn}) == 1
        for marks, fingers in zip(reversed(grid), drawn):
            xs = [at[finger.name][0] for finger in fingers]
            assert xs == sorted(xs) and len({b - a for a, b in zip(xs, xs[1:])}) == 1
            assert len({at[finger.name][1] for finger in fingers}) == 1
            ends = fingers[:parameters.dummies] + fingers[len(fingers) - parameters.dummies:]
            assert all(finger.dummy for finger in ends)
            inner = fingers[parameters.dummies:len(fingers) - parameters.dummies]
            outputs = [None if finger.dummy else int(finger.drain[-1]) - 1 for finger in inner]
            assert outputs == list(marks)
        everything = [at[finger.name] for row in drawn for finger in row]
        middle = (min(x for x, _ in everything) + max(x for x, _ in everything),
                  min(y for _, y in everything) + max(y for _, y in everything))
        centres.append(middle[0])
        for output in range(len(parameters.ratio)):
            mine = [at[finger.name] for row in drawn for finger in row if not finger.dummy and finger.drain.endswith(str(output + 1))]
            assert len(mine) == parameters.counts[output]
            assert sum(2 * x for x, _ in mine) == middle[0] * len(mine)
            assert sum(2 * y for _, y in mine) == middle[1] * len(mine)
    assert len(set(centres)) == 1


def drawn_devices(drawing) -> dict[str, tuple[int, int, bool]]:
    """Centre of every kit device in a drawing, in nm, and whether it is turned, by instance name."""
    found = {}
    for index, command in enumerate(drawing.commands):
        match = re.match(r"magic::gencell sky130::\S+ (\S+)", command)
        if match:
            turned = drawing.commands[index + 2] == "rotate 90"
            x, y = re.findall(r"\{(-?[\d.]+) -", drawing.commands[index + 3 + turned])
            found[match.group(1)] = (round(float(x) * 1000), round(float(y) * 1000), turned)
    return found


def painted(drawing, layer: str) -> list[tuple[int, ...]]:
    """Every box painted in a Magic layer, in nm."""
    boxes = []
    for box, command in zip(drawing.commands, drawing.commands[1:]):
        if command == f"paint {layer}":
            boxes.append(tuple(round(float(word[:-2]) * 1000) for word in box.split()[1:]))
    return boxes


def test_stacks_stand_upright_on_shared_diffusion():
    mirror = CurrentMirror(CORE_STACKED)
    drawing = mirror.drawing()
    at = drawn_devices(drawing)
    main, upper = mirror.rows()[0], [finger for row in mirror.rows()[1:] for finger in row]
    assert all(not at[finger.name][2] for finger in upper)

    # each stack's devices turned, on one line up the row at L + 0.29 um
    xs = []
    for finger in main:
        places = [at[name] for name, _, _ in finger.devices(3)]
        assert all(turned for _, _, turned in places)
        assert len({x for x, _, _ in places}) == 1
        assert [b[1] - a[1] for a, b in zip(places, places[1:])] == [20290, 20290]
        xs.append(places[0][0])
    assert len({b - a for a, b in zip(xs, xs[1:])}) == 1

    # the outputs' stacks centre on the middle of the row
    middle = (xs[0] + xs[-1]) / 2
    for output, count in enumerate(CORE_STACKED.ratio, 1):
        mine = [x for x, finger in zip(xs, main) if not finger.dummy and finger.drain == f"mid{output}"]
        assert len(mine) == count and sum(mine) / count == middle
    assert main[0].dummy and main[-1].dummy

    # a well tie column between each two stacks
    columns = [box for box in painted(drawing, "nsd") if xs[0] < box[0] < xs[-1] and box[3] - box[1] > 60000]
    assert sorted((box[0] + box[2]) // 2 for box in columns) == [(a + b) // 2 for a, b in zip(xs, xs[1:])]


def test_pair_rows_are_abba_over_baab():
    assert patterns(2) == ("AB", "BA")
    assert patterns(4) == ("ABBA", "BAAB")
    assert patterns(8) == ("ABBAABBA", "BAABBAAB")
    rows = DiffPair(INPUT_PAIR).rows()
    assert ["".join(finger.name[0] for finger in row) for row in rows] == ["DABBAABBAD", "DBAABBAABD"]


# netlists

def test_mirror_netlist_has_each_output_and_its_cascode():
    mirror = CurrentMirror(CORE_GRID)
    text = mirror.subcircuit().text()
    assert text.startswith(f".subckt {CORE_GRID.name} g cas out1 out2 out3 out4 vdd\n")
    assert " m=" not in text and "mult=" not in text
    instances = cards(text)
    assert all(card[4] == "vdd" and card[5] == "sky130_fd_pr__pfet_g5v0d10v5" for card in instances)

    # 5 rows of 3 places and a dummy at each end, then 11 cascode fingers in one row between two dummies
    dummies = [card[0] for card in instances if card[1:5] == ["vdd"] * 4]
    assert len(instances) == 25 + 13 and len(dummies) == 14 + 2
    assert {name for name in dummies if name.startswith("XDC_")} == {"XDC_0_0", "XDC_0_12"}
    main = [card for card in instances if card[2] == "g"]
    upper = [card for card in instances if card[2] == "cas"]
    assert all(card[3] == "vdd" and card[6:] == ["w=5", "l=20"] for card in main)
    assert all(card[6:] == ["w=5", "l=5"] for card in upper)
    for output, count in enumerate(CORE_GRID.ratio, 1):
        assert sum(card[1] == f"mid{output}" for card in main) == count
        assert sum(card[1:4] == [f"out{output}", "cas", f"mid{output}"] for card in upper) == count

    assert mirror.drawing().ports == mirror.ports() == ["g", "cas", "out1", "out2", "out3", "out4", "vdd"]


def test_stacked_netlist_has_each_unit_in_series():
    mirror = CurrentMirror(CORE_STACKED)
    text = mirror.subcircuit().text()
    assert text.startswith(f".subckt {CORE_STACKED.name} g cas out1 out2 out3 out4 vdd\n")
    assert " m=" not in text and "mult=" not in text
    instances = cards(text)
    main = [card for card in instances if card[6:] == ["w=3", "l=20"]]
    upper = [card for card in instances if card[6:] == ["w=5", "l=5"]]
    assert len(main) == 13 * 3 and len(upper) == 11 + 10 and len(instances) == len(main) + len(upper)

    # vdd, two inner nodes and a middle node, each inner node on exactly two devices
    stacks: dict[str, list[list[str]]] = {}
    for card in main:
        stacks.setdefault(card[0].rsplit("_", 1)[0], []).append(card)
    ends = []
    for name, devices in stacks.items():
        assert [card[0] for card in devices] == [f"{name}_{index}" for index in range(3)]
        if name.startswith("XD"):
            assert all(card[1:5] == ["vdd"] * 4 for card in devices)
            continue
        inner = [f"{name[1:]}_n1", f"{name[1:]}_n2"]
        assert [card[3] for card in devices] == ["vdd", *inner]
        assert [card[1] for card in devices[:2]] == inner
        assert all(card[2] == "g" and card[4] == "vdd" for card in devices)
        assert all(sum(node in card[1:4] for card in instances) == 2 for node in inner)
        ends.append(devices[2][1])
    assert sorted(ends) == sorted(f"mid{output}" for output, count in enumerate(CORE_STACKED.ratio, 1) for _ in range(count))
    for output, count in enumerate(CORE_STACKED.ratio, 1):
        assert sum(card[1:4] == [f"out{output}", "cas", f"mid{output}"] for card in upper) == count


@pytest.mark.parametrize("cascode, ports", [
    (True, ["g", "gf", "cas", "casf", "out1", "out2", "out3", "out4", "vdd"]),
    (False, ["g", "gf", "out1", "out2", "out3", "out4", "vdd"]),
])
def test_split_mirror_ports(cascode, ports):
    mirror = CurrentMirror(replace(CORE_SPLIT, cascode=cascode))
    assert mirror.ports() == ports
    assert mirror.subcircuit().text().startswith(f".subckt {mirror.name} {' '.join(ports)}\n")


def test_split_mirror_gives_each_finger_its_gate():
    mirror = CurrentMirror(CORE_SPLIT)
    rows = mirror.rows()
    upper = [finger for row in rows[1:] for finger in row]
    for fingers, plain, filtered in ((rows[0], "g", "gf"), (upper, "cas", "casf")):
        for finger in fingers:
            expected = "vdd" if finger.dummy else filtered if finger.drain in ("mid3", "mid4", "out3", "out4") else plain
            assert finger.gate == expected

    # three devices a main stack; two dummy stacks and ten dummy cascode fingers
    gates = [card[2] for card in cards(mirror.subcircuit().text())]
    assert {gate: gates.count(gate) for gate in set(gates)} == {"g": 6 * 3, "gf": 5 * 3, "cas": 6, "casf": 5,
                                                                "vdd": 2 * 3 + 10}


def test_split_gates_are_drawn_alike():
    mirror = CurrentMirror(CORE_SPLIT)
    drawing = mirror.drawing()
    assert drawing.ports == mirror.ports()
    at = drawn_devices(drawing)
    met1, via1, met2 = (painted(drawing, layer) for layer in ("metal1", "via1", "metal2"))
    rows = mirror.rows()
    pads = {finger.name: mos.turned_terminals(CORE_SPLIT.kind, 3000, 20000, *at[f"{finger.name}_0"][:2])["left"]
            for finger in rows[0] if not finger.dummy}
    pads.update({finger.name: mos.terminals(CORE_SPLIT.kind, 5000, 5000, *at[finger.name][:2])["g"]
                 for row in rows[1:] for finger in row if not finger.dummy})

    # every strap of a row is the same metal 1, with one via 1 on the bus of its own gate
    buses = {}
    for number, row in enumerate(rows):
        straps, landings = set(), {}
        for finger in row:
            if finger.dummy:
                continue
            pad = pads[finger.name]
            middle = (pad.x0 + pad.x1) // 2
            mine = [box for box in met1 if (box[0], box[2]) == (pad.x0, pad.x1)
                    and box[1] <= pad.y0 and box[3] >= pad.y1 and box[3] - box[1] > pad.y1 - pad.y0]
            assert len(mine) == 1
            straps.add((mine[0][1] - pad.y0, mine[0][3] - pad.y1))
            cuts = [box for box in via1
                    if box[0] + box[2] == 2 * middle and mine[0][1] < (box[1] + box[3]) // 2 < mine[0][3]]
            assert len(cuts) == 1
            landings.setdefault(finger.gate, set()).add((cuts[0][1] + cuts[0][3]) // 2)
        assert len(straps) == 1 and all(len(ys) == 1 for ys in landings.values())
        buses[number] = {gate: ys.pop() for gate, ys in landings.items()}
    assert buses[0]["g"] - buses[0]["gf"] == mos.SPLIT_BUS_PITCH_NM
    assert all(buses[number]["casf"] - buses[number]["cas"] == mos.SPLIT_BUS_PITCH_NM for number in (1, 2, 3))

    # each gate's metal 2 bus runs across the same span as its twin's
    spans = {}
    for number, found in buses.items():
        for gate, y in found.items():
            mine = [box for box in met2 if box[1] + box[3] == 2 * y and box[3] - box[1] == mos.BUS_NM]
            assert len(mine) == 1
            spans.setdefault(number, set()).add((mine[0][0], mine[0][2]))
    assert all(len(found) == 1 for found in spans.values())


def test_unsplit_mirrors_are_drawn_as_before_filtered_gates():
    # SHA-256 of the Magic commands as the code wrote them before filtered came in
    for parameters, drawing in ((CORE_MIRROR, "60b0ab1ab9b7d426"), (CORE_GRID, "d88ae9d4336bf37c"),
                                (CORE_STACKED, "fb486a33185dd77c"), (replace(CORE_GRID, cascode=False), "0a388f5a29bac000")):
        commands = CurrentMirror(parameters).drawing().commands
        assert hashlib.sha256("\n".join(commands).encode()).hexdigest()[:16] == drawing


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


SPLIT_NULL = {"name": "null", "w": 4.0, "l": 4.0, "fingers": 4, "split_source": True}


def test_split_pair_has_a_source_for_each_side():
    group = DiffPair(DiffPairParameters(w=10.0, l=4.0, fingers=8, also=(SPLIT_NULL,)))
    assert group.name == "diff_pair_p_w10_l4_f8_d1_w0p5_nullw4l4f4ss"
    assert group.ports() == ["ga", "gb", "da", "db", "s", "null_ga", "null_gb", "null_da", "null_db", "null_sa",
                             "null_sb", "vdd"]
    assert group.drawing().ports == group.ports()
    null = [card for card in cards(group.subcircuit().text()) if card[0].startswith(("XANULL", "XBNULL", "XDNULL"))]
    assert len(null) == 12
    for side in "ab":
        mine = [card for card in null if card[0].startswith(f"X{side.upper()}NULL")]
        assert len(mine) == 4 and all(card[1:5] == [f"null_d{side}", f"null_g{side}", f"null_s{side}", "vdd"] for card in mine)
    assert all(card[1:5] == ["vdd"] * 4 for card in null if card[0].startswith("XDNULL"))
    # the main pair keeps its common source
    assert all(card[3] == "s" for card in cards(group.subcircuit().text()) if card[2] in ("ga", "gb"))


def test_unsplit_pairs_keep_their_names_and_netlists():
    three = [{"name": "null", "w": 4.0, "l": 4.0, "fingers": 4}, {"name": "aux", "w": 4.0, "l": 2.0, "fingers": 2}]
    common = DiffPairParameters(w=10.0, l=4.0, fingers=8, also=three)
    assert common.name == "diff_pair_p_w10_l4_f8_d1_w0p5_nullw4l4f4_auxw4l2f2"
    unsplit = DiffPairParameters(w=10.0, l=4.0, fingers=8, also=[dict(three[0], split_source=False), three[1]])
    assert unsplit == common and claim(unsplit) == claim(common)
    text = DiffPair(common).subcircuit().text()
    assert text.startswith(f".subckt {common.name} ga gb da db s null_ga null_gb null_da null_db null_s "
                           f"aux_ga aux_gb aux_da aux_db aux_s vdd\n")
    assert "null_sa" not in text and "null_sb" not in text
    split = DiffPairParameters(w=10.0, l=4.0, fingers=8, also=[SPLIT_NULL, three[1]])
    assert split.name == "diff_pair_p_w10_l4_f8_d1_w0p5_nullw4l4f4ss_auxw4l2f2" and split != common
    # the aux pair after the split one is wired as before
    aux = [card for card in cards(text) if "AUX" in card[0]]
    assert aux == [card for card in cards(DiffPair(split).subcircuit().text()) if "AUX" in card[0]]


@pytest.mark.parametrize("also, netlist, drawing", [
    ((), "9bf1064b0e45596e", "f48262c81d237e2e"),
    (({"name": "null", "w": 4.0, "l": 4.0, "fingers": 4}, {"name": "aux", "w": 4.0, "l": 2.0, "fingers": 2}),
     "58bc5813937b159f", "62fb0ced31ec9f0a"),
])
def test_unsplit_cells_are_drawn_as_before_split_sources(also, netlist, drawing):
    # SHA-256 of the netlist and the Magic commands as the code wrote them before split_source came in
    pair = DiffPair(DiffPairParameters(w=10.0, l=4.0, fingers=8, also=also))
    assert hashlib.sha256(pair.subcircuit().text().encode()).hexdigest()[:16] == netlist
    assert hashlib.sha256("\n".join(pair.drawing().commands).encode()).hexdigest()[:16] == drawing


def test_registry_tells_a_split_source_from_a_common_one(monkeypatch):
    split = DiffPairParameters(w=10.0, l=4.0, fingers=8, also=(SPLIT_NULL,))
    common = DiffPairParameters(w=10.0, l=4.0, fingers=8, also=(dict(SPLIT_NULL, split_source=False),))
    # were split_source left out of the name, the registry would still refuse the second set
    monkeypatch.setattr(DiffPairParameters, "name", property(lambda self: "diff_pair_forgetful_split"))
    assert claim(split) == "diff_pair_forgetful_split"
    with pytest.raises(ParameterError, match="diff_pair_forgetful_split already stands for"):
        claim(common)


@pytest.mark.parametrize("value", [1, 0, "true", None])
def test_split_source_must_be_true_or_false(value):
    with pytest.raises(ParameterError, match=re.escape(f"diff_pair null: split_source must be true or false, not {value!r}")):
        DiffPairParameters(w=10.0, l=4.0, fingers=8, also=(dict(SPLIT_NULL, split_source=value),))


def test_split_source_needs_room_for_five_lines():
    assert DiffPairParameters(also=(dict(SPLIT_NULL, w=2.72),)).also[0].w == 2.72
    assert DiffPairParameters(also=(dict(SPLIT_NULL, w=2.71, split_source=False),)).also[0].w == 2.71
    with pytest.raises(ParameterError, match="a row of W 2.71 um has room for 4 source and drain nets, not 5"):
        DiffPairParameters(also=(dict(SPLIT_NULL, w=2.71),))


@pytest.mark.parametrize("also, words", [
    ({"name": "null", "w": 4.0, "l": 4.0, "fingers": 4}, "must list further pairs"),
    (({"name": "null", "w": 4.0, "l": 4.0},), "takes name, w, l, fingers and optionally split_source"),
    (({"name": "null", "w": 4.0, "l": 4.0, "fingers": 4, "split": True},), "optionally split_source"),
    (({"name": "null", "w": 4.0, "l": 4.0, "fingers": 3},), "multiple of 4"),
    (({"name": "two words", "w": 4.0, "l": 4.0, "fingers": 4},), "plain name"),
    (({"name": "null", "w": 4.0, "l": 4.0, "fingers": 4}, {"name": "null", "w": 4.0, "l": 2.0, "fingers": 2}), "of their own"),
])
def test_further_pairs_refuse_bad_entries(also, words):
    with pytest.raises(ParameterError, match=words):
        DiffPairParameters(w=10.0, l=4.0, fingers=8, also=also)
