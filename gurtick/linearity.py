"""INL and DNL, in LSB, from a sweep of (interval, count) pairs, by code transition levels.

The sweep is sorted by interval and its codes must not fall. The transition level T[k] of code k is
the midpoint between the last interval that gave a code below k and the first that gave k or more
(a code jumped over gets a zero-width bin there). So the sweep step bounds the accuracy: sweep finer
than the LSB.

Without an LSB given, the line is the end-point fit through the first and last transition levels:
a = (T[last] - T[first]) / (last - first). With lsb_s given, that LSB is used and the line still
starts at the first transition level.

    DNL[k] = (T[k+1] - T[k]) / a - 1                 for each code with both edges in the sweep
    INL[k] = (T[k] - T[first]) / a - (k - first)     for each transition level

A worst is the largest magnitude; among magnitudes equal within 1e-9 LSB the lowest code wins.
"""

import dataclasses
import math

from .convert import check_count


@dataclasses.dataclass(frozen=True)
class Linearity:
    lsb_s: float
    transitions_s: dict  # code k -> T[k], seconds
    dnl_lsb: dict  # code -> DNL
    inl_lsb: dict  # code -> INL at its lower transition
    max_abs_dnl_lsb: float
    worst_dnl_code: int
    max_abs_inl_lsb: float
    worst_inl_code: int


TIE_LSB = 1e-9  # magnitudes closer than this are equal (rounding of the transition levels)


def _worst(values):
    worst = None
    for code in sorted(values):
        if worst is None or abs(values[code]) > worst[0] + TIE_LSB:
            worst = (abs(values[code]), code)
    return worst


def transition_levels(pairs):
    """{k: T[k]} from (interval_s, count) pairs. Raises ValueError on an empty, repeated or falling sweep."""
    points = {}
    for interval, count in pairs:
        if isinstance(interval, bool) or not isinstance(interval, (int, float)) or not math.isfinite(interval):
            raise ValueError(f"interval must be a finite number, not {interval!r}")
        code = check_count(count)
        if interval in points and points[interval] != code:
            raise ValueError(f"interval {interval!r} appears twice with codes {points[interval]} and {code}")
        points[interval] = code
    if len(points) < 2:
        raise ValueError("a sweep needs at least two intervals")
    ordered = sorted(points.items())
    levels = {}
    for (t_low, c_low), (t_high, c_high) in zip(ordered, ordered[1:]):
        if c_high < c_low:
            raise ValueError(f"code falls from {c_low} to {c_high} between {t_low!r} and {t_high!r}: not monotonic")
        for code in range(c_low + 1, c_high + 1):
            levels[code] = (t_low + t_high) / 2
    return levels


def linearity(pairs, lsb_s=None):
    """INL and DNL of a sweep; see the module text for the definitions."""
    levels = transition_levels(pairs)
    if len(levels) < 2:
        raise ValueError(f"a sweep needs at least two code transitions, found {len(levels)}")
    first, last = min(levels), max(levels)
    if lsb_s is None:
        lsb = (levels[last] - levels[first]) / (last - first)
    else:
        if isinstance(lsb_s, bool) or not isinstance(lsb_s, (int, float)) or not math.isfinite(lsb_s) or lsb_s <= 0:
            raise ValueError(f"lsb_s must be a finite time above zero, not {lsb_s!r}")
        lsb = float(lsb_s)
    if lsb <= 0:
        raise ValueError("the first and last transition levels coincide: no LSB")
    dnl = {k: (levels[k + 1] - levels[k]) / lsb - 1 for k in range(first, last)}
    inl = {k: (levels[k] - levels[first]) / lsb - (k - first) for k in range(first, last + 1)}
    max_dnl, dnl_code = _worst(dnl)
    max_inl, inl_code = _worst(inl)
    return Linearity(lsb, levels, dnl, inl, max_dnl, dnl_code, max_inl, inl_code)
