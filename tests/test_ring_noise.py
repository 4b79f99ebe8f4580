# ----------------------------------------------------------------------------------------------
# test_ring_noise.py: known answers of the ring noise estimate
# ----------------------------------------------------------------------------------------------
"""Known answers of the ring noise estimate's arithmetic, and its refusals of garbled ngspice output."""

import importlib.util
import math
import os
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ring_noise", ROOT / "tools" / "ring_noise.py")
rn = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rn)


def test_passes_at_5ns():
    assert rn.passes() == pytest.approx(225.6, rel=1e-9)  # (5 + 0.64) ns / 25 ps
    assert rn.passes(2e-9) == pytest.approx(105.6, rel=1e-9)


def test_ramp_sigma_known_answer():
    # 1e-24 A^2/Hz over 500 ps at 5 uA: 1e-24 * 5e-10 / (2 * 2.5e-11) = 1e-23 s^2
    assert rn.ramp_sigma2(1e-24, 500e-12, 5e-6) == pytest.approx(1e-23, rel=1e-9)
    with pytest.raises(rn.RingNoiseError):
        rn.ramp_sigma2(1e-24, 0, 5e-6)


def test_width_accumulates_both_edges_of_every_stage():
    # 12 stages x 100 passes x (1 + 4) ps^2 = 6000 ps^2
    assert rn.width_sigma(1e-12, 2e-12, 100) == pytest.approx(math.sqrt(6000) * 1e-12, rel=1e-9)
    assert rn.width_sigma(2e-12, 1e-12, 100) == pytest.approx(math.sqrt(6000) * 1e-12, rel=1e-9)
    # sqrt(24 n) times the edge mean: one edge type alone gives sqrt(1200) ps
    assert rn.width_sigma(1e-12, 0, 100) == pytest.approx(math.sqrt(24 * 100) * rn.edge_sigma(1e-12, 0), rel=1e-9)
    assert rn.width_sigma(1e-12, 0, 100) == pytest.approx(34.641e-12, rel=1e-4)


def test_lsb_conversion():
    assert rn.to_lsb(50e-12) == pytest.approx(2.0)
    assert rn.to_lsb(50e-12, 20e-12) == pytest.approx(2.5)


def test_fom_of_the_budget_numbers():
    # 43 ps rms at 5 ns over 230 passes of 7.4 ns with 280 pJ: 10 log10(sigma_W^2 E / (4 T_c^2) / 1 mW) = -163.50
    n, t_loop = 230, 7.4e-9
    sigma_e = 43e-12 / math.sqrt(24 * n)
    assert rn.fom_dbc_hz(sigma_e, t_loop, 280e-12 / n) == pytest.approx(-163.50, abs=0.02)
    # twice the energy is 3 dB worse, twice the jitter 6 dB worse
    assert rn.fom_dbc_hz(sigma_e, t_loop, 560e-12 / n) == pytest.approx(-160.49, abs=0.02)
    assert rn.fom_dbc_hz(2 * sigma_e, t_loop, 280e-12 / n) == pytest.approx(-157.48, abs=0.02)


def test_ring_energy_known_answer():
    # 10 fC a stage a pass at 1.2 V, 12 stages, 225.6 passes: 32.49 pJ
    assert rn.ring_energy(10e-15, 1.2, 225.6) == pytest.approx(32.4864e-12, rel=1e-6)
    with pytest.raises(rn.RingNoiseError):
        rn.ring_energy(-1e-15, 1.2, 225.6)


FREQ = np.geomspace(1, 1e10, 201)


def test_flat_spectrum_through_the_ramp_window():
    psd = np.full_like(FREQ, 2e-24)
    assert rn.ramp_variance(FREQ, psd, 500e-12) == pytest.approx(2e-24 * 500e-12 / 2, rel=0.01)


def test_flat_spectrum_accumulates_as_n():
    psd = np.full_like(FREQ, 2e-24)
    got = rn.accumulated_variance(FREQ, psd, 500e-12, 7e-9, 200)
    assert got == pytest.approx(200 * 2e-24 * 500e-12 / 2, rel=0.03)


def test_slow_spectrum_accumulates_as_n_squared():
    # all noise below 1 kHz, far below 1/(n T): n ramps see one offset, n^2 t^2 int S df
    freq = np.array([1.0, 1e3, 1.001e3, 1e10])
    psd = np.array([1e-20, 1e-20, 1e-40, 1e-40])
    got = rn.accumulated_variance(freq, psd, 500e-12, 7e-9, 200)
    assert got == pytest.approx(200 ** 2 * (500e-12) ** 2 * 1e-20 * (1e3 - 1), rel=0.02)
    mean = rn.window_mean_variance(freq, psd, 1.4e-6)
    assert mean == pytest.approx(1e-20 * (1e3 - 1), rel=0.02)


