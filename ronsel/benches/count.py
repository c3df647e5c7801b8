"""Command bench count: transistor counts of the seed's highest and lowest half-units against the count path."""

import math

import numpy as np

from ronsel.benches.common import BUS_CURRENT, NOMINAL_CURRENT, Run, core_deck, half_unit_currents, oscillator_table, supply
from ronsel.benches.osc import frequency
from ronsel.countclock import choose_clock, coarse_count, nearest_ratio
from ronsel.countpath import Oscillator, count, phase_at
from ronsel.measure import count_error
from ronsel.waves import BenchDataError, read_events, read_wave

GATE_LOG2 = 0  # 2^6 clock cycles
HARNESS_CLOCK = 100e6
FIRST_RISE = 5e-9  # the harness's first rising edge of clk
MINIMUM_GAIN = 0.5

# The median half-unit is parked first and the reference stepped under it, so that the
# deck measures its own oscillator's table before it counts. The last step is the
# nominal current, at which both counts run. The bias is still moving at the end of a
# step, so each frequency is paired with the current read over the same window.
TABLE_RATIOS = (0.94, 1.06, 1.0)
TABLE_DELAY = 60e-9  # from the median's park to the first step
TABLE_STEP = 150e-9
COUNT_LATENCY = 24  # clock cycles of a count beyond its gate and three ring periods: the start's synchroniser, settle, the done flag's return and the next start
SLOWEST_RING = 0.8  # of the coarse ring, for the deck's stop time


def parked_time(clock=HARNESS_CLOCK):
    """When the driver logs the median's park: its tenth falling edge of clk, counting the one at time zero."""
    return FIRST_RISE + 9.5 / clock


def table_start(clock=HARNESS_CLOCK):
    return parked_time(clock) + TABLE_DELAY


def count_cycles(gate_log2, clock, slowest_ring):
    """Clock cycles from a count's start to its count_valid: the gate, the latency and three periods of the ring."""
    return (1 << (6 + gate_log2)) + COUNT_LATENCY + math.ceil(3 * clock / slowest_ring)


def clock_pulse(clock, supply_voltage):
    """The control line that sets the harness's clk source to another frequency, same first edge and edge times."""
    period = 1 / clock
    return (f"alter @vclock[pulse] = [ 0 {supply_voltage:g} {FIRST_RISE:.4g} 100p 100p "
            f"{period / 2 - 100e-12:.6g} {period:.6g} ]")


def table_windows(start, step=TABLE_STEP):
    starts = [start + index * step for index in range(len(TABLE_RATIOS))]
    return [(begin + step / 2 - 5e-9, begin + step - 2e-9) for begin in starts]


def reference_step(start, step=TABLE_STEP):
    """Extra reference current under the table: a PWL source in parallel with iref."""
    points = ["0 0", f"{start - 1e-9:.4g} 0"]
    for index, ratio in enumerate(TABLE_RATIOS):
        begin = start + index * step
        extra = (ratio - 1) * NOMINAL_CURRENT
        points += [f"{begin:.4g} {extra:.6g}", f"{begin + step - 1e-9:.4g} {extra:.6g}"]
    return f"istep iref 0 pwl({' '.join(points)})"


def measured_counts(events, selections):
    """The count and gate opening of each selection, in the order counted after the table."""
    results = []
    for time, selection, value in events.counts[-len(selections):]:
        opened = [gate for gate, level in events.gates if level == 1 and gate < time]
        if not opened:
            raise BenchDataError(f"no gate opened before the count of half-unit {selection}")
        results.append((selection, value, opened[-1]))
    if [selection for selection, _, _ in results] != list(selections):
        raise BenchDataError(f"the run counted half-units {[selection for selection, _, _ in results]}, not {list(selections)}")
    return [(value, opened) for _, value, opened in results]


def lowest_median_highest(currents):
    """The half-units counted (lowest and highest current) and the one parked under the table (the median)."""
    ranked = sorted(range(30), key=lambda half: (currents[half], half))
    return ranked[0], ranked[15], ranked[-1]


def read_table(events, wave_path, header, median, table_step, clock=HARNESS_CLOCK):
    """The oscillator's table from a deck that parked the median and stepped the reference under it."""
    parked = [time for time, selection in events.parks if selection == median]
    if len(parked) != 1 or abs(parked[0] - parked_time(clock)) > 5e-9:
        raise BenchDataError(f"the median half-unit {median} was not parked once well before the table ({parked})")
    probe = BUS_CURRENT
    wave = read_wave(wave_path)
    half = supply(header) / 2
    table = sorted((abs(wave.mean(probe.lower(), *window)), frequency(wave.time, wave["v(osc_clk)"], half, window))
                   for window in table_windows(table_start(clock), table_step))
    return Oscillator(np.array([current for current, _ in table]), np.array([value for _, value in table]))


