# --------------------------------------------------------------------------------------------------
# test_logic.py: logic bench, its runner and the synthesised netlists
# --------------------------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

import importlib.util

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RUNNER = os.path.join(ROOT, "benches", "logic", "run.py")
_spec = importlib.util.spec_from_file_location("gurtick_logic_run", RUNNER)
logic_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_run)


def test_tools_present():
    # The bench must run: a missing simulator or synthesiser is a failure, never a skip.
    for tool in ("iverilog", "vvp", "yosys"):
        assert shutil.which(tool), f"{tool} is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"


def test_logic_bench_passes():
    p = subprocess.run([sys.executable, RUNNER], cwd=ROOT, stdout=subprocess.PIPE,
                       stderr=subprocess.PIPE, text=True)
    assert p.returncode == 0, p.stderr
    figs = dict(re.findall(r"^(\w+) = (\d+)$", p.stdout, re.M))
    assert p.stdout.count(" = ") == 3, p.stdout
    edges = int(figs.pop("gated_edges_per_conversion"))
    assert figs == {"failures": "0", "unknown_outputs": "0"}, p.stdout + p.stderr
    # clock stopped while the ring runs (R14): a handful of edges, not one per CLK cycle
    assert 4 <= edges <= 8, p.stdout
    # both runs happened
    assert "rtl: 0 failures" in p.stderr and "gate-level: 0 failures" in p.stderr


def test_result_parser_known_answer_and_garbage():
    line = "RESULT failures {} unknown_outputs {} gated_edges_per_conversion {}\n"
    assert logic_run.parse_result("x\n" + line.format(3, 7, 6), "t") == (3, 7, 6)
    assert logic_run.parse_result(line.format(7, 3, 9), "t") == (7, 3, 9)
    for bad in ("", line.format("x", 0, 6), line.format(0, 0, 6) * 2, line.format(0, 0, -1),
                "RESULT failures 0 unknown_outputs 0\n"):
        with pytest.raises(logic_run.BenchError):
            logic_run.parse_result(bad, "t")


