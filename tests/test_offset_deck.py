"""benches/offset.sp's arithmetic on a stand-in of the block whose input gap is known."""

import re
from pathlib import Path

import pytest

from thermcells import sizing

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build/rtl/az_sequencer.so"


def run(gap_uv: float, iptat_ua: float = 1.0) -> str:
    """The deck with a stand-in whose gap is gap_uv whenever phi2 is low and 1 mV more while it is high, so a
    window that slips into a phase shows."""
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing: run make rtl first")
    deck = (ROOT / "benches/offset.sp").read_text().replace("$ROOT", str(ROOT))
    stand_in = [".subckt ptat_ref vdd vss vref iptat vbe rst fast phi1 phi2 xfer fs1 fs2 tie", "Vq1 vbe vss 0.7",
                f"Br1 r1_top vss V = 0.7 - {gap_uv}u - 1m * v(phi2) / 3.3", f"Iip vdd iptat {iptat_ua}u",
                "Rvref vref vss 1Meg", "Rvdd vdd vss 1Meg", ".ends"]
    return sizing.run_ngspice("\n".join(["* offset deck on a stand-in", ".param vdd=3.3", *stand_in, deck]))


def figure(text: str, name: str) -> list[float]:
    return [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)]


@pytest.mark.parametrize("gap_uv", [123.0, -250.0])
def test_the_residual_is_the_gap_after_the_tenth_period(gap_uv):
    text = run(gap_uv)
    assert figure(text, "vos_residual_uv") == [pytest.approx(gap_uv, abs=0.5)]
    assert figure(text, "period_us") == [pytest.approx(220.0, abs=1.0)]


def test_the_zero_current_state_gives_no_figure():
    text = run(123.0, iptat_ua=0.29)
    assert figure(text, "vos_residual_uv") == []
    assert "zero-current state" in text
