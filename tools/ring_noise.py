#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# ring_noise.py: jitter and energy estimate of one ring stage
# ----------------------------------------------------------------------------------------------
"""Jitter, noise and energy of the ring's stage, from ngspice: an estimate, since ngspice has no
periodic noise analysis and its devices are silent in transient.

Run from the repository root:  python3 tools/ring_noise.py --corner typical [--keep FOLDER]

What is simulated (the kit's sg13_lv models, cparasitic, cap_cmim and rhigh at the corner of
signoff/gurtick.limits.toml, one thread a run, at most two runs at once), for each stage-current
scale k in SCALES:

* Bias: the dac of cells/dac.spice itself (included), fed an ideal IREF of 10 uA * k, awake (PD
  low), its shrink leg at code 16 through TRIM and T[4:0]; its VBN and VBP feed every stage below.
  Each ring_stage of cells/ring.spice (included) filters them through its own local RC (rhigh and
  MOS caps).
* Every stage has its own supply, and both its clamps held off: CLAMP_HIGH at that supply (as the
  even stages' in the ring), CLAMP_LOW at 0 (as the odd stages').
* Transient: a source (50 ohm, 50 ps edges) drives a ring_stage, which drives the stage under test,
  which drives a third stage as its load; the charge that the stage under test draws over one
  rising and one falling input is measured. A held copy gives the static trip point V_M of the
  restoring inverter (DC sweep of node s: where t crosses VDD/2).
* For k > 1 a cparasitic is added at node s of every stage: first (k - 1) C_s (C_s = I/slope of the
  falling ramp at 1x), then corrected twice (a ramp-share step, then a secant step) until the loop
  delay equals the 1x one. C can't be removed, so the 0.5x row keeps the cell's own C and its delay
  about doubles (the table says so).
* .noise at the operating point of the ramp (per edge): the input at its new rail, node t held at
  its old rail (so the bypass of the active starver is off and OUT, the kick dummies' gate, sits at
  its old rail, as during the ramp) and node s held by an ideal source at the midpoint between its
  resting rail and V_M. The output is the noise of the current in that source: the short-circuit
  current noise S_i(f) that charges s (starver, with the input device as its cascode, and the
  local RC's resistor through the starver's gate). Two copies take their bias from the lines
  (total) and two through a noiseless buffered low-pass (local: the stage's own devices and RC
  only). The bias lines' voltage noise is taken too.

Why this formula. Node s is a ramp charged by I + i_n(t) from a noiseless start (the rail: the
bypass has finished it) until the restoring inverter decides. The decision moves by -q_n / I, q_n
being the noise charge collected in the window t_r, so for white noise of one-sided PSD S_i:

    sigma_t^2 = S_i t_r / (2 I^2)           (per ramp; the ISF-free first-crossing estimate)

and for any spectrum sigma_t^2 = (1/I^2) int S_i(f) [sin(pi f t_r) / (pi f)]^2 df. t_r runs from the
input at VDD/2 to the restoring inverter's output t at VDD/2 (from the transient): near V_M the
restoring inverter's Miller capacitance slows s, and the charge s collects there still sets when t
switches. I and S_i come from the held operating point. The spectrum is split into its 1/f line K/f
(fitted over the lowest decade) and the rest, called white below; the rest carries the local RC's
resistor noise, flat up to the RC's corner (about 60 MHz) and at 1x several times the starver's own
channel noise there. Over n passes of the same device the weight gains the Fejer factor
[sin(pi n f T) / sin(pi f T)]^2 (T the loop delay): white noise grows as n, the 1/f line up to n^2
(a slow current error in one starver shifts the same pulse edge in every pass, like a mismatch that
moves). Both parts now take that factor: the first cut's tool weighted the rest by n alone, which
the RC's noise, correlated over a few ns, no longer allows. The comment lines also give the flat
formula with S at 100 MHz and the independent-pass width sqrt(24 n) sigma_e. The other textbook
estimate, the voltage PSD of s at a DC mid-transition point integrated over a band and divided by
the slope squared, needs a band that the ramp doesn't define and a DC balance the ramp never passes
through, so it is not used. Assumptions: I constant over the window (its midpoint value), the
restoring inverters' own jitter neglected (their peak current is ten times the starved one), the
charge-sharing jump at the start of the rising ramp counted as window (a slight overestimate), the
merge and the shrink element not included, the bias lines loaded by the deck's stages only (the
dac's 384 and 600 fF hold them, against some 50 fF of MOS cap a stage behind 50 kohm), ideal
sources noiseless.

Accumulation. The count is set by the pulse WIDTH, so what counts is the difference of the trailing
and leading edges. Per pass each of the 12 stages makes one NMOS-starved ramp (falling s) and one
PMOS-starved ramp (rising s), one in each pulse edge, each from its own starver and RC; for
independent passes sigma_W^2 = 12 n (sigma_N^2 + sigma_P^2) = 24 n sigma_e^2, with sigma_e^2 the
mean of the two, and n = (T + T0) / a passes for an interval T (T0 = 0.64 ns, a = 25 ps). The rms
count noise is sigma_W / a. The last few passes, where the pulse is narrower than a stage's ramp and
its two edges share a stage, are counted like the others (a few of about 226).

Bias lines. VBN and VBP feed every stage at once, each stage through its own RC. Their share of the
held currents' noise is the total copies' less the local ones', so the RC's filtering comes from the
circuit. The first cut's tool took the lines' share of the width as cancelled by the even ring; now
every ramp of a conversion is placed at its own time (pass m starts its leading edge at m T_loop and
its trailing edge (n - m) a later) and the common noise is summed over all of them with signs,
trailing less leading (common_width_variance): slow noise cancels, since each pass has six N and six
P ramps in each edge, and what the RC lets through from the lines counts where the two edges see it
at different times. The cross spectrum of the two kinds' currents is taken as real (.noise gives the
power of their sum only). Slow line noise still shifts the loop delay, printed as the rms of its
mean over a conversion; its share of the count needs an imbalance between the two edges'
sensitivities, printed for 1 % (a stated assumption, not a simulation). VBS, which starves the
shrink element (not simulated here), is mirrored from VBP; its noise is printed for it.

Slow noise is integrated from F_LOW_HZ (1 Hz: a stated assumption on how long ago the two-point
calibration ran; each decade lower adds about the same; --f-low moves it).

Figure of merit: the equivalent free-running ring of the same stages has period 2 T_loop, period
jitter variance 24 sigma_e^2 and power E_pass / (2 T_loop), E_pass being the energy of one pass
(12 stages, each charged and discharged once). With sigma^2(dt) = c dt, L(df) = f0^2 c / df^2 and
FOM = L + 10 log10(P / 1 mW) - 20 log10(f0 / df) = 10 log10(c P / 1 mW).

Energy: E_ring = n * 12 * VDD * Q_stage, Q_stage being the supply charge of the stage under test
over one rising and one falling input (less its standing leakage). The merge and the dac are not
included.
"""

