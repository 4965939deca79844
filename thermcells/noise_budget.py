"""VREF's noise with autozero stopped, as a hand sum of its terms from operating points of the kit's models.

Nothing here runs .noise: each term is a textbook formula fed by an op of the block's own subcells at tt and
27 C, and the sum is held against the noise bench by tests/test_noise_budget.py. Flicker of the MOS devices is
left out, so the sum reads low by that share.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

from . import designs, sizing
from .post import BOLTZMANN, CHARGE, ZERO_CELSIUS

TEMP_C = 27.0
BAND_HZ = (10.0, 100e3)
GAMMA = 2 / 3
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_CARD = "sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model"
LOAD_CURRENT_A = 1.4e-6


def pnp_flicker() -> tuple[float, float]:
    """kf and af of the model card that the W3p40L3p40 unit uses."""
    path = sizing.library().parent / "continuous/models_bjt.spice"
    text = path.read_text()
    start = text.find(f".model {PNP_CARD}")
    found = re.search(r"\baf\s*=\s*(\S+)\s+kf\s*=\s*(\S+)", text[start:start + 2000]) if start >= 0 else None
    if not found:
        raise sizing.SizingError(f"no af and kf of {PNP_CARD} in {path}")
    return float(found[2]), float(found[1])


def resistances(block) -> tuple[float, float]:
    """R1 and R2 of the block's resistor array as the kit reads them, at 1.5 uA each."""
    array = block.resistors
    lines = [array.subcircuit().text(), f"X1 a0 a1 b0 b1 0 {array.name}", "Va0 a0 0 0.65", "Vb0 b0 0 0.65",
             "Ia 0 a1 1.5u", "Ib 0 b1 1.5u", ".control", "op", "let r1_ohm = (v(a1) - v(a0)) / 1.5u",
             "let r2_ohm = (v(b1) - v(b0)) / 1.5u", "print r1_ohm r2_ohm", ".endc"]
    text = sizing.run_ngspice(sizing.kit_deck("resistor array", lines))
    return sizing.reading(text, "r1_ohm"), sizing.reading(text, "r2_ohm")


def base_currents(i0: float) -> tuple[float, float]:
    """Base current of one unit at I0 (Q1, Q3) and at I0 / 8 (each unit of Q8)."""
    lines = [f"X1 0 0 e1 {PNP}", f"X8 0 0 e8 {PNP}", f"I1 0 e1 {i0:.6g}", f"I8 0 e8 {i0 / 8:.6g}", ".control", "op",
             f"let ib1 = -@q.x1.q{PNP.lower()}[ib]", f"let ib8 = -@q.x8.q{PNP.lower()}[ib]", "print ib1 ib8", ".endc"]
    text = sizing.run_ngspice(sizing.kit_deck("pnp base currents", lines))
    return sizing.reading(text, "ib1"), sizing.reading(text, "ib8")


def transconductance(devices: list[str], drain: str, gate_volts: str, current: float) -> float:
    """gm of the devices between vdd or ground and `drain`, biased at `current` by a gate search, from a 1 mV step."""
    lines = devices + ["Vdd vdd 0 3.3", f"Vd {drain} 0 {gate_volts}", "Vg g 0 1.5", ".control",
                       "dc Vg 0 3.3 1m", f"meas dc vg when i(vd)={current:.6g} cross=1", "let vg_up = vg + 1m",
                       "set low = $&vg", "set high = $&vg_up", "alter Vg dc = $low", "op", "let i_low = i(vd)",
                       "set i_low = $&i_low", "alter Vg dc = $high", "op",
                       "let gm_s = abs(i(vd) - $i_low) / 1m", "print gm_s", ".endc"]
    return sizing.reading(sizing.run_ngspice(sizing.kit_deck("transconductance", lines)), "gm_s")


