"""Writes tests/cases/count_record.json: transistor counts at a gate of 2^9 on two mismatch seeds at tt.

The count bench's circuit runs outside signoff here, with clk at the harness's 100 MHz, the kit's tt models, mismatch on,
the cells as make builds them (the array's schematic, not its extraction) and the sign-off
start-up settings. For each seed, an operating point picks the lowest, median and highest
half-units; then three decks of the same circuit and seed run side by side, each on its own
core: the oscillator table under the parked median (the count bench's table, with 300 ns
steps), and one count at 2^9 for each of the highest and lowest. The three decks hold the
same devices in the same order, so they draw the same mismatch. Each deck keeps trtol at 1.
About 75 minutes of wall time on six cores.
"""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ronsel.benches.common import BUS_CURRENT, core_deck, half_unit_currents, outside_run  # noqa: E402
from ronsel.benches.count import (HARNESS_CLOCK, TABLE_RATIOS, count_cycles, count_entry, lowest_median_highest,  # noqa: E402
                                  measured_counts, parked_time, read_table, reference_step, table_start)
from ronsel.waves import read_events  # noqa: E402

SEEDS = (1, 2)
GATE_LOG2 = 3  # 2^9 clock cycles
TABLE_STEP = 300e-9  # the long gate needs the table settled to 0.1%
COUNT_START = 100e-9  # the front end starts a count about ten cycles after reset
SLOWEST_RING = 20e6  # for the stop time
# The counting decks carry the table deck's reference source at zero, so that every deck
# holds the same elements.
NO_STEP = "istep iref 0 pwl(0 0 1n 0)"


def table(run, median):
    """The oscillator's table under the parked median; the front end then counts the median once at 2^6, so that its log ends."""
    folder = run.subfolder("table")
    probe = BUS_CURRENT
    start = table_start()
    table_end = start + len(TABLE_RATIOS) * TABLE_STEP
    hold = round((table_end - parked_time()) * HARNESS_CLOCK)
    stop = table_end + count_cycles(0, HARNESS_CLOCK, SLOWEST_RING) / HARNESS_CLOCK + 50e-9
    control = "\n".join(["set wr_singlescale", "set wr_vecnames", f"save osc_clk {probe}", f"tran 1n {stop:.4g}",
                         f"wrdata table.txt v(osc_clk) {probe}"])
    plusargs = {"bench": "count", "table": median, "hold": hold, "first": median, "second": -1, "gate": 0}
    run.simulate("table", core_deck(plusargs, control, reference_step(start, TABLE_STEP), oscillator=True), cwd=folder)

    return read_table(read_events(folder / "events.txt"), folder / "table.txt", run.header, median, TABLE_STEP)


def counted(run, selection):
    """One count of a half-unit at 2^9: the count, the gate's opening, and the oscillator edges logged before it."""
    folder = run.subfolder(f"count{selection}")
    stop = COUNT_START + count_cycles(GATE_LOG2, HARNESS_CLOCK, SLOWEST_RING) / HARNESS_CLOCK + 50e-9
    control = "\n".join(["save osc_clk", f"tran 1n {stop:.4g}"])
    plusargs = {"bench": "count", "first": selection, "second": -1, "gate": GATE_LOG2}
    run.simulate(f"count{selection}", core_deck(plusargs, control, NO_STEP, oscillator=True), cwd=folder)
    events = read_events(folder / "events.txt")
    [(value, opened)] = measured_counts(events, (selection,))
    return value, opened, events.oscillations


def sample(seed):
    run = outside_run(ROOT / f"build/count_record/seed{seed}", seed)

    currents = half_unit_currents(run)
    lowest, median, highest = lowest_median_highest(currents)
    with ThreadPoolExecutor(3) as pool:
        oscillator = pool.submit(table, run, median)
        counts = [pool.submit(counted, run, selection) for selection in (highest, lowest)]
        oscillator = oscillator.result()
        counts = [future.result() for future in counts]

    runs = [count_entry(selection, currents[selection], value, opened, edges, oscillator, GATE_LOG2, HARNESS_CLOCK)
            for selection, (value, opened, edges) in zip((highest, lowest), counts)]
    return {"seed": seed, "gate_log2": GATE_LOG2, "table_step": TABLE_STEP, "table_currents": oscillator.currents.tolist(),
            "table_frequencies": oscillator.frequencies.tolist(), "runs": runs}


def main():
    # two seeds side by side, each with three decks on cores of their own
    with ThreadPoolExecutor(len(SEEDS)) as pool:
        samples = list(pool.map(sample, SEEDS))
    record = {"generator": "scripts/record_counts.py (make count-record)", "gate_log2": GATE_LOG2, "samples": samples}
    (ROOT / "tests/cases/count_record.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
