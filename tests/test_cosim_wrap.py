# --------------------------------------------------------------------------------------------------
# test_cosim_wrap.py: d_cosim view writer and the Icarus bridge's mapping
# --------------------------------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools", "synth"))
import cosim_wrap  # noqa: E402
import json2spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "logic")
DESIGN = os.path.join(CASES, "mini_design.json")
LIB = os.path.join(CASES, "mini.lib")
KIT = os.path.join(CASES, "mini_cosim_kit.spice")
TOOL = os.path.join(ROOT, "tools", "synth", "cosim_wrap.py")


def design():
    with open(DESIGN) as f:
        return json.load(f)


def build(order, tmp_path, buffer="sg13g2_buf_2", delay="10p"):
    v, s = tmp_path / "w.v", tmp_path / "w.spice"
    r = subprocess.run([sys.executable, TOOL, DESIGN, "mini", "--ports", order, "--liberty", LIB,
                        "--kit-spice", KIT, "--vvp", "$ROOT/x.vvp", "--verilog", str(v),
                        "--spice", str(s), "--buffer", buffer, "--delay", delay],
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    return r, v, s


def test_liberty_known_answer():
    caps, dirs = cosim_wrap.read_liberty(LIB)
    # the pin-level capacitance, not rise_capacitance; pF
    assert caps["sg13g2_dfrbpq_1"] == {"CLK": 0.002, "D": 0.001, "RESET_B": 0.005}
    assert dirs["sg13g2_buf_2"] == {"X": "output", "A": "input"}


def test_verilog_and_spice_known_answer(tmp_path):
    r, v, s = build("CLK RN Q Z", tmp_path)
    assert r.returncode == 0, r.stderr
    vt, st = v.read_text(), s.read_text()
    assert "input  wire [0:1] in," in vt and "output wire [0:2] out" in vt
    assert ".CLK(in[0])" in vt and ".RN(in[1])" in vt and ".Z(out[2])" in vt
    assert ".Q({out[1], out[0]})" in vt  # a bus MSB first: Q0 is out[0]
    assert "`timescale" in vt
    assert ".subckt mini CLK RN Q0 Q1 Z VDD VSS" in st
    # loads: CLK drives ff0.CLK (2 fF), RN drives ff0.RESET_B (5 fF)
    assert "XL_CLK CLK VSS cparasitic c=2.000f" in st
    assert "XL_RN RN VSS cparasitic c=5.000f" in st
    assert "AIN [CLK RN] [d_CLK d_RN]" in st
    assert "ACOSIM [d_CLK d_RN] [q_Q0 q_Q1 q_Z] null" in st
    # the kit buffer's pins in its .subckt order: X A VDD VSS
    assert "XB_Q0 Q0 a_Q0 VDD VSS sg13g2_buf_2" in st
    assert re.search(r'sim_args=\["\$ROOT/x\.vvp"\]', st)
    for key in ("rise_delay=10p", "fall_delay=10p", "delay=10p", "t_rise=10p", "t_fall=10p"):
        assert key in st
    assert "in_low={vddd/2} in_high={vddd/2}" in st and "out_high={vddd}" in st


def test_other_port_order(tmp_path):
    r, v, s = build("RN Z CLK Q", tmp_path, delay="5p")
    assert r.returncode == 0, r.stderr
    vt, st = v.read_text(), s.read_text()
    assert ".RN(in[0])" in vt and ".CLK(in[1])" in vt and ".Z(out[0])" in vt
    assert ".Q({out[2], out[1]})" in vt
    assert ".subckt mini RN Z CLK Q0 Q1 VDD VSS" in st
    assert "rise_delay=5p" in st and "rise_delay=10p" not in st


def test_bad_inputs_fail(tmp_path):
    for order in ("CLK RN Q", "CLK RN Q Z X"):
        r, v, s = build(order, tmp_path)
        assert r.returncode != 0 and not v.exists() and not s.exists()
    r, v, s = build("CLK RN Q Z", tmp_path, buffer="sg13g2_buf_9")
    assert r.returncode != 0 and "not in the kit" in r.stderr
    r, v, s = build("CLK RN Q Z", tmp_path, buffer="sg13g2_buf_odd")
    assert r.returncode != 0 and not s.exists()
    r, v, s = build("CLK RN Q Z", tmp_path, delay="1 ns")
    assert r.returncode != 0
    with pytest.raises(cosim_wrap.CosimError):
        cosim_wrap.read_liberty(str(tmp_path / "none.lib"))
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) { cell (a) { pin (A) { direction : input; } } }\n")
    with pytest.raises(cosim_wrap.CosimError):
        cosim_wrap.read_liberty(str(bad))
    garbled = tmp_path / "g.json"
    garbled.write_text('{"modules": ')
    out = tmp_path / "o.spice"
    r = subprocess.run([sys.executable, TOOL, str(garbled), "mini", "--ports", "CLK RN Q Z",
                        "--liberty", LIB, "--kit-spice", KIT, "--vvp", "x", "--verilog",
                        str(tmp_path / "o.v"), "--spice", str(out)])
    assert r.returncode != 0 and not out.exists()


