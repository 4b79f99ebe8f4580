#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# ring_noise.py: jitter and energy estimate of one ring stage
# ----------------------------------------------------------------------------------------------
"""Jitter, noise and energy of the ring's stage, from ngspice: an estimate, since ngspice has no
periodic noise analysis and its devices are silent in transient.

Run from the repository root:  python3 tools/ring_noise.py --corner typical [--keep FOLDER]

What is simulated (the kit's sg13_lv models, cparasitic, cap_cmim and rhigh at the corner of
signoff/gurtick.limits.toml, one thread a run, two runs one after the other):

* The stage as it is in cells/ring.spice when the tool runs (included, not copied). Its port list
  must be STAGE_PORTS; node s is found as the net on the input of its ring_trip instance.
* Bias: the dac of cells/dac.spice itself (included), fed an ideal IREF of 10 uA, awake (PD low,
  CLR low), its shrink leg at code 16 through TRIM and T[4:0], VBNS tied to VBN and VBPS to VBP as in
  the macro. Twelve ring_stage instances load VBN and VBP in each deck, as the ring does; each
  takes them through its own 50 kohm local resistors.
* Every stage has its own supply and both clamps held off: CLAMP_HIGH at that supply, CLAMP_LOW at 0.
* Transient: a source pair (50 ohm, 50 ps edges; IN_BAR leads IN by 50 ps, as a trip output leads
  its stage's output) drives a ring_stage, which drives the stage under test (its IN_BAR from the
  first stage's OUT_BAR), which drives a third stage as its load. It gives per edge the stage delay,
  the ramp window of s, the slopes of s and OUT_BAR at their gates' trip points, and the charge the
  stage draws. Two DC sweeps of held copies give the trip point V_M of the trip inverter (s swept
  until OUT_BAR crosses VDD/2) and V_O of the output inverter (OUT_BAR swept until OUT does).
* .noise at held operating points:
  - the ramps (per edge): IN at its new rail, IN_BAR low for the N ramp and high for the P ramp (as
    the previous stage's trip output sits during the edge), OUT_BAR held at its old rail (so the
    tails stay as during the ramp) and s held by an ideal source at its level halfway through the
    ramp window. The output is the noise of the current in that source: the short-circuit current
    noise S_i(f) that charges s (starver, with the switch as its cascode, and the 50 kohm local
    resistor through the starver's gate). Two copies take their bias from the lines (total), two
    through a noiseless buffered low-pass (local: the stage's own devices only) and two more have
    their starvers' gates held at that quiet copy by noiseless buffers, which leaves the local
    resistors out (the gate nets are those of the resistors from VBN and VBP in the netlist).
  - the gates: the trip inverter with s held at V_M and OUT_BAR held at VDD/2, the output inverter
    with OUT_BAR held at V_O and OUT held at VDD/2; the output is the current noise in the output
    hold, the input the held input, so ngspice's input-referred noise is the gate's v_n(f).
  - the bias lines' voltage noise (VBN, VBP, VBSN, VBSP).

Ramps. Node s is a ramp charged by I + i_n(t) from the rail (held there until the edge starts) until
the trip inverter decides. The decision moves by -q_n / I, q_n being the noise charge collected in
the window t_r (input at VDD/2 to OUT_BAR at VDD/2), so for a spectrum S_i

    sigma_t^2 = (1/I^2) int S_i(f) [sin(pi f t_r) / (pi f)]^2 df       (S_i t_r / (2 I^2) if white)

with I and S_i at the held point. The spectrum is split into its 1/f line K/f (fitted over the
lowest decade) and the rest, called thermal below (it carries the local resistor's noise, flat up
to the corner of 50 kohm and the starver's gate, about 10 MHz; its share is printed apart, as the
part of the spectrum that holding the gate removes). Over n passes of the same device the
weight gains the Fejer factor [sin(pi n f T) / sin(pi f T)]^2 (T the loop delay): thermal noise
grows as n, slow noise up to n^2. A starver sets one edge of its stage's pulse (N: falling s; P:
rising s), so each is summed on its own.

Gates. A gate's input-referred noise v_n moves its decision by v_n / slope, the slope being its
input's at the gate's trip point. The output crosses mid-supply a window t_w after the input passes
the trip point (the crossing, from the transient); the current that the gate's noise adds over t_w
against the current that its input's overdrive builds (gm slope t_w at the crossing) gives

    dt = (1 / (slope t_w)) int_window v_n dt,    sigma_t^2 = (1 / (slope t_w)^2) int S_v [sin(pi f t_w) / (pi f)]^2 df

(S_v / (2 t_w slope^2) if white; slow noise moves the edge by v_n / slope). One gate sets both edges
of its stage's pulse: a threshold shift delays the falling input's edge and advances the rising
one's, so both move the width the same way and slow noise adds coherently over the two edges and
over the passes, (n (1/S_N + 1/S_P))^2 int S_v df (stage_width_variance, with each edge at its own
time). The trip inverter is the decision on s; the output inverter, on OUT_BAR, is the only other
gate in the width path and is summed the same way (its own row).

Record. The specification's noise is the spread of a record of 1000 back-to-back conversions of one
interval, so the 1/f integrals start at 1 / (1000 t_conv), t_conv being one conversion: n loop
delays, the watchdog's 1.5 loop delays and REARM_CLOCKS clocks of the controller (DONE_RAW through
the clock gate and synchroniser to DONE, START taken, two re-arm cycles). The loop delay is the
stage's, twelve times the mean stage delay: the merge and the shrink element are not simulated.

Accumulation. The count is set by the pulse WIDTH, so what counts is the difference of the trailing
and leading edges. Per pass each of the 12 stages makes one N ramp and one P ramp, one in each pulse
edge, each from its own starver, and each stage's two gates decide both edges. n = (T + T0) / a
passes for an interval T (T0 = 0.64 ns, a = 25 ps); the rms count noise is sigma_W / a. The last few
passes, where the pulse is narrower than a stage's ramp, are counted like the others.

Bias lines. VBN and VBP feed every stage at once, each stage through its own local resistor. Their
share of the held currents' noise is the total copies' less the local ones'. Every ramp of a
conversion is placed at its own time (pass m starts its leading edge at m T_loop and its trailing
edge (n - m) a later) and the common noise is summed over all of them with signs, trailing less
leading (common_width_variance): slow noise cancels, since each pass has six N and six P ramps in
each edge, and what the lines carry faster counts where the two edges see it at different times.
The cross spectrum of the two kinds' currents is taken as real (.noise gives the power of their sum
only). Slow line noise still shifts the loop delay, printed as the rms of its mean over a
conversion; its share of the count needs an imbalance between the two edges' sensitivities,
printed for 1 % (a stated assumption, not a simulation).

Assumptions: I constant over the window (its value halfway); the window runs on to OUT_BAR's
crossing, though charge that s collects after it passes V_M moves the decision only in part (a
comment line gives the starvers' terms with the window ending t_w/2 after V_M); the held current's
rise above 1 GHz (noise reaching s through capacitances) counted as it is; the switches' own noise
only as far as it reaches the held current; supply noise and the merge and shrink element left out;
ideal sources noiseless.

Figure of merit: the equivalent free-running ring of the same stages has period 2 T_loop, period
jitter variance 24 sigma_e^2 (sigma_e^2: the mean over the two edges of one stage's thermal
variance, starver and gates) and power E_pass / (2 T_loop), E_pass being the energy of one pass
(12 stages, each charged and discharged once). FOM = 10 log10(c P / 1 mW) with sigma^2(dt) = c dt.

Energy: E_pass = 12 VDD Q_stage, Q_stage being the supply charge of the stage under test over one
rising and one falling input (less its standing leakage); E_ring = n E_pass. The merge, the shrink
element and the dac are not included.
"""

