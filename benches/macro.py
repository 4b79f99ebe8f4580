"""Command benches of the whole Gurtick macro on transistors.

    python3 benches/macro.py BENCH        BENCH: typical, conv, lsb, wake, pd

signoff runs it once for each corner (and each supply and temperature a row asks for) with
SIGNOFF_HEADER (the kit's models at the corner), SIGNOFF_NETLIST (the leaf blocks), SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD (analog supply), SIGNOFF_VDDD (logic supply) and SIGNOFF_TEMP set.
Each conversion is one ngspice run of the macro (cells/gurtick.spice with bit 0 of the counter on
kit cells and the ctrl, which holds bits 1 to 9 and the COUNT register, co-simulated in Icarus as
its gate-level netlist), fed from 50 ohm sources with 50 ps
edges, CLK at 4.7 ns and a 10 uA PMOS-output reference. The trim code is the one recorded for
the corner in trim/codes.csv; a missing or stale record stops the bench.
Figures are printed as `name = value`; any failed run, missing event or unreadable output exits 1.
"""
from __future__ import annotations

import bisect
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gurtick import convert, trimrecord, waves  # noqa: E402

T_CLK = 4.7e-9          # system clock period of the benches
EDGE = 50e-12           # source edges
T_EN = 10e-9            # EN rises here
K_HIT = 43              # the conversion is timed to CLK edge 43, 193 ns after EN, while the wake helpers are on
T_FIRST_EDGE = 1e-9     # first CLK rising edge
LONGEST = 4.9e-9        # the longest interval the former gives at a 4.7 ns CLK (the 5 ns rows): HIT 0.2 ns
                        # before the edge it declines, inside the dead zone at every corner (deadzone bench)
COUNT_BITS = [f"count{i}" for i in range(10)]


class BenchError(RuntimeError):
    pass


def fail(message: str) -> None:
    print(f"macro.py: {message}", file=sys.stderr)
    sys.exit(1)


@dataclass
class Corner:
    name: str
    vdd: float
    vddd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls) -> "Corner":
        need = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in need if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]))


def edge(k: int) -> float:
    return T_FIRST_EDGE + k * T_CLK


def hit_time(interval: float, k: int = K_HIT) -> float:
    """HIT so that the interval to the CLK edge that ends it is `interval`. Above one period the
    HIT falls just before edge k-1, inside the dead zone, so that edge is declined."""
    return edge(k) - interval


def source(name: str, node: str, points: list[tuple[float, float]]) -> str:
    """A 50 ohm source with 50 ps edges, from (time, level) steps."""
    pwl = ["0", f"{points[0][1]:g}"] if points[0][0] > 0 else []
    level = points[0][1]
    for when, new in points:
        if when <= 0:
            level = new
            pwl = ["0", f"{new:g}"]
            continue
        pwl += [f"{when:.6e}", f"{level:g}", f"{when + EDGE:.6e}", f"{new:g}"]
        level = new
    return f"V{name} {node}_s 0 pwl({' '.join(pwl)})\nR{name} {node}_s {node} 50\n"


def clock(vddd: float) -> str:
    return (f"VCLK clk_s 0 pulse(0 {vddd:g} {T_FIRST_EDGE - EDGE / 2:.6e} {EDGE:g} {EDGE:g} {T_CLK / 2 - EDGE:.6e} {T_CLK:.6e})\n"
            "RCLK clk_s clk 50\n")


# ---- runs in progress ------------------------------------------------------------------------
RUNS_LOCK = threading.Lock()
RUNNING: dict[str, subprocess.Popen] = {}
STOPPED: set[str] = set()      # name prefixes of runs no longer needed


class RunStopped(BenchError):
    pass


def stopped(name: str) -> bool:
    return any(name.startswith(prefix) for prefix in STOPPED)


def stop_runs(prefix: str) -> None:
    """End the runs whose names start with prefix, begun or not yet begun."""
    with RUNS_LOCK:
        STOPPED.add(prefix)
        for name, process in RUNNING.items():
            if name.startswith(prefix):
                process.kill()


