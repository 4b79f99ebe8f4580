"""Tests of the macro benches' own arithmetic (benches/macro.py): stimulus timing and integration."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import macro  # noqa: E402
from gurtick import waves  # noqa: E402


def test_hit_time_sets_the_interval():
    # the interval is from HIT to the CLK edge k: 0.3 ns before edge 43, and 4.8 ns before it
    assert macro.edge(43) - macro.hit_time(0.3e-9) == pytest.approx(0.3e-9, abs=1e-18)
    assert macro.edge(43) - macro.hit_time(4.8e-9) == pytest.approx(4.8e-9, abs=1e-18)
    # the longest interval puts HIT 0.2 ns before the previous edge (declined, inside the dead zone)
    assert macro.edge(42) - macro.hit_time(macro.LONGEST) == pytest.approx(0.2e-9, abs=1e-18)


def test_source_steps():
    text = macro.source("HIT", "hit", [(0.0, 0.0), (1e-9, 1.2), (3e-9, 0.0)])
    assert "RHIT hit_s hit 50" in text
    words = text.split("pwl(")[1].split(")")[0].split()
    values = [float(x) for x in words]
    # pairs: 0 0, 1n 0, 1.05n 1.2, 3n 1.2, 3.05n 0: a rising then a falling 50 ps edge
    assert values == pytest.approx([0, 0, 1e-9, 0, 1.05e-9, 1.2, 3e-9, 1.2, 3.05e-9, 0])


def test_integrate_known_area_and_window(tmp_path):
    path = tmp_path / "i.txt"
    # a current of 2 uA from 0 to 10 ns, then 0: 20 fC over the whole run, 10 fC over 0..5 ns
    rows = [(0.0, 2e-6), (10e-9, 2e-6), (10.001e-9, 0.0), (20e-9, 0.0)]
    path.write_text("\n".join(f"{t:.9e} {v:.6e}" for t, v in rows) + "\n")
    w = waves.read(path, ["i(va)"])
    assert macro.integrate(w, "i(va)", 0.0, 20e-9) == pytest.approx(20e-15, rel=1e-3)
    assert macro.integrate(w, "i(va)", 0.0, 5e-9) == pytest.approx(10e-15, rel=1e-6)
    with pytest.raises(macro.BenchError):
        macro.integrate(w, "i(va)", 5e-9, 30e-9)


def test_conversion_energy_known_answer_and_signs(tmp_path):
    # VA and VD sink 10 uA and 1 uA (ngspice gives a source's current as negative when it feeds the
    # circuit); the reference ammeter carries +10 uA into the macro; 100 ns at 1.2 V; ctrl 5 pJ
    path = tmp_path / "w.txt"
    rows = [(t, -10e-6, -1e-6, 10e-6) for t in (0.0, 50e-9, 100e-9)]
    path.write_text("\n".join(f"{t:.9e} {a:.6e} {t:.9e} {d:.6e} {t:.9e} {r:.6e}" for t, a, d, r in rows) + "\n")
    w = waves.read(path, ["i(va)", "i(vd)", "i(virefm)"])
    corner = macro.Corner("typical", 1.2, 1.2, 27.0, Path("h"), Path("n"), tmp_path)
    e = macro.conversion_energy(corner, w, 0.0, 100e-9, 5e-12)
    assert e["e_vdda_pj"] == pytest.approx(1.2, rel=1e-6)
    assert e["e_vddd_front_pj"] == pytest.approx(0.12, rel=1e-6)
    assert e["e_ref_pj"] == pytest.approx(1.2, rel=1e-6)
    assert e["e_conv_5ns_pj"] == pytest.approx(7.52, rel=1e-6)
    assert e["logic_share_pct"] == pytest.approx(100 * 5.12 / 7.52, rel=1e-6)


def test_conversion_energy_window_outside_the_run_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 -1e-6 0 0 0 0\n1e-8 -1e-6 1e-8 0 1e-8 0\n")
    w = waves.read(path, ["i(va)", "i(vd)", "i(virefm)"])
    corner = macro.Corner("typical", 1.2, 1.2, 27.0, Path("h"), Path("n"), tmp_path)
    with pytest.raises(macro.BenchError):
        macro.conversion_energy(corner, w, 0.0, 2e-8, 0.0)


def test_stopping_a_trial_leaves_codes_with_the_same_digits(monkeypatch):
    monkeypatch.setattr(macro, "STOPPED", set())
    macro.stop_runs("code2_")
    assert macro.stopped("code2_t4ns")
    assert not macro.stopped("code24_t4ns")


def register_waves(end, done, bits, ovf=0.0, rise=None):
    """Waves ending at end: DONE at done volts, COUNT bits given high at the same level.
    With rise, every output steps there and stays flat to the end."""
    times = [0.0, end] if rise is None else [0.0, rise, rise + 10e-12, end]

    def level(high):
        return [0.0, high] if rise is None else [0.0, 0.0, high, high]

    vectors = {"done": level(done), "ovf": level(ovf), "err": level(0.0)}
    for i in range(10):
        vectors[f"count{i}"] = level(done if bits >> i & 1 else 0.0)
    return waves.Waves(times, vectors)


def test_register_read_after_done():
    # a run that went on past DONE: COUNT read 0.5 ns later at full swing
    w = register_waves(10e-9, 1.2, 0b1001101001, rise=5e-9)
    assert macro.register_at_done(w, 5e-9, 1.2) == (0b1001101001, 0)


def test_register_read_in_a_run_stopped_on_done():
    # stopped with DONE at 0.7 V of 1.2 V: the bits ramp with it and still read
    w = register_waves(5e-9, 0.7, 309, ovf=0.7)
    assert macro.register_at_done(w, 4.9e-9, 1.2) == (309, 1)


def test_register_read_before_done_rose_fails():
    w = register_waves(5e-9, 0.3, 5)
    with pytest.raises(macro.BenchError):
        macro.register_at_done(w, 4.9e-9, 1.2)


def test_register_bit_between_levels_fails():
    w = register_waves(5e-9, 0.7, 0)
    w.vectors["count3"] = [0.0, 0.35]
    with pytest.raises(waves.WaveError):
        macro.register_at_done(w, 4.9e-9, 1.2)


def test_interval_label_has_no_point():
    assert macro.interval_label(0.3e-9) == "0p3ns"
    assert macro.interval_label(4.8e-9) == "4p8ns"
    assert macro.interval_label(2e-9) == "2ns"


def failing_run(tmp_path, monkeypatch, log_text):
    monkeypatch.setattr(macro, "ROOT", tmp_path)
    (tmp_path / "build/logic").mkdir(parents=True)
    corner = macro.Corner("slow", 1.08, 1.08, -40.0, Path("h"), Path("n"), tmp_path / "corner")
    run = macro.Run("pd", corner, 5)
    monkeypatch.setattr(macro.Run, "deck", lambda self: "* deck\n.end\n")

    def simulate(folder, name):
        (folder / "run.log").write_text(log_text)
        return 0, 1.0

    monkeypatch.setattr(macro, "simulate", simulate)
    return run


def test_run_with_a_failed_operating_point_fails(tmp_path, monkeypatch):
    run = failing_run(tmp_path, monkeypatch, "Error: Transient op failed, timestep too small\n")
    with pytest.raises(macro.BenchError, match="ngspice failed"):
        run.run()


def test_run_without_waves_fails(tmp_path, monkeypatch):
    run = failing_run(tmp_path, monkeypatch, "Circuit: * deck\n")
    with pytest.raises(macro.BenchError, match="no waves.txt"):
        run.run()


def test_waves_of_an_earlier_run_are_not_read(tmp_path, monkeypatch):
    run = failing_run(tmp_path, monkeypatch, "Circuit: * deck\n")
    folder = tmp_path / "corner/pd"
    folder.mkdir(parents=True)
    (folder / "waves.txt").write_text("0 0\n")
    with pytest.raises(macro.BenchError, match="no waves.txt"):
        run.run()


RUSAGE = """Total analysis time (seconds) = 95.5
Transient analysis time = 94.25
Transient load time = 80.5
Transient timepoints = 41000
Transient iterations = 120000
Transient iterations for the last time point = 0
"""


def test_analysis_cost_reads_rusage():
    cost = macro.analysis_cost("Circuit: run\n" + RUSAGE)
    assert cost == {"tran_s": 94.25, "load_s": 80.5, "points": 41000, "iterations": 120000}


def test_analysis_cost_without_rusage_fails():
    with pytest.raises(macro.BenchError, match="no rusage"):
        macro.analysis_cost("Circuit: run\nTransient analysis time = 3\n")


def test_analysis_cost_garbled_fails():
    with pytest.raises(macro.BenchError, match="not a number"):
        macro.analysis_cost(RUSAGE.replace("94.25", "9x4"))
    with pytest.raises(macro.BenchError, match="twice"):
        macro.analysis_cost(RUSAGE + "Transient load time = 1\n")


def test_bias_errors_known_answer_both_signs():
    early = {"v(xdut.vbn)": 0.6712, "v(xdut.vbp)": 0.3630, "v(xdut.vbsn)": 0.5, "v(xdut.vbsp)": 0.7,
             "v(xdut.vdda_sw)": 1.190}
    late = {"v(xdut.vbn)": 0.6700, "v(xdut.vbp)": 0.3755, "v(xdut.vbsn)": 0.5, "v(xdut.vbsp)": 0.7,
            "v(xdut.vdda_sw)": 1.200}
    errors = macro.bias_errors(early, late)
    # VBN 1.2 mV high from VSS; VBP's gate-source voltage 0.827 V early against 0.8245 V late, 2.5 mV
    assert errors["vbn"] == pytest.approx(1.2, abs=1e-6)
    assert errors["vbp"] == pytest.approx(2.5, abs=1e-6)
    assert errors["vbsn"] == pytest.approx(0.0, abs=1e-9)
    # VBSP stood still while its rail rose 10 mV: 10 mV of gate-source voltage
    assert errors["vbsp"] == pytest.approx(10.0, abs=1e-6)
    assert "vdda_sw" not in errors
    assert macro.bias_errors(late, early) == pytest.approx(errors)


def test_bias_errors_missing_line_fails():
    early = {"v(xdut.vbn)": 0.67, "v(xdut.vbp)": 0.36, "v(xdut.vbsn)": 0.5, "v(xdut.vbsp)": 0.7}
    late = dict(early, **{"v(xdut.vdda_sw)": 1.2})
    with pytest.raises(macro.BenchError):
        macro.bias_errors(early, late)
