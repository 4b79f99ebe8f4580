"""Reading a macro run's waveforms: edges, the code latched at DONE, the count of PASS pulses.

The benches write their vectors with ngspice's `wrdata` (a time column before each vector) and
name them in a header line of their own. Everything here raises WaveError on a missing file, a
missing vector, a garbled line or an event that did not happen; nothing returns a silent zero.
"""
from __future__ import annotations

import bisect
import math
from dataclasses import dataclass
from pathlib import Path


class WaveError(ValueError):
    """A waveform file that can't be read, or an event that is not in it."""


@dataclass
class Waves:
    time: list[float]
    vectors: dict[str, list[float]]

    def __getitem__(self, name: str) -> list[float]:
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise WaveError(f"no vector {name} in the run (have: {', '.join(sorted(self.vectors))})") from None


def read(path: str | Path, names: list[str]) -> Waves:
    """Read a wrdata file of len(names) vectors: each row is (time, value) once for each vector."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    time: list[float] = []
    columns: list[list[float]] = [[] for _ in names]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise WaveError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if any(math.isnan(value) for value in values):
            raise WaveError(f"{path}:{number}: NaN")
        time.append(values[0])
        for column, value in zip(columns, values[1::2]):
            column.append(value)
    if len(time) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    if any(b < a for a, b in zip(time, time[1:])):
        raise WaveError(f"{path}: time goes backwards")
    return Waves(time, {name.lower(): column for name, column in zip(names, columns)})


def crossings(waves: Waves, name: str, level: float, rising: bool = True, after: float = -math.inf) -> list[float]:
    """Times at which a vector crosses level upwards (rising) or downwards, linearly interpolated."""
    t, v = waves.time, waves[name]
    found = []
    for i in range(len(t) - 1):
        if t[i + 1] <= after:
            continue
        up = v[i] < level <= v[i + 1]
        down = v[i] >= level > v[i + 1]
        if (up and rising) or (down and not rising):
            found.append(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return [x for x in found if x > after]


def value_at(waves: Waves, name: str, when: float) -> float:
    """The vector's value at a time inside the run (linear interpolation)."""
    t, v = waves.time, waves[name]
    if not t[0] <= when <= t[-1]:
        raise WaveError(f"{name} at {when:g} s: outside the run ({t[0]:g} to {t[-1]:g} s)")
    if len(t) < 2:
        return v[-1]
    # the first segment that holds the time; the run's time points never decrease
    i = max(bisect.bisect_left(t, when) - 1, 0)
    if t[i + 1] == t[i]:
        return v[i + 1]
    return v[i] + (v[i + 1] - v[i]) * (when - t[i]) / (t[i + 1] - t[i])


def bits_at(waves: Waves, names: list[str], when: float, supply: float) -> int:
    """The unsigned number that the logic outputs names[0] (LSB) .. names[-1] show at a time.

    A bit must be within 20 % of a rail: a level in between is a fault, not a 0 or a 1."""
    code = 0
    for weight, name in enumerate(names):
        level = value_at(waves, name, when) / supply
        if level > 0.8:
            code |= 1 << weight
        elif level >= 0.2:
            raise WaveError(f"{name} is at {level:.0%} of the supply at {when:g} s: neither 0 nor 1")
    return code


def first_after(times: list[float], after: float, what: str) -> float:
    later = [t for t in times if t > after]
    if not later:
        raise WaveError(f"no {what} after {after:g} s")
    return later[0]
