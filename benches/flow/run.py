#!/usr/bin/env python3
"""Flow bench of the Gurtick logic: runs tools/flow/run.sh (the kit's stock OpenROAD flow on rtl/,
then timing of the routed layout at the slow and at the fast corner, one corner loaded at a time,
with the SDC's 5% derate) and prints exactly

    route_violations = N
    setup_slack_slow_ns = X
    hold_slack_slow_ns = X
    setup_slack_fast_ns = X
    hold_slack_fast_ns = X

Everything else goes to stderr. Exits non-zero if the flow fails or a figure can't be read.

Usage, from the project root: python3 benches/flow/run.py [--work DIR] [--no-run]
(--no-run reads the figures of an earlier run in DIR.)
"""

import argparse
import json
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
FLOW = "tools/flow/run.sh"
LOGS = os.path.join("logs", "ihp-sg13g2", "gurtick_logic", "base")
DRC_KEY = "detailedroute__route__drc_errors"
FIGURE_RE = re.compile(r"^FIGURE (setup_slack_ns|hold_slack_ns) (\S+)\s*$")


class BenchError(Exception):
    pass


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def route_violations(metrics_text, what="route metrics"):
    """Return the detailed router's final violation count from the flow's metrics JSON text."""
    try:
        data = json.loads(metrics_text)
    except ValueError as e:
        raise BenchError(f"{what}: not JSON: {e}") from e
    if not isinstance(data, dict) or DRC_KEY not in data:
        raise BenchError(f"{what}: no {DRC_KEY}")
    value = data[DRC_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"{what}: {DRC_KEY} is {value!r}, not a count")
    return value


def slacks(report_text, what="timing report"):
    """Return {"setup_slack_ns": x, "hold_slack_ns": y} from a report.tcl log; each exactly once."""
    found = {}
    for line in report_text.splitlines():
        m = FIGURE_RE.match(line)
        if not m:
            continue
        name = m.group(1)
        if name in found:
            raise BenchError(f"{what}: {name} printed twice")
        try:
            value = float(m.group(2))
        except ValueError as e:
            raise BenchError(f"{what}: {name} is {m.group(2)!r}") from e
        if value != value or abs(value) > 1e6:
            raise BenchError(f"{what}: {name} is {value}")
        found[name] = value
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in found:
            raise BenchError(f"{what}: no {name}")
    return found


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise BenchError(f"cannot read {path}: {e}") from e


def main(argv=None):
    ap = argparse.ArgumentParser(description="Gurtick logic flow bench")
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "flow"))
    ap.add_argument("--no-run", action="store_true", help="read an earlier run in --work")
    a = ap.parse_args(argv)
    work = os.path.abspath(a.work)
    try:
        if not a.no_run:
            p = subprocess.run(["bash", FLOW, work], cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
            if p.stdout.strip():
                log(p.stdout.strip())
            if p.stderr.strip():
                log(p.stderr.strip())
            if p.returncode != 0:
                raise BenchError(f"{FLOW} failed (exit {p.returncode})")
        drc = route_violations(read(os.path.join(work, LOGS, "5_2_route.json")), "5_2_route.json")
        timing = {c: slacks(read(os.path.join(work, f"timing_{c}.log")), f"timing_{c}.log")
                  for c in ("slow", "fast")}
    except BenchError as e:
        log(f"run.py: error: {e}")
        return 1
    print(f"route_violations = {drc}")
    for c in ("slow", "fast"):
        print(f"setup_slack_{c}_ns = {timing[c]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{c}_ns = {timing[c]['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
