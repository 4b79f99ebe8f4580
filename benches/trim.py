"""The production trim on transistors: `make trim CORNER=typical|slow|fast`.

At the corner's process, 1.2 V and 27 C, pulses of Tref = 4 ns and Tref/2 give counts N and N';
a = Tref / (2 (N - N')). A 5-bit binary search of the shrink code (a falls as the code rises) sets
each bit from the top while a stays above 25 ps, then the code found is converted once more and
must give a in 22 to 28 ps. N' >= N stops the search with an error. A trial whose conversion sets
OVF or never ends (a too small: the pulse does not die in 300 passes) counts as "a too small", and
the search goes on at a lower code; only the final check can fail the trim. The code, its a, N, N'
and the digest of the circuit are recorded in trim/codes.csv.

Run through signoff (`signoff sim signoff/gurtick.toml trim --corner X`), which sets the models.
"""
from __future__ import annotations

import datetime
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import macro  # noqa: E402
from gurtick import convert, trimrecord  # noqa: E402

TARGET_S = 25e-12
LOW_S, HIGH_S = 22e-12, 28e-12


class TrimError(RuntimeError):
    pass


def measure(corner: macro.Corner, code: int) -> tuple[float | None, int | None, int | None]:
    """a for a code, with N and N'; a is None where a conversion overflowed (a too small)."""
    with ThreadPoolExecutor(2) as pool:
        futures = {i: pool.submit(macro.conversion, corner, code, i, f"code{code}_t{i * 1e9:g}ns") for i in (4e-9, 2e-9)}
        results = {}
        for interval, future in futures.items():
            try:
                results[interval] = future.result()
            except macro.BenchError as error:
                if "OVF" in str(error) or "no DONE" in str(error):
                    print(f"code {code}: {error}: taken as a too small", file=sys.stderr)
                    return None, None, None
                raise
    n, n_half = results[4e-9]["count"], results[2e-9]["count"]
    if n_half >= n:
        raise TrimError(f"code {code}: N' = {n_half} is not below N = {n}: the ring does not shrink the pulse; trim rejected")
    return convert.calibrate(n, n_half).a_s, n, n_half


def search(corner: macro.Corner) -> dict:
    """The five-step binary search from the top bit. Two steps are taken per round: the trial of
    the first step and both trials the second step may need are converted at once, and the
    second step then uses the one that the first step's outcome selects; the other is stopped.
    The codes found are those of the plain search; only the wall time is shorter."""
    code, seen, bits = 0, {}, [4, 3, 2, 1, 0]

    def taken(trial: int) -> bool:
        a = seen[trial][0]
        shown = "overflow" if a is None else f"{a * 1e12:.2f} ps (N={seen[trial][1]}, N'={seen[trial][2]})"
        print(f"trial code {trial}: a = {shown}", file=sys.stderr)
        return a is not None and a > TARGET_S

    while bits:
        first = code | 1 << bits[0]
        # the second step's trial if the first step takes its bit, and if it does not
        seconds = {True: first | 1 << bits[1], False: code | 1 << bits[1]} if len(bits) > 1 else {}
        trials = [first, *seconds.values()]
        with ThreadPoolExecutor(len(trials)) as pool:
            futures = {trial: pool.submit(measure, corner, trial) for trial in trials}
            seen[first] = futures[first].result()
            first_taken = taken(first)
            code = first if first_taken else code
            if seconds:
                # the trial that the first step's outcome rules out is stopped, not waited for
                macro.stop_runs(f"code{seconds[not first_taken]}_")
                second = seconds[first_taken]
                seen[second] = futures[second].result()
                code = second if taken(second) else code
        bits = bits[2:]
    # the final check converts the code found; a code already converted as a trial is the same run
    a, n, n_half = seen[code] if code in seen else measure(corner, code)
    if a is None:
        raise TrimError(f"code {code}: the final conversion overflowed; trim failed")
    if not LOW_S <= a <= HIGH_S:
        raise TrimError(f"code {code}: a = {a * 1e12:.2f} ps is outside {LOW_S * 1e12:g} to {HIGH_S * 1e12:g} ps; trim failed")
    return {"code": code, "lsb_ps": f"{a * 1e12:.3f}", "n_4ns": n, "n_2ns": n_half}


def main() -> None:
    try:
        corner = macro.Corner.from_environment()
        corner = replace(corner, vdd=1.2, vddd=1.2, temp=27.0)   # the trim is taken at 1.2 V and 27 C
        found = search(corner)
    except (TrimError, macro.BenchError, ValueError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        sys.exit(1)
    row = dict(found, corner=corner.name, digest=trimrecord.digest(ROOT), date=datetime.date.today().isoformat())
    trimrecord.write_row(ROOT, row)
    print(f"code = {found['code']}")
    print(f"lsb_ps = {found['lsb_ps']}")


if __name__ == "__main__":
    main()
