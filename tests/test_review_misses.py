"""Known misses of the structure check and the benches, each a case that fails until the miss is mended."""

import ast
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cases import review_layouts as layouts
from thermcells import decks, structure

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
CASES = Path(__file__).resolve().parent / "cases"

PNP = "pnp_array_w3p40l3p40_1to8_d1_w0p5"
PAIRS = "diff_pair_p_w10_l4_f8_d1_w0p5_nullw4l4f4ss_auxw5l16f8_auxnullw4l4f4ss"
MIM = "mim_array_21_1x9_6ef78b4275_w0p5"
OTHER_MIM = "mim_array_17p49_2x8_601ec4eac9_w0p5"

# A precondition that does not hold stops a case with pytest.fail, which the marks below do not take as
# the expected miss, so that a case that cannot run shows as a failure and never as a known miss.


def built(name: str) -> Path:
    path = GDS / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"build/gds/{name}.gds is not built, so this case can't run")
    name, failures, _ = structure.check(path)
    if failures:
        pytest.fail(f"the built {name} fails the structure check already: {failures}")
    return path


# structure check

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="thermcells:miss:pnp_emitter_narrow a Q1 emitter drawn 0.1 um narrow passes the structure check")
def test_narrow_q1_emitter_fails_the_structure_check(tmp_path):
    source = built(PNP)
    path = layouts.narrow_emitter(source, tmp_path / f"{PNP}.gds")

    # only Q1's emitter differs, 0.1 um narrower about the same centre
    before, after = layouts.emitters(*layouts.read(source)), layouts.emitters(*layouts.read(path))
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    if len(before) != 25 or len(changed) != 1:
        pytest.fail(f"the edit changed {len(changed)} of {len(before)} units, not Q1 alone")
    (old_marker, old_emitter), (new_marker, new_emitter) = changed[0]
    if (before.index(changed[0][0]) != 12 or new_marker != old_marker
            or old_emitter.width() - new_emitter.width() != 100 or new_emitter.center() != old_emitter.center()):
        pytest.fail(f"the edit drew {new_emitter} in place of {old_emitter}, not Q1's emitter 0.1 um narrow")

    _, failures, summary = structure.check(path)
    assert failures, f"passes with Q1's emitter {new_emitter.width() / 1000:.3f} um wide: {summary}"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="thermcells:miss:pair_twin_trunk_removed the three-pair cell without the B side's "
                          "twin source trunk passes the structure check")
def test_pair_without_its_twin_source_trunk_fails_the_structure_check(tmp_path):
    source = built(PAIRS)
    path = layouts.remove_twin_trunk(source, tmp_path / f"{PAIRS}.gds", "s")

    # one met3 trunk fewer, and s keeps its labelled trunk on the A side
    old, new = layouts.read(source), layouts.read(path)
    own, twin = layouts.trunk_pair(*old, "s")
    if twin not in layouts.trunks(*old) or twin in layouts.trunks(*new) or own not in layouts.trunks(*new):
        pytest.fail(f"the edit did not remove the trunk {twin} and keep {own}")
    if len(layouts.trunks(*new)) != len(layouts.trunks(*old)) - 1:
        pytest.fail("the edit removed more than one met3 trunk")

    _, failures, summary = structure.check(path)
    assert failures, f"passes without the twin trunk of s at {twin}: {summary}"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="thermcells:miss:gds_under_wrong_name a GDS of another cell under a cell's file name "
                          "passes the structure check")
def test_gds_under_another_cells_name_fails(tmp_path, capsys):
    source = built(MIM)
    path = tmp_path / f"{OTHER_MIM}.gds"
    shutil.copyfile(source, path)
    capsys.readouterr()

    code = structure.main([str(path)])
    output = capsys.readouterr().out
    assert code != 0, f"{MIM} passes as {path.name}:\n{output}"


# benches

BENCH_TESTS = ("tests/test_dc_benches.py", "tests/test_block_decks.py")
PICKED = ("iptat_min_ua", "startup_na", "null_gap_max_uv")
OUTCOME = re.compile(r"(?m)^(PASSED|FAILED|ERROR) (\S+)")