import argparse
import concurrent.futures
import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
_SPEC = importlib.util.spec_from_file_location("gurtick_tables", Path(__file__).resolve().parent / "tables.py")
tables = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(tables)

STAGES = 12
A_LSB_S = 25e-12
T_CONV_S = 5e-9
T_OFFSET_S = 0.64e-9
F_LOW_HZ = 1.0
F_HIGH_HZ = 10e9
NOISE_POINTS_PER_DECADE = 20
IREF_A = 10e-6
SCALES = (0.5, 1.0, 2.0, 4.0)
MISMATCH = 0.01  # edge-to-edge imbalance of the bias sensitivity assumed for the bias-line count share
EDGE_PS = 50
PULSE_NS = 8.0  # input high time: longer than two stage delays at 0.5x
TRAN_STOP_NS = 1 + 2 * PULSE_NS
TRAN_STEP_PS = 5  # largest step; steps above 10 ps misjudge the ring's edges
MAX_RUNS = 2

NOISE_OUTPUTS = ("hfl", "hrl", "hft", "hrt", "hsum", "vbn", "vbp", "vbs")


class RingNoiseError(Exception):
    """A simulation whose output is missing, garbled or unusable, or an impossible input."""


# ---------------------------------------------------------------- arithmetic (tested)

def passes(interval_s=T_CONV_S, lsb_s=A_LSB_S, offset_s=T_OFFSET_S):
    """n = (T + T0) / a: the passes a conversion of T takes."""
    if lsb_s <= 0 or interval_s + offset_s <= 0:
        raise RingNoiseError("passes: a and T + T0 must be above zero")
    return (interval_s + offset_s) / lsb_s


def ramp_sigma2(psd_a2_hz, window_s, current_a):
    """sigma_t^2 = S_i t_r / (2 I^2) for white one-sided current PSD S_i over a ramp window t_r."""
    if psd_a2_hz < 0 or window_s <= 0 or current_a == 0:
        raise RingNoiseError(f"ramp_sigma2: bad input S={psd_a2_hz} t={window_s} I={current_a}")
    return psd_a2_hz * window_s / (2 * current_a ** 2)


def edge_sigma(sigma_n_s, sigma_p_s):
    """rms jitter of one edge through one stage: the mean of the NMOS- and PMOS-starved ramps' variances."""
    return math.sqrt((sigma_n_s ** 2 + sigma_p_s ** 2) / 2)


def width_sigma(sigma_n_s, sigma_p_s, n_passes, stages=STAGES):
    """rms pulse-width error after n passes: each pass, each stage adds one N and one P ramp, independent."""
    if n_passes <= 0:
        raise RingNoiseError("width_sigma: passes must be above zero")
    return math.sqrt(stages * n_passes * (sigma_n_s ** 2 + sigma_p_s ** 2))


def to_lsb(time_s, lsb_s=A_LSB_S):
    return time_s / lsb_s


def fom_dbc_hz(sigma_e_s, t_loop_s, e_pass_j, stages=STAGES):
    """Figure of merit of the equivalent free-running ring: 10 log10(c P / 1 mW).

    Period 2 T_loop, period jitter variance 2 * stages * sigma_e^2, power E_pass / (2 T_loop)."""
    if sigma_e_s <= 0 or t_loop_s <= 0 or e_pass_j <= 0:
        raise RingNoiseError("fom_dbc_hz: inputs must be above zero")
    period = 2 * t_loop_s
    c = 2 * stages * sigma_e_s ** 2 / period
    power = e_pass_j / period
    return 10 * math.log10(c * power / 1e-3)


def ring_energy(q_stage_c, vdd_v, n_passes, stages=STAGES):
    """Energy of the ring over n passes: each pass charges and discharges every stage once."""
    if q_stage_c <= 0:
        raise RingNoiseError(f"ring_energy: stage charge {q_stage_c} C is not above zero")
    return n_passes * stages * vdd_v * q_stage_c


def _interp_loglog(freq, psd, at):
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(np.maximum(psd, 1e-300))))


