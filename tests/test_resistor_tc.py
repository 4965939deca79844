"""The resistor TC study's model copy, model header and arithmetic, without running the block."""

from pathlib import Path

import pytest

from thermcells import resistor_tc, sizing
from thermcells.resistor_tc import StudyError


@pytest.fixture(scope="module")
def kit_text() -> str:
    return (resistor_tc.kit() / "continuous/models_resistors.spice").read_text()


def body_lines(text: str) -> list[str]:
    start, end = resistor_tc.subcircuit_span(text)
    lines = text[start:end].splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("rbody t1 t2 resbody"))
    return lines[first:first + 2]


# reading the card

def test_card_is_read_as_the_sizing_reads_it(kit_text):
    assert resistor_tc.card_coefficients(kit_text) == sizing.card_coefficients()


@pytest.mark.parametrize("old, new", [
    (".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25\n", ""),
    ("tc2 = 2.7e-6 tnom = 25", "tc2 = 2.7e-6x tnom = 25"),
    ("tc2 = 2.7e-6 tnom = 25", "tc2 = 2.7e-6"),
    ("tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs"),
    ("tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "tc1 = {(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}"),
    (".model resbody r tc1", ".model resbody r tc1 = -2e-3 tc2 = 0 tnom = 25\n.model resbody r tc1"),
])
def test_garbled_or_missing_card_fails(kit_text, old, new):
    assert kit_text.count(old) == 1
    with pytest.raises(StudyError):
        resistor_tc.tempered(kit_text.replace(old, new))


def test_missing_subcircuit_or_body_fails(kit_text):
    with pytest.raises(StudyError):
        resistor_tc.tempered(kit_text.replace(".subckt  sky130_fd_pr__res_xhigh_po ", ".subckt  other_po "))
    with pytest.raises(StudyError):
        resistor_tc.tempered(kit_text.replace("rbody t1 t2 resbody r = {", "rbody t1 t2 resbody r = "))


# writing the copy

def test_coefficient_lands_on_the_body_expression(kit_text):
    tc1, tc2, tnom = sizing.card_coefficients()
    factor = f"(1 + ({tc1}) * (temper - {tnom}) + ({tc2}) * (temper - {tnom})**2)"
    kit_body, copy_body = body_lines(kit_text), body_lines(resistor_tc.tempered(kit_text))

    assert copy_body[0] == kit_body[0].replace("r = {", "r = {(", 1)
    assert copy_body[1] == kit_body[1][:kit_body[1].rindex("}")] + f") * {factor}}}"
    assert "temper - 25" in copy_body[1]


def test_only_the_body_changes(kit_text):
    kit_lines, copy_lines = kit_text.splitlines(), resistor_tc.tempered(kit_text).splitlines()
    assert len(copy_lines) == len(kit_lines)
    changed = [kit for kit, copy in zip(kit_lines, copy_lines) if kit != copy]
    assert changed == body_lines(kit_text)
    heads = [line for line in copy_lines if line.startswith(("rend1 r0 t1 reshead", "rend2 t2 r1 reshead"))]
    assert len(heads) == 2 and all(line in kit_lines for line in heads)


# model header

def test_header_follows_the_corner_and_holds_one_resistor_file(tmp_path):
    copy = tmp_path / "models_resistors_tc.spice"
    copy.write_text("")
    corner = {"name": "ss_cold_low", "process": "ss", "vdd": 3.0, "temp": -40, "res": "high", "cap": "high"}
    text = resistor_tc.header(corner, copy)
    for name in ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "corners/ss.spice",
                 "corners/ss/specialized_cells", "rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin"):
        assert name in text
    assert f".include {copy}" in text
    assert "models_resistors.spice" not in text
    assert "parameters_res_nom" not in text and "res_typical" not in text


@pytest.mark.parametrize("change", [{"process": "nokit"}, {"res": "medium"}])
def test_header_of_an_unknown_corner_fails(tmp_path, change):
    corner = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27} | change
    with pytest.raises(StudyError):
        resistor_tc.header(corner, tmp_path / "models_resistors_tc.spice")


def test_block_deck_without_its_anchor_fails():
    with pytest.raises(StudyError):
        resistor_tc.block_deck({"name": "tt", "vdd": 3.3, "temp": 27}, "m.spice", "b.spice", "* title\n.end\n")


# figures

@pytest.mark.parametrize("k", [9.5, 10.25])
def test_level_k_levels_vref_from_either_side(k):
    vbe, vr1 = (0.80, 0.50), (0.045, 0.075)
    vref = tuple(base + k * drop for base, drop in zip(vbe, vr1))
    assert resistor_tc.level_k(k, vref, vr1) == pytest.approx(10.0)


def unit_text(values: list[float], tc1: float | None = None) -> str:
    lines = [f"unit_ohm = {value}" for value in values]
    return "\n".join(lines + ([f"card_tc1 = {tc1}"] if tc1 is not None else [])) + "\n"


@pytest.mark.parametrize("error_pct, misses", [(0.49, 0), (0.51, 1), (-0.51, 1)])
def test_unit_check_limit(error_pct, misses):
    tc1 = -2.5e-3
    formula = [9000 * (1 + tc1 * (temp - 25)) / (1 + tc1 * 2) for temp in resistor_tc.UNIT_TEMPS]
    copy = [formula[0], 9000, formula[2] * (1 + error_pct / 100)]
    rows = resistor_tc.unit_figures(unit_text([9000, 9000, 9000]), unit_text(copy, tc1), "0", "25")
    assert rows[2]["copy_error_pct"] == pytest.approx(error_pct, abs=1e-6)
    assert len(resistor_tc.misses({}, {"tt": rows})) == misses


@pytest.mark.parametrize("drift_pct, misses", [(0.49, 0), (0.51, 1), (-0.51, 1)])
def test_kit_must_read_flat(drift_pct, misses):
    kit = [9000 * (1 + drift_pct / 100), 9000, 9000]
    copy = [9000, 9000, 9000]
    rows = resistor_tc.unit_figures(unit_text(kit), unit_text(copy, 0.0), "0", "25")
    assert len(resistor_tc.misses({}, {"tt": rows})) == misses


def test_unit_check_without_its_readings_fails():
    with pytest.raises(StudyError):
        resistor_tc.unit_figures(unit_text([9000, 9000]), unit_text([9000, 9000, 9000], -2.5e-3), "0", "25")
    with pytest.raises(StudyError):
        resistor_tc.unit_figures(unit_text([9000] * 3), unit_text([9000] * 3), "0", "25")


def test_unsolved_block_run_is_a_miss():
    figures = resistor_tc.block_figures("dc_retries = 3\ndc_unsolved = 1\niptat_min_ua = 0.7\n", 9.75)
    assert figures["vref_tc_ppm"] is None and figures["k_level"] is None
    assert len(resistor_tc.misses({("tt", "card"): figures}, {})) == 1


def test_block_k_counts_r1_pairs_as_half_units():
    root = Path(__file__).resolve().parents[1]
    # R1 is 16 units as 8 pairs in parallel, joined in series, so it equals 4 units, and K = 39 / 4
    assert resistor_tc.block_k(root) == pytest.approx(9.75)
