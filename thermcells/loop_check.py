"""The autozero loop's check by hand: an offset step at the main input against (1 - g)^n."""

from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

from . import autozero, command, startup
from .startup import StartupError, circuit, with_offset

# Large enough to stand well above the loop's own residual of some tens of uV, which the difference removes,
# and small enough that the amplifier's integration in phi2 stays inside its output range.
STEP_MV = 0.25
PERIODS = 4
# The step comes with the first phi1 after this time, the fifth normal period's, once what acquisition left
# has mostly gone: a loop that still integrates a millivolt swings its output over most of its range, and
# the two runs would then no longer differ by the step's own error alone.
STEP_AFTER_US = 1000.0
STOP_US = 2000.0


class LoopCheckError(RuntimeError):
    """The bench could not give its figure."""


def window(name: str, start: str, end: str) -> list[str]:
    """ngspice's meas takes no expressions, so each window's ends pass through variables."""
    return [f"let {name}_from = {start}", f"let {name}_to = {end}", f'set {name}_from = "$&{name}_from"',
            f'set {name}_to = "$&{name}_to"', f"meas tran {name} avg gap from=${name}_from to=${name}_to"]


def deck(header: str, netlist: Path, root: Path) -> str:
    """The offset bench's circuit with the main input's gap measured in the phi1 that the step comes with and
    after each of the next PERIODS xfers."""
    lines = ["* loop_check: the offset bench's circuit, the gaps after each normal period",
             f".include {header}", f".include {netlist}", *circuit(root), ".control", "set xtrtol=7",
             f"tran 1u {STOP_US:g}u 0 5u uic", "let gap = v(vbe) - v(xdut.r1_top)",
             f"meas tran t_step when v(phi1)=v(half) rise=1 td={STEP_AFTER_US:g}u", "let start = t_step",
             'set start = "$&start"', "meas tran t_phi2 when v(phi2)=v(half) rise=1 td=$start"]
    lines += window("gap_0", "t_step + 10u", "t_phi2 - 10u")
    for n in range(1, PERIODS + 1):
        lines.append(f"meas tran t_xfer_{n} when v(xfer)=v(half) fall={n} td=$start")
        lines += window(f"gap_{n}", f"t_xfer_{n} + 1u", f"t_xfer_{n} + 9u")
    lines += [f"meas tran iptat_end find i(viptat) at={STOP_US:g}u", "let iptat_ua = iptat_end * 1e6",
              "print iptat_ua", ".endc", ".end", ""]
    return "\n".join(lines)


def gaps(output: str) -> list[float]:
    values = []
    for n in range(PERIODS + 1):
        found = re.findall(rf"(?m)^gap_{n}\s*=\s*(\S+)", output)
        if len(found) != 1:
            raise LoopCheckError(f"ngspice printed {found or 'no value'} for gap_{n}, not one")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise LoopCheckError(f"gap_{n} = {found[0]} is not a number") from None
    return values


def ratios(stepped: list[float], plain: list[float]) -> list[float]:
    """e(n) / e(0) from the gaps of the run with the step and of the run without it."""
    if len(stepped) != len(plain) or len(stepped) < 2:
        raise LoopCheckError(f"{len(stepped)} and {len(plain)} gaps, not two equal lists")
    errors = [a - b for a, b in zip(stepped, plain)]
    if not all(math.isfinite(value) for value in errors):
        raise LoopCheckError("a gap that is not a number")
    if abs(errors[0]) < 0.5 * STEP_MV * 1e-3:
        raise LoopCheckError(f"the step left {errors[0] * 1e6:.1f} uV at the main input in the first phi1, "
                             f"not about {STEP_MV * 1e3:g} uV")
    return [value / errors[0] for value in errors[1:]]


def worst_pct(measured: list[float], g: float) -> float:
    """The largest relative difference, in percent, between e(n) / e(0) and (1 - g)^n."""
    if not 0 < g < 2:
        raise LoopCheckError(f"g = {g} gives no converging loop to check against")
    if not measured:
        raise LoopCheckError("no periods to check")
    return max(abs(value / (1 - g) ** n - 1) * 100 for n, value in enumerate(measured, 1))


def loop_g(netlist: Path, corner_name: str) -> float:
    corner = next((corner for corner in autozero.corners() if corner["name"] == corner_name), None)
    if corner is None:
        raise LoopCheckError(f"no corner {corner_name} in the limits file")
    return autozero.g_of(autozero.read(corner, netlist, corner["temp"]), autozero.capacitors(
        corner, autozero.block_parameters(Path("designs/ptat_ref.toml").read_text())))


def simulate(folder: Path, header: str, netlist_text: str, root: Path) -> dict[str, list[float]]:
    found = {}
    for name, step_mv in (("step", STEP_MV), ("plain", 0.0)):
        place = folder / f"loop_check_{name}"
        place.mkdir(parents=True, exist_ok=True)
        # a latch: 1 mA into 1 nF from the phi1 edge, so the step rises within 1 us and then holds
        source = "\n".join([f"Blatch 0 bench_latch I = 1m * (v(phi1) > 1.5 && time > {STEP_AFTER_US:g}u)",
                            "Clatch bench_latch 0 1n",
                            f"Bbench_offset bench_ga vbe V = {step_mv}m * min(v(bench_latch), 1)"])
        text = with_offset(netlist_text, source)
        (place / "netlist.spice").write_text(text)
        found[name] = gaps(startup.simulate(place, deck(header, place / "netlist.spice", root)))
    return found


def run(folder: Path, header: str, netlist: Path, root: Path) -> str:
    g = loop_g(netlist, os.environ["SIGNOFF_CORNER"])
    found = simulate(folder, header, netlist.read_text(), root)
    measured = ratios(found["step"], found["plain"])
    lines = [f"loop_g_model = {g:.4f}"]
    lines += [f"loop_ratio_{n} = {value:.4f}" for n, value in enumerate(measured, 1)]
    lines += [f"loop_g_measured = {1 - measured[-1] ** (1 / len(measured)) if measured[-1] > 0 else float('nan'):.4f}",
              f"loop_hand_err_pct = {worst_pct(measured, g):.2f}"]
    return "\n".join(lines)


def main() -> int:
    return command.main("loop_check", run, (LoopCheckError, StartupError, autozero.LoopError, OSError))


if __name__ == "__main__":
    sys.exit(main())
