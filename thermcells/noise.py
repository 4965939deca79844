"""The noise bench: .noise of VREF in reset, with the thermal noise that ngspice leaves out of res_xhigh_po bodies.

signoff runs `python3 -m thermcells.noise` once for each corner, in the project's root, and reads the figures
that it prints. The netlist under test is copied with a noise injector beside every res_xhigh_po instance.
"""

from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

from . import command, decks
from .gate_filter import cards

KIT_RESISTOR = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?$", re.IGNORECASE)
FIGURES = ("vref_noise_reset_uvrms", "vref_noise_uvrms")


class NoiseError(RuntimeError):
    """The bench could not give its figure."""


def body_ohm(width: str, length: str) -> str:
    """The kit's own body resistance of a res_xhigh_po strip, as an expression of its sheet and edge parameters."""
    return (f"{{sw_sky130_fd_pr__res_xhigh_po_rs*({length}-0.0592)"
            f"/({width}-0.056+2*sw_polycd-0.0672*max(0.69-{width},0))}}")


def with_body_noise(netlist: str) -> tuple[str, int]:
    """The netlist with, beside each res_xhigh_po instance, a current source across its ends that carries the
    thermal noise of an ideal resistor equal to its body. The ideal resistor sits across a 0 V source, so it
    carries no DC current, and the F source copies its noise current."""
    out, count = [], 0
    for card in cards(netlist):
        out.append(card)
        words = card.split()
        if not words or words[0][0] not in "Xx":
            continue
        cell = next((index for index, word in enumerate(words[1:], 1) if KIT_RESISTOR.match(word)), None)
        if cell is None:
            continue
        if cell < 4:
            raise NoiseError(f"a res_xhigh_po instance without its three terminals: {card[:120]}")
        match = KIT_RESISTOR.match(words[cell])
        parameters = dict(word.lower().split("=", 1) for word in words[cell + 1:] if "=" in word)
        width = f"{match[1]}.{match[2]}" if match[1] else parameters.get("w")
        length = parameters.get("l")
        if not width or not length:
            raise NoiseError(f"a res_xhigh_po instance without its w or l: {card[:120]}")
        count += 1
        name = f"nz{count}"
        out += [f"V{name} {name} 0 0", f"R{name} {name} 0 {body_ohm(width, length)}",
                f"F{name} {words[1]} {words[2]} V{name} 1"]
    return "\n".join(out) + "\n", count


def deck(header: str, netlist: str, checks: decks.Checks) -> str:
    lines = ["* noise: VREF from 10 Hz to 100 kHz, the block in reset, filter in, outputs loaded",
             f".include {header}", f".include {netlist}", "* gmin 1e-15 for the gate filter's off switches",
             ".options rshunt=1e14 gmin=1e-15", "",
             decks.DUT_RESET, "Vdd vdd 0 dc {vdd} ac 1", *decks.LOADS[1:], "",
             ".control", "set retries = 0"]
    lines += decks.solve(checks, "", False, "1m")
    lines += ["let iptat_ua = i(viptat) * 1e6", "let dc_retries = $retries", "print iptat_ua dc_retries",
              "if $solved = 0 | iptat_ua < 0.3",
              '  echo "noise: the core sits in its zero-current state or the operating point was not solved"',
              "else",
              "  noise v(vref) vdd dec 20 10 100k",
              "  let vref_noise_reset_uvrms = onoise_total * 1e6",
              "  let vref_noise_uvrms = vref_noise_reset_uvrms",
              "  print vref_noise_reset_uvrms vref_noise_uvrms",
              "end", ".endc", ".end", ""]
    return "\n".join(lines)


def run(folder: Path, header: str, netlist_path: Path, root: Path) -> str:
    text, count = with_body_noise(netlist_path.read_text())
    if count == 0:
        raise NoiseError(f"{netlist_path} holds no res_xhigh_po instance, so no body noise was added")
    copy = folder / "noise_netlist.spice"
    copy.write_text(text)
    (folder / "noise.sp").write_text(deck(header, str(copy), decks.Checks.of(root)))
    done = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    output = done.stdout + done.stderr
    (folder / "noise.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)", output):
        raise NoiseError(f"ngspice failed on the noise deck: {output[-400:]}")
    found = {name: re.findall(rf"(?m)^{name}\s*=\s*(\S+)", output) for name in FIGURES}
    if any(len(values) != 1 for values in found.values()):
        raise NoiseError(f"the noise deck printed {found}, not one value of each figure")
    return "\n".join(f"{name} = {values[0]}" for name, values in found.items()) + f"\nresistors_with_noise = {count}"


def main() -> int:
    return command.main("noise", run, (NoiseError, OSError, subprocess.TimeoutExpired))


if __name__ == "__main__":
    sys.exit(main())
