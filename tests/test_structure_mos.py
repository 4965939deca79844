from pathlib import Path

import pytest

from cases import mos_layouts as layouts
from thermcells import structure

BUILT = Path(__file__).resolve().parents[1] / "build/gds"


def run(capsys, path):
    code = structure.main([str(path)])
    return code, capsys.readouterr().out


def failures(output: str) -> list[str]:
    return [line for line in output.splitlines() if line.startswith("structure: FAIL ")]


def test_clean_row_passes(tmp_path, capsys):
    code, output = run(capsys, layouts.row_case(tmp_path / "row.gds"))
    assert code == 0, output
    assert output == ("structure: pass mos_row: 1 ring closed, 6 devices enclosed (2 dummies), "
                      "1 of 1 row and 0 of 0 columns end in dummies\n")


@pytest.mark.parametrize("pattern, end, device", [("ABBAD", "left", "(5.000, 6.000)"), ("DABBA", "right", "(13.000, 6.000)")])
def test_row_without_an_end_dummy_fails(tmp_path, capsys, pattern, end, device):
    code, output = run(capsys, layouts.row_case(tmp_path / "row.gds", pattern=pattern))
    assert code == 1
    assert failures(output) == [
        f"structure: FAIL mos_row: mos row at y 6.000 um does not end in a dummy at its {end} end (device at {device} um)"]


@pytest.mark.parametrize("end, device", [("left", "(5.000, 6.000)"), ("right", "(15.000, 6.000)")])
def test_dummy_gate_on_the_bus_is_no_dummy(tmp_path, capsys, end, device):
    code, output = run(capsys, layouts.row_case(tmp_path / "row.gds", bussed=end))
    assert code == 1
    assert failures(output) == [
        f"structure: FAIL mos_row: mos row at y 6.000 um does not end in a dummy at its {end} end (device at {device} um)"]


def test_lone_transistor_is_no_row(tmp_path, capsys):
    code, output = run(capsys, layouts.row_case(tmp_path / "lone.gds", pattern="A"))
    assert code == 0, output
    assert output == ("structure: pass mos_row: 1 ring closed, 1 device enclosed (0 dummies), "
                      "0 of 0 rows and 0 of 0 columns end in dummies\n")


@pytest.mark.parametrize("cell, devices", [
    ("current_mirror_p_w5_l20_3x3x3x2_f1_d1_c5_w0p5", 26),
    ("diff_pair_p_w10_l4_f8_d1_w0p5", 20),
])
def test_built_cell_passes(capsys, cell, devices):
    path = BUILT / f"{cell}.gds"
    assert path.is_file(), f"{path} has not been built, so it cannot be checked (run make gds)"
    code, output = run(capsys, path)
    assert code == 0, output
    assert output == (f"structure: pass {cell}: 1 ring closed, {devices} devices enclosed (4 dummies), "
                      "2 of 2 rows and 0 of 0 columns end in dummies\n")
