"""Count path: half-unit current to oscillator frequency to a count over the gate."""

import dataclasses
import math
import numbers

import numpy as np

from ronsel.sorting import SATURATED

GATE_OFFSET = 6  # gate of 2^(6 + gate_log2) clock cycles


class PathError(ValueError):
    pass


@dataclasses.dataclass
class Oscillator:
    """Frequency against bus current, from a transistor run of the oscillator."""
    currents: np.ndarray
    frequencies: np.ndarray

    def __post_init__(self):
        self.currents = np.asarray(self.currents, dtype=float)
        self.frequencies = np.asarray(self.frequencies, dtype=float)
        if len(self.currents) < 2 or len(self.currents) != len(self.frequencies):
            raise PathError("an oscillator table needs at least two (current, frequency) points")
        if not np.all(np.isfinite(self.currents)) or not np.all(np.isfinite(self.frequencies)):
            raise PathError("the oscillator table holds a value that is not finite")
        if np.any(np.diff(self.currents) <= 0):
            raise PathError("the oscillator table's currents must rise")
        if np.any(self.frequencies <= 0) or np.any(np.diff(self.frequencies) <= 0):
            raise PathError("the oscillator's frequency must be positive and rise with current")

    def frequency(self, current):
        if not self.currents[0] <= current <= self.currents[-1]:
            raise PathError(f"current {current:.4g} A lies outside the oscillator table ({self.currents[0]:.4g} to {self.currents[-1]:.4g} A)")
        return float(np.interp(current, self.currents, self.frequencies))

    def segment_gains(self):
        """(df/f)/(dI/I) between each pair of neighbouring table points, taken at their midpoint."""
        currents, frequencies = self.currents, self.frequencies
        return ((np.diff(frequencies) / ((frequencies[1:] + frequencies[:-1]) / 2))
                / (np.diff(currents) / ((currents[1:] + currents[:-1]) / 2))).tolist()

    def gain(self, current, step=0.01):
        """(df/f)/(dI/I) around one current, from the table."""
        low, high = self.frequency(current * (1 - step)), self.frequency(current * (1 + step))
        return (high - low) / self.frequency(current) / (2 * step)


def gate_time(gate_log2, clock):
    """Length of a gate of 2^(6 + gate_log2) cycles of the count clock (Hz)."""
    if not 0 <= gate_log2 <= 15:
        raise PathError(f"gate_log2 {gate_log2} is outside 0 to 15")
    if isinstance(clock, bool) or not isinstance(clock, numbers.Real) or not (math.isfinite(clock) and clock > 0):
        raise PathError(f"count clock {clock!r} is not a positive frequency")
    return (1 << (GATE_OFFSET + gate_log2)) / clock


def count(frequency, gate_log2, phase, clock):
    """Rising oscillator edges in a gate that opens at the given phase (0 to 1) of the oscillator cycle."""
    if not 0 <= phase < 1:
        raise PathError(f"phase {phase} is outside [0, 1)")
    return min(math.floor(frequency * gate_time(gate_log2, clock) + phase), SATURATED)


def counts(currents, oscillator, gate_log2, seed, clock):
    """Counts of every half-unit at the given count clock, each with a phase drawn from a fixed seed."""
    phases = np.random.default_rng(seed).uniform(0, 1, len(currents))
    return [count(oscillator.frequency(current), gate_log2, float(phase), clock) for current, phase in zip(currents, phases)]


def phase_at(gate_open, edges, frequency):
    """Phase of the oscillator at the gate's opening, from the last rising edge before it."""
    before = [edge for edge in edges if edge <= gate_open]
    if not before:
        raise PathError(f"no oscillator edge before the gate opened at {gate_open:.4g} s")
    return ((gate_open - before[-1]) * frequency) % 1.0
