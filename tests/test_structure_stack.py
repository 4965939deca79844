import pytest

from cases import stack_layouts as layouts
from thermcells import structure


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
