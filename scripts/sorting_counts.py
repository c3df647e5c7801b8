"""Writes tests/cases/counts_seed*.txt: 30 half-unit counts a file for the front end's bench.

Each count is the production gate's nominal count with a Gaussian error of the half-unit
sigma, drawn with a fixed seed, so that every file sorts into another map.
"""

import random
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEEDS = (1, 2, 3)
NOMINAL_COUNT = 6600  # gate of 2^14 cycles
HALF_UNIT_SIGMA = 0.014


def counts(seed):
    draw = random.Random(seed)
    return [round(NOMINAL_COUNT * (1 + draw.gauss(0, HALF_UNIT_SIGMA))) for _ in range(30)]


def main():
    for seed in SEEDS:
        lines = [f"# written by scripts/sorting_counts.py, seed {seed}"] + [str(value) for value in counts(seed)]
        (ROOT / f"tests/cases/counts_seed{seed}.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
