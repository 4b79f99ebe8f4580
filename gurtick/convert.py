"""Count to time with the two-point correction.

Pulses of Tref and Tref/2 give counts N and N'. Then

    a       = Tref / (2 (N - N'))      the LSB
    Toffset = Tref - N a               the constant offset
    T       = n a + Toffset            the interval of a conversion that counted n

and the error of a conversion, in LSB, is (T - Ttrue) / a.

Command line (benches use it as their post-processing):

    python3 -m gurtick.convert FILE.csv [--tref-ns 4] [--figure NAME=NS ...]

FILE.csv holds one `interval_ns,count` pair a line (an optional header line `interval_ns,count`;
blank lines and lines starting with # are skipped). The rows at Tref (4 ns) and Tref/2 (2 ns) are the
calibration: each must appear exactly once. Every row, the calibration rows among them, is converted
and the command prints

    max_abserr_lsb = X        largest |error| over all rows, in LSB
    worst_interval_ns = X     where it was (the shortest interval among equal worsts)
    min_code_step = X         smallest count increase from one interval to the next longer one
    lsb_ps = X
    offset_ns = X

and, for each --figure NAME=NS, `NAME = |error at NS| in LSB`. A missing, empty or garbled file, a
repeated interval or a missing calibration row makes it exit non-zero.
"""

import argparse
import dataclasses
import math
import numbers
import re
import sys
from pathlib import Path

TREF_S = 4e-9
TIE_LSB = 1e-9  # errors closer than this are equal worsts (floating-point rounding)


@dataclasses.dataclass(frozen=True)
class Calibration:
    a_s: float  # LSB, seconds
    offset_s: float  # Toffset, seconds


def check_count(value, what="count"):
    """A count as an int: a non-negative integer (an integral float such as 184.0 is taken; bool is not)."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{what} must be a non-negative integer, not {value!r}")
    if isinstance(value, numbers.Integral):
        number = int(value)
    else:
        if not math.isfinite(value) or value != math.floor(value):
            raise ValueError(f"{what} must be a non-negative integer, not {value!r}")
        number = int(value)
    if number < 0:
        raise ValueError(f"{what} must be a non-negative integer, not {value!r}")
    return number


def check_interval(value, what="interval"):
    """An interval in seconds: a finite number above zero."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be a finite time above zero, not {value!r}")
    return float(value)


def calibrate(n_tref, n_half, tref_s=TREF_S):
    """Calibration from the counts N (pulse Tref) and N' (pulse Tref/2). N' must be below N."""
    n = check_count(n_tref, "N (count at Tref)")
    n_prime = check_count(n_half, "N' (count at Tref/2)")
    tref = check_interval(tref_s, "Tref")
    if n_prime >= n:
        raise ValueError(f"N' = {n_prime} (count at Tref/2) must be below N = {n} (count at Tref): no calibration")
    a = tref / (2 * (n - n_prime))
    return Calibration(a_s=a, offset_s=tref - n * a)


def to_time(count, cal):
    """T = n a + Toffset, seconds."""
    return check_count(count) * cal.a_s + cal.offset_s


def error_lsb(count, true_interval_s, cal):
    """(T measured - T true) / a: positive when the conversion reads long."""
    return (to_time(count, cal) - check_interval(true_interval_s, "true interval")) / cal.a_s


def max_abs_error(counts, n_tref, n_half, tref_s=TREF_S):
    """Largest |error| in LSB over {interval_s: count}, and its interval (the shortest among worsts equal within 1e-9 LSB)."""
    if not counts:
        raise ValueError("no conversions to judge")
    cal = calibrate(n_tref, n_half, tref_s)
    worst = None
    for interval in sorted(check_interval(t) for t in counts):
        size = abs(error_lsb(counts[interval], interval, cal))
        if worst is None or size > worst[0] + TIE_LSB:
            worst = (size, interval)
    return worst


def min_code_step(counts):
    """Smallest count increase from one interval to the next longer one (negative if a code falls)."""
    if len(counts) < 2:
        raise ValueError("a code step needs two conversions")
    ordered = [check_count(counts[t]) for t in sorted(counts, key=check_interval)]
    return min(b - a for a, b in zip(ordered, ordered[1:]))


_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def read_counts(path):
    """{interval_s: count} from a CSV of interval_ns,count lines. Raises ValueError on anything garbled."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    counts = {}
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = [word.strip() for word in line.split(",")]
        if words == ["interval_ns", "count"] and not counts:
            continue
        if len(words) != 2 or not _NUMBER.fullmatch(words[0]) or not re.fullmatch(r"\d+", words[1]):
            raise ValueError(f"{path}:{number}: expected interval_ns,count, got {raw!r}")
        interval = check_interval(float(words[0]) * 1e-9, f"{path}:{number}: interval")
        if any(math.isclose(interval, seen, rel_tol=1e-9) for seen in counts):
            raise ValueError(f"{path}:{number}: interval {words[0]} ns appears twice")
        counts[interval] = int(words[1])
    if not counts:
        raise ValueError(f"{path}: no interval_ns,count rows")
    return counts


def calibration_counts(counts, tref_s=TREF_S):
    """N and N': the counts of the rows at Tref and Tref/2."""
    found = []
    for width in (tref_s, tref_s / 2):
        rows = [count for interval, count in counts.items() if math.isclose(interval, width, rel_tol=1e-9)]
        if not rows:
            raise ValueError(f"no calibration row at {width * 1e9:g} ns")
        found.append(rows[0])
    return tuple(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gurtick.convert", description="Two-point corrected error of a sweep of conversions.")
    parser.add_argument("csv", help="interval_ns,count lines; the rows at Tref and Tref/2 calibrate")
    parser.add_argument("--tref-ns", type=float, default=TREF_S * 1e9, help="Tref in ns (default 4)")
    parser.add_argument("--figure", action="append", default=[], metavar="NAME=NS",
                        help="also print NAME = |error| in LSB of the row at NS ns")
    args = parser.parse_args(argv)
    try:
        tref = check_interval(args.tref_ns * 1e-9, "Tref")
        counts = read_counts(args.csv)
        n, n_prime = calibration_counts(counts, tref)
        cal = calibrate(n, n_prime, tref)
        worst, where = max_abs_error(counts, n, n_prime, tref)
        lines = [f"max_abserr_lsb = {worst:.6g}", f"worst_interval_ns = {where * 1e9:.6g}",
                 f"min_code_step = {min_code_step(counts)}", f"lsb_ps = {cal.a_s * 1e12:.6g}", f"offset_ns = {cal.offset_s * 1e9:.6g}"]
        for figure in args.figure:
            name, _, width = figure.partition("=")
            if not re.fullmatch(r"[A-Za-z_]\w*", name) or not _NUMBER.fullmatch(width.strip()):
                raise ValueError(f"--figure {figure!r}: expected NAME=NS")
            interval = float(width) * 1e-9
            rows = [t for t in counts if math.isclose(t, interval, rel_tol=1e-9)]
            if not rows:
                raise ValueError(f"--figure {name}: no row at {width} ns")
            lines.append(f"{name} = {abs(error_lsb(counts[rows[0]], rows[0], cal)):.6g}")
    except (ValueError, OSError, UnicodeDecodeError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
