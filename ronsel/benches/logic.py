"""Command bench logic: the front end's self-checking testbench, with maps written by the sorting procedure."""

import re
import subprocess
import sys

from ronsel.benches.icarus import ROOT, command, run_bench
from ronsel.waves import BenchDataError

TESTBENCH = ROOT / "benches/hdl/ronsel_fe_tb.sv"
COUNT_FILES = ["counts_known.txt", "counts_seed1.txt", "counts_seed2.txt", "counts_seed3.txt"]


def sorted_map(path):
    """The map word that the sorting procedure's command line prints for a count file."""
    done = subprocess.run([sys.executable, "-m", "ronsel.sorting", str(path)], cwd=ROOT, capture_output=True, text=True)
    word = done.stdout.strip()
    if done.returncode or not re.fullmatch(r"[0-9a-f]{30}", word):
        raise BenchDataError(f"sorting gave no map word for {path.name}: {(done.stderr or word).strip()}")
    return word


def main():
    plusargs = []
    for index, name in enumerate(COUNT_FILES):
        word = sorted_map(ROOT / "tests/cases" / name)
        print(f"map {index} from {name}: {word}")
        plusargs += [f"+map{index}:{word}", f"+name{index}:{name}"]
    run_bench(TESTBENCH, "ronsel_fe_tb finished", ("failures", "checks"), ("case ", "miss ", "spread "), plusargs)


if __name__ == "__main__":
    command("logic", main)
