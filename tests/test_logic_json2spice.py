"""Tests of tools/synth/json2spice.py (Yosys JSON to a SPICE subcircuit in the kit's port order)."""

import copy
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools", "synth"))
import json2spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "logic")
KIT = os.path.join(CASES, "mini_kit.spice")
DESIGN = os.path.join(CASES, "mini_design.json")


def design():
    with open(DESIGN) as f:
        return json.load(f)


def kit():
    return json2spice.read_kit_ports(KIT)


def cell_lines(text):
    return {l.split()[0]: l.split() for l in text.splitlines() if l.startswith("X")}


def test_kit_ports_with_continuation():
    k = kit()
    assert k["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert k["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]


def test_known_answer_pin_order():
    # The JSON lists the flop's pins as RESET_B D CLK Q; the line must follow the kit: Q CLK D RESET_B.
    text = json2spice.convert(design(), "mini", kit())
    lines = cell_lines(text)
    assert lines["Xff0"] == ["Xff0", "Q0", "CLK", "n_d_next", "RN", "VDD", "VSS", "sg13g2_dfrbpq_1"]
    assert lines["Xinv0"] == ["Xinv0", "n_d_next", "Q0", "VDD", "VSS", "sg13g2_inv_1"]
    assert lines["Xinv1"] == ["Xinv1", "Q1", "n_d_next", "VDD", "VSS", "sg13g2_inv_1"]
    assert text.splitlines()[0] == ".subckt mini CLK RN Q0 Q1 Z VDD VSS"


def test_port_order_given_both_ways():
    a = json2spice.convert(design(), "mini", kit(), port_order=["Z", "Q", "CLK", "RN"])
    b = json2spice.convert(design(), "mini", kit(), port_order=["RN", "CLK", "Q", "Z"])
    assert a.splitlines()[0] == ".subckt mini Z Q0 Q1 CLK RN VDD VSS"
    assert b.splitlines()[0] == ".subckt mini RN CLK Q0 Q1 Z VDD VSS"


def test_port_order_must_match():
    with pytest.raises(json2spice.ConversionError):
        json2spice.convert(design(), "mini", kit(), port_order=["CLK", "RN", "Q"])
    with pytest.raises(json2spice.ConversionError):
        json2spice.convert(design(), "mini", kit(), port_order=["CLK", "RN", "Q", "Z", "X"])


def test_unknown_cell_fails():
    d = design()
    d["modules"]["mini"]["cells"]["inv0"]["type"] = "sg13g2_inv_3"
    with pytest.raises(json2spice.ConversionError, match="not in the kit"):
        json2spice.convert(d, "mini", kit())


def test_unconnected_input_fails():
    d = design()
    del d["modules"]["mini"]["cells"]["ff0"]["connections"]["RESET_B"]
    with pytest.raises(json2spice.ConversionError, match="unconnected"):
        json2spice.convert(d, "mini", kit())


def test_constant_on_pin_fails():
    d = design()
    d["modules"]["mini"]["cells"]["ff0"]["connections"]["RESET_B"] = ["1"]
    with pytest.raises(json2spice.ConversionError, match="tie cell"):
        json2spice.convert(d, "mini", kit())


def test_undriven_net_and_output_fail():
    d = design()
    del d["modules"]["mini"]["cells"]["inv0"]  # net d_next loses its driver
    with pytest.raises(json2spice.ConversionError, match="no driver"):
        json2spice.convert(d, "mini", kit())
    d = design()
    del d["modules"]["mini"]["cells"]["tie0"]  # output Z floats
    with pytest.raises(json2spice.ConversionError, match="no driver"):
        json2spice.convert(d, "mini", kit())


def test_two_drivers_fail():
    d = design()
    d["modules"]["mini"]["cells"]["inv1"]["connections"]["Y"] = [6]
    with pytest.raises(json2spice.ConversionError, match="drivers"):
        json2spice.convert(d, "mini", kit())


def test_two_ports_on_one_net_fail():
    d = design()
    d["modules"]["mini"]["ports"]["Z"]["bits"] = [4]
    with pytest.raises(json2spice.ConversionError, match="one net"):
        json2spice.convert(d, "mini", kit())


def test_unconnected_output_gets_own_net():
    d = design()
    d["modules"]["mini"]["cells"]["inv1"]["connections"] = {"A": [6]}
    d["modules"]["mini"]["cells"]["tie1"] = copy.deepcopy(d["modules"]["mini"]["cells"]["tie0"])
    d["modules"]["mini"]["cells"]["tie1"]["connections"] = {"L_LO": [5]}
    lines = cell_lines(json2spice.convert(d, "mini", kit()))
    assert lines["Xinv1"][1] == "nc_inv1_Y"


def test_missing_and_garbled_inputs_fail(tmp_path):
    out = tmp_path / "o.spice"
    tool = os.path.join(ROOT, "tools", "synth", "json2spice.py")
    r = subprocess.run([sys.executable, tool, str(tmp_path / "none.json"), "mini", KIT, "-o", str(out)])
    assert r.returncode != 0 and not out.exists()
    bad = tmp_path / "bad.json"
    bad.write_text('{"modules": {"mini": ')
    r = subprocess.run([sys.executable, tool, str(bad), "mini", KIT, "-o", str(out)])
    assert r.returncode != 0 and not out.exists()
    r = subprocess.run([sys.executable, tool, DESIGN, "other", KIT, "-o", str(out)])
    assert r.returncode != 0 and not out.exists()
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    r = subprocess.run([sys.executable, tool, DESIGN, "mini", str(empty), "-o", str(out)])
    assert r.returncode != 0 and not out.exists()


def test_cli_writes_generated_header(tmp_path):
    out = tmp_path / "o.spice"
    tool = os.path.join(ROOT, "tools", "synth", "json2spice.py")
    r = subprocess.run([sys.executable, tool, DESIGN, "mini", KIT, "-o", str(out)])
    assert r.returncode == 0
    first = out.read_text().splitlines()[0]
    assert first.startswith("* Generated by tools/synth/json2spice.py")