def repository_copy(folder: Path) -> Path:
    for part in ("thermcells", "tests", "benches", "designs"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copyfile(ROOT / "pyproject.toml", folder / "pyproject.toml")
    return folder


def bench_outcomes(copy: Path) -> dict[str, str]:
    """PASSED, FAILED or ERROR for every bench test run in the copy, by test id."""
    environment = {**os.environ, "PYTHONPATH": str(copy), "OMP_NUM_THREADS": "1"}
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rA", "-p", "no:cacheprovider", *BENCH_TESTS],
                         cwd=copy, env=environment, capture_output=True, text=True, timeout=1800)
    found = {name: outcome for outcome, name in OUTCOME.findall(run.stdout)}
    if run.returncode not in (0, 1) or not found:
        pytest.fail(f"pytest did not run the bench tests in {copy.name} (exit {run.returncode}):\n"
                    f"{run.stdout[-3000:]}{run.stderr[-2000:]}")
    return found


def readers(copy: Path) -> set[str]:
    """The bench tests whose own body names one of the picked figures."""
    found = set()
    for file in BENCH_TESTS:
        text = (copy / file).read_text()
        for node in ast.parse(text).body:
            if (isinstance(node, ast.FunctionDef) and node.name.startswith("test_")
                    and any(figure in ast.get_source_segment(text, node) for figure in PICKED)):
                found.add(f"{file}::{node.name}")
    return found


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="thermcells:miss:extreme_picks_untested the bench tests pass with every extreme pick "
                          "of decks.py taking the last point")
def test_bench_tests_catch_a_pick_that_keeps_the_last_point(tmp_path):
    patch_file = CASES / "review_extreme_picks.patch"
    if not patch_file.read_text().startswith("Deliberate test bug"):
        pytest.fail("review_extreme_picks.patch does not say first that it is a deliberate test bug")
    tool = shutil.which("patch")
    if tool is None:
        pytest.fail("patch is not on PATH, so this case can't run")

    # the copy as it stands, which must pass every test that reads a picked figure
    baseline = bench_outcomes(repository_copy(tmp_path / "baseline"))
    reading = readers(tmp_path / "baseline")
    judged = {name: outcome for name, outcome in baseline.items() if name.split("[")[0] in reading}
    if not judged or any(outcome != "PASSED" for outcome in judged.values()):
        pytest.fail(f"the copy does not pass the tests that read {', '.join(PICKED)} before the bug is planted: {judged}")

    # the same copy with the planted bug
    planted = repository_copy(tmp_path / "planted")
    applied = subprocess.run([tool, "-p1", "--batch", "--forward", "-d", str(planted), "-i", str(patch_file)],
                             capture_output=True, text=True)
    if applied.returncode != 0:
        pytest.fail(f"review_extreme_picks.patch does not apply:\n{applied.stdout}{applied.stderr}")
    outcomes = bench_outcomes(planted)

    caught = sorted(name for name, outcome in outcomes.items() if outcome != "PASSED" and baseline.get(name) == "PASSED")
    assert caught, f"every bench test that passes on the copy passes with the picks taking the last point ({len(outcomes)} run)"


# Only nets labelled in the layout's top cell survive extraction: the block's ports, and the top-level nets
# of ptat_ref itself, which a bench names as xdut.NAME with no further dot. A node inside a subcell instance
# and a device read by its instance path both name what the layout renumbers.
DEVICE_READ = re.compile(r"@[\w.]*?\bxdut\.[\w.]*(\[\w+\])?", re.IGNORECASE)
INNER_NODE = re.compile(r"\bxdut(\.\w+){2,}", re.IGNORECASE)


def inner_reads(text: str) -> list[str]:
    found = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        found += [match.group(0) for match in DEVICE_READ.finditer(line)]
        found += [match.group(0) for match in INNER_NODE.finditer(DEVICE_READ.sub(" ", line))]
    return found


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="thermcells:miss:benches_read_inner_nets the benches read devices by instance path and "
                          "nodes inside subcells, which a layout does not keep")
def test_benches_read_only_labelled_nets():
    benches = {f"benches/{path.name}": path.read_text() for path in sorted((ROOT / "benches").glob("*.sp"))}
    written = {f"thermcells/decks.py {name}": text for name, text in decks.written(ROOT).items()}
    if not benches or not written:
        pytest.fail("no bench or no written deck was found to scan")
    sources = benches | written

    offenders = {name: sorted(set(inner_reads(text))) for name, text in sources.items()}
    offenders = {name: found for name, found in offenders.items() if found}
    assert not offenders, "\n".join(f"{name}: {len(found)} names, {', '.join(found[:3])}"
                                    for name, found in offenders.items())
