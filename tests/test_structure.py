import pytest

from cases import structure_layouts as layouts
from thermcells import structure

CLEAN_RING = ("structure: pass ring: 1 ring closed, 1 device enclosed (0 dummies), 0 of 0 rows and 0 of 0 columns "
              "end in dummies, 0 of 0 groups centred\n")
NO_DEVICE = "has no kit device, so there is nothing to enclose or match"


def run(capsys, *paths):
    code = structure.main([str(path) for path in paths])
    return code, capsys.readouterr().out


def failures(output: str) -> list[str]:
    return [line for line in output.splitlines() if line.startswith("structure: FAIL ")]


# rings

def test_clean_ring_passes(tmp_path, capsys):
    code, output = run(capsys, layouts.ring_case(tmp_path / "ring.gds"))
    assert code == 0
    assert output == CLEAN_RING


def test_ring_without_a_device_fails(tmp_path, capsys):
    code, output = run(capsys, layouts.ring_case(tmp_path / "ring.gds", sample=False))
    assert code == 1
    assert failures(output) == [f"structure: FAIL ring: {NO_DEVICE}"]


def test_one_grid_gap_in_the_tap_is_not_closed(tmp_path, capsys):
    code, output = run(capsys, layouts.ring_case(tmp_path / "gap.gds", split=5, split_layers=("tap",)))
    assert code == 1
    assert failures(output) == [
        "structure: FAIL ring: tap ring (0.000, 0.000)-(8.000, 6.000) um is not closed",
        "structure: FAIL ring: 1 kit device and no closed ring around them"]


def test_one_grid_overlap_closes_the_ring(tmp_path, capsys):
    code, output = run(capsys, layouts.ring_case(tmp_path / "overlap.gds", split=-5, split_layers=("tap", "li", "met1")))
    assert code == 0, output


@pytest.mark.parametrize("layer, words", [("met1", "metal 1 over the ring"), ("li", "li over the ring")])
def test_one_grid_gap_in_the_wiring_fails(tmp_path, capsys, layer, words):
    code, output = run(capsys, layouts.ring_case(tmp_path / "gap.gds", split=5, split_layers=(layer,)))
    assert code == 1
    assert len(failures(output)) == 1
    assert words in output and "is not closed" in output


def test_smallest_ring_is_closed(tmp_path, capsys):
    # 1 um inside and 0.5 um wide, the least the guard ring primitive draws, with no room for a device
    code, output = run(capsys, layouts.ring_case(tmp_path / "small.gds", outer=(2000, 2000), sample=False))
    assert failures(output) == [f"structure: FAIL ring: {NO_DEVICE}"]


@pytest.mark.parametrize("outer, sample", [((8000, 6000), True), ((2000, 2000), False)])
@pytest.mark.parametrize("bare", [("licon",), ("mcon",), ("licon", "mcon")])
def test_side_without_cuts_fails(tmp_path, capsys, outer, sample, bare):
    code, output = run(capsys, layouts.ring_case(tmp_path / "bare.gds", outer=outer, sample=sample, bare=bare))
    assert code == 1
    ring_failures = [line for line in failures(output) if NO_DEVICE not in line]
    assert len(ring_failures) == len(bare)
    for layer in bare:
        assert f"{layer} cuts do not run all round the ring" in output


# The cuts are grown by CUT_REACH_NM (0.25 um) to find a gap, so 0.49 um between two cuts still closes the
# row and one missing cut (0.51 um of licon, 0.55 um of mcon at the kit's pitch) opens it.
@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_gap_just_inside_the_reach_passes(tmp_path, capsys, layer):
    code, output = run(capsys, layouts.ring_case(tmp_path / "gap.gds", gap=(layer, 490)))
    assert code == 0, output


@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_one_missing_cut_fails(tmp_path, capsys, layer):
    pitch = layouts.CUT_PITCH[layer]
    code, output = run(capsys, layouts.ring_case(tmp_path / "gap.gds", gap=(layer, 2 * pitch - layouts.CUT)))
    assert code == 1
    assert failures(output) == [f"structure: FAIL ring: {layer} cuts do not run all round the ring (0.000, 0.000)-(8.000, 6.000) um"]


# wells and implants