def test_runner_fails_on_missing_netlist(tmp_path):
    p = subprocess.run([sys.executable, RUNNER, "--netlist", str(tmp_path / "none.v")], cwd=ROOT,
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert p.returncode != 0
    assert "failures =" not in p.stdout


CTRL, TRIM = "rtl/gurtick_ctrl.sv", "rtl/gurtick_trim.sv"
MUTANTS = {
    # DONE_RAW's level alone: a stale high and a slow restart end the conversion at once (R26)
    "level": (CTRL, "assign watchdog_end = expired & DONE_RAW;", "assign watchdog_end = DONE_RAW;"),
    # a rising edge alone: an expiry racing FIRED ends the conversion at once (R26)
    "edge": (CTRL, "assign watchdog_end = expired & DONE_RAW;", "assign watchdog_end = expired;"),
    # the clock kept running while the ring runs (R14)
    "clock": (CTRL, "assign waiting   = (state == S_RUN);", "assign waiting   = 1'b0;"),
    # COUNT pins straight from the counter: they move while the ring runs (R28)
    "count": (CTRL, "assign COUNT    = count_q;", "assign COUNT    = count_raw;"),
    # FIRED with no pass taken as a good conversion (R15)
    "no pass": (CTRL, "err_q   <= err_q | pass_s | ~passed_after_fired;",
                "err_q   <= err_q | pass_s;"),
    # any pass since CLR taken as the conversion's own: a stray one just before FIRED (R15)
    "first pass": (CTRL, "err_q   <= err_q | pass_s | ~passed_after_fired;",
                   "err_q   <= err_q | pass_s | ~passed_s;"),
    # passes while armed before FIRED not flagged (R16)
    "stray": (CTRL, "end else if (passed_s) begin\n              err_q <= 1'b1;",
              "end else if (1'b0) begin\n              err_q <= 1'b1;"),
    # the mutants of R22: START guard in wake, START during a run, early end while armed, the
    # two-sample filter on the 320 end; and the reset synchroniser cut to one flop
    "wake guard": (CTRL, "assign take_start    = start_rise & woken & ~TRIM;",
                   "assign take_start    = start_rise & ~TRIM;"),
    "start in run": (CTRL, "| START | start_d | CODE_WR", "| start_d | CODE_WR"),
    "early armed": (CTRL, "          S_ARMED: begin\n            if (early) begin",
                    "          S_ARMED: begin\n            if (1'b0) begin"),
    "two samples": (CTRL, "assign early         = ge320_s & ge320_d;",
                    "assign early         = ge320_s;"),
    "one reset flop": (CTRL, "reset_n  <= reset_s1;", "reset_n  <= 1'b1;"),
    # trim: a code write or START taken while trimming, TRIM woken in the run, a LOAD racing TSEL
    "write in trim": (CTRL, "load_q        <= woken & write_request & ~TRIM & ~trim_tsel;",
                      "load_q        <= woken & write_request;"),
    "start in trim": (CTRL, "assign take_start    = start_rise & woken & ~TRIM;",
                      "assign take_start    = start_rise & woken;"),
    "trim in run": (CTRL, "assign trim_wake = (TRIM ^ trim_tsel) & ~waiting;",
                    "assign trim_wake = (TRIM ^ trim_tsel);"),
    "ready load": (CTRL, "assign trim_ready    = woken & ~waiting & ~load_q;",
                   "assign trim_ready    = woken & ~waiting;"),
    "no settle": (CTRL, "assign rearm_over    = settle_q ?", "assign rearm_over    = 1'b0 ?"),
    # trim: the search's comparison both ways, the window's edges, N' = N, flags, LOAD on a failure
    "D <= 80": (TRIM, "if (!over && difference < 10'(D_TARGET))", "if (!over && difference <= 10'(D_TARGET))"),
    "D > 80": (TRIM, "if (!over && difference < 10'(D_TARGET))", "if (!over && difference > 10'(D_TARGET))"),
    "window low": (TRIM, "(difference >= 10'(D_LOW))", "(difference > 10'(D_LOW))"),
    "window high": (TRIM, "(difference <= 10'(D_HIGH))", "(difference < 10'(D_HIGH))"),
    "N' = N": (TRIM, "COUNT >= n_long", "COUNT > n_long"),
    "ovf kept in a step": (TRIM, "if (!over && difference < 10'(D_TARGET))", "if (difference < 10'(D_TARGET))"),
    "ovf passes the check": (TRIM, "(over && mask == 5'b0)", "1'b0"),
    "ovf of N forgotten": (TRIM, "assign over           = long_over | OVF;", "assign over           = OVF;"),
    "err ignored in N": (TRIM, "              if (ERR) begin\n                phase   <= T_OVER;",
                         "              if (1'b0) begin\n                phase   <= T_OVER;"),
    "load on error": (TRIM, "                phase   <= T_OVER;\n                error_q <= 1'b1;\n"
                      "              end\n            end\n          end\n\n          default",
                      "                phase   <= T_OVER;\n                error_q <= 1'b1;\n"
                      "                load_q  <= 1'b1;\n"
                      "              end\n            end\n          end\n\n          default"),
    "abort in run": (TRIM, "if (READY && !load_q && phase != T_IDLE)",
                     "if (!load_q && phase != T_IDLE)"),
    "tsel with load": (TRIM, "if (READY && !load_q && phase != T_IDLE)",
                       "if (READY && phase != T_IDLE)"),
}
# Not here: the synchronisers' second-stage clears (note 16). With a re-arm of two cycles both
# stages are sampled afresh before the ctrl reads them, so removing a clear changes nothing the
# bench, or the macro, can see.


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_bench_catches_a_broken_design(tmp_path, name):
    path, old, new = MUTANTS[name]
    src = open(os.path.join(ROOT, path)).read()
    assert src.count(old) == 1
    bad = src.replace(old, new)
    mutant = tmp_path / os.path.basename(path)
    mutant.write_text(bad)
    vvp = tmp_path / "t.vvp"
    files = [os.path.join(ROOT, f) for f in ("benches/logic/tb_gurtick_logic.sv",
                                             "benches/logic/sg13g2_lgcp_1_model.v",
                                             *logic_run.RTL) if f != path]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "tb_gurtick_logic", *files,
                    str(mutant)], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], stdout=subprocess.PIPE, text=True).stdout
    f, _, _ = logic_run.parse_result(out, "mutant")
    assert f > 0


