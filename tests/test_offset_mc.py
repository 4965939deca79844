"""The long offset Monte Carlo's report, on sample folders written here."""

import math

import pytest

from thermcells import offset_mc


def samples(folder, values):
    for number, value in enumerate(values, 1):
        place = folder / f"tt_sample_{number}"
        place.mkdir()
        if value is not None:
            (place / "run.log").write_text(f"period_us = 220.0\nvos_residual_uv = {value}\n")
    return folder


def test_figures_and_statistics_against_a_hand_figure(tmp_path):
    samples(tmp_path, [-30.0, 10.0, 50.0, -10.0])
    found, missing = offset_mc.figures(tmp_path)
    assert found == {1: -30.0, 2: 10.0, 3: 50.0, 4: -10.0} and missing == []
    stats = offset_mc.summary(list(found.values()))
    # mean 5, sigma sqrt((35^2 + 5^2 + 45^2 + 15^2) / 3) = sqrt(3500 / 3)
    assert stats["mean"] == pytest.approx(5.0)
    assert stats["sigma"] == pytest.approx(math.sqrt(3500 / 3))
    assert stats["three_sigma"] == pytest.approx(5 + 3 * math.sqrt(3500 / 3))
    assert (stats["least"], stats["largest"]) == (-30.0, 50.0)


def test_a_negative_mean_counts_by_its_size():
    assert offset_mc.summary([-100.0, -80.0])["three_sigma"] == pytest.approx(90 + 3 * math.sqrt(200))


def test_least_and_largest_in_either_order():
    assert offset_mc.summary([3.0, -2.0, 1.0]) | {} == offset_mc.summary([1.0, -2.0, 3.0]) | {}
    assert offset_mc.summary([1.0, -2.0, 3.0])["largest"] == 3.0
    assert offset_mc.summary([3.0, -2.0, 1.0])["least"] == -2.0


def test_a_sample_just_past_the_limit_is_named_and_the_row_missed(tmp_path):
    samples(tmp_path, [0.0, 300.1, 0.0, -299.9])
    text = offset_mc.report(tmp_path, "make mc N=4")
    assert "| samples beyond +-300 uV | 2 |" in text
    assert "missed" in text and "make mc N=4" in text


def test_a_sample_without_a_figure_is_named_and_misses_the_row(tmp_path):
    samples(tmp_path, [1.0, None, 2.0, 3.0])
    (tmp_path / "tt_sample_3" / "run.log").write_text("vos_residual_uv = garbled\n")
    found, missing = offset_mc.figures(tmp_path)
    assert missing == [2, 3]
    text = offset_mc.report(tmp_path, "make mc N=4")
    assert "| samples without a figure | 2, 3 |" in text and "missed" in text


def test_no_samples_or_one_figure_fails(tmp_path):
    with pytest.raises(offset_mc.ReportError):
        offset_mc.figures(tmp_path)
    samples(tmp_path, [1.0])
    with pytest.raises(offset_mc.ReportError):
        offset_mc.report(tmp_path, "make mc N=1")
