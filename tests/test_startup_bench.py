"""The start-up bench's and the loop check's own arithmetic: settling time, offset source, gap ratios."""

import math
from pathlib import Path

import pytest

from thermcells import loop_check, startup

NETLIST = """.subckt other a b
Xpairs a b cell
.ends other
.subckt ptat_ref vdd vss vref iptat vbe rst fast phi1 phi2 xfer
Xpairs vbe r1_top da db tail hold_a hold_b diff_pair
Xaux vbe aux_in aux_cell
.ends ptat_ref
"""


def exponential(tau_us: float, start: float, final: float, stop_us: float = 1000.0, step_us: float = 0.5):
    times = [index * step_us * 1e-6 for index in range(int(stop_us / step_us) + 1)]
    return times, [final + (start - final) * math.exp(-time / (tau_us * 1e-6)) for time in times]


def test_settling_of_an_exponential_against_its_formula():
    """1.2 V from 0 with a 40 us time constant leaves the 0.5 % band at 40 ln(200) = 211.9 us."""
    times, values = exponential(40.0, 0.0, 1.2)
    assert startup.settling_us(times, values) == pytest.approx(40 * math.log(200), abs=0.5)
    # from above the sense is the same
    times, values = exponential(40.0, 2.4, 1.2)
    assert startup.settling_us(times, values) == pytest.approx(40 * math.log(200), abs=0.5)


def test_a_point_just_inside_and_just_past_the_band():
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    assert startup.settling_us(times, [1.0, 1.2 * 1.0049, 1.2, 1.2, 1.2]) == pytest.approx(0.0)
    assert startup.settling_us(times, [1.0, 1.2 * 1.0051, 1.2, 1.2, 1.2]) == pytest.approx(1.0)
    assert startup.settling_us(times, [1.0, 1.2 * 0.9951, 1.2, 1.2, 1.2]) == pytest.approx(0.0)
    assert startup.settling_us(times, [1.0, 1.2 * 0.9949, 1.2, 1.2, 1.2]) == pytest.approx(1.0)


def test_the_last_excursion_counts_not_the_first():
    times = [index * 1e-6 for index in range(8)]
    values = [0.0, 1.2, 1.2, 1.3, 1.2, 1.2, 1.2, 1.2]
    assert startup.settling_us(times, values) == pytest.approx(3.0)
    values = [0.0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2]
    assert startup.settling_us(times, values) == pytest.approx(0.0)


@pytest.mark.parametrize("values", [
    [0.0, 0.5, 0.8, 1.0, 1.1, 1.2],            # still moving at the end
    [0.0, 1.2, 1.2, float("nan"), 1.2, 1.2],   # not a number
    [0.0, 1.2, 1.2, 1.2, 1.2, -1.0],           # ends below 0 V
    [0.0],                                     # one point
])
def test_a_wave_that_gives_no_figure_fails(values):
    times = [index * 1e-6 for index in range(len(values))]
    with pytest.raises(startup.StartupError):
        startup.settling_us(times, values)


def test_a_garbled_or_short_wave_file_fails(tmp_path):
    path = tmp_path / "vref.txt"
    path.write_text(" 0.0  1.0\n 1e-6 garbled\n")
    with pytest.raises(startup.StartupError, match="not a time and a value"):
        startup.wave(path)
    path.write_text(" 0.0\n")
    with pytest.raises(startup.StartupError):
        startup.wave(path)


def test_the_offset_source_sits_at_the_main_pairs_first_input_only():
    text = startup.with_offset(NETLIST, "Vbench_offset bench_ga vbe dc 3.01m")
    assert "Xpairs bench_ga r1_top da db" in text
    assert "Xpairs a b cell" in text              # another cell's instance of the same name is left alone
    assert "Xaux vbe aux_in aux_cell" in text      # the auxiliary amplifier still sees Q1's emitter
    block = text[text.index(".subckt ptat_ref"):]
    assert block.index("Vbench_offset bench_ga vbe dc 3.01m") < block.index(".ends ptat_ref")


