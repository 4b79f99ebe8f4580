#!/usr/bin/env python3
"""Writes the XSPICE view of a block synthesised to Yosys's generic gates: ngspice's own event-driven
digital primitives, simulated natively (no co-simulation process).

From the generic-gate design (Yosys write_json after abc -g ...) of module TOP it writes .subckt TOP
with the ports of the kit-cell netlist (the given order, a bus LSB first as NAME0 NAME1 ..., then
VDD VSS), and the same analog interface as the d_cosim view (cosim_wrap.py): each input carries the
kit's cparasitic of the Liberty capacitance of the kit cell pins it drives in the kit-cell mapping
(--load-json) and is read by an adc_bridge with its threshold at {vddd}/2; each output is a
dac_bridge (0 to {vddd}) into a kit buffer cell powered from VDD and VSS.

Cells and their primitives:
  $_AND_ $_NAND_ $_OR_ $_NOR_ $_XOR_ $_XNOR_   d_and d_nand d_or d_nor d_xor d_xnor  [A B] Y
  $_ANDNOT_ $_ORNOT_                           d_and d_or  [A ~B] Y
  $_NOT_ $_BUF_                                d_inverter d_buffer
  $_DFF_{P,N}_  $_DFF_{P,N}{P,N}{0,1}_         d_dff (clock, reset or set polarity by ~ inversion)
  sg13g2_lgcp_1 (clock gate)                   d_dlatch transparent while CLK is low holding GATE,
                                               and d_and of its output with CLK: GCLK
  constant 0 / 1                               d_pulldown / d_pullup
Delays are explicit (XSPICE defaults them to 1 ns); see DELAYS.

Fails (XspiceError, exit status 1) on a missing or garbled input, a cell type it does not know, a
cell pin missing or extra, an undriven net, a net with two drivers, an undefined (x/z) constant, a
port order that does not name each port of TOP once, and the checks of cosim_wrap.py on the loads
and the buffer cell.

Usage: json2xspice.py DESIGN.json TOP --ports "A B BUS ..." --load-json KITMAPPED.json
                      --liberty LIB --kit-spice KIT.spice -o OUT.spice [--buffer sg13g2_buf_2]
"""

import argparse
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cosim_wrap  # noqa: E402
import json2spice  # noqa: E402

# Delays standing for the kit cells' typical delays, roughly: a gate 20 ps; a flop or the clock-gate
# latch 50 ps from its clock, enable, data, set or reset, plus its 1 ps output edge; bridges 10 ps.
GATE_DELAY = "rise_delay=20p fall_delay=20p"
DFF_DELAY = "clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p ic=0"
LATCH_DELAY = ("data_delay=50p enable_delay=50p set_delay=50p reset_delay=50p "
               "rise_delay=1p fall_delay=1p ic=0")
BRIDGE_DELAY = "10p"

# generic cell: (primitive, [input pins in order, "~" for an inverted one])
GATES = {
    "$_AND_": ("d_and", ["A", "B"]),
    "$_NAND_": ("d_nand", ["A", "B"]),
    "$_OR_": ("d_or", ["A", "B"]),
    "$_NOR_": ("d_nor", ["A", "B"]),
    "$_XOR_": ("d_xor", ["A", "B"]),
    "$_XNOR_": ("d_xnor", ["A", "B"]),
    "$_ANDNOT_": ("d_and", ["A", "~B"]),
    "$_ORNOT_": ("d_or", ["A", "~B"]),
    "$_NOT_": ("d_inverter", ["A"]),
    "$_BUF_": ("d_buffer", ["A"]),
}
DFF_RE = re.compile(r"\$_DFF_([PN])(?:([PN])([01]))?_$")
ICG = "sg13g2_lgcp_1"
ICG_PINS = {"CLK": "input", "GATE": "input", "GCLK": "output"}


class XspiceError(Exception):
    pass


def cell_pins(ctype):
    """Return {pin: direction} that a cell of CTYPE must have, or None if CTYPE is unknown."""
    if ctype in GATES:
        pins = {p.lstrip("~"): "input" for p in GATES[ctype][1]}
        pins["Y"] = "output"
        return pins
    m = DFF_RE.match(ctype)
    if m:
        pins = {"C": "input", "D": "input", "Q": "output"}
        if m.group(2):
            pins["R"] = "input"
        return pins
    if ctype == ICG:
        return dict(ICG_PINS)
    return None