@dataclass
class Run:
    """One ngspice run of the macro."""
    name: str
    corner: Corner
    code: int
    hits: list[tuple[float, float]] = field(default_factory=list)   # (HIT rise time, width)
    starts: list[float] = field(default_factory=list)              # START pulse times (one CLK cycle)
    en_steps: list[tuple[float, int]] = field(default_factory=lambda: [(T_EN, 1)])
    stop: float = 3e-6
    stop_on_done: int = 1       # stop after this many DONE rising edges (0: run to the end)
    ctrl: str = "cosim"         # or "cells": the ctrl on kit-cell transistors
    extra_save: list[str] = field(default_factory=list)
    measures: str = ""
    tstep: str = "50p"          # print step: at 200p the co-simulation met time reversals and stopped
    tmax: str = "10p"           # largest time step: at 20p and above the ring's shrink per pass is wrong (design-notes item 37)

    def deck(self) -> str:
        c = self.corner
        ctrl = {"cosim": "gurtick_ctrl_cosim.spice", "cells": "gurtick_ctrl.spice"}[self.ctrl]
        folder = c.folder / self.name
        ctrl_text = (ROOT / "build/logic" / ctrl).read_text().replace("$ROOT", str(ROOT))
        (folder / "ctrl.spice").write_text(ctrl_text)
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        lines = [f"* gurtick macro run {self.name} at {c.name}",
                 f".include {c.header}", ".option klu", f".temp {c.temp:g}", f".param vdd={c.vdd:g} vddd={c.vddd:g}", f".include {c.netlist}",
                 f".include {ROOT / 'cells/gurtick.spice'}", f".include {ROOT / 'build/logic/gurtick_count_front.spice'}",
                 ".include ctrl.spice", f".include {kit}",
                 f"VA vdda 0 {c.vdd:g}", f"VD vddd 0 {c.vddd:g}",
                 "* reference: the platform's PMOS-output 10 uA source, on its own supply at the analog level",
                 "* (so VA measures the macro alone), a mirror of a 10 uA sink",
                 f"VR vref 0 {c.vdd:g}",
                 "IREFB rg 0 10u",
                 "XMR1 rg rg vref vref sg13_lv_pmos w=4u l=2u",
                 "XMR2 iref_m rg vref vref sg13_lv_pmos w=4u l=2u",
                 "XCR1 rg 0 cparasitic c=20f", "XCR2 iref_m 0 cparasitic c=20f",   # the reference's own node and wire capacitance
                 "VIREFM iref_m iref 0    $ ammeter of the reference current"]
        vh = c.vddd
        lines.append(clock(vh))
        lines.append(source("EN", "en", [(0, 0)] + [(when, vh * level) for when, level in self.en_steps]))
        hit_points = [(0.0, 0.0)]
        for rise, width in self.hits:
            hit_points += [(rise, vh), (rise + width, 0.0)]
        lines.append(source("HIT", "hit", hit_points))
        start_points = [(0.0, 0.0)]
        for when in self.starts:
            start_points += [(when, vh), (when + T_CLK, 0.0)]
        lines.append(source("START", "start", start_points))
        # the code is written once during the wake (CODE_WR a quarter period after edge 15)
        lines.append(source("WR", "code_wr", [(0.0, 0.0), (edge(15) + T_CLK / 4, vh), (edge(16) + T_CLK / 4, 0.0)]))
        for bit in range(5):
            lines.append(source(f"C{bit}", f"code_in{bit}", [(0.0, vh if self.code >> bit & 1 else 0.0)]))
        lines.append(source("TRIM", "trim", [(0.0, 0.0)]))
        pins = ("vdda vddd 0 iref en hit clk start done " + " ".join(COUNT_BITS) +
                " ovf err trim code_in0 code_in1 code_in2 code_in3 code_in4 code_wr code0 code1 code2 code3 code4"
                " trim_ok trim_err edge")
        lines.append(f"XDUT {pins} gurtick")
        for node in ["done", *COUNT_BITS, "ovf", "err", "edge"]:
            lines.append(f"XL{node} {node} 0 cparasitic c=5f")     # output pin loads
        for bit in range(5):
            lines.append(f"XLcode{bit} code{bit} 0 cparasitic c=5f")
        lines.append(self.measures)
        save = ["v(done)", *[f"v({b})" for b in COUNT_BITS], "v(ovf)", "v(err)", "v(hit)", "v(xdut.pass)", "v(xdut.rst)",
                "v(xdut.inj)", *self.extra_save]
        self.names = ["done", *COUNT_BITS, "ovf", "err", "hit", "pass", "rst", "inj", *[x if x.startswith("i(") else x[2:-1] for x in self.extra_save]]
        control = [".control", "set num_threads=1", "save " + " ".join(save)]
        if self.stop_on_done:
            control.append(f"stop when v(done) > {vh / 2:g}")
        control += [f"tran {self.tstep} {self.stop:.6e} 0 {self.tmax}", f"wrdata waves.txt {' '.join(save)}", "rusage all", "quit", ".endc", ".end"]
        return "\n".join(lines + control) + "\n"

    def run(self) -> waves.Waves:
        folder = self.corner.folder / self.name
        folder.mkdir(parents=True, exist_ok=True)
        for name in ("waves.txt", "run.log"):
            (folder / name).unlink(missing_ok=True)
        (folder / "run.sp").write_text(self.deck())
        returncode, self.cpu_s = simulate(folder, self.name)
        text = (folder / "run.log").read_text(errors="replace")
        # A time reversal of the co-simulation is not a failure by itself: an output emitted inside
        # the abandoned step may be lost, so conversion() checks every output the run depends on
        # (RST released, the code loaded, DONE and the COUNT register) in the waves themselves.
        self.reversals = [line for line in text.splitlines() if "time reversal" in line.lower()]
        bad = [line for line in text.splitlines()
               if (line.lower().startswith(("error", "fatal")) and "time reversal" not in line.lower())
               or "timestep too small" in line.lower()]
        if returncode != 0 or bad:
            raise BenchError(f"ngspice failed in {folder}: {bad[:2] or 'exit ' + str(returncode)}")
        if not (folder / "waves.txt").is_file():
            raise BenchError(f"ngspice wrote no waves.txt in {folder}")
        self.cost = analysis_cost(text)
        return waves.read(folder / "waves.txt", self.names)


