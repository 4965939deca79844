import pytest

from cases import structure_layouts as layouts
from thermcells import structure


def run(capsys, *paths):
    code = structure.main([str(path) for path in paths])
    return code, capsys.readouterr().out


def failures(output: str) -> list[str]:
    return [line for line in output.splitlines() if line.startswith("structure: FAIL ")]


# rings

def test_clean_ring_passes(tmp_path, capsys):
    code, output = run(capsys, layouts.ring_case(tmp_path / "ring.gds"))
    assert code == 0
    assert output == "structure: pass ring: 1 ring closed, 0 devices enclosed (0 dummies), 0 of 0 rows and 0 of 0 columns end in dummies\n"


def test_one_grid_gap_in_the_tap_is_not_closed(tmp_path, capsys):
    code, output = run(capsys, layouts.ring_case(tmp_path / "gap.gds", split=5, split_layers=("tap",)))
    assert code == 1
    assert failures(output) == ["structure: FAIL ring: tap ring (0.000, 0.000)-(8.000, 6.000) um is not closed"]


def test_one_grid_overlap_closes_the_ring(tmp_path, capsys):
    code, output = run(capsys, layouts.ring_case(tmp_path / "overlap.gds", split=-5, split_layers=("tap", "li", "met1")))
    assert code == 0, output
    assert "1 ring closed" in output


@pytest.mark.parametrize("layer, words", [("met1", "metal 1 over the ring"), ("li", "li over the ring")])
def test_one_grid_gap_in_the_wiring_fails(tmp_path, capsys, layer, words):
    code, output = run(capsys, layouts.ring_case(tmp_path / "gap.gds", split=5, split_layers=(layer,)))
    assert code == 1
    assert len(failures(output)) == 1
    assert words in output and "is not closed" in output


def test_smallest_ring_passes(tmp_path, capsys):
    # 1 um inside and 0.5 um wide, the least the guard ring primitive draws
    code, output = run(capsys, layouts.ring_case(tmp_path / "small.gds", outer=(2000, 2000)))
    assert code == 0, output


@pytest.mark.parametrize("outer", [(8000, 6000), (2000, 2000)])
@pytest.mark.parametrize("bare", [("licon",), ("mcon",), ("licon", "mcon")])
def test_side_without_cuts_fails(tmp_path, capsys, outer, bare):
    code, output = run(capsys, layouts.ring_case(tmp_path / "bare.gds", outer=outer, bare=bare))
    assert code == 1
    assert len(failures(output)) == len(bare)
    for layer in bare:
        assert f"{layer} cuts do not run all round the ring" in output


# files the check cannot judge

def test_missing_file_fails(tmp_path, capsys):
    code, output = run(capsys, tmp_path / "absent.gds")
    assert code == 1
    assert failures(output) == [f"structure: FAIL {tmp_path / 'absent.gds'}: no such file"]


def test_garbage_fails(tmp_path, capsys):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"\x13\x37 not a stream at all \xff" * 20)
    code, output = run(capsys, path)
    assert code == 1
    assert "not a GDS file" in output


