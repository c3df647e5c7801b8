"""Wall minutes of every run of a signoff run, summed bench by bench, from its run folders.

signoff gives each run a core of its own, so a run's wall time is its CPU time. A run starts
when its deck or command file is written and ends with the last file it writes.
"""

import sys
from pathlib import Path

STARTS = ("run.sp", "command.log.cmd")


def run_minutes(folder):
    files = [path for path in folder.rglob("*") if path.is_file()]
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    if not starts or not files:
        raise SystemExit(f"{folder} holds no deck or command of a run")
    return (max(path.stat().st_mtime for path in files) - min(path.stat().st_mtime for path in starts)) / 60


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_minutes.py build/signoff/CONFIG/spec")
    spec = Path(sys.argv[1])
    benches = sorted(folder for folder in spec.iterdir() if folder.is_dir()) if spec.is_dir() else []
    if not benches:
        raise SystemExit(f"{spec} holds no bench folders")
    print(f"{'bench':<12} {'runs':>4} {'minutes a run':>14} {'longest':>8} {'total':>7}")
    total = 0.0
    for bench in benches:
        runs = [run_minutes(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            raise SystemExit(f"{bench} holds no run folders")
        total += sum(runs)
        print(f"{bench.name:<12} {len(runs):>4} {sum(runs) / len(runs):>14.1f} {max(runs):>8.1f} {sum(runs):>7.1f}")
    print(f"{'all':<12} {'':>4} {'':>14} {'':>8} {total:>7.1f}")


if __name__ == "__main__":
    main()
