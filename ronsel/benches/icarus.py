"""Compile and run a front end testbench in Icarus, and read the figures that it prints."""

import os
import re
import subprocess
import sys
from pathlib import Path

from ronsel.waves import BenchDataError

ROOT = Path(__file__).resolve().parents[2]
FRONT_END = ROOT / "rtl/ronsel_fe.sv"
FIGURE = re.compile(r"(\w+) = (\d+)")
KIT_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")


def kit_models():
    """iverilog arguments that take the kit's functional cell models (the front end's clock gates) as libraries."""
    folder = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    if not os.environ.get("PDK_ROOT") or not all((folder / name).is_file() for name in KIT_MODELS):
        raise BenchDataError(f"the kit's Verilog cell models are not in {folder}: set PDK_ROOT")
    arguments = ["-DFUNCTIONAL", "-DUNIT_DELAY="]
    for name in KIT_MODELS:
        arguments += ["-l", str(folder / name)]
    return arguments


def run_folder():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise BenchDataError("SIGNOFF_DIR is not set: run this bench through signoff") from None
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(testbench, folder, plusargs=()):
    """Build the front end with a testbench and run it; return what it printed on standard output."""
    name = Path(testbench).stem
    executable = folder / f"{name}.vvp"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(executable), *kit_models(), str(FRONT_END),
                                str(testbench)],
                               capture_output=True, text=True)
        if built.returncode:
            raise BenchDataError(f"iverilog failed on {Path(testbench).name}: {(built.stderr or built.stdout).strip()}")
        done = subprocess.run(["vvp", "-n", str(executable), *plusargs], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchDataError(f"{error.filename} is not on PATH") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchDataError(f"vvp exited {done.returncode} on {name}: {done.stderr.strip()[-300:]}")
    return done.stdout


def read_log(text, marker, names, prefixes=()):
    """The figures after the testbench's end marker, and the other lines that it printed.

    Every line must be the marker, a figure of names, or start with one of prefixes. Each
    figure must stand exactly once, after the marker, so a run that stopped early fails.
    """
    figures, lines, finished = {}, [], False
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if line == marker:
            finished = True
            continue
        match = FIGURE.fullmatch(line)
        if match and match[1] in names:
            if not finished:
                raise BenchDataError(f"line {number}: {match[1]} printed before the end of the run")
            if match[1] in figures:
                raise BenchDataError(f"line {number}: {match[1]} printed twice")
            figures[match[1]] = int(match[2])
        elif line.startswith(tuple(prefixes)):
            lines.append(line)
        else:
            raise BenchDataError(f"line {number} is not understood: {line[:120]!r}")
    if not finished:
        raise BenchDataError(f"the run did not finish: no line {marker!r}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchDataError(f"the run printed no {', '.join(missing)}")
    return figures, lines


def run_bench(testbench, marker, names, prefixes, plusargs=()):
    """Run a testbench in the run folder and print its listed lines, then its figures."""
    figures, lines = read_log(simulate(testbench, run_folder(), plusargs), marker, names, prefixes)
    for line in lines:
        print(line)
    for name in names:
        print(f"{name} = {figures[name]}")


def command(name, main):
    """Run a bench's main; a run that cannot be read exits non-zero with its reason."""
    try:
        main()
    except BenchDataError as error:
        sys.exit(f"{name}: {error}")
