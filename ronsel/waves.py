"""Readers for what a bench run leaves behind: ngspice wrdata tables and the front end's event log."""

import dataclasses
import math
from pathlib import Path

import numpy as np


class BenchDataError(RuntimeError):
    """A bench output that is missing, empty or cannot be read."""


@dataclasses.dataclass
class Wave:
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise BenchDataError(f"wave has no column {name!r}; it has {sorted(self.columns)}") from None

    def mean(self, name, start, stop):
        """Time average of a column over [start, stop], by the trapezoid rule."""
        if not self.time[0] <= start < stop <= self.time[-1]:
            raise BenchDataError(f"window {start:.4g} to {stop:.4g} s lies outside the wave ({self.time[0]:.4g} to {self.time[-1]:.4g} s)")
        inside = (self.time > start) & (self.time < stop)
        time = np.concatenate(([start], self.time[inside], [stop]))
        values = np.interp(time, self.time, self[name])
        return float(np.trapezoid(values, time) / (stop - start))


def read_wave(path, least=2):
    """An ngspice wrdata table written with wr_singlescale and wr_vecnames, of at least 'least' rows."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) < 2 or header[0] != "time":
        raise BenchDataError(f"{path}: first line is not a header that starts with 'time'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise BenchDataError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise BenchDataError(f"{path}:{number}: expected {len(header)} finite numbers")
        rows.append(row)
    if len(rows) < least:
        raise BenchDataError(f"{path} holds fewer than {least} rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise BenchDataError(f"{path}: time runs backwards")
    names = [name.lower() for name in header[1:]]
    return Wave(table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)})


@dataclasses.dataclass
class Events:
    edges: list        # (time in s, code the latches take at this edge, test_en)
    gates: list        # (time in s, level)
    oscillations: list  # time in s of each oscillator edge counted while the gate was open
    counts: list       # (time in s, selection, count)
    parks: list        # (time in s, selection)
    map_error: int
    ended: float


def read_events(path):
    """The front end driver's log, events.txt. Times in it are in ns."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} is missing")
    found = Events([], [], [], [], [], None, None)
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        words = line.split()
        if not words:
            continue
        try:
            kind = words[0]
            if kind == "edge":
                found.edges.append((float(words[1]) * 1e-9, int(words[2]), int(words[3])))
            elif kind == "gate":
                found.gates.append((float(words[1]) * 1e-9, int(words[2])))
            elif kind == "osc":
                found.oscillations.append(float(words[1]) * 1e-9)
            elif kind == "count":
                found.counts.append((float(words[1]) * 1e-9, int(words[2]), int(words[3])))
            elif kind == "park":
                found.parks.append((float(words[1]) * 1e-9, int(words[2])))
            elif kind == "map_error":
                found.map_error = int(words[1])
            elif kind == "end":
                found.ended = float(words[1]) * 1e-9
            elif kind != "bench":
                raise ValueError(kind)
        except (ValueError, IndexError):
            raise BenchDataError(f"{path}:{number}: cannot read {line[:60]!r}") from None
    if found.ended is None:
        raise BenchDataError(f"{path} has no 'end' line, so the stimulus did not finish")
    if found.map_error is None:
        raise BenchDataError(f"{path} has no map_error line")
    return found
