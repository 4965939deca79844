"""Resistor TC study: the block's temperature deck with res_xhigh_po's card coefficient put back on its body."""

from __future__ import annotations

import argparse
import concurrent.futures
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import decks, designs
from .kit import SPICE_INIT, library

SUBCIRCUIT = "sky130_fd_pr__res_xhigh_po"
BODY = "rbody t1 t2 resbody r = {"
CARD = re.compile(r"(?m)^\.model\s+resbody\s+r\s+tc1\s*=\s*(\S+)\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)\s*$")
VIEWS = ["simulated", "card"]
FIGURES = ["vref_tc_ppm", "idd_ua", "iptat_min_ua", "dc_retries", "dc_unsolved"]
ENDS = ["vref_cold", "vref_hot", "vr1_cold", "vr1_hot"]
ANCHOR = "  let idd = -i(vdd)\n"

UNIT = "sky130_fd_pr__res_xhigh_po_1p41"
UNIT_LENGTH = 6.06
UNIT_TEMPS = [-40, 27, 125]
UNIT_LIMIT_PCT = 0.5

# res and cap of a corner, as named in the kit's parameter and rescap files
PASSIVE = {None: ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


class StudyError(RuntimeError):
    """A model file, corner or run that the study cannot use."""


def kit() -> Path:
    return library().parent


def subcircuit_span(text: str) -> tuple[int, int]:
    starts = [found.start() for found in re.finditer(rf"(?m)^\.subckt\s+{SUBCIRCUIT}\s", text)]
    if len(starts) != 1:
        raise StudyError(f"{len(starts)} definitions of {SUBCIRCUIT}, not one")
    end = re.compile(r"(?m)^\.ends\b").search(text, starts[0])
    if not end:
        raise StudyError(f"{SUBCIRCUIT} has no .ends")
    return starts[0], end.start()


def card_coefficients(text: str) -> tuple[str, str, str]:
    """tc1, tc2 and tnom of the resbody card inside res_xhigh_po, tc1 as the card's expression."""
    start, end = subcircuit_span(text)
    cards = [line for line in text[start:end].splitlines() if line.startswith(".model resbody")]
    found = CARD.findall(text[start:end])
    if len(cards) != 1 or len(found) != 1:
        raise StudyError(f"{len(cards)} resbody cards in {SUBCIRCUIT}, {len(found)} of them readable, not one")
    tc1, tc2, tnom = found[0]
    if tc1.startswith("{") and tc1.endswith("}"):
        tc1 = tc1[1:-1]
        if not tc1 or "{" in tc1 or "}" in tc1 or tc1.count("(") != tc1.count(")"):
            raise StudyError(f"resbody tc1 is not an expression: {found[0][0]}")
    else:
        number(tc1, "tc1")
    number(tc2, "tc2")
    number(tnom, "tnom")
    return tc1, tc2, tnom


def number(text: str, name: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise StudyError(f"resbody {name} is not a number: {text}") from None


def tempered(text: str) -> str:
    """The resistor models with the body of res_xhigh_po scaled by the card's temperature polynomial."""
    tc1, tc2, tnom = card_coefficients(text)
    start, end = subcircuit_span(text)
    if text.count(BODY, start, end) != 1:
        raise StudyError(f"{text.count(BODY, start, end)} body lines in {SUBCIRCUIT}, not one")
    opening = text.index(BODY, start, end) + len(BODY)

    depth, closing = 1, opening
    while depth:
        if closing >= end:
            raise StudyError(f"the body expression of {SUBCIRCUIT} does not close")
        depth += {"{": 1, "}": -1}.get(text[closing], 0)
        closing += 1
    closing -= 1

    # The resbody card stays as it is. ngspice drops it on a behavioural body, and were it ever read, the unit
    # check would show the coefficient twice.
    factor = f"(1 + ({tc1}) * (temper - {tnom}) + ({tc2}) * (temper - {tnom})**2)"
    return f"{text[:opening]}({text[opening:closing]}) * {factor}{text[closing:]}"


def corners(limits: Path) -> list[dict]:
    found = tomllib.loads(limits.read_text()).get("corner", [])
    if not found:
        raise StudyError(f"no corners in {limits}")
    return found


def header(corner: dict, resistors: Path) -> str:
    """A model header for one corner, as the kit's library sections build it, with resistors in place of its own."""
    process = corner["process"]
    try:
        res_parameters, res_case = PASSIVE[corner.get("res")]
        cap_parameters, cap_case = PASSIVE[corner.get("cap")]
    except KeyError:
        raise StudyError(f"corner {corner['name']}: no passive corner {corner.get('res')}/{corner.get('cap')}") from None
    folder = kit()
    files = [folder / f"continuous/parameters_fet_{process}.spice",
             folder / f"continuous/parameters_res_{res_parameters}.spice",
             folder / f"continuous/parameters_cap_{cap_parameters}.spice"]
    files += [folder / f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes")]
    files += [resistors, folder / "continuous/models_capacitors.spice",
              folder / f"corners/{process}.spice", folder / f"corners/{process}/specialized_cells.spice",
              folder / f"rescap/res_{res_case}__cap_{cap_case}.spice",
              folder / f"rescap/res_{res_case}__cap_{cap_case}__lin.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise StudyError(f"corner {corner['name']}: no {', '.join(missing)}")

    lines = [f"* models for {corner['name']}: {process}, resistors {res_case}, capacitors {cap_case}, {resistors.name}"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {path}" for path in files]
    return "\n".join(lines) + "\n"


def block_deck(corner: dict, models: Path, netlist: Path, bench: str) -> str:
    """The bench with our models, the block and the corner's supply, reading VREF and V(R1) at both ends too."""
    title, body = bench.split("\n", 1)
    if body.count(ANCHOR) != 1:
        raise StudyError(f"the temperature deck has {body.count(ANCHOR)} lines '{ANCHOR.strip()}', not one")
    ends = []
    for temp, end in ((min(decks.GRID), "cold"), (max(decks.GRID), "hot")):
        ends += [f"  if $t = {temp}", f"    let vref_{end} = v(vref)",
                 f"    let vr1_{end} = v(xdut.r1_top) - v(xdut.e8)", f"    print vref_{end} vr1_{end}", "  end"]
    body = body.replace(ANCHOR, ANCHOR + "\n".join(ends) + "\n")
    lines = [f"* resistor_tc: the block's temperature deck at {corner['name']}", f".include {models}",
             f".include {netlist}", f".param vdd={corner['vdd']}", f".temp {corner['temp']}", body]
    return "\n".join(lines)


def level_k(k: float, vref: tuple[float, float], vr1: tuple[float, float]) -> float:
    """The K at which VREF reads the same at both ends, moving K alone: VREF moves by dK V(R1)."""
    return k - (vref[1] - vref[0]) / (vr1[1] - vr1[0])


def unit_deck(corner: dict, models: Path, tc1: str) -> str:
    lines = [f"* resistor_tc: one {UNIT} unit, l = {UNIT_LENGTH}, at {corner['name']}", f".include {models}",
             f".param card_tc1 = {{{tc1}}}", "Vtc1 tc1 0 {card_tc1}",
             f"X1 top 0 0 {UNIT} l={UNIT_LENGTH}", "I1 0 top 1u", "", ".control"]
    for temp in UNIT_TEMPS:
        lines += ["reset", f"set temp = {temp}", "op", "let unit_ohm = v(top) / 1u", "print unit_ohm"]
    lines += ["let card_tc1 = v(tc1)", "print card_tc1", ".endc", ".end", ""]
    return "\n".join(lines)


def run(folder: Path, deck: str) -> str:
    """Run one deck in its own folder on one thread and return what it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)", output):
        raise StudyError(f"ngspice failed in {folder}; see ngspice.log there")
    return done.stdout


def printed(text: str, name: str) -> list[float]:
    return [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)]


def block_figures(text: str, k: float) -> dict[str, float | None]:
    figures = {}
    for name in FIGURES + ENDS:
        found = printed(text, name)
        if len(found) > 1:
            raise StudyError(f"the deck printed {len(found)} values of {name}")
        figures[name] = found[0] if found else None
    figures["vref_ends_mv"] = figures["k_level"] = None
    if all(figures[name] is not None for name in ENDS):
        figures["vref_ends_mv"] = 1e3 * (figures["vref_hot"] - figures["vref_cold"])
        figures["k_level"] = level_k(k, (figures["vref_cold"], figures["vref_hot"]),
                                     (figures["vr1_cold"], figures["vr1_hot"]))
    return figures


def block_k(root: Path) -> float:
    """R2 over R1 of the block's resistor array, in units (A is R1, B is R2).

    A resistor whose units are joined p at a time in parallel has count / p elements of a unit over p each,
    so it equals count / p^2 units.
    """
    parameters = designs.blocks(root / "designs")[0].resistors.parameters
    parallel = dict(parameters.parallel)
    units = {letter: count / parallel.get(letter, 1) ** 2 for letter, count in parameters.counts.items()}
    return units["B"] / units["A"]


def unit_figures(kit_text: str, copy_text: str, tc2: str, tnom: str) -> list[dict[str, float]]:
    """R(T) of the unit in both models, the card's formula from the copy's 27 C value, and both errors."""
    kit_ohm, copy_ohm = printed(kit_text, "unit_ohm"), printed(copy_text, "unit_ohm")
    tc1 = printed(copy_text, "card_tc1")
    if len(kit_ohm) != len(UNIT_TEMPS) or len(copy_ohm) != len(UNIT_TEMPS) or len(tc1) != 1:
        raise StudyError(f"the unit deck printed {len(kit_ohm)} and {len(copy_ohm)} resistances and {len(tc1)} tc1")

    def polynomial(temp: float) -> float:
        return 1 + tc1[0] * (temp - float(tnom)) + float(tc2) * (temp - float(tnom)) ** 2

    middle = UNIT_TEMPS.index(27)
    rows = []
    for index, temp in enumerate(UNIT_TEMPS):
        formula = copy_ohm[middle] * polynomial(temp) / polynomial(27)
        rows.append({"temp": temp, "tc1": tc1[0], "kit": kit_ohm[index], "copy": copy_ohm[index], "formula": formula,
                     "copy_error_pct": 100 * (copy_ohm[index] / formula - 1),
                     "kit_drift_pct": 100 * (kit_ohm[index] / kit_ohm[middle] - 1)})
    return rows


def sources(root: Path) -> str:
    """The commit that the run used, and what in the tree differed from it."""
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True)
    if commit.returncode != 0:
        return "sources: not a git checkout"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--", "thermcells", "designs",
                              "benches", "Makefile"], cwd=root, capture_output=True, text=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    named = []
    for path in changed:
        blob = subprocess.run(["git", "hash-object", path], cwd=root, capture_output=True, text=True).stdout.strip()
        named.append(f"{path} (blob {blob[:12]})" if blob else f"{path} (removed)")
    line = f"sources: commit {commit.stdout.strip()}"
    return line + (f", with these files not as committed: {', '.join(named)}" if named else ", clean")


def shown(value: float | None, digits: int = 1) -> str:
    return "none" if value is None else f"{value:.{digits}f}"


def tables(runs: dict, units: dict, root: Path) -> str:
    lines = ["| Corner | View | vref_tc_ppm | idd_ua | iptat_min_ua | dc_retries | dc_unsolved | VREF, 125 C less -40 C |"
             " K that levels the ends |", "|---|---|---|---|---|---|---|---|---|"]
    for (name, view), figures in runs.items():
        lines.append(f"| {name} | {view} | {shown(figures['vref_tc_ppm'])} | {shown(figures['idd_ua'], 2)} | "
                     f"{shown(figures['iptat_min_ua'], 3)} | {shown(figures['dc_retries'], 0)} | "
                     f"{shown(figures['dc_unsolved'], 0)} | {shown(figures['vref_ends_mv'], 2)} mV | "
                     f"{shown(figures['k_level'], 2)} |")
    lines += ["", "| Corner | tc1 | T (C) | kit model (ohm) | copy (ohm) | card formula (ohm) | copy against formula |"
              " kit against its 27 C |", "|---|---|---|---|---|---|---|---|"]
    for name, rows in units.items():
        for row in rows:
            lines.append(f"| {name} | {row['tc1']:.4g} | {row['temp']} | {row['kit']:.1f} | {row['copy']:.1f} | "
                         f"{row['formula']:.1f} | {row['copy_error_pct']:+.2f} % | {row['kit_drift_pct']:+.2f} % |")
    lines += ["", sources(root)]
    return "\n".join(lines) + "\n"


def misses(runs: dict, units: dict) -> list[str]:
    found = []
    for (name, view), figures in runs.items():
        if figures["vref_tc_ppm"] is None or figures["idd_ua"] is None:
            found.append(f"{name} {view}: no vref_tc_ppm or idd_ua (dc_unsolved {shown(figures['dc_unsolved'], 0)})")
    for name, rows in units.items():
        for row in rows:
            if abs(row["copy_error_pct"]) > UNIT_LIMIT_PCT:
                found.append(f"{name} at {row['temp']} C: the copy is {row['copy_error_pct']:+.2f} % off the card")
            if abs(row["kit_drift_pct"]) > UNIT_LIMIT_PCT:
                found.append(f"{name} at {row['temp']} C: the kit model moves {row['kit_drift_pct']:+.2f} %")
    return found


def study(folder: Path, netlist: Path, limits: Path, root: Path, jobs: int) -> tuple[dict, dict]:
    """Both views of the block at every corner, and the unit check, run from folder."""
    kit_models = kit() / "continuous/models_resistors.spice"
    kit_text = kit_models.read_text()
    tc1, tc2, tnom = card_coefficients(kit_text)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "models_resistors_tc.spice"
    copy.write_text(tempered(kit_text))
    bench = decks.dc_temperature(decks.Checks.of(root))
    k = block_k(root)

    started = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for corner in corners(limits):
            name = corner["name"]
            for view, resistors in zip(VIEWS, (kit_models, copy)):
                models = folder / f"models_{name}_{view}.spice"
                models.write_text(header(corner, resistors))
                deck = block_deck(corner, models, netlist, bench)
                started["block", name, view] = pool.submit(run, folder / f"{name}_{view}", deck)
                deck = unit_deck(corner, models, tc1)
                started["unit", name, view] = pool.submit(run, folder / f"unit_{name}_{view}", deck)

    texts, failed = {}, []
    for key, job in started.items():
        try:
            texts[key] = job.result()
        except (StudyError, OSError) as error:
            failed.append(str(error))
    if failed:
        raise StudyError("\n".join(failed))

    runs = {(name, view): block_figures(text, k) for (kind, name, view), text in texts.items() if kind == "block"}
    units = {name: unit_figures(texts["unit", name, "simulated"], texts["unit", name, "card"], tc2, tnom)
             for kind, name, view in texts if kind == "unit" and view == "card"}
    return runs, units


def main(arguments: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m thermcells.resistor_tc")
    parser.add_argument("folder", type=Path, help="where the models, decks and logs go")
    parser.add_argument("netlist", type=Path, help="the block's netlist")
    parser.add_argument("--limits", type=Path, default=Path("signoff/ptat_ref.limits.toml"))
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs at once, each on one thread")
    options = parser.parse_args(arguments)
    root = Path.cwd()
    folder, netlist = options.folder.resolve(), options.netlist.resolve()
    if not netlist.is_file():
        print(f"resistor_tc: no {netlist}; run make netlists first", file=sys.stderr)
        return 1

    try:
        runs, units = study(folder, netlist, options.limits, root, options.jobs)
    except (StudyError, OSError) as error:
        print(f"resistor_tc: {error}", file=sys.stderr)
        return 1

    text = tables(runs, units, root)
    (folder / "tables.md").write_text(text)
    print(text, end="")
    found = misses(runs, units)
    for miss in found:
        print(f"resistor_tc: {miss}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
