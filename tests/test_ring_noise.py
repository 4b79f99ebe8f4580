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

FREQ = np.geomspace(1, 1e10, 201)
SLOW_FREQ = np.array([1.0, 1e3, 1.001e3, 1e10])  # all the noise below 1 kHz
SLOW_PSD = np.array([1e-8, 1e-8, 1e-40, 1e-40])


# ---------------------------------------------------------------- passes, record, energy

def test_passes_at_5ns():
    assert rn.passes() == pytest.approx(225.6, rel=1e-9)  # (5 + 0.64) ns / 25 ps
    assert rn.passes(2e-9) == pytest.approx(105.6, rel=1e-9)


def test_conversion_time_and_record():
    # 200 passes and 1.5 more of 7 ns, then 8 clocks of 4.7 ns: 1410.5 + 37.6 ns
    assert rn.conversion_time(7e-9, 200) == pytest.approx(1448.1e-9, rel=1e-9)
    assert rn.conversion_time(7e-9, 200, 10e-9) == pytest.approx(1490.5e-9, rel=1e-9)
    # 1000 conversions of 1.5 us: a 1.5 ms record, band from 666.7 Hz
    assert rn.record_low_frequency(1.5e-6) == pytest.approx(666.667, rel=1e-5)
    assert rn.record_low_frequency(1.5e-6, 10) == pytest.approx(66666.7, rel=1e-5)
    for bad in ((0, 200), (7e-9, 0)):
        with pytest.raises(rn.RingNoiseError):
            rn.conversion_time(*bad)
    with pytest.raises(rn.RingNoiseError):
        rn.record_low_frequency(0)


def test_ramp_sigma_known_answer():
    # 1e-24 A^2/Hz over 500 ps at 5 uA: 1e-24 * 5e-10 / (2 * 2.5e-11) = 1e-23 s^2
    assert rn.ramp_sigma2(1e-24, 500e-12, 5e-6) == pytest.approx(1e-23, rel=1e-9)
    with pytest.raises(rn.RingNoiseError):
        rn.ramp_sigma2(1e-24, 0, 5e-6)


def test_edge_sigma_is_the_mean_variance():
    assert rn.edge_sigma(1e-12, 3e-12) == pytest.approx(math.sqrt(5) * 1e-12, rel=1e-9)
    assert rn.edge_sigma(3e-12, 1e-12) == pytest.approx(math.sqrt(5) * 1e-12, rel=1e-9)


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


# ---------------------------------------------------------------- ramps: one device, one edge

def test_flat_spectrum_through_the_ramp_window():
    psd = np.full_like(FREQ, 2e-24)
    assert rn.ramp_variance(FREQ, psd, 500e-12) == pytest.approx(2e-24 * 500e-12 / 2, rel=0.01)


def test_flat_spectrum_accumulates_as_n():
    psd = np.full_like(FREQ, 2e-24)
    got = rn.accumulated_variance(FREQ, psd, 500e-12, 7e-9, 200, 1.0)
    assert got == pytest.approx(200 * 2e-24 * 500e-12 / 2, rel=0.03)


def test_slow_spectrum_accumulates_as_n_squared():
    # all noise below 1 kHz, far below 1/(n T): n ramps see one offset, n^2 t^2 int S df
    got = rn.accumulated_variance(SLOW_FREQ, SLOW_PSD, 500e-12, 7e-9, 200, 1.0)
    assert got == pytest.approx(200 ** 2 * (500e-12) ** 2 * 1e-8 * (1e3 - 1), rel=0.02)
    mean = rn.window_mean_variance(SLOW_FREQ, SLOW_PSD, 1.4e-6, 1.0)
    assert mean == pytest.approx(1e-8 * (1e3 - 1), rel=0.02)


