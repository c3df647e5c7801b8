"""Command bench dnl: sort on the tt counts of this sample, then DNL at the unit transitions at this corner, with and without the map."""

from ronsel.benches.common import Run, core_deck, half_unit_currents, oscillator_table
from ronsel.countpath import counts
from ronsel.measure import settled_levels, unit_dnl
from ronsel.sorting import map_hex, sort_half_units
from ronsel.waves import BenchDataError, read_events, read_wave

GATE_LOG2 = 8  # the production gate of 2^14 cycles


def main():
    run = Run()
    typical = run.typical_header()
    currents = half_unit_currents(run, typical)
    oscillator = oscillator_table(run, typical)
    word = map_hex(sort_half_units(counts(currents, oscillator, GATE_LOG2, run.seed)))

    control = "\n".join(["set wr_singlescale", "set wr_vecnames", "save outp outn", "tran 1n 800n",
                         "wrdata wave.txt v(outp) v(outn)"])
    run.simulate("core", core_deck({"bench": "dnl", "map": word}, control))
    events = read_events(run.folder / "events.txt")
    if events.map_error:
        raise BenchDataError(f"the front end refused the map {word}")
    if events.identity_from is None:
        raise BenchDataError("the run never reached the identity map")
    levels = settled_levels(read_wave(run.folder / "wave.txt"), events.edges)
    edge_times = [time for time, _, _ in events.edges[:len(levels)]]
    sorted_levels = [level for level, time in zip(levels, edge_times) if time < events.identity_from]
    identity_levels = [level for level, time in zip(levels, edge_times) if time > events.identity_from]

    sorted_dnl, identity_dnl = unit_dnl(sorted_levels), unit_dnl(identity_levels)
    print(f"map {word}")
    print(f"sorted_lsb = {max(abs(value) for value in sorted_dnl):.4f}")
    print(f"unsorted_lsb = {max(abs(value) for value in identity_dnl):.4f}")


if __name__ == "__main__":
    main()
