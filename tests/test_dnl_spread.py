import functools
import importlib.util
import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ronsel import model
from ronsel.countpath import Oscillator
from ronsel.sorting import identity_map

ROOT = Path(__file__).resolve().parents[1]
RECORD = json.loads((ROOT / "tests/cases/dnl_record.json").read_text())
CORNERS = RECORD["corners"]
KINDS = ("sorted", "unsorted")
DRAWS = 2000
DRAW_SEED = 8
BAND = (5, 95)  # percentiles of the model's worst unit |DNL|
UNIT_TRANSITIONS = slice(15, 255, 16)  # 16k-1 to 16k, k = 1 to 15

specification = importlib.util.spec_from_file_location("dnl_record", ROOT / "scripts/dnl_record.py")
dnl_record = importlib.util.module_from_spec(specification)
specification.loader.exec_module(dnl_record)


# MODEL SIDE

def parameters(corner):
    return next(entry for entry in RECORD["models"] if entry["corner"] == corner)


@functools.lru_cache(maxsize=None)
def model_worst_dnl(corner, sigma_scale=1.0):
    """Worst |DNL| at the 15 unit transitions of each draw, with the map sorted on its typical member and without."""
    entry = parameters(corner)
    array = model.Array(cell_of_atom=entry["cell_of_atom"], nominal_tt=entry["nominal_tt"], nominal_corner=entry["nominal_corner"],
                        sigma_tt=entry["sigma_tt"] * sigma_scale, slope=entry["slope"], residual=entry["residual"],
                        conductance=entry["conductance"], load=entry["load"])
    oscillator = Oscillator(entry["oscillator_currents"], entry["oscillator_frequencies"])
    typical, corner_member = model.draw_cells(array, DRAWS, DRAW_SEED)
    phase_seeds = np.random.default_rng(DRAW_SEED + 1).integers(0, 2 ** 31, DRAWS)

    _, dnl = model.linearity(model.output_levels(corner_member, array.conductance, array.load, model.switching(identity_map())))
    unsorted = np.abs(dnl[:, UNIT_TRANSITIONS]).max(axis=1)

    sorted_worst = []
    for draw in range(DRAWS):
        positions = model.production_map(typical[draw, :model.HALF_UNITS], oscillator, int(phase_seeds[draw]), model.PRODUCTION_GATE_LOG2)
        _, dnl = model.linearity(model.output_levels(corner_member[draw], array.conductance, array.load, model.switching(positions)))
        sorted_worst.append(np.abs(dnl[0, UNIT_TRANSITIONS]).max())
    return {"sorted": np.array(sorted_worst), "unsorted": unsorted}


def band(corner, kind, sigma_scale=1.0):
    return tuple(np.percentile(model_worst_dnl(corner, sigma_scale)[kind], BAND))


def transistor_median(corner, kind):
    return float(np.median([sample[f"{kind}_lsb"] for sample in RECORD["samples"] if sample["corner"] == corner]))


def holds(corner, kind, sigma_scale=1.0):
    low, high = band(corner, kind, sigma_scale)
    return low <= transistor_median(corner, kind) <= high


# RECORD

def test_record_holds_every_seed_and_corner_of_the_dnl_rows():
    rows = {spec["name"]: spec for spec in tomllib.loads((ROOT / "signoff/ronsel.limits.toml").read_text())["spec"]}
    seeds, corners = rows["dnl_sorted"]["samples"], rows["dnl_sorted"]["corners"]
    assert RECORD["generator"].startswith("scripts/dnl_record.py")
    assert sorted((sample["corner"], sample["seed"]) for sample in RECORD["samples"]) == sorted(
        (corner, seed) for corner in corners for seed in range(1, seeds + 1))
    assert sorted(entry["corner"] for entry in RECORD["models"]) == sorted(corners)
    for sample in RECORD["samples"]:
        assert all(math.isfinite(sample[f"{kind}_lsb"]) and sample[f"{kind}_lsb"] >= 0 for kind in KINDS)


# MODEL AGAINST THE TRANSISTORS

# The six seeds of a corner are six draws of the transistors' mismatch, so their median is
# held against the model's 5 to 95% band of the same figure. With a model that is right the
# median leaves the band with a chance under 0.5%, since three of the six must then fall
# beyond one end. The three corners share their seeds, so they are not independent draws.
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("corner", CORNERS)
def test_model_band_holds_the_transistor_median(corner, kind):
    assert holds(corner, kind)


# The sorted band spans a factor of about seven, wide enough to hold the median with the
# sigma doubled, so a wrong sigma is caught by the unsorted figure.
@pytest.mark.parametrize("corner", CORNERS)
def test_doubled_atom_sigma_misses_the_transistors(corner):
    assert not holds(corner, "unsorted", sigma_scale=2.0)
    assert transistor_median(corner, "unsorted") < band(corner, "unsorted", sigma_scale=2.0)[0]


@pytest.mark.parametrize("corner", CORNERS)
def test_halved_atom_sigma_misses_the_transistors(corner):
    assert not holds(corner, "unsorted", sigma_scale=0.5)
    assert transistor_median(corner, "unsorted") > band(corner, "unsorted", sigma_scale=0.5)[1]


# MODEL-SIDE FIGURE

