"""Known answers of the two-point count-to-time conversion and its command line."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from gurtick.convert import Calibration, calibrate, error_lsb, main, max_abs_error, min_code_step, read_counts, to_time

ROOT = Path(__file__).resolve().parent.parent
CAL = calibrate(184, 104)  # a = 4 ns / (2 * 80) = 25 ps; Toffset = 4 ns - 184 * 25 ps = -0.6 ns


def test_calibration_known_answer():
    assert CAL.a_s == pytest.approx(25e-12, rel=1e-12, abs=0)
    assert CAL.offset_s == pytest.approx(-0.6e-9, rel=1e-12, abs=0)


def test_calibration_other_tref():
    cal = calibrate(100, 60, tref_s=2e-9)  # a = 2 ns / 80 = 25 ps; Toffset = 2 ns - 2.5 ns = -0.5 ns
    assert cal.a_s == pytest.approx(25e-12, rel=1e-12, abs=0)
    assert cal.offset_s == pytest.approx(-0.5e-9, rel=1e-12, abs=0)


def test_calibration_points_convert_back():
    assert to_time(184, CAL) == pytest.approx(4e-9, rel=1e-12, abs=0)
    assert to_time(104, CAL) == pytest.approx(2e-9, rel=1e-12, abs=0)


def test_to_time_known_answer():
    assert to_time(36, CAL) == pytest.approx(0.3e-9, rel=1e-9)  # 36 * 25 ps - 0.6 ns
    assert to_time(224, CAL) == pytest.approx(5e-9, rel=1e-12, abs=0)


def test_error_sign_and_size():
    # One count high reads long: +1 LSB; one count low: -1 LSB.
    assert error_lsb(225, 5e-9, CAL) == pytest.approx(1.0, abs=1e-9)
    assert error_lsb(223, 5e-9, CAL) == pytest.approx(-1.0, abs=1e-9)
    assert error_lsb(224, 5.0125e-9, CAL) == pytest.approx(-0.5, abs=1e-9)


@pytest.mark.parametrize("n_tref, n_half", [(104, 104), (104, 184), (0, 0)])
def test_rejects_half_count_not_below(n_tref, n_half):
    with pytest.raises(ValueError, match="must be below"):
        calibrate(n_tref, n_half)


@pytest.mark.parametrize("bad", [-1, 1.5, math.nan, math.inf, "184", None, True])
def test_rejects_bad_counts(bad):
    with pytest.raises(ValueError):
        calibrate(bad, 10)
    with pytest.raises(ValueError):
        calibrate(300, bad)
    with pytest.raises(ValueError):
        to_time(bad, CAL)


@pytest.mark.parametrize("bad", [0, -4e-9, math.nan, math.inf])
def test_rejects_bad_tref(bad):
    with pytest.raises(ValueError):
        calibrate(184, 104, tref_s=bad)


def test_integral_float_count_taken():
    assert calibrate(184.0, 104.0) == CAL
    assert isinstance(CAL, Calibration)


def test_max_abs_error_picks_worst_in_both_orders():
    # 0.3 ns reads +1 (37 counts), 1 ns reads -2 (62 instead of 64), 5 ns reads exact.
    first = {0.3e-9: 37, 1e-9: 62, 5e-9: 224}
    second = {5e-9: 224, 1e-9: 62, 0.3e-9: 37}
    for counts in (first, second):
        worst, where = max_abs_error(counts, 184, 104)
        assert worst == pytest.approx(2.0, abs=1e-9)
        assert where == 1e-9
    # Swap which one is larger.
    for counts in ({0.3e-9: 39, 1e-9: 63}, {1e-9: 63, 0.3e-9: 39}):
        worst, where = max_abs_error(counts, 184, 104)
        assert worst == pytest.approx(3.0, abs=1e-9)
        assert where == 0.3e-9


def test_max_abs_error_tie_picks_shortest_interval():
    for counts in ({0.3e-9: 37, 5e-9: 223}, {5e-9: 223, 0.3e-9: 37}):
        worst, where = max_abs_error(counts, 184, 104)
        assert worst == pytest.approx(1.0, abs=1e-9)
        assert where == 0.3e-9


def test_max_abs_error_rejects_empty_and_bad():
    with pytest.raises(ValueError):
        max_abs_error({}, 184, 104)
    with pytest.raises(ValueError):
        max_abs_error({1e-9: 64}, 104, 184)
    with pytest.raises(ValueError):
        max_abs_error({-1e-9: 64}, 184, 104)


def test_min_code_step():
    assert min_code_step({5e-9: 224, 0.3e-9: 36, 2e-9: 104, 4e-9: 184}) == 40
    assert min_code_step({0.3e-9: 50, 2e-9: 40}) == -10


# ---- command line --------------------------------------------------------------------------------

GOOD = "interval_ns,count\n4,184\n2,104\n0.3,37\n1,64\n3,144\n5,222\n"


def run_cli(tmp_path, text, *extra):
    path = tmp_path / "sweep.csv"
    if text is not None:
        path.write_text(text)
    return subprocess.run([sys.executable, "-m", "gurtick.convert", str(path), *extra], cwd=ROOT,
                          capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def test_cli_known_answer(tmp_path):
    done = run_cli(tmp_path, GOOD, "--figure", "abserr_0p3_lsb=0.3", "--figure", "abserr_5_lsb=5")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["max_abserr_lsb"] == pytest.approx(2.0, abs=1e-6)  # 5 ns read 222 instead of 224
    assert found["worst_interval_ns"] == pytest.approx(5)
    assert found["abserr_0p3_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert found["abserr_5_lsb"] == pytest.approx(2.0, abs=1e-6)
    assert found["lsb_ps"] == pytest.approx(25)
    assert found["offset_ns"] == pytest.approx(-0.6)
    assert found["min_code_step"] == 27  # 0.3 -> 1 ns: 37 -> 64


def test_cli_rows_in_any_order(tmp_path):
    done = run_cli(tmp_path, "5,222\n0.3,37\n2,104\n4,184\n")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["max_abserr_lsb"] == pytest.approx(2.0, abs=1e-6)


def test_read_counts(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("# a comment\n" + GOOD)
    counts = read_counts(path)
    assert counts[4e-9] == 184 and len(counts) == 6


@pytest.mark.parametrize("text", [
    None,  # missing file
    "",  # empty file
    "interval_ns,count\n",  # header only
    "4,184\n2,104\n1,abc\n",  # garbled count
    "4,184\n2,104\n1;64\n",  # garbled separator
    "4,184\n2,104\n1,64,3\n",  # extra field
    "4,184\n2,104\n1,-64\n",  # negative count
    "4,184\n2,104\n1,6.5\n",  # non-integer count
    "4,184\n2,104\nnan,64\n",  # not a number
    "4,184\n2,104\n-1,64\n",  # negative interval
    "4,184\n1,64\n",  # no 2 ns calibration
    "2,104\n1,64\n",  # no 4 ns calibration
    "4,184\n2,104\n2,105\n",  # repeated interval
    "4,104\n2,184\n",  # N' not below N
])
def test_cli_fails_on_bad_input(tmp_path, text):
    done = run_cli(tmp_path, text)
    assert done.returncode != 0
    assert "max_abserr_lsb" not in done.stdout


def test_cli_fails_on_missing_figure_row(tmp_path):
    assert run_cli(tmp_path, GOOD, "--figure", "abserr_x=7").returncode != 0
    assert run_cli(tmp_path, GOOD, "--figure", "garbled").returncode != 0


def test_main_returns_nonzero(tmp_path):
    assert main([str(tmp_path / "nowhere.csv")]) != 0
