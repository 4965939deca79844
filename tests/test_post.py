import pytest

from thermcells.post import MeasureError, delta_vbe_mv, dvbe_error, main

RUN = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vbe1_mv = 6.901950e+02
dvbe_mv = {dvbe}
"""


def test_hand_formula_at_27_c():
    # (kT/q) ln 8 = 25.865 mV * 2.0794
    assert delta_vbe_mv(27, 8) == pytest.approx(53.785, abs=0.01)
    assert delta_vbe_mv(-40, 8) == pytest.approx(41.779, abs=0.01)


def test_error_sign_follows_the_measured_dvbe():
    above = dvbe_error(RUN.format(dvbe="5.5e+01"))["dvbe_err_pct"]
    below = dvbe_error(RUN.format(dvbe="5.2e+01"))["dvbe_err_pct"]
    assert above == pytest.approx(100 * (55 / 53.785 - 1), abs=1e-3)
    assert below == pytest.approx(100 * (52 / 53.785 - 1), abs=1e-3)
    assert above > 0 > below


@pytest.mark.parametrize("factor, low, high", [
    (1.0305, 3.0, 3.1), (0.9695, -3.1, -3.0),     # just past the row's bounds of plus and minus 3 %
    (1.0295, 2.9, 3.0), (0.9705, -3.0, -2.9),     # just inside them
])
def test_error_near_the_bounds(factor, low, high):
    figure = dvbe_error(RUN.format(dvbe=f"{53.785 * factor:.6e}"))["dvbe_err_pct"]
    assert low < figure < high


@pytest.mark.parametrize("text", [
    "dvbe_mv = 54.4\n",
    "Doing analysis at TEMP = 27.000000\n",
    "Doing analysis at TEMP = 27.000000\ndvbe_mv = nan\n",
    "Doing analysis at TEMP = 27.000000\ndvbe_mv = 54.4x\n",
    "Doing analysis at TEMP = 27.000000\nDoing analysis at TEMP = 125.000000\ndvbe_mv = 54.4\n",
    "Doing analysis at TEMP = 27.000000\ndvbe_mv = 54.4\ndvbe_mv = 55.0\n",
    "Doing analysis at TEMP = 27.000000\ndvbe_mv = 54.4\ndvbe_mv = 5.44e1\n",
    "Doing analysis at TEMP = 27.000000\nDoing analysis at TEMP = 27.000000\ndvbe_mv = 54.4\n",
])
def test_garbled_logs_fail(text):
    with pytest.raises(MeasureError):
        dvbe_error(text)


def test_missing_log_fails(tmp_path, capsys):
    assert main(["dvbe_error", str(tmp_path / "run.log")]) == 1
    assert main(["no_such_figure"]) == 2


def test_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(RUN.format(dvbe="5.4431e+01"))
    assert main(["dvbe_error", str(log)]) == 0
    assert "dvbe_err_pct = 1.20" in capsys.readouterr().out
