"""The tempco_mc and psrr decks' own arithmetic on ideal stand-in blocks, and the committed decks against their writer."""

import math
from pathlib import Path

import pytest

from test_dc_benches import BOW, bow, figure, stand_in
from thermcells import decks, sizing

ROOT = Path(__file__).resolve().parents[1]
HOLDS = ("hold_a", "hold_b")


def run(name: str, lines: list[str]) -> str:
    deck = (ROOT / "benches" / name).read_text()
    title, body = deck.split("\n", 1)
    return sizing.run_ngspice("\n".join([title, ".param vdd=3.3", *lines, body]))


def nulled(vref: str = BOW, offset: str = "2m", iptat: str = "1u") -> str:
    """tempco_mc on a stand-in whose main inputs differ by `offset` less the hold nodes' difference over 50."""
    deck = (ROOT / "benches/tempco_mc.sp").read_text()
    gap = f"-({offset}) + (v(hold_a) - v(hold_b)) / 50"
    return run("tempco_mc.sp", [stand_in(deck, vref, iptat, gap, floating=HOLDS)])


def test_tempco_mc_nulls_the_offset_and_takes_the_box_over_its_grid():
    text = nulled()
    values = [bow(temp) for temp in decks.COARSE_GRID if temp != 27]
    expected = (max(values) - min(values)) / (bow(27) * 165) * 1e6
    assert figure(text, "vref_tc_ppm") == pytest.approx(expected, rel=1e-4)
    # 2 mV of offset times 50 at the hold nodes, less the 1/1900 that the source's DC gain leaves
    assert figure(text, "null_27_mv") == pytest.approx(100 * (1 - 50 / 1e5), rel=1e-3)
    assert figure(text, "null_gap_max_uv") < 1.1
    assert figure(text, "dc_unsolved") == 0


@pytest.mark.parametrize("slope", [3e-5, -3e-5])
def test_tempco_mc_of_a_slope_either_way(slope):
    text = nulled(vref=f"1.2 + {slope} * (temper - 27)")
    assert figure(text, "vref_tc_ppm") == pytest.approx(abs(slope) / 1.2 * 1e6, rel=1e-4)


def test_an_offset_beyond_the_nulling_range_is_never_solved():
    # the hold nodes reach 0.5 V each way, 20 mV at the main input with this stand-in's gain of 50
    text = nulled(offset="(temper > 60 && temper < 70) ? 21m : 2m")
    assert figure(text, "dc_unsolved") == 1
    assert figure(text, "vref_tc_ppm") is None


@pytest.mark.parametrize("left, solved", [("29u", True), ("31u", False)])
def test_a_gap_the_source_cannot_move_is_held_to_30_uv(left, solved):
    deck = (ROOT / "benches/tempco_mc.sp").read_text()
    gap = f"(temper > 60 && temper < 70) ? -{left} : -2m + (v(hold_a) - v(hold_b)) / 50"
    text = run("tempco_mc.sp", [stand_in(deck, BOW, "1u", gap, floating=HOLDS)])
    assert (figure(text, "vref_tc_ppm") is not None) == solved
    assert figure(text, "dc_unsolved") == (0 if solved else 1)


@pytest.mark.parametrize("floor, shown", [(0.29e-6, False), (0.31e-6, True)])
def test_tempco_mc_withholds_the_figure_in_the_zero_current_state(floor, shown):
    text = nulled(iptat=f"temper > 100 ? {floor} : 1u")
    assert (figure(text, "vref_tc_ppm") is not None) == shown


def psrr(ripple: float, iptat: str = "1u") -> str:
    deck = (ROOT / "benches/psrr.sp").read_text()
    return run("psrr.sp", [stand_in(deck, f"1.2 + {ripple} * (v(vdd) - 3.3)", iptat)])


@pytest.mark.parametrize("ripple", [3.0e-3, 3.3e-3])
def test_psrr_reads_the_ripple_at_vref_either_side_of_50_db(ripple):
    text = psrr(ripple)
    assert figure(text, "psrr_1k_db") == pytest.approx(-20 * math.log10(ripple), abs=0.01)
    assert (figure(text, "psrr_1k_db") >= 50) == (ripple < 3.16e-3)


def test_psrr_withholds_the_figure_in_the_zero_current_state():
    assert figure(psrr(3e-3, iptat="0.29u"), "psrr_1k_db") is None


def test_committed_decks_are_the_writer_output():
    for name, text in decks.written(ROOT).items():
        assert (ROOT / "benches" / name).read_text() == text, name


def test_the_filter_check_scales_with_r_f():
    # 7 units of 20 um: 1.03 Mohm, 1.2 mV under the 1 Gohm load, so three times that and 10 mV
    assert decks.filter_drop_limit(ROOT) == "14m"
