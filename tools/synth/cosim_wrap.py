#!/usr/bin/env python3
"""Writes the co-simulation view of a synthesised block for ngspice's d_cosim (Icarus, "ivlng").

From the mapped Yosys design (write_json) of module TOP it writes:

  VERILOG  module TOP_cosim with one input vector `in` and one output vector `out`, both declared
           ascending ([0:N-1]), around the gate-level TOP. ngspice's Icarus bridge takes the ports
           of the root module, inputs then outputs in declaration order, and a vector's bits from
           the left index: `in[k]` is the k-th node of the d_cosim instance's input list (checked
           by tests/test_cosim_wrap.py on ngspice itself). One vector each way keeps that mapping
           free of port order.
  SPICE    .subckt TOP with the ports of the kit-cell netlist (json2spice.py: the given order, a bus
           LSB first as NAME0 NAME1 ..., then VDD VSS). Each input carries the kit's cparasitic of
           the Liberty capacitance of the cell pins that it drives in the netlist, and is read by an
           adc_bridge with its threshold at {vddd}/2; each output is a dac_bridge (0 to {vddd}) into
           a kit buffer cell powered from VDD and VSS, so the analog side sees a real driver. The
           vvp is referenced as given (e.g. $ROOT/build/logic/TOP.vvp).

Bridge delays are explicit (XSPICE defaults them to 1 ns): --delay (default 10p) for the
adc_bridge rise and fall, the d_cosim output delay and the dac_bridge ramps.

Fails (CosimError, exit status 1) on a missing or garbled input, a port order that does not name each
port of TOP once, an inout port, a cell pin with no Liberty capacitance, and a buffer cell that is not
in the kit or is not one input, one output, VDD and VSS (its pins follow the kit's .subckt order). An input that drives no
cell pin (an unused one) gets no load.

Usage: cosim_wrap.py DESIGN.json TOP --ports "A B BUS ..." --liberty LIB --kit-spice KIT.spice
                     --vvp PATH --verilog OUT.v --spice OUT.spice [--buffer sg13g2_buf_2] [--delay 10p]
"""

import argparse
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import json2spice  # noqa: E402

SUPPLIES = ("VDD", "VSS")


class CosimError(Exception):
    pass


def read_liberty(path):
    """Return ({cell: {pin: capacitance in pF}}, {cell: {pin: direction}}) from a Liberty file."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise CosimError(f"cannot read Liberty file {path}: {e}") from e
    unit = re.search(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*(\w+)\s*\)", text)
    if not unit:
        raise CosimError(f"{path}: no capacitive_load_unit")
    scale = {"pf": 1.0, "ff": 1e-3}.get(unit.group(2).lower())
    if scale is None:
        raise CosimError(f"{path}: capacitive_load_unit {unit.group(2)} is not supported")
    scale *= float(unit.group(1))
    caps, dirs, cell, pin = {}, {}, None, None
    for line in text.splitlines():
        m = re.match(r"\s*cell\s*\(\s*\"?([\w]+)\"?\s*\)", line)
        if m:
            cell, pin = m.group(1), None
            caps[cell], dirs[cell] = {}, {}
            continue
        m = re.match(r"\s*direction\s*:\s*\"?(\w+)\"?\s*;", line)
        if m and cell and pin and pin not in dirs[cell]:
            dirs[cell][pin] = m.group(1)
            continue
        m = re.match(r"\s*pin\s*\(\s*\"?([\w]+)\"?\s*\)", line)
        if m and cell:
            pin = m.group(1)
            continue
        m = re.match(r"\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", line)
        if m and cell and pin and pin not in caps[cell]:
            caps[cell][pin] = float(m.group(1)) * scale
    if not any(caps.values()):
        raise CosimError(f"{path}: no pin capacitance found")
    return caps, dirs


def buffer_pins(buffer, kit_ports, dirs):
    """Return the kit SPICE port names of BUFFER in order, with its input pin as IN and its output
    pin as OUT; the buffer must have one input, one output, VDD and VSS."""
    if buffer not in kit_ports:
        raise CosimError(f"buffer {buffer} is not in the kit SPICE file")
    ports = kit_ports[buffer]
    sig = [p for p in ports if p not in SUPPLIES]
    d = dirs.get(buffer, {})
    ins = [p for p in sig if d.get(p) == "input"]
    outs = [p for p in sig if d.get(p) == "output"]
    if len(sig) != 2 or len(ins) != 1 or len(outs) != 1 or sorted(ports) != sorted(sig + list(SUPPLIES)):
        raise CosimError(f"buffer {buffer}: ports {' '.join(ports)} are not one input, one output, "
                         "VDD and VSS")
    return ["IN" if p == ins[0] else "OUT" if p == outs[0] else p for p in ports]


def port_bits(design, top, port_order):
    """Return [(name, direction, bit, verilog_port, index)] of TOP's port bits in subcircuit order."""
    try:
        ports = design["modules"][top]["ports"]
    except (KeyError, TypeError) as e:
        raise CosimError(f"module {top} not found or malformed: {e}") from e
    if sorted(port_order) != sorted(ports):
        raise CosimError(f"port order {' '.join(port_order)} does not match the ports of {top}: "
                         f"{' '.join(ports)}")
    out = []
    for pname in port_order:
        p = ports[pname]
        if pname.upper() in SUPPLIES:
            raise CosimError(f"port {pname} clashes with a supply name")
        if p.get("direction") not in ("input", "output"):
            raise CosimError(f"port {pname}: direction {p.get('direction')} is not supported")
        if p.get("upto"):
            raise CosimError(f"port {pname}: ascending ranges are not supported")
        bits, offset = p["bits"], p.get("offset", 0)
        for i, b in enumerate(bits):
            name = pname if len(bits) == 1 else f"{pname}{offset + i}"
            idx = None if len(bits) == 1 else offset + i
            out.append((name, p["direction"], b, pname, idx))
    return out