def simulate(folder: Path, name: str) -> tuple[int, float]:
    """ngspice on folder/run.sp, its log in folder/run.log: exit code and CPU seconds. No
    wall-clock limit: a run's length is its stop time, and signoff bounds the bench."""
    with open(folder / "run.log", "w") as log, RUNS_LOCK:
        if stopped(name):
            raise RunStopped(f"{name}: stopped before it began, no longer needed")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        RUNNING[name] = process
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with RUNS_LOCK:
        RUNNING.pop(name, None)
        if stopped(name):
            raise RunStopped(f"{name}: stopped, no longer needed")
    return process.returncode, usage.ru_utime + usage.ru_stime


# ---- cost of a run -----------------------------------------------------------------------------
COST_LINES = {"Transient analysis time": "tran_s", "Transient load time": "load_s",
              "Transient timepoints": "points", "Transient iterations": "iterations"}


def analysis_cost(log_text: str) -> dict[str, float]:
    """The transient's own figures from `rusage all` at the end of a run's log."""
    cost = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*(Transient [a-z ]+?)(?: \(seconds\))? = (\S+)\s*$", line)
        if match and match.group(1) in COST_LINES:
            key = COST_LINES[match.group(1)]
            if key in cost:
                raise BenchError(f"rusage printed {match.group(1)} twice")
            try:
                cost[key] = float(match.group(2))
            except ValueError:
                raise BenchError(f"rusage line not a number: {line.strip()}") from None
    missing = [name for name in COST_LINES if COST_LINES[name] not in cost]
    if missing:
        raise BenchError(f"the run's log has no rusage figures: {', '.join(missing)} missing")
    return cost


