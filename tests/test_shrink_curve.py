# ----------------------------------------------------------------------------------------------
# test_shrink_curve.py: shrink-curve measurement and bench, known answers
# ----------------------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from gurtick import shrinkcurve, waves

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/shrink_curve"
sys.path.insert(0, str(ROOT / "benches"))
import shrink_curve  # noqa: E402

VDD  = 1.2
EDGE = 40e-12           # synthetic edges, 10 % to 90 % alike
LOOP = 7e-9


# ---- Synthetic waves --------------------------------------------------------------------------

def pulse_points(pulses, high=VDD):
    """Breakpoints of a train of (rise, fall) pulses with straight edges centred on the times."""
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, high), (fall - EDGE / 2, high), (fall + EDGE / 2, 0.0)]
    return points


def level(points, when):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= when <= end:
            return low if end == start else low + (high - low) * (when - start) / (end - start)
    return points[-1][1]


def write_waves(path, vectors, end):
    """A wrdata file: one time column before each vector, on the union of all breakpoints."""
    times = sorted({time for points in vectors.values() for time, _ in points} | {end})
    rows = [" ".join(f"{time:.12e} {level(points, time):.6e}" for points in vectors.values()) for time in times]
    path.write_text("\n".join(rows) + "\n")
    return waves.read(path, list(vectors))


def ring_passes(start, first, shrink, count=5, first_loss=60e-12):
    """Passes at the tap: the first one first wide, then first_loss, then shrink a pass."""
    pulses, width = [], first
    for k in range(count):
        rise = start + 6.9e-9 + k * LOOP
        pulses.append((rise, rise + width))
        width -= first_loss if k == 0 else shrink
    return pulses


def train(tmp_path, shrink, invert=False, count=5, clear_at=50e-9):
    """One injection of 2 ns at 10 ns, CLR at 50 ns; the tap carries five passes."""
    inject = pulse_points([(10e-9, 12e-9)])
    clear = pulse_points([(clear_at, clear_at + 5e-9)])
    out = pulse_points(ring_passes(10e-9, 2e-9, shrink, count))
    if invert:
        out = [(time, VDD - volts) for time, volts in out]
    return write_waves(tmp_path / "w.txt", {"inj": inject, "out": out, "clr": clear}, 60e-9)


def measure(wave):
    slot = shrinkcurve.slots(wave, "inj", "clr", VDD / 2, VDD / 2, ["2"])[0]
    return shrinkcurve.measure_slot(wave, "out", VDD / 2, slot)


# ---- Known answers ----------------------------------------------------------------------------

def test_constant_shrink_gives_its_value(tmp_path):
    result = measure(train(tmp_path, 25e-12))
    assert not result.died
    assert result.shrink == pytest.approx(25e-12, abs=0.01e-12)
    assert len(result.widths) == 5
    assert result.widths[0] == pytest.approx(2e-9, abs=0.01e-12)
    assert result.loop == pytest.approx(LOOP, abs=0.01e-12)
    # passes 2 to 5: 1940, 1915, 1890, 1865 ps
    assert result.width == pytest.approx(1.9025e-9, abs=0.01e-12)


def test_doubled_shrink_gives_double(tmp_path):
    assert measure(train(tmp_path, 50e-12)).shrink == pytest.approx(50e-12, abs=0.01e-12)


def test_dying_pulse_gives_no_figure(tmp_path):
    # three passes, then nothing with room for three more before the clear
    result = measure(train(tmp_path, 25e-12, count=3))
    assert result.died
    assert len(result.widths) == 3
    assert math.isnan(result.shrink) and math.isnan(result.width) and math.isnan(result.loop)


def test_live_pulse_cut_short_fails(tmp_path):
    # the clear cuts the third pass: two passes are too few, and the pulse did not die
    with pytest.raises(shrinkcurve.ShrinkError):
        measure(train(tmp_path, 25e-12, count=3, clear_at=32e-9))


