"""Whole circuit at tt: measure every half-unit, sort them, and convert a full-scale sine with the map."""


from ronsel.benches.common import ROOT, core_deck, half_unit_currents, oscillator_table, outside_run
from ronsel.countclock import production_counts
from ronsel.measure import settled_levels
from ronsel.sorting import map_hex, sort_half_units
from ronsel.spectrum import SINE_CYCLES, analyse, find_record, plot, sine_codes
from ronsel.waves import read_events, read_wave

SEED = 1
GATE_LOG2 = 8
SAMPLE_RATE = 100e6


def main():
    folder = ROOT / "build/demo"
    run = outside_run(folder, SEED)

    print("measuring the 30 half-units at the operating point")
    currents = half_unit_currents(run)
    oscillator = oscillator_table(run)
    choice, measured = production_counts(currents, oscillator, GATE_LOG2, SEED)
    print(f"count clock {choice.clock / 1e6:g} MHz, coarse ring {choice.ring / 1e6:.2f} MHz, {choice.clearance:.1%} from {choice.ratio} of the clock")
    position = sort_half_units(measured)
    print(f"{'half-unit':>9} {'current/uA':>10} {'count':>6} {'position':>8}")
    for half in range(30):
        print(f"{half:>9} {currents[half] * 1e6:>10.3f} {measured[half]:>6} {position[half]:>8}")
    word = map_hex(position)
    print(f"map word {word}")

    print("converting a full-scale sine with the map")
    control = "\n".join(["set wr_singlescale", "set wr_vecnames", "save outp outn", "tran 1n 860n",
                         "wrdata wave.txt v(outp) v(outn)"])
    run.simulate("sine", core_deck({"bench": "power", "map": word}, control))
    sine_spectrum(folder, folder / "spectrum.png")


def sine_spectrum(folder, picture):
    """Settled level of each sample of the sine in a run folder, its SFDR and its spectrum plot."""
    levels = settled_levels(read_wave(folder / "wave.txt"), read_events(folder / "events.txt").edges)
    record = find_record(levels, sine_codes())
    for code, level in zip(sine_codes(), record):
        print(f"code {code:>3}  output {level * 1e3:8.2f} mV")

    # The 64 codes of a short 8-bit sine set a floor near 55 dBc of their own, so it is printed beside.
    result = analyse(record, SAMPLE_RATE, SINE_CYCLES)
    codes = analyse([float(code) for code in sine_codes()], SAMPLE_RATE, SINE_CYCLES)
    plot(picture, [("codes alone", codes, "o", "gray"), ("whole circuit", result, "x", "C0")])
    print(f"tone {result.tone_hz / 1e6:.4f} MHz, largest spur at {result.spur_hz / 1e6:.4f} MHz")
    print(f"codes_sfdr_dbc = {codes.sfdr_dbc:.2f}")
    print(f"sfdr_dbc = {result.sfdr_dbc:.2f}")
    print(f"spectrum written to {picture}")


if __name__ == "__main__":
    main()
