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


def width_label(width: float) -> str:
    """0.5 ns as 0p5, 3 ns as 3, 5.64 ns as 5p64."""
    return f"{width * 1e9:g}".replace(".", "p")