import argparse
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

# ---------------------------------------------------------------- constants

STAGES             = 12
A_LSB_S            = 25e-12
T_CONV_S           = 5e-9
T_OFFSET_S         = 0.64e-9
RECORD_CONVERSIONS = 1000      # the specification's record
WATCHDOG_LOOPS     = 1.5       # pass watchdog after the last pass
CLOCK_PERIOD_S     = 4.7e-9
REARM_CLOCKS       = 8         # clock gate 1, synchroniser 2, DONE 1, START 2, re-arm 2
F_SWEEP_LOW_HZ     = 1.0
F_HIGH_HZ          = 10e9
NOISE_POINTS_PER_DECADE = 20
IREF_A             = 10e-6
MISMATCH           = 0.01      # edge-to-edge imbalance of the bias sensitivity assumed for the bias-line count share
EDGE_PS            = 50
LEAD_PS            = 50        # IN_BAR ahead of IN at the first stage
PULSE_NS           = 8.0
TRAN_STOP_NS       = 1 + 2 * PULSE_NS
TRAN_STEP_PS       = 5         # largest step; steps above 10 ps misjudge the ring's edges
SLOPE_SPAN_V       = 0.02      # slope of a gate's input taken over +-20 mV about its trip point

STAGE_NAME  = "ring_stage"
TRIP_NAME   = "ring_trip"
RESISTORS   = ("rhigh", "rppd", "rsil")
STAGE_PORTS = ("IN", "IN_BAR", "OUT", "OUT_BAR", "CLAMP_HIGH", "CLAMP_LOW", "VBN", "VBP", "VDDA_SW", "VSS")

NOISE_OUTPUTS = ("hfl", "hrl", "hft", "hrt", "hsum", "hfg", "hrg", "hg", "ho", "vbn", "vbp", "vbsn", "vbsp")
GATE_OUTPUTS  = ("hg", "ho")  # input-referred noise kept too


class RingNoiseError(Exception):
    """A simulation whose output is missing, garbled or unusable, or an impossible input."""


# ---------------------------------------------------------------- arithmetic (tested)

def passes(interval_s=T_CONV_S, lsb_s=A_LSB_S, offset_s=T_OFFSET_S):
    """n = (T + T0) / a: the passes a conversion of T takes."""
    if lsb_s <= 0 or interval_s + offset_s <= 0:
        raise RingNoiseError("passes: a and T + T0 must be above zero")
    return (interval_s + offset_s) / lsb_s


def conversion_time(t_loop_s, n_passes, clock_s=CLOCK_PERIOD_S):
    """One back-to-back conversion: n loop delays, the watchdog's 1.5 and the controller's re-arm clocks."""
    if t_loop_s <= 0 or n_passes <= 0 or clock_s <= 0:
        raise RingNoiseError("conversion_time: loop delay, passes and clock must be above zero")
    return (n_passes + WATCHDOG_LOOPS) * t_loop_s + REARM_CLOCKS * clock_s


def record_low_frequency(t_conversion_s, conversions=RECORD_CONVERSIONS):
    """Lowest frequency of the 1/f integrals: one over the record of back-to-back conversions."""
    if t_conversion_s <= 0 or conversions < 1:
        raise RingNoiseError("record_low_frequency: conversion time and count must be above zero")
    return 1 / (conversions * t_conversion_s)


def ramp_sigma2(psd_a2_hz, window_s, current_a):
    """sigma_t^2 = S_i t_r / (2 I^2) for white one-sided current PSD S_i over a ramp window t_r."""
    if psd_a2_hz < 0 or window_s <= 0 or current_a == 0:
        raise RingNoiseError(f"ramp_sigma2: bad input S={psd_a2_hz} t={window_s} I={current_a}")
    return psd_a2_hz * window_s / (2 * current_a ** 2)


def edge_sigma(sigma_n_s, sigma_p_s):
    """rms jitter of one edge through one stage: the mean of the N and P edges' variances."""
    return math.sqrt((sigma_n_s ** 2 + sigma_p_s ** 2) / 2)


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
    if not math.isfinite(f_low) or f_low < freq[0] * (1 - 1e-9):
        raise RingNoiseError(f"spectrum starts at {freq[0]:g} Hz, above the lowest frequency {f_low:g} Hz needed")
    if f_low >= freq[-1]:
        raise RingNoiseError(f"lowest frequency {f_low:g} Hz is above the spectrum's top")
    return freq, psd


def _window(grid, window_s):
    """|transform|^2 of a unit window of length t: [sin(pi f t) / (pi f)]^2."""
    return (np.sin(math.pi * grid * window_s) / (math.pi * grid)) ** 2