def test_record_band_cuts_the_slow_noise():
    # 1/f from the record's 100 Hz instead of 1 Hz: ln(1e4/100) against ln(1e4/1) of the power below 10 kHz
    freq = np.geomspace(1, 1e10, 401)
    psd = np.where(freq <= 1e4, 1e-12 / freq, 1e-40)
    whole = rn.accumulated_variance(freq, psd, 500e-12, 7e-9, 20, 1.0)
    record = rn.accumulated_variance(freq, psd, 500e-12, 7e-9, 20, 100.0)
    assert record / whole == pytest.approx(math.log(100) / math.log(1e4), rel=0.03)


# ---------------------------------------------------------------- gates: one device, both edges

def test_gate_gains_signs_and_parities():
    # s falls on the N edge at 2 V/ns with t_w 0.1 ns, rises on the P edge at 1 V/ns with t_w 0.4 ns
    odd, even = rn.gate_gains(2e9, 1e9, 0.1e-9, 0.4e-9, True)
    assert odd[0]["lead"] == pytest.approx(5.0) and odd[0]["trail"] == pytest.approx(-2.5)
    assert even[0]["lead"] == pytest.approx(-2.5) and even[0]["trail"] == pytest.approx(5.0)
    assert odd[1] == {"lead": 0.1e-9, "trail": 0.4e-9} and even[1] == {"lead": 0.4e-9, "trail": 0.1e-9}
    # the output inverter's input rises on the N edge: both signs turn over
    odd_out, _ = rn.gate_gains(2e9, 1e9, 0.1e-9, 0.4e-9, False)
    assert odd_out[0]["lead"] == pytest.approx(-5.0) and odd_out[0]["trail"] == pytest.approx(2.5)
    with pytest.raises(rn.RingNoiseError):
        rn.gate_gains(0, 1e9, 0.1e-9, 0.4e-9, True)


def test_gate_slow_noise_adds_over_both_edges_and_passes():
    # a slow threshold v moves the width by n (1/S_N + 1/S_P) v: 200 * (0.5 + 1) ns/V
    odd, even = rn.gate_gains(2e9, 1e9, 0.1e-9, 0.4e-9, True)
    expected = (200 * 1.5e-9) ** 2 * 1e-8 * (1e3 - 1)
    for gains, windows in (odd, even):  # both parities: the two edges in both orders
        got = rn.stage_width_variance(SLOW_FREQ, SLOW_PSD, gains, windows, 7e-9, 200, 1.0)
        assert got == pytest.approx(expected, rel=0.02)


def test_gate_noise_that_moves_both_edges_alike_cancels():
    # equal shifts of both edges leave the width alone: a swapped sign would show here
    got = rn.stage_width_variance(SLOW_FREQ, SLOW_PSD, {"lead": 3.0, "trail": 2.0}, {"lead": 0.2e-9, "trail": 0.3e-9},
                                  7e-9, 200, 1.0)
    assert got < 1e-6 * (200 * 0.6e-9) ** 2 * 1e-8 * 1e3


def test_gate_white_noise_adds_every_edge():
    # flat 1e-16 V^2/Hz: count * S/2 * (g_lead^2 t_lead + g_trail^2 t_trail) = 200 * 0.5e-16 * (16 * 0.2 + 4 * 0.3) ns
    psd = np.full_like(FREQ, 1e-16)
    got = rn.stage_width_variance(FREQ, psd, {"lead": 4.0, "trail": -2.0}, {"lead": 0.2e-9, "trail": 0.3e-9},
                                  7e-9, 200, 1.0)
    assert got == pytest.approx(200 * 0.5e-16 * (16 * 0.2e-9 + 4 * 0.3e-9), rel=0.03)


