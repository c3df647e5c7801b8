"""Command bench count: transistor counts of the seed's highest and lowest half-units against the count path."""

import re

from ronsel.benches.common import Run, core_deck, half_unit_currents, oscillator_table
from ronsel.countpath import phase_at, count
from ronsel.measure import count_error
from ronsel.waves import BenchDataError, read_events

GATE_LOG2 = 2  # 2^8 clock cycles


def main():
    run = Run()
    currents = half_unit_currents(run)
    oscillator = oscillator_table(run)
    highest = max(range(30), key=lambda half: (currents[half], -half))
    lowest = min(range(30), key=lambda half: (currents[half], half))

    control = "\n".join(["save osc_clk", "tran 1n 5.9u"])
    run.simulate("core", core_deck({"bench": "count", "first": highest, "second": lowest, "gate": GATE_LOG2}, control))
    events = read_events(run.folder / "events.txt")
    if [selection for _, selection, _ in events.counts] != [highest, lowest]:
        raise BenchDataError(f"the run counted half-units {[selection for _, selection, _ in events.counts]}, not {highest} and {lowest}")
    opened = [time for time, level in events.gates if level == 1]
    if len(opened) != 2:
        raise BenchDataError(f"the gate opened {len(opened)} times, not twice")

    measured, predicted = [], []
    for (_, selection, value), gate_open in zip(events.counts, opened):
        frequency = oscillator.frequency(currents[selection])
        predicted.append(count(frequency, GATE_LOG2, phase_at(gate_open, events.oscillations, frequency)))
        measured.append(value)
        print(f"half_unit_{selection}_current_ua = {currents[selection] * 1e6:.4f}")
        print(f"half_unit_{selection}_measured = {value}")
        print(f"half_unit_{selection}_predicted = {predicted[-1]}")
    print(f"error_counts = {count_error(measured, predicted)}")


if __name__ == "__main__":
    main()