def accumulated_variance(freq, psd, window_s, t_loop_s, n_passes, f_low):
    """int S(f) [sin(pi f t_r)/(pi f)]^2 [sin(pi n f T)/sin(pi f T)]^2 df, from f_low up, the tail
    above the spectrum's top taken as flat.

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
        total += np.trapezoid(_interp_loglog(freq, psd, grid) * _window(grid, window_s) * fejer, grid)
    if freq[-1] > f_b:
        grid = np.geomspace(max(f_b, f_low), freq[-1], 4000)
        total += n_passes * np.trapezoid(_interp_loglog(freq, psd, grid) * _window(grid, window_s), grid)
    total += n_passes * psd[-1] / (2 * math.pi ** 2 * freq[-1])
    return float(total)


def window_mean_variance(freq, psd, span_s, f_low):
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


def _transform(grid, window_s):
    """Transform of a unit window of length t starting at 0: (1 - exp(-j 2 pi f t)) / (j 2 pi f)."""
    return (1 - np.exp(-2j * math.pi * grid * window_s)) / (2j * math.pi * grid)


def stage_width_variance(freq, psd, gains, windows, t_loop_s, n_passes, f_low, lsb_s=A_LSB_S):
    """Width variance (s^2) over a conversion from the noise x(t) of one device that moves both
    edges of its stage's pulse (a gate's threshold), each edge by its own gain.

    gains, windows: {"lead": ..., "trail": ...}; an edge shifts by gain * int x dt over its window
    (for a gate, +-1 / (slope t_w), the sign that of the shift). Pass m (m < ceil(n)) has its
    leading edge at m T and its trailing edge at n a + m (T - a); the width moves by the trailing
    shifts less the leading ones:

        G(f) = g_t W_t(f) exp(-j 2 pi f n a) P(f, T - a) - g_l W_l(f) P(f, T),   sigma^2 = int S |G|^2 df

    P the pass sum, W a window's transform. Taken exactly below 1/(2T) on a grid finer than
    1/(40 n T); above it the edges are taken as incoherent (n (|g_t W_t|^2 + |g_l W_l|^2)), the
    tail above the spectrum's top flat."""
    freq, psd = _check_spectrum(freq, psd, f_low)
    if set(gains) != {"lead", "trail"} or set(windows) != {"lead", "trail"}:
        raise RingNoiseError("stage_width_variance: gains and windows need 'lead' and 'trail'")
    if min(windows.values()) <= 0 or not all(math.isfinite(g) for g in gains.values()):
        raise RingNoiseError("stage_width_variance: windows must be above zero and gains finite")
    if n_passes < 1 or lsb_s <= 0 or t_loop_s <= max(windows.values()) or t_loop_s <= lsb_s:
        raise RingNoiseError("stage_width_variance: needs n >= 1, a > 0 and windows and a below T")
    count = int(math.ceil(n_passes - 1e-9))
    first_width = n_passes * lsb_s
    f_b = min(0.5 / t_loop_s, freq[-1])
    total = 0.0
    if f_b > f_low:
        step = 1 / (40 * count * t_loop_s * f_b)
        points = int(math.ceil(math.log(f_b / f_low) / math.log1p(step))) + 1
        grid = np.geomspace(f_low, f_b, points)
        lead = gains["lead"] * _transform(grid, windows["lead"]) * _pass_sum(grid, t_loop_s, count)
        trail = gains["trail"] * _transform(grid, windows["trail"]) * \
            np.exp(-2j * math.pi * grid * first_width) * _pass_sum(grid, t_loop_s - lsb_s, count)
        total += np.trapezoid(_interp_loglog(freq, psd, grid) * np.abs(trail - lead) ** 2, grid)
    if freq[-1] > f_b:
        grid = np.geomspace(max(f_b, f_low), freq[-1], 4000)
        weight = sum(gains[edge] ** 2 * _window(grid, windows[edge]) for edge in ("lead", "trail"))
        total += count * np.trapezoid(_interp_loglog(freq, psd, grid) * weight, grid)
    total += count * (gains["lead"] ** 2 + gains["trail"] ** 2) * psd[-1] / (2 * math.pi ** 2 * freq[-1])
    return float(total)


def gate_gains(slope_n, slope_p, window_n, window_p, falling_input_n):
    """Lead and trail gains of a gate for both stage parities: (odd stages, even stages).

    slope_*: the gate input's slope magnitude at its trip point on the stage's N and P edge;
    window_*: t_w on each. falling_input_n: True when the gate's input falls on the N edge (the
    trip inverter: s falls), False when it rises (the output inverter: OUT_BAR rises). A threshold
    noise v_n (added to the input) delays a falling input's crossing by v_n / slope and advances a
    rising one's. Odd stages take the N edge as the leading one, even stages the P edge."""
    if min(slope_n, slope_p, window_n, window_p) <= 0:
        raise RingNoiseError("gate_gains: slopes and windows must be above zero")
    sign_n = 1.0 if falling_input_n else -1.0
    g_n = sign_n / (slope_n * window_n)
    g_p = -sign_n / (slope_p * window_p)
    odd = ({"lead": g_n, "trail": g_p}, {"lead": window_n, "trail": window_p})
    even = ({"lead": g_p, "trail": g_n}, {"lead": window_p, "trail": window_n})
    return odd, even


def common_width_variance(freq, s_n, s_p, s_np, windows, currents, delays, n_passes, f_low, lsb_s=A_LSB_S):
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
        transform = _transform(grid, windows[kind])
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


def split_flicker(freq, psd):
    """(K, line K/f, rest): the 1/f line and what is left above it, never below zero."""
    freq = np.asarray(freq, float)
    k = flicker_coefficient(freq, psd)
    line = k / freq
    return k, line, np.maximum(np.asarray(psd, float) - line, 0)


def ramp_variance(freq, psd, window_s):
    """int S(f) [sin(pi f t_r) / (pi f)]^2 df over the spectrum, plus its tail above the top taken as
    flat (mean of sin^2 = 1/2): the charge variance of one ramp. For flat S it is S t_r / 2."""
    freq, psd = _check_spectrum(freq, psd, freq[0])
    if window_s <= 0:
        raise RingNoiseError("ramp_variance: window must be above zero")
    grid = np.geomspace(freq[0], freq[-1], 20000)
    body = np.trapezoid(_interp_loglog(freq, psd, grid) * _window(grid, window_s), grid)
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


def _slope_at(time, value, level, rising, after, span=SLOPE_SPAN_V):
    """Slope magnitude (V/s) through level, over +-span about it, and the time it crosses level."""
    first, second = (level - span, level + span) if rising else (level + span, level - span)
    t1 = crossing(time, value, first, rising, after=after)
    t2 = crossing(time, value, second, rising, after=t1)
    return 2 * span / (t2 - t1), crossing(time, value, level, rising, after=t1)


def edge_figures(time, v_in, v_s, v_bar, v_out, v_trip, v_output, vdd):
    """Per input edge of the stage under test:

    delay_s   input at VDD/2 to OUT at VDD/2
    window_s  ramp window: input at VDD/2 to OUT_BAR (the trip output) at VDD/2
    mid_v     s halfway through the window (held there for the ramp's noise); slope_v_s its slope there
    trip_slope_v_s, trip_window_s      s at the trip point V_M, and from there to OUT_BAR at VDD/2
    output_slope_v_s, output_window_s  OUT_BAR at the output inverter's V_O, and from there to OUT at VDD/2

    Input rising: s falls (N ramp, key 'n'); input falling: s rises (P ramp, key 'p')."""
    time = np.asarray(time, float)
    figures = {}
    half = vdd / 2
    for key, rising_in in (("n", True), ("p", False)):
        s_rises = not rising_in
        t_in = crossing(time, v_in, half, rising_in)
        t_bar = crossing(time, v_bar, half, rising_in, after=t_in)
        t_out = crossing(time, v_out, half, not rising_in, after=t_in)
        start = float(np.interp(t_in - 0.2e-9, time, v_s))
        if (start - v_trip) * (1 if s_rises else -1) >= 0:
            raise RingNoiseError(f"edge {key}: s starts at {start:.3f} V, on the wrong side of V_M = {v_trip:.3f} V")
        if not t_in < t_bar < t_out:
            raise RingNoiseError(f"edge {key}: OUT_BAR does not switch between the input and OUT")
        trip_slope, t_trip = _slope_at(time, v_s, v_trip, s_rises, after=t_in)
        output_slope, t_output = _slope_at(time, v_bar, v_output, rising_in, after=t_in)
        if not (t_in < t_trip < t_bar < t_out and t_trip < t_output < t_out):
            raise RingNoiseError(f"edge {key}: crossings out of order (input {t_in:.4g}, s at V_M {t_trip:.4g}, "
                                 f"OUT_BAR {t_bar:.4g}, OUT_BAR at V_O {t_output:.4g}, OUT {t_out:.4g})")
        t_mid = (t_in + t_bar) / 2
        mid = float(np.interp(t_mid, time, v_s))
        span = 0.01e-9
        slope = abs(float(np.interp(t_mid + span, time, v_s) - np.interp(t_mid - span, time, v_s))) / (2 * span)
        figures[key] = {"t_in_s": t_in, "delay_s": t_out - t_in, "window_s": t_bar - t_in, "start_v": start,
                        "mid_v": mid, "slope_v_s": slope,
                        "trip_slope_v_s": trip_slope, "trip_window_s": t_bar - t_trip,
                        "output_slope_v_s": output_slope, "output_window_s": t_out - t_output}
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
    return float(-np.trapezoid(current[inside] - standing, time[inside]))