def test_stage_width_refusals():
    psd = np.full_like(FREQ, 1e-16)
    windows = {"lead": 0.2e-9, "trail": 0.3e-9}
    with pytest.raises(rn.RingNoiseError):
        rn.stage_width_variance(FREQ, psd, {"lead": 1.0}, windows, 7e-9, 200, 1.0)
    with pytest.raises(rn.RingNoiseError):
        rn.stage_width_variance(FREQ, psd, {"lead": 1.0, "trail": 1.0}, {"lead": 0, "trail": 1e-10}, 7e-9, 200, 1.0)
    with pytest.raises(rn.RingNoiseError):
        rn.stage_width_variance(FREQ, psd, {"lead": 1.0, "trail": 1.0}, windows, 7e-9, 0, 1.0)
    with pytest.raises(rn.RingNoiseError):
        rn.stage_width_variance(FREQ[10:], psd[10:], {"lead": 1.0, "trail": 1.0}, windows, 7e-9, 200, 1.0)
    with pytest.raises(rn.RingNoiseError):
        rn.stage_width_variance(FREQ, psd, {"lead": float("nan"), "trail": 1.0}, windows, 7e-9, 200, 1.0)


# ---------------------------------------------------------------- bias lines: every stage at once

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
                                    {"n": current, "p": current}, {"n": delay, "p": delay}, n_passes, 1.0)


def test_common_white_noise_adds_every_ramp():
    # ramps 1 ns apart, none overlapping: 12 N ramps a pass, each S t_r / (2 I^2)
    zero = np.zeros_like(FREQ)
    got = common(np.full_like(FREQ, 1e-24), zero, zero)
    assert got == pytest.approx(4 * 12 * 1e-24 * 0.1e-9 / 2 / 1e-12, rel=0.01)


def test_common_slow_noise_cancels_in_the_width():
    # all noise below 1 kHz: the twelve N ramps a pass with + and the twelve with - see the same current
    psd = SLOW_PSD * 1e-12
    zero = np.zeros_like(SLOW_FREQ)
    got = rn.common_width_variance(SLOW_FREQ, psd, zero, zero, {"n": 0.5e-9, "p": 0.5e-9}, {"n": 1e-6, "p": 1e-6},
                                   {"n": 0.55e-9, "p": 0.55e-9}, 200, 1.0)
    same_sign = (12 * 200 * 0.5e-9 / 1e-6) ** 2 * 1e-20 * 1e3  # had the trailing edges not cancelled
    assert got < 1e-6 * same_sign


def test_common_noise_refusals():
    zero = np.zeros_like(FREQ)
    with pytest.raises(rn.RingNoiseError):
        common(np.full_like(FREQ, 1e-24), zero, zero[:-1])
    with pytest.raises(rn.RingNoiseError):
        common(np.full_like(FREQ, 1e-24), zero, zero, n_passes=0)


# ---------------------------------------------------------------- spectra

def test_flicker_fit_and_split():
    psd = 3e-19 / FREQ + 1e-24
    assert rn.flicker_coefficient(FREQ, psd) == pytest.approx(3e-19, rel=0.01)
    k, line, rest = rn.split_flicker(FREQ, psd)
    assert k == pytest.approx(3e-19, rel=0.01)
    assert line[0] == pytest.approx(3e-19, rel=0.01)
    assert rest[-1] == pytest.approx(1e-24, rel=0.01) and np.all(rest >= 0)
    with pytest.raises(rn.RingNoiseError):
        rn.flicker_coefficient(FREQ, np.full_like(FREQ, 1e-24))


def test_spectrum_refusals():
    with pytest.raises(rn.RingNoiseError):
        rn.ramp_variance(FREQ, np.full_like(FREQ, np.nan), 500e-12)
    with pytest.raises(rn.RingNoiseError):
        rn.ramp_variance(FREQ[::-1], np.full_like(FREQ, 1e-24), 500e-12)
    with pytest.raises(rn.RingNoiseError):
        rn.ramp_variance(FREQ, np.full_like(FREQ, -1e-24), 500e-12)
    with pytest.raises(rn.RingNoiseError):
        rn.accumulated_variance(FREQ[10:], np.full_like(FREQ[10:], 1e-24), 500e-12, 7e-9, 200, 1.0)


# ---------------------------------------------------------------- waveforms