def test_missing_liberty_capacitance_fails():
    d = design()
    caps, _ = cosim_wrap.read_liberty(LIB)
    del caps["sg13g2_dfrbpq_1"]["CLK"]
    bits = cosim_wrap.port_bits(d, "mini", ["CLK", "RN", "Q", "Z"])
    with pytest.raises(cosim_wrap.CosimError, match="no Liberty capacitance"):
        cosim_wrap.input_loads(d, "mini", bits, caps)


def _ngspice_digital(tmp_path, deck):
    p = tmp_path / "t.sp"
    p.write_text(deck)
    r = subprocess.run(["ngspice", "-b", str(p)], cwd=tmp_path, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, timeout=120)
    assert r.returncode == 0, r.stdout[-2000:]
    assert "mismatched" not in r.stdout, r.stdout[-2000:]
    vals = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", r.stdout, re.M))
    return {k: float(v) for k, v in vals.items() if re.fullmatch(r"[-+0-9.eE]+", v)}


def test_icarus_bridge_maps_vectors_from_the_left(tmp_path):
    # The assumption the wrapper rests on: with ascending vectors, in[k] and out[k] are the k-th
    # nodes of the d_cosim instance's lists. y = {1, a0, a1, a2 ^ a3}; the inputs rise at 10, 20,
    # 30 and 40 ns in list order.
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    (tmp_path / "probe.v").write_text(
        "`timescale 1ns / 1ps\n"
        "module probe (input wire [0:3] a, output wire [0:3] y);\n"
        "  assign y[0] = 1'b1;\n  assign y[1] = a[0];\n  assign y[2] = a[1];\n"
        "  assign y[3] = a[2] ^ a[3];\nendmodule\n")
    subprocess.run(["iverilog", "-o", str(tmp_path / "probe.vvp"), str(tmp_path / "probe.v")],
                   check=True)
    srcs = "\n".join(f"v{i} a{i} 0 pwl(0 0 {10 * (i + 1)}n 0 {10 * (i + 1)}.05n 1.2)"
                     for i in range(4))
    meas = "\n".join(f"meas tran y{i}_{t} find v(y{i}) at={t}n" for i in range(4)
                     for t in (5, 15, 25, 35, 45))
    deck = f"""probe
{srcs}
aadc [a0 a1 a2 a3] [da0 da1 da2 da3] adcm
.model adcm adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
acos [da0 da1 da2 da3] [dy0 dy1 dy2 dy3] null cos
.model cos d_cosim simulation="ivlng" delay=10p sim_args=["./probe.vvp"]
adac [dy0 dy1 dy2 dy3] [y0 y1 y2 y3] dacm
.model dacm dac_bridge out_low=0 out_high=1.2 t_rise=10p t_fall=10p
r0 y0 0 1k
r1 y1 0 1k
r2 y2 0 1k
r3 y3 0 1k
.control
tran 0.1n 50n
{meas}
.endc
.end
"""
    v = _ngspice_digital(tmp_path, deck)
    hi = {k: v[k] > 0.6 for k in v if re.fullmatch(r"y\d_\d+", k)}
    assert len(hi) == 20
    expect = {0: (1, 1, 1, 1, 1), 1: (0, 1, 1, 1, 1), 2: (0, 0, 1, 1, 1), 3: (0, 0, 0, 1, 0)}
    for i, row in expect.items():
        got = tuple(int(hi[f"y{i}_{t}"]) for t in (5, 15, 25, 35, 45))
        assert got == row, (i, got)