def test_nwell_ring_on_its_well_passes(tmp_path, capsys):
    code, output = run(capsys, layouts.ring_case(tmp_path / "ring.gds", style="nwell"))
    assert code == 0, output


@pytest.mark.parametrize("well, where", [("none", "(0.000, 0.000)-(8.000, 6.000)"), ("part", "(0.000, 3.000)-(8.000, 6.000)")])
def test_nwell_ring_off_its_well_fails(tmp_path, capsys, well, where):
    code, output = run(capsys, layouts.ring_case(tmp_path / "ring.gds", style="nwell", well=well))
    assert code == 1
    assert failures(output)[0].startswith(
        f"structure: FAIL ring: n-tap ring (0.000, 0.000)-(8.000, 6.000) um lies off N-well over {where} um")


def test_ring_without_an_implant_fails(tmp_path, capsys):
    sketch = layouts.Sketch("bare")
    layouts.ring(sketch, 0, 0, 8000, 6000)
    sketch.layout.clear_layer(sketch.layout.layer(*layouts.LAYERS["psdm"]))
    layouts.lone_finger(sketch, 4000, 3000)
    code, output = run(capsys, sketch.write(tmp_path / "bare.gds"))
    assert failures(output) == [
        "structure: FAIL bare: ring (0.000, 0.000)-(8.000, 6.000) um has no tap implant, so its style is unknown"]


def test_p_tap_ring_on_nwell_fails(tmp_path, capsys):
    sketch = layouts.Sketch("ring")
    layouts.ring(sketch, 0, 0, 8000, 6000)
    sketch.box("nwell", 7000, 0, 9000, 6000)
    layouts.lone_finger(sketch, 4000, 3000)
    code, output = run(capsys, sketch.write(tmp_path / "ring.gds"))
    assert failures(output) == [
        "structure: FAIL ring: p-tap ring (0.000, 0.000)-(8.000, 6.000) um lies on N-well over (7.000, 0.000)-(8.000, 6.000) um"]


# well ties and rings inside rings

def test_tied_box_inside_a_ring_is_a_well_tie(tmp_path, capsys):
    code, output = run(capsys, layouts.tie_case(tmp_path / "tie.gds"))
    assert code == 0, output


def test_untied_box_inside_a_ring_fails(tmp_path, capsys):
    code, output = run(capsys, layouts.tie_case(tmp_path / "tie.gds", tied=False))
    assert failures(output) == [
        "structure: FAIL tie: well tie (1.500, 1.750)-(10.500, 2.250) um is not on the net of the ring around it"]


def test_tap_that_is_no_box_is_no_well_tie(tmp_path, capsys):
    code, output = run(capsys, layouts.tie_case(tmp_path / "tie.gds", shape="L"))
    assert failures(output) == [
        "structure: FAIL tie: tap (1.500, 1.750)-(10.500, 3.500) um inside a ring is no box, so it is a broken ring and not a well tie"]


def test_tap_strip_outside_every_ring_is_a_broken_ring(tmp_path, capsys):
    code, output = run(capsys, layouts.tie_case(tmp_path / "tie.gds", inside=False))
    assert failures(output) == ["structure: FAIL tie: tap ring (13.000, 1.750)-(20.000, 2.250) um is not closed"]


def test_closed_ring_inside_a_ring_passes(tmp_path, capsys):
    code, output = run(capsys, layouts.nested_case(tmp_path / "nested.gds", split=0))
    assert code == 0, output
    assert "2 rings closed, 1 device enclosed" in output


def test_broken_ring_inside_a_ring_is_no_well_tie(tmp_path, capsys):
    # split by 2 um in tap, li and metal 1, the inner ring is one open piece inside the outer one
    code, output = run(capsys, layouts.nested_case(tmp_path / "nested.gds"))
    assert code == 1
    assert failures(output)[0] == (
        "structure: FAIL nested: tap (3.000, 3.000)-(11.000, 9.000) um inside a ring is no box, so it is a broken ring "
        "and not a well tie")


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
    assert failures(output) == [f"structure: FAIL wires: {NO_DEVICE}"]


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
    assert "25 devices enclosed (16 dummies), 5 of 5 rows and 5 of 5 columns end in dummies, 2 of 2 groups centred" in output