def register_at_done(w: waves.Waves, t_done: float, vh: float) -> tuple[int, int]:
    """COUNT and the OVF, ERR flags (bit 0, bit 1) as DONE rises. The register is loaded with
    DONE: read it 0.5 ns later, or, in a run stopped on DONE before then, at the run's end against
    DONE's own level there, since COUNT, the flags and DONE leave the co-simulation together."""
    t_read = t_done + 0.5e-9
    full = vh
    if t_read > w.time[-1]:
        t_read = w.time[-1]
        full = waves.value_at(w, "done", t_read)
        if full <= vh / 2:
            raise BenchError(f"the run ended at {t_read:g} s with DONE at {full:.2f} V, before it rose")
    return waves.bits_at(w, COUNT_BITS, t_read, full), waves.bits_at(w, ["ovf", "err"], t_read, full)


def conversion(corner: Corner, code: int, interval: float, name: str, energy: bool = False) -> dict:
    """One conversion after the wake: the code at DONE, the PASS pulses counted, flags and times;
    with energy, the supply currents are saved and the run's waves come back too."""
    t_hit = hit_time(interval)
    extra = [f"v(code{bit})" for bit in range(5)] + (["i(VA)", "i(VD)", "i(VIREFM)"] if energy else [])
    run = Run(name, corner, code, hits=[(t_hit, 10e-9)], extra_save=extra)
    w = run.run()
    vh = corner.vddd
    released = waves.crossings(w, "rst", vh / 2, False)
    if not released or released[0] > t_hit:
        raise BenchError(f"{name}: RST was not released before the HIT at {t_hit * 1e9:.1f} ns")
    kept = waves.bits_at(w, [f"code{bit}" for bit in range(5)], t_hit, corner.vdd)
    if kept != code:
        raise BenchError(f"{name}: the dac's latches read {kept} at the HIT, not the code {code} written")
    dones = waves.crossings(w, "done", vh / 2, True, after=t_hit)
    if not dones:
        raise BenchError(f"{name}: no DONE after the HIT at {t_hit * 1e9:.1f} ns (run ended at {w.time[-1] * 1e9:.0f} ns)")
    t_done = dones[0]
    count, flags = register_at_done(w, t_done, vh)
    passes = waves.crossings(w, "pass", corner.vdd / 2, True, after=t_hit)
    passes = [t for t in passes if t < t_done]
    if flags:
        raise BenchError(f"{name}: OVF or ERR raised at DONE (count {count})")
    period = (passes[10] - passes[0]) / 10 if len(passes) > 10 else float("nan")
    result = {"count": count, "passes": len(passes), "t_hit": t_hit, "t_done": t_done, "loop": period,
              "reversals": len(run.reversals), "cpu_s_per_ns": run.cost["tran_s"] / (w.time[-1] * 1e9)}
    if energy:
        result["waves"] = w
    return result


def record_code(corner: Corner) -> int:
    try:
        return trimrecord.code_for(ROOT, corner.name)
    except trimrecord.TrimRecordError as error:
        raise BenchError(str(error)) from None


def many(corner: Corner, code: int, intervals: list[float], jobs: int = 3) -> dict[float, dict]:
    with ThreadPoolExecutor(jobs) as pool:
        futures = {i: pool.submit(conversion, corner, code, i, f"t{i * 1e9:g}ns") for i in intervals}
        return {i: f.result() for i, f in futures.items()}


def figures_from_codes(results: dict[float, dict]) -> tuple[convert.Calibration, dict[float, float]]:
    counts = {i: r["count"] for i, r in results.items()}
    cal = convert.calibrate(counts[4e-9], counts[2e-9])
    return cal, {i: convert.error_lsb(n, i, cal) for i, n in counts.items()}


def interval_label(interval: float) -> str:
    """A figure name's part for an interval: 0.3 ns is 0p3ns, as signoff reads no point in a name."""
    return f"{interval * 1e9:g}ns".replace(".", "p")


