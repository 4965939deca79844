import re

import pytest

from thermcells.primitives import DiffPair, DiffPairParameters, ParameterError
from thermcells.primitives import mos

MAIN = DiffPairParameters(w=10.0, l=4.0, fingers=8)
THREE = DiffPairParameters(w=10.0, l=4.0, fingers=8, also=({"name": "null", "w": 4.0, "l": 4.0, "fingers": 4},
                                                            {"name": "aux", "w": 4.0, "l": 2.0, "fingers": 2}))
SPLIT = DiffPairParameters(w=10.0, l=4.0, fingers=8, also=(
    {"name": "null", "w": 4.0, "l": 4.0, "fingers": 4, "split_source": True},
    {"name": "aux", "w": 4.0, "l": 2.0, "fingers": 2}))
TOP = 10 ** 7


def twin(net: str) -> str:
    """The B net of an A net and back; the common source and the supply are their own twins."""
    return re.sub(r"([gds])([ab])$", lambda match: match[1] + {"a": "b", "b": "a"}[match[2]], net)


def sides(block: mos.Block) -> tuple[list, list]:
    """(distance from the array, net, x) of every trunk on each side, nearest first."""
    array_left, array_right = min(row.left for row in block.rows), max(row.right for row in block.rows)
    left = sorted((array_left - x, net, x) for net, x in block.trunks if x < array_left)
    right = sorted((x - array_right, net, x) for net, x in block.trunks if x > array_right)
    return left, right


def neighbours(side: list, net: str) -> tuple[str | None, str | None]:
    nets = [entry[1] for entry in side]
    index = nets.index(net)
    return (nets[index - 1] if index else None), (nets[index + 1] if index + 1 < len(nets) else None)


@pytest.fixture(params=[MAIN, THREE, SPLIT], ids=["main", "three", "split"])
def block(request):
    return DiffPair(request.param).block()


def test_each_trunk_stands_as_far_out_as_its_twin(block):
    left, right = sides(block)
    assert [(distance, twin(net)) for distance, net, _ in left] == [(distance, net) for distance, net, _ in right]
    assert all(not net.endswith("b") for _, net, _ in left) and all(not net.endswith("a") for _, net, _ in right)


def test_gate_trunks_have_mirrored_neighbours(block):
    left, right = sides(block)
    gates = [net for _, net, _ in left if net.endswith("ga")]
    assert len(gates) == sum(port.endswith("ga") for port in block.ports)
    for gate in gates:
        inner, outer = neighbours(left, gate)
        assert neighbours(right, twin(gate)) == (inner and twin(inner), outer and twin(outer))


def test_twin_trunks_run_over_the_same_height(block):
    left, right = sides(block)
    for (_, net, x), (_, other, other_x) in zip(left, right):
        assert block.span(net, x, TOP) == block.span(other, other_x, TOP)


def test_second_row_reads_as_the_first_upside_down(block):
    for upper, lower in zip(block.rows[0::2], block.rows[1::2]):
        down = sorted(upper.line_y, key=upper.line_y.get, reverse=True)
        up = sorted(lower.line_y, key=lower.line_y.get)
        assert [twin(net) for net in down] == up
        for row in (upper, lower):
            assert sum(row.line_y.values()) == len(row.line_y) * row.y


def test_every_pair_is_centred_under_the_widest(block):
    middles = {(row.left + row.right) // 2 for row in block.rows}
    assert len(middles) == 1


def test_mirrored_block_needs_equal_sides():
    row = DiffPair(MAIN).block().rows[0]
    with pytest.raises(ParameterError, match="as many on the right as on the left"):
        mos.Block([row], ["ga", "da", "s"], ["gb", "db"], "vdd", ["ga", "gb", "da", "db", "s", "vdd"], mirrored=True)


def test_split_sources_leave_on_their_own_sides():
    # sa takes the place of s's left trunk and sb that of its right one, so no net of the pair has a twin trunk
    split, common = sides(DiffPair(SPLIT).block()), sides(DiffPair(THREE).block())
    renamed = {"null_s": ("null_sa", "null_sb")}
    for side, (mine, theirs) in enumerate(zip(split, common)):
        assert [(distance, net) for distance, net, _ in mine] == \
            [(distance, renamed.get(net, (net, net))[side]) for distance, net, _ in theirs]
    nets = [net for net, _ in DiffPair(SPLIT).block().trunks]
    assert nets.count("null_sa") == nets.count("null_sb") == 1 and "null_s" not in nets


def test_split_rows_have_a_line_for_each_source():
    rows = DiffPair(SPLIT).block().rows[2:4]
    orders = [sorted(row.line_y, key=row.line_y.get, reverse=True) for row in rows]
    assert orders == [["vdd", "null_sa", "null_sb", "null_da", "null_db"], ["null_da", "null_db", "null_sa", "null_sb", "vdd"]]
