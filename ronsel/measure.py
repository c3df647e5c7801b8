"""Figures taken from bench waves: settled levels, endpoint-line error, DNL, settling time, excursion, count error and current shift."""

import numpy as np

from ronsel.waves import BenchDataError

# The output is read over the last nanosecond of each 10 ns cycle, short of the next edge.
WINDOW = (1.2e-9, 0.2e-9)


def settled_levels(wave, edges, window=WINDOW):
    """(code, differential level) for each latch edge that has a whole cycle after it in the wave."""
    levels = []
    for (time, code, _), (next_time, _, _) in zip(edges, edges[1:]):
        start, stop = next_time - window[0], next_time - window[1]
        if stop > wave.time[-1]:
            break
        levels.append((code, wave.mean("v(outp)", start, stop) - wave.mean("v(outn)", start, stop)))
    if not levels:
        raise BenchDataError("no latch edge has a settled cycle in the wave")
    return levels


def level_by_code(levels, codes):
    """The last settled level of each code asked for; every one must be there."""
    found = {}
    for code, level in levels:
        found[code] = level
    missing = [code for code in codes if code not in found]
    if missing:
        raise BenchDataError(f"no settled level for codes {missing[:8]}")
    return {code: found[code] for code in codes}


def endpoint_line(low, high, codes=255):
    """LSB size and the line through codes 0 and 255. The output must rise with the code."""
    if not high > low:
        raise BenchDataError(f"code 255 gives {high:.4g} V and code 0 gives {low:.4g} V: the output does not rise with the code")
    step = (high - low) / codes
    return step, lambda code: low + code * step


def endpoint_error(levels):
    """Largest |level - endpoint line| in LSB over every code measured, with 0 and 255 among them."""
    found = level_by_code(levels, [0, 255])
    step, line = endpoint_line(found[0], found[255])
    return max(abs(level - line(code)) / step for code, level in levels)


def unit_dnl(levels):
    """DNL in LSB at the 15 unit transitions (16k-1 to 16k), against the endpoint line."""
    codes = [0, 255] + [code for unit in range(1, 16) for code in (16 * unit - 1, 16 * unit)]
    found = level_by_code(levels, codes)
    step, _ = endpoint_line(found[0], found[255])
    return [(found[16 * unit] - found[16 * unit - 1]) / step - 1 for unit in range(1, 16)]


def unit_dnl_from_currents(half_units, binary, positions):
    """DNL in LSB at the 15 unit transitions from static currents, half-unit h switched by thermometer bit positions[h]."""
    if len(half_units) != 30 or len(binary) != 4 or len(positions) != 30:
        raise BenchDataError(f"need 30 half-unit currents, 4 binary currents and 30 positions, got {len(half_units)}, {len(binary)} and {len(positions)}")
    currents = np.asarray(list(half_units) + list(binary), dtype=float)
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise BenchDataError("every cell current must be a positive number")
    if sorted(positions) != sorted(list(range(15)) * 2):
        raise BenchDataError("every position 0 to 14 must hold exactly two half-units")
    units = [sum(current for current, position in zip(half_units, positions) if position == unit) for unit in range(15)]
    lsb = currents.sum() / 255
    return [(units[unit - 1] - sum(binary)) / lsb - 1 for unit in range(1, 16)]


