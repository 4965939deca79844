"""The autozero loop as a sampled system, with its figures read from the block's netlist at each corner."""

from __future__ import annotations

import atexit
import math
import shutil
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit, resistor_tc
from .blocks import PtatRef, PtatRefParameters

CLOCK_S = 10e-6
NULL_CLOCKS = 9
ACQUISITION_NULL_CLOCKS = 3
G_LEAST, G_MOST = 0.35, 0.5
# g moves by 0.864 and 1.187 times its tt value at ss_cold_low and ff_hot_high, so 0.415 at tt leaves equal
# margins, as ratios, to both ends of the window
G_TARGET = 0.415
ACQUISITION_G_MOST = 1.5
SELF_ZERO_TEMP_C = 125.0
SELF_ZERO_MOST_UV = 3.0
STEP_V = 10e-3
NOISE_HZ = 100e3
# C_x is read at the hold level, where it sits in operation
INTEGRATION_V = 1.0
BOLTZMANN = 1.380649e-23


class LoopError(RuntimeError):
    """A loop figure that ngspice did not give, or a loop of the wrong sense."""


@dataclass(frozen=True)
class Readings:
    """Small-signal figures of the block at one corner."""
    de_dh: float
    ga: float
    ga_boost: float
    ga_null: float
    current_noise: float
    temp_c: float


@dataclass(frozen=True)
class Capacitors:
    hold: float
    transfer: float
    integration: float
    self_zero: float


def block_parameters(text: str):
    """The block's parameter set from the text of its designs/ file."""
    table = dict(tomllib.loads(text)["block"])
    table.pop("kind")
    return PtatRefParameters.from_table(table)


def block_netlist(parameters) -> Path:
    """The block's netlist, subcells included, in a folder that is removed when the process ends."""
    folder = tempfile.mkdtemp(prefix="thermcells-autozero-")
    atexit.register(shutil.rmtree, folder, ignore_errors=True)
    path = Path(folder) / "ptat_ref.spice"
    path.write_text(PtatRef(parameters).netlist() + "\n")
    return path


def corners(limits: Path = Path("signoff/ptat_ref.limits.toml")) -> list[dict]:
    found = tomllib.loads(limits.read_text()).get("corner", [])
    if not found:
        raise LoopError(f"no corners in {limits}")
    return found


def header(corner: dict) -> str:
    return resistor_tc.header(corner, resistor_tc.kit() / "continuous/models_resistors.spice")


def readings_deck(corner: dict, netlist: Path, temp_c: float) -> str:
    """The block with its hold nodes, self-zero node and auxiliary output held by sources, in phi2.

    Sources hold hold_a, hold_b and ca on nbias and ao on the buffered copy of hold_a, where they sit in
    operation. A step on hold_a moves the main input error e, which gives de/dh, and the change of the
    current into ao with e gives Ga. A step on ca gives the auxiliary nulling transconductance. fast then
    gives the boosted Ga, and with phi2 low (the auxiliary inputs both on Q1's emitter) the current noise
    into ao at 100 kHz gives the amplifier's white noise.
    """
    lines = [f"* autozero loop readings at {corner['name']}", header(corner), f".include {netlist}",
             f".param vdd={corner['vdd']}", f".temp {temp_c}", ".options rshunt=1e14 gmin=1e-15",
             "Xdut vdd 0 vref iptat vbe rst fast phi1 phi2 xfer 0 0 vdd ptat_ref", "Vdd vdd 0 {vdd}", "Cload vref 0 2p",
             "Rload vref 0 1G", "Viptat iptat 0 1.0", "Vrst rst 0 0", "Vfast fast 0 0", "Vphi1 phi1 0 0",
             "Vphi2 phi2 0 {vdd}", "Vxfer xfer 0 0",
             "Eha ha 0 xdut.nbias 0 1", "Vha xdut.hold_a ha dc 0 ac 1", "Ehb xdut.hold_b 0 xdut.nbias 0 1",
             "Eca ca 0 xdut.nbias 0 1", "Vca xdut.ca ca 0", "Eao ao 0 xdut.buf_a 0 1", "Vao xdut.ao ao 0",
             "Hsense sense 0 Vao 1", ".control",
             "op", "let e0 = v(vbe) - v(xdut.r1_top)", "let i0 = i(vao)", "set e0 = $&e0", "set i0 = $&i0",
             f"alter vha dc = {STEP_V}", "op", "let e1 = v(vbe) - v(xdut.r1_top)",
             "let de_dh = (e1 - $e0) / " + f"{STEP_V}", "let ga = (i(vao) - $i0) / (e1 - $e0)", "print de_dh ga",
             "alter vha dc = 0", f"alter vca dc = {STEP_V}", "op",
             f"let ga_null = (i(vao) - $i0) / {STEP_V}", "print ga_null", "alter vca dc = 0",
             "alter vfast dc = {vdd}", "op", "let e2 = v(vbe) - v(xdut.r1_top)", "let i2 = i(vao)",
             "set e2 = $&e2", "set i2 = $&i2", f"alter vha dc = {STEP_V}", "op",
             "let ga_boost = (i(vao) - $i2) / (v(vbe) - v(xdut.r1_top) - $e2)", "print ga_boost",
             "alter vha dc = 0", "alter vfast dc = 0", "alter vphi2 dc = 0",
             f"noise v(sense) vha lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
             "let current_noise = onoise_spectrum", "print current_noise", ".endc", ".end", ""]
    return "\n".join(lines)


