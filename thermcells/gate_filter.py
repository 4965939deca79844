"""Netlist copies of the block for the gate filter's benches: the switched paths as resistors, and the loop broken."""

from __future__ import annotations

import re
import subprocess
from pathlib import Path

from .autozero import CLOCK_S

# one sample a normal period of 22 clocks
PERIOD_S = 22 * CLOCK_S
BLOCK = "ptat_ref"
# driven and filtered node of each path, by the letter in its devices' names
PATHS = {"G": ("g", "gf"), "C": ("cas", "casf")}
# the main pair's inputs on the pair cell's instance, and what the broken loop calls them
MAIN_INPUTS = ("vbe", "r1_top")
BROKEN_INPUTS = ("stab_a", "stab_b")


class GateFilterError(RuntimeError):
    """A netlist that does not hold the devices that a copy must change."""


def cards(netlist: str) -> list[str]:
    """The netlist's cards, with continuation lines joined."""
    joined: list[str] = []
    for line in netlist.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def block_span(lines: list[str]) -> tuple[int, int]:
    """First and last card of the block's own subcircuit."""
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{BLOCK}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise GateFilterError(f"the netlist has no subcircuit {BLOCK}")
    end = next((index for index in range(start, len(lines)) if re.match(r"\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise GateFilterError(f"the subcircuit {BLOCK} has no .ends")
    return start, end


def take(lines: list[str], start: int, end: int, names: list[str]) -> dict[str, int]:
    """The index of each named instance inside the block, which must each be there once."""
    found: dict[str, list[int]] = {name.lower(): [] for name in names}
    for index in range(start, end):
        words = lines[index].split()
        if words and words[0].lower() in found:
            found[words[0].lower()].append(index)
    wrong = [name for name, places in found.items() if len(places) != 1]
    if wrong:
        raise GateFilterError(f"the block holds {', '.join(f'{name} {len(found[name])} times' for name in wrong)}, "
                              f"not once each")
    return {name: places[0] for name, places in found.items()}


def equivalent(netlist: str, ohm: float) -> str:
    """The netlist with each switched path as a resistor of `ohm` from its driven to its filtered node, C_s on the
    driven node, and the tie open. The paths' dummies stay, since they only load their nodes."""
    lines = cards(netlist)
    start, end = block_span(lines)
    names = [f"XMG{path}{number}" for path in PATHS for number in (1, 2)] + [f"XRJ{path}" for path in PATHS]
    found = take(lines, start, end, names)
    for index in found.values():
        lines[index] = "* " + lines[index]
    added = []
    for path, (driven, filtered) in PATHS.items():
        added += [f"REQ{path} {driven} {filtered} {ohm:.6g}", f"RSAMPLE{path} {driven} s_{driven} 1"]
    lines[end:end] = ["* switched paths as their equivalent resistors, the tie open"] + added
    return "\n".join(lines) + "\n"


def broken(netlist: str) -> str:
    """The netlist with the main pair's inputs on nodes of their own, so that a bench can break the loop there."""
    lines = cards(netlist)
    start, end = block_span(lines)
    index = take(lines, start, end, ["Xpairs"])["xpairs"]
    words = lines[index].split()
    if tuple(words[1:3]) != MAIN_INPUTS:
        raise GateFilterError(f"the pair cell's first inputs are {words[1:3]}, not {list(MAIN_INPUTS)}")
    lines[index] = " ".join([words[0], *BROKEN_INPUTS, *words[3:]])
    return "\n".join(lines) + "\n"


def sample_farad(folder: Path, header: str, netlist: Path) -> float:
    """C_s at the corner of `header`, from the block's sample cell at 1 kHz."""
    lines = cards(netlist.read_text())
    start, end = block_span(lines)
    index = take(lines, start, end, ["Xsample_g"])["xsample_g"]
    cell = lines[index].split()[-1]
    deck = [f"* sample capacitor {cell}", f".include {header}", f".include {netlist}",
            f"Xs top 0 0 {cell}", "Vs top 0 dc 0 ac 1", ".control", "ac lin 1 1k 1k",
            "let sample_f = imag(-i(vs)) / (2 * pi * 1k)", "print sample_f", ".endc", ".end", ""]
    (folder / "sample.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "sample.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    (folder / "sample.log").write_text(output)
    found = re.findall(r"(?m)^sample_f\s*=\s*(\S+)", output)
    if done.returncode != 0 or len(found) != 1:
        raise GateFilterError(f"ngspice gave no sample capacitance: {output[-400:]}")
    farad = float(found[0])
    if not 0.05e-12 < farad < 5e-12:
        raise GateFilterError(f"the sample capacitor reads {farad:.3g} F, which is no switched capacitor of this block")
    return farad