def bench_typical(corner: Corner) -> None:
    """Six conversions after two-point correction, the energy of the 5 ns one, and the logic's share."""
    code = record_code(corner)
    intervals = [0.3e-9, 1e-9, 2e-9, 3e-9, 4e-9, LONGEST]
    with ThreadPoolExecutor(len(intervals) + 1) as pool:
        futures = {i: pool.submit(conversion, corner, code, i, f"t{i * 1e9:g}ns", i == LONGEST) for i in intervals}
        future_ctrl = pool.submit(ctrl_energy_per_conversion, corner)
        results = {i: f.result() for i, f in futures.items()}
        e_ctrl = future_ctrl.result()
    cal, errors = figures_from_codes(results)
    for i in intervals:
        label = interval_label(i)
        print(f"count_{label} = {results[i]['count']}")
        print(f"passes_{label} = {results[i]['passes']}")
        print(f"err_{label}_lsb = {errors[i]:.3f}")
        print(f"cosim_reversals_{label} = {results[i]['reversals']}")
        print(f"cpu_s_per_ns_{label} = {results[i]['cpu_s_per_ns']:.3f}")
    print(f"cpu_s_per_ns_max = {max(r['cpu_s_per_ns'] for r in results.values()):.3f}")
    print(f"lsb_ps = {cal.a_s * 1e12:.3f}")
    print(f"trim_code = {code}")
    print(f"max_abserr_lsb = {max(abs(e) for e in errors.values()):.3f}")
    longest = results[LONGEST]
    for name, value in conversion_energy(corner, longest["waves"], longest["t_hit"], longest["t_done"], e_ctrl).items():
        print(f"{name} = {value:.2f}")
    print(f"t_conv_5ns_us = {(longest['t_done'] - longest['t_hit']) * 1e6:.4f}")


def bench_conv(corner: Corner) -> None:
    code = record_code(corner)
    intervals = [0.3e-9, 2e-9, 4e-9, LONGEST]
    results = many(corner, code, intervals, jobs=int(os.environ.get("MACRO_JOBS", "4")))
    cal, errors = figures_from_codes(results)
    counts = [results[i]["count"] for i in intervals]
    for i in intervals:
        print(f"count_{interval_label(i)} = {results[i]['count']}")
    print(f"abserr_0p3_lsb = {abs(errors[0.3e-9]):.3f}")
    print(f"abserr_5_lsb = {abs(errors[LONGEST]):.3f}")
    print(f"min_code_step = {min(b - a for a, b in zip(counts, counts[1:]))}")
    r = results[LONGEST]
    print(f"t_conv_5ns_us = {(r['t_done'] - r['t_hit']) * 1e6:.4f}")


def bench_lsb(corner: Corner) -> None:
    code = record_code(corner)
    results = many(corner, code, [4e-9, 2e-9], jobs=2)
    n, n_half = results[4e-9]["count"], results[2e-9]["count"]
    cal = convert.calibrate(n, n_half)
    print(f"n_4ns = {n}")
    print(f"n_2ns = {n_half}")
    print(f"lsb_ps = {cal.a_s * 1e12:.3f}")
    loop = results[4e-9]["loop"]
    if loop != loop:
        raise BenchError("fewer than 11 passes in the 4 ns conversion: no loop delay")
    print(f"loop_delay_ns = {loop * 1e9:.4f}")


def integrate(w: waves.Waves, name: str, start: float, end: float) -> float:
    """Integral of a vector over [start, end] (trapezoids on the run's own time points)."""
    t, v = w.time, w[name]
    if not (t[0] <= start < end <= t[-1]):
        raise BenchError(f"window {start:g} to {end:g} s is not inside the run")
    # the run's own points inside the window, with the window's ends interpolated
    first, last = bisect.bisect_right(t, start), bisect.bisect_left(t, end)
    times = [start, *t[first:last], end]
    values = [waves.value_at(w, name, start), *v[first:last], waves.value_at(w, name, end)]
    return sum((times[k + 1] - times[k]) * (values[k] + values[k + 1]) / 2 for k in range(len(times) - 1))


BIAS_LINES = ["v(xdut.vbn)", "v(xdut.vbp)", "v(xdut.vbsn)", "v(xdut.vbsp)", "v(xdut.vdda_sw)"]
# the P lines bias gates whose sources sit on VDDA_SW, which moves with the wake's load current
FROM_RAIL = {"vbp", "vbsp"}


