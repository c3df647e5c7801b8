"""Command bench count: transistor counts of the seed's highest and lowest half-units against the count path."""

from concurrent.futures import ThreadPoolExecutor

from ronsel.benches.common import Run, core_deck, core_oscillator_table, half_unit_currents
from ronsel.countpath import phase_at, count
from ronsel.measure import count_error
from ronsel.waves import BenchDataError, read_events

GATE_LOG2 = 2  # 2^8 clock cycles


def main():
    run = Run()
    currents = half_unit_currents(run)
    highest = max(range(30), key=lambda half: (currents[half], -half))
    lowest = min(range(30), key=lambda half: (currents[half], half))

    # The table and the two counts run as three decks side by side, each in its own folder.
    def table():
        median = sorted(range(30), key=lambda half: (currents[half], half))[15]
        return core_oscillator_table(run, median, cwd=run.subfolder("table"))

    def measure(role, selection):
        folder = run.subfolder(role)
        control = "\n".join(["save osc_clk", "tran 1n 3.1u"])
        run.simulate(f"{role}/core", core_deck({"bench": "count", "first": selection, "second": -1, "gate": GATE_LOG2}, control), cwd=folder)
        events = read_events(folder / "events.txt")
        if [chosen for _, chosen, _ in events.counts] != [selection]:
            raise BenchDataError(f"the {role} run counted half-units {[chosen for _, chosen, _ in events.counts]}, not {selection}")
        opened = [time for time, level in events.gates if level == 1]
        if len(opened) != 1:
            raise BenchDataError(f"the gate opened {len(opened)} times in the {role} run, not once")
        return events.counts[0][2], opened[0], events.oscillations

    with ThreadPoolExecutor(3) as pool:
        oscillator = pool.submit(table)
        runs = list(pool.map(measure, ("highest", "lowest"), (highest, lowest)))
        oscillator = oscillator.result()

    results = []
    for selection, (value, opened, edges) in zip((highest, lowest), runs):
        frequency = oscillator.frequency(currents[selection])
        results.append((value, count(frequency, GATE_LOG2, phase_at(opened, edges, frequency))))
    for current, frequency in zip(oscillator.currents, oscillator.frequencies):
        print(f"table {current:.6e} {frequency:.6e}")
    print(f"oscillator_gain = {oscillator.gain(float(oscillator.currents[1])):.4f}")

    for selection, (value, expected) in zip((highest, lowest), results):
        print(f"half_unit_{selection}_current_ua = {currents[selection] * 1e6:.4f}")
        print(f"half_unit_{selection}_measured = {value}")
        print(f"half_unit_{selection}_predicted = {expected}")
    print(f"error_counts = {count_error([value for value, _ in results], [expected for _, expected in results])}")


if __name__ == "__main__":
    main()