def test_first_pass_left_out():
    # the first pass loses 60 ps, the others 25 ps
    widths = [2e-9, 1.94e-9, 1.915e-9, 1.89e-9]
    assert shrinkcurve.shrink_per_pass(widths) == pytest.approx(25e-12, abs=1e-18)


def test_swapped_edges_give_no_positive_shrink(tmp_path):
    wave = train(tmp_path, 25e-12)
    rises = waves.crossings(wave, "out", VDD / 2, True)
    falls = waves.crossings(wave, "out", VDD / 2, False)
    _, widths = shrinkcurve.pulse_widths(falls, rises)
    assert shrinkcurve.shrink_per_pass(widths) < 0
    # an inverted tap is high at the injection
    with pytest.raises(shrinkcurve.ShrinkError):
        measure(train(tmp_path, 25e-12, invert=True))


def test_pass_cut_by_the_clear_is_left_out():
    rises = [1e-9, 8e-9, 15e-9]
    falls = [3e-9, 9.9e-9]
    paired, widths = shrinkcurve.pulse_widths(rises, falls)
    assert paired == [1e-9, 8e-9]
    assert widths == pytest.approx([2e-9, 1.9e-9])


def test_spread_picks_the_worst_in_either_order():
    values = [25e-12, 30e-12, 27e-12, 28e-12]
    expected = 100 * 5e-12 / 27.5e-12
    assert shrinkcurve.spread_pct(values) == pytest.approx(expected, rel=1e-9)
    assert shrinkcurve.spread_pct(values[::-1]) == pytest.approx(expected, rel=1e-9)
    assert shrinkcurve.spread_pct(sorted(values)) == pytest.approx(expected, rel=1e-9)


def test_width_labels():
    assert [shrinkcurve.width_label(width) for width in shrink_curve.WIDTHS] == \
        ["0p6", "0p8", "0p95", "1p3", "1p8", "2p4", "3", "3p6", "4p2", "4p8", "5p3", "5p74"]


# ---- Missing or garbled input -----------------------------------------------------------------

def test_too_few_passes_fail():
    with pytest.raises(shrinkcurve.ShrinkError):
        shrinkcurve.shrink_per_pass([2e-9, 1.95e-9])
    with pytest.raises(shrinkcurve.ShrinkError):
        shrinkcurve.loop_delay([1e-9])


def test_spread_of_unsigned_or_single_values_fails():
    with pytest.raises(shrinkcurve.ShrinkError):
        shrinkcurve.spread_pct([25e-12, -3e-12, 20e-12])
    with pytest.raises(shrinkcurve.ShrinkError):
        shrinkcurve.spread_pct([25e-12])


def test_two_rises_without_a_fall_fail():
    with pytest.raises(shrinkcurve.ShrinkError):
        shrinkcurve.pulse_widths([1e-9, 2e-9], [3e-9])


def test_injections_and_clears_must_match(tmp_path):
    wave = train(tmp_path, 25e-12)
    with pytest.raises(shrinkcurve.ShrinkError):
        shrinkcurve.slots(wave, "inj", "clr", VDD / 2, VDD / 2, ["2", "3"])
    with pytest.raises(shrinkcurve.ShrinkError):
        shrinkcurve.slots(wave, "clr", "inj", VDD / 2, VDD / 2, ["2"])       # no clear after the injection


def test_garbled_or_missing_waves_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(CASES / "garbled_waves.txt", ["inj", "out", "clr"])
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "none.txt", ["inj", "out", "clr"])
    wave = train(tmp_path, 25e-12)
    with pytest.raises(waves.WaveError):
        shrinkcurve.measure_slot(wave, "tap", VDD / 2, shrinkcurve.Slot("2", 10e-9, 50e-9))


# ---- Bench ------------------------------------------------------------------------------------

def test_schedule_clears_after_the_passes_and_before_the_next():
    schedule = shrink_curve.schedule(7.2e-9)
    assert [shot.width for shot in schedule] == shrink_curve.WIDTHS
    for shot, following in zip(schedule, schedule[1:]):
        assert shot.clear - shot.start >= shot.width + shrink_curve.PASSES * 7.2e-9
        assert shot.release < following.start
    assert schedule[0].start > shrink_curve.T_LOAD + 30e-9


