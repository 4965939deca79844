from pathlib import Path

import pytest

from cases import mirror_split_layouts, stack_layouts as layouts
from thermcells import structure
from thermcells.primitives import CurrentMirrorParameters

ROOT = Path(__file__).resolve().parents[1]
SPLIT_MIRROR = CurrentMirrorParameters(ratio=(3, 3, 3, 2), w=3.0, l=20.0, stack=3, cascode_w=5.0, cascode_l=5.0,
                                       filtered=(3, 4))


def run(capsys, path):
    code = structure.main([str(path)])
    return code, capsys.readouterr().out


def failures(output: str) -> list[str]:
    return [line for line in output.splitlines() if line.startswith("structure: FAIL ")]


# Each stack's devices share their diffusion, so its inner nodes join exactly two units. The stacks of one
# drain are one group, and the channels at one height are one row.

def test_clean_row_of_stacks_passes(tmp_path, capsys):
    code, output = run(capsys, layouts.stack_case(tmp_path / "stacks.gds"))
    assert code == 0, output
    assert output == ("structure: pass mos_stack: 1 ring closed, 18 devices enclosed (6 dummies), "
                      "3 of 3 rows and 0 of 0 columns end in dummies, 2 of 2 groups centred\n")


def test_dummy_stack_with_bare_inner_nodes_is_still_a_dummy(tmp_path, capsys):
    code, output = run(capsys, layouts.stack_case(tmp_path / "stacks.gds", loose_dummies=True))
    assert code == 0, output
    assert "18 devices enclosed (6 dummies), 3 of 3 rows" in output


@pytest.mark.parametrize("stack", [2, 4])
def test_other_stack_heights_pass(tmp_path, capsys, stack):
    code, output = run(capsys, layouts.stack_case(tmp_path / "stacks.gds", stack=stack))
    assert code == 0, output
    assert f"{6 * stack} devices enclosed ({2 * stack} dummies), {stack} of {stack} rows" in output


@pytest.mark.parametrize("column, device, y", [(1, 0, "5.000"), (2, 1, "5.790"), (4, 2, "6.580")])
def test_one_narrow_device_in_a_stack_fails(tmp_path, capsys, column, device, y):
    code, output = run(capsys, layouts.stack_case(tmp_path / "stacks.gds", narrow=(column, device, 1800)))
    assert code == 1
    assert failures(output) == [
        f"structure: FAIL mos_stack: mos at ({6 + 4 * column}.000, {y}) um is drawn 1.800 by 0.500 um, where the "
        "units of its group are 2.000 by 0.500 um"]


def test_narrow_device_in_a_dummy_stack_fails(tmp_path, capsys):
    code, output = run(capsys, layouts.stack_case(tmp_path / "stacks.gds", narrow=(5, 2, 1990)))
    assert failures(output) == [
        "structure: FAIL mos_stack: dummy at (26.000, 6.580) um is drawn 1.990 by 0.500 um, where the units of its "
        "group are 2.000 by 0.500 um"]


def test_stacks_off_centre_fail(tmp_path, capsys):
    code, output = run(capsys, layouts.stack_case(tmp_path / "stacks.gds", pattern="DABABD"))
    assert code == 1
    assert failures(output) == [
        "structure: FAIL mos_stack: the 6 mos units on d1, g (the first at (10.000, 5.000) um) centre on "
        "(14.000, 5.790) um, not on the centre of their array at (16.000, 5.790) um",
        "structure: FAIL mos_stack: the 6 mos units on d2, g (the first at (14.000, 5.000) um) centre on "
        "(18.000, 5.790) um, not on the centre of their array at (16.000, 5.790) um"]


def test_row_of_stacks_without_an_end_dummy_fails(tmp_path, capsys):
    code, output = run(capsys, layouts.stack_case(tmp_path / "stacks.gds", pattern="ABBAD"))
    assert code == 1
    assert failures(output)[:3] == [
        f"structure: FAIL mos_stack: mos row at y {y} um does not end in a dummy at its left end (device at "
        f"(6.000, {y}) um)" for y in ("5.000", "5.790", "6.580")]


# The built mirror whose outputs 3 and 4 take gf and casf. Every gate strap of its main row crosses both
# buses and drops onto its own, so moving one cut puts a stack in another group.

def built_split_mirror() -> Path:
    path = ROOT / "build/gds" / f"{SPLIT_MIRROR.name}.gds"
    assert path.is_file(), f"{path} has not been built, so it cannot be checked (run make gds)"
    return path


def test_built_split_mirror_passes(capsys):
    code, output = run(capsys, built_split_mirror())
    assert code == 0, output
    assert output == (f"structure: pass {SPLIT_MIRROR.name}: 1 ring closed, 60 devices enclosed (16 dummies), "
                      "6 of 6 rows and 0 of 0 columns end in dummies, 8 of 8 groups centred\n")


def test_split_mirror_with_two_stacks_trading_gates_fails(tmp_path, capsys):
    # the first stack of out1 goes onto gf and the first stack of out3 onto g
    path = mirror_split_layouts.swapped_gates(built_split_mirror(), tmp_path / "mirror.gds")
    code, output = run(capsys, path)
    assert code == 1
    centre = "not on the centre of their array at (38.235, 33.195) um"
    assert failures(output) == [
        f"structure: FAIL {SPLIT_MIRROR.name}: the {count} mos units on {gate} (the first at ({first}, 12.905) um) "
        f"centre on ({x}, 33.195) um, {centre}"
        for count, gate, first, x in ((3, "g", "23.535", "23.535"), (6, "g", "43.135", "50.485"),
                                      (3, "gf", "13.735", "13.735"), (6, "gf", "38.235", "45.585"))]