def test_netlist_ports_and_cells(tmp_path):
    out = tmp_path / "synth"
    subprocess.run(["bash", "tools/synth/synth.sh", str(out)], cwd=ROOT, check=True,
                   stdout=subprocess.PIPE)
    text = (out / "gurtick_logic.spice").read_text()
    assert text.startswith("* Generated by tools/synth/json2spice.py")
    head = re.search(r"^\.subckt gurtick_logic (.*?)\n(?!\+)", text, re.S | re.M).group(1)
    ports = head.replace("\n+", " ").split()
    expect = ("CLK RST_N START FIRED PASS DONE_RAW TRIM CODE_WR RST CLR DONE OVF ERR LOAD TRIM_OK "
              "TRIM_ERR TSEL").split() + [f"COUNT{i}" for i in range(10)] + [f"TRIAL{i}" for i in range(5)]
    assert ports == expect + ["VDD", "VSS"]
    cells = [l.split()[-1] for l in text.splitlines() if l.startswith("X")]
    assert cells.count("sg13g2_lgcp_1") == 2  # the ctrl's clock and the trim sequencer's
    assert all(c.startswith("sg13g2_") for c in cells)
    v = (out / "gurtick_logic.v").read_text()
    assert v.startswith("// Generated by tools/synth/synth.sh")


def _subckt_ports(text, name):
    head = re.search(rf"^\.subckt {name} (.*?)\n(?!\+)", text, re.S | re.M).group(1)
    return head.replace("\n+", " ").split()


def test_counter_and_ctrl_netlists(tmp_path):
    # The views the decks instantiate: the whole counter (runt bench), the counter front on kit
    # cells and the ctrl with counter bits 1 to 9 (macro runs), the latter on kit cells and
    # co-simulated under one name and one port list.
    out = tmp_path / "synth"
    subprocess.run(["bash", "tools/synth/synth.sh", str(out)], cwd=ROOT, check=True,
                   stdout=subprocess.PIPE)

    def flops(text):
        return [l.split()[-1] for l in text.splitlines() if l.startswith("X")].count(
            "sg13g2_dfrbpq_1")

    count = [f"COUNT{i}" for i in range(10)]
    cnt = (out / "gurtick_counter.spice").read_text()
    assert _subckt_ports(cnt, "gurtick_counter") == ["PASS", "CLR", *count, "PASSED", "VDD", "VSS"]
    assert flops(cnt) == 11  # ten bits and PASSED
    front = (out / "gurtick_count_front.spice").read_text()
    assert _subckt_ports(front, "gurtick_count_front") == ["PASS", "CLR", "BIT0", "PASSED", "VDD",
                                                           "VSS"]
    assert flops(front) == 2  # bit 0 and PASSED
    expect = (["CLK", "RST_N", "START", "FIRED", "PASS", "DONE_RAW", "BIT0", "PASSED", "TRIM",
               "CODE_WR", "RST", "CLR", "DONE", "OVF", "ERR", "LOAD", "TRIM_OK", "TRIM_ERR", "TSEL",
               *count] + [f"TRIAL{i}" for i in range(5)] + ["VDD", "VSS"])
    ctrl = (out / "gurtick_ctrl.spice").read_text()
    cosim = (out / "gurtick_ctrl_cosim.spice").read_text()
    assert _subckt_ports(ctrl, "gurtick_ctrl") == expect
    assert _subckt_ports(cosim, "gurtick_ctrl") == expect
    cells = [l.split()[-1] for l in ctrl.splitlines() if l.startswith("X")]
    assert cells.count("sg13g2_lgcp_1") == 2
    # bits 1 to 9 counted inside the ctrl, and the COUNT register: at least 19 flops past the
    # state machine's own
    assert flops(ctrl) >= 19 + 20
    assert "sg13g2_" not in "".join(l for l in cosim.splitlines() if l.startswith("A"))
    assert (out / "gurtick_ctrl.vvp").stat().st_size > 0
    v = (out / "gurtick_ctrl_cosim.v").read_text()
    assert "module gurtick_ctrl_cosim" in v and "gurtick_ctrl u_gurtick_ctrl" in v