def test_crossing_direction():
    t = np.linspace(0, 2e-9, 201)
    v = np.where(t < 1e-9, t / 1e-9, 2 - t / 1e-9)  # up to 1 at 1 ns, back down
    assert rn.crossing(t, v, 0.5, True) == pytest.approx(0.5e-9, rel=1e-6)
    assert rn.crossing(t, v, 0.5, False) == pytest.approx(1.5e-9, rel=1e-6)
    with pytest.raises(rn.RingNoiseError):
        rn.crossing(t, v, 2.0, True)


def ramp(t, t0, t1, v0, v1):
    return np.clip(v0 + (v1 - v0) * (t - t0) / (t1 - t0), min(v0, v1), max(v0, v1))


def edge_waveforms():
    t = np.linspace(0, 8e-9, 32001)
    vdd = 1.2
    v_in = np.where(t < 3e-9, ramp(t, 1e-9, 1.05e-9, 0, vdd), ramp(t, 5e-9, 5.05e-9, vdd, 0))
    # N: s falls at 1.2 V/ns (V_M 0.6 at 1.5 ns); P: s rises at 2.4 V/ns (V_M at 5.25 ns)
    v_s = np.where(t < 3e-9, ramp(t, 1e-9, 2e-9, vdd, 0), ramp(t, 5e-9, 5.5e-9, 0, vdd))
    # OUT_BAR at 12 V/ns: mid at 1.65 and 5.35 ns; OUT mid at 1.75 and 5.47 ns
    v_bar = np.where(t < 3e-9, ramp(t, 1.6e-9, 1.7e-9, 0, vdd), ramp(t, 5.3e-9, 5.4e-9, vdd, 0))
    v_out = np.where(t < 3e-9, ramp(t, 1.7e-9, 1.8e-9, vdd, 0), ramp(t, 5.42e-9, 5.52e-9, 0, vdd))
    return t, v_in, v_s, v_bar, v_out


def test_edge_figures_on_known_waveforms():
    t, v_in, v_s, v_bar, v_out = edge_waveforms()
    e = rn.edge_figures(t, v_in, v_s, v_bar, v_out, 0.6, 0.5, 1.2)
    n, p = e["n"], e["p"]
    assert n["delay_s"] == pytest.approx(0.725e-9, rel=1e-3)
    assert n["window_s"] == pytest.approx(0.625e-9, rel=1e-3)
    assert n["mid_v"] == pytest.approx(0.795, abs=2e-3)  # s at 1.3375 ns
    assert n["slope_v_s"] == pytest.approx(1.2e9, rel=1e-2)
    assert n["trip_slope_v_s"] == pytest.approx(1.2e9, rel=1e-3)
    assert n["trip_window_s"] == pytest.approx(0.15e-9, rel=1e-3)
    assert n["output_slope_v_s"] == pytest.approx(12e9, rel=1e-3)
    assert n["output_window_s"] == pytest.approx(0.108333e-9, rel=1e-3)  # OUT_BAR at 0.5 V at 1.641667 ns
    assert p["delay_s"] == pytest.approx(0.445e-9, rel=1e-3)
    assert p["window_s"] == pytest.approx(0.325e-9, rel=1e-3)
    assert p["mid_v"] == pytest.approx(0.45, abs=2e-3)  # s at 5.1875 ns
    assert p["trip_slope_v_s"] == pytest.approx(2.4e9, rel=1e-3)
    assert p["trip_window_s"] == pytest.approx(0.1e-9, rel=1e-3)
    assert p["output_window_s"] == pytest.approx(0.111667e-9, rel=1e-3)  # OUT_BAR at 0.5 V at 5.358333 ns


def test_edge_figures_refuse_a_wrong_trip_point():
    t, v_in, v_s, v_bar, v_out = edge_waveforms()
    with pytest.raises(rn.RingNoiseError):
        rn.edge_figures(t, v_in, v_s, v_bar, v_out, 1.3, 0.5, 1.2)  # s never reaches V_M from above
    with pytest.raises(rn.RingNoiseError):
        rn.edge_figures(t, v_in, v_s, v_in, v_out, 0.6, 0.5, 1.2)  # OUT_BAR switches with the input


