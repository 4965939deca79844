"""The autozero sequencer: its testbench, two planted bugs that the testbench must catch, and its library under d_cosim."""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"

# the phase table, in clocks
RESET_CLOCKS = 2
ACQ_PERIODS = 2
ACQ_PHASES = [("phi1", 2), ("gap", 1), ("phi2", 3), ("gap", 1), ("xfer", 1), ("gap", 1)]
NORMAL_PHASES = [("phi1", 9), ("gap", 1), ("phi2", 9), ("gap", 1), ("xfer", 1), ("gap", 1)]

# the deck
VDD = 1.8
CLOCK_PERIOD = 10e-6
FIRST_EDGE = 5e-6
RELEASE = 27e-6
STOP = 700e-6

# Each output edge comes a few ns after its clock edge (the clock's 10 ns rise, the 1 ns d_cosim delay and the
# bridge's own rise), so 50 ns tells the right edge from its neighbours, which are 10 us away.
TOLERANCE = 50e-9


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so this check can't run")
    return path


def run_testbench(rtl: Path, folder: Path) -> tuple[int, str]:
    """The exit status and output of the testbench run on the sources in rtl."""
    compiled = folder / "az_sequencer_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(compiled),
                            str(rtl / "az_sequencer.v"), str(rtl / "az_sequencer_tb.v")],
                           capture_output=True, text=True)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


def test_testbench_passes(tmp_path):
    status, output = run_testbench(RTL, tmp_path)
    assert status == 0, output
    assert any(line.startswith("az_sequencer_tb: PASS") for line in output.splitlines()), output
    assert "FAIL" not in output