def settling_time(time, differential, start, stop, band):
    """Time from start to the last exit from final value +/- band, where the final value is the mean of the last 0.5 ns before stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise BenchDataError(f"step window {start:.4g} to {stop:.4g} s lies outside the wave")
    inside = (time >= start) & (time <= stop)
    times, values = time[inside], differential[inside]
    final = float(np.mean(values[times >= stop - 0.5e-9]))
    outside = np.abs(values - final) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(times):
        raise BenchDataError("the output never settles inside the band before the window ends")
    # interpolate the crossing back into the band
    t0, t1 = times[last], times[last + 1]
    v0, v1 = abs(values[last] - final), abs(values[last + 1] - final)
    crossing = t0 + (v0 - band) / (v0 - v1) * (t1 - t0) if v0 != v1 else t1
    return crossing - start


def largest_excursion(time, differential, start, stop, step):
    """Signed excursion of largest size from the final value between start and stop, in units of step.

    The final value is taken as in settling_time, the mean of the last 0.5 ns before stop.
    """
    if not step > 0:
        raise BenchDataError(f"step size {step:.4g} V is not positive")
    if not time[0] <= start < stop <= time[-1]:
        raise BenchDataError(f"excursion window {start:.4g} to {stop:.4g} s lies outside the wave")
    inside = (time >= start) & (time <= stop)
    times, values = time[inside], differential[inside]
    tail = values[times >= stop - 0.5e-9]
    if len(values) < 2 or len(tail) == 0:
        raise BenchDataError(f"excursion window {start:.4g} to {stop:.4g} s holds too few points")
    if not np.all(np.isfinite(values)):
        raise BenchDataError("the output holds a value that is not a number inside the excursion window")
    deviation = values - float(np.mean(tail))
    return float(deviation[np.argmax(np.abs(deviation))]) / step


def count_error(measured, predicted):
    """Worst of the two count errors and of the error in their difference, in counts."""
    if len(measured) != 2 or len(predicted) != 2:
        raise BenchDataError(f"need two measured and two predicted counts, got {len(measured)} and {len(predicted)}")
    errors = [abs(measured[0] - predicted[0]), abs(measured[1] - predicted[1]),
              abs((measured[0] - measured[1]) - (predicted[0] - predicted[1]))]
    return max(errors)


def current_shift(normal, test):
    """Largest |test - normal| / normal in percent over the half-units, and which half-unit it is."""
    if len(normal) != len(test) or not normal:
        raise BenchDataError(f"normal and test-mode currents differ in number ({len(normal)} and {len(test)})")
    shifts = []
    for index, (before, after) in enumerate(zip(normal, test)):
        if not before > 0:
            raise BenchDataError(f"half-unit {index} carries {before:.4g} A in normal mode")
        shifts.append((abs(after - before) / before * 100, index))
    return max(shifts)


def period_mean(time, values, clock, level, start, stop):
    """Mean of values over the whole clock periods inside [start, stop], from the first to the last rising crossing of level."""
    time, values, clock = (np.asarray(array, dtype=float) for array in (time, values, clock))
    if not len(time) == len(values) == len(clock) or len(time) < 2:
        raise BenchDataError(f"time, values and clock differ in length ({len(time)}, {len(values)}, {len(clock)})")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and np.all(np.isfinite(clock))):
        raise BenchDataError("the wave holds a value that is not a finite number")
    if not time[0] <= start < stop <= time[-1]:
        raise BenchDataError(f"window {start:.4g} to {stop:.4g} s lies outside the wave")
    rising = np.nonzero((clock[:-1] < level) & (clock[1:] >= level))[0]
    edges = time[rising] + (level - clock[rising]) / (clock[rising + 1] - clock[rising]) * (time[rising + 1] - time[rising])
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise BenchDataError(f"only {len(edges)} rising clock edges between {start:.4g} and {stop:.4g} s, need 3")
    inside = (time > edges[0]) & (time < edges[-1])
    span = np.concatenate(([edges[0]], time[inside], [edges[-1]]))
    samples = np.interp(span, time, values)
    return float(np.trapezoid(samples, span) / (edges[-1] - edges[0])), len(edges) - 1


# STEP SHAPE AND PERIOD MEANS

# The driver logs each edge when it sees clk rise, a bridge delay after the core's own crossing.
EDGE_MATCH = (1e-9, 0.5e-9)
# share of its step that the output may have moved at the clock edge
EARLY_MOVE = 0.1


def _checked(time, *columns):
    arrays = [np.asarray(column, dtype=float) for column in (time, *columns)]
    if len({len(array) for array in arrays}) != 1 or len(arrays[0]) < 2:
        raise BenchDataError(f"time and wave columns differ in length or hold fewer than two points ({[len(array) for array in arrays]})")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise BenchDataError("the wave holds a value that is not a finite number")
    if np.any(np.diff(arrays[0]) < 0):
        raise BenchDataError("time runs backwards in the wave")
    return arrays


def _mean(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise BenchDataError(f"window {start:.4g} to {stop:.4g} s lies outside the wave ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(span, time, values), span) / (stop - start))


def clock_edge(time, clock, level, near):
    """The clock's rising crossing of level that goes with a driver edge logged at time near."""
    rising = np.nonzero((clock[:-1] < level) & (clock[1:] >= level))[0]
    crossings = time[rising] + (level - clock[rising]) / (clock[rising + 1] - clock[rising]) * (time[rising + 1] - time[rising])
    found = crossings[(crossings >= near - EDGE_MATCH[0]) & (crossings <= near + EDGE_MATCH[1])]
    if len(found) != 1:
        raise BenchDataError(f"{len(found)} rising clock crossings of {level:.3g} V near the driver's edge at {near:.4g} s, need exactly 1")
    return float(found[0])


