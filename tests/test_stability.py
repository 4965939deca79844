import cmath
import math

import pytest

from thermcells import command, decks, gate_filter, stability
from thermcells.kit import SPICE_INIT

# A loop of ideal elements with a known gain: the pair as a transconductance into 1 pF with 10 Gohm, two equal
# poles after it, and R1's top falling by K volts per volt of their output, so T = K Gm R / ((1 + s R C)
# (1 + s tau)^2) in the deck's sense.
GM, CAP, LEAK, K = 1e-6, 1e-12, 1e10, 1.0


def netlist(tau: float) -> str:
    return "\n".join([
        ".subckt stand_pair a b out", "Gpair out 0 a b 1e-6", "Cpair out 0 1p", "Rpair out 0 1e10", ".ends",
        ".subckt ptat_ref vdd vss vref iptat vbe rst fast phi1 phi2 xfer fs1 fs2 tie",
        "Xpairs vbe r1_top g stand_pair", "Vq1 vbe vss 0.7",
        "Eone g1 vss g vss 1", f"Rone g1 p1 1k", f"Cone p1 vss {tau / 1e3:.6g}",
        "Etwo g2 vss p1 vss 1", f"Rtwo g2 p2 1k", f"Ctwo p2 vss {tau / 1e3:.6g}",
        f"Br1 r1_top vss V = 0.7 - {K} * v(p2)",
        "Vraw vraw vss 1.2", "Rfilter vraw vref 1", "Iiptat vdd iptat 1u", ".ends", ""])


def gain(frequency: float, tau: float) -> complex:
    s = 2j * math.pi * frequency
    return K * GM * LEAK / ((1 + s * LEAK * CAP) * (1 + s * tau) ** 2)


def bisect(function, low: float, high: float) -> float:
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return low


def hand(tau: float) -> dict[str, float]:
    crossover = bisect(lambda f: abs(gain(f, tau)) - 1, 1.0, 1e9)
    # phase falls from 0 past -180 once; unwrap through the three poles
    def phase(f):
        s = 2j * math.pi * f
        return -math.degrees(math.atan((s * LEAK * CAP).imag) + 2 * math.atan((s * tau).imag))
    f180 = bisect(lambda f: phase(f) + 180, 1.0, 1e9)
    return {"phase_margin_deg": 180 + phase(crossover), "gain_margin_db": -20 * math.log10(abs(gain(f180, tau))),
            "crossover_khz": crossover / 1e3}


@pytest.mark.parametrize("pole_khz", [100.0, 300.0])
def test_margins_match_a_loop_of_known_gain(tmp_path, pole_khz):
    tau = 1 / (2 * math.pi * pole_khz * 1e3)
    (tmp_path / "header.spice").write_text(".param vdd=3.3\n")
    (tmp_path / ".spiceinit").write_text(SPICE_INIT)
    (tmp_path / "block.spice").write_text(gate_filter.broken(netlist(tau)))
    checks = decks.Checks(["vbe", "vref", "xdut.r1_top"], "14m")
    text = stability.deck(str(tmp_path / "header.spice"), str(tmp_path / "block.spice"), checks, "tie")
    found = stability.figures(command.ngspice(tmp_path, "stand", text, stability.StabilityError), "tie")
    expected = hand(tau)
    assert found["phase_margin_deg"] == pytest.approx(expected["phase_margin_deg"], abs=1.0)
    assert found["gain_margin_db"] == pytest.approx(expected["gain_margin_db"], abs=0.3)
    assert found["crossover_khz"] == pytest.approx(expected["crossover_khz"], rel=0.02)
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(K * GM * LEAK), abs=0.5)


def test_hand_loop_has_the_margins_it_should():
    # with the two poles at the integrator's crossover, 3 poles give a margin well under 45 degrees
    tau = 1 / (2 * math.pi * GM * K / (2 * math.pi * CAP))
    assert hand(tau)["phase_margin_deg"] < 45


def output(dc_real: float = 1e4, dc_deg: float = -3.0, margin: float = 50.0) -> str:
    return (f"dc_real = {dc_real}\ndc_deg = {dc_deg}\ndc_gain_db = 80\nphase_margin_deg = {margin}\n"
            f"gain_margin_db = 12\ncrossover_khz = 200\n")


@pytest.mark.parametrize("text, message", [
    (output(dc_real=-1e4), "not negative feedback"),
    (output(dc_deg=179.0), "not negative feedback"),
    (output().replace("gain_margin_db = 12\n", ""), "0 values of gain_margin_db"),
    (output() + "phase_margin_deg = 51\n", "2 values of phase_margin_deg"),
])
def test_a_loop_of_the_wrong_sense_or_a_missing_figure_fails(text, message):
    with pytest.raises(stability.StabilityError, match=message):
        stability.figures(text, "tie")


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        stability.figures(output().replace("= 12", "= twelve"), "tie")


@pytest.mark.parametrize("tie, resistor", [(50.0, 44.9), (44.9, 50.0)])
def test_the_margins_are_the_lower_configuration_in_either_order(tie, resistor):
    values = {"phase_margin_deg": 0.0, "gain_margin_db": 0.0, "crossover_khz": 200.0, "dc_gain_db": 80.0}
    found = {"tie": dict(values, phase_margin_deg=tie, gain_margin_db=tie / 5),
             "resistor": dict(values, phase_margin_deg=resistor, gain_margin_db=resistor / 5)}
    lines = stability.report(found)
    assert "phase_margin_deg = 44.9" in lines and "gain_margin_db = 8.98" in lines
