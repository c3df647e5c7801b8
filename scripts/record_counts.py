"""Writes tests/cases/count_record.json: transistor counts at a gate of 2^9 on two mismatch seeds at tt.

The count bench's own deck runs outside signoff here, with the kit's tt models, mismatch on,
and the cells as make builds them. Each seed takes about an hour of one core.
"""

import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ronsel.benches.common import CELLS, Run  # noqa: E402
from ronsel.benches.count import measure  # noqa: E402

SEEDS = (1, 2)
GATE_LOG2 = 3  # 2^9 clock cycles
TABLE_STEP = 300e-9  # the long gate needs the table settled to 0.1%


def sample(seed):
    folder = ROOT / f"build/count_record/seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    models = subprocess.run(["sh", str(ROOT / "scripts/model_header.sh"), "tt", "mm"], check=True, capture_output=True, text=True)
    header.write_text(models.stdout + f".option seed={seed}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / f"build/netlist/{cell}.spice").read_text() for cell in CELLS))
    return {"seed": seed, **measure(Run(folder, header, netlist, "tt", seed), GATE_LOG2, TABLE_STEP)}


def main():
    # one ngspice run a seed, each on its own core
    with ThreadPoolExecutor(len(SEEDS)) as pool:
        samples = list(pool.map(sample, SEEDS))
    record = {"generator": "scripts/record_counts.py (make count-record)", "gate_log2": GATE_LOG2, "samples": samples}
    (ROOT / "tests/cases/count_record.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
