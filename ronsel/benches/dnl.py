"""Command bench dnl: sort on the tt counts of this sample, then DNL at the unit transitions at this corner."""

from ronsel.benches.common import Run, binary_current, core_deck, half_unit_currents, oscillator_table, tail_current
from ronsel.countclock import production_counts
from ronsel.measure import settled_levels, unit_dnl, unit_dnl_from_currents
from ronsel.sorting import identity_map, map_hex, sort_half_units
from ronsel.waves import BenchDataError, read_events, read_wave

GATE_LOG2 = 8  # the production gate of 2^14 cycles

def cell_probes():
    halves = [[tail_current(half)] for half in range(30)]
    binary = [[binary_current(bit)] for bit in range(4)]
    return halves, binary


def main():
    run = Run()
    typical = run.typical_header()
    currents = half_unit_currents(run, typical)
    oscillator = oscillator_table(run, typical)
    _, measured = production_counts(currents, oscillator, GATE_LOG2, run.seed)
    word = map_hex(sort_half_units(measured))

    # The operating point of the transient gives this corner's cell currents, from which
    # the figure before sorting is taken without a second run of the codes.
    halves, binary = cell_probes()
    probes = [probe for cell in halves + binary for probe in cell]
    control = "\n".join(["set wr_singlescale", "set wr_vecnames", "save outp outn " + " ".join(probes), "tran 1n 420n",
                         "wrdata wave.txt v(outp) v(outn)", "wrdata cells.txt " + " ".join(probes)])
    run.simulate("core", core_deck({"bench": "dnl", "map": word}, control))
    events = read_events(run.folder / "events.txt")
    if events.map_error:
        raise BenchDataError(f"the front end refused the map {word}")
    cells = read_wave(run.folder / "cells.txt")

    def at_start(cell):
        return sum(abs(float(cells[probe.lower()][0])) for probe in cell)

    sorted_dnl = unit_dnl(settled_levels(read_wave(run.folder / "wave.txt"), events.edges))
    unsorted_dnl = unit_dnl_from_currents([at_start(cell) for cell in halves], [at_start(cell) for cell in binary], identity_map())
    print(f"map {word}")
    print(f"sorted_lsb = {max(abs(value) for value in sorted_dnl):.4f}")
    print(f"unsorted_lsb = {max(abs(value) for value in unsorted_dnl):.4f}")


if __name__ == "__main__":
    main()
