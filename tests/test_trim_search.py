# ------------------------------------------------------------------------------------------------
# test_trim_search.py: the two-step rounds of the trim search
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402


def plain_search(a_of) -> int:
    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        a = a_of(trial)
        if a is not None and a > trim.TARGET_S:
            code = trial
    return code


@pytest.mark.parametrize("slope_ps, offset_ps", [(1.5, 48.0), (0.9, 31.0), (2.2, 90.0), (1.1, 26.0)])
def test_rounds_find_the_plain_search_code(monkeypatch, slope_ps, offset_ps):
    def a_of(code):
        return (offset_ps - slope_ps * code) * 1e-12

    asked = []

    def fake_measure(corner, code):
        asked.append(code)
        return a_of(code), 200, 100

    monkeypatch.setattr(trim, "measure", fake_measure)
    expected = plain_search(a_of)
    if not trim.LOW_S <= a_of(expected) <= trim.HIGH_S:
        with pytest.raises(trim.TrimError):
            trim.search(None)
        return
    found = trim.search(None)
    assert found["code"] == expected
    # three rounds of at most three trials, and the final code if no trial was it
    assert len(set(asked)) <= 8


def test_overflowing_trials_count_as_too_small(monkeypatch):
    # codes above 20 overflow (a too small to end); the search must go on below them
    def fake_measure(corner, code):
        if code > 20:
            return None, None, None
        return (45.0 - 1.0 * code) * 1e-12, 200, 100

    monkeypatch.setattr(trim, "measure", fake_measure)
    found = trim.search(None)
    assert found["code"] == 19
    assert float(found["lsb_ps"]) == pytest.approx(26.0)


def test_a_trim_outside_the_window_fails(monkeypatch):
    monkeypatch.setattr(trim, "measure", lambda corner, code: (60e-12, 100, 50))
    with pytest.raises(trim.TrimError):
        trim.search(None)


def test_the_ruled_out_trial_is_stopped(monkeypatch):
    # a falls with the code: 16 is too small, so the round needs 8 and stops 24
    monkeypatch.setattr(trim, "measure", lambda corner, code: ((40.0 - 1.2 * code) * 1e-12, 200, 100))
    stopped = []
    monkeypatch.setattr(trim.macro, "stop_runs", stopped.append)
    trim.search(None)
    assert stopped[0] == "code24_"
    assert "code8_" not in stopped