def test_supply_charge_less_standing_current():
    t = np.linspace(0, 4e-9, 4001)
    i = np.where((t > 2e-9) & (t < 3e-9), -10e-6, 0) - 1e-9  # 10 uA for 1 ns on 1 nA of leakage
    assert rn.supply_charge(t, i, 1.5e-9, 4e-9) == pytest.approx(10e-15, rel=0.01)


# ---------------------------------------------------------------- the stage's netlist

STAGE_TEXT = """* a stage
.subckt ring_trip S T VDDA_SW VSS
XAP T S VDDA_SW VDDA_SW sg13_lv_pmos w=1u l=1u
.ends ring_trip
.subckt ring_stage IN IN_BAR OUT OUT_BAR CLAMP_HIGH
+ CLAMP_LOW VBN VBP VDDA_SW VSS
XSN    sn   vbnl   VSS     VSS     sg13_lv_nmos w=4u  l=4u $ starver
XRN    VBN  vbnl   VSS     rhigh w=0.5u l=18u                $ local bias
XRP    gate_p VBP  VSS     rhigh w=0.5u l=18u                $ local bias, ends swapped
XT     node_s OUT_BAR VDDA_SW VSS ring_trip   $ trip
* XT2  other OUT_BAR VDDA_SW VSS ring_trip
.ends ring_stage
"""


def test_stage_interface_reads_ports_and_node_s():
    info = rn.stage_interface(STAGE_TEXT)
    assert info == {"ports": list(rn.STAGE_PORTS), "s": "node_s", "gates": {"n": "vbnl", "p": "gate_p"}}
    assert rn.stage_interface(STAGE_TEXT.replace("XRP", "* XRP"))["gates"] is None  # no P resistor: no split
    assert rn.stage_interface((ROOT / "cells" / "ring.spice").read_text())["ports"] == list(rn.STAGE_PORTS)


@pytest.mark.parametrize("text", [
    STAGE_TEXT.replace("ring_stage", "ring_cell"),  # no stage
    STAGE_TEXT.replace("+ CLAMP_LOW", "+ CLAMP_X"),  # other ports
    STAGE_TEXT.replace("XT     node_s OUT_BAR VDDA_SW VSS ring_trip", "XT node_s OUT_BAR VDDA_SW VSS trip_other"),
    STAGE_TEXT.replace("* XT2", "XT2"),  # two trip inverters
    STAGE_TEXT.replace("XT     node_s", "XT     IN_BAR"),  # a port on the trip input
    STAGE_TEXT.replace(".ends ring_stage", ""),  # no end
    STAGE_TEXT.replace("XRP    gate_p VBP", "XRP    VBN VBP"),  # a resistor between the lines
    "",
])
def test_stage_interface_refusals(text):
    with pytest.raises(rn.RingNoiseError):
        rn.stage_interface(text)


