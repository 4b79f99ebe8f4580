"""Known answers of INL and DNL by code transition levels."""

import math

import pytest

from gurtick.linearity import linearity, transition_levels

A = 25e-12


def staircase(edges, step=A / 10, span=None):
    """(interval, code) pairs on a fine grid for a converter whose code k starts at edges[k-1]."""
    span = span if span is not None else edges[-1] + 2 * A
    pairs = []
    for i in range(int(span / step)):
        t = (i + 0.5) * step  # never on an edge
        pairs.append((t, sum(1 for edge in edges if t >= edge)))
    return pairs


IDEAL = [k * A for k in range(1, 11)]  # code k from k * 25 ps


def test_ideal_staircase_is_zero():
    result = linearity(staircase(IDEAL))
    assert result.lsb_s == pytest.approx(A, rel=1e-9)
    assert result.max_abs_dnl_lsb == pytest.approx(0, abs=1e-9)
    assert result.max_abs_inl_lsb == pytest.approx(0, abs=1e-9)
    assert sorted(result.transitions_s) == list(range(1, 11))
    assert sorted(result.dnl_lsb) == list(range(1, 10))


def test_moved_edge_gives_dnl_plus_and_minus_one():
    # Code 4's upper edge moves up one LSB: code 4 is twice as wide, code 5 vanishes (missing code).
    edges = list(IDEAL)
    edges[4] += A  # the start of code 5 moves onto the start of code 6
    result = linearity(staircase(edges))
    assert result.lsb_s == pytest.approx(A, rel=1e-9)  # end points unchanged
    assert result.dnl_lsb[4] == pytest.approx(1.0, abs=1e-9)
    assert result.dnl_lsb[5] == pytest.approx(-1.0, abs=1e-9)
    assert result.inl_lsb[5] == pytest.approx(1.0, abs=1e-9)
    assert result.inl_lsb[4] == pytest.approx(0.0, abs=1e-9)
    assert result.max_abs_dnl_lsb == pytest.approx(1.0, abs=1e-9)
    assert result.worst_dnl_code == 4  # +1 and -1 tie: the lowest code
    assert result.worst_inl_code == 5


def test_one_code_twice_as_wide_with_given_lsb():
    # Every edge from code 5 on moves up one LSB: code 4 is two LSB wide, INL +1 from code 5 on.
    edges = IDEAL[:4] + [edge + A for edge in IDEAL[4:]]
    result = linearity(staircase(edges), lsb_s=A)
    assert result.dnl_lsb[4] == pytest.approx(1.0, abs=1e-9)
    assert all(result.dnl_lsb[k] == pytest.approx(0.0, abs=1e-9) for k in result.dnl_lsb if k != 4)
    assert result.inl_lsb[5] == pytest.approx(1.0, abs=1e-9)
    assert result.inl_lsb[10] == pytest.approx(1.0, abs=1e-9)
    # End-point fit spreads the extra LSB over 9 codes: DNL of code 4 is 2 * 9/10 - 1 = 0.8.
    fitted = linearity(staircase(edges))
    assert fitted.lsb_s == pytest.approx(A * 10 / 9, rel=1e-9)
    assert fitted.dnl_lsb[4] == pytest.approx(0.8, abs=1e-9)


def test_half_wide_code_negative_dnl():
    edges = list(IDEAL)
    edges[2] -= A / 2  # code 3 starts half an LSB early: code 2 is 0.5 wide, code 3 is 1.5 wide
    result = linearity(staircase(edges))
    assert result.dnl_lsb[2] == pytest.approx(-0.5, abs=1e-9)
    assert result.dnl_lsb[3] == pytest.approx(0.5, abs=1e-9)
    assert result.inl_lsb[3] == pytest.approx(-0.5, abs=1e-9)


def test_worst_pick_unequal_values_both_orders():
    low_big = list(IDEAL)
    low_big[2] -= 0.4 * A  # INL -0.4 at code 3
    low_big[6] += 0.2 * A  # INL +0.2 at code 7
    high_big = list(IDEAL)
    high_big[2] -= 0.2 * A
    high_big[6] += 0.4 * A
    first = linearity(staircase(low_big))
    assert first.worst_inl_code == 3 and first.max_abs_inl_lsb == pytest.approx(0.4, abs=1e-9)
    second = linearity(staircase(high_big))
    assert second.worst_inl_code == 7 and second.max_abs_inl_lsb == pytest.approx(0.4, abs=1e-9)


def test_input_order_does_not_matter():
    pairs = staircase(IDEAL[:4] + [edge + A for edge in IDEAL[4:]])
    assert linearity(list(reversed(pairs))) == linearity(pairs)


def test_jumped_code_gets_zero_width():
    levels = transition_levels([(1.0, 3), (2.0, 5), (3.0, 6)])
    assert levels == {4: 1.5, 5: 1.5, 6: 2.5}


@pytest.mark.parametrize("pairs", [
    [],  # empty
    [(1e-9, 3)],  # one point
    [(1e-9, 3), (2e-9, 3)],  # no transition
    [(1e-9, 3), (2e-9, 4)],  # one transition only
    [(1e-9, 3), (2e-9, 5), (3e-9, 4)],  # code falls
    [(1e-9, 3), (1e-9, 4), (3e-9, 6)],  # one interval, two codes
    [(1e-9, 3), (2e-9, -1), (3e-9, 6)],  # negative code
    [(1e-9, 3), (2e-9, 4.5), (3e-9, 6)],  # non-integer code
    [(math.nan, 3), (2e-9, 4), (3e-9, 6)],  # not a number
    [("1e-9", 3), (2e-9, 4), (3e-9, 6)],  # text
])
def test_bad_sweep_raises(pairs):
    with pytest.raises(ValueError):
        linearity(pairs)


@pytest.mark.parametrize("lsb", [0, -A, math.nan])
def test_bad_lsb_raises(lsb):
    with pytest.raises(ValueError):
        linearity(staircase(IDEAL), lsb_s=lsb)
