# ----------------------------------------------------------------------------------------------
# shrinkcurve.py: pulse widths and shrink per pass from ring waves
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass

from gurtick import waves

MIN_PASSES = 3          # the first pass left out, one difference at least


class ShrinkError(waves.WaveError):
    pass


# ---- One injection ----------------------------------------------------------------------------

@dataclass
class Slot:
    label: str          # injected width, as named in the figures
    start: float        # INJ rise, s
    end: float          # CLR rise, s


@dataclass
class SlotResult:
    label: str
    widths: list[float]     # every complete pass, s
    rises: list[float]      # their rising edges, s
    died: bool              # the pulse left the ring before the clear
    shrink: float           # mean loss a pass, first pass left out, s; nan if it died
    width: float            # mean width of the passes that shrink uses, s; nan if it died
    loop: float             # mean rising edge to rising edge, s; nan if it died


def pulse_widths(rises: list[float], falls: list[float]) -> tuple[list[float], list[float]]:
    """Each rise with the first fall after it, before the next rise. A rise whose fall is missing
    (the pulse cut at the window's end) ends the list; two rises in a row are a garbled wave."""
    rises, falls = sorted(rises), sorted(falls)
    paired, widths = [], []
    for index, rise in enumerate(rises):
        later = [fall for fall in falls if fall > rise]
        if not later:
            break
        if index + 1 < len(rises) and later[0] > rises[index + 1]:
            raise ShrinkError(f"rise at {rise:g} s has no fall before the next rise at {rises[index + 1]:g} s")
        paired.append(rise)
        widths.append(later[0] - rise)
    return paired, widths


def shrink_per_pass(widths: list[float]) -> float:
    """Mean loss from one pass to the next, from the second pass on; positive when the pulse narrows."""
    if len(widths) < MIN_PASSES:
        raise ShrinkError(f"{len(widths)} complete passes; at least {MIN_PASSES} are needed (the first is left out)")
    steps = [this - following for this, following in zip(widths[1:], widths[2:])]
    return sum(steps) / len(steps)


def loop_delay(rises: list[float]) -> float:
    if len(rises) < 2:
        raise ShrinkError(f"{len(rises)} rising edges: no loop delay")
    steps = [following - this for this, following in zip(rises, rises[1:])]
    return sum(steps) / len(steps)


def measure_slot(wave: waves.Waves, name: str, level: float, slot: Slot) -> SlotResult:
    """The passes on vector name between the injection and the clear. The ring's tap rests low, so
    a tap high at the injection means inverted or swapped edges, and fails.
    A pulse that stops with room for another pass before the clear has died: its last passes are
    its collapse, not its shrink, so it gives no figures. One that lives must give MIN_PASSES."""
    if waves.value_at(wave, name, slot.start) >= level:
        raise ShrinkError(f"{slot.label}: {name} is high at the injection ({slot.start:g} s): not the resting level")
    rises = [time for time in waves.crossings(wave, name, level, True, after=slot.start) if time < slot.end]
    falls = [time for time in waves.crossings(wave, name, level, False, after=slot.start) if time < slot.end]
    paired, widths = pulse_widths(rises, falls)
    cut = len(rises) > len(paired)
    loop = loop_delay(paired) if len(paired) >= 2 else math.nan
    if not cut and (len(paired) < 2 or paired[-1] + 1.1 * loop < slot.end):
        return SlotResult(slot.label, widths, paired, True, math.nan, math.nan, math.nan)
    try:
        shrink = shrink_per_pass(widths)
    except ShrinkError as error:
        raise ShrinkError(f"{slot.label}: {error} before the clear") from None
    return SlotResult(slot.label, widths, paired, False, shrink, sum(widths[1:]) / len(widths[1:]), loop)


# ---- A train of injections --------------------------------------------------------------------

def slots(wave: waves.Waves, inject: str, clear: str, inject_level: float, clear_level: float,
          labels: list[str]) -> list[Slot]:
    """One slot for each injection: from an INJ rise to the next CLR rise. The wave must hold one
    injection for each label, each followed by a clear before the next."""
    starts = waves.crossings(wave, inject, inject_level, True)
    clears = waves.crossings(wave, clear, clear_level, True)
    if len(starts) != len(labels):
        raise ShrinkError(f"{len(starts)} injections on {inject}, expected {len(labels)}")
    found = []
    for index, (label, start) in enumerate(zip(labels, starts)):
        after = [time for time in clears if time > start]
        if not after:
            raise ShrinkError(f"{label}: no {clear} rise after the injection at {start:g} s")
        if index + 1 < len(starts) and after[0] > starts[index + 1]:
            raise ShrinkError(f"{label}: the next injection comes before {clear} rises")
        found.append(Slot(label, start, after[0]))
    return found


def spread_pct(values: list[float]) -> float:
    """(max - min) / mean, in percent, of values of one sign."""
    if len(values) < 2:
        raise ShrinkError(f"{len(values)} values: no spread")
    mean = sum(values) / len(values)
    if mean <= 0 or min(values) <= 0:
        raise ShrinkError(f"shrink values {values} are not all positive: no spread")
    return 100 * (max(values) - min(values)) / mean


# ---- Against the LSB ---------------------------------------------------------------------------

def pass_losses(result: SlotResult) -> list[tuple[float, float]]:
    """(width, loss to the next pass) of a live slot, its first pass left out."""
    return [(this, this - following) for this, following in zip(result.widths[1:], result.widths[2:])]


def lsb_between(results: list[SlotResult], low: float, high: float, least: int = 10) -> float:
    """a: the mean loss a pass over every pass of a live slot whose width lies in [low, high]."""
    losses = [loss for result in results if not result.died
              for width, loss in pass_losses(result) if low <= width <= high]
    if len(losses) < least:
        raise ShrinkError(f"{len(losses)} passes between {low * 1e9:g} and {high * 1e9:g} ns; {least} are needed for a")
    return sum(losses) / len(losses)


def deviation_pct(results: list[SlotResult], a: float, injected: list[float], low: float, high: float) -> tuple[float, str]:
    """Largest |shrink / a - 1| in percent over the slots injected between low and high, and its
    slot's label. A slot in that range whose pulse died counts as 100 %."""
    if a <= 0:
        raise ShrinkError(f"a = {a:g} s is not a loss")
    inside = [(result, width) for result, width in zip(results, injected) if low <= width <= high]
    if len(inside) < 2:
        raise ShrinkError(f"{len(inside)} slots injected between {low * 1e9:g} and {high * 1e9:g} ns; 2 are needed")
    worst, label = -1.0, ""
    for result, _ in inside:
        value = 100.0 if result.died else 100 * abs(result.shrink / a - 1)
        if value > worst:
            worst, label = value, result.label
    return worst, label


def linear_from(results: list[SlotResult], a: float, injected: list[float], limit_pct: float = 2.0) -> float:
    """W_lin: the narrowest injected width from which every wider slot lives and loses at most
    limit_pct more than a a pass; nan if the widest slot is already above it."""
    found = math.nan
    for result, width in sorted(zip(results, injected), key=lambda pair: pair[1], reverse=True):
        if result.died or result.shrink > a * (1 + limit_pct / 100):
            break
        found = width
    return found


def width_label(width: float) -> str:
    """0.5 ns as 0p5, 3 ns as 3, 5.64 ns as 5p64."""
    return f"{width * 1e9:g}".replace(".", "p")
