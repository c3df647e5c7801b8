"""Post script of the power bench: core supply power over the full-scale sine, plus the front end's recorded share."""

import os
from pathlib import Path

from ronsel.benches.flow import RECORD, read_record
from ronsel.waves import BenchDataError, read_events, read_wave

SAMPLES = 64
PERIOD = 10e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    events = read_events(folder / "events.txt")
    wave = read_wave(folder / "wave.txt")
    codes = [code for _, code, _ in events.edges]
    if max(codes) < 250 or min(codes) > 5:
        raise BenchDataError("the sine did not reach both ends of the code range")
    start = events.edges[-SAMPLES - 2][0]
    stop = start + SAMPLES * PERIOD
    # the supply source's current flows into its positive node, so the core draws -i(vvdd)
    core = -wave.mean("i(vvdd)", start, stop) * supply * 1e3
    front_end, origin = read_record()
    print(f"core_power_mw = {core:.4f}")
    print(f"front_end_power_mw = {front_end:.4f}")
    print(f"front end power from {RECORD.name}: {origin}")
    print(f"power_mw = {core + front_end:.4f}")


if __name__ == "__main__":
    main()