def input_loads(design, top, bits, caps):
    """Return {port bit name: pF}: the Liberty capacitance of the cell pins each input drives."""
    cells = design["modules"][top].get("cells", {})
    load = {}
    for name, d, b, _, _ in bits:
        if d != "input":
            continue
        total, n = 0.0, 0
        for cname, c in cells.items():
            for pin, nets in c.get("connections", {}).items():
                if c.get("port_directions", {}).get(pin) == "input" and b in nets:
                    cap = caps.get(c["type"], {}).get(pin)
                    if cap is None:
                        raise CosimError(f"cell {cname} ({c['type']}): no Liberty capacitance for {pin}")
                    total += cap
                    n += 1
        load[name] = total
    return load


def verilog(top, bits, source):
    ins = [x for x in bits if x[1] == "input"]
    outs = [x for x in bits if x[1] == "output"]
    pos = {x[0]: (("in", k) if x[1] == "input" else ("out", k))
           for grp in (ins, outs) for k, x in enumerate(grp)}
    conns = {}
    for name, _, _, vport, idx in bits:
        conns.setdefault(vport, []).append((idx, name))
    lines = [f"// Generated by tools/synth/cosim_wrap.py from {source}; do not edit.",
             f"// d_cosim view of {top}: in[k] is the k-th input node of the d_cosim instance, out[k]",
             "// the k-th output node (ngspice's Icarus bridge maps a vector from its left index).",
             "`timescale 1ns / 1ps",
             f"module {top}_cosim (",
             f"    input  wire [0:{len(ins) - 1}] in,",
             f"    output wire [0:{len(outs) - 1}] out",
             ");"]
    for grp, vec in ((ins, "in"), (outs, "out")):
        for k, x in enumerate(grp):
            lines.append(f"  // {vec}[{k}] {x[0]}")
    items = []
    for vport, members in conns.items():
        if members[0][0] is None:
            v, k = pos[members[0][1]]
            items.append(f"      .{vport}({v}[{k}])")
        else:
            # a bus, MSB first in the concatenation
            parts = [f"{pos[n][0]}[{pos[n][1]}]" for _, n in sorted(members, reverse=True)]
            items.append(f"      .{vport}({{{', '.join(parts)}}})")
    lines.append(f"  {top} u_{top} (")
    lines.append(",\n".join(items))
    lines.append("  );")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spice(top, bits, loads, vvp, buffer, bufpins, delay, source):
    ins = [x[0] for x in bits if x[1] == "input"]
    outs = [x[0] for x in bits if x[1] == "output"]
    ports = [x[0] for x in bits] + list(SUPPLIES)
    head = []
    for i in range(0, len(ports), 10):
        head.append(("+ " if i else f".subckt {top} ") + " ".join(ports[i:i + 10]))
    m = f"{top}_cosim"

    def vec(names, prefix):
        return "[" + " ".join(f"{prefix}{n}" for n in names) + "]"

    lines = [f"* Generated by tools/synth/cosim_wrap.py from {source}; do not edit.",
             f"* {top} as its gate-level netlist co-simulated in Icarus (d_cosim, ivlng): same name and",
             f"* ports as the kit-cell netlist. Inputs: the Liberty pin load (cparasitic) and an adc_bridge",
             f"* at vddd/2; outputs: dac_bridge (0 to vddd) into {buffer} on VDD and VSS. Bridge delays",
             f"* {delay} each. Only one instance a deck has been run. The ctrl's own gates draw no supply",
             "* current here: energy benches need the kit-cell netlist. $ROOT in sim_args is the project root",
             "* (signoff sets it in a deck and in the files the deck includes).",
             "* XSPICE devices cut ngspice's trtol from 7 to 1 for the whole deck, and the analog time step",
             "* with it; xtrtol keeps it at 7, as in a deck with the kit-cell netlist.",
             ".option xtrtol=7",
             *head]
    for n in ins:
        if loads[n] > 0:
            lines.append(f"XL_{n} {n} VSS cparasitic c={loads[n] * 1e3:.3f}f")
    lines.append(f"AIN {vec(ins, '')} {vec(ins, 'd_')} {m}_in")
    lines.append(f"ACOSIM {vec(ins, 'd_')} {vec(outs, 'q_')} null {m}")
    lines.append(f"AOUT {vec(outs, 'q_')} {vec(outs, 'a_')} {m}_out")
    for n in outs:
        nets = [{"IN": f"a_{n}", "OUT": n}.get(p, p) for p in bufpins]
        lines.append(f"XB_{n} {' '.join(nets)} {buffer}")
    lines.append(f".model {m}_in adc_bridge in_low={{vddd/2}} in_high={{vddd/2}} "
                 f"rise_delay={delay} fall_delay={delay}")
    lines.append(f'.model {m} d_cosim simulation="ivlng" delay={delay} sim_args=["{vvp}"]')
    lines.append(f".model {m}_out dac_bridge out_low=0 out_high={{vddd}} out_undef={{vddd/2}} "
                 f"t_rise={delay} t_fall={delay}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("json")
    ap.add_argument("top")
    ap.add_argument("--ports", required=True, help="top port names (buses by base name) in order")
    ap.add_argument("--liberty", required=True)
    ap.add_argument("--kit-spice", required=True, help="the kit's cell SPICE (buffer port order)")
    ap.add_argument("--vvp", required=True, help="path of the compiled simulation in sim_args")
    ap.add_argument("--verilog", required=True)
    ap.add_argument("--spice", required=True)
    ap.add_argument("--buffer", default="sg13g2_buf_2")
    ap.add_argument("--delay", default="10p")
    a = ap.parse_args(argv)
    try:
        if not re.fullmatch(r"[0-9.]+[fpn]?", a.delay):
            raise CosimError(f"delay {a.delay} is not a time such as 10p")
        try:
            with open(a.json) as f:
                design = json.load(f)
        except (OSError, ValueError) as e:
            raise CosimError(f"cannot read {a.json}: {e}") from e
        caps, dirs = read_liberty(a.liberty)
        try:
            kit_ports = json2spice.read_kit_ports(a.kit_spice)
        except json2spice.ConversionError as e:
            raise CosimError(str(e)) from e
        bufpins = buffer_pins(a.buffer, kit_ports, dirs)
        bits = port_bits(design, a.top, a.ports.split())
        if not any(x[1] == "input" for x in bits) or not any(x[1] == "output" for x in bits):
            raise CosimError(f"{a.top} needs at least one input and one output")
        loads = input_loads(design, a.top, bits, caps)
        src = os.path.basename(a.json)
        v = verilog(a.top, bits, src)
        s = spice(a.top, bits, loads, a.vvp, a.buffer, bufpins, a.delay, src)
    except CosimError as e:
        print(f"cosim_wrap: error: {e}", file=sys.stderr)
        return 1
    with open(a.verilog, "w") as f:
        f.write(v)
    with open(a.spice, "w") as f:
        f.write(s)
    return 0


if __name__ == "__main__":
    sys.exit(main())