def test_pass_sum_matches_the_direct_sum():
    freq = np.array([1.0, 1e6, 1 / 7e-9, 2 / 7e-9, 3.3e7])  # two of them on the sum's peaks
    direct = [np.exp(-2j * math.pi * f * np.arange(5) * 7e-9).sum() for f in freq]
    assert np.allclose(rn._pass_sum(freq, 7e-9, 5), direct, atol=1e-9)


def test_edge_offsets_alternate_the_ramp_kinds():
    lead, trail = rn.edge_offsets(1e-9, 2e-9)
    assert [k for _, k in lead[:4]] == ["n", "p", "n", "p"]
    assert [k for _, k in trail[:4]] == ["p", "n", "p", "n"]
    assert [t for t, _ in lead[:4]] == pytest.approx([0, 1e-9, 3e-9, 4e-9])
    assert [t for t, _ in trail[:4]] == pytest.approx([0, 2e-9, 3e-9, 5e-9])
    with pytest.raises(rn.RingNoiseError):
        rn.edge_offsets(0, 1e-9)


def common(psd_n, psd_p, cross, n_passes=4, window=0.1e-9, current=1e-6, delay=1e-9):
    return rn.common_width_variance(FREQ, psd_n, psd_p, cross, {"n": window, "p": window},
                                    {"n": current, "p": current}, {"n": delay, "p": delay}, n_passes)


def test_common_white_noise_adds_every_ramp():
    # ramps 1 ns apart, none overlapping: 12 N ramps a pass, each S t_r / (2 I^2)
    zero = np.zeros_like(FREQ)
    got = common(np.full_like(FREQ, 1e-24), zero, zero)
    assert got == pytest.approx(4 * 12 * 1e-24 * 0.1e-9 / 2 / 1e-12, rel=0.01)


def test_common_slow_noise_cancels_in_the_width():
    # all noise below 1 kHz: the twelve N ramps a pass with + and the twelve with - see the same current
    freq_slow = np.array([1.0, 1e3, 1.001e3, 1e10])
    psd = np.array([1e-20, 1e-20, 1e-40, 1e-40])
    zero = np.zeros_like(freq_slow)
    got = rn.common_width_variance(freq_slow, psd, zero, zero, {"n": 0.5e-9, "p": 0.5e-9}, {"n": 1e-6, "p": 1e-6},
                                   {"n": 0.55e-9, "p": 0.55e-9}, 200)
    same_sign = (12 * 200 * 0.5e-9 / 1e-6) ** 2 * 1e-20 * 1e3  # had the trailing edges not cancelled
    assert got < 1e-6 * same_sign


def test_common_noise_refusals():
    zero = np.zeros_like(FREQ)
    with pytest.raises(rn.RingNoiseError):
        common(np.full_like(FREQ, 1e-24), zero, zero[:-1])
    with pytest.raises(rn.RingNoiseError):
        common(np.full_like(FREQ, 1e-24), zero, zero, n_passes=0)


