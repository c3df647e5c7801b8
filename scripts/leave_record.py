"""Writes doc/records/test_mode_exit.txt: which samples after test mode reach their level, whole circuit at ss_cold.

The whole circuit runs outside signoff with the kit's ss_cold models, mismatch seed 1, the
cells as make builds them (the array's schematic) and the sign-off start-up settings. It
holds code 255, parks half-unit 0 in the oscillator, leaves test mode and then alternates
codes 0 and 255. Each sample after test_en falls is held against the level of its code at
the end of the run.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ronsel.benches.common import core_deck, outside_run  # noqa: E402
from ronsel.measure import settled_levels  # noqa: E402
from ronsel.waves import BenchDataError, read_events, read_wave  # noqa: E402

CORNER = "ss_cold"
SEED = 1
PARKED = 0
HOLD = 5
RECORD = ROOT / "doc/records/test_mode_exit.txt"


def main():
    run = outside_run(ROOT / "build/leave_record", SEED, CORNER)
    control = "\n".join(["set wr_singlescale", "set wr_vecnames", "save outp outn", "tran 1n 330n", "wrdata wave.txt v(outp) v(outn)"])
    run.simulate("leave", core_deck({"bench": "leave", "first": PARKED, "hold": HOLD}, control, oscillator=True))
    events = read_events(run.folder / "events.txt")
    # the latches keep the last code after the stimulus ends
    edges = [edge for edge in events.edges if edge[0] < events.ended]
    levels = settled_levels(read_wave(run.folder / "wave.txt"), edges)

    # samples from the first edge after test_en falls
    flags = [test for _, _, test in edges[:len(levels)]]
    if 1 not in flags:
        raise BenchDataError("the run never entered test mode")
    first = len(flags) - flags[::-1].index(1)
    after = levels[first:]
    final = {code: level for code, level in after[-2:]}
    if set(final) != {0, 255}:
        raise BenchDataError(f"the run does not end on codes 0 and 255 but on {sorted(final)}")
    step = (final[255] - final[0]) / 255
    errors = [(code, (level - final[code]) / step) for code, level in after]
    valid = [abs(error) <= 0.5 for _, error in errors]
    if not valid[-1]:
        raise BenchDataError("the last sample after test mode is not valid")
    lost = len(valid) - valid[::-1].index(False) if False in valid else 0

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    lines = [f"# Written by scripts/leave_record.py (make test-exit-record) at commit {commit or 'unknown'}.",
             f"# Whole circuit at {CORNER}, mismatch seed {SEED}, array schematic, half-unit {PARKED} parked, then codes 0 and 255 in turn.",
             "# Each sample after test_en falls, against the settled level of its code at the end of the run.",
             f"samples_lost = {lost}"]
    lines += [f"sample {index + 1}: code {code:3d}  error {error:+9.3f} LSB  {'valid' if ok else 'not valid'}"
              for index, ((code, error), ok) in enumerate(zip(errors, valid))]
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