def bias_errors(early: dict[str, float], late: dict[str, float]) -> dict[str, float]:
    """Each bias line's error at the first hit in mV: its value just before the hit 195 ns after
    EN against its value just before the hit 100 clocks later, when it has settled. VBN and VBSN
    are taken from VSS, VBP and VBSP from VDDA_SW (their gate-source voltages)."""
    missing = [line for line in BIAS_LINES if line not in early or line not in late]
    if missing:
        raise BenchError(f"wake: no value of {', '.join(missing)} before a hit")
    rail = "v(xdut.vdda_sw)"
    errors = {}
    for line in BIAS_LINES:
        if line == rail:
            continue
        name = line[7:-1]
        if name in FROM_RAIL:
            errors[name] = abs((early[rail] - early[line]) - (late[rail] - late[line])) * 1e3
        else:
            errors[name] = abs(early[line] - late[line]) * 1e3
    return errors


def bench_wake(corner: Corner) -> None:
    """Power-up with EN low, a first enable in which the code is written, a power-down, and the
    enable that is measured: the code must be kept, the ring must count no pass while idle, and a
    conversion started 195 ns after EN must equal one started long after it."""
    code = record_code(corner)
    t_off, t_on = 220e-9, 320e-9
    interval = 2e-9
    k_early = round((t_on + 195e-9 - T_FIRST_EDGE) / T_CLK)
    k_late = k_early + 100
    runs = {}
    with ThreadPoolExecutor(2) as pool:
        for label, k in (("early", k_early), ("late", k_late)):
            run = Run(f"wake_{label}", corner, code, hits=[(hit_time(interval, k), 10e-9)], en_steps=[(T_EN, 1), (t_off, 0), (t_on, 1)],
                      stop=t_on + 4e-6, extra_save=["v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)", *BIAS_LINES])
            runs[label] = (run, pool.submit(run.run), k)
        got = {label: (run, future.result(), k) for label, (run, future, k) in runs.items()}
    vh = corner.vddd
    codes, t_valid, lines = {}, None, {}
    for label, (run, w, k) in got.items():
        t_hit = hit_time(interval, k)
        dones = waves.crossings(w, "done", vh / 2, True, after=t_hit)
        if not dones:
            raise BenchError(f"wake_{label}: no DONE after the HIT at {t_hit * 1e9:.1f} ns")
        codes[label] = register_at_done(w, dones[0], vh)[0]
        if label == "early":
            arms = waves.crossings(w, "rst", vh / 2, False, after=t_on)
            if not arms or arms[0] > t_hit:
                raise BenchError(f"wake: the macro was not armed before the HIT at {(t_hit - t_on) * 1e9:.0f} ns after EN")
            t_valid = arms[0] - t_on
            idle = [t for t in waves.crossings(w, "pass", corner.vdd / 2, True, after=t_on) if t < t_hit]
            kept = waves.bits_at(w, [f"code{i}" for i in range(5)], t_on + 150e-9, corner.vdd)
        # each line just before its run's hit, the ring idle in both runs
        lines[label] = {line: waves.value_at(w, line[2:-1], t_hit - 1e-9) for line in BIAS_LINES}
    print(f"code_early = {codes['early']}")
    print(f"code_late = {codes['late']}")
    print(f"idle_passes = {len(idle)}")
    print(f"code_kept_errors = {int(kept != code)}")
    for line, error in bias_errors(lines["early"], lines["late"]).items():
        print(f"{line}_error_first_hit_mv = {error:.3f}")
    # a first conversion that differs from a settled one by more than 1 LSB is not valid
    valid = abs(codes["early"] - codes["late"]) <= 1
    print(f"first_code_diff = {abs(codes['early'] - codes['late'])}")
    print(f"t_valid_ns = {t_valid * 1e9 if valid else 1e4:.2f}")


