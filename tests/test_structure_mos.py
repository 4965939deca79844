import pytest

from cases import mos_layouts as layouts
from thermcells import structure


def run(capsys, path):
    code = structure.main([str(path)])
    return code, capsys.readouterr().out


def failures(output: str) -> list[str]:
    return [line for line in output.splitlines() if line.startswith("structure: FAIL ")]


def test_clean_row_passes(tmp_path, capsys):
    code, output = run(capsys, layouts.row_case(tmp_path / "row.gds"))
    assert code == 0, output
    assert output == ("structure: pass mos_row: 1 ring closed, 6 devices enclosed (2 dummies), "
                      "1 of 1 row and 0 of 0 columns end in dummies, 2 of 2 groups centred\n")


@pytest.mark.parametrize("pattern, end, device", [("ABBAD", "left", "(5.000, 6.000)"), ("DABBA", "right", "(13.000, 6.000)")])
def test_row_without_an_end_dummy_fails(tmp_path, capsys, pattern, end, device):
    code, output = run(capsys, layouts.row_case(tmp_path / "row.gds", pattern=pattern))
    assert code == 1
    assert failures(output)[0] == (
        f"structure: FAIL mos_row: mos row at y 6.000 um does not end in a dummy at its {end} end (device at {device} um)")


@pytest.mark.parametrize("end, device", [("left", "(5.000, 6.000)"), ("right", "(15.000, 6.000)")])
def test_dummy_gate_on_the_bus_is_no_dummy(tmp_path, capsys, end, device):
    code, output = run(capsys, layouts.row_case(tmp_path / "row.gds", bussed=end))
    assert code == 1
    assert failures(output)[0] == (
        f"structure: FAIL mos_row: mos row at y 6.000 um does not end in a dummy at its {end} end (device at {device} um)")


def test_lone_transistor_is_no_row(tmp_path, capsys):
    code, output = run(capsys, layouts.row_case(tmp_path / "lone.gds", pattern="A"))
    assert code == 0, output
    assert output == ("structure: pass mos_row: 1 ring closed, 1 device enclosed (0 dummies), "
                      "0 of 0 rows and 0 of 0 columns end in dummies, 0 of 0 groups centred\n")


# size and placement, which LVS merges away

def test_one_narrow_finger_fails(tmp_path, capsys):
    code, output = run(capsys, layouts.row_case(tmp_path / "row.gds", narrow=((2, 0), 1900)))
    assert code == 1
    assert failures(output) == [
        "structure: FAIL mos_row: mos at (9.000, 6.000) um is drawn 0.500 by 1.900 um, where the units of its group "
        "are 0.500 by 2.000 um"]


def test_short_dummies_fail(tmp_path, capsys):
    # dummies at L 0.5 um beside fingers of L 1 um
    code, output = run(capsys, layouts.row_case(tmp_path / "row.gds", signal_l=500))
    assert code == 1
    assert failures(output) == [
        f"structure: FAIL mos_row: dummy at ({x}, 6.000) um is drawn 0.500 by 2.000 um, where the units of its group "
        "are 1.000 by 2.000 um" for x in ("5.000", "15.000")]


def test_far_dummy_fails(tmp_path, capsys):
    code, output = run(capsys, layouts.row_case(tmp_path / "row.gds", far_dummy=20000))
    assert code == 1
    assert "structure: FAIL mos_row: mos at (35.000, 6.000) um stands 22.000 um from the one at (13.000, 6.000) um, " \
           "where the pitch of its row is 2.000 um" in failures(output)


def test_finger_off_its_line_is_reported(tmp_path, capsys):
    code, output = run(capsys, layouts.row_case(tmp_path / "row.gds", off_line=((3, 0), 100)))
    assert code == 1
    assert failures(output) == [
        "structure: FAIL mos_row: mos at (11.000, 6.100) um stands 0.100 um off the line of its row",
        "structure: FAIL mos_row: the 2 mos units on d2, g (the first at (9.000, 6.000) um) centre on (10.000, 6.050) um, "
        "not on the centre of their array at (10.000, 6.000) um"]


def test_two_rows_in_common_centroid_pass(tmp_path, capsys):
    code, output = run(capsys, layouts.row_case(tmp_path / "rows.gds", pattern="DABBAD/DBAABD"))
    assert code == 0, output
    assert "12 devices enclosed (4 dummies), 2 of 2 rows and 0 of 0 columns end in dummies, 2 of 2 groups centred" in output


def test_two_rows_off_centre_in_y_fail(tmp_path, capsys):
    # each row is centred in x, but A has two fingers in the top row and one in the bottom
    code, output = run(capsys, layouts.row_case(tmp_path / "rows.gds", pattern="DABABD/DBABAD"))
    assert code == 0, output
    code, output = run(capsys, layouts.row_case(tmp_path / "rows.gds", pattern="DAABD/DBBAD"))
    assert code == 1
    assert failures(output) == [
        "structure: FAIL mos_row: the 3 mos units on d1, g (the first at (7.000, 6.000) um) centre on (9.000, 4.333) um, "
        "not on the centre of their array at (9.000, 3.500) um",
        "structure: FAIL mos_row: the 3 mos units on d2, g (the first at (7.000, 1.000) um) centre on (9.000, 2.667) um, "
        "not on the centre of their array at (9.000, 3.500) um"]


# The check allows one 5 nm grid step on a line, a pitch and a centroid, and no more.

def test_one_grid_step_off_the_line_passes(tmp_path, capsys):
    code, output = run(capsys, layouts.row_case(tmp_path / "row.gds", off_line=((3, 0), 5)))
    assert code == 0, output


def test_two_grid_steps_off_the_line_fail(tmp_path, capsys):
    code, output = run(capsys, layouts.row_case(tmp_path / "row.gds", off_line=((3, 0), 10)))
    assert failures(output) == ["structure: FAIL mos_row: mos at (11.000, 6.010) um stands 0.010 um off the line of its row"]


@pytest.mark.parametrize("step, failed", [(5, False), (10, True)])
def test_pitch_allows_one_grid_step(tmp_path, capsys, step, failed):
    code, output = run(capsys, layouts.row_case(tmp_path / "row.gds", far_dummy=step))
    assert (code == 1) == failed, output
    if failed:
        assert failures(output)[0].endswith("where the pitch of its row is 2.000 um")


@pytest.mark.parametrize("index, x", [(1, "7.000"), (4, "13.000")])
def test_narrow_finger_fails_at_either_end(tmp_path, capsys, index, x):
    code, output = run(capsys, layouts.row_case(tmp_path / "row.gds", narrow=((index, 0), 1990)))
    assert failures(output) == [
        f"structure: FAIL mos_row: mos at ({x}, 6.000) um is drawn 0.500 by 1.990 um, where the units of its group "
        "are 0.500 by 2.000 um"]
