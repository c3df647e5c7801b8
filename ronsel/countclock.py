"""Count clock: a coarse count of one half-unit picks the clock that keeps the ring clear of its simple ratios."""

import argparse
import dataclasses
import math
import sys
from fractions import Fraction

import numpy as np

from ronsel.countpath import count, counts, gate_time
from ronsel.sorting import SATURATED

COUNT_CLOCKS = (100e6, 90e6, 80e6)
COARSE_CLOCK = 100e6
COARSE_GATE_LOG2 = 0  # 2^6 cycles
COARSE_HALF_UNIT = 0
LARGEST_DENOMINATOR = 4
CLEARANCE = 0.04
RING_RANGE = (15e6, 96e6)


class ClockError(ValueError):
    pass


@dataclasses.dataclass
class Choice:
    clock: float
    ring: float  # ring frequency that the coarse count gives
    ratio: Fraction  # nearest p/q of the clock
    clearance: float  # relative distance of the ring from that ratio


def nearest_ratio(ring, clock):
    """The ratio p/q (q up to 4) of the clock nearest the ring, and the ring's relative distance from it."""
    if not (ring > 0 and clock > 0):
        raise ClockError(f"ring {ring!r} and clock {clock!r} must both be positive")
    best = None
    for denominator in range(1, LARGEST_DENOMINATOR + 1):
        below = math.floor(ring / clock * denominator)
        for numerator in sorted({max(below, 1), below + 1}):
            ratio = Fraction(numerator, denominator)
            distance = abs(ring / (clock * float(ratio)) - 1)
            if best is None or distance < best[1]:
                best = (ratio, distance)
    return best


def clearance(ring, clock):
    return nearest_ratio(ring, clock)[1]


def coarse_span(coarse):
    """Ring frequencies that a coarse count can come from: (lowest, estimate, highest).

    A count n over a gate T holds floor(f T + phase) for a phase in [0, 1), so
    f lies between (n - 1) / T and (n + 1) / T and n / T is its unbiased estimate.
    """
    if isinstance(coarse, bool) or not isinstance(coarse, (int, np.integer)):
        raise ClockError(f"coarse count {coarse!r} is not an integer")
    if coarse <= 0:
        raise ClockError(f"coarse count {coarse} is not positive, so the oscillator did not run")
    if coarse >= SATURATED:
        raise ClockError(f"coarse count {coarse} is saturated")
    gate = gate_time(COARSE_GATE_LOG2, COARSE_CLOCK)
    return (coarse - 1) / gate, coarse / gate, (coarse + 1) / gate


def choose_clock(coarse):
    """The count clock for a coarse count: the listed clock that leaves the ring furthest from any ratio.

    The count is refused when no ring in its span lies in the range that the clocks are
    known to clear, so every ring from 15 to 96 MHz passes and none under 12.5 MHz or
    over 98.4 MHz does.
    """
    lowest, ring, highest = coarse_span(coarse)
    if highest <= RING_RANGE[0] or lowest >= RING_RANGE[1]:
        raise ClockError(f"coarse count {coarse} puts the ring at {ring / 1e6:.2f} MHz, outside the "
                         f"{RING_RANGE[0] / 1e6:g} to {RING_RANGE[1] / 1e6:g} MHz that the count clocks clear")
    choices = [Choice(clock, ring, *nearest_ratio(ring, clock)) for clock in COUNT_CLOCKS]
    best = max(choices, key=lambda choice: choice.clearance)  # the first listed wins a tie
    if best.clearance < CLEARANCE:
        raise ClockError(f"no count clock leaves the ring at {ring / 1e6:.2f} MHz {CLEARANCE:.0%} from a ratio "
                         f"(best {best.clearance:.2%} at {best.clock / 1e6:g} MHz)")
    return best


def coarse_count(currents, oscillator, seed):
    """Count of half-unit 0 at the coarse gate and clock, its phase drawn from a stream of the seed of its own."""
    phase = float(np.random.default_rng([seed, COARSE_HALF_UNIT]).uniform(0, 1))
    return count(oscillator.frequency(currents[COARSE_HALF_UNIT]), COARSE_GATE_LOG2, phase, COARSE_CLOCK)


def production_counts(currents, oscillator, gate_log2, seed):
    """The production sequence on the count path: coarse count, clock choice, then every half-unit at that clock."""
    choice = choose_clock(coarse_count(currents, oscillator, seed))
    return choice, counts(currents, oscillator, gate_log2, seed, choice.clock)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the count clock from a coarse count of one half-unit.")
    parser.add_argument("coarse", help="count of half-unit 0 at gate_log2 0 with clk at 100 MHz")
    arguments = parser.parse_args(argv)
    try:
        coarse = int(arguments.coarse, 10)
    except ValueError:
        print(f"countclock: {arguments.coarse!r} is not an integer count", file=sys.stderr)
        return 2
    try:
        choice = choose_clock(coarse)
    except ClockError as error:
        print(f"countclock: {error}", file=sys.stderr)
        return 2
    print(f"{choice.clock / 1e6:g}")
    print(f"countclock: ring {choice.ring / 1e6:.2f} MHz, {choice.clearance:.1%} from {choice.ratio} of the clock", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
