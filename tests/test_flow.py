# --------------------------------------------------------------------------------------------------
# test_flow.py: the flow bench's readers, known answers and garbage
# --------------------------------------------------------------------------------------------------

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

CHECK = """CHECK_SETUP begin
Warning: There are 3 unclocked register/latch pins.
  u_ctrl.expired$_DFF_PN0_/CLK
  u_ctrl.u_back.BITS[1]$_DFF_NP0_/CLK
  u_front.PASSED$_DFF_PP0_/CLK
Warning: There are 4 unconstrained endpoints.
  u_ctrl.ge320_s1$_DFF_PN0_/D
  u_ctrl.passed_s1$_DFF_PN0_/D
  u_ctrl.u_back.BITS[9]$_DFF_NP0_/D
  u_front.BIT0$_DFF_PP0_/D
CHECK_SETUP end
"""

REPORT = """OpenROAD v2
Found 3 unannotated drivers.
""" + CHECK + """FIGURE setup_slack_ns 0.8123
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


def test_check_setup_known_answer():
    found = flow.check_setup(REPORT)
    assert sorted(found) == ["unclocked register/latch pin", "unconstrained endpoint"]
    assert [n for n, _ in found["unconstrained endpoint"]] == [
        "u_ctrl.ge320_s1$_DFF_PN0_/D", "u_ctrl.passed_s1$_DFF_PN0_/D",
        "u_ctrl.u_back.BITS[9]$_DFF_NP0_/D", "u_front.BIT0$_DFF_PP0_/D"]
    assert len(found["unclocked register/latch pin"]) == 3
    assert all(reason for entries in found.values() for _, reason in entries)
    # nothing open: an empty block is clean
    assert flow.check_setup("CHECK_SETUP begin\nCHECK_SETUP end\n") == {}
    # one of each, singular
    one = ("CHECK_SETUP begin\nWarning: There is 1 unconstrained endpoint.\n"
           "  u_front.BIT0$_DFF_PP0_/D\nCHECK_SETUP end\n")
    assert [n for n, _ in flow.check_setup(one)["unconstrained endpoint"]] == [
        "u_front.BIT0$_DFF_PP0_/D"]


def test_check_setup_unlisted_or_garbled_fail():
    bad = [
        # an endpoint the SDC should bind (R21): a synchroniser fed from a port, a register input
        REPORT.replace("  u_front.BIT0$_DFF_PP0_/D", "  u_ctrl.fired_s1$_DFF_PN0_/D"),
        REPORT.replace("  u_front.BIT0$_DFF_PP0_/D", "  u_ctrl.COUNT[3]$_DFFE_PN0P_/D"),
        # a bit 10 the counter does not have, an unclocked state flop
        REPORT.replace("BITS[9]$_DFF_NP0_/D", "BITS[10]$_DFF_NP0_/D"),
        REPORT.replace("u_ctrl.expired$_DFF_PN0_/CLK", "u_ctrl.state[0]$_DFF_PN0_/CLK"),
        # a finding of another kind
        REPORT.replace("Warning: There are 3 unclocked register/latch pins.",
                       "Warning: There are 3 input ports missing set_input_delay."),
        # garbled: counts that disagree, a stray line, markers missing or twice
        REPORT.replace("There are 4 unconstrained", "There are 5 unconstrained"),
        REPORT.replace("There are 4 unconstrained", "There are 3 unconstrained"),
        REPORT.replace("CHECK_SETUP end", "something\nCHECK_SETUP end"),
        REPORT.replace("CHECK_SETUP begin\n", ""),
        REPORT.replace("CHECK_SETUP end\n", ""),
        REPORT + CHECK,
        "",
    ]
    for text in bad:
        with pytest.raises(flow.BenchError):
            flow.check_setup(text)


def test_dropped_constraints():
    flow.dropped_constraints(REPORT)
    flow.dropped_constraints("")
    log = REPORT.replace("Found 3", "[WARNING STA-1554] constraint.sdc line 50, 'u_ctrl.x/Q' is not "
                                   "a valid start point.\nFound 3")
    with pytest.raises(flow.BenchError):
        flow.dropped_constraints(log)


def test_runner_fails_without_a_run(tmp_path):
    p = subprocess.run([sys.executable, RUNNER, "--no-run", "--work", str(tmp_path)], cwd=ROOT,
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert p.returncode != 0
    assert " = " not in p.stdout


def test_runner_prints_exactly_five_figures(tmp_path):
    logs = tmp_path / flow.LOGS
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({flow.DRC_KEY: 3}))
    (tmp_path / "flow.log").write_text("make finish\n")
    (tmp_path / "timing_slow.log").write_text(REPORT)
    fast = CHECK + "FIGURE setup_slack_ns 2.5\nFIGURE hold_slack_ns -0.01\n"
    (tmp_path / "timing_fast.log").write_text(fast)

    def run():
        return subprocess.run([sys.executable, RUNNER, "--no-run", "--work", str(tmp_path)],
                              cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    p = run()
    assert p.returncode == 0, p.stderr
    assert p.stdout.splitlines() == [
        "route_violations = 3",
        "setup_slack_slow_ns = 0.8123",
        "hold_slack_slow_ns = 0.0456",
        "setup_slack_fast_ns = 2.5000",
        "hold_slack_fast_ns = -0.0100",
    ]
    assert "u_ctrl.ge320_s1$_DFF_PN0_/D: a synchroniser first stage" in p.stderr
    # each of these fails the run and prints no figure
    for name, text in (("timing_fast.log", CHECK + "FIGURE setup_slack_ns 2.5\n"),
                       ("timing_fast.log", "FIGURE setup_slack_ns 2.5\nFIGURE hold_slack_ns 0.1\n"),
                       ("timing_fast.log", fast.replace("BITS[9]", "BITS[12]")),
                       ("timing_slow.log", "[WARNING STA-1554] x is not a valid start point.\n" + REPORT),
                       ("flow.log", "[WARNING STA-1554] x is not a valid start point.\n")):
        good = (tmp_path / name).read_text()
        (tmp_path / name).write_text(text)
        p = run()
        assert p.returncode != 0 and " = " not in p.stdout, (name, text)
        (tmp_path / name).write_text(good)
    (tmp_path / "flow.log").unlink()
    p = run()
    assert p.returncode != 0 and " = " not in p.stdout