def test_floating_emitters_fail(tmp_path, capsys):
    # a dummy must sit on a tapped net; an emitter tied to nothing is no dummy that the check can accept
    code, output = run(capsys, layouts.array_case(tmp_path / "array.gds", dummy="floating"))
    assert code == 1
    assert len(failures(output)) == 16
    assert failures(output)[0] == ("structure: FAIL array: the emitter of the dummy at (5.350, 5.350) um floats, "
                                   "where it must be on a signal net or on a tapped one")


@pytest.mark.parametrize("missing, line, end, device", [
    ((0, 2), "row at y 18.230 um", "left", "(11.790, 18.230)"),
    ((4, 2), "row at y 18.230 um", "right", "(24.670, 18.230)"),
    ((2, 0), "column at x 18.230 um", "bottom", "(18.230, 11.790)"),
    ((2, 4), "column at x 18.230 um", "top", "(18.230, 24.670)"),
])
def test_missing_end_dummy_fails(tmp_path, capsys, missing, line, end, device):
    code, output = run(capsys, layouts.array_case(tmp_path / "array.gds", missing=missing))
    assert code == 1
    found = failures(output)
    assert f"structure: FAIL array: pnp {line} does not end in a dummy at its {end} end (device at {device} um)" in found
    assert any("does not fill its grid: 1 place empty" in reason for reason in found)


@pytest.mark.parametrize("missing, place", [((0, 0), "(5.350, 5.350)"), ((4, 4), "(31.110, 31.110)")])
def test_missing_corner_dummy_fails(tmp_path, capsys, missing, place):
    # every row and column still ends in a dummy, so the grid and the pitch show the gap
    code, output = run(capsys, layouts.array_case(tmp_path / "array.gds", missing=missing))
    assert code == 1
    found = failures(output)
    assert found[0] == f"structure: FAIL array: the 5 by 5 pnp array does not fill its grid: 1 place empty, the first at {place} um"
    assert all("does not end in a dummy" not in reason for reason in found)


def test_unit_off_the_middle_fails(tmp_path, capsys):
    # Q1 one place up from the middle moves both centroids, so each group is reported
    code, output = run(capsys, layouts.array_case(tmp_path / "array.gds", unit=(2, 3)))
    assert code == 1
    assert failures(output) == [
        "structure: FAIL array: the 1 pnp unit on e1 (the first at (18.230, 24.670) um) centre on (18.230, 24.670) um, "
        "not on the centre of their array at (18.230, 18.230) um",
        "structure: FAIL array: the 8 pnp units on e8 (the first at (11.790, 11.790) um) centre on (18.230, 17.425) um, "
        "not on the centre of their array at (18.230, 18.230) um"]


def test_dummy_of_another_size_fails(tmp_path, capsys):
    code, output = run(capsys, layouts.array_case(tmp_path / "array.gds", small=(0, 2)))
    assert code == 1
    assert failures(output) == [
        "structure: FAIL array: dummy at (5.350, 18.230) um is drawn 6.330 by 6.330 um, where the units of its group "
        "are 6.430 by 6.430 um"]


def test_device_outside_the_ring_fails(tmp_path, capsys):
    code, output = run(capsys, layouts.array_case(tmp_path / "array.gds", outsider=True))
    assert code == 1
    assert failures(output)[0] == (
        f"structure: FAIL array: {layouts.DEVICE} at (39.810, 18.230) um is not inside a closed ring")


def test_devices_without_a_ring_fail(tmp_path, capsys):
    code, output = run(capsys, layouts.array_case(tmp_path / "array.gds", guard=False))
    assert code == 1
    assert failures(output)[0] == "structure: FAIL array: 25 kit devices and no closed ring around them"


# resistor row

def test_clean_resistor_row_passes(tmp_path, capsys):
    code, output = run(capsys, layouts.resistor_case(tmp_path / "row.gds"))
    assert code == 0, output
    assert "6 devices enclosed (2 dummies), 1 of 1 row and 0 of 0 columns end in dummies, 2 of 2 groups centred" in output


def test_series_nodes_are_signal_nets(tmp_path, capsys):
    # the middle B strips meet only each other, on an unlabelled net, and are no dummies
    code, output = run(capsys, layouts.resistor_case(tmp_path / "row.gds", pattern="DBABBABD"))
    assert code == 0, output
    assert "8 devices enclosed (2 dummies)" in output and "2 of 2 groups centred" in output


