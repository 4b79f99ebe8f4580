#!/usr/bin/env python3
"""Writes a SPICE subcircuit of a mapped Yosys design (write_json) using standard cells.

Each cell instance becomes `Xname net ... cell` with its nets in the port order of the cell's
.subckt line in the kit's SPICE file, followed by VDD and VSS of the top level. The subcircuit's
ports are the top module's ports in declaration order, a bus expanded LSB first as NAME0, NAME1, ...,
then VDD VSS.

Fails (raises ConversionError, exit status 1) on: a cell type not in the kit file, a cell pin the kit
does not have, an input pin left unconnected, a constant on a cell pin (tie cells must drive them),
a net with no driver, a net with two drivers, an output port that is a constant, two ports on one net,
and a missing or garbled input file.

Usage: json2spice.py DESIGN.json TOP KIT.spice -o OUT.spice [--ports "A B BUS ..."]
(--ports gives the port order; Yosys does not always keep the declaration order.)
"""

import argparse
import json
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")


class ConversionError(Exception):
    pass


def read_kit_ports(path):
    """Return {cell: [port, ...]} from the .subckt lines of a SPICE file (with + continuations)."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise ConversionError(f"cannot read kit SPICE file {path}: {e}") from e
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports = {}
    for line in lines:
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt":
            pins = [t for t in tok[2:] if "=" not in t]
            ports[tok[1]] = pins
    if not ports:
        raise ConversionError(f"no .subckt found in {path}")
    return ports


def sanitize(name):
    name = name.lstrip("\\")
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    name = re.sub(r"_+", "_", name).strip("_")
    return name or "n"


def convert(design, top, kit_ports, source="design", port_order=None):
    """Return the SPICE text of module `top` of the Yosys JSON dict `design`.

    port_order, if given, lists the top module's port names (buses by their base name) in the order
    the subcircuit must have; it must name each port exactly once.
    """
    try:
        mod = design["modules"][top]
        mod_ports = mod["ports"]
        cells = mod["cells"]
        netnames = mod.get("netnames", {})
    except (KeyError, TypeError) as e:
        raise ConversionError(f"module {top} not found or malformed in {source}: {e}") from e

    used_lower = set()
    net_of_bit = {}

    def claim(name):
        base = name
        k = 1
        while name.lower() in used_lower:
            name = f"{base}_{k}"
            k += 1
        used_lower.add(name.lower())
        return name

    # Ports, in the given order or else in the order of the JSON file.
    names = list(mod_ports)
    if port_order is not None:
        if sorted(port_order) != sorted(names):
            raise ConversionError(
                f"port order {' '.join(port_order)} does not match the ports of {top}: "
                f"{' '.join(names)}")
        names = list(port_order)
    port_list = []
    in_ports = set()
    out_ports = set()
    for pname in names:
        p = mod_ports[pname]
        if pname.upper() in SUPPLIES:
            raise ConversionError(f"port {pname} clashes with a supply name")
        bits = p["bits"]
        if p.get("upto"):
            raise ConversionError(f"port {pname}: ascending ranges are not supported")
        offset = p.get("offset", 0)
        for i, b in enumerate(bits):
            nm = pname if len(bits) == 1 else f"{pname}{offset + i}"
            nm = sanitize(nm)
            if nm.lower() in used_lower:
                raise ConversionError(f"port name {nm} is used twice")
            if not isinstance(b, int):
                raise ConversionError(f"port {nm} is the constant {b!r}; a tie cell must drive it")
            if b in net_of_bit:
                raise ConversionError(f"ports {net_of_bit[b]} and {nm} are one net; insert a buffer")
            used_lower.add(nm.lower())
            net_of_bit[b] = nm
            port_list.append(nm)
            if p["direction"] == "input":
                in_ports.add(b)
            elif p["direction"] == "output":
                out_ports.add(b)
            else:
                raise ConversionError(f"port {pname}: direction {p['direction']} is not supported")
    for s in SUPPLIES:
        used_lower.add(s.lower())

    # Names for the other nets: public names first, then hidden ones, each sorted.
    for hidden in (0, 1):
        for nname in sorted(netnames):
            nn = netnames[nname]
            if int(nn.get("hide_name", 0)) != hidden:
                continue
            bits = nn["bits"]
            for i, b in enumerate(bits):
                if not isinstance(b, int) or b in net_of_bit:
                    continue
                nm = sanitize(nname if len(bits) == 1 else f"{nname}_{nn.get('offset', 0) + i}")
                net_of_bit[b] = claim("n_" + nm)

    def net(b):
        if b not in net_of_bit:
            net_of_bit[b] = claim(f"n_{b}")
        return net_of_bit[b]

    drivers = {b: ["input port"] for b in in_ports}
    loads = {}
    lines = []
    for cname in sorted(cells):
        c = cells[cname]
        ctype = c["type"]
        if ctype not in kit_ports:
            raise ConversionError(f"cell {cname}: type {ctype} is not in the kit SPICE file")
        conns = c.get("connections", {})
        dirs = c.get("port_directions", {})
        pins = [p for p in kit_ports[ctype] if p not in SUPPLIES]
        for p in conns:
            if p not in pins:
                raise ConversionError(f"cell {cname} ({ctype}): pin {p} is not a port of the kit cell")
        inst = claim("X" + sanitize(cname))
        nets = []
        for p in pins:
            d = dirs.get(p)
            if d not in ("input", "output"):
                raise ConversionError(f"cell {cname} ({ctype}): no direction for pin {p}")
            bits = conns.get(p, [])
            if len(bits) > 1:
                raise ConversionError(f"cell {cname}: pin {p} has {len(bits)} bits")
            if not bits:
                if d == "input":
                    raise ConversionError(f"cell {cname} ({ctype}): input {p} is unconnected")
                nets.append(claim(f"nc_{sanitize(cname)}_{p}"))
                continue
            b = bits[0]
            if not isinstance(b, int):
                raise ConversionError(
                    f"cell {cname} ({ctype}): pin {p} is the constant {b!r}; use a tie cell")
            if d == "output":
                drivers.setdefault(b, []).append(f"{cname}.{p}")
            else:
                loads.setdefault(b, []).append(f"{cname}.{p}")
            nets.append(net(b))
        lines.append(" ".join([inst] + nets + list(SUPPLIES) + [ctype]))

    for b, d in drivers.items():
        if len(d) > 1:
            raise ConversionError(f"net {net(b)} has {len(d)} drivers: {', '.join(d)}")
    for b, ld in loads.items():
        if b not in drivers:
            raise ConversionError(f"net {net(b)} has no driver (loads: {', '.join(ld)})")
    for b in out_ports:
        if b not in drivers:
            raise ConversionError(f"output port {net(b)} has no driver")

    head = [f".subckt {top}"]
    for i in range(0, len(port_list) + len(SUPPLIES), 10):
        chunk = (port_list + list(SUPPLIES))[i:i + 10]
        head.append(("+ " if i else "") + " ".join(chunk))
    head = [head[0] + " " + head[1]] + head[2:]
    return "\n".join(head + lines + [f".ends {top}"]) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("json")
    ap.add_argument("top")
    ap.add_argument("kit_spice")
    ap.add_argument("-o", "--output", required=True)
    ap.add_argument("--ports", help="top port names (buses by base name) in subcircuit order")
    a = ap.parse_args(argv)
    try:
        kit = read_kit_ports(a.kit_spice)
        try:
            with open(a.json) as f:
                design = json.load(f)
        except (OSError, ValueError) as e:
            raise ConversionError(f"cannot read {a.json}: {e}") from e
        order = a.ports.split() if a.ports is not None else None
        body = convert(design, a.top, kit, source=a.json, port_order=order)
    except ConversionError as e:
        print(f"json2spice: error: {e}", file=sys.stderr)
        return 1
    header = (f"* Generated by tools/synth/json2spice.py from {a.json} "
              f"(cell port order from {os.path.basename(a.kit_spice)}); do not edit.\n")
    with open(a.output, "w") as f:
        f.write(header + body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
