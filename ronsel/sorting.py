"""Three-stage current sorting of the 30 half-units into 15 thermometer positions.

The procedure follows Mohyar, "Digital Algorithms for Linearity Improvement of
Current-Steering Digital-to-Analog Converter", section 4.3.2: rank the half-units,
pair high with low into units, pair units into groups, and order the groups so
that the running error alternates in sign.
"""

import argparse
import math
import re
import sys

HALF_UNITS = 30
POSITIONS = 15
MEDIAN_POSITION = 7
SATURATED = (1 << 18) - 1

# Positions of the seven groups, two each, around the single median unit
GROUP_SLOTS = [(0, 1), (2, 3), (4, 5), (6, 8), (9, 10), (11, 12), (13, 14)]


class CountError(ValueError):
    """A count list that the procedure refuses, with the half-unit at fault named."""


def check_counts(counts):
    if isinstance(counts, (str, bytes)) or not hasattr(counts, "__len__"):
        raise CountError("counts must be a list of 30 integers")
    if len(counts) != HALF_UNITS:
        raise CountError(f"expected {HALF_UNITS} counts, one a half-unit, got {len(counts)}")
    for half, count in enumerate(counts):
        if isinstance(count, bool) or not isinstance(count, int):
            if isinstance(count, float) and math.isnan(count):
                raise CountError(f"half-unit {half}: count is NaN")
            raise CountError(f"half-unit {half}: count {count!r} is not an integer")
        if count < 0:
            raise CountError(f"half-unit {half}: count {count} is negative")
        if count == 0:
            raise CountError(f"half-unit {half}: count is zero, so its oscillator did not run")
        if count >= SATURATED:
            raise CountError(f"half-unit {half}: count {count} is saturated")


def sort_half_units(counts):
    """Position (0 to 14) of each half-unit, as a list indexed by half-unit."""
    check_counts(counts)

    # STAGE 1: smallest with largest
    ranked = sorted(range(HALF_UNITS), key=lambda half: (counts[half], half))
    units = [(ranked[index], ranked[HALF_UNITS - 1 - index]) for index in range(POSITIONS)]
    mean_unit = 2 * sum(counts) / POSITIONS

    def unit_error(unit):
        return counts[unit[0]] + counts[unit[1]] - mean_unit

    # STAGE 2: units into groups, the median unit left single
    ranked_units = sorted(units, key=lambda unit: (unit_error(unit), min(unit)))
    single = ranked_units[MEDIAN_POSITION]
    rest = ranked_units[:MEDIAN_POSITION] + ranked_units[MEDIAN_POSITION + 1:]
    groups = [(rest[index], rest[len(rest) - 1 - index]) for index in range(len(rest) // 2)]

    # STAGE 3: order groups so that the running error alternates in sign
    def group_error(group):
        return unit_error(group[0]) + unit_error(group[1])

    remaining = sorted(groups, key=lambda group: (group_error(group), min(min(group[0]), min(group[1]))))
    ordered, running = [], 0.0
    while remaining:
        group = remaining.pop(0) if running >= 0 else remaining.pop()
        ordered.append(group)
        running += group_error(group)

    position = [None] * HALF_UNITS
    for half in single:
        position[half] = MEDIAN_POSITION
    running = 0.0
    for group, slot in zip(ordered, GROUP_SLOTS):
        # the unit that pulls the running error back towards zero goes first
        first, second = sorted(group, key=lambda unit: unit_error(unit) * (1 if running >= 0 else -1))
        for unit, place in zip((first, second), slot):
            for half in unit:
                position[half] = place
            running += unit_error(unit)

    check_map(position)
    return position


def check_map(position):
    """Every position must hold exactly two half-units."""
    if len(position) != HALF_UNITS:
        raise CountError(f"map has {len(position)} entries, not {HALF_UNITS}")
    for place in range(POSITIONS):
        holders = [half for half, value in enumerate(position) if value == place]
        if len(holders) != 2:
            raise CountError(f"position {place} holds half-units {holders}, not exactly two")


def identity_map():
    return [half // 2 for half in range(HALF_UNITS)]


def map_word(position):
    """The 120-bit map pin word, half-unit h in bits 4h+3 to 4h."""
    check_map(position)
    return sum(place << (4 * half) for half, place in enumerate(position))


def map_hex(position):
    return f"{map_word(position):030x}"


def read_counts(text, source="counts"):
    counts = []
    text = re.sub(r"#[^\n]*", " ", text)
    for number, word in enumerate(text.replace(",", " ").split()):
        try:
            value = float(word) if word.lower() == "nan" else int(word, 10)
        except ValueError:
            raise CountError(f"{source}: half-unit {number}: {word!r} is not an integer count") from None
        counts.append(value)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sort 30 half-unit counts into the 120-bit map word.")
    parser.add_argument("counts", help="file of 30 counts, half-unit 0 first, '#' starting a comment, or - for standard input")
    arguments = parser.parse_args(argv)
    try:
        text = sys.stdin.read() if arguments.counts == "-" else open(arguments.counts).read()
    except OSError as error:
        print(f"sorting: {error}", file=sys.stderr)
        return 2
    try:
        position = sort_half_units(read_counts(text, arguments.counts))
    except CountError as error:
        print(f"sorting: {error}", file=sys.stderr)
        return 2
    print(map_hex(position))
    return 0


if __name__ == "__main__":
    sys.exit(main())
