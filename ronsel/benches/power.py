"""Post script of the power bench: average core supply power over the full-scale sine."""

import os
from pathlib import Path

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
    power = -wave.mean("i(vvdd)", start, stop) * supply
    print(f"core_power_mw = {power * 1e3:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