def mirror_gm(block, i0: float) -> float:
    """gm of one core branch of the mirror (three units) at I0, its drain 1 V below vdd."""
    mirror = block.mirror.parameters
    stack = getattr(mirror, "stack", 1)
    devices = []
    for unit in range(3):
        for finger in range(mirror.fingers):
            nodes = ["vdd"] + [f"n{unit}_{finger}_{level}" for level in range(1, stack)] + ["d"]
            for level in range(stack):
                devices.append(f"XM{unit}_{finger}_{level} {nodes[level + 1]} g {nodes[level]} vdd "
                               f"sky130_fd_pr__{mirror.kind} w={mirror.w} l={mirror.l}")
    return transconductance(devices, "d", "2.3", i0)


def load_gm(block) -> float:
    """gm of one first-stage load device at its current, diode-connected as in the block."""
    size = block.parameters.load
    devices = [f"XL d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={size.w} l={size.l}"]
    return transconductance(devices, "d", "1.0", -LOAD_CURRENT_A)


def white(density: float, pole: float) -> float:
    low, high = BAND_HZ
    return density * pole * (math.atan(high / pole) - math.atan(low / pole))


def flicker(at_1hz: float, pole: float) -> float:
    low, high = BAND_HZ
    return at_1hz * (math.log(high / low) - 0.5 * math.log((1 + (high / pole) ** 2) / (1 + (low / pole) ** 2)))


def terms(root: Path = Path(".")) -> dict[str, float]:
    """Each term of VREF's noise from 10 Hz to 100 kHz in uVrms, and their sum in quadrature as 'total'."""
    block = designs.blocks(root / "designs")[0]
    p = block.parameters
    kt = BOLTZMANN * (TEMP_C + ZERO_CELSIUS)
    vt = kt / CHARGE
    r1, r2 = resistances(block)
    i0 = vt * math.log(p.pnp.ratio) / r1
    re_ = vt / i0
    gain = (r2 + re_) / r1
    kf, af = pnp_flicker()
    ib1, ib8 = base_currents(i0)
    gm_pair = sizing.pair_transconductances(p.degeneration.units * sizing.narrow_unit_ohm(p.degeneration.length))["gm_main"]
    gm_load, gm_branch = load_gm(block), mirror_gm(block, i0)
    r_filter = p.filter_resistor.units * sizing.narrow_unit_ohm(p.filter_resistor.length)
    units = sizing.filter_units()
    c_filter = p.filter_mim_units * units["mim_f"] + p.filter_mos_units * units["mos_f"]
    pole = 1 / (2 * math.pi * (r2 + re_ + r_filter) * c_filter)
    branch = 4 * kt * GAMMA * gm_branch

    spectra = {
        "r1": white(4 * kt * r1 * gain ** 2, pole),
        "q1_q8_shot": white(2 * 2 * CHARGE * i0 * re_ ** 2 * gain ** 2, pole),
        "amplifier_thermal": white(2 * 4 * kt * GAMMA / gm_pair * (1 + gm_load / gm_pair) * gain ** 2, pole),
        "mirror": white(branch * ((re_ * gain) ** 2 + ((r1 + re_) * gain) ** 2 + (r2 + re_) ** 2), pole),
        "r2_q3_shot": white(4 * kt * r2 + 2 * CHARGE * i0 * re_ ** 2, pole),
        "q1_flicker": flicker(kf * ib1 ** af * re_ ** 2 * gain ** 2, pole),
        "q8_flicker": flicker(8 * kf * ib8 ** af * re_ ** 2 * gain ** 2, pole),
        "q3_flicker": flicker(kf * ib1 ** af * re_ ** 2, pole),
        "filter_resistor": white(4 * kt * r_filter, pole),
    }
    figures = {name: math.sqrt(value) * 1e6 for name, value in spectra.items()}
    figures["total"] = math.sqrt(sum(spectra.values())) * 1e6
    figures["pole_hz"] = pole
    figures["gain"] = gain
    return figures


if __name__ == "__main__":
    for name, value in terms().items():
        print(f"{name} = {value:.4g}")