@pytest.mark.parametrize("pattern, end, device", [("ABBAD", "left", "(3.000, 8.000)"), ("DABBA", "right", "(10.560, 8.000)")])
def test_resistor_row_without_an_end_dummy_fails(tmp_path, capsys, pattern, end, device):
    code, output = run(capsys, layouts.resistor_case(tmp_path / "row.gds", pattern=pattern))
    assert code == 1
    assert failures(output)[0] == (
        f"structure: FAIL row: resistor row at y 8.000 um does not end in a dummy at its {end} end (device at {device} um)")


def test_dummy_on_a_signal_net_is_no_dummy(tmp_path, capsys):
    code, output = run(capsys, layouts.resistor_case(tmp_path / "row.gds", dummy_on="sense"))
    assert code == 1
    assert sum("does not end in a dummy" in line for line in failures(output)) == 2


def test_sorted_resistor_row_fails(tmp_path, capsys):
    # DAABBBBD keeps every unit, their count and their size, but neither resistor is centred
    code, output = run(capsys, layouts.resistor_case(tmp_path / "row.gds", pattern="DAABBBBD"))
    assert code == 1
    assert failures(output) == [
        "structure: FAIL row: the 2 resistor units on a0, a1 (the first at (4.890, 8.000) um) centre on (5.835, 8.000) um, "
        "not on the centre of their array at (9.615, 8.000) um",
        "structure: FAIL row: the 4 resistor units on b0, b1 (the first at (8.670, 8.000) um) centre on (11.505, 8.000) um, "
        "not on the centre of their array at (9.615, 8.000) um"]


# resistor rows, R1 in pairs of units in parallel

ROWS = "DBAABBD/DBBAABD/DBAABBD/DBBAABD"


def test_clean_resistor_rows_with_parallel_pairs_pass(tmp_path, capsys):
    # each inner node of A meets four units, and the pairs still count as one resistor
    code, output = run(capsys, layouts.resistor_rows_case(tmp_path / "rows.gds", ROWS, {"A": 2}))
    assert code == 0, output
    assert output == ("structure: pass rows: 1 ring closed, 28 devices enclosed (8 dummies), 4 of 4 rows and 0 of 0 "
                      "columns end in dummies, 2 of 2 groups centred\n")


def test_sorted_resistor_rows_fail_as_whole_resistors(tmp_path, capsys):
    code, output = run(capsys, layouts.resistor_rows_case(tmp_path / "rows.gds", "DAABBBD/" * 3 + "DAABBBD", {"A": 2}))
    assert code == 1
    assert failures(output) == [
        "structure: FAIL rows: the 8 resistor units on a0, a1 (the first at (4.890, 8.000) um) centre on (5.835, 32.000) um, "
        "not on the centre of their array at (8.670, 32.000) um",
        "structure: FAIL rows: the 12 resistor units on b0, b1 (the first at (8.670, 8.000) um) centre on (10.560, 32.000) um, "
        "not on the centre of their array at (8.670, 32.000) um"]


def test_short_unit_of_a_pair_fails(tmp_path, capsys):
    code, output = run(capsys, layouts.resistor_rows_case(tmp_path / "rows.gds", ROWS, {"A": 2}, short=9))
    assert code == 1
    assert failures(output) == [
        "structure: FAIL rows: resistor at (6.780, 40.000) um is drawn 1.410 by 5.900 um, where the units of its group "
        "are 1.410 by 6.000 um"]


def test_inner_row_without_its_end_dummy_fails(tmp_path, capsys):
    code, output = run(capsys, layouts.resistor_rows_case(tmp_path / "rows.gds", "DBAABBD/DBBAABC/DBAABBD/DBBAABD",
                                                          {"A": 2}))
    assert code == 1
    assert failures(output)[0] == ("structure: FAIL rows: resistor row at y 40.000 um does not end in a dummy at its "
                                   "right end (device at (14.340, 40.000) um)")


def test_short_resistor_unit_fails(tmp_path, capsys):
    code, output = run(capsys, layouts.resistor_case(tmp_path / "row.gds", pattern="DBABBABD", short=3))
    assert code == 1
    assert failures(output) == [
        "structure: FAIL row: resistor at (8.670, 8.000) um is drawn 1.410 by 5.900 um, where the units of its group "
        "are 1.410 by 6.000 um"]
