# ----------------------------------------------------------------------
# waveform.py  ngspice wrdata tables: crossings, charges, values
# ----------------------------------------------------------------------

import bisect
import math
from pathlib import Path

from . import CharacteriseError


class Waveforms:
    """Columns of one wrdata file, written with wr_singlescale and wr_vecnames."""

    def __init__(self, time, columns, where):
        self.time = time
        self.columns = columns
        self.where = where

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise CharacteriseError(f"{self.where}: no vector {name}") from None

    @property
    def end(self):
        return self.time[-1]

    def value_at(self, name, t):
        values = self[name]
        if not self.time[0] <= t <= self.time[-1] * (1 + 1e-9):
            raise CharacteriseError(f"{self.where}: {name} asked at {t:.4e} s, outside the run")
        i = bisect.bisect_left(self.time, t)
        if i < len(self.time) and self.time[i] == t:
            return values[i]
        i = min(max(i, 1), len(self.time) - 1)
        t0, t1 = self.time[i - 1], self.time[i]
        return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)

    def charge(self, name, start, stop):
        """Charge in C between two times, from an integrator vector in pC."""
        if stop <= start:
            raise CharacteriseError(f"{self.where}: empty window {start:.4e} to {stop:.4e} s")
        return (self.value_at(name, stop) - self.value_at(name, start)) * 1e-12

    def crossings(self, name, level, rising, start, stop):
        """Times at which a vector passes a level in one direction within [start, stop]."""
        values = self[name]
        found = []
        first = max(bisect.bisect_left(self.time, start) - 1, 0)
        for i in range(first, len(self.time) - 1):
            t0, t1 = self.time[i], self.time[i + 1]
            if t0 > stop:
                break
            v0, v1 = values[i], values[i + 1]
            passed = v0 < level <= v1 if rising else v0 > level >= v1
            if passed:
                t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
                if start <= t <= stop:
                    found.append(t)
        return found

    def last_crossing(self, name, level, rising, start, stop, what):
        found = self.crossings(name, level, rising, start, stop)
        if not found:
            sense = "rise through" if rising else "fall through"
            raise CharacteriseError(f"{self.where}: {what}: {name} does not {sense} "
                                    f"{level:.4f} V between {start:.4e} and {stop:.4e} s")
        return found[-1]


def read_wrdata(path, where, expect=(), until=None):
    """A wrdata file, refused when it is missing, ragged, garbled, short or lacks a vector."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CharacteriseError(f"{where}: no ngspice output {path.name}") from None
    if len(lines) < 3:
        raise CharacteriseError(f"{where}: ngspice output {path.name} holds no data")
    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise CharacteriseError(f"{where}: ngspice output {path.name} has no vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise CharacteriseError(f"{where}: {path.name} line {number} garbled: {line.strip()!r}") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise CharacteriseError(f"{where}: {path.name} line {number} cut short or not finite")
        rows.append(row)
    time = [row[0] for row in rows]
    if any(t1 < t0 for t0, t1 in zip(time, time[1:])):
        raise CharacteriseError(f"{where}: {path.name} time runs backwards")
    if until is not None and time[-1] < until * (1 - 1e-9):
        raise CharacteriseError(f"{where}: {path.name} ends at {time[-1]:.4e} s, "
                                f"before the run's end at {until:.4e} s")
    columns = {name: [row[i] for row in rows] for i, name in enumerate(names) if i}
    waveforms = Waveforms(time, columns, where)
    for name in expect:
        waveforms[name]
    return waveforms
