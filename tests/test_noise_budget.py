"""The noise bench at tt against the hand sum of its terms, which comes from operating points and no .noise."""

import re
from pathlib import Path

import pytest

from thermcells import noise, noise_budget, sizing

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def bench_uvrms(tmp_path_factory) -> float:
    netlist = ROOT / "build/spice/ptat_ref.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing: run make first")
    folder = tmp_path_factory.mktemp("noise")
    (folder / ".spiceinit").write_text(sizing.SPICE_INIT)
    header = folder / "header.spice"
    header.write_text(f".lib {sizing.library()} tt\n.temp 27\n.param vdd=3.3\n")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(folder))
        text = noise.run(folder, str(header), netlist, ROOT)
    return float(re.search(r"(?m)^vref_noise_reset_uvrms = (\S+)", text)[1])


def test_the_bench_lies_near_the_hand_sum(bench_uvrms):
    hand = noise_budget.terms(ROOT)
    # MOS flicker is not in the hand sum, so the bench may read above it, never by a factor of 2 either way
    assert 0.6 <= bench_uvrms / hand["total"] <= 1.6, (bench_uvrms, hand)


def test_the_hand_sum_integrates_a_known_spectrum():
    pole = 1000.0
    assert noise_budget.white(1.0, pole) == pytest.approx(pole * (1.5707963 - 0.01 - 0.0099997), rel=1e-4)
    assert noise_budget.flicker(1.0, 1e12) == pytest.approx(9.21034, rel=1e-5)
    assert noise_budget.flicker(1.0, 1.0) < 0.01
