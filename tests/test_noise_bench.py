"""The noise bench's resistor noise: one kit unit reads 4kTR, and the netlist copy fails on what it can't read."""

import math
from pathlib import Path

import pytest

from thermcells import noise, sizing
from thermcells.post import BOLTZMANN, ZERO_CELSIUS

UNIT = "sky130_fd_pr__res_xhigh_po_1p41"


def unit_noise(netlist: str) -> tuple[float, float]:
    """The unit's resistance and its noise at 1 kHz, in nV/rtHz, with the unit fed 1 uA and its far end on ground."""
    deck = sizing.kit_deck("one unit", [netlist, "Xtop a 0 holder", "Ia 0 a dc 1u ac 1", ".control", "op",
                                        "let unit_ohm = v(a) / 1u", "print unit_ohm",
                                        "noise v(a) ia lin 1 1k 1k", "setplot noise1",
                                        "let unit_nv = onoise_spectrum * 1e9", "print unit_nv", ".endc"])
    text = sizing.run_ngspice(deck)
    return sizing.reading(text, "unit_ohm"), sizing.reading(text, "unit_nv")


HOLDER = f".subckt holder top bottom\nXR top bottom 0 {UNIT} l=6.06\n.ends holder\n"


def test_one_unit_reads_4ktr_with_the_body_noise_added():
    copy, count = noise.with_body_noise(HOLDER)
    assert count == 1
    ohm, read = unit_noise(copy)
    expected = math.sqrt(4 * BOLTZMANN * (27 + ZERO_CELSIUS) * ohm) * 1e9
    assert read == pytest.approx(expected, rel=0.02)


def test_the_kit_alone_gives_only_the_heads():
    ohm, read = unit_noise(HOLDER)
    assert read < 0.2 * math.sqrt(4 * BOLTZMANN * (27 + ZERO_CELSIUS) * ohm) * 1e9


def test_every_width_and_continuation_lines_are_read():
    netlist = "\n".join([".subckt two a b vss", f"XA a m vss {UNIT}", "+ l=6.06",
                         "XB m b vss sky130_fd_pr__res_xhigh_po w=5.73 l=25.4", ".ends two"])
    copy, count = noise.with_body_noise(netlist)
    assert count == 2
    assert "0.0592)/(1.41-" in copy and "25.4-0.0592)/(5.73-" in copy
    assert "FNZ1 a m VNZ1 1".lower() in copy.lower() and "Fnz2 m b Vnz2 1" in copy


@pytest.mark.parametrize("card", [f"XA a b vss {UNIT}", "XA a b sky130_fd_pr__res_xhigh_po l=3", f"XA a {UNIT} l=2"])
def test_a_resistor_it_cannot_read_fails(card):
    with pytest.raises(noise.NoiseError):
        noise.with_body_noise(card)


def test_a_netlist_without_resistors_fails(tmp_path: Path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ptat_ref a b\nR1 a b 1k\n.ends ptat_ref\n")
    with pytest.raises(noise.NoiseError):
        noise.run(tmp_path, "header.spice", netlist, Path.cwd())
