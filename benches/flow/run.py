#!/usr/bin/env python3
# --------------------------------------------------------------------------------------------------
# run.py: Gurtick logic flow bench, OpenROAD to timing
# --------------------------------------------------------------------------------------------------
"""Flow bench of the Gurtick logic: runs tools/flow/run.sh (the kit's stock OpenROAD flow on rtl/,
then timing of the routed layout at the slow and at the fast corner, one corner loaded at a time,
with the SDC's 5% derate) and prints exactly

    route_violations = N
    setup_slack_slow_ns = X
    hold_slack_slow_ns = X
    setup_slack_fast_ns = X
    hold_slack_fast_ns = X

Everything else goes to stderr. Exits non-zero if the flow fails or a figure can't be read, and
when the constraints did not hold as written (review finding R21): a line with STA-1554 (an
exception OpenSTA dropped) in the flow's log or a timing log, or an unconstrained endpoint or an
unclocked register pin in a timing log's check_setup that is not in ALLOWED with its reason.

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

# ---- constraints that may stay open -------------------------------------------------------------
# check_setup's findings that are expected, each with its reason; anything else fails the bench.
RIPPLE = ("a ripple counter flop, clocked by PASS (bit 0) or by the bit below: no clock in the SDC; "
          "its speed is held by the runt bench on transistors")
FROM_UNCLOCKED = ("a synchroniser first stage fed only by flops on no clock; bound by set_max_delay "
                  "-to, which check_setup does not count as a constraint")
ALLOWED = {
    "unconstrained endpoint": [
        (r"u_front\.BIT0\$\w+/D", RIPPLE),
        (r"u_ctrl\.u_back\.BITS\[[1-9]\]\$\w+/D", RIPPLE),
        (r"u_ctrl\.ge320_s1\$\w+/D", FROM_UNCLOCKED + " (the count >= 320 decode of the ripple bits)"),
        (r"u_ctrl\.passed_s1\$\w+/D", FROM_UNCLOCKED + " (the counter front's PASSED)"),
    ],
    "unclocked register/latch pin": [
        (r"u_front\.(BIT0|PASSED)\$\w+/CLK", "counter front, clocked by PASS"),
        (r"u_ctrl\.u_back\.BITS\[[1-9]\]\$\w+/CLK", "ripple counter, clocked by the bit below"),
        (r"u_ctrl\.expired\$\w+/CLK", "watchdog flop, clocked by DONE_RAW"),
        (r"u_ctrl\.passed_after_fired\$\w+/CLK", "first-pass flop, clocked by PASSED"),
    ],
}
DROPPED_RE = re.compile(r"STA-1554")
BLOCK_RE = re.compile(r"^Warning: There (?:are|is) (\d+) (.+?)\.\s*$")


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


def dropped_constraints(log_text, what="log"):
    """Raise if the log shows an exception that OpenSTA dropped (STA-1554)."""
    hits = [l.strip() for l in log_text.splitlines() if DROPPED_RE.search(l)]
    if hits:
        raise BenchError(f"{what}: {len(hits)} constraints dropped (STA-1554), first: {hits[0]}")


def check_setup(report_text, what="timing report"):
    """Return {finding: [(name, reason)]} from check_setup's warnings between report.tcl's
    CHECK_SETUP lines; raise if the lines are missing or twice, a warning block is garbled or of
    an unknown kind, or a name is not in ALLOWED."""
    lines = report_text.splitlines()
    begins = [i for i, l in enumerate(lines) if l.strip() == "CHECK_SETUP begin"]
    ends = [i for i, l in enumerate(lines) if l.strip() == "CHECK_SETUP end"]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise BenchError(f"{what}: no single CHECK_SETUP block")
    body = lines[begins[0] + 1:ends[0]]
    found, i = {}, 0
    while i < len(body):
        m = BLOCK_RE.match(body[i])
        if not m:
            raise BenchError(f"{what}: unexpected check_setup line {body[i]!r}")
        count, kind = int(m.group(1)), m.group(2)
        kind = re.sub(r"s$", "", kind.replace("endpoints", "endpoint").replace("pins", "pin"))
        if kind not in ALLOWED:
            raise BenchError(f"{what}: check_setup found {count} {m.group(2)}")
        if kind in found:
            raise BenchError(f"{what}: {kind} listed twice")
        names = []
        i += 1
        while i < len(body) and body[i].startswith("  ") and body[i].strip():
            names.append(body[i].strip())
            i += 1
        if len(names) != count:
            raise BenchError(f"{what}: {count} {m.group(2)} announced, {len(names)} listed")
        entries = []
        for name in names:
            reason = next((r for pattern, r in ALLOWED[kind] if re.fullmatch(pattern, name)), None)
            if reason is None:
                raise BenchError(f"{what}: {kind} {name} is not in the allowed list")
            entries.append((name, reason))
        found[kind] = entries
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
        dropped_constraints(read(os.path.join(work, "flow.log")), "flow.log")
        timing = {}
        for c in ("slow", "fast"):
            name = f"timing_{c}.log"
            text = read(os.path.join(work, name))
            dropped_constraints(text, name)
            for kind, entries in check_setup(text, name).items():
                log(f"{name}: {len(entries)} {kind}s, each allowed:")
                for entry, reason in entries:
                    log(f"  {entry}: {reason}")
            timing[c] = slacks(text, name)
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