def test_generated_ctrl_view_on_ngspice(tmp_path):
    # The real ctrl: synthesise, then run its d_cosim instance as generated (lists and model) with
    # digital stimulus. RST (out[0]) falls on the 32nd rising CLK edge after RST_N (in[1]) rises.
    # FIRED rises at 170 ns with no pass; DONE_RAW, high from 150 ns (a watchdog run out while
    # armed), falls at 170.1 ns and rises again at 190 ns: DONE and ERR on the third edge after
    # 190 ns, and not before.
    out = tmp_path / "synth"
    subprocess.run(["bash", "tools/synth/synth.sh", str(out)], cwd=ROOT, check=True,
                   stdout=subprocess.PIPE)
    st = (out / "gurtick_ctrl_cosim.spice").read_text()
    acosim = re.search(r"^ACOSIM \[(.*?)\] \[(.*?)\] null (\S+)$", st, re.M)
    model = re.search(r'^\.model (\S+) d_cosim .*sim_args=\["(.*?)"\]', st, re.M)
    assert acosim and model and model.group(1) == acosim.group(3)
    assert model.group(2) == "$ROOT/build/logic/gurtick_ctrl.vvp"
    ins, outs = acosim.group(1).split(), acosim.group(2).split()
    assert ins[:2] == ["d_CLK", "d_RST_N"] and outs[:3] == ["q_RST", "q_CLR", "q_DONE"]
    src = []
    for n in ins:
        if n == "d_CLK":
            src.append(f"v_{n} a_{n} 0 pulse(0 1.2 2.35n 50p 50p 2.3n 4.7n)")
        elif n == "d_RST_N":
            src.append(f"v_{n} a_{n} 0 pwl(0 0 10n 0 10.05n 1.2)")
        elif n == "d_FIRED":
            src.append(f"v_{n} a_{n} 0 pwl(0 0 170n 0 170.05n 1.2)")
        elif n == "d_DONE_RAW":
            src.append(f"v_{n} a_{n} 0 pwl(0 0 150n 0 150.05n 1.2 170.1n 1.2 170.15n 0 190n 0 "
                       "190.05n 1.2)")
        else:
            src.append(f"v_{n} a_{n} 0 0")
    outs_a = " ".join(f"o_{n}" for n in outs)
    deck = f"""ctrl view
{chr(10).join(src)}
ain [{' '.join('a_' + n for n in ins)}] [{' '.join(ins)}] adcm
.model adcm adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
acosim [{' '.join(ins)}] [{' '.join(outs)}] null cm
.model cm d_cosim simulation="ivlng" delay=10p sim_args=["./ctrl.vvp"]
aout [{' '.join(outs)}] [{outs_a}] dacm
.model dacm dac_bridge out_low=0 out_high=1.2 t_rise=10p t_fall=10p
{chr(10).join(f'r{k} o_{n} 0 1k' for k, n in enumerate(outs))}
.control
tran 0.1n 220n
meas tran t_rst when v(o_q_RST)=0.6 fall=1
meas tran t_done when v(o_q_DONE)=0.6 rise=1
meas tran err find v(o_q_ERR) at=215n
meas tran ovf find v(o_q_OVF) at=215n
meas tran clr find v(o_q_CLR) at=215n
.endc
.end
"""
    shutil.copy(out / "gurtick_ctrl.vvp", tmp_path / "ctrl.vvp")
    v = _ngspice_digital(tmp_path, deck)
    # rising edges at 2.375 + 4.7 k ns; RST_N rises at 10 ns, so edge k = 2 is the first and
    # k = 33 the 32nd; DONE_RAW at 190 ns wakes the clock for k = 40, 41, 42; the bridges add 30 ps.
    assert v["t_rst"] == pytest.approx((2.375 + 4.7 * 33) * 1e-9, abs=0.1e-9)
    assert v["t_done"] == pytest.approx((2.375 + 4.7 * 42) * 1e-9, abs=0.1e-9)
    assert v["err"] > 1.1 and v["ovf"] < 0.1 and v["clr"] < 0.1
