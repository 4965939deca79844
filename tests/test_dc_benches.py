"""The temperature deck's own arithmetic, on a stand-in block whose VREF, IPTAT and supply current are known."""

import re
from pathlib import Path

import pytest

from thermcells import sizing

ROOT = Path(__file__).resolve().parents[1]
LISTED = re.compile(r"\bv\(xdut\.([\w.]+)\)")


def probed(deck: str) -> list[str]:
    """Inner nodes whose voltage a deck reads, as names inside the block (xresistors.a_1 for xdut.xresistors.a_1)."""
    names = set(LISTED.findall(deck))
    for line in re.findall(r"(?m)^\s*foreach node (.+)$", deck):
        names |= {word[len("xdut."):] for word in line.split() if word.startswith("xdut.")}
    return sorted(names)


def stand_in(deck: str, vref: str, iptat: str, gap: str = "0", floating: tuple[str, ...] = ()) -> str:
    """A ptat_ref of ideal elements: VREF and IPTAT as given, every probed node tied to 1 V, 3.4 uA to vss.

    Nodes in `floating` are left to the bench, with 1 Gohm to vss; `gap` may read them.
    """
    inner = [name for name in probed(deck) if "." not in name]
    nested = sorted(name.split(".")[1] for name in probed(deck) if name.startswith("xresistors."))
    lines = [".subckt stand_resistors vss"] + [f"R{node} {node} vss 1k" for node in nested] + [".ends"]

    # the start-up's sink, as a diode of level-1 NMOS fed 100 nA, under the device name that the deck probes
    lines += [".model stand_n nmos level=1", ".subckt stand_sink vdd vss",
              "Msky130_fd_pr__nfet_g5v0d10v5 d d vss vss stand_n w=1u l=1u", "Ifeed vdd d 100n", ".ends"]

    lines += [".subckt ptat_ref vdd vss vref iptat vbe rst fast phi1 phi2 xfer fs1 fs2 tie", "Xmsk vdd vss stand_sink"]
    lines += [f"V{node} {node} vss 1" for node in inner if node not in ("vraw", "r1_top", *floating)]
    lines += [f"R{node} {node} vss 1G" for node in floating]
    lines += [f"Bvraw vraw vss V = {vref}", "Rfilter vraw vref 1", "Vq1 vbe vss 0.7",
              f"Br1 r1_top vss V = 0.7 + ({gap})", f"Bip vdd iptat I = {iptat}", "Rload vdd vss 1Meg",
              "Xresistors vss stand_resistors", ".ends"]
    return "\n".join(lines)


def run(vref: str = "1.2", iptat: str = "1u", gap: str = "0") -> str:
    deck = (ROOT / "benches/dc_temperature.sp").read_text()
    title, body = deck.split("\n", 1)
    # the kit's PNP mismatch coefficient, which the deck reads for its hand figures
    kit = ".param sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 1.662e-02"
    return sizing.run_ngspice("\n".join([title, ".param vdd=3.3", kit, stand_in(deck, vref, iptat, gap), body]))


def figure(text: str, name: str) -> float | None:
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    assert len(found) <= 1
    return float(found[0]) if found else None


BOW = "1.2 + 2e-5 * (temper - 27) - 4e-7 * (temper - 27)**2"


def bow(temp: float) -> float:
    return 1.2 + 2e-5 * (temp - 27) - 4e-7 * (temp - 27) ** 2


def test_tempco_is_the_box_over_the_grid_against_27_c():
    text = run(vref=BOW)
    values = [bow(temp) for temp in range(-40, 126, 5)]
    expected = (max(values) - min(values)) / (bow(27) * 165) * 1e6
    assert figure(text, "vref_tc_ppm") == pytest.approx(expected, rel=1e-4)
    assert figure(text, "dc_retries") == 0
    # the bow's maximum on the grid is at 50 C and its minimum at -40 C; the stand-in's VREF - VBE3 is 0.2 V
    assert figure(text, "tc_per_pct") == pytest.approx(1e4 * 0.2 * 90 / (300.15 * 1.2 * 165), rel=1e-3)


@pytest.mark.parametrize("slope", [3e-5, -3e-5])
def test_tempco_of_a_slope_either_way(slope):
    text = run(vref=f"1.2 + {slope} * (temper - 27)")
    assert figure(text, "vref_tc_ppm") == pytest.approx(abs(slope) * 165 / (1.2 * 165) * 1e6, rel=1e-4)
    assert figure(text, "tc_per_pct") == pytest.approx(1e4 * 0.2 / (300.15 * 1.2), rel=1e-3)


@pytest.mark.parametrize("floor, shown", [(0.29e-6, False), (0.31e-6, True)])
def test_zero_current_state_withholds_the_figure(floor, shown):
    iptat = f"temper > 100 ? {floor} : 1u"
    text = run(iptat=iptat)
    for name in ("vref_tc_ppm", "idd_ua", "startup_na"):
        assert (figure(text, name) is not None) == shown, name
    assert figure(text, "iptat_min_ua") == pytest.approx(floor * 1e6, rel=1e-3)


def test_an_open_loop_point_is_never_solved():
    text = run(gap="(temper > 60 && temper < 70) ? 1.1m : 0")
    assert figure(text, "dc_unsolved") == 1
    assert figure(text, "dc_retries") == 3
    assert figure(text, "vref_tc_ppm") is None


def test_supply_is_the_largest_current_over_the_sweep():
    text = run(iptat="1u * (temper + 273.15) / 300.15")
    assert figure(text, "idd_ua") == pytest.approx(3.3 + 0.1 + (125 + 273.15) / 300.15, rel=1e-4)
    assert figure(text, "startup_na") == pytest.approx(100, rel=1e-4)
    assert figure(text, "idd_27_ua") == pytest.approx(3.3 + 0.1 + 1.0, rel=1e-4)
    falling = run(iptat="1u * 300.15 / (temper + 273.15)")
    assert figure(falling, "idd_ua") == pytest.approx(3.3 + 0.1 + 300.15 / (-40 + 273.15), rel=1e-4)
