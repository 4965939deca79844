"""The stability bench: the core loop's gain, broken at the main pair's inputs, in both states of the gate filter.

signoff runs `python3 -m thermcells.stability` once for each corner, in the project's root.
"""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from . import command, decks, gate_filter, sizing
from .designs import blocks

CONFIGURATIONS = ("tie", "resistor")
FIGURES = ("phase_margin_deg", "gain_margin_db", "crossover_khz", "dc_gain_db")


class StabilityError(RuntimeError):
    """The bench could not give its figure."""


def deck(header: str, netlist: str, checks: decks.Checks, configuration: str) -> str:
    lines = [f"* stability: the core loop's gain broken at the main pair's inputs, gate filter as {configuration}",
             f".include {header}", f".include {netlist}",
             "* gmin 1e-15 for the gate filter's off switches",
             ".options rshunt=1e14 gmin=1e-15", "",
             decks.DUT_RESET, *decks.LOADS, "",
             "* Each input of the main pair takes its DC from its core node through 1 MH. Input A is held at AC",
             "* ground and input B is driven, so the loop's gain is what comes back across the core, v(vbe) - v(r1_top),",
             "* against what went in, -(v(stab_a) - v(stab_b)). At 1 Hz the choke is 6 Mohm against R1's 36 kohm.",
             "* Larger parts cost precision: 1 GH with 1 F, or 1 MH with 1 mF, read a loop of ideal elements 0.6 dB",
             "* high at 100 kHz.",
             "Lbreak_a xdut.stab_a vbe 1Meg", "Lbreak_b xdut.stab_b xdut.r1_top 1Meg",
             "Cbreak_a xdut.stab_a 0 1u", "Cbreak_b xdut.stab_b drive 1u", "Vdrive drive 0 dc 0 ac 1", "",
             ".control", "set retries = 0"]
    lines += decks.solve(checks, "", False, "1m")
    lines += ["let iptat_ua = i(viptat) * 1e6", "print iptat_ua",
              "if $solved = 0 | iptat_ua < 0.3",
              '  echo "stability: the core sits in its zero-current state or the operating point was not solved"',
              "else",
              "  ac dec 40 1 1g",
              "  let loop = (v(vbe) - v(xdut.r1_top)) / v(xdut.stab_b)",
              "  let loop_db = db(loop)", "  let loop_deg = 180 / pi * cph(loop)",
              "  let dc_real = real(loop[0])", "  let dc_gain_db = loop_db[0]", "  let dc_deg = loop_deg[0]",
              "  print dc_real dc_gain_db dc_deg",
              "  meas ac crossover_hz when loop_db=0 fall=1",
              "  meas ac phase_c find loop_deg at=crossover_hz",
              "  meas ac f180 when loop_deg=-180 fall=1",
              "  meas ac gain_180 find loop_db at=f180",
              "  let phase_margin_deg = 180 + phase_c", "  let gain_margin_db = -gain_180",
              "  let crossover_khz = crossover_hz / 1e3",
              "  print phase_margin_deg gain_margin_db crossover_khz",
              "end", ".endc", ".end", ""]
    return "\n".join(lines)


def loop(folder: Path, header: str, netlist: Path, root: Path, configuration: str) -> dict[str, float]:
    """The loop figures of one configuration, checked for the sense of the loop at 1 Hz."""
    text = gate_filter.broken(netlist.read_text())
    if configuration == "resistor":
        text = gate_filter.equivalent(text, gate_filter.PERIOD_S / gate_filter.sample_farad(folder, header, netlist))
    copy = folder / f"stability_{configuration}.spice"
    copy.write_text(text)
    output = command.ngspice(folder, f"stability_{configuration}",
                             deck(header, str(copy), decks.Checks.of(root), configuration), StabilityError)
    return figures(output, configuration)


def figures(output: str, configuration: str) -> dict[str, float]:
    """The loop's figures from a deck's output. A loop of the wrong sense is positive feedback at DC, however its
    margins read, so the loop must come back in phase at 1 Hz."""
    def one(name: str) -> float:
        return command.reading(output, name, StabilityError)

    if one("dc_real") <= 0 or abs(one("dc_deg")) > 20:
        raise StabilityError(f"the {configuration} loop is not negative feedback at 1 Hz: dc_real {one('dc_real'):g}, "
                             f"phase {one('dc_deg'):g} degrees")
    return {figure: one(figure) for figure in FIGURES}


def report(found: dict[str, dict[str, float]]) -> list[str]:
    """Each configuration's figures, then both margins as the lower of the two."""
    lines = [f"{configuration}_{figure} = {values[figure]:.6g}"
             for configuration, values in found.items() for figure in FIGURES]
    return lines + [f"{figure} = {min(values[figure] for values in found.values()):.6g}"
                     for figure in ("phase_margin_deg", "gain_margin_db")]


def run(folder: Path, header: str, netlist_path: Path, root: Path) -> str:
    found = {configuration: loop(folder, header, netlist_path, root, configuration) for configuration in CONFIGURATIONS}
    lines = report(found)
    side = blocks(root / "designs")[0].parameters.compensation_side
    lines.append(f"crossover_hand_khz = {sizing.crossover_hand_hz(side) / 1e3:.6g}")
    return "\n".join(lines)


def main() -> int:
    return command.main("stability", run, (StabilityError, gate_filter.GateFilterError, sizing.SizingError, OSError,
                                           subprocess.TimeoutExpired))


if __name__ == "__main__":
    sys.exit(main())