def _check_spectrum(freq, psd, f_low):
    freq = np.asarray(freq, float)
    psd = np.asarray(psd, float)
    if freq.ndim != 1 or freq.shape != psd.shape or len(freq) < 2:
        raise RingNoiseError("spectrum: frequency and PSD must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))) or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise RingNoiseError("spectrum: frequencies must be finite, positive and rising; PSD finite")
    if np.any(psd < 0):
        raise RingNoiseError("spectrum: negative PSD")
    if f_low < freq[0] * (1 - 1e-9):
        raise RingNoiseError(f"spectrum starts at {freq[0]:g} Hz, above the lowest frequency {f_low:g} Hz needed")
    return freq, psd


def accumulated_variance(freq, psd, window_s, t_loop_s, n_passes, f_low=F_LOW_HZ):
    """int S(f) [sin(pi f t_r)/(pi f)]^2 [sin(pi n f T)/sin(pi f T)]^2 df, from f_low up, the tail
    above the spectrum's top taken as flat (as in ramp_variance).

    Charge variance (C^2, for S in A^2/Hz) of n ramps of length t_r, one every T, of the same device.
    Below f_b = 1/(2T) the Fejer factor is taken exactly on a grid finer than 1/(40 n T); above it
    by its mean n (its peaks are narrow against how fast S and the window change there)."""
    freq, psd = _check_spectrum(freq, psd, f_low)
    if window_s <= 0 or t_loop_s <= window_s or n_passes < 1:
        raise RingNoiseError("accumulated_variance: needs 0 < t_r < T and n >= 1")
    f_b = min(0.5 / t_loop_s, freq[-1])
    total = 0.0
    if f_b > f_low:
        step = 1 / (40 * n_passes * t_loop_s * f_b)
        points = int(math.ceil(math.log(f_b / f_low) / math.log1p(step))) + 1
        grid = np.geomspace(f_low, f_b, points)
        x = grid * t_loop_s
        fejer = (np.sin(math.pi * n_passes * x) / np.sin(math.pi * x)) ** 2
        window = (np.sin(math.pi * grid * window_s) / (math.pi * grid)) ** 2
        total += np.trapezoid(_interp_loglog(freq, psd, grid) * window * fejer, grid)
    if freq[-1] > f_b:
        grid = np.geomspace(max(f_b, f_low), freq[-1], 4000)
        window = (np.sin(math.pi * grid * window_s) / (math.pi * grid)) ** 2
        total += n_passes * np.trapezoid(_interp_loglog(freq, psd, grid) * window, grid)
    total += n_passes * psd[-1] / (2 * math.pi ** 2 * freq[-1])
    return float(total)


def window_mean_variance(freq, psd, span_s, f_low=F_LOW_HZ):
    """Variance of the mean over a span T_c of a noise of one-sided PSD S: int S sinc^2(pi f T_c) df."""
    freq, psd = _check_spectrum(freq, psd, f_low)
    if span_s <= 0:
        raise RingNoiseError("window_mean_variance: span must be above zero")
    grid = np.geomspace(f_low, freq[-1], 20000)
    arg = math.pi * grid * span_s
    return float(np.trapezoid(_interp_loglog(freq, psd, grid) * (np.sin(arg) / arg) ** 2, grid))


def edge_offsets(delay_n_s, delay_p_s, stages=STAGES):
    """Where each ramp of a pass starts, from stage 1's input, and its kind.

    The pulse is high-going at stage 1's input: its leading edge makes an N ramp (falling s) at the
    odd stages and a P ramp at the even ones, its trailing edge the other kind. Returns two lists of
    (offset, kind), leading and trailing, each offset the sum of the delays of the stages before."""
    if delay_n_s <= 0 or delay_p_s <= 0:
        raise RingNoiseError("edge_offsets: stage delays must be above zero")
    delay = {"n": delay_n_s, "p": delay_p_s}
    edges = []
    for first in ("n", "p"):
        kinds = [first if j % 2 == 0 else ("p" if first == "n" else "n") for j in range(stages)]
        starts = np.concatenate(([0.0], np.cumsum([delay[k] for k in kinds])[:-1]))
        edges.append(list(zip(starts.tolist(), kinds)))
    return edges[0], edges[1]


def _pass_sum(freq, period_s, count):
    """sum over m < count of exp(-j 2 pi f m P) = exp(-j (count - 1) x) sin(count x) / sin(x), x = pi f P."""
    x = math.pi * np.asarray(freq, float) * period_s
    sine = np.sin(x)
    near = np.abs(sine) < 1e-9
    # at x = k pi the ratio's limit is count (-1)^(k (count - 1))
    ratio = np.where(near, count * np.cos(np.round(x / math.pi) * math.pi * (count - 1)),
                     np.sin(count * x) / np.where(near, 1.0, sine))
    return np.exp(-1j * (count - 1) * x) * ratio


def common_width_variance(freq, s_n, s_p, s_np, windows, currents, delays, n_passes, lsb_s=A_LSB_S,
                          f_low=F_LOW_HZ):
    """Width variance (s^2) over a conversion from a current noise that every stage shares (the bias lines).

    s_n, s_p: one-sided PSDs of that noise in the N and P ramps' currents (A^2/Hz); s_np: their cross
    spectrum, taken as real. windows, currents, delays: {"n": ..., "p": ...} of one stage. Every ramp
    of the conversion is placed at its own time: pass m (m < ceil(n)) starts its leading edge at
    m T_loop and its trailing edge w_m = (n - m) a later; a ramp of kind x starting at t_k moves its
    edge by -(1/I_x) times the charge the noise brings in [t_k, t_k + t_r,x]; the width is the sum
    over trailing edges less the sum over leading ones. With G_x(f) = W_x(f)/I_x sum_k s_k
    exp(-j 2 pi f t_k) (s_k = -1 trailing, +1 leading; W_x the window's transform):

        sigma^2 = int S_n |G_n|^2 + S_p |G_p|^2 + 2 S_np Re(G_n G_p*) df

    on a grid 1/(16 span) apart, with the tail above the spectrum's top taken as incoherent."""
    freq = np.asarray(freq, float)
    for psd in (s_n, s_p):
        _check_spectrum(freq, psd, f_low)
    s_np = np.asarray(s_np, float)
    if s_np.shape != freq.shape or not np.all(np.isfinite(s_np)):
        raise RingNoiseError("common_width_variance: cross spectrum must match the frequencies")
    if n_passes < 1 or lsb_s <= 0 or min(*windows.values(), *currents.values()) <= 0:
        raise RingNoiseError("common_width_variance: needs n >= 1 and positive windows, currents and a")
    lead, trail = edge_offsets(delays["n"], delays["p"])
    t_loop = sum(delays[kind] for _, kind in lead)
    count = int(math.ceil(n_passes - 1e-9))
    first_width = n_passes * lsb_s
    span = count * t_loop + first_width
    step = 1 / (16 * span)
    low = np.geomspace(f_low, 4 * step, 200) if 4 * step > f_low else np.array([f_low])
    grid = np.concatenate((low[:-1], np.arange(max(4 * step, f_low), freq[-1], step), [freq[-1]]))
    lead_sum = _pass_sum(grid, t_loop, count)
    trail_sum = np.exp(-2j * math.pi * grid * first_width) * _pass_sum(grid, t_loop - lsb_s, count)
    gains = {}
    for kind in "np":
        phase = 2 * math.pi * grid * windows[kind]
        transform = (1 - np.exp(-1j * phase)) / (2j * math.pi * grid)
        inside_lead = sum(np.exp(-2j * math.pi * grid * t) for t, k in lead if k == kind)
        inside_trail = sum(np.exp(-2j * math.pi * grid * t) for t, k in trail if k == kind)
        gains[kind] = transform / currents[kind] * (inside_lead * lead_sum - inside_trail * trail_sum)
    psd_n = _interp_loglog(freq, s_n, grid)
    psd_p = _interp_loglog(freq, s_p, grid)
    bound = np.sqrt(psd_n * psd_p)
    cross = np.clip(np.interp(np.log(grid), np.log(freq), s_np), -bound, bound)
    body = psd_n * np.abs(gains["n"]) ** 2 + psd_p * np.abs(gains["p"]) ** 2 + \
        2 * cross * np.real(gains["n"] * np.conj(gains["p"]))
    ramps = {kind: count * sum(1 for _, k in lead + trail if k == kind) for kind in "np"}
    tail = sum(ramps[kind] * np.asarray(psd)[-1] / currents[kind] ** 2 for kind, psd in (("n", s_n), ("p", s_p)))
    return float(np.trapezoid(body, grid) + tail / (2 * math.pi ** 2 * freq[-1]))


def flicker_coefficient(freq, psd, decade=10.0):
    """K of the 1/f line K/f, from the spectrum's lowest decade, where it must fall as 1/f^0.7 to 1/f^1.3."""
    freq, psd = _check_spectrum(freq, psd, freq[0])
    band = freq <= freq[0] * decade * (1 + 1e-9)
    if band.sum() < 3:
        raise RingNoiseError("flicker fit: fewer than three points in the lowest decade")
    slope = np.polyfit(np.log(freq[band]), np.log(np.maximum(psd[band], 1e-300)), 1)[0]
    if not -1.3 <= slope <= -0.7:
        raise RingNoiseError(f"flicker fit: the lowest decade falls as f^{slope:.2f}, not as 1/f")
    return float(np.exp(np.mean(np.log(psd[band] * freq[band]))))


def ramp_variance(freq, psd, window_s):
    """int S(f) [sin(pi f t_r) / (pi f)]^2 df over the spectrum, plus its tail above the top taken as
    flat (mean of sin^2 = 1/2): the charge variance of one ramp. For flat S it is S t_r / 2."""
    freq, psd = _check_spectrum(freq, psd, freq[0])
    if window_s <= 0:
        raise RingNoiseError("ramp_variance: window must be above zero")
    grid = np.geomspace(freq[0], freq[-1], 20000)
    window = (np.sin(math.pi * grid * window_s) / (math.pi * grid)) ** 2
    body = np.trapezoid(_interp_loglog(freq, psd, grid) * window, grid)
    return float(body + psd[-1] / (2 * math.pi ** 2 * freq[-1]) + psd[0] * window_s ** 2 * freq[0])


# ---------------------------------------------------------------- waveforms (tested)

def crossing(time, value, level, rising, after=None):
    """First time after `after` that value crosses level in the given direction (linear interpolation)."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    start = 0 if after is None else int(np.searchsorted(time, after))
    d = value - level
    for i in range(max(start, 1), len(time)):
        a, b = d[i - 1], d[i]
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return float(time[i - 1] + (time[i] - time[i - 1]) * a / (a - b))
    raise RingNoiseError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after}")


def edge_figures(time, v_in, v_s, v_t, v_out, v_m, vdd):
    """Per input edge: stage delay (input VDD/2 to output VDD/2); ramp window t_r, from the input at
    VDD/2 to the restoring inverter's output t at VDD/2 (the charge that s collects until t decides
    sets that time, through the slow Miller end of the ramp near V_M too); s's level 0.2 ns before the
    input crossing; the midpoint of s between that level and V_M, and its slope there (over +-5 % of
    the swing to V_M).

    Input rising -> s falls (NMOS-starved, key 'n'); input falling -> s rises (PMOS-starved, key 'p')."""
    time = np.asarray(time, float)
    figures = {}
    half = vdd / 2
    for key, rising_in in (("n", True), ("p", False)):
        s_rises = not rising_in
        t_in = crossing(time, v_in, half, rising_in)
        t_out = crossing(time, v_out, half, not rising_in, after=t_in)
        t_t = crossing(time, v_t, half, rising_in, after=t_in)
        start = float(np.interp(t_in - 0.2e-9, time, v_s))
        if (start - v_m) * (1 if s_rises else -1) >= 0:
            raise RingNoiseError(f"edge {key}: s starts at {start:.3f} V, on the wrong side of V_M = {v_m:.3f} V")
        if not t_in < t_t < t_out:
            raise RingNoiseError(f"edge {key}: t does not switch between the input and the output")
        mid = (start + v_m) / 2
        delta = 0.05 * abs(start - v_m)
        first, second = (mid - delta, mid + delta) if s_rises else (mid + delta, mid - delta)
        t1 = crossing(time, v_s, first, s_rises, after=t_in)
        t2 = crossing(time, v_s, second, s_rises, after=t1)
        figures[key] = {"t_in_s": t_in, "delay_s": t_out - t_in, "window_s": t_t - t_in, "start_v": start,
                        "mid_v": mid, "slope_v_s": 2 * delta / (t2 - t1)}
    return figures


def supply_charge(time, current, t_from, t_to):
    """Charge drawn from a supply (ngspice's source current is negative when it delivers) between two
    times, less the standing current seen just before t_from."""
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    inside = (time >= t_from) & (time <= t_to)
    before = (time >= t_from - 0.5e-9) & (time < t_from)
    if inside.sum() < 10 or before.sum() < 2:
        raise RingNoiseError("supply_charge: too few samples")
    standing = float(np.mean(current[before]))
    charge = -np.trapezoid(current[inside] - standing, time[inside])
    return float(charge)


# ---------------------------------------------------------------- ngspice output

def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames. Raises on anything garbled."""
    path = Path(path)
    if not path.is_file():
        raise RingNoiseError(f"{path}: no such data file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RingNoiseError(f"{path}: no data rows")
    header = lines[0].split()
    if [h.lower() for h in header[1:]] != [n.lower() for n in names]:
        raise RingNoiseError(f"{path}: columns {header}, expected a scale then {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise RingNoiseError(f"{path}:{number}: {len(words)} fields, expected {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RingNoiseError(f"{path}:{number}: not a number in {line!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RingNoiseError(f"{path}: non-finite value")
    return data


def read_values(log, names):
    """`name = number` lines of an ngspice log for each name (last one wins). Raises on a missing or garbled one."""
    found = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M | re.I)
        if not hits:
            raise RingNoiseError(f"ngspice printed no value for {name}")
        try:
            value = float(hits[-1])
        except ValueError:
            raise RingNoiseError(f"ngspice printed {name} = {hits[-1]!r}, not a number") from None
        if not math.isfinite(value):
            raise RingNoiseError(f"ngspice printed {name} = {value}")
        found[name] = value
    return found


# ---------------------------------------------------------------- decks

def model_lines(corner):
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    return [*tables.model_lines(corner), f".lib {folder}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
            f".lib {folder}/cornerRES.lib res_{corner.get('res', 'typ')}"]


def bias_lines(scale):
    """The dac of cells/dac.spice on an ideal IREF of 10 uA * scale, awake, its shrink leg at code 16."""
    # TRIM high puts the shrink leg on T[4:0], so the code does not hang on the latches' DC state
    return ["vbias vb 0 {vdd}", f"ibias vb iref {IREF_A * scale:.6g}",
            "xdac iref 0 vb 0 0 0 0 0 0 0 0 0 vb 0 code0 code1 code2 code3 code4 vbn vbp vbs vb vb 0 dac"]


def stage(name, inp, out, vbn, vbp, supply):
    """A ring_stage on its own supply, both clamps off: CLAMP_HIGH at the supply, CLAMP_LOW at 0."""
    return f"x{name} {inp} {out} {supply} 0 {vbn} {vbp} {supply} 0 ring_stage"


def header(title, corner):
    return [f"{title}, {corner['name']}", *model_lines(corner),
            f".include {ROOT / 'cells' / 'ring.spice'}", f".include {ROOT / 'cells' / 'dac.spice'}"]


def tran_deck(corner, scale, c_add_f):
    vdd = corner["vdd"]
    lines = header(f"ring stage transient, scale {scale:g}", corner) + bias_lines(scale)
    lines += [f"vs{i} vs{i} 0 {{vdd}}" for i in range(3)]
    lines += [f"vin src 0 pulse(0 {{vdd}} 1n {EDGE_PS}p {EDGE_PS}p {PULSE_NS:g}n 100n)", "rin src in0 50",
              stage("0", "in0", "in1", "vbn", "vbp", "vs0"), stage("1", "in1", "out1", "vbn", "vbp", "vs1"),
              stage("2", "out1", "out2", "vbn", "vbp", "vs2")]
    if c_add_f > 0:
        lines += [f"xa{i} x{i}.s 0 cparasitic c={c_add_f:.4g}f" for i in range(3)]
    # static trip point of the restoring inverter: s swept by a source, input low
    lines += ["vsq vsq 0 {vdd}", "vqi inq 0 0", stage("q", "inq", "outq", "vbn", "vbp", "vsq"), "vq xq.s 0 0"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(in1) v(x1.s) v(x1.t) v(out1) i(vs1) v(xq.t)",
              f"tran 2p {TRAN_STOP_NS:g}n 0 {TRAN_STEP_PS}p",
              "wrdata tran.txt v(in1) v(x1.s) v(x1.t) v(out1) i(vs1)",
              f"dc vq 0 {vdd:g} 0.001",
              "wrdata trip.txt v(xq.t)",
              "echo ring_tran_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(corner, scale, mid_n_v, mid_p_v):
    """Held operating points of both ramps, with the bias lines' noise (f, r) and without it (fl, rl)."""
    lines = header(f"ring stage noise, scale {scale:g}", corner) + bias_lines(scale)
    # noiseless buffered low-pass copies of the bias lines (corner far below 1 Hz) for the local-only
    # copies; the buffer keeps the filter from loading the lines
    lines += ["eqn vbnb 0 vbn 0 1", "rqn vbnb vbnq 1k noisy=0", "cqn vbnq 0 1e6",
              "eqp vbpb 0 vbp 0 1", "rqp vbpb vbpq 1k noisy=0", "cqp vbpq 0 1e6"]
    # s held between its resting rail and V_M; t held at its old rail, so the bypass of the active
    # starver is off and OUT (the kick dummies' gates) sits at its old rail, as during the ramp
    copies = (("f", "vbn", "vbp", "{vdd}", mid_n_v, "0"), ("r", "vbn", "vbp", "0", mid_p_v, "{vdd}"),
              ("fl", "vbnq", "vbpq", "{vdd}", mid_n_v, "0"), ("rl", "vbnq", "vbpq", "0", mid_p_v, "{vdd}"))
    for name, bn, bp, v_in, v_s, v_t in copies:
        lines += [f"vs{name} vs{name} 0 {{vdd}}", f"vi{name} i{name} 0 {v_in}",
                  stage(name, f"i{name}", f"o{name}", bn, bp, f"vs{name}"),
                  f"vh{name} x{name}.s 0 {v_s:.6f}", f"vt{name} x{name}.t 0 {v_t}"]
    # current noise to voltage (1 ohm), as magnitudes: the NMOS ramp's source current is negative
    lines += ["hft hft 0 vhf -1", "hrt hrt 0 vhr 1", "hfl hfl 0 vhfl -1", "hrl hrl 0 vhrl 1",
              "hs1 hsa 0 vhf -1", "hs2 hsum hsa vhr 1", "vac nac 0 dc 0 ac 1"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              "print i(vhf) i(vhr) i(vhfl) i(vhrl) v(vbn) v(vbp)"]
    for k, out in enumerate(NOISE_OUTPUTS):
        lines += [f"noise v({out}) vac dec {NOISE_POINTS_PER_DECADE} {F_LOW_HZ:g} {F_HIGH_HZ:g}",
                  f"setplot noise{2 * k + 1}", f"wrdata nz_{out}.txt onoise_spectrum"]
    lines += ["echo ring_noise_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck, folder, name, done_word):
    log = tables.run(deck, folder, name)
    if done_word not in log:
        raise RingNoiseError(f"ngspice {name} stopped before {done_word}")
    if re.search(r"Using KLU", log):
        raise RingNoiseError(f"ngspice {name} used KLU, which breaks .noise")
    return log


def tran_figures(folder, corner):
    vdd = corner["vdd"]
    data = read_columns(Path(folder) / "tran.txt", ("v(in1)", "v(x1.s)", "v(x1.t)", "v(out1)", "i(vs1)"))
    trip = read_columns(Path(folder) / "trip.txt", ("v(xq.t)",))
    v_m = crossing(trip[:, 0], trip[:, 1], vdd / 2, rising=False)
    time = data[:, 0]
    edges = edge_figures(time, data[:, 1], data[:, 2], data[:, 3], data[:, 4], v_m, vdd)
    first = min(edge["t_in_s"] for edge in edges.values()) - 0.2e-9
    last = max(edge["t_in_s"] + edge["delay_s"] for edge in edges.values())
    if time[-1] < last + 2e-9:
        raise RingNoiseError("transient ends before the stage has settled after its last edge")
    charge = supply_charge(time, data[:, 5], first, time[-1])
    return {"v_m": v_m, "edges": edges, "q_stage_c": charge}


def noise_figures(folder, log):
    op = read_values(log, ("i(vhf)", "i(vhr)", "i(vhfl)", "i(vhrl)", "v(vbn)", "v(vbp)"))
    spectra = {}
    for out in NOISE_OUTPUTS:
        data = read_columns(Path(folder) / f"nz_{out}.txt", ("onoise_spectrum",))
        if abs(data[0, 0] - F_LOW_HZ) > 1e-6 * F_LOW_HZ or abs(data[-1, 0] - F_HIGH_HZ) > 1e-6 * F_HIGH_HZ:
            raise RingNoiseError(f"nz_{out}.txt spans {data[0, 0]:g} to {data[-1, 0]:g} Hz")
        spectra[out] = (data[:, 0], data[:, 1] ** 2)  # density in V/sqrt(Hz) (1 ohm: A/sqrt(Hz)) -> PSD
    if -op["i(vhf)"] <= 0 or op["i(vhr)"] <= 0:
        raise RingNoiseError(f"held ramps carry no current: {op}")
    return op, spectra


# ---------------------------------------------------------------- the estimate

def estimate(corner, tran, op, spectra, n_passes=None, f_low=F_LOW_HZ):
    """All figures of one scale from its transient and noise results."""
    n = passes() if n_passes is None else n_passes
    vdd = corner["vdd"]
    e = tran["edges"]
    currents = {"n": -op["i(vhfl)"], "p": op["i(vhrl)"]}
    local = {"n": spectra["hfl"], "p": spectra["hrl"]}
    t_loop = STAGES / 2 * (e["n"]["delay_s"] + e["p"]["delay_s"])
    sigma2_white, var_white, var_slow, white, flicker = {}, {}, {}, {}, {}
    for key in "np":
        freq, psd = local[key]
        window = e[key]["window_s"]
        flicker[key] = flicker_coefficient(freq, psd)
        line = flicker[key] / freq
        rest = np.maximum(psd - line, 0)
        sigma2_white[key] = ramp_variance(freq, rest, window) / currents[key] ** 2
        white[key] = float(np.interp(math.log(1e8), np.log(freq), psd - line))
        # the rest is not white below the local RC's corner: its ramps a pass apart are weighted as the 1/f line's
        var_white[key] = accumulated_variance(freq, rest, window, t_loop, n, f_low) / currents[key] ** 2
        var_slow[key] = accumulated_variance(freq, line, window, t_loop, n, f_low) / currents[key] ** 2
    sigma_n, sigma_p = math.sqrt(sigma2_white["n"]), math.sqrt(sigma2_white["p"])
    sigma_e = edge_sigma(sigma_n, sigma_p)
    w_independent = width_sigma(sigma_n, sigma_p, n)
    w_white = math.sqrt(STAGES * (var_white["n"] + var_white["p"]))
    w_slow = math.sqrt(STAGES * (var_slow["n"] + var_slow["p"]))
    # bias lines: the part of the held currents' noise that the noiseless copies lack
    freq = spectra["hft"][0]
    s_nb = np.maximum(spectra["hft"][1] - spectra["hfl"][1], 0)
    s_pb = np.maximum(spectra["hrt"][1] - spectra["hrl"][1], 0)
    cross = (spectra["hsum"][1] - spectra["hft"][1] - spectra["hrt"][1]) / 2
    cross = np.clip(cross, -np.sqrt(s_nb * s_pb), np.sqrt(s_nb * s_pb))
    w_bias = math.sqrt(common_width_variance(
        freq, s_nb, s_pb, cross, {key: e[key]["window_s"] for key in "np"}, currents,
        {key: e[key]["delay_s"] for key in "np"}, n, f_low=f_low))
    w_total = math.sqrt(w_white ** 2 + w_slow ** 2 + w_bias ** 2)
    c_n = e["n"]["window_s"] / currents["n"]
    c_p = e["p"]["window_s"] / currents["p"]
    half = STAGES / 2
    s_loop = half ** 2 * (c_n ** 2 * s_nb + c_p ** 2 * s_pb + 2 * c_n * c_p * cross)
    t_conv = n * t_loop
    loop_shift = math.sqrt(window_mean_variance(freq, np.maximum(s_loop, 0), t_conv, f_low))
    v_rms = {line: math.sqrt(window_mean_variance(*spectra[line], t_conv, f_low)) for line in ("vbn", "vbp", "vbs")}
    e_pass = STAGES * vdd * tran["q_stage_c"]
    c_node = {key: currents[key] / e[key]["slope_v_s"] for key in "np"}
    return {
        "i_n_ua": currents["n"] * 1e6, "i_p_ua": currents["p"] * 1e6,
        "c_node_ff": c_node["n"] * 1e15,
        "c_node_n_ff": c_node["n"] * 1e15, "c_node_p_ff": c_node["p"] * 1e15,
        "v_m": tran["v_m"],
        "delay_n_ps": e["n"]["delay_s"] * 1e12, "delay_p_ps": e["p"]["delay_s"] * 1e12,
        "window_n_ps": e["n"]["window_s"] * 1e12, "window_p_ps": e["p"]["window_s"] * 1e12,
        "t_loop_ns": t_loop * 1e9, "passes": n, "t_conv_us": t_conv * 1e6,
        "s_white_n": white["n"], "s_white_p": white["p"],
        "jitter_n_ps": sigma_n * 1e12, "jitter_p_ps": sigma_p * 1e12, "jitter_edge_ps": sigma_e * 1e12,
        "width_white_ps": w_white * 1e12, "width_slow_ps": w_slow * 1e12, "width_bias_ps": w_bias * 1e12,
        "width_independent_ps": w_independent * 1e12,
        "noise_5ns_white_lsb": to_lsb(w_white), "noise_5ns_slow_lsb": to_lsb(w_slow),
        "noise_5ns_bias_lsb": to_lsb(w_bias),
        "noise_5ns_lsb": to_lsb(w_total),
        "bias_loop_shift_ps": loop_shift * 1e12,
        "bias_count_lsb_1pct": to_lsb(MISMATCH * n * loop_shift),
        "vbn_slow_uv": v_rms["vbn"] * 1e6, "vbp_slow_uv": v_rms["vbp"] * 1e6, "vbs_slow_uv": v_rms["vbs"] * 1e6,
        "vbn_v": op["v(vbn)"], "vbp_v": op["v(vbp)"],
        "q_stage_fc": tran["q_stage_c"] * 1e15, "e_pass_pj": e_pass * 1e12,
        "e_ring_5ns_pj": ring_energy(tran["q_stage_c"], vdd, n) * 1e12,
        "fom_dbc_hz": fom_dbc_hz(sigma_e, t_loop, e_pass),
        "c_node_n_f": c_node["n"], "c_node_p_f": c_node["p"],
        "flat_jitter_n_ps": math.sqrt(ramp_sigma2(white["n"], e["n"]["window_s"], currents["n"])) * 1e12,
        "flat_jitter_p_ps": math.sqrt(ramp_sigma2(white["p"], e["p"]["window_s"], currents["p"])) * 1e12,
        "flicker_n": flicker["n"], "flicker_p": flicker["p"], "f_low": f_low,
    }


def simulate(corner, folder, f_low=F_LOW_HZ):
    """Run every deck of the trade; return ({scale: figures}, C_s at 1x, {scale: added C in fF})."""
    folder = Path(folder)

    def tran_job(scale, c_add_f, tag):
        sub = folder / f"tran_{scale:g}{tag}"
        sub.mkdir(exist_ok=True)
        tables.spiceinit(sub)
        run(tran_deck(corner, scale, c_add_f), sub, "tran", "ring_tran_done")
        return tran_figures(sub, corner)

    def noise_job(scale, tran):
        sub = folder / f"noise_{scale:g}"
        sub.mkdir(exist_ok=True)
        tables.spiceinit(sub)
        e = tran["edges"]
        log = run(noise_deck(corner, scale, e["n"]["mid_v"], e["p"]["mid_v"]), sub, "noise", "ring_noise_done")
        return noise_figures(sub, log)

    def loop(tran):
        e = tran["edges"]
        return STAGES / 2 * (e["n"]["delay_s"] + e["p"]["delay_s"]), STAGES / 2 * (e["n"]["window_s"] + e["p"]["window_s"])

    def gather(jobs):
        return {key: job.result() for key, job in jobs.items()}

    trans, noises, added = {}, {}, {}
    firsts = [s for s in SCALES if s <= 1]
    rest = [s for s in SCALES if s > 1]
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
        trans.update(gather({s: pool.submit(tran_job, s, 0.0, "") for s in firsts}))
        added.update({s: 0.0 for s in firsts})
        noises.update(gather({s: pool.submit(noise_job, s, trans[s]) for s in firsts}))
        base = trans[1.0]["edges"]
        c_s = -noises[1.0][0]["i(vhfl)"] / base["n"]["slope_v_s"]  # falling ramp: the rising one starts by charge sharing
        if not 0 < c_s < 1e-12:
            raise RingNoiseError(f"node capacitance of s at 1x is {c_s * 1e15:.3g} fF: not plausible")
        target = loop(trans[1.0])[0]
        # first guess (k - 1) C_s; then a step from the ramps' share of the loop (which grows about as
        # the node capacitance, k C_s); then a secant step through the two, to bring the loop delay back
        guess = {s: (s - 1) * c_s * 1e15 for s in rest}
        first = gather({s: pool.submit(tran_job, s, guess[s], "_guess1") for s in rest})
        step = {}
        for s in rest:
            t_loop, ramps = loop(first[s])
            step[s] = guess[s] + (target - t_loop) / ramps * s * c_s * 1e15
        second = gather({s: pool.submit(tran_job, s, step[s], "_guess2") for s in rest})
        for s in rest:
            t1, t2 = loop(first[s])[0], loop(second[s])[0]
            added[s] = step[s] if t2 == t1 else step[s] + (target - t2) * (step[s] - guess[s]) / (t2 - t1)
            if not added[s] > 0:
                raise RingNoiseError(f"scale {s:g}: the loop delay can't be kept by adding capacitance ({added[s]:.3g} fF)")
        trans.update(gather({s: pool.submit(tran_job, s, added[s], "") for s in rest}))
        noises.update(gather({s: pool.submit(noise_job, s, trans[s]) for s in rest}))
    return {s: estimate(corner, trans[s], *noises[s], f_low=f_low) for s in SCALES}, c_s, added


def report(corner, results, c_s, added):
    one = results[1.0]
    lines = [f"# ring stage noise estimate from .noise at the ramp's held operating point (an estimate: ngspice has "
             f"no periodic noise analysis); corner {corner['name']}, schematic with estimated wire loads, "
             f"bias from the dac of cells/dac.spice",
             f"# n = (T + T0)/a = {one['passes']:.1f} passes at T = 5 ns, T0 = 0.64 ns, a = 25 ps; 1/f integrated "
             f"from {one['f_low']:g} Hz (assumed: time since the two-point calibration)",
             f"# stage: I_N = {one['i_n_ua']:.3g} uA, I_P = {one['i_p_ua']:.3g} uA, C_s = I/slope at mid-ramp "
             f"{one['c_node_n_ff']:.3g} fF falling (rising: {one['c_node_p_ff']:.3g} fF, mid-ramp falls in the charge sharing "
             f"with the starver's drain), "
             f"V_M = {one['v_m']:.3f} V, VBN = {one['vbn_v']:.3f} V, VBP = {one['vbp_v']:.3f} V",
             f"# delay: input rising {one['delay_n_ps']:.0f} ps, falling {one['delay_p_ps']:.0f} ps; ramp window "
             f"N {one['window_n_ps']:.0f} ps, P {one['window_p_ps']:.0f} ps",
             f"# current noise less its 1/f line, at 100 MHz: N {one['s_white_n']:.3g}, P {one['s_white_p']:.3g} A^2/Hz; "
             f"1/f line K/f: K_N {one['flicker_n']:.3g}, K_P {one['flicker_p']:.3g} A^2",
             f"# flat-white formula S t_r/(2 I^2) with S at 100 MHz: N {one['flat_jitter_n_ps']:.3f} ps, "
             f"P {one['flat_jitter_p_ps']:.3f} ps (the printed jitter weighs the whole spectrum by the ramp window)"]
    lines.append(f"# white width {one['width_white_ps']:.1f} ps with the Fejer weight; independent passes, "
                 f"sqrt(24 n) sigma_e: {one['width_independent_ps']:.1f} ps")
    figures = ("jitter_edge_ps", "jitter_n_ps", "jitter_p_ps", "t_loop_ns", "width_white_ps", "width_slow_ps",
               "width_bias_ps", "noise_5ns_white_lsb", "noise_5ns_slow_lsb", "noise_5ns_bias_lsb", "noise_5ns_lsb",
               "fom_dbc_hz", "bias_loop_shift_ps",
               "bias_count_lsb_1pct", "vbn_slow_uv", "vbp_slow_uv", "vbs_slow_uv", "q_stage_fc", "e_pass_pj", "e_ring_5ns_pj")
    lines += [f"{name} = {one[name]:.6g}" for name in figures]
    lines.append("# trade: stage current and node capacitance of s scaled together, C added at s so that the loop "
                 "delay stays (0.5x can't remove C: its delay grows)")
    lines.append("# scale  I_N_uA  C_add_fF  C_s_fF  t_loop_ns  jitter_edge_ps  noise_5ns_lsb(white)  noise_5ns_lsb(1/f)  "
                 "noise_5ns_lsb(bias)  noise_5ns_lsb(all)  e_ring_5ns_pj  fom_dbc_hz")
    for scale in SCALES:
        r = results[scale]
        lines.append(f"# {scale:5.2g}  {r['i_n_ua']:6.2f}  {added[scale]:8.2f}  {r['c_node_ff']:6.2f}  {r['t_loop_ns']:9.2f}  "
                     f"{r['jitter_edge_ps']:14.3f}  {r['noise_5ns_white_lsb']:20.3f}  {r['noise_5ns_slow_lsb']:18.3f}  "
                     f"{r['noise_5ns_bias_lsb']:19.3f}  {r['noise_5ns_lsb']:18.3f}  {r['e_ring_5ns_pj']:13.1f}  "
                     f"{r['fom_dbc_hz']:10.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="typical", help="a [[corner]] name of signoff/gurtick.limits.toml")
    parser.add_argument("--keep", help="keep decks, logs and data in this folder (default: a temporary one)")
    parser.add_argument("--f-low", type=float, default=F_LOW_HZ,
                        help=f"lowest frequency of the 1/f integrals, Hz, at least {F_LOW_HZ:g} (default {F_LOW_HZ:g})")
    args = parser.parse_args(argv)
    if not (math.isfinite(args.f_low) and args.f_low >= F_LOW_HZ):
        raise RingNoiseError(f"--f-low must be at least {F_LOW_HZ:g} Hz")
    found = {c["name"]: c for c in tables.corners()}
    if args.corner not in found:
        raise RingNoiseError(f"no corner {args.corner!r}; known: {', '.join(found)}")
    with tempfile.TemporaryDirectory(prefix="gurtick-ringnoise-") as scratch:
        folder = Path(args.keep or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        results, c_s, added = simulate(found[args.corner], folder, args.f_low)
    print(report(found[args.corner], results, c_s, added))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RingNoiseError, tables.TableError, subprocess.TimeoutExpired, OSError, KeyError, ValueError) as error:
        print(f"ring_noise: {error}", file=sys.stderr)
        sys.exit(1)