def step_areas(time, output, clock, level, edges, steps, period, window=WINDOW):
    """Area in seconds between each step's normalised shape and an ideal step at the clock edge, over one period.

    edges are the driver's (time, code, test_en), and steps are (from, to) code pairs in the order
    of the run; a pair given twice reads its second occurrence the second time. The levels before
    and after are the settled ends of the two cycles, so a late step reads a negative area.
    """
    time, output, clock = _checked(time, output, clock)
    areas, taken = [], {}
    for step in steps:
        step = tuple(step)
        found = [index for index in range(1, len(edges) - 1) if (edges[index - 1][1], edges[index][1]) == step]
        occurrence = taken.get(step, 0)
        if len(found) <= occurrence:
            raise BenchDataError(f"{len(found)} steps from code {step[0]} to {step[1]} with a whole cycle after them "
                                 f"among the {len(edges)} edges, need {occurrence + 1}")
        taken[step] = occurrence + 1
        index = found[occurrence]
        before = _mean(time, output, edges[index][0] - window[0], edges[index][0] - window[1])
        after = _mean(time, output, edges[index + 1][0] - window[0], edges[index + 1][0] - window[1])
        if after == before:
            raise BenchDataError(f"the step from code {step[0]} to {step[1]} does not move the output")
        start = clock_edge(time, clock, level, edges[index][0])
        stop = start + period
        if stop > time[-1]:
            raise BenchDataError(f"the wave ends before one period after the step from code {step[0]} to {step[1]}")
        progress = (output - before) / (after - before)

        # A clock edge on the wrong side of the step, or a step in the wrong cycle, shows as an output that has already moved.
        early = float(np.interp(start, time, progress))
        if abs(early) > EARLY_MOVE:
            raise BenchDataError(f"the output has moved {early:.2f} of its step from code {step[0]} to {step[1]} at the clock edge")
        inside = (time > start) & (time < stop)
        span = np.concatenate(([start], time[inside], [stop]))
        shape = np.interp(span, time, progress)
        if not np.any(shape[span <= start + period / 2] >= 0.5):
            raise BenchDataError(f"the output does not cross half of its step from code {step[0]} to {step[1]} in the half period after the clock edge")
        areas.append(float(np.trapezoid(shape - 1, span)))
    return areas


def period_means(time, output, clock, level, edges, period):
    """(code, mean output) over the clock period that each of the driver's edges starts."""
    time, output, clock = _checked(time, output, clock)
    if not edges:
        raise BenchDataError("no edge, so no clock period")
    means = []
    for edge, code, _ in edges:
        start, stop = clock_edge(time, clock, level, edge), clock_edge(time, clock, level, edge + period)
        means.append((code, _mean(time, output, start, stop)))
    return means
