"""Post script of the ramp bench: every code's settled output against the endpoint line."""

import os
from pathlib import Path

from ronsel.measure import endpoint_error, settled_levels
from ronsel.waves import read_events, read_wave


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    events = read_events(folder / "events.txt")
    wave = read_wave(folder / "wave.txt")
    levels = settled_levels(wave, events.edges)
    if sorted({code for code, _ in levels}) != list(range(256)):
        raise SystemExit("ramp: not every code from 0 to 255 reached the output")
    print(f"error_lsb = {endpoint_error(levels):.4f}")


if __name__ == "__main__":
    main()
