#!/usr/bin/env python3
# --------------------------------------------------------------------------------------------------
# run.py: Gurtick logic bench, RTL and gate level in Icarus
# --------------------------------------------------------------------------------------------------
"""Gurtick logic bench (Icarus).

Prints three figures; everything else goes to stderr:
    failures = N                      summed over the RTL and the gate-level run
    unknown_outputs = N               summed over both runs
    gated_edges_per_conversion = N    largest of both runs
Exits non-zero when a build or a simulation fails or a run prints no result line.

Usage, from the project root: python3 benches/logic/run.py [--rtl-only] [--netlist FILE.v]
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
BENCH = "benches/logic/tb_gurtick_logic.sv"
ICG_MODEL = "benches/logic/sg13g2_lgcp_1_model.v"
RTL = ["rtl/gurtick_count_front.sv", "rtl/gurtick_count_back.sv", "rtl/gurtick_trim.sv",
       "rtl/gurtick_ctrl.sv", "rtl/gurtick_logic.sv"]
RESULT_RE = re.compile(
    r"^RESULT failures (\d+) unknown_outputs (\d+) gated_edges_per_conversion (-?\d+)\s*$")
# Icarus reports on the kit's specify blocks, which a zero-delay run does not use.
ICARUS_NOISE = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported"
                          r"|warning: .*timescale|: inherits timescale")


class BenchError(Exception):
    pass


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def need(tool):
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} not found on PATH")


def run(cmd, what):
    p = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    err = "\n".join(l for l in p.stderr.splitlines() if not ICARUS_NOISE.search(l))
    if p.returncode != 0:
        raise BenchError(f"{what} failed (exit {p.returncode}):\n{p.stdout[-3000:]}\n{err[-3000:]}")
    if err.strip():
        log(err)
    return p.stdout


def parse_result(out, what):
    """Return (failures, unknown_outputs, gated_edges_per_conversion) from the bench's output;
    raise unless exactly one result line is there and it counted at least one conversion."""
    hits = [RESULT_RE.match(l) for l in out.splitlines()]
    hits = [h for h in hits if h]
    if len(hits) != 1:
        raise BenchError(f"{what}: expected one RESULT line, found {len(hits)}")
    edges = int(hits[0].group(3))
    if edges < 0:
        raise BenchError(f"{what}: no conversion counted its clock edges")
    return int(hits[0].group(1)), int(hits[0].group(2)), edges


def simulate(sources, defines, tmp, tag):
    vvp = os.path.join(tmp, f"{tag}.vvp")
    cmd = ["iverilog", "-g2012", "-o", vvp, "-s", "tb_gurtick_logic"]
    cmd += [f"-D{d}" for d in defines] + [BENCH] + sources
    run(cmd, f"{tag}: iverilog")
    out = run(["vvp", "-n", vvp], f"{tag}: vvp")
    for line in out.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            log(f"{tag}: {line}")
    f, u, e = parse_result(out, tag)
    log(f"{tag}: {f} failures, {u} unknown output bits, {e} gated clock edges per conversion")
    return f, u, e


def main(argv=None):
    ap = argparse.ArgumentParser(description="Gurtick logic bench (Icarus)")
    ap.add_argument("--rtl-only", action="store_true", help="skip the gate-level run")
    ap.add_argument("--netlist", help="gate-level netlist to run instead of a fresh synthesis")
    a = ap.parse_args(argv)
    try:
        need("iverilog")
        need("vvp")
        total_f = total_u = 0
        edges = []
        with tempfile.TemporaryDirectory(prefix="gurtick_logic_") as tmp:
            f, u, e = simulate(RTL + [ICG_MODEL], [], tmp, "rtl")
            total_f += f
            total_u += u
            edges.append(e)
            if not a.rtl_only:
                pdk = os.environ.get("PDK_ROOT")
                if not pdk:
                    raise BenchError("PDK_ROOT is not set")
                models = os.path.join(pdk, "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
                cells = [os.path.join(models, "sg13g2_stdcell.v"),
                         os.path.join(models, "sg13g2_udp.v")]
                for c in cells:
                    if not os.path.isfile(c):
                        raise BenchError(f"missing kit model {c}")
                if a.netlist:
                    netlist = os.path.abspath(a.netlist)
                    if not os.path.isfile(netlist):
                        raise BenchError(f"missing netlist {netlist}")
                else:
                    need("yosys")
                    out = os.path.join(tmp, "synth")
                    run(["bash", "tools/synth/synth.sh", out], "synthesis")
                    netlist = os.path.join(out, "gurtick_logic.v")
                f, u, e = simulate([netlist] + cells, ["GATE_LEVEL"], tmp, "gate-level")
                total_f += f
                total_u += u
                edges.append(e)
    except BenchError as e:
        log(f"run.py: error: {e}")
        return 1
    print(f"failures = {total_f}")
    print(f"unknown_outputs = {total_u}")
    print(f"gated_edges_per_conversion = {max(edges)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