def test_one_half_unit_high_by_one_lsb_reads_one_lsb_of_unit_dnl():
    entry = dict(parameters("tt"))
    lsb = sum(entry["nominal_tt"]) / 255
    currents = np.array(entry["nominal_tt"])
    currents[5] += lsb
    levels = model.output_levels(currents, np.zeros(model.CELLS), entry["load"], model.switching(identity_map()))
    _, dnl = model.linearity(levels)
    worst = np.abs(dnl[:, UNIT_TRANSITIONS])
    assert worst.max() == pytest.approx(1.0, abs=0.05)
    assert int(worst.argmax()) == 2  # half-units 4 and 5 make the third unit


# RECORD SCRIPT

def write_run(top, skip=(), values=None):
    """A made-up run folder in signoff sim's layout, every value known."""
    spec = top / "spec"
    values = values or {}
    for corner in CORNERS:
        for seed in range(1, 7):
            if (corner, seed) in skip:
                continue
            folder = spec / "dnl" / f"{corner}_sample_{seed}"
            folder.mkdir(parents=True)
            sorted_value, unsorted_value = values.get((corner, seed), ("0.1000", "0.3000"))
            (folder / "command.log").write_text(f"map {'0' * 30}\nsorted_lsb = {sorted_value}\nunsorted_lsb = {unsorted_value}\n")
            (folder / "header.spice").write_text(f"* {corner} sample {seed}\n.option seed={seed} \n")
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        atoms = [cell for cell in range(model.CELLS) for _ in range(2)]
        netlist = [".subckt ronsel_array vdd vbp vbc"]
        netlist += [f"x{index} {'midb' + str(cell - 30) if cell >= 30 else 'mid' + str(cell)} vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1"
                    for index, cell in enumerate(atoms)]
        (folder / "cells.spice").write_text("\n".join(netlist + [".ends"]) + "\n")
        (folder / "command.log").write_text(f"atoms = {len(atoms)}\natom_sigma_pct = 2.000\ncorner_slope = 1.0500\n"
                                            "corner_residual_pct = 0.1000\nload_ohm = 250.00\n")
        for name in ("array_tt", "array_corner"):
            lines = [f"low_{index} = -3.1e-05\nhigh_{index} = -3.09e-05" for index in range(model.CELLS)]
            (folder / f"{name}.log").write_text("\n".join(lines) + "\nload = 250.001\n")
        (folder / "oscillator.log").write_text("\n".join(f"frequency_{index} = {1e-6 + 30 / (70e6 + 5e6 * index):.9e} 1e-06"
                                                         for index in range(5)) + "\n")
    return top


def test_record_script_reads_a_run_it_was_given(tmp_path):
    run = write_run(tmp_path / "run", values={("ss_cold", 4): ("0.1234", "0.4321")})
    output = tmp_path / "record.json"
    assert dnl_record.main([str(run), "--commit", "abcdef1", "--output", str(output)]) == 0
    record = json.loads(output.read_text())
    sample = next(sample for sample in record["samples"] if (sample["corner"], sample["seed"]) == ("ss_cold", 4))
    assert (sample["sorted_lsb"], sample["unsorted_lsb"]) == (0.1234, 0.4321)
    entry = record["models"][0]
    assert entry["sigma_tt"] == pytest.approx(0.02) and entry["residual"] == pytest.approx(0.001)
    assert entry["conductance"][0] == pytest.approx(1e-6)  # 0.1 uA over the 0.1 V tail step
    assert entry["oscillator_frequencies"][2] == pytest.approx(80e6)
    assert entry["cell_of_atom"][:4] == [0, 0, 1, 1]


def test_record_script_reads_a_whole_run_layout(tmp_path):
    run = write_run(tmp_path / "run" / "ronsel")
    output = tmp_path / "record.json"
    assert dnl_record.main([str(tmp_path / "run"), "--commit", "abcdef1", "--output", str(output)]) == 0


def test_record_script_fails_on_a_missing_seed(tmp_path, capsys):
    run = write_run(tmp_path / "run", skip={("ff_hot", 6)})
    assert dnl_record.main([str(run), "--commit", "abcdef1", "--output", str(tmp_path / "record.json")]) == 1
    assert "ff_hot_sample_6" in capsys.readouterr().err
    assert not (tmp_path / "record.json").exists()


def test_record_script_fails_on_a_garbled_figure(tmp_path, capsys):
    run = write_run(tmp_path / "run", values={("tt", 2): ("nan", "0.3000")})
    assert dnl_record.main([str(run), "--commit", "abcdef1", "--output", str(tmp_path / "record.json")]) == 1
    assert "sorted_lsb" in capsys.readouterr().err


def test_record_script_fails_on_a_sample_given_twice(tmp_path, capsys):
    first = write_run(tmp_path / "first")
    second = write_run(tmp_path / "second")
    assert dnl_record.main([str(first), str(second), "--commit", "abcdef1", "--output", str(tmp_path / "record.json")]) == 1
    assert "more than one run" in capsys.readouterr().err


def test_record_script_fails_on_another_seed(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    (run / "spec/dnl/tt_sample_3/header.spice").write_text("* tt sample 3\n.option seed=4\n")
    assert dnl_record.main([str(run), "--commit", "abcdef1", "--output", str(tmp_path / "record.json")]) == 1
    assert "seed 3" in capsys.readouterr().err