def test_deck_wires_the_blocks(tmp_path):
    corner = shrink_curve.macro.Corner("typical", 1.2, 1.2, 27.0, Path("h.spice"), Path("n.spice"), tmp_path)
    text = shrink_curve.deck(corner, 5, shrink_curve.schedule(7.2e-9))
    assert "XRG  inj fb out clr vbn vbp vdda_sw 0 ring" in text
    assert "XSH  out fb vbsn vbsp vdda_sw 0 shrink" in text
    assert "vbn vbn vbp vbp vbsn vbsp vdda vdda_sw 0 dac" in text
    assert "XPB  out pass fired clr pd vbn vdda_sw 0 done_raw passbuf" in text
    assert "tran 50p" in text and " 0 10p" in text and "set num_threads=1" in text
    # code 5: bits 0 and 2 high
    assert "VC0 code_in0_s 0 pwl(0 1.2)" in text and "VC1 code_in1_s 0 pwl(0 0)" in text
    assert "VC2 code_in2_s 0 pwl(0 1.2)" in text


def loss_rule(width):
    """The synthetic ring's loss a pass for an injected width: 20 ps plus 2 ps a ns."""
    return 20e-12 + 2e-3 * width


def bench_waves(tmp_path, code=5, dies=(0.6e-9,)):
    """The bench's twelve vectors for its own schedule: PASSES passes a width, losing loss_rule
    from the second pass on; the widths in dies give no pass."""
    schedule = shrink_curve.schedule(7.2e-9)
    inject = pulse_points([(shot.start, shot.start + shot.width) for shot in schedule])
    clear = pulse_points([(shrink_curve.T_EN, shrink_curve.T_ARM)] + [(shot.clear, shot.release) for shot in schedule])
    passes = []
    for shot in schedule:
        if shot.width not in dies:
            passes += ring_passes(shot.start, shot.width, loss_rule(shot.width), count=shrink_curve.PASSES + 1)
    flat = [(0.0, 0.6)]
    vectors = {"inj": inject, "out": pulse_points(passes), "clr": clear, "pass": [(0.0, 0.0)], "vbsn": flat, "vbsp": flat, "vdda_sw": flat}
    for bit in range(5):
        vectors[f"code{bit}"] = [(0.0, VDD if code >> bit & 1 else 0.0)]
    wave = write_waves(tmp_path / "bench.txt", vectors, schedule[-1].release + 1e-9)
    return schedule, wave


def test_bench_figures_from_a_known_train(tmp_path):
    corner = shrink_curve.macro.Corner("typical", VDD, VDD, 27.0, Path("h"), Path("n"), tmp_path)
    schedule, wave = bench_waves(tmp_path)
    result = shrink_curve.analyse(corner, 5, schedule, wave)
    shrinks = {slot.label: slot.shrink for slot in result.slots}
    assert math.isnan(shrinks["0p6"]) and result.slots[0].died
    assert shrinks["2p4"] == pytest.approx(24.8e-12, abs=0.01e-12)
    assert shrinks["5p74"] == pytest.approx(31.48e-12, abs=0.01e-12)
    assert result.loop == pytest.approx(LOOP, abs=0.01e-12)
    live = [loss_rule(width) * 1e12 for width in shrink_curve.WIDTHS[1:]]
    assert result.spread == pytest.approx(100 * (max(live) - min(live)) / (sum(live) / len(live)), rel=1e-6)
    # a from the passes between 2.6 and 4.7 ns wide, each slot losing loss_rule of its injected width
    losses = []
    for shot in schedule:
        width = shot.width - 60e-12
        for _ in range(shrink_curve.PASSES - 2):
            if shrink_curve.A_LOW <= width <= shrink_curve.A_HIGH:
                losses.append(loss_rule(shot.width))
            width -= loss_rule(shot.width)
    a = sum(losses) / len(losses)
    assert result.lsb == pytest.approx(a, rel=1e-6, abs=0)
    # the worst slot in 0.91 to 5.74 ns is the narrowest there (0.95 ns), the one that loses least
    inside = [width for width in shrink_curve.WIDTHS if shrink_curve.LINEAR_LOW <= width <= shrink_curve.LINEAR_HIGH]
    assert result.worst == "0p95"
    assert result.deviation == pytest.approx(max(100 * abs(loss_rule(width) / a - 1) for width in inside), rel=1e-4)
    assert math.isnan(result.linear_from)