# ---------------------------------------------------------------- the stage's netlist (tested)

def _logical_lines(text):
    """SPICE lines with '+' continuations joined, comments and inline '$' comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def stage_interface(text):
    """The stage's ports and node s, read from the text of cells/ring.spice.

    Returns {"ports": [...], "s": net}; s is the first net of the ring_stage's ring_trip instance.
    Raises if ring_stage is missing, its ports are not STAGE_PORTS, or no single ring_trip drives from s."""
    lines = _logical_lines(text)
    body, ports = None, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == STAGE_NAME:
            ports, body = [w for w in words[2:] if "=" not in w], []
        elif body is not None and words[0].lower() == ".ends":
            break
        elif body is not None:
            body.append(words)
    else:
        if body is not None:
            raise RingNoiseError(f"{STAGE_NAME} has no .ends")
    if body is None:
        raise RingNoiseError(f"no .subckt {STAGE_NAME} in the ring netlist")
    if [p.upper() for p in ports] != list(STAGE_PORTS):
        raise RingNoiseError(f"{STAGE_NAME} ports {ports}, expected {list(STAGE_PORTS)}")
    trips = [w for w in body if w[0][0].lower() == "x" and [x for x in w if "=" not in x][-1].lower() == TRIP_NAME]
    if len(trips) != 1 or len(trips[0]) < 3:
        raise RingNoiseError(f"{STAGE_NAME} holds {len(trips)} {TRIP_NAME} instances, expected one: node s unknown")
    s_net = trips[0][1]
    if s_net.upper() in STAGE_PORTS:
        raise RingNoiseError(f"the {TRIP_NAME} input {s_net} is a port, not the starved node")
    # local bias resistors: a resistor from the VBN (VBP) port to the N (P) starver's gate
    gates = {}
    for words in body:
        nodes = [w for w in words if "=" not in w]
        if words[0][0].lower() == "x" and nodes[-1].lower() in RESISTORS and len(nodes) >= 4:
            for key, port in (("n", "VBN"), ("p", "VBP")):
                ends = [nodes[1], nodes[2]]
                if port in [end.upper() for end in ends]:
                    other = ends[1] if ends[0].upper() == port else ends[0]
                    if key in gates or other.upper() in STAGE_PORTS:
                        raise RingNoiseError(f"{STAGE_NAME}: no single local resistor on {port}")
                    gates[key] = other
    return {"ports": [p.upper() for p in ports], "s": s_net, "gates": gates if set(gates) == {"n", "p"} else None}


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


def bias_lines():
    """The dac of cells/dac.spice on an ideal IREF of 10 uA, awake, its shrink leg at code 16.

    Ports: IREF PD CLR TRIM C0..C4 T0..T4 LOAD CODE0..4 VBN VBNS VBP VBPS VBSN VBSP VDDA VDDA_SW VSS;
    VBNS and VBPS tied to the lines as in the macro. TRIM high puts the shrink leg on T[4:0], so the
    code does not hang on the latches' DC state."""
    return ["vbias vb 0 {vdd}", f"ibias vb iref {IREF_A:.6g}",
            "xdac iref 0 0 vb 0 0 0 0 0 0 0 0 0 vb 0 code0 code1 code2 code3 code4 "
            "vbn vbn vbp vbp vbsn vbsp vb vb 0 dac"]


def stage(name, nets):
    """A ring_stage instance; nets maps each of STAGE_PORTS to a net."""
    missing = [port for port in STAGE_PORTS if port not in nets]
    if missing:
        raise RingNoiseError(f"stage {name}: no net for {missing}")
    return f"x{name} " + " ".join(nets[port] for port in STAGE_PORTS) + f" {STAGE_NAME}"


def held_stage(name, vbn, vbp, inp="0", in_bar="{vdd}", out_bar=None):
    """A stage on its own supply vs<name>, both clamps off (CLAMP_HIGH at the supply, CLAMP_LOW at 0),
    its input pair from sources, OUT on o<name> and OUT_BAR on ob<name> unless given."""
    supply = f"vs{name}"
    lines = [f"vs{name} {supply} 0 {{vdd}}", f"vi{name} i{name} 0 {inp}", f"vib{name} ib{name} 0 {in_bar}",
             stage(name, {"IN": f"i{name}", "IN_BAR": f"ib{name}", "OUT": f"o{name}",
                          "OUT_BAR": out_bar or f"ob{name}", "CLAMP_HIGH": supply, "CLAMP_LOW": "0",
                          "VBN": vbn, "VBP": vbp, "VDDA_SW": supply, "VSS": "0"})]
    return lines


def idle_loads(count, vbn="vbn", vbp="vbp"):
    """Resting stages on the lines, so that they carry the ring's twelve starver gates."""
    lines = []
    for k in range(count):
        lines += held_stage(f"l{k}", vbn, vbp)
    return lines


def header(title, corner):
    return [f"{title}, {corner['name']}", *model_lines(corner),
            f".include {ROOT / 'cells' / 'ring.spice'}", f".include {ROOT / 'cells' / 'dac.spice'}"]


