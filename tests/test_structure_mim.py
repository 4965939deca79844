import pytest

from cases import mim_layouts as layouts
from thermcells import structure

ROWS_END_IN_DUMMIES = "DABBAD/DBAABD/DABBAD/DBAABD"
DUMMY_RING = "DDDDDD/DABBAD/DBAABD/DDDDDD"


def run(capsys, path):
    code = structure.main([str(path)])
    return code, capsys.readouterr().out


def failures(output: str) -> list[str]:
    return [line for line in output.splitlines() if line.startswith("structure: FAIL ")]


@pytest.mark.parametrize("pattern", [ROWS_END_IN_DUMMIES, DUMMY_RING])
def test_clean_array_passes(tmp_path, capsys, pattern):
    code, output = run(capsys, layouts.array_case(tmp_path / "mims.gds", pattern))
    assert code == 0, output
    dummies = pattern.count("D")
    assert (f"1 ring closed, 24 devices enclosed ({dummies} dummies), 4 of 4 rows and 0 of 0 columns end in dummies, "
            "2 of 2 groups centred") in output


def test_dummy_rows_at_both_ends_are_enough(tmp_path, capsys):
    code, output = run(capsys, layouts.array_case(tmp_path / "mims.gds", "DDDD/ABBA/BAAB/DDDD"))
    assert code == 0, output
    assert "16 devices enclosed (8 dummies), 0 of 0 rows and 4 of 4 columns end in dummies" in output


@pytest.mark.parametrize("missing, end, device", [
    ((0, 1), "left", "(18.260, 16.800)"),
    ((5, 1), "right", "(51.440, 16.800)"),
])
def test_missing_end_dummy_fails(tmp_path, capsys, missing, end, device):
    code, output = run(capsys, layouts.array_case(tmp_path / "mims.gds", missing=missing))
    assert code == 1
    found = failures(output)
    assert found[0] == (
        f"structure: FAIL mims: mim row at y 16.800 um does not end in a dummy at its {end} end (device at {device} um)")
    assert "does not fill its grid: 1 place empty" in found[1]


def test_dummy_on_a_signal_net_is_no_dummy(tmp_path, capsys):
    # the left dummy of the second row has its top plate on the line of the capacitor beside it
    code, output = run(capsys, layouts.array_case(tmp_path / "mims.gds", dummy_on_signal=(0, 1)))
    assert code == 1
    assert failures(output)[0] == (
        "structure: FAIL mims: mim row at y 16.800 um does not end in a dummy at its left end (device at (7.200, 16.800) um)")


def test_missing_corner_fails(tmp_path, capsys):
    # in a ring of dummies every row and column still ends in a dummy, so only the grid shows the gap
    code, output = run(capsys, layouts.array_case(tmp_path / "mims.gds", DUMMY_RING, missing=(0, 0)))
    assert code == 1
    assert failures(output)[0] == (
        "structure: FAIL mims: the 6 by 4 mim array does not fill its grid: 1 place empty, the first at (7.200, 7.200) um")


def test_small_unit_fails(tmp_path, capsys):
    # the generator places a unit by its bottom plate's corner, so a smaller plate also leaves its lines
    code, output = run(capsys, layouts.array_case(tmp_path / "mims.gds", small=(2, 1)))
    assert code == 1
    found = failures(output)
    assert found[0] == ("structure: FAIL mims: mim at (29.270, 16.750) um is drawn 7.900 by 7.900 um, where the units "
                        "of its group are 8.000 by 8.000 um")
    assert "structure: FAIL mims: mim at (29.270, 16.750) um stands 0.050 um off the line of its row" in found
