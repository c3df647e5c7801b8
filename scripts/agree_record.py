"""Writes doc/records/agree_all_codes.txt: model DNL against transistor DNL at all 255 transitions of one seed at tt.

The agree bench's circuit runs outside signoff here, with the kit's tt models, mismatch on,
the cells as make builds them (the array's schematic, not its extraction) and the sign-off
start-up settings. The whole circuit runs every code from 0 to 255 with the seed's map.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ronsel.benches.agree import compare  # noqa: E402
from ronsel.benches.common import outside_run  # noqa: E402

SEED = 1
LIMIT = 0.15
RECORD = ROOT / "doc/records/agree_all_codes.txt"


def main():
    run = outside_run(ROOT / f"build/agree_record/seed{SEED}", SEED)

    result = compare(run, "ramp", list(range(256)), list(range(1, 256)))
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    misses = [(code, error) for code, error in zip(result.transitions, result.error) if error > LIMIT]
    lines = [f"# Written by scripts/agree_record.py (make agree-record) at commit {commit or 'unknown'}.",
             f"# Whole circuit at tt, mismatch seed {SEED}, array schematic, every code 0 to 255 with the map {result.word}.",
             "# DNL in LSB of each transition c-1 to c against the endpoint line, transistor and model.",
             f"worst_error_lsb = {result.error.max():.4f}",
             f"transitions_over_{LIMIT}_lsb = {len(misses)}"]
    lines += [f"miss {code - 1:3d} to {code:3d}: error {error:.4f} LSB" for code, error in misses]
    lines.append("code  transistor     model     error")
    for code, measured, modelled, error in zip(result.transitions, result.transistor_dnl, result.model_dnl, result.error):
        lines.append(f"{code:4d}  {measured:+.4f}   {modelled:+.4f}   {error:.4f}")
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[:5 + len(misses)]))


if __name__ == "__main__":
    main()