def test_decks_tie_the_clamps_off_and_hold_s_and_t(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    corner = {"name": "typical", "process": "tt", "vdd": 1.2, "temp": 27}
    assert rn.stage("1", "in1", "out1", "vbn", "vbp", "vs1") == "x1 in1 out1 vs1 0 vbn vbp vs1 0 ring_stage"
    tran = rn.tran_deck(corner, 1.0, 0.0)
    noise = rn.noise_deck(corner, 1.0, 0.9, 0.3)
    for deck in (tran, noise):
        assert "set num_threads=1" in deck
        assert "cornerRES.lib res_typ" in deck and "dac.spice" in deck
    assert "tran 2p 17n 0 5p" in tran  # largest step at most 10 ps
    for line in ("vhf xf.s 0 0.900000", "vtf xf.t 0 0", "vhr xr.s 0 0.300000", "vtr xr.t 0 {vdd}",
                 "xfl ifl ofl vsfl 0 vbnq vbpq vsfl 0 ring_stage"):
        assert line in noise


def test_flicker_fit():
    psd = 3e-19 / FREQ + 1e-24
    assert rn.flicker_coefficient(FREQ, psd) == pytest.approx(3e-19, rel=0.01)
    with pytest.raises(rn.RingNoiseError):
        rn.flicker_coefficient(FREQ, np.full_like(FREQ, 1e-24))


def test_spectrum_refusals():
    with pytest.raises(rn.RingNoiseError):
        rn.ramp_variance(FREQ, np.full_like(FREQ, np.nan), 500e-12)
    with pytest.raises(rn.RingNoiseError):
        rn.ramp_variance(FREQ[::-1], np.full_like(FREQ, 1e-24), 500e-12)
    with pytest.raises(rn.RingNoiseError):
        rn.accumulated_variance(FREQ[10:], np.full_like(FREQ[10:], 1e-24), 500e-12, 7e-9, 200, f_low=1.0)


def test_crossing_direction():
    t = np.linspace(0, 2e-9, 201)
    v = np.where(t < 1e-9, t / 1e-9, 2 - t / 1e-9)  # up to 1 at 1 ns, back down
    assert rn.crossing(t, v, 0.5, True) == pytest.approx(0.5e-9, rel=1e-6)
    assert rn.crossing(t, v, 0.5, False) == pytest.approx(1.5e-9, rel=1e-6)
    with pytest.raises(rn.RingNoiseError):
        rn.crossing(t, v, 2.0, True)


def ramp(t, t0, t1, v0, v1):
    return np.clip(v0 + (v1 - v0) * (t - t0) / (t1 - t0), min(v0, v1), max(v0, v1))


def test_edge_figures_on_known_waveforms():
    t = np.linspace(0, 8e-9, 16001)
    vdd = 1.2
    v_in = np.where(t < 3e-9, ramp(t, 1e-9, 1.05e-9, 0, vdd), ramp(t, 5e-9, 5.05e-9, vdd, 0))
    # s falls from 1.2 V at 1.0 ns to 0 at 2.0 ns (V_M = 0.6 at 1.5 ns); rises from 0 at 5 ns to 1.2 at 5.5 ns
    v_s = np.where(t < 3e-9, ramp(t, 1e-9, 2e-9, vdd, 0), ramp(t, 5e-9, 5.5e-9, 0, vdd))
    v_t = np.where(t < 3e-9, ramp(t, 1.5e-9, 1.6e-9, 0, vdd), ramp(t, 5.25e-9, 5.35e-9, vdd, 0))  # mid at 1.55 / 5.3 ns
    v_out = np.where(t < 3e-9, ramp(t, 1.55e-9, 1.65e-9, vdd, 0), ramp(t, 5.35e-9, 5.45e-9, 0, vdd))  # 1.6 / 5.4 ns
    e = rn.edge_figures(t, v_in, v_s, v_t, v_out, 0.6, vdd)
    assert e["n"]["delay_s"] == pytest.approx(0.575e-9, rel=1e-3)
    assert e["n"]["window_s"] == pytest.approx(0.525e-9, rel=1e-3)
    assert e["n"]["slope_v_s"] == pytest.approx(1.2e9, rel=1e-3)
    assert e["n"]["mid_v"] == pytest.approx(0.9, abs=1e-3)
    assert e["p"]["delay_s"] == pytest.approx(0.375e-9, rel=1e-3)
    assert e["p"]["window_s"] == pytest.approx(0.275e-9, rel=1e-3)
    assert e["p"]["slope_v_s"] == pytest.approx(2.4e9, rel=1e-3)
    assert e["p"]["mid_v"] == pytest.approx(0.3, abs=1e-3)


def test_supply_charge_less_standing_current():
    t = np.linspace(0, 4e-9, 4001)
    i = np.where((t > 2e-9) & (t < 3e-9), -10e-6, 0) - 1e-9  # 10 uA for 1 ns on 1 nA of leakage
    assert rn.supply_charge(t, i, 1.5e-9, 4e-9) == pytest.approx(10e-15, rel=0.01)


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) \n 0 1\n 1e-9 2\n 2e-9 3\n")
    assert rn.read_columns(good, ("v(a)",)).shape == (3, 2)
    for name, text in (("short", " time v(a)\n 0 1\n 1e-9\n 2e-9 3\n"), ("word", " time v(a)\n 0 1\n 1e-9 x\n 2e-9 3\n"),
                       ("nan", " time v(a)\n 0 1\n 1e-9 nan\n 2e-9 3\n"), ("empty", "")):
        bad = tmp_path / f"{name}.txt"
        bad.write_text(text)
        with pytest.raises(rn.RingNoiseError):
            rn.read_columns(bad, ("v(a)",))
    with pytest.raises(rn.RingNoiseError):
        rn.read_columns(good, ("v(b)",))
    with pytest.raises(rn.RingNoiseError):
        rn.read_columns(tmp_path / "missing.txt", ("v(a)",))


def test_read_values():
    log = "i(vhf) = -5.9e-06\nv(vbn) = 4.24e-01\n"
    assert rn.read_values(log, ("i(vhf)", "v(vbn)")) == {"i(vhf)": -5.9e-06, "v(vbn)": 0.424}
    for bad in ("i(vhf) = -5.9e-06\n", "i(vhf) = oops\nv(vbn) = 1\n", "i(vhf) = nan\nv(vbn) = 1\n"):
        with pytest.raises(rn.RingNoiseError):
            rn.read_values(bad, ("i(vhf)", "v(vbn)"))


def fake_ngspice(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")


@pytest.mark.parametrize("body", [
    "echo ring_tran_done\necho 'time v(in1)' > tran.txt\necho '0 garbage' >> tran.txt\n",  # garbled data
    "echo 'Error: unknown subckt: ring_stage'\necho ring_tran_done\n",  # an error line
    "exit 1\n",  # a crash
])
def test_cli_fails_on_bad_ngspice(tmp_path, body):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set: the command can't build its decks")
    env = fake_ngspice(tmp_path, body)
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "ring_noise.py"), "--corner", "typical",
                           "--keep", str(tmp_path / "run")], env=env, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "ring_noise:" in done.stderr
    assert "jitter_edge_ps" not in done.stdout