def test_decks_wire_the_stage_and_hold_its_nodes(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    corner = {"name": "typical", "process": "tt", "vdd": 1.2, "temp": 27}
    info = {"ports": list(rn.STAGE_PORTS), "s": "node_s", "gates": {"n": "vbnl", "p": "vbpl"}}
    tran = rn.tran_deck(corner, info)
    noise = rn.noise_deck(corner, info, 0.9, 0.3, 0.6, 0.55)
    for deck in (tran, noise):
        assert "set num_threads=1" in deck
        assert "cornerRES.lib res_typ" in deck and "dac.spice" in deck
        # VBNS and VBPS tied to the lines, as in the macro
        assert " vbn vbn vbp vbp vbsn vbsp vb vb 0 dac" in deck
        assert deck.count(" ring_stage") == 12 + (0 if deck is tran else 6)
    assert "tran 2p 17n 0 5p" in tran  # largest step at most 10 ps
    # the stage under test takes IN_BAR from the first stage's trip output
    assert "x1 in1 ob0 out1 ob1 vs1 0 vbn vbp vs1 0 ring_stage" in tran
    assert "wrdata tran.txt v(in1) v(x1.node_s) v(ob1) v(out1) i(vs1)" in tran
    for line in ("vq xq.node_s 0 0", "vp obp 0 0"):
        assert line in tran
    for line in ("vhf xf.node_s 0 0.900000", "vtf obf 0 0", "vhr xr.node_s 0 0.300000", "vtr obr 0 {vdd}",
                 "vif if 0 {vdd}", "vibf ibf 0 0", "vir ir 0 0", "vibr ibr 0 {vdd}",
                 "xfl ifl ibfl ofl obfl vsfl 0 vbnq vbpq vsfl 0 ring_stage",
                 "vhg xg.node_s 0 dc 0.600000 ac 1", "vtg obg 0 {vdd/2}", "vho obo 0 dc 0.550000 ac 1",
                 "vto oo 0 {vdd/2}", "noise v(hg) vhg dec", "noise v(ho) vho dec",
                 "wrdata nz_hg.txt onoise_spectrum inoise_spectrum",
                 "egfgn xfg.vbnl 0 vbnq 0 1", "egrgp xrg.vbpl 0 vbpq 0 1", "hrg hrg 0 vhrg 1"):
        assert line in noise


# ---------------------------------------------------------------- the estimate on made-up results

def made_up_results():
    def spectrum(k, floor):
        return FREQ, k / FREQ + floor
    spectra = {"hfl": spectrum(3e-19, 1e-24), "hrl": spectrum(3e-19, 1e-24), "hft": spectrum(3.3e-19, 1.1e-24),
               "hrt": spectrum(3.3e-19, 1.1e-24), "hsum": spectrum(6.6e-19, 2.2e-24),
               "hfg": spectrum(3e-19, 0.5e-24), "hrg": spectrum(3e-19, 0.5e-24), "hg": spectrum(1e-18, 1e-24),
               "ho": spectrum(4e-18, 1e-24)}
    spectra.update({line: spectrum(1e-11, 1e-17) for line in ("vbn", "vbp", "vbsn", "vbsp")})
    referred = {"hg": spectrum(1e-10, 1e-16), "ho": spectrum(4e-10, 1e-16)}
    edge = {"t_in_s": 1e-9, "delay_s": 0.55e-9, "window_s": 0.45e-9, "start_v": 1.2, "mid_v": 0.8, "slope_v_s": 1e9,
            "trip_slope_v_s": 1e9, "trip_window_s": 0.2e-9, "output_slope_v_s": 5e9, "output_window_s": 0.1e-9}
    tran = {"v_trip": 0.6, "v_output": 0.55, "q_stage_c": 90e-15, "edges": {"n": dict(edge), "p": dict(edge)}}
    op = {"i(vhf)": -40e-6, "i(vhr)": 20e-6, "i(vhfl)": -40e-6, "i(vhrl)": 20e-6, "i(vhfg)": -40e-6, "i(vhrg)": 20e-6,
          "i(vtg)": 0, "i(vto)": 0,
          "v(vbn)": 0.68, "v(vbp)": 0.36}
    return tran, op, spectra, referred


def test_estimate_sums_its_parts():
    tran, op, spectra, referred = made_up_results()
    got = rn.estimate({"vdd": 1.2}, tran, op, spectra, referred)
    parts = ("width_thermal_ps", "width_starver_flicker_ps", "width_trip_flicker_ps", "width_output_flicker_ps",
             "width_bias_ps")
    assert got["width_total_ps"] == pytest.approx(math.sqrt(sum(got[p] ** 2 for p in parts)), rel=1e-9)
    assert got["noise_5ns_lsb"] == pytest.approx(got["width_total_ps"] / 25, rel=1e-9)
    # loop 6.6 ns, 225.6 + 1.5 loops and 8 clocks: 1.5365 us; band from 650.8 Hz
    assert got["t_loop_ns"] == pytest.approx(6.6, rel=1e-9)
    assert got["t_conversion_us"] == pytest.approx(1.53646, rel=1e-5)
    assert got["f_low_hz"] == pytest.approx(650.85, rel=1e-4)
    # a trip 1/f of K = 1e-10 V^2: sqrt(12) n (1/S_N + 1/S_P) sqrt(K ln(f_top / f_low)), f_top about 1/(n T)
    rough = math.sqrt(12) * 225.6 * 2e-9 * math.sqrt(1e-10 * math.log(1 / (225.6 * 6.6e-9) / 650.85)) * 1e12
    assert got["width_trip_flicker_ps"] == pytest.approx(rough, rel=0.2)
    assert got["width_output_flicker_ps"] / got["width_trip_flicker_ps"] == pytest.approx(2 * 0.4 / 2, rel=0.05)
    assert got["e_pass_pj"] == pytest.approx(12 * 1.2 * 90e-3, rel=1e-9)
    # the held gates halve the white floor: the resistors' share is half the starvers' thermal variance
    assert got["width_resistor_ps"] == pytest.approx(got["width_starver_thermal_ps"] / math.sqrt(2), rel=0.02)
    assert got["width_starver_channel_ps"] == pytest.approx(got["width_resistor_ps"], rel=0.04)


# ---------------------------------------------------------------- ngspice output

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


NOISE_LOG = "\n".join(f"{name} = {value}" for name, value in (
    ("i(vhf)", -3.8e-05), ("i(vhr)", 1.9e-05), ("i(vhfl)", -3.8e-05), ("i(vhrl)", 1.9e-05), ("i(vhfg)", -3.8e-05),
    ("i(vhrg)", 1.9e-05), ("i(vtg)", 1e-7),
    ("i(vto)", 1e-7), ("v(vbn)", 0.68), ("v(vbp)", 0.36))) + "\n"


def write_noise_files(folder, skip=None, garble=None, single=None):
    freq = np.geomspace(rn.F_SWEEP_LOW_HZ, rn.F_HIGH_HZ, 201)
    for out in rn.NOISE_OUTPUTS:
        if out == skip:
            continue
        gate = out in rn.GATE_OUTPUTS and out != single
        lines = [" frequency onoise_spectrum" + (" inoise_spectrum" if gate else "")]
        lines += [f" {f:.8e} 1e-12" + (" 1e-9" if gate else "") for f in freq]
        if out == garble:
            lines[100] = " 1e5 oops" + (" 1e-9" if gate else "")
        (folder / f"nz_{out}.txt").write_text("\n".join(lines) + "\n")


def test_noise_figures_read_good_files(tmp_path):
    write_noise_files(tmp_path)
    op, spectra, referred = rn.noise_figures(tmp_path, NOISE_LOG)
    assert op["i(vhfl)"] == -3.8e-05
    assert spectra["hfl"][1][0] == pytest.approx(1e-24)
    assert referred["hg"][1][0] == pytest.approx(1e-18)


@pytest.mark.parametrize("case", ["missing", "garbled", "no_inoise", "log", "no_current"])
def test_noise_figures_refuse_bad_output(tmp_path, case):
    write_noise_files(tmp_path, skip="hrl" if case == "missing" else None, garble="hg" if case == "garbled" else None,
                      single="ho" if case == "no_inoise" else None)
    log = NOISE_LOG
    if case == "log":
        log = log.replace("i(vtg) = 1e-07\n", "")
    if case == "no_current":
        log = log.replace("i(vhrl) = 1.9e-05", "i(vhrl) = 0")
    with pytest.raises(rn.RingNoiseError):
        rn.noise_figures(tmp_path, log)


def fake_ngspice(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")


@pytest.mark.parametrize("body", [
    "echo ring_tran_done\necho 'time v(in1)' > tran.txt\necho '0 garbage' >> tran.txt\n",  # garbled data
    "echo ring_tran_done\n",  # no data at all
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
    assert "noise_5ns_lsb" not in done.stdout
