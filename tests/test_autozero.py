"""The sampled loop model's own arithmetic, against hand figures."""

import math

import pytest

from thermcells import autozero

CAPS = autozero.Capacitors(hold=5e-12, transfer=0.25e-12, integration=0.3e-12, self_zero=8e-12)


def readings(ga=6e-6, de_dh=-0.02, ga_boost=40e-6, ga_null=0.05e-6, noise=2e-12, temp=27.0):
    return autozero.Readings(de_dh=de_dh, ga=ga, ga_boost=ga_boost, ga_null=ga_null, current_noise=noise,
                             temp_c=temp)


def test_g_against_the_formula_by_hand():
    # Ga |de/dh| T2 C_i / ((C_i + C_x) (C_i + C_h)): 6 uS x 0.02 x 90 us x 0.25 pF / (0.55 pF x 5.25 pF)
    hand = 6e-6 * 0.02 * 90e-6 * 0.25e-12 / ((0.55e-12) * (5.25e-12))
    assert autozero.g_of(readings(), CAPS) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(0.9351, rel=1e-3)


def test_a_tenth_of_the_hold_raises_g_nearly_tenfold():
    tenth = autozero.g_of(readings(), CAPS, CAPS.hold / 10)
    assert tenth / autozero.g_of(readings(), CAPS) == pytest.approx(5.25 / 0.75, rel=1e-9)


def test_the_wrong_sense_gives_a_negative_g():
    assert autozero.g_of(readings(de_dh=0.02), CAPS) < 0
    assert autozero.g_of(readings(ga=-6e-6), CAPS) < 0


def test_errors_of_the_sampled_loop():
    assert autozero.errors(0.4, 3) == pytest.approx([1.0, 0.6, 0.36, 0.216])
    assert autozero.errors(2.5, 2, 2.0) == pytest.approx([2.0, -3.0, 4.5])


def test_acquisition_g_against_the_formula():
    rate = 40e-6 * 0.02 / (5e-12 + 0.25e-12 + 0.3e-12)
    assert autozero.acquisition_g(readings(), CAPS) == pytest.approx(1 - math.exp(-30e-6 * rate), rel=1e-9)


def test_self_zero_sample_against_kt_over_c():
    """With the current noise of a plain transconductor, 4 kT Ga (n = 1), the sample is sqrt(kT / (C_a A_a))."""
    kt = autozero.BOLTZMANN * 300.15
    plain = readings(noise=math.sqrt(4 * kt * 6e-6))
    gain = 6e-6 / 0.05e-6
    assert autozero.self_zero_uv(plain, CAPS) == pytest.approx(1e6 * math.sqrt(kt / (8e-12 * gain)), rel=1e-9)
    # four times the noise power is twice the sample
    doubled = readings(noise=2 * math.sqrt(4 * kt * 6e-6))
    assert autozero.self_zero_uv(doubled, CAPS) == pytest.approx(2 * autozero.self_zero_uv(plain, CAPS), rel=1e-9)


@pytest.mark.parametrize("text", ["", "de_dh = 1\nde_dh = 2\n", "de_dh = garbled\n", "de_dh = nan\n"])
def test_a_missing_doubled_or_garbled_reading_fails(text):
    with pytest.raises((autozero.LoopError, ValueError)):
        autozero.one(text, "de_dh")


def test_a_limits_file_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(autozero.LoopError, match="no corners"):
        autozero.corners(path)