@pytest.mark.parametrize("netlist", [NETLIST.replace("Xpairs vbe", "Xpairs other"),
                                     NETLIST.replace("Xpairs vbe r1_top", "Xmain vbe r1_top"),
                                     NETLIST.replace(".subckt ptat_ref", ".subckt renamed")])
def test_a_netlist_without_the_main_pair_fails(netlist):
    with pytest.raises(startup.StartupError):
        startup.with_offset(netlist, "Vbench_offset bench_ga vbe dc 0m")


@pytest.mark.parametrize("text", ["", "iptat_ua = 1.0\niptat_ua = 1.1\n", "iptat_ua = garbled\n"])
def test_a_missing_doubled_or_garbled_reading_fails(text):
    with pytest.raises(startup.StartupError):
        startup.reading(text, "iptat_ua")


def test_loop_ratios_and_their_worst_against_the_formula():
    g = 0.4
    plain = [20e-6, 25e-6, 18e-6, 22e-6, 21e-6]
    exact = [400e-6 * (1 - g) ** n for n in range(5)]
    stepped = [a + b for a, b in zip(exact, plain)]
    assert loop_check.ratios(stepped, plain) == pytest.approx([0.6, 0.36, 0.216, 0.1296])
    assert loop_check.worst_pct(loop_check.ratios(stepped, plain), g) == pytest.approx(0.0, abs=1e-9)


def test_the_worst_period_is_picked_in_either_order():
    g = 0.5
    assert loop_check.worst_pct([0.5 * 1.21, 0.25 * 1.05], g) == pytest.approx(21.0)
    assert loop_check.worst_pct([0.5 * 1.05, 0.25 * 1.21], g) == pytest.approx(21.0)
    assert loop_check.worst_pct([0.5 * 0.79, 0.25], g) == pytest.approx(21.0)
    assert loop_check.worst_pct([0.5 * 1.19, 0.25], g) == pytest.approx(19.0)


def test_a_g_twice_as_large_or_a_loop_of_the_wrong_sense_fails_the_row():
    """A factor of 2 on g, or a correction of the wrong sign, is far past 20 %."""
    measured = [(1 - 0.4) ** n for n in range(1, 5)]
    assert loop_check.worst_pct(measured, 0.8) > 20
    assert loop_check.worst_pct(measured, 0.2) > 20
    assert loop_check.worst_pct([1.4 ** n for n in range(1, 5)], 0.4) > 20


@pytest.mark.parametrize("g", [0.0, 2.0, -0.1, float("nan")])
def test_a_g_with_no_converging_loop_fails(g):
    with pytest.raises(loop_check.LoopCheckError):
        loop_check.worst_pct([0.5], g)


def test_a_step_that_did_not_reach_the_input_fails():
    with pytest.raises(loop_check.LoopCheckError, match="first phi1"):
        loop_check.ratios([21e-6, 20e-6], [20e-6, 20e-6])


@pytest.mark.parametrize("text", ["", "gap_0 = 1e-4\n", "gap_0 = 1e-4\ngap_1 = x\ngap_2 = 1\ngap_3 = 1\ngap_4 = 1\n"])
def test_missing_or_garbled_gaps_fail(text):
    with pytest.raises(loop_check.LoopCheckError):
        loop_check.gaps(text)


def test_the_offset_circuit_is_taken_without_control_or_comments(tmp_path):
    lines = startup.circuit(Path(__file__).resolve().parents[1])
    assert any(line.startswith("Xdut ") for line in lines)
    assert not any(line.startswith(("*", ".control", "tran", "meas")) for line in lines)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/offset.sp").write_text("* no control\nXdut a b ptat_ref\n.end\n")
    with pytest.raises(startup.StartupError, match="no control section"):
        startup.circuit(tmp_path)
