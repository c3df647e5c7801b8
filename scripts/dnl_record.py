#!/usr/bin/env python3

import argparse
import datetime
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ronsel.benches.common import NOMINAL_CURRENT, printed  # noqa: E402
from ronsel.benches.model import TABLE_RATIOS, TAIL_STEP, array_atoms  # noqa: E402
from ronsel.model import CELLS  # noqa: E402
from ronsel.waves import BenchDataError  # noqa: E402

LIMITS = ROOT / "signoff/ronsel.limits.toml"
RECORD = ROOT / "tests/cases/dnl_record.json"
CONFIGURATION = "ronsel"
MODEL_NAMES = ("atoms", "atom_sigma_pct", "corner_slope", "corner_residual_pct", "load_ohm")


class RecordError(RuntimeError):
    pass


# RUN FOLDERS

def spec_folders(folder):
    """The spec folders under a run: a whole run keeps them under ronsel/, signoff sim writes them at the top."""
    found = [path for path in (folder / CONFIGURATION / "spec", folder / "spec") if path.is_dir()]
    if not found:
        raise RecordError(f"{folder} holds neither {CONFIGURATION}/spec nor spec")
    return found


def dnl_row():
    """Seeds and corners of the dnl rows, from the specification's limits."""
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    rows = {spec["name"]: spec for spec in specs}
    sorted_row, unsorted_row = rows["dnl_sorted"], rows["dnl_unsorted"]
    if (sorted_row["samples"], sorted_row["corners"]) != (unsorted_row["samples"], unsorted_row["corners"]):
        raise RecordError("dnl_sorted and dnl_unsorted name other seeds or corners")
    return sorted_row["samples"], sorted_row["corners"]


def find_once(folders, relative):
    """The one run folder that holds spec/RELATIVE, among all the runs given."""
    found = [spec / relative for folder in folders for spec in spec_folders(folder) if (spec / relative).is_dir()]
    if not found:
        raise RecordError(f"no run given holds spec/{relative}")
    if len(found) > 1:
        raise RecordError(f"spec/{relative} is in more than one run: {', '.join(map(str, found))}")
    return found[0]


def read(path):
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    return path.read_text()


def number(log, name):
    try:
        value = printed(log, name)
    except ValueError:
        raise RecordError(f"the value of {name} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"the value of {name} is {value}")
    return value


# DNL BENCH

def dnl_sample(folder, corner, seed):
    log = read(folder / "command.log")
    word = re.search(r"(?m)^map ([0-9a-f]{30})$", log)
    if not word:
        raise RecordError(f"{folder}/command.log prints no map")
    header = read(folder / "header.spice")
    if not re.search(rf"(?m)^\.option seed={seed}\s*$", header):
        raise RecordError(f"{folder}/header.spice does not draw seed {seed}")
    return {"corner": corner, "seed": seed, "map": word[1],
            "sorted_lsb": number(log, "sorted_lsb"), "unsorted_lsb": number(log, "unsorted_lsb")}


# MODEL BENCH

def array_run(log):
    """Each cell's current and output conductance and the load, as the model bench reads its array deck."""
    currents, conductance = [], []
    for index in range(CELLS):
        low, high = (abs(number(log, f"{step}_{index}")) for step in ("low", "high"))
        currents.append(low)
        conductance.append(max((low - high) / TAIL_STEP, 0.0))
    return currents, conductance, number(log, "load")


def oscillator_run(log):
    frequencies = []
    for index in range(len(TABLE_RATIOS)):
        match = re.search(rf"(?m)^frequency_{index} = (\S+) (\S+)", log)
        if not match:
            raise RecordError(f"oscillator run {index} printed no edge times")
        try:
            period = (float(match[1]) - float(match[2])) / 30
        except ValueError:
            raise RecordError(f"oscillator run {index} printed {match[0]!r}") from None
        if not period > 0:
            raise RecordError(f"oscillator run {index} printed edges that do not rise in time")
        frequencies.append(1 / period)
    return [ratio * NOMINAL_CURRENT for ratio in TABLE_RATIOS], frequencies


def model_corner(folder, corner):
    post = read(folder / "command.log")
    values = {name: number(post, name) for name in MODEL_NAMES}

    # The bench keeps the typical member's currents, conductance and load at tt.
    nominal_tt, conductance, load = array_run(read(folder / "array_tt.log"))
    nominal_corner = nominal_tt
    if corner != "tt":
        nominal_corner, conductance, load = array_run(read(folder / "array_corner.log"))
    if abs(load - values["load_ohm"]) > 0.01:
        raise RecordError(f"{folder}: the array deck's load {load:.3f} ohm is not the printed {values['load_ohm']} ohm")

    netlist = folder / "cells.spice"
    cells = [cell for _, cell in array_atoms(read(netlist))]
    if len(cells) != values["atoms"]:
        raise RecordError(f"{netlist} holds {len(cells)} atoms, the model bench printed {values['atoms']:.0f}")
    table_currents, table_frequencies = oscillator_run(read(folder / "oscillator.log"))
    return {"corner": corner, "cell_of_atom": cells, "nominal_tt": nominal_tt, "nominal_corner": nominal_corner,
            "sigma_tt": values["atom_sigma_pct"] / 100, "slope": values["corner_slope"],
            "residual": values["corner_residual_pct"] / 100, "conductance": conductance, "load": load,
            "oscillator_currents": table_currents, "oscillator_frequencies": table_frequencies}


# RECORD

def shown(folder):
    folder = folder.resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def layout(folder):
    return "whole run" if (folder / CONFIGURATION / "spec").is_dir() else "signoff sim"


def run_date(folders):
    stamps = [path.stat().st_mtime for path in folders]
    return datetime.datetime.fromtimestamp(max(stamps)).date().isoformat()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record the dnl bench's unit DNL and the model bench's parameters from sign-off runs.")
    parser.add_argument("runs", type=Path, nargs="+", help="a whole run's folder (build/signoff) or signoff sim --out folders")
    parser.add_argument("--commit", required=True, help="commit that the runs were made at")
    parser.add_argument("--output", type=Path, default=RECORD)
    arguments = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", arguments.commit):
        parser.error(f"commit {arguments.commit!r} is not a hash")

    try:
        seeds, corners = dnl_row()
        samples, models, used = [], [], []
        for corner in corners:
            for seed in range(1, seeds + 1):
                folder = find_once(arguments.runs, f"dnl/{corner}_sample_{seed}")
                samples.append(dnl_sample(folder, corner, seed))
                used.append(folder)
            folder = find_once(arguments.runs, f"model/{corner}")
            models.append(model_corner(folder, corner))
            used.append(folder)
    except (RecordError, BenchDataError, OSError) as error:
        print(f"dnl-record: {error}", file=sys.stderr)
        return 1

    record = {"generator": "scripts/dnl_record.py (make dnl-record)",
              "runs": [{"folder": shown(folder), "layout": layout(folder)} for folder in arguments.runs],
              "commit": arguments.commit, "date": run_date(used),
              "seeds": seeds, "corners": corners, "samples": samples, "models": models}
    arguments.output.write_text(json.dumps(record, indent=1) + "\n")
    for corner in corners:
        values = [(sample["sorted_lsb"], sample["unsorted_lsb"]) for sample in samples if sample["corner"] == corner]
        print(f"{corner}: sorted " + " ".join(f"{value[0]:.4f}" for value in values)
              + ", unsorted " + " ".join(f"{value[1]:.4f}" for value in values))
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
