"""Writes tests/cases/count_record.json from the run folders of a count bench (signoff sim ... count)."""

import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ronsel.waves import read_events  # noqa: E402


def sample(folder):
    printed = (folder / "command.log").read_text()
    table = [(float(match[1]), float(match[2])) for match in re.finditer(r"(?m)^table (\S+) (\S+)", printed)]
    if not table:
        raise SystemExit(f"{folder}/command.log prints no oscillator table")
    table_currents, frequencies = [current for current, _ in table], [frequency for _, frequency in table]
    currents = {int(match[1]): float(match[2]) * 1e-6 for match in re.finditer(r"half_unit_(\d+)_current_ua = (\S+)", printed)}
    runs = []
    for role in ("highest", "lowest"):
        events = read_events(folder / role / "events.txt")
        opened = next(time for time, level in events.gates if level == 1)
        selection, measured = events.counts[0][1], events.counts[0][2]
        runs.append({"half_unit": selection, "current": currents[selection], "measured": measured,
                     "gate_open": opened, "edge_before": [edge for edge in events.oscillations if edge <= opened][-1]})
    return {"table_currents": table_currents, "table_frequencies": frequencies, "runs": runs}


def main():
    folders = [Path(argument) for argument in sys.argv[1:]]
    record = {"generator": "scripts/record_counts.py", "source": "signoff sim signoff/ronsel.toml count --corner tt --samples 2",
              "samples": [sample(folder) for folder in folders]}
    Path("tests/cases/count_record.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
