"""Tests of the flow bench's readers (benches/flow/run.py): known answers, garbage and gaps fail."""

import importlib.util
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RUNNER = os.path.join(ROOT, "benches", "flow", "run.py")
_spec = importlib.util.spec_from_file_location("gurtick_flow_run", RUNNER)
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)

REPORT = """OpenROAD v2
FIGURE setup_slack_ns 0.8123
FIGURE hold_slack_ns 0.0456
corner slow
Startpoint: x
"""


def test_slacks_known_answer():
    assert flow.slacks(REPORT) == {"setup_slack_ns": 0.8123, "hold_slack_ns": 0.0456}
    swapped = REPORT.replace("setup_slack_ns 0.8123", "setup_slack_ns -0.0456").replace(
        "hold_slack_ns 0.0456", "hold_slack_ns 0.8123")
    assert flow.slacks(swapped) == {"setup_slack_ns": -0.0456, "hold_slack_ns": 0.8123}


def test_slacks_missing_twice_or_garbled_fail():
    with pytest.raises(flow.BenchError):
        flow.slacks("")
    with pytest.raises(flow.BenchError):
        flow.slacks("FIGURE setup_slack_ns 0.1\n")
    with pytest.raises(flow.BenchError):
        flow.slacks(REPORT + "FIGURE hold_slack_ns 0.2\n")
    with pytest.raises(flow.BenchError):
        flow.slacks(REPORT.replace("0.0456", "abc"))
    with pytest.raises(flow.BenchError):
        flow.slacks(REPORT.replace("0.0456", "1e30"))


def test_route_violations_known_answer_and_garbage():
    assert flow.route_violations(json.dumps({flow.DRC_KEY: 0, "other": 5})) == 0
    assert flow.route_violations(json.dumps({flow.DRC_KEY: 17})) == 17
    for bad in ("", "{", json.dumps({}), json.dumps({flow.DRC_KEY: "3"}),
                json.dumps({flow.DRC_KEY: -1}), json.dumps({flow.DRC_KEY: 2.5}),
                json.dumps({flow.DRC_KEY: True}), json.dumps([1])):
        with pytest.raises(flow.BenchError):
            flow.route_violations(bad)


def test_runner_fails_without_a_run(tmp_path):
    p = subprocess.run([sys.executable, RUNNER, "--no-run", "--work", str(tmp_path)], cwd=ROOT,
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert p.returncode != 0
    assert " = " not in p.stdout


def test_runner_prints_exactly_five_figures(tmp_path):
    logs = tmp_path / flow.LOGS
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({flow.DRC_KEY: 3}))
    (tmp_path / "timing_slow.log").write_text(REPORT)
    (tmp_path / "timing_fast.log").write_text(
        "FIGURE setup_slack_ns 2.5\nFIGURE hold_slack_ns -0.01\n")
    p = subprocess.run([sys.executable, RUNNER, "--no-run", "--work", str(tmp_path)], cwd=ROOT,
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert p.returncode == 0, p.stderr
    assert p.stdout.splitlines() == [
        "route_violations = 3",
        "setup_slack_slow_ns = 0.8123",
        "hold_slack_slow_ns = 0.0456",
        "setup_slack_fast_ns = 2.5000",
        "hold_slack_fast_ns = -0.0100",
    ]
    (tmp_path / "timing_fast.log").write_text("FIGURE setup_slack_ns 2.5\n")
    p = subprocess.run([sys.executable, RUNNER, "--no-run", "--work", str(tmp_path)], cwd=ROOT,
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert p.returncode != 0 and " = " not in p.stdout
