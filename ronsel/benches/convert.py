"""Post script of the convert bench: the 32-code sequence against the endpoint line."""

import os
from pathlib import Path

from ronsel.measure import endpoint_error, level_by_code, settled_levels
from ronsel.waves import read_events, read_wave


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    events = read_events(folder / "events.txt")
    levels = settled_levels(read_wave(folder / "wave.txt"), events.edges)
    print(f"error_lsb = {endpoint_error(levels):.4f}")
    ends = level_by_code(levels, [0, 255])
    print(f"swing_v = {ends[255] - ends[0]:.4f}")


if __name__ == "__main__":
    main()