@pytest.mark.parametrize("case, named", [
    ("sequencer_overlap", "overlap"),
    ("sequencer_short_period", "period of 21 clocks"),
])
def test_planted_bug_fails(tmp_path, case, named):
    patch_file = CASES / f"{case}.patch"
    assert patch_file.read_text().startswith("Deliberate test bug")

    # patched copy, never the sources
    shutil.copytree(RTL, tmp_path / "rtl")
    applied = subprocess.run([tool("patch"), "-p1", "--batch", "--forward", "-d", str(tmp_path), "-i", str(patch_file)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{case} does not apply:\n{applied.stdout}{applied.stderr}"

    status, output = run_testbench(tmp_path / "rtl", tmp_path)
    failures = [line for line in output.splitlines() if line.startswith("az_sequencer_tb: FAIL")]
    assert status != 0, output
    assert failures, output
    assert any(named in line for line in failures), output
    assert "PASS" not in output


def test_fault_list_copy_matches_the_case():
    fault = ROOT / "tests" / "faults" / "phase_overlap.patch"
    assert fault.read_bytes() == (CASES / "sequencer_overlap.patch").read_bytes()


@pytest.fixture(scope="module")
def library(tmp_path_factory) -> Path:
    """The library that make built, or a new one when make's is missing or older than the source."""
    source = RTL / "az_sequencer.v"
    built = ROOT / "build" / "rtl" / "az_sequencer.so"
    if built.exists() and built.stat().st_mtime >= source.stat().st_mtime:
        return built

    tool("verilator")
    folder = tmp_path_factory.mktemp("vlnggen")
    run = subprocess.run([tool("ngspice"), "vlnggen", str(source)], cwd=folder, capture_output=True, text=True,
                         timeout=600)
    log = run.stdout + run.stderr
    library = folder / "az_sequencer.so"
    assert library.exists(), f"vlnggen wrote no library:\n{log[-3000:]}"
    assert "-march" not in log, "the Verilator build used -march"
    return library


def expected_edges() -> dict[str, list[float]]:
    """Times of phi1's first rise, rst's and fast's fall, and every xfer fall up to STOP, from the phase table."""
    first_edge = FIRST_EDGE + math.ceil((RELEASE - FIRST_EDGE) / CLOCK_PERIOD) * CLOCK_PERIOD
    start = first_edge + RESET_CLOCKS * CLOCK_PERIOD
    fast_fall = start + ACQ_PERIODS * sum(length for _, length in ACQ_PHASES) * CLOCK_PERIOD

    xfer_falls = []
    period_start = start
    period = 0
    while True:
        phases = ACQ_PHASES if period < ACQ_PERIODS else NORMAL_PHASES
        clocks = 0
        for name, length in phases:
            clocks += length
            if name == "xfer":
                fall = period_start + clocks * CLOCK_PERIOD
        if fall > STOP:
            break
        xfer_falls.append(fall)
        period_start += clocks * CLOCK_PERIOD
        period += 1

    return {"phi1_rise": [start], "rst_fall": [start], "fast_fall": [fast_fall], "xfer_falls": xfer_falls}


def crossings(times: list[float], values: list[float], rising: bool) -> list[float]:
    """Times at which values cross vdd/2 in one direction, found by linear interpolation."""
    level = VDD / 2
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def microseconds(times: list[float]) -> list[float]:
    return [round(t * 1e6, 4) for t in times]


def test_library_runs_under_d_cosim(tmp_path, library):
    deck = [
        "az_sequencer under d_cosim, with a 100 kHz clock and por_n released between clock edges",
        f".param vdd={VDD}",
        f"vclk clk 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e6:g}u 10n 10n {CLOCK_PERIOD / 2 * 1e6 - 0.01:g}u "
        f"{CLOCK_PERIOD * 1e6:g}u)",
        f"vpor por_n 0 pwl(0 0 {RELEASE * 1e6:g}u 0 {RELEASE * 1e6 + 0.01:g}u {{vdd}})",
        "",
        "abridge [clk por_n] [clk_d por_n_d] to_digital",
        ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}",
        "aseq [clk_d por_n_d] [rst_d fast_d phi1_d phi2_d xfer_d fs1_d fs2_d] sequencer",
        f'.model sequencer d_cosim simulation="{library.resolve()}"',
        "aout [rst_d fast_d phi1_d phi2_d xfer_d fs1_d fs2_d] [rst fast phi1 phi2 xfer fs1 fs2] to_analog",
        ".model to_analog dac_bridge out_low=0 out_high={vdd}",
        "",
        ".control",
        f"tran 0.1u {STOP * 1e6:g}u",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata outputs.txt v(rst) v(fast) v(phi1) v(phi2) v(xfer) v(fs1) v(fs2)",
        ".endc",
        ".end",
    ]
    (tmp_path / "sequencer.cir").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    run = subprocess.run([tool("ngspice"), "-b", "sequencer.cir"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-3000:]
    # ngspice goes on with the outputs held low when the library does not load
    assert "d_cosim failed" not in log and "Cannot open" not in log, f"the library did not load:\n{log[-3000:]}"

    rows = [line.split() for line in (tmp_path / "outputs.txt").read_text().splitlines()[1:] if line.strip()]
    times = [float(row[0]) for row in rows]
    rst, fast, phi1, phi2, xfer, fs1, fs2 = ([float(row[column]) for row in rows] for column in range(1, 8))
    assert (fs1, fs2) == (phi1, phi2), "fs1 and fs2 do not follow phi1 and phi2 under d_cosim"

    measured = {
        "phi1_rise": crossings(times, phi1, rising=True)[:1],
        "rst_fall": crossings(times, rst, rising=False),
        "fast_fall": crossings(times, fast, rising=False),
        "xfer_falls": crossings(times, xfer, rising=False),
    }
    for name, expected in expected_edges().items():
        got = measured[name]
        assert len(got) == len(expected), f"{name}: {microseconds(got)} us, expected {microseconds(expected)} us"
        for measured_time, expected_time in zip(got, expected):
            assert measured_time == pytest.approx(expected_time, abs=TOLERANCE), \
                f"{name}: {microseconds(got)} us, expected {microseconds(expected)} us"