def tran_deck(corner, info):
    """Chain of three stages, the middle one under test; DC sweeps of the two gates' trip points."""
    s = info["s"]
    lines = header("ring stage transient", corner) + bias_lines()
    lines += [f"vs{i} vs{i} 0 {{vdd}}" for i in range(3)]
    lines += [f"vin src 0 pulse(0 {{vdd}} 1n {EDGE_PS}p {EDGE_PS}p {PULSE_NS:g}n 100n)", "rin src in0 50",
              f"vinb srcb 0 pulse({{vdd}} 0 {1000 - LEAD_PS}p {EDGE_PS}p {EDGE_PS}p {PULSE_NS * 1000:g}p 100n)",
              "rinb srcb inb0 50"]
    chain = (("0", "in0", "inb0", "in1", "ob0"), ("1", "in1", "ob0", "out1", "ob1"), ("2", "out1", "ob1", "out2", "ob2"))
    for name, inp, in_bar, out, out_bar in chain:
        lines.append(stage(name, {"IN": inp, "IN_BAR": in_bar, "OUT": out, "OUT_BAR": out_bar,
                                  "CLAMP_HIGH": f"vs{name}", "CLAMP_LOW": "0", "VBN": "vbn", "VBP": "vbp",
                                  "VDDA_SW": f"vs{name}", "VSS": "0"}))
    # trip points: the trip inverter with s swept, the output inverter with OUT_BAR swept
    lines += held_stage("q", "vbn", "vbp") + [f"vq xq.{s} 0 0"]
    lines += held_stage("p", "vbn", "vbp", out_bar="obp") + ["vp obp 0 0"]
    lines += idle_loads(STAGES - 5)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save v(in1) v(x1.{s}) v(ob1) v(out1) i(vs1) v(obq) v(op)",
              f"tran 2p {TRAN_STOP_NS:g}n 0 {TRAN_STEP_PS}p",
              f"wrdata tran.txt v(in1) v(x1.{s}) v(ob1) v(out1) i(vs1)",
              f"dc vq 0 {corner['vdd']:g} 0.001",
              "wrdata trip.txt v(obq)",
              f"dc vp 0 {corner['vdd']:g} 0.001",
              "wrdata output.txt v(op)",
              "echo ring_tran_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(corner, info, mid_n_v, mid_p_v, v_trip, v_output):
    """Held operating points: both ramps with the bias lines' noise (f, r), without it (fl, rl) and
    without the local resistors' (fg, rg); the trip inverter (g) and the output inverter (o)."""
    s = info["s"]
    lines = header("ring stage noise", corner) + bias_lines()
    # noiseless buffered low-pass copies of the bias lines (corner far below 1 Hz) for the local-only
    # copies; the buffer keeps the filter from loading the lines
    lines += ["eqn vbnb 0 vbn 0 1", "rqn vbnb vbnq 1k noisy=0", "cqn vbnq 0 1e6",
              "eqp vbpb 0 vbp 0 1", "rqp vbpb vbpq 1k noisy=0", "cqp vbpq 0 1e6"]
    # ramps: s held halfway through its window, OUT_BAR at its old rail; IN_BAR as the previous
    # stage's trip output sits during the edge (low on the N edge, high on the P edge)
    copies = (("f", "vbn", "vbp", "{vdd}", "0", mid_n_v, "0"), ("r", "vbn", "vbp", "0", "{vdd}", mid_p_v, "{vdd}"),
              ("fl", "vbnq", "vbpq", "{vdd}", "0", mid_n_v, "0"), ("rl", "vbnq", "vbpq", "0", "{vdd}", mid_p_v, "{vdd}"),
              ("fg", "vbnq", "vbpq", "{vdd}", "0", mid_n_v, "0"), ("rg", "vbnq", "vbpq", "0", "{vdd}", mid_p_v, "{vdd}"))
    for name, bn, bp, v_in, v_bar_in, v_s, v_bar in copies:
        lines += held_stage(name, bn, bp, v_in, v_bar_in)
        lines += [f"vh{name} x{name}.{s} 0 {v_s:.6f}", f"vt{name} ob{name} 0 {v_bar}"]
    # fg, rg: the starvers' gates held at the quiet lines by noiseless buffers, so the local
    # resistors' noise stays out (their share is the local copies' less these); with no local
    # resistor found, they are the local copies again
    for name in ("fg", "rg"):
        if info.get("gates"):
            lines += [f"eg{name}n x{name}.{info['gates']['n']} 0 vbnq 0 1",
                      f"eg{name}p x{name}.{info['gates']['p']} 0 vbpq 0 1"]
    # gates: input held at the trip point (ac 1), output held at mid-supply
    lines += held_stage("g", "vbnq", "vbpq") + [f"vhg xg.{s} 0 dc {v_trip:.6f} ac 1", "vtg obg 0 {vdd/2}"]
    lines += held_stage("o", "vbnq", "vbpq") + [f"vho obo 0 dc {v_output:.6f} ac 1", "vto oo 0 {vdd/2}"]
    lines += idle_loads(STAGES - 2)
    # current noise to voltage (1 ohm), as magnitudes: the N ramp's source current is negative
    lines += ["hft hft 0 vhf -1", "hrt hrt 0 vhr 1", "hfl hfl 0 vhfl -1", "hrl hrl 0 vhrl 1",
              "hfg hfg 0 vhfg -1", "hrg hrg 0 vhrg 1",
              "hs1 hsa 0 vhf -1", "hs2 hsum hsa vhr 1", "hg hg 0 vtg 1", "ho ho 0 vto 1", "vac nac 0 dc 0 ac 1"]
    inputs = {"hg": "vhg", "ho": "vho"}
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              "print i(vhf) i(vhr) i(vhfl) i(vhrl) i(vhfg) i(vhrg) i(vtg) i(vto) v(vbn) v(vbp)"]
    for k, out in enumerate(NOISE_OUTPUTS):
        lines += [f"noise v({out}) {inputs.get(out, 'vac')} dec {NOISE_POINTS_PER_DECADE} {F_SWEEP_LOW_HZ:g} {F_HIGH_HZ:g}",
                  f"setplot noise{2 * k + 1}"]
        lines.append(f"wrdata nz_{out}.txt onoise_spectrum" + (" inoise_spectrum" if out in GATE_OUTPUTS else ""))
    lines += ["echo ring_noise_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck, folder, name, done_word):
    log = tables.run(deck, folder, name)
    if done_word not in log:
        raise RingNoiseError(f"ngspice {name} stopped before {done_word}")
    if re.search(r"Using KLU", log):
        raise RingNoiseError(f"ngspice {name} used KLU, which breaks .noise")
    return log


def tran_figures(folder, corner, info):
    vdd = corner["vdd"]
    folder = Path(folder)
    data = read_columns(folder / "tran.txt", ("v(in1)", f"v(x1.{info['s']})", "v(ob1)", "v(out1)", "i(vs1)"))
    trip = read_columns(folder / "trip.txt", ("v(obq)",))
    output = read_columns(folder / "output.txt", ("v(op)",))
    v_trip = crossing(trip[:, 0], trip[:, 1], vdd / 2, rising=False)
    v_output = crossing(output[:, 0], output[:, 1], vdd / 2, rising=False)
    time = data[:, 0]
    edges = edge_figures(time, data[:, 1], data[:, 2], data[:, 3], data[:, 4], v_trip, v_output, vdd)
    first = min(edge["t_in_s"] for edge in edges.values()) - 0.2e-9
    last = max(edge["t_in_s"] + edge["delay_s"] for edge in edges.values())
    if time[-1] < last + 2e-9:
        raise RingNoiseError("transient ends before the stage has settled after its last edge")
    charge = supply_charge(time, data[:, 5], first, time[-1])
    return {"v_trip": v_trip, "v_output": v_output, "edges": edges, "q_stage_c": charge}


def noise_figures(folder, log):
    op = read_values(log, ("i(vhf)", "i(vhr)", "i(vhfl)", "i(vhrl)", "i(vhfg)", "i(vhrg)", "i(vtg)", "i(vto)",
                           "v(vbn)", "v(vbp)"))
    spectra, referred = {}, {}
    for out in NOISE_OUTPUTS:
        names = ("onoise_spectrum", "inoise_spectrum") if out in GATE_OUTPUTS else ("onoise_spectrum",)
        data = read_columns(Path(folder) / f"nz_{out}.txt", names)
        if abs(data[0, 0] - F_SWEEP_LOW_HZ) > 1e-6 * F_SWEEP_LOW_HZ or abs(data[-1, 0] - F_HIGH_HZ) > 1e-6 * F_HIGH_HZ:
            raise RingNoiseError(f"nz_{out}.txt spans {data[0, 0]:g} to {data[-1, 0]:g} Hz")
        spectra[out] = (data[:, 0], data[:, 1] ** 2)  # density in V/sqrt(Hz) (1 ohm: A/sqrt(Hz)) -> PSD
        if out in GATE_OUTPUTS:
            referred[out] = (data[:, 0], data[:, 2] ** 2)  # input-referred, V^2/Hz
    if min(-op["i(vhf)"], op["i(vhr)"], -op["i(vhfl)"], op["i(vhrl)"], -op["i(vhfg)"], op["i(vhrg)"]) <= 0:
        raise RingNoiseError(f"held ramps carry no current: {op}")
    return op, spectra, referred


# ---------------------------------------------------------------- the estimate

def gate_width_variance(freq, psd, edges, slope_key, window_key, falling_input_n, t_loop, n, f_low):
    """Width variance of a conversion from one gate in every stage: six odd and six even stages."""
    odd, even = gate_gains(edges["n"][slope_key], edges["p"][slope_key], edges["n"][window_key],
                           edges["p"][window_key], falling_input_n)
    return sum(STAGES // 2 * stage_width_variance(freq, psd, gains, windows, t_loop, n, f_low)
               for gains, windows in (odd, even))


def estimate(corner, tran, op, spectra, referred, n_passes=None):
    """All figures from the transient and noise results."""
    n = passes() if n_passes is None else n_passes
    vdd = corner["vdd"]
    e = tran["edges"]
    currents = {"n": -op["i(vhfl)"], "p": op["i(vhrl)"]}
    local = {"n": spectra["hfl"], "p": spectra["hrl"]}
    t_loop = STAGES / 2 * (e["n"]["delay_s"] + e["p"]["delay_s"])
    t_conv = conversion_time(t_loop, n)
    f_low = record_low_frequency(t_conv)
    figures = {}
    # starvers: each sets one edge of its stage, once a pass
    ramp_thermal, starver_thermal, starver_flicker, flicker, white, resistor, shorter = {}, {}, {}, {}, {}, {}, {}
    for key in "np":
        freq, psd = local[key]
        # the local resistor's share: what holding the starver's gate removes (at GHz the held gate
        # adds a little, as it no longer follows the drain through C_gd: that part is not counted)
        share = np.maximum(psd - spectra["hfg" if key == "n" else "hrg"][1], 0)
        resistor[key] = accumulated_variance(freq, share, e[key]["window_s"], t_loop, n, f_low) / currents[key] ** 2
        window = e[key]["window_s"]
        flicker[key], line, rest = split_flicker(freq, psd)
        white[key] = float(np.interp(math.log(1e8), np.log(freq), rest))
        ramp_thermal[key] = ramp_variance(freq, rest, window) / currents[key] ** 2
        starver_thermal[key] = accumulated_variance(freq, rest, window, t_loop, n, f_low) / currents[key] ** 2
        starver_flicker[key] = accumulated_variance(freq, line, window, t_loop, n, f_low) / currents[key] ** 2
        short = window - e[key]["trip_window_s"] / 2
        if short <= 0:
            raise RingNoiseError(f"edge {key}: the trip inverter's window {e[key]['trip_window_s']:.3g} s is "
                                 f"longer than twice the ramp's {window:.3g} s")
        shorter[key] = (accumulated_variance(freq, rest, short, t_loop, n, f_low) / currents[key] ** 2,
                        accumulated_variance(freq, line, short, t_loop, n, f_low) / currents[key] ** 2)
    # gates: each moves both edges of its stage
    gates = {}
    for out, name, slope_key, window_key, falling in (("hg", "trip", "trip_slope_v_s", "trip_window_s", True),
                                                      ("ho", "output", "output_slope_v_s", "output_window_s", False)):
        freq, psd = referred[out]
        k, line, rest = split_flicker(freq, psd)
        gates[name] = {
            "k": k, "white": float(np.interp(math.log(1e8), np.log(freq), rest)),
            "thermal": gate_width_variance(freq, rest, e, slope_key, window_key, falling, t_loop, n, f_low),
            "flicker": gate_width_variance(freq, line, e, slope_key, window_key, falling, t_loop, n, f_low),
            "edge": {key: ramp_variance(freq, rest, e[key][window_key]) /
                     (e[key][slope_key] * e[key][window_key]) ** 2 for key in "np"}}
    w_starver_thermal = math.sqrt(STAGES * (starver_thermal["n"] + starver_thermal["p"]))
    w_starver_flicker = math.sqrt(STAGES * (starver_flicker["n"] + starver_flicker["p"]))
    w_resistor = math.sqrt(STAGES * (resistor["n"] + resistor["p"]))
    w_channel = math.sqrt(max(w_starver_thermal ** 2 - w_resistor ** 2, 0))
    w_gate_thermal = {name: math.sqrt(g["thermal"]) for name, g in gates.items()}
    w_gate_flicker = {name: math.sqrt(g["flicker"]) for name, g in gates.items()}
    w_thermal = math.sqrt(w_starver_thermal ** 2 + sum(w ** 2 for w in w_gate_thermal.values()))
    # bias lines: the part of the held currents' noise that the noiseless copies lack
    freq = spectra["hft"][0]
    s_nb = np.maximum(spectra["hft"][1] - spectra["hfl"][1], 0)
    s_pb = np.maximum(spectra["hrt"][1] - spectra["hrl"][1], 0)
    cross = (spectra["hsum"][1] - spectra["hft"][1] - spectra["hrt"][1]) / 2
    cross = np.clip(cross, -np.sqrt(s_nb * s_pb), np.sqrt(s_nb * s_pb))
    w_bias = math.sqrt(common_width_variance(
        freq, s_nb, s_pb, cross, {key: e[key]["window_s"] for key in "np"}, currents,
        {key: e[key]["delay_s"] for key in "np"}, n, f_low))
    w_total = math.sqrt(w_thermal ** 2 + w_starver_flicker ** 2 + w_gate_flicker["trip"] ** 2 +
                        w_gate_flicker["output"] ** 2 + w_bias ** 2)
    c_n = e["n"]["window_s"] / currents["n"]
    c_p = e["p"]["window_s"] / currents["p"]
    half = STAGES / 2
    s_loop = half ** 2 * (c_n ** 2 * s_nb + c_p ** 2 * s_pb + 2 * c_n * c_p * cross)
    loop_shift = math.sqrt(window_mean_variance(freq, np.maximum(s_loop, 0), n * t_loop, f_low))
    v_rms = {line: math.sqrt(window_mean_variance(*spectra[line], n * t_loop, f_low))
             for line in ("vbn", "vbp", "vbsn", "vbsp")}
    e_pass = STAGES * vdd * tran["q_stage_c"]
    edge_variance = {key: ramp_thermal[key] + sum(g["edge"][key] for g in gates.values()) for key in "np"}
    sigma_e = edge_sigma(math.sqrt(edge_variance["n"]), math.sqrt(edge_variance["p"]))
    # rms of a gate's input-referred 1/f over the record's band, up to 1/(n T): the slow part
    gate_slow_uv = {name: 1e6 * math.sqrt(g["k"] * math.log(1 / (n * t_loop) / f_low)) for name, g in gates.items()}
    figures.update({
        "i_n_ua": currents["n"] * 1e6, "i_p_ua": currents["p"] * 1e6,
        "c_node_n_ff": currents["n"] / e["n"]["slope_v_s"] * 1e15, "c_node_p_ff": currents["p"] / e["p"]["slope_v_s"] * 1e15,
        "v_trip": tran["v_trip"], "v_output": tran["v_output"], "vbn_v": op["v(vbn)"], "vbp_v": op["v(vbp)"],
        "mid_n_v": e["n"]["mid_v"], "mid_p_v": e["p"]["mid_v"],
        "delay_n_ps": e["n"]["delay_s"] * 1e12, "delay_p_ps": e["p"]["delay_s"] * 1e12,
        "window_n_ps": e["n"]["window_s"] * 1e12, "window_p_ps": e["p"]["window_s"] * 1e12,
        "trip_slope_n_v_ns": e["n"]["trip_slope_v_s"] * 1e-9, "trip_slope_p_v_ns": e["p"]["trip_slope_v_s"] * 1e-9,
        "trip_window_n_ps": e["n"]["trip_window_s"] * 1e12, "trip_window_p_ps": e["p"]["trip_window_s"] * 1e12,
        "output_slope_n_v_ns": e["n"]["output_slope_v_s"] * 1e-9, "output_slope_p_v_ns": e["p"]["output_slope_v_s"] * 1e-9,
        "output_window_n_ps": e["n"]["output_window_s"] * 1e12, "output_window_p_ps": e["p"]["output_window_s"] * 1e12,
        "t_loop_ns": t_loop * 1e9, "passes": n, "t_conversion_us": t_conv * 1e6,
        "t_record_ms": RECORD_CONVERSIONS * t_conv * 1e3, "f_low_hz": f_low,
        "s_white_n": white["n"], "s_white_p": white["p"], "flicker_n": flicker["n"], "flicker_p": flicker["p"],
        "trip_white_nv": math.sqrt(gates["trip"]["white"]) * 1e9, "trip_flicker_uv": math.sqrt(gates["trip"]["k"]) * 1e6,
        "output_white_nv": math.sqrt(gates["output"]["white"]) * 1e9,
        "output_flicker_uv": math.sqrt(gates["output"]["k"]) * 1e6,
        "trip_slow_uv": gate_slow_uv["trip"], "output_slow_uv": gate_slow_uv["output"],
        "gm_trip_us": math.sqrt(spectra["hg"][1][0] / referred["hg"][1][0]) * 1e6,
        "gm_output_us": math.sqrt(spectra["ho"][1][0] / referred["ho"][1][0]) * 1e6,
        "jitter_n_ps": math.sqrt(edge_variance["n"]) * 1e12, "jitter_p_ps": math.sqrt(edge_variance["p"]) * 1e12,
        "jitter_edge_ps": sigma_e * 1e12,
        "width_starver_thermal_ps": w_starver_thermal * 1e12, "width_starver_channel_ps": w_channel * 1e12,
        "width_resistor_ps": w_resistor * 1e12,
        "width_starver_thermal_short_ps": math.sqrt(STAGES * (shorter["n"][0] + shorter["p"][0])) * 1e12,
        "width_starver_flicker_short_ps": math.sqrt(STAGES * (shorter["n"][1] + shorter["p"][1])) * 1e12, "width_trip_thermal_ps": w_gate_thermal["trip"] * 1e12,
        "width_output_thermal_ps": w_gate_thermal["output"] * 1e12, "width_thermal_ps": w_thermal * 1e12,
        "width_starver_flicker_ps": w_starver_flicker * 1e12, "width_trip_flicker_ps": w_gate_flicker["trip"] * 1e12,
        "width_output_flicker_ps": w_gate_flicker["output"] * 1e12, "width_bias_ps": w_bias * 1e12,
        "width_total_ps": w_total * 1e12,
        "noise_5ns_thermal_lsb": to_lsb(w_thermal), "noise_5ns_starver_flicker_lsb": to_lsb(w_starver_flicker),
        "noise_5ns_trip_flicker_lsb": to_lsb(w_gate_flicker["trip"]),
        "noise_5ns_output_flicker_lsb": to_lsb(w_gate_flicker["output"]),
        "noise_5ns_bias_lsb": to_lsb(w_bias), "noise_5ns_lsb": to_lsb(w_total),
        "bias_loop_shift_ps": loop_shift * 1e12, "bias_count_lsb_1pct": to_lsb(MISMATCH * n * loop_shift),
        "vbn_slow_uv": v_rms["vbn"] * 1e6, "vbp_slow_uv": v_rms["vbp"] * 1e6,
        "vbsn_slow_uv": v_rms["vbsn"] * 1e6, "vbsp_slow_uv": v_rms["vbsp"] * 1e6,
        "q_stage_fc": tran["q_stage_c"] * 1e15, "e_pass_pj": e_pass * 1e12,
        "e_ring_5ns_pj": ring_energy(tran["q_stage_c"], vdd, n) * 1e12,
        "fom_dbc_hz": fom_dbc_hz(sigma_e, t_loop, e_pass),
    })
    return figures


def simulate(corner, folder):
    """Run the transient, then the noise deck at the operating points it gives; return the figures."""
    folder = Path(folder)
    info = stage_interface((ROOT / "cells" / "ring.spice").read_text())
    tran_folder = folder / "tran"
    tran_folder.mkdir(parents=True, exist_ok=True)
    tables.spiceinit(tran_folder)
    run(tran_deck(corner, info), tran_folder, "tran", "ring_tran_done")
    tran = tran_figures(tran_folder, corner, info)
    noise_folder = folder / "noise"
    noise_folder.mkdir(parents=True, exist_ok=True)
    tables.spiceinit(noise_folder)
    e = tran["edges"]
    log = run(noise_deck(corner, info, e["n"]["mid_v"], e["p"]["mid_v"], tran["v_trip"], tran["v_output"]),
              noise_folder, "noise", "ring_noise_done")
    return estimate(corner, tran, *noise_figures(noise_folder, log)), info


FIGURES = ("t_loop_ns", "passes", "t_conversion_us", "t_record_ms", "f_low_hz",
           "jitter_edge_ps", "jitter_n_ps", "jitter_p_ps",
           "width_starver_thermal_ps", "width_starver_channel_ps", "width_resistor_ps", "width_trip_thermal_ps", "width_output_thermal_ps",
           "width_starver_flicker_ps", "width_trip_flicker_ps", "width_output_flicker_ps", "width_bias_ps",
           "width_total_ps",
           "noise_5ns_thermal_lsb", "noise_5ns_starver_flicker_lsb", "noise_5ns_trip_flicker_lsb",
           "noise_5ns_output_flicker_lsb", "noise_5ns_bias_lsb", "noise_5ns_lsb",
           "fom_dbc_hz", "bias_loop_shift_ps", "bias_count_lsb_1pct",
           "vbn_slow_uv", "vbp_slow_uv", "vbsn_slow_uv", "vbsp_slow_uv", "q_stage_fc", "e_pass_pj", "e_ring_5ns_pj")


def report(corner, one, info):
    lines = [f"# ring stage noise estimate from .noise at held operating points (an estimate: ngspice has no periodic "
             f"noise analysis); corner {corner['name']}, schematic with estimated wire loads, {STAGE_NAME} of "
             f"cells/ring.spice as read now (node s: {info['s']}), bias from the dac of cells/dac.spice on 10 uA",
             f"# n = (T + T0)/a = {one['passes']:.1f} passes at T = 5 ns, T0 = 0.64 ns, a = 25 ps; one conversion "
             f"{one['t_conversion_us']:.3f} us (n + {WATCHDOG_LOOPS:g} loops of {one['t_loop_ns']:.2f} ns, "
             f"{REARM_CLOCKS} clocks of {CLOCK_PERIOD_S * 1e9:g} ns); record of {RECORD_CONVERSIONS} conversions "
             f"{one['t_record_ms']:.3f} ms: 1/f integrated from {one['f_low_hz']:.4g} Hz",
             f"# stage: I_N = {one['i_n_ua']:.3g} uA, I_P = {one['i_p_ua']:.3g} uA (held halfway: s at "
             f"{one['mid_n_v']:.3f} and {one['mid_p_v']:.3f} V), C_s = I/slope there {one['c_node_n_ff']:.3g} fF "
             f"falling, {one['c_node_p_ff']:.3g} fF rising; VBN = {one['vbn_v']:.3f} V, VBP = {one['vbp_v']:.3f} V",
             f"# delay: input rising {one['delay_n_ps']:.0f} ps, falling {one['delay_p_ps']:.0f} ps; ramp window "
             f"N {one['window_n_ps']:.0f} ps, P {one['window_p_ps']:.0f} ps",
             f"# trip inverter: V_M = {one['v_trip']:.3f} V, slope of s there N {one['trip_slope_n_v_ns']:.3f}, "
             f"P {one['trip_slope_p_v_ns']:.3f} V/ns, window to OUT_BAR N {one['trip_window_n_ps']:.0f}, "
             f"P {one['trip_window_p_ps']:.0f} ps; input-referred 1/f {one['trip_flicker_uv']:.3g} uV/sqrt(Hz) at 1 Hz, "
             f"{one['trip_slow_uv']:.3g} uV rms over the record's band to 1/(n T), thermal {one['trip_white_nv']:.3g} "
             f"nV/sqrt(Hz) at 100 MHz; gm {one['gm_trip_us']:.3g} uS",
             f"# output inverter: V_O = {one['v_output']:.3f} V, slope of OUT_BAR there N {one['output_slope_n_v_ns']:.3f}, "
             f"P {one['output_slope_p_v_ns']:.3f} V/ns, window to OUT N {one['output_window_n_ps']:.0f}, "
             f"P {one['output_window_p_ps']:.0f} ps; input-referred 1/f {one['output_flicker_uv']:.3g} uV/sqrt(Hz) at "
             f"1 Hz, {one['output_slow_uv']:.3g} uV rms over the record's band, thermal {one['output_white_nv']:.3g} "
             f"nV/sqrt(Hz) at 100 MHz; gm {one['gm_output_us']:.3g} uS",
             f"# starvers' current noise less its 1/f line, at 100 MHz: N {one['s_white_n']:.3g}, P {one['s_white_p']:.3g} "
             f"A^2/Hz; 1/f line K/f: K_N {one['flicker_n']:.3g}, K_P {one['flicker_p']:.3g} A^2",
             f"# local resistors found: {'N ' + info['gates']['n'] + ', P ' + info['gates']['p'] if info.get('gates') else 'none'}; "
             "starvers' thermal split into the local resistors' share (what holding the starvers' gates removes) and the rest "
             "(channel, switch)",
             f"# starvers with the window ending t_w/2 after s passes V_M (N {one['window_n_ps'] - one['trip_window_n_ps'] / 2:.0f}, "
             f"P {one['window_p_ps'] - one['trip_window_p_ps'] / 2:.0f} ps): thermal {one['width_starver_thermal_short_ps']:.1f} ps, "
             f"1/f {one['width_starver_flicker_short_ps']:.1f} ps (against the printed {one['width_starver_thermal_ps']:.1f} and "
             f"{one['width_starver_flicker_ps']:.1f})",
             "# width at 5 ns, ps: thermal (starvers, their split, trip, output), 1/f (starvers, trip, output), bias lines, total"]
    lines += [f"{name} = {one[name]:.6g}" for name in FIGURES]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="typical", help="a [[corner]] name of signoff/gurtick.limits.toml")
    parser.add_argument("--keep", help="keep decks, logs and data in this folder (default: a temporary one)")
    args = parser.parse_args(argv)
    found = {c["name"]: c for c in tables.corners()}
    if args.corner not in found:
        raise RingNoiseError(f"no corner {args.corner!r}; known: {', '.join(found)}")
    with tempfile.TemporaryDirectory(prefix="gurtick-ringnoise-") as scratch:
        folder = Path(args.keep or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        figures, info = simulate(found[args.corner], folder)
    print(report(found[args.corner], figures, info))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RingNoiseError, tables.TableError, subprocess.TimeoutExpired, OSError, KeyError, ValueError) as error:
        print(f"ring_noise: {error}", file=sys.stderr)
        sys.exit(1)