def check_gain(oscillator):
    """Refuses a table on which a count would not follow current: each of its segments must give at least 0.5."""
    for low, high, gain in zip(oscillator.currents, oscillator.currents[1:], oscillator.segment_gains()):
        if not gain >= MINIMUM_GAIN:
            raise BenchDataError(f"the deck's own table gives a gain of {gain:.3f} from {low * 1e6:.3f} to {high * 1e6:.3f} uA, "
                                 f"under {MINIMUM_GAIN}, so its counts cannot check the count path")


def count_entry(selection, current, value, opened, edges, oscillator, gate_log2, clock):
    """One counted half-unit: the transistor count against the path's prediction, with the phase the gate opened at."""
    rate = oscillator.frequency(current)
    before = [edge for edge in edges if edge <= opened]
    return {"half_unit": selection, "current": current, "measured": value,
            "predicted": count(rate, gate_log2, phase_at(opened, edges, rate), clock),
            "gate_open": opened, "edge_before": before[-1]}


def measure(run, gate_log2=GATE_LOG2, table_step=TABLE_STEP):
    """The clock choice, then one deck at that clock: the table under the median half-unit, then the highest and lowest counted."""
    currents = half_unit_currents(run)
    lowest, median, highest = lowest_median_highest(currents)

    # CLOCK CHOICE
    # The coarse count takes the ring from a run of the oscillator alone, because the
    # deck's own table comes too late to set its clock.
    coarse = coarse_count(currents, oscillator_table(run), run.seed)
    choice = choose_clock(coarse)
    clock = choice.clock

    # TABLE, THEN BOTH COUNTS
    probe = BUS_CURRENT
    start = table_start(clock)
    table_end = start + len(TABLE_RATIOS) * table_step
    hold = round((table_end - parked_time(clock)) * clock)
    stop = table_end + 2 * count_cycles(gate_log2, clock, SLOWEST_RING * choice.ring) / clock + 50e-9
    control = "\n".join([clock_pulse(clock, supply(run.header)), "set wr_singlescale", "set wr_vecnames", f"save osc_clk {probe}",
                         f"tran 1n {stop:.4g}", f"wrdata table.txt v(osc_clk) {probe}"])
    plusargs = {"bench": "count", "table": median, "hold": hold, "first": highest, "second": lowest, "gate": gate_log2}
    run.simulate("core", core_deck(plusargs, control, reference_step(start, table_step), oscillator=True))

    events = read_events(run.folder / "events.txt")
    oscillator = read_table(events, run.folder / "table.txt", run.header, median, table_step, clock)
    check_gain(oscillator)
    runs = [count_entry(selection, currents[selection], value, opened, events.oscillations, oscillator, gate_log2, clock)
            for selection, (value, opened) in zip((highest, lowest), measured_counts(events, (highest, lowest)))]
    return {"gate_log2": gate_log2, "table_step": table_step, "coarse_count": coarse, "clock": clock,
            "table_currents": oscillator.currents.tolist(), "table_frequencies": oscillator.frequencies.tolist(), "runs": runs}


def main():
    record = measure(Run())
    oscillator = Oscillator(record["table_currents"], record["table_frequencies"])
    for current, rate in zip(oscillator.currents, oscillator.frequencies):
        print(f"table {current:.6e} {rate:.6e}")
    print(f"oscillator_gain = {oscillator.gain(float(oscillator.currents[1])):.4f}")

    # median's ring at the chosen clock
    ring = float(oscillator.frequencies[1])
    ratio, clearance = nearest_ratio(ring, record["clock"])
    print(f"coarse_count = {record['coarse_count']}")
    print(f"count_clock_mhz = {record['clock'] / 1e6:g}")
    print(f"ring_mhz = {ring / 1e6:.4f}")
    print(f"ring_clearance_pct = {clearance * 100:.2f}")
    print(f"nearest ratio {ratio} of the count clock")
    for entry in record["runs"]:
        print(f"half_unit_{entry['half_unit']}_current_ua = {entry['current'] * 1e6:.4f}")
        print(f"half_unit_{entry['half_unit']}_measured = {entry['measured']}")
        print(f"half_unit_{entry['half_unit']}_predicted = {entry['predicted']}")
    print(f"error_counts = {count_error([entry['measured'] for entry in record['runs']], [entry['predicted'] for entry in record['runs']])}")


if __name__ == "__main__":
    main()
