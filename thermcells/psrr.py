"""The psrr bench: VREF against a small signal on vdd, with the gate filter tied and as its equivalent resistors.

signoff runs `python3 -m thermcells.psrr` once for each corner, in the project's root.
"""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from . import command, gate_filter

CONFIGURATIONS = ("tie", "resistor")
FIGURES = ("psrr_100_db", "psrr_1k_db", "psrr_10k_db")


class PsrrError(RuntimeError):
    """The bench could not give its figure."""


def deck(header: str, netlist: str, text: str, configuration: str) -> str:
    """The committed deck, benches/psrr.sp, with the corner and the netlist included."""
    title, *rest = text.splitlines()
    return "\n".join([f"{title}, gate filter as {configuration}", f".include {header}", f".include {netlist}", *rest])


def figures(output: str) -> dict[str, float]:
    return {figure: command.reading(output, figure, PsrrError) for figure in FIGURES}


def lowest(found: dict[str, dict[str, float]]) -> list[str]:
    """Each configuration's figures, then psrr_1k_db as the lower of the two."""
    lines = [f"{configuration}_{figure} = {values[figure]:.6g}"
             for configuration, values in found.items() for figure in FIGURES]
    return lines + [f"psrr_1k_db = {min(values['psrr_1k_db'] for values in found.values()):.6g}"]


def run(folder: Path, header: str, netlist_path: Path, root: Path) -> str:
    text = (root / "benches/psrr.sp").read_text()
    found = {}
    for configuration in CONFIGURATIONS:
        netlist = netlist_path
        if configuration == "resistor":
            ohm = gate_filter.PERIOD_S / gate_filter.sample_farad(folder, header, netlist_path)
            netlist = folder / "psrr_resistor.spice"
            netlist.write_text(gate_filter.equivalent(netlist_path.read_text(), ohm))
        output = command.ngspice(folder, f"psrr_{configuration}", deck(header, str(netlist), text, configuration),
                                 PsrrError)
        found[configuration] = figures(output)
    return "\n".join(lowest(found))


def main() -> int:
    return command.main("psrr", run, (PsrrError, gate_filter.GateFilterError, OSError, subprocess.TimeoutExpired))


if __name__ == "__main__":
    sys.exit(main())