def test_bench_without_a_spread_when_a_width_in_it_dies(tmp_path):
    corner = shrink_curve.macro.Corner("typical", VDD, VDD, 27.0, Path("h"), Path("n"), tmp_path)
    schedule, wave = bench_waves(tmp_path, dies=(0.6e-9, 0.8e-9))
    result = shrink_curve.analyse(corner, 5, schedule, wave)
    assert math.isnan(result.spread)
    assert "0p8" in result.why_no_spread


def test_bench_fails_on_a_wrong_code_or_a_dead_ring(tmp_path):
    corner = shrink_curve.macro.Corner("typical", VDD, VDD, 27.0, Path("h"), Path("n"), tmp_path)
    schedule, wave = bench_waves(tmp_path, code=4)
    with pytest.raises(shrink_curve.BenchError):
        shrink_curve.analyse(corner, 5, schedule, wave)
    schedule, wave = bench_waves(tmp_path, dies=tuple(shrink_curve.WIDTHS))
    with pytest.raises(shrink_curve.BenchError):
        shrink_curve.analyse(corner, 5, schedule, wave)


def bench_environment(tmp_path, ngspice):
    """A signoff-like environment with a stand-in ngspice first in PATH."""
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + ngspice)
    (tools / "ngspice").chmod(0o755)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(PATH=f"{tools}:{environment['PATH']}", SIGNOFF_CORNER="typical", SIGNOFF_VDD="1.2",
                       SIGNOFF_VDDD="1.2", SIGNOFF_TEMP="27", SIGNOFF_HEADER=str(tmp_path / "h.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "n.spice"), SIGNOFF_DIR=str(tmp_path / "run"), SHRINK_CODES="5")
    return environment


def run_bench(environment):
    return subprocess.run([sys.executable, str(ROOT / "benches/shrink_curve.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = run_bench(environment)
    assert done.returncode != 0
    assert "not run by signoff" in done.stderr


def test_bench_fails_on_a_simulation_error(tmp_path):
    done = run_bench(bench_environment(tmp_path, "echo 'Error: timestep too small'\nexit 1\n"))
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert done.stdout == ""


def test_bench_fails_on_a_missing_vector(tmp_path):
    # eleven vectors written where the bench saves twelve
    row = " ".join(["0 0"] * 11)
    done = run_bench(bench_environment(tmp_path, f"printf '{row}\\n{row}\\n' > waves.txt\n"))
    assert done.returncode != 0
    assert "columns" in done.stderr
    assert done.stdout == ""


# ---- Against the LSB ----------------------------------------------------------------------------

def slot_result(label, widths, died=False):
    shrink = math.nan if died else shrinkcurve.shrink_per_pass(widths)
    return shrinkcurve.SlotResult(label, widths, [k * LOOP for k in range(len(widths))], died, shrink,
                                  math.nan if died else sum(widths[1:]) / len(widths[1:]), LOOP)


def falling(first, loss, count=12):
    return [first - k * loss for k in range(count)]


def test_lsb_between_takes_only_the_passes_in_the_window():
    inside = slot_result("3", falling(3.0e-9, 25e-12))
    outside = slot_result("1", falling(1.0e-9, 50e-12))
    a = shrinkcurve.lsb_between([inside, outside], 2.6e-9, 4.7e-9)
    assert a == pytest.approx(25e-12, rel=1e-9, abs=0)
    doubled = slot_result("3p5", falling(3.5e-9, 50e-12))
    assert shrinkcurve.lsb_between([doubled], 2.6e-9, 4.7e-9) == pytest.approx(50e-12, rel=1e-9, abs=0)


def test_lsb_between_with_too_few_passes_fails():
    with pytest.raises(shrinkcurve.ShrinkError, match="needed for a"):
        shrinkcurve.lsb_between([slot_result("1", falling(1.0e-9, 25e-12))], 2.6e-9, 4.7e-9)


def test_deviation_picks_the_worst_in_either_order():
    good = slot_result("3", falling(3.0e-9, 25e-12))
    fast = slot_result("1p2", falling(1.2e-9, 26e-12))
    slow = slot_result("5", falling(5.0e-9, 24.25e-12))
    value, label = shrinkcurve.deviation_pct([good, fast, slow], 25e-12, [3e-9, 1.2e-9, 5e-9], 0.9e-9, 5.8e-9)
    assert (value, label) == (pytest.approx(4.0), "1p2")
    value, label = shrinkcurve.deviation_pct([slow, good, fast], 25e-12, [5e-9, 3e-9, 1.2e-9], 0.9e-9, 5.8e-9)
    assert (value, label) == (pytest.approx(4.0), "1p2")


def test_deviation_counts_a_dead_slot_in_range_and_skips_one_outside():
    good = slot_result("3", falling(3.0e-9, 25e-12))
    dead = slot_result("0p7", [0.7e-9, 0.5e-9], died=True)
    other = slot_result("4", falling(4.0e-9, 25.25e-12))
    assert shrinkcurve.deviation_pct([good, dead, other], 25e-12, [3e-9, 0.7e-9, 4e-9], 0.9e-9, 5.8e-9) == (pytest.approx(1.0), "4")
    assert shrinkcurve.deviation_pct([good, dead, other], 25e-12, [3e-9, 1e-9, 4e-9], 0.9e-9, 5.8e-9) == (100.0, "0p7")
    with pytest.raises(shrinkcurve.ShrinkError):
        shrinkcurve.deviation_pct([good, other], -25e-12, [3e-9, 4e-9], 0.9e-9, 5.8e-9)


def test_linear_from_stops_at_the_first_fast_slot_from_the_top():
    slots = [slot_result("0p8", falling(0.8e-9, 30e-12)), slot_result("1p2", falling(1.2e-9, 25.4e-12)),
             slot_result("3", falling(3.0e-9, 25e-12)), slot_result("5", falling(5.0e-9, 25e-12))]
    widths = [0.8e-9, 1.2e-9, 3e-9, 5e-9]
    assert shrinkcurve.linear_from(slots, 25e-12, widths) == pytest.approx(1.2e-9, abs=1e-15)
    assert shrinkcurve.linear_from(slots[::-1], 25e-12, widths[::-1]) == pytest.approx(1.2e-9, abs=1e-15)
    assert math.isnan(shrinkcurve.linear_from([slot_result("5", falling(5e-9, 30e-12))], 25e-12, [5e-9]))


def test_codes_to_run_reads_the_list_and_rejects_garbage(monkeypatch, tmp_path):
    corner = shrink_curve.macro.Corner("typical", VDD, VDD, 27.0, Path("h"), Path("n"), tmp_path)
    monkeypatch.setattr(shrink_curve.macro, "record_code", lambda corner: 7)
    monkeypatch.setenv("SHRINK_CODES", "0,trim,31,7")
    assert shrink_curve.codes_to_run(corner) == ([0, 7, 31], 7)
    monkeypatch.setenv("SHRINK_CODES", "16")
    assert shrink_curve.codes_to_run(corner) == ([16], None)
    for garbage in ("32", "x", ""):
        monkeypatch.setenv("SHRINK_CODES", garbage)
        with pytest.raises(shrink_curve.BenchError):
            shrink_curve.codes_to_run(corner)
