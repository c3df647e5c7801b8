"""Runs the oscillator's block deck at the count condition and writes doc/records/count_clock.txt.

Each crossing of process and passives at 27 C and 1.8 V gets its ring frequency, the coarse
counts that it can give, the count clock that the procedure picks from them and the ring's
clearance from the nearest ratio p/q (q up to 4) of that clock.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ronsel.countclock import (COARSE_CLOCK, COARSE_GATE_LOG2, COUNT_CLOCKS, ClockError, choose_clock,  # noqa: E402
                               nearest_ratio)
from ronsel.countpath import gate_time  # noqa: E402

DECK = "benches/blocks/ronsel_osc_tran.sp"
OUTPUT = "doc/records/count_clock.txt"
CROSSINGS = {
    "tt": ("tt", "typical"),
    "ss_count_rc_low": ("ss", "low"),
    "ss_count_rc_high": ("ss", "high"),
    "ff_count_rc_low": ("ff", "low"),
    "ff_count_rc_high": ("ff", "high"),
}
SCALES = ("0.8", "0.9", "0.99", "1", "1.01", "1.1", "1.2")
HALF_UNIT_SIGMA = 0.014  # of current
SPREAD = 3 * HALF_UNIT_SIGMA


def run(corner):
    """The deck at one corner in a folder of its own: its printed figures and any failure in its log."""
    folder = ROOT / "build/count_clock" / corner
    folder.mkdir(parents=True, exist_ok=True)
    text, found = re.subn(r"(?m)^\.include build/models/\w+\.spice", f".include {ROOT}/build/models/{corner}.spice",
                          (ROOT / DECK).read_text())
    if found != 1:
        raise SystemExit(f"{DECK} does not include one model header from build/models")
    text = re.sub(r"(?m)^\.include (?!/)", f".include {ROOT}/", text)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    figures = re.findall(r"(?m)^([\w.]+) = (\S+)\s*$", log)
    failures = [line.strip() for line in log.split("\n") if re.search(r"(?i)\berror\b|measure_failed|failed!|aborted", line)]
    if done.returncode:
        failures.append(f"ngspice exit {done.returncode}")
    return figures, failures


def ring_table(figures):
    """Currents (uA) and frequencies (MHz) of the deck's sweep, and the ring at the nominal half-unit."""
    values = dict(figures)
    missing = [name for name in ["frequency_nominal_mhz"] + [f"frequency_mhz_scale_{scale}" for scale in SCALES]
               + [f"current_ua_scale_{scale}" for scale in SCALES] if name not in values]
    if missing:
        raise ValueError(f"the deck printed no {', '.join(missing)}")
    currents = np.array([float(values[f"current_ua_scale_{scale}"]) for scale in SCALES])
    frequencies = np.array([float(values[f"frequency_mhz_scale_{scale}"]) for scale in SCALES])
    if np.any(np.diff(currents) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the deck's ring does not rise with current")
    return currents, frequencies, float(values["frequency_nominal_mhz"]) * 1e6


def spread_clearance(currents, frequencies, clock):
    """Least clearance at the clock of the rings of half-units within three sigma of the nominal current."""
    nominal = float(np.interp(1.0, [float(scale) for scale in SCALES], currents))
    rings = np.interp(nominal * np.linspace(1 - SPREAD, 1 + SPREAD, 201), currents, frequencies) * 1e6
    return min(nearest_ratio(float(ring), clock)[1] for ring in rings)


def crossing_lines(corner, ring, currents, frequencies):
    gate = gate_time(COARSE_GATE_LOG2, COARSE_CLOCK)
    lowest = math.floor(ring * gate)
    coarse_counts = [lowest] if ring * gate == lowest else [lowest, lowest + 1]
    process, passives = CROSSINGS[corner]
    lines = []
    for coarse in coarse_counts:
        try:
            choice = choose_clock(coarse)
        except ClockError as error:
            lines.append(f"{corner:<17} {process:<7} {passives:<8} {ring / 1e6:8.2f} {coarse:6d}  refused: {error}")
            continue
        ratio, clearance = nearest_ratio(ring, choice.clock)
        spread = spread_clearance(currents, frequencies, choice.clock)
        lines.append(f"{corner:<17} {process:<7} {passives:<8} {ring / 1e6:8.2f} {coarse:6d} {choice.clock / 1e6:9g} "
                     f"{str(ratio):>7} {clearance * 100:10.2f} {spread * 100:12.2f}")
    return lines


def main():
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    header = f"{'crossing':<17} {'process':<7} {'passives':<8} {'ring MHz':>8} {'coarse':>6} {'clock MHz':>9} {'ratio':>7} " \
             f"{'clearance %':>10} {'3 sigma %':>12}"
    table, details, failed = [header], [], 0
    for corner in CROSSINGS:
        figures, failures = run(corner)
        details += ["", f"  {corner}"] + [f"    {name} = {value}" for name, value in figures
                                          if name.startswith(("frequency", "current_ua", "sensitivity"))]
        try:
            if failures:
                raise ValueError(failures[0])
            currents, frequencies, ring = ring_table(figures)
        except ValueError as error:
            failed += 1
            table.append(f"{corner:<17} FAILED: {error}")
            continue
        table += crossing_lines(corner, ring, currents, frequencies)

    clocks = ", ".join(f"{clock / 1e6:g}" for clock in COUNT_CLOCKS)
    lines = ["Count clock at the count condition",
             f"Generated by scripts/count_clock_record.py (make count-clock-record) at commit {commit or 'unknown'}, "
             "one ngspice run at a time.",
             "",
             f"The oscillator's block deck ({DECK}) at 27 C and 1.8 V, no mismatch, on each process with resistors",
             "and capacitors at the corner named. The ring runs on the nominal half-unit (31.37 uA). A coarse count",
             f"of 2^6 cycles at {COARSE_CLOCK / 1e6:g} MHz gives either of the two counts listed, by the gate's phase, and the",
             f"procedure picks the count clock from {clocks} MHz for each. The ratio is the nearest p/q (q up to 4)",
             "of that clock, and the clearance is the ring's relative distance from it. The last column is the least",
             f"clearance of the rings of half-units within three sigma ({SPREAD:.1%} of current) at that clock.",
             "",
             *table,
             "",
             "Figures of the deck",
             *details]
    (ROOT / OUTPUT).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        print(f"{failed} crossings failed; they are recorded above", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
