"""Whole circuit at tt: measure every half-unit, sort them, and convert a full-scale sine with the map."""

import subprocess
from pathlib import Path

from ronsel.benches.common import CELLS, ROOT, Run, core_deck, half_unit_currents, oscillator_table
from ronsel.countpath import counts
from ronsel.measure import settled_levels
from ronsel.sorting import map_hex, sort_half_units
from ronsel.waves import read_events, read_wave

SEED = 1
GATE_LOG2 = 8


def main():
    folder = ROOT / "build/demo"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(subprocess.run(["sh", str(ROOT / "scripts/model_header.sh"), "tt", "mm"], check=True,
                                     capture_output=True, text=True).stdout + f".option seed={SEED}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / f"build/netlist/{cell}.spice").read_text() for cell in CELLS))
    run = Run(folder, header, netlist, "tt", SEED)

    print("measuring the 30 half-units at the operating point")
    currents = half_unit_currents(run)
    oscillator = oscillator_table(run)
    measured = counts(currents, oscillator, GATE_LOG2, SEED)
    position = sort_half_units(measured)
    print(f"{'half-unit':>9} {'current/uA':>10} {'count':>6} {'position':>8}")
    for half in range(30):
        print(f"{half:>9} {currents[half] * 1e6:>10.3f} {measured[half]:>6} {position[half]:>8}")
    word = map_hex(position)
    print(f"map word {word}")

    print("converting a full-scale sine with the map")
    control = "\n".join(["set wr_singlescale", "set wr_vecnames", "save outp outn", "tran 1n 780n",
                         "wrdata wave.txt v(outp) v(outn)"])
    run.simulate("sine", core_deck({"bench": "power", "map": word}, control))
    levels = settled_levels(read_wave(folder / "wave.txt"), read_events(folder / "events.txt").edges)
    # the stimulus holds the last sample for a few cycles after the sine
    while len(levels) > 1 and levels[-1][0] == levels[-2][0]:
        levels.pop()
    for code, level in levels[-64:]:
        print(f"code {code:>3}  output {level * 1e3:8.2f} mV")


if __name__ == "__main__":
    main()