def convert(design, top, port_order, loads, buffer, bufpins, source):
    """Return the XSPICE subcircuit text of TOP. LOADS: {input port bit name: pF}."""
    bits = cosim_wrap.port_bits(design, top, port_order)
    mod = design["modules"][top]
    cells = mod.get("cells", {})
    if not isinstance(cells, dict):
        raise XspiceError(f"module {top}: cells is not a map")

    names = {}      # bit -> digital net name
    driver = {}     # bit -> what drives it
    used_const = set()

    def net(b, where):
        if isinstance(b, str):
            if b in ("0", "1"):
                used_const.add(b)
                return "tie" + b
            raise XspiceError(f"{where}: undefined constant '{b}'")
        if b not in names:
            names[b] = f"n{b}"
        return names[b]

    def drive(b, what):
        if isinstance(b, str):
            raise XspiceError(f"{what} drives constant '{b}'")
        if b in driver:
            raise XspiceError(f"net {b} has two drivers: {driver[b]} and {what}")
        driver[b] = what

    ins = [x for x in bits if x[1] == "input"]
    outs = [x for x in bits if x[1] == "output"]
    for name, _, b, _, _ in ins:
        if isinstance(b, str):
            raise XspiceError(f"input {name} is the constant '{b}'")
        drive(b, f"input {name}")
        names[b] = f"d_{name}"

    # cells
    body, kinds = [], set()
    for k, (cname, c) in enumerate(cells.items()):
        ctype = c.get("type")
        pins = cell_pins(ctype)
        if pins is None:
            raise XspiceError(f"cell {cname}: type {ctype} is not known")
        conn = c.get("connections", {})
        if sorted(conn) != sorted(pins):
            raise XspiceError(f"cell {cname} ({ctype}): pins {' '.join(sorted(conn))}, "
                              f"expected {' '.join(sorted(pins))}")
        for p, nets in conn.items():
            if not isinstance(nets, list) or len(nets) != 1:
                raise XspiceError(f"cell {cname} ({ctype}): pin {p} is not one bit")
            if pins[p] == "output":
                drive(nets[0], f"cell {cname}")
        n = {p: net(conn[p][0], f"cell {cname} pin {p}") for p in conn}
        inst = f"a{k}"
        if ctype in GATES:
            prim, order = GATES[ctype]
            kinds.add(prim)
            args = [("~" if p.startswith("~") else "") + n[p.lstrip("~")] for p in order]
            a = args[0] if len(args) == 1 else "[" + " ".join(args) + "]"
            body.append(f"{inst} {a} {n['Y']} {top}_{prim}")
        elif ctype == ICG:
            kinds.update(("d_dlatch", "d_and"))
            lat = f"l{k}"
            body.append(f"{inst}_lat {n['GATE']} ~{n['CLK']} null null {lat} null {top}_d_dlatch")
            body.append(f"{inst}_and [{lat} {n['CLK']}] {n['GCLK']} {top}_d_and")
        else:
            m = DFF_RE.match(ctype)
            kinds.add("d_dff")
            clk = ("" if m.group(1) == "P" else "~") + n["C"]
            setn = rstn = "null"
            if m.group(2):
                r = ("" if m.group(2) == "P" else "~") + n["R"]
                if m.group(3) == "0":
                    rstn = r
                else:
                    setn = r
            body.append(f"{inst} {n['D']} {clk} {setn} {rstn} {n['Q']} null {top}_d_dff")

    # every net read (cell inputs, outputs of the block) must have a driver
    for cname, c in cells.items():
        pins = cell_pins(c["type"])
        for p, nets in c["connections"].items():
            if pins[p] == "input" and not isinstance(nets[0], str) and nets[0] not in driver:
                raise XspiceError(f"cell {cname} ({c['type']}): net {nets[0]} on pin {p} is undriven")
    for name, _, b, _, _ in outs:
        if not isinstance(b, str) and b not in driver:
            raise XspiceError(f"output {name}: net {b} is undriven")
    outnets = [net(b, f"output {name}") for name, _, b, _, _ in outs]

    ports = [x[0] for x in bits] + list(cosim_wrap.SUPPLIES)
    head = []
    for i in range(0, len(ports), 10):
        head.append(("+ " if i else f".subckt {top} ") + " ".join(ports[i:i + 10]))
    lines = [f"* Generated by tools/synth/json2xspice.py from {source}; do not edit.",
             f"* {top} as XSPICE digital primitives (ngspice's event-driven simulation): same name",
             "* and ports as the kit-cell netlist. Inputs: the Liberty pin load (cparasitic) and an",
             f"* adc_bridge at vddd/2; outputs: dac_bridge (0 to vddd) into {buffer} on VDD and VSS.",
             f"* Delays, standing for the kit cells' typical delays roughly: bridges {BRIDGE_DELAY};",
             f"* gates {GATE_DELAY}; flops {DFF_DELAY};",
             f"* clock-gate latch {LATCH_DELAY}.",
             "* XSPICE devices cut ngspice's trtol from 7 to 1 for the whole deck, and the analog time step",
             "* with it; xtrtol keeps it at 7, as in a deck with the kit-cell netlist.",
             ".option xtrtol=7",
             *head]
    for name, _, _, _, _ in ins:
        if loads.get(name, 0) > 0:
            lines.append(f"XL_{name} {name} VSS cparasitic c={loads[name] * 1e3:.3f}f")
    in_names = [x[0] for x in ins]
    lines.append(f"AIN [{' '.join(in_names)}] [{' '.join('d_' + x for x in in_names)}] {top}_in")
    for cst in sorted(used_const):
        prim = "d_pulldown" if cst == "0" else "d_pullup"
        kinds.add(prim)
        lines.append(f"atie{cst} tie{cst} {top}_{prim}")
    lines.extend(body)
    out_names = [x[0] for x in outs]
    lines.append(f"AOUT [{' '.join(outnets)}] [{' '.join('a_' + x for x in out_names)}] {top}_out")
    for x in out_names:
        nets = [{"IN": f"a_{x}", "OUT": x}.get(p, p) for p in bufpins]
        lines.append(f"XB_{x} {' '.join(nets)} {buffer}")
    lines.append(f".model {top}_in adc_bridge in_low={{vddd/2}} in_high={{vddd/2}} "
                 f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}")
    lines.append(f".model {top}_out dac_bridge out_low=0 out_high={{vddd}} out_undef={{vddd/2}} "
                 f"t_rise={BRIDGE_DELAY} t_fall={BRIDGE_DELAY}")
    for prim in sorted(kinds):
        if prim == "d_dff":
            par = DFF_DELAY
        elif prim == "d_dlatch":
            par = LATCH_DELAY
        elif prim in ("d_pullup", "d_pulldown"):
            par = ""
        else:
            par = GATE_DELAY
        lines.append(f".model {top}_{prim} {prim} {par}".rstrip())
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def read_json(path):
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, ValueError) as e:
        raise XspiceError(f"cannot read {path}: {e}") from e


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("json", help="generic-gate design (Yosys write_json)")
    ap.add_argument("top")
    ap.add_argument("--ports", required=True, help="top port names (buses by base name) in order")
    ap.add_argument("--load-json", required=True, help="kit-cell mapping of TOP, for the input loads")
    ap.add_argument("--liberty", required=True)
    ap.add_argument("--kit-spice", required=True, help="the kit's cell SPICE (buffer port order)")
    ap.add_argument("-o", "--output", required=True)
    ap.add_argument("--buffer", default="sg13g2_buf_2")
    a = ap.parse_args(argv)
    try:
        design = read_json(a.json)
        kit = read_json(a.load_json)
        order = a.ports.split()
        caps, dirs = cosim_wrap.read_liberty(a.liberty)
        try:
            kit_ports = json2spice.read_kit_ports(a.kit_spice)
        except json2spice.ConversionError as e:
            raise XspiceError(str(e)) from e
        bufpins = cosim_wrap.buffer_pins(a.buffer, kit_ports, dirs)
        kbits = cosim_wrap.port_bits(kit, a.top, order)
        loads = cosim_wrap.input_loads(kit, a.top, kbits, caps)
        text = convert(design, a.top, order, loads, a.buffer, bufpins, os.path.basename(a.json))
    except (XspiceError, cosim_wrap.CosimError) as e:
        print(f"json2xspice: error: {e}", file=sys.stderr)
        return 1
    with open(a.output, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
