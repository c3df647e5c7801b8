"""Command bench agree: model DNL against transistor DNL of the whole circuit on the same seed and map."""

import dataclasses
import json

import numpy as np

from ronsel import model
from ronsel.benches.common import Run, core_deck, half_unit_currents, oscillator_table
from ronsel.benches.dnl import GATE_LOG2, cell_probes
from ronsel.benches.model import array_ports, nominal_cells
from ronsel.countclock import production_counts
from ronsel.measure import level_by_code, settled_levels
from ronsel.sorting import identity_map, map_hex, sort_half_units
from ronsel.waves import BenchDataError, read_events, read_wave

# the first segment's binary transitions, then the unit transitions
TRANSITIONS = list(range(1, 17)) + [16 * unit for unit in range(2, 16)]
CODES = sorted({0, 255} | {code for transition in TRANSITIONS for code in (transition - 1, transition)})
START = 100e-9  # the driver applies its first code about ten cycles after reset
PERIOD = 10e-9


def transition_dnl(levels, transitions):
    """DNL in LSB from code c-1 to c at each transition, against the endpoint line of the levels given by code."""
    step = (levels[255] - levels[0]) / 255
    if not step > 0:
        raise BenchDataError("code 255 does not sit above code 0")
    return np.array([(levels[code] - levels[code - 1]) / step - 1 for code in transitions])


@dataclasses.dataclass
class Comparison:
    word: str
    positions: list
    transistor: dict  # settled level by code
    modelled: np.ndarray  # model level of every code, sorted map
    unsorted: np.ndarray  # model level of every code, identity map
    transitions: list
    transistor_dnl: np.ndarray
    model_dnl: np.ndarray

    @property
    def error(self):
        return np.abs(self.model_dnl - self.transistor_dnl)


def compare(run, bench, codes, transitions):
    """Sort on this seed's counts, run the whole circuit on the codes with the map, and hold the model against it."""
    currents = half_unit_currents(run)
    oscillator = oscillator_table(run)
    _, measured = production_counts(currents, oscillator, GATE_LOG2, run.seed)
    positions = sort_half_units(measured)
    word = map_hex(positions)

    # The transient's operating point gives this deck's own cell currents, because a deck of
    # other devices would draw other mismatch.
    halves, binary = cell_probes()
    probes = [probe for cell in halves + binary for probe in cell]
    stop = START + PERIOD * (len(codes) + 2)
    control = "\n".join(["set wr_singlescale", "set wr_vecnames", "save outp outn " + " ".join(probes), f"tran 1n {stop * 1e9:.0f}n",
                         "wrdata wave.txt v(outp) v(outn)", "wrdata cells.txt " + " ".join(probes)])
    run.simulate("core", core_deck({"bench": bench, "map": word}, control))
    events = read_events(run.folder / "events.txt")
    if events.map_error:
        raise BenchDataError(f"the front end refused the map {word}")
    found = level_by_code(settled_levels(read_wave(run.folder / "wave.txt"), events.edges), codes)
    cells = read_wave(run.folder / "cells.txt")
    cell_currents = np.array([sum(abs(float(cells[probe.lower()][0])) for probe in cell) for cell in halves + binary])

    _, conductance, load = nominal_cells(run, run.header, array_ports(run.netlist.read_text()), "array")
    modelled = model.output_levels(cell_currents, conductance, load, model.switching(positions))[0]
    unsorted = model.output_levels(cell_currents, conductance, load, model.switching(identity_map()))[0]
    return Comparison(word, positions, found, modelled, unsorted, list(transitions),
                      transition_dnl(found, transitions), transition_dnl(dict(enumerate(modelled)), transitions))


def main():
    run = Run()
    result = compare(run, "agree", CODES, TRANSITIONS)
    print(f"map {result.word}")
    for transition, measured, modelled in zip(TRANSITIONS, result.transistor_dnl, result.model_dnl):
        print(f"transition {transition - 1:3d} to {transition:3d}: transistor {measured:+.4f}  model {modelled:+.4f} LSB")
    print(f"transistor_dnl_lsb = {np.abs(result.transistor_dnl).max():.4f}")
    print(f"model_dnl_lsb = {np.abs(result.model_dnl).max():.4f}")
    print(f"dnl_error_lsb = {result.error.max():.4f}")

    def in_lsb(levels, codes):
        step = (levels[255] - levels[0]) / 255
        return [float((levels[code] - levels[0]) / step) for code in codes]

    (run.folder / "agree.json").write_text(json.dumps({
        "seed": run.seed, "map": result.word, "codes": list(range(256)),
        "model_sorted_lsb": in_lsb(result.modelled, range(256)), "model_unsorted_lsb": in_lsb(result.unsorted, range(256)),
        "transistor_codes": CODES, "transistor_lsb": in_lsb(result.transistor, CODES),
        "model_lsb": in_lsb(result.modelled, CODES),
        "transitions": TRANSITIONS, "dnl_error_lsb": result.error.tolist()}))


if __name__ == "__main__":
    main()
