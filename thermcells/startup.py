"""The start-up bench: VREF's settling from a supply ramp at three offsets of the main input."""

from __future__ import annotations

import math
import re
import subprocess
import sys
from pathlib import Path

from . import command

# The main pair's input offset over mismatch, abs(mean) + 3 sigma of the diff_pair bench's 30 samples at tt
# (primitives page, "Mismatch" table): 3.01 mV.
OFFSET_3SIGMA_MV = 3.01
OFFSETS = {"zero": 0.0, "plus": OFFSET_3SIGMA_MV, "minus": -OFFSET_3SIGMA_MV}
BAND = 0.005
STOP_US = 1800.0
# the core's zero-current state gives no figure
IPTAT_LEAST_UA = 0.3
PAIRS_CARD = re.compile(r"^(Xpairs\s+)(\S+)(\s.*)$", re.IGNORECASE)


class StartupError(RuntimeError):
    """The bench could not give its figure."""


def with_offset(netlist: str, source: str) -> str:
    """The netlist with a source card, from node bench_ga to vbe, in series with the main pair's first input
    inside ptat_ref."""
    out, inside, done = [], False, 0
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == "ptat_ref":
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            out.append(source)
            inside = False
        elif inside:
            match = PAIRS_CARD.match(line)
            if match:
                if match[2].lower() != "vbe":
                    raise StartupError(f"the main pair's first input is {match[2]}, not vbe: {line[:100]}")
                line = f"{match[1]}bench_ga{match[3]}"
                done += 1
        out.append(line)
    if done != 1:
        raise StartupError(f"found {done} main pair instances in ptat_ref, not one")
    return "\n".join(out) + "\n"


def circuit(root: Path) -> list[str]:
    """The offset bench's circuit: every card of benches/offset.sp before its control section, without its
    comments, which speak of its own measurement."""
    lines = (root / "benches/offset.sp").read_text().replace("$ROOT", str(root)).splitlines()
    if ".control" not in lines:
        raise StartupError("benches/offset.sp has no control section")
    return [line for line in lines[:lines.index(".control")] if not line.startswith("*")]


def deck(header: str, netlist: Path, root: Path) -> str:
    lines = ["* startup: VREF from a supply ramp through the start-up sequence and normal periods",
             f".include {header}", f".include {netlist}", *circuit(root), ".control", "set xtrtol=7",
             f"tran 1u {STOP_US:g}u 0 5u uic", "wrdata vref.txt v(vref)",
             f"meas tran iptat_end find i(viptat) at={STOP_US:g}u", "let iptat_ua = iptat_end * 1e6",
             "print iptat_ua", ".endc", ".end", ""]
    return "\n".join(lines)


def settling_us(times: list[float], values: list[float], band: float = BAND) -> float:
    """The last time, in us, at which the wave lies outside band of its final value. A wave that has not
    settled before its last point gives no figure."""
    if len(times) != len(values) or len(times) < 2:
        raise StartupError(f"a wave of {len(times)} times and {len(values)} values")
    if not all(math.isfinite(value) for value in values):
        raise StartupError("the wave holds a value that is not a number")
    final = values[-1]
    if final <= 0:
        raise StartupError(f"VREF ends at {final} V")
    outside = [index for index, value in enumerate(values) if abs(value - final) > band * final]
    if not outside:
        return 0.0
    if outside[-1] >= len(values) - 2:
        raise StartupError(f"VREF is still outside {100 * band:g} % of its last value at the end of the run")
    return times[outside[-1]] * 1e6


def wave(path: Path) -> tuple[list[float], list[float]]:
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise StartupError(f"{path}:{number}: not a time and a value: {line[:80]}") from None
        times.append(time)
        values.append(value)
    return times, values


def reading(output: str, name: str) -> float:
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", output)
    if len(found) != 1:
        raise StartupError(f"ngspice printed {found or 'no value'} for {name}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise StartupError(f"{name} = {found[0]} is not a number") from None


def simulate(place: Path, deck_text: str, iptat_least_ua: float = IPTAT_LEAST_UA) -> str:
    """Run one deck in its own folder, one after another, since signoff gives a command bench one core, and
    return what ngspice printed. A failed run, or a core left in its zero-current state, gives no output."""
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise StartupError(f"{place.name}: ngspice ran past 30 minutes") from None
    output = done.stdout + done.stderr
    (place / "run.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small", output):
        raise StartupError(f"{place.name}: ngspice failed: {output[-400:]}")
    if reading(output, "iptat_ua") < iptat_least_ua:
        raise StartupError(f"{place.name}: the core sits in its zero-current state at the end of the run")
    return output


def run(folder: Path, header: str, netlist_path: Path, root: Path) -> str:
    text = netlist_path.read_text()
    figures = {}
    for name, offset_mv in OFFSETS.items():
        place = folder / f"startup_{name}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "netlist.spice").write_text(with_offset(text, f"Vbench_offset bench_ga vbe dc {offset_mv}m"))
        simulate(place, deck(header, place / "netlist.spice", root))
        figures[name] = settling_us(*wave(place / "vref.txt"))
    lines = [f"t_start_{name}_us = {value:.2f}" for name, value in figures.items()]
    lines += [f"offset_3sigma_mv = {OFFSET_3SIGMA_MV}", f"t_start_us = {max(figures.values()):.2f}"]
    return "\n".join(lines)


def main() -> int:
    return command.main("startup", run, (StartupError, OSError))


if __name__ == "__main__":
    sys.exit(main())