def test_gds_cut_short_fails(tmp_path, capsys):
    whole = layouts.ring_case(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "short.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, output = run(capsys, path)
    assert code == 1
    assert "cannot be read" in output


def test_no_ring_and_no_device_fails(tmp_path, capsys):
    code, output = run(capsys, layouts.empty_case(tmp_path / "wires.gds"))
    assert code == 1
    assert "has neither a guard ring nor a kit device" in output


def test_two_top_cells_fail(tmp_path, capsys):
    code, output = run(capsys, layouts.two_tops_case(tmp_path / "two.gds"))
    assert code == 1
    assert "has 2 top cells" in output


def test_one_failing_file_fails_the_run(tmp_path, capsys):
    code, output = run(capsys, layouts.ring_case(tmp_path / "ring.gds"), tmp_path / "absent.gds")
    assert code == 1
    assert output.startswith("structure: pass ring: ")
    assert len(failures(output)) == 1


# PNP array

def test_clean_array_passes(tmp_path, capsys):
    code, output = run(capsys, layouts.array_case(tmp_path / "array.gds"))
    assert code == 0, output
    assert "25 devices enclosed (16 dummies), 5 of 5 rows and 5 of 5 columns end in dummies" in output


def test_floating_emitters_are_dummies(tmp_path, capsys):
    code, output = run(capsys, layouts.array_case(tmp_path / "array.gds", dummy="floating"))
    assert code == 0, output
    assert "(16 dummies)" in output


@pytest.mark.parametrize("missing, line, end, device", [
    ((0, 2), "row at y 18.230 um", "left", "(11.790, 18.230)"),
    ((4, 2), "row at y 18.230 um", "right", "(24.670, 18.230)"),
    ((2, 0), "column at x 18.230 um", "bottom", "(18.230, 11.790)"),
    ((2, 4), "column at x 18.230 um", "top", "(18.230, 24.670)"),
])
def test_missing_end_dummy_fails(tmp_path, capsys, missing, line, end, device):
    code, output = run(capsys, layouts.array_case(tmp_path / "array.gds", missing=missing))
    assert code == 1
    assert failures(output)[0] == (
        f"structure: FAIL array: pnp {line} does not end in a dummy at its {end} end (device at {device} um)")
    assert "does not fill its grid: 1 place empty" in failures(output)[1]


@pytest.mark.parametrize("missing, place", [((0, 0), "(5.350, 5.350)"), ((4, 4), "(31.110, 31.110)")])
def test_missing_corner_dummy_fails(tmp_path, capsys, missing, place):
    # every row and column still ends in a dummy, so only the grid shows the gap
    code, output = run(capsys, layouts.array_case(tmp_path / "array.gds", missing=missing))
    assert code == 1
    assert failures(output) == [
        f"structure: FAIL array: the 5 by 5 pnp array does not fill its grid: 1 place empty, the first at {place} um"]


def test_device_outside_the_ring_fails(tmp_path, capsys):
    code, output = run(capsys, layouts.array_case(tmp_path / "array.gds", outsider=True))
    assert code == 1
    assert failures(output)[0] == (
        f"structure: FAIL array: {layouts.DEVICE} at (39.810, 18.230) um is not inside a closed ring")


def test_devices_without_a_ring_fail(tmp_path, capsys):
    code, output = run(capsys, layouts.array_case(tmp_path / "array.gds", guard=False))
    assert code == 1
    assert failures(output) == ["structure: FAIL array: 25 kit devices and no closed ring around them"]


# resistor row

def test_clean_resistor_row_passes(tmp_path, capsys):
    code, output = run(capsys, layouts.resistor_case(tmp_path / "row.gds"))
    assert code == 0, output
    assert "6 devices enclosed (2 dummies), 1 of 1 row and 0 of 0 columns end in dummies" in output


def test_series_nodes_are_signal_nets(tmp_path, capsys):
    # the middle B strips meet only each other, on an unlabelled net, and are no dummies
    code, output = run(capsys, layouts.resistor_case(tmp_path / "row.gds", pattern="DBABBABD"))
    assert code == 0, output
    assert "8 devices enclosed (2 dummies)" in output


@pytest.mark.parametrize("pattern, end, device", [("ABBAD", "left", "(3.000, 8.000)"), ("DABBA", "right", "(10.560, 8.000)")])
def test_resistor_row_without_an_end_dummy_fails(tmp_path, capsys, pattern, end, device):
    code, output = run(capsys, layouts.resistor_case(tmp_path / "row.gds", pattern=pattern))
    assert code == 1
    assert failures(output) == [
        f"structure: FAIL row: resistor row at y 8.000 um does not end in a dummy at its {end} end (device at {device} um)"]


def test_dummy_on_a_signal_net_is_no_dummy(tmp_path, capsys):
    code, output = run(capsys, layouts.resistor_case(tmp_path / "row.gds", dummy_on="sense"))
    assert code == 1
    assert len(failures(output)) == 2 and all("does not end in a dummy" in line for line in failures(output))


# well ties

def test_tap_strip_inside_a_ring_is_a_well_tie(tmp_path, capsys):
    sketch = layouts.Sketch("tie")
    layouts.ring(sketch, 0, 0, 8000, 6000)
    sketch.box("tap", 1500, 2750, 6500, 3250)
    code, output = run(capsys, sketch.write(tmp_path / "tie.gds"))
    assert code == 0, output


def test_tap_strip_outside_every_ring_is_a_broken_ring(tmp_path, capsys):
    sketch = layouts.Sketch("tie")
    layouts.ring(sketch, 0, 0, 8000, 6000)
    sketch.box("tap", 9000, 2750, 14000, 3250)
    code, output = run(capsys, sketch.write(tmp_path / "tie.gds"))
    assert code == 1
    assert failures(output) == ["structure: FAIL tie: tap ring (9.000, 2.750)-(14.000, 3.250) um is not closed"]