def ctrl_energy_per_conversion(corner: Corner) -> float:
    """The ctrl's energy in one conversion, from benches/ctrl_energy.sp: the ctrl on kit-cell
    transistors driven through a conversion's own activity (wake, FIRED, passes, DONE_RAW). The
    macro runs co-simulate the ctrl, which draws no supply current there. The deck drives 21
    passes, where a 5 ns conversion has about 190, so the passes' share is not scaled; the deck is
    run again here, as benches share no results."""
    folder = corner.folder / "ctrl_energy"
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    body = (ROOT / "benches/ctrl_energy.sp").read_text().replace("$ROOT", str(ROOT)).split("\n", 1)[1]
    deck = "\n".join([f"* ctrl energy per conversion at {corner.name}", f".include {corner.header}", f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g} vddd={corner.vddd:g}", f".include {kit}", body])
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    text = (folder / "run.log").read_text(errors="replace")
    values = [line.split("=")[1].split()[0] for line in text.splitlines() if line.strip().startswith("e_conv_pj") and "=" in line]
    if done.returncode != 0 or not values or "failed" in values[-1]:
        raise BenchError(f"the ctrl energy run failed: see {folder}/run.log")
    return float(values[-1]) * 1e-12


def conversion_energy(corner: Corner, w: waves.Waves, t_hit: float, t_done: float, e_ctrl: float) -> dict[str, float]:
    """Energy of one conversion from HIT to DONE: both supplies, the reference and the ctrl."""
    e_a = -integrate(w, "i(va)", t_hit, t_done) * corner.vdd
    e_d = -integrate(w, "i(vd)", t_hit, t_done) * corner.vddd
    e_ref = integrate(w, "i(virefm)", t_hit, t_done) * corner.vdd
    total = e_a + e_d + e_ref + e_ctrl
    return {"e_vdda_pj": e_a * 1e12, "e_vddd_front_pj": e_d * 1e12, "e_ctrl_pj": e_ctrl * 1e12, "e_ref_pj": e_ref * 1e12,
            "logic_share_pct": 100 * (e_d + e_ctrl) / total, "e_conv_5ns_pj": total * 1e12}


def bench_pd(corner: Corner) -> None:
    """EN low, CLK running: the average current drawn from VDDA, VDDD and the reference over the
    last 20 ns of a 60 ns run. The analog blocks, the headers and the counter are transistors; the
    ctrl sits behind the off VDDD header and is co-simulated (its kit-cell netlist made the slow
    corner take over 30 minutes). Not simulated: the ctrl's own leakage from VDDD_SW, which would
    hold that rail lower and so draw a little more through the off VDDD header."""
    run = Run("pd", corner, 0, en_steps=[], stop=60e-9, stop_on_done=0,
              extra_save=["i(VA)", "i(VD)", "i(VIREFM)"], tstep="100p", tmax="100p")
    w = run.run()
    t0, t1 = 40e-9, 60e-9
    i_a = -integrate(w, "i(va)", t0, t1) / (t1 - t0)
    i_d = -integrate(w, "i(vd)", t0, t1) / (t1 - t0)
    i_r = integrate(w, "i(virefm)", t0, t1) / (t1 - t0)
    print(f"i_vdda_ua = {i_a * 1e6:.4f}")
    print(f"i_vddd_ua = {i_d * 1e6:.4f}")
    print(f"i_ref_ua = {i_r * 1e6:.4f}")
    print(f"i_pd_ua = {(i_a + i_d + abs(i_r)) * 1e6:.4f}")


BENCHES = {"typical": bench_typical, "conv": bench_conv, "lsb": bench_lsb, "wake": bench_wake, "pd": bench_pd}

# Benches whose runs at every corner (and supply and temperature) take several core-hours: CI does
# not run them (they fail there, and their rows stand in signoff/pending); `make lsb` and
# `make conv` run them, and their figures are recorded in README.md.
LONG = {"lsb": "24 conversions over the corners, supplies and temperatures", "conv": "12 conversions over the corners"}



def main(argv: list[str]) -> None:
    if len(argv) != 2 or argv[1] not in BENCHES:
        fail(f"usage: macro.py {{{','.join(BENCHES)}}}")
    if argv[1] in LONG and os.environ.get("CI") and not os.environ.get("GURTICK_LONG"):
        fail(f"not run in CI: the {argv[1]} bench takes {LONG[argv[1]]}, several core-hours; `make {argv[1]}` runs it")
    try:
        BENCHES[argv[1]](Corner.from_environment())
    except (BenchError, waves.WaveError, convert.ConversionError if hasattr(convert, "ConversionError") else ValueError) as error:
        fail(str(error))


if __name__ == "__main__":
    main(sys.argv)