def capacitors_deck(corner: dict, parameters) -> str:
    """Each capacitor of the loop at the corner, from its kit devices at 1 kHz."""
    hold, aux_hold = parameters.hold, parameters.aux_hold
    parts = {"hold": (hold.unit, hold.pattern.count("A")), "transfer": (parameters.transfer_mim_side, 1),
             "self_zero": (aux_hold.unit, aux_hold.pattern.count("A"))}
    mos = parameters.integration_mos
    lines = [f"* autozero loop capacitors at {corner['name']}", header(corner), f".temp {corner['temp']}",
             f"Vdd vdd 0 {corner['vdd']}", f"Vintegration integration 0 dc {INTEGRATION_V} ac 1"]
    lines += [f"Xintegration{index} vdd integration vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={mos.w} l={mos.l}"
              for index in range(parameters.integration_mos_units)]
    for name, (side, units) in parts.items():
        lines += [f"V{name} {name} 0 dc 0 ac 1"]
        lines += [f"X{name}{index} {name} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}" for index in range(units)]
    parts["integration"] = None
    lines += [".control", "ac lin 1 1k 1k"]
    lines += [f"let {name}_f = imag(-i(v{name})) / (2 * pi * 1k)" for name in parts]
    lines += ["print " + " ".join(f"{name}_f" for name in parts), ".endc", ".end", ""]
    return "\n".join(lines)


def one(text: str, name: str) -> float:
    found = kit.printed(text, name)
    if len(found) != 1 or not math.isfinite(found[0]):
        raise LoopError(f"ngspice printed {found or 'no value'} for {name}, not one number")
    return found[0]


def read(corner: dict, netlist: Path, temp_c: float) -> Readings:
    text = kit.run_ngspice(readings_deck(corner, netlist, temp_c))
    return Readings(one(text, "de_dh"), one(text, "ga"), one(text, "ga_boost"), one(text, "ga_null"),
                    one(text, "current_noise"), temp_c)


def capacitors(corner: dict, parameters) -> Capacitors:
    text = kit.run_ngspice(capacitors_deck(corner, parameters))
    return Capacitors(*(one(text, f"{name}_f") for name in ("hold", "transfer", "integration", "self_zero")))


def g_of(readings: Readings, caps: Capacitors, hold: float | None = None) -> float:
    """The fraction of the error one normal period removes, positive for a loop of the right sense:
    g = Ga |de/dh| T2 C_i / ((C_i + C_x) (C_i + C_h)), and e(n + 1) = (1 - g) e(n), which diverges above 2.

    ngspice counts the current of the source on ao as leaving the amplifier, so Ga is positive when the
    amplifier feeds more charge to the transfer capacitors for a larger e, and a loop that removes error has
    de/dh of the other sign.
    """
    hold = caps.hold if hold is None else hold
    share = caps.transfer / (caps.transfer + caps.integration) / (caps.transfer + hold)
    return -readings.ga * readings.de_dh * NULL_CLOCKS * CLOCK_S * share


def acquisition_g(readings: Readings, caps: Capacitors) -> float:
    """In acquisition the transfer switch is closed through phi2, so the amplifier integrates straight onto
    C_h, C_i and C_x with the core loop closed: a continuous loop that removes 1 - exp(-T2 / tau)."""
    rate = -readings.ga_boost * readings.de_dh / (caps.hold + caps.transfer + caps.integration)
    return 1 - math.exp(-ACQUISITION_NULL_CLOCKS * CLOCK_S * rate)


def self_zero_uv(readings: Readings, caps: Capacitors) -> float:
    """The self-zero sample, sqrt(n kT / (C_a A_a)), with n from the white current noise at the output."""
    kt = BOLTZMANN * (readings.temp_c + 273.15)
    excess = readings.current_noise ** 2 / (4 * kt * abs(readings.ga))
    gain = abs(readings.ga / readings.ga_null)
    return 1e6 * math.sqrt(excess * kt / (caps.self_zero * gain))


def errors(g: float, periods: int, start: float = 1.0) -> list[float]:
    """e(n) of the sampled loop for n = 0 .. periods."""
    values = [start]
    for _ in range(periods):
        values.append((1 - g) * values[-1])
    return values


def figures(parameters, netlist: Path, limits: Path = Path("signoff/ptat_ref.limits.toml")) -> dict:
    """g, the tenth-C_h g, the acquisition g and the self-zero sample at every corner."""
    found = {}
    for corner in corners(limits):
        readings, caps = read(corner, netlist, corner["temp"]), capacitors(corner, parameters)
        hot = read(corner, netlist, SELF_ZERO_TEMP_C)
        g = g_of(readings, caps)
        if g <= 0:
            raise LoopError(f"{corner['name']}: the autozero loop adds error (g = {g:.3g}); its sense is wrong")
        found[corner["name"]] = {
            "g": g, "g_tenth": g_of(readings, caps, caps.hold / 10), "g_acquisition": acquisition_g(readings, caps),
            "ga_us": readings.ga * 1e6, "de_dh": readings.de_dh, "aux_null_ratio": abs(readings.ga / readings.ga_null),
            "self_zero_uv": self_zero_uv(hot, caps), "self_zero_ca_pf": caps.self_zero * abs(hot.ga / hot.ga_null) * 1e12,
        }
    return found


def integration_width(parameters, netlist: Path, target: float = G_TARGET) -> float:
    """The width of the C_x devices that puts g at the target at tt, on the 10 nm grid; gate capacitance
    goes with the width at a fixed length."""
    corner = next(corner for corner in corners() if corner["name"] == "tt")
    readings, caps = read(corner, netlist, corner["temp"]), capacitors(corner, parameters)
    base = -readings.ga * readings.de_dh * NULL_CLOCKS * CLOCK_S / (caps.transfer + caps.hold)
    wanted = caps.transfer * (base / target - 1)
    if wanted <= 0:
        raise LoopError(f"g is {base:.3g} with no C_x, under the target {target}; the amplifier is too weak")
    return round(parameters.integration_mos.w * wanted / caps.integration, 2)
