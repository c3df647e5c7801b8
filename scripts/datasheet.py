#!/usr/bin/env python3

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ronsel import model  # noqa: E402
from ronsel.benches.settle import crossing  # noqa: E402
from ronsel.measure import level_by_code, settled_levels  # noqa: E402
from ronsel.spectrum import SINE_CYCLES, analyse, find_record, plot, sine_codes  # noqa: E402
from ronsel.waves import BenchDataError, read_events, read_wave  # noqa: E402

CONFIGURATIONS = ("ronsel", "ronsel_array", "ronsel_bias", "ronsel_latch")
OPTIONAL = {"model": "the model bench's records (spec/model/CORNER/model.json)",
            "agree": "the agreement bench's records (spec/agree/tt_sample_N/agree.json)"}
BENCH_VIEWS = {"model": "model", "logic": "RTL", "reset": "RTL", "flow": "front end's own layout"}
PLOT_SIZE = (6, 4)  # inches at 100 dpi
PLOT_BYTES = 100_000
SAMPLE_RATE = 100e6
LAYOUT_PLOTS = ("ronsel_array_layout.png", "ronsel_bias_layout.png", "ronsel_latch_layout.png")

MODEL_KEYS = ("corner", "draws", "noise_lsb", "atom_sigma_pct", "step_area_rise_ps", "step_area_fall_ps", "tail_crossing_ff",
              "tail_staying_ff",
              "inl_p90_sorted_lsb", "inl_p90_unsorted_lsb", "sfdr_sorted_dbc", "sfdr_unsorted_dbc", "sfdr_band_sorted_dbc",
              "sfdr_band_tone_hz", "worst_inl_sorted_lsb", "worst_inl_unsorted_lsb", "spectrum", "tone_hz", "sample_rate_hz")
AGREE_KEYS = ("seed", "codes", "model_sorted_lsb", "model_unsorted_lsb", "transistor_codes", "transistor_lsb",
              "model_lsb", "transitions", "dnl_error_lsb", "map")

CORE_PORTS = [
    ("vdd, vss", "supply", 1, "analog supply and ground"),
    ("iref", "in", 1, "reference current, 31.37 uA drawn out of the pin (one half-unit); the pin sits near 0.24 V at ss_cold "
     "(sleep benches by signoff sim on the change after ba441e8, design notes, \"Sleep mode\"), and the reference "
     "must hold its current down to that voltage, or the full scale falls and power-up is slower"),
    ("clk", "in", 1, "DAC clock, 100 MHz"),
    ("hu_d", "in", 30, "half-unit data from the front end"),
    ("lsb_d", "in", 4, "binary cell data from the front end"),
    ("tsel", "in", 30, "half-unit steered into the oscillator"),
    ("osc_en", "in", 1, "oscillator enable, also gates the latch clock off"),
    ("sleep", "in", 1, "stops the latch clock and turns the bias off, with every cell parked by tsel; the iref pin "
                       "opens, so the reference must tolerate its pin falling to vss"),
    ("osc_clk", "out", 1, "oscillator output"),
    ("outp, outn", "out", 1, "differential current output into the two 250 ohm loads"),
]

FRONT_END_PORTS = {
    "clk": "DAC clock, 100 MHz",
    "rst_n": "asynchronous reset, active low, released through a two-flop synchroniser",
    "sleep": "asynchronous, through a two-flop synchroniser: parks every cell and stops the front end's clock; "
             "the first sample converted after sleep falls is the one at the third rising edge of clk",
    "code": "sample, registered on the rising edge of clk",
    "dem_en": "dynamic element matching, registered with each sample; the same setup and hold as code",
    "map": "pair position (0 to 14) of each half-unit, half-unit h in bits 4h+3 to 4h; static: changed only "
           "while dem_en is low, because DEM mode reads it at its first sample",
    "test_en": "test mode, asynchronous: osc_en follows it two to three clk cycles later through a two-flop "
               "synchroniser, and tsel falls with it at once",
    "test_sel": "half-unit to count, 0 to 29; settled no later than the rise of test_start, so at least two clk "
                "cycles before the synchronised edge that captures it, and held until count_valid falls",
    "test_start": "asynchronous, at least two clk cycles high and two low: a rise starts one count and captures "
                  "test_sel and gate_log2 two to three clk cycles later, after a two-flop synchroniser; count_valid "
                  "falls then",
    "gate_log2": "gate of 2^G clk cycles, G = 6 + gate_log2; settled and held as test_sel",
    "osc_clk": "oscillator output, asynchronous to clk",
    "hu_d": "half-unit data, changes on the falling edge of clk",
    "lsb_d": "binary cell data, changes on the falling edge of clk",
    "tsel": "one-hot selection in test mode, all ones in sleep, else zero",
    "osc_en": "test_en registered on clk, enables the oscillator and gates the latch clock off; low in sleep",
    "count": "oscillator cycles in the gate, saturating at all ones",
    "count_valid": "count is stable and belongs to the last start",
    "map_error": "a position is not held by exactly two half-units, so the identity map is used",
    "core_sleep": "sleep after its synchroniser, to the core, which stops the latch clock and turns the bias off",
}

REGISTERS = [
    ("code_q", 8, "clk rising", "0", "the registered code"),
    ("hu_d, lsb_d", "30, 4", "clk falling", "0", "each half-unit's state, the registered unit count against its "
     "place or map position, and the registered LSBs"),
    ("place", "30 x 4", "clk rising, in DEM samples", "none", "each half-unit's place in the DEM list; a DEM sample "
     "after normal mode starts from the map's positions"),
    ("lfsr", 31, "clk rising, in DEM samples", "0x120000", "x^31 + x^28 + 1, 16 steps a DEM sample"),
    ("selection", 5, "clk rising, at a rise of test_start", "31", "captured test_sel, none selected while test_en is low"),
    ("gate_exponent", 5, "clk rising, at a rise of test_start", "6", "captured 6 + gate_log2"),
    ("osc_en", 1, "clk rising", "0", "test_en after its two-flop synchroniser, two to three cycles later"),
    ("counter", 18, "osc_clk rising", "0", "cycles counted in the gate, cleared at every start"),
    ("count, count_valid", "18, 1", "clk rising", "0", "presented count, or zero after the watchdog's 64 cycles"),
]


class DatasheetError(RuntimeError):
    """An input of the datasheet that is missing or cannot be read."""


# READERS
def need(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


def read_values(path):
    """Rows of a run's spec/values.csv as (row, corner, sample, value, unit)."""
    rows = []
    with open(need(path), newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the first line is not the header row,where,value,unit,netlist")
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        match = re.fullmatch(r"(\w+)(?: sample (\d+))?", fields[1]) if len(fields) == 5 else None
        try:
            value = float(fields[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or not fields[0] or not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: cannot read {','.join(fields)[:60]!r}")
        rows.append((fields[0], match[1], int(match[2] or 0), fields[2], fields[3]))
    return rows


def read_json(path, keys):
    try:
        record = json.loads(need(path).read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    missing = [key for key in keys if key not in record]
    if missing:
        raise DatasheetError(f"{path} has no {', '.join(missing)}")
    return record


def read_printed(path, names):
    """Figures a post script printed as 'name = number'; every name must be there."""
    text = need(path).read_text()
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{re.escape(name)} = (\S+)$", text)
        if not match:
            raise DatasheetError(f"{path} prints no {name}")
        found[name] = float(match[1])
    return found


def read_record(name, patterns):
    """A record of doc/records and one match of each whole-line pattern in it."""
    text = need(ROOT / "doc/records" / name).read_text()
    found = [re.search(rf"(?m)^{pattern}$", text) for pattern in patterns]
    missing = [pattern for pattern, match in zip(patterns, found) if not match]
    if missing:
        raise DatasheetError(f"doc/records/{name} has no line that matches {missing[0]!r}")
    return text, found


def power_up_section(run, source):
    """The bias's power-up time from the run's powerup row, and the samples lost on leaving test mode."""
    corners, _ = read_configuration("ronsel_bias")
    folder = run / "ronsel_bias"
    values = [(corner, value) for row, corner, _, value, _ in read_values(folder / "spec/values.csv") if row == "powerup"]
    times = dict(values)
    missing = [corner["name"] for corner in corners if corner["name"] not in times]
    if missing:
        raise DatasheetError(f"{folder}/spec/values.csv has no powerup figure at {', '.join(missing)}")
    if len(values) != len(times):
        raise DatasheetError(f"{folder}/spec/values.csv gives more than one powerup figure at a corner")
    extracted, _ = views(folder)
    bias = "drawn bias" if "ronsel_bias" in extracted else "bias schematic"
    array = "drawn array's gates" if "ronsel_array" in extracted else "gates of the array schematic"
    settled = ", ".join(f"{float(times[corner['name']]):.0f} ns at {corner['name']}" for corner in corners[:-1])
    settled += f" and {float(times[corners[-1]['name']]):.0f} ns at {corners[-1]['name']}"
    return [
        "- After the supply reaches its final value, the output current settles to 0.5 LSB of its final value "
        f"in {settled}. These are the figures of row powerup in configuration ronsel_bias of {source}, where the "
        f"{bias} powers up the {array} after a 10 ns supply ramp, and the full scale flows into one of the load's "
        "resistors (bias_powerup bench). Codes applied before then are not valid.",
        "- The first two samples after test mode are not valid, and the system must discard them. The latch clock "
        "is gated off in test mode and each cell keeps its state. osc_en falls on the third rising edge of clk "
        "after test_en falls, through the synchroniser, and the clock gate passes the edge after that, so the first "
        "two codes registered after test_en falls are not converted and the output holds its level from before "
        "test mode.",
    ]


def agreement_scope():
    """Which transitions CI compares, and the recorded comparison at every transition."""
    _, (worst, over, commit) = read_record("agree_all_codes.txt", (r"worst_error_lsb = (\S+)", r"transitions_over_0.15_lsb = (\d+)",
                                                                   r"# Written by .* at commit (\S+)\."))
    return [
        "The agreement bench in CI compares the model with the transistors at the 15 unit transitions (code 16k-1 "
        "to 16k) and at the 15 binary transitions of the first segment (codes 0 to 16), on three seeds at tt. "
        "`make agree-record` runs all 256 codes of seed 1 on transistors (array schematic) and compares all 255 "
        f"transitions: the worst difference is {float(worst[1]):.4f} LSB, and {int(over[1])} transitions are over "
        f"0.15 LSB (at commit {commit[1]}, doc/records/agree_all_codes.txt).",
    ]


def read_configuration(name):
    """Corners and rows of a sign-off configuration: the limits file that it includes, then its own rows."""
    configuration = tomllib.loads(need(ROOT / f"signoff/{name}.toml").read_text())
    limits = tomllib.loads(need(ROOT / configuration["include"]).read_text())
    return limits["corner"], limits["spec"] + configuration.get("spec", [])


def front_end_ports():
    """Direction and width of every port of the front end, as the RTL declares them."""
    text = need(ROOT / "rtl/ronsel_fe.sv").read_text()
    header = re.search(r"(?s)\bmodule\s+ronsel_fe\s*\((.*?)\);", text)
    if not header:
        raise DatasheetError("rtl/ronsel_fe.sv has no module ronsel_fe header that can be read")
    ports = re.findall(r"(?m)^\s*(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header[1])
    if not ports:
        raise DatasheetError("rtl/ronsel_fe.sv declares no ports that can be read")
    missing = [name for _, _, name in ports if name not in FRONT_END_PORTS]
    if missing:
        raise DatasheetError(f"rtl/ronsel_fe.sv has ports with no description here: {', '.join(missing)}")
    return [(name, direction[:-3] if direction == "output" else "in", int(msb or 0) + 1, FRONT_END_PORTS[name])
            for direction, msb, name in ports]


def views(folder):
    """Cells simulated from their extraction and from their schematic in one configuration's run."""
    netlists = folder / "netlists"
    if not netlists.is_dir():
        raise DatasheetError(f"{netlists} is missing, so the view of each cell is not known")
    extracted, schematic = [], []
    for path in sorted(netlists.glob("*.spice")):
        cell = path.name.removesuffix(".spice")
        if cell.startswith("sky130_"):
            continue
        if cell.endswith(".schematic"):
            schematic.append(cell.removesuffix(".schematic"))
        else:
            extracted.append(cell)
    if not extracted and not schematic:
        raise DatasheetError(f"{netlists} holds no netlist of a project cell")
    return extracted, schematic


# TABLES
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "none, printed"


def corner_text(values):
    if not values:
        return ""
    if len(values) == 1:
        return values[0][1]
    numbers = sorted(float(value) for _, value in values)
    if numbers[0] == numbers[-1]:
        return f"{numbers[0]:g} ({len(values)} seeds)"
    return f"{numbers[0]:g} to {numbers[-1]:g} ({len(values)} seeds)"


def cells_text(extracted, schematic):
    if not extracted:
        return "schematic " + ", ".join(schematic)
    text = "extracted " + ", ".join(extracted)
    return text + " with schematic " + ", ".join(schematic) if schematic else text


def view_text(spec, extracted, schematic):
    bench = spec["figure"].split(".")[0]
    if bench in BENCH_VIEWS:
        return BENCH_VIEWS[bench]
    if bench == "agree" or spec["figure"] == "power.harmonic_error_db":
        return "model against " + cells_text(extracted, schematic)
    return cells_text(extracted, schematic)


def misses(spec, values):
    """The (corner, value) of every figure that falls outside the row's limit."""
    low, high = spec.get("min"), spec.get("max")
    return [(corner, value) for corner, _, value in values
            if low is not None and float(value) < low or high is not None and float(value) > high]


def status_text(spec, items, values):
    item = items.get(spec["name"])
    if spec.get("stretch"):
        if not values:
            return "not measured"
        if spec.get("min") is None and spec.get("max") is None:
            return "printed"
        return "not met" if misses(spec, values) else "met"
    if item is None:
        raise DatasheetError(f"the run's report has no item for the row {spec['name']}")
    if item["status"] == "pass":
        return "met"
    if items.get(spec["name"] + "/schematic", {}).get("status") == "pass":
        return "met with schematic blocks, open until they are drawn"
    if not values:
        return "not measured, open"
    return "open" if "pending" in item else "failed"


def figures_section(run):
    lines = []
    for name in CONFIGURATIONS:
        folder = run / name
        corners, specs = read_configuration(name)
        names = [corner["name"] for corner in corners]
        values = read_values(folder / "spec/values.csv")
        known = {spec["name"] for spec in specs}
        stray = sorted({row for row, *_ in values} - known)
        if stray:
            raise DatasheetError(f"{folder}/spec/values.csv holds rows that no limit names: {', '.join(stray)}")
        report = json.loads(need(folder / "report.json").read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        extracted, schematic = views(folder)
        rows, open_rows = [], []
        for spec in specs:
            found = [(corner, sample, value) for row, corner, sample, value, _ in values if row == spec["name"]]
            cells = [corner_text([(sample, value) for corner, sample, value in found if corner == corner_name]) for corner_name in names]
            status = status_text(spec, items, found)
            if status.startswith("met") and not found:
                raise DatasheetError(f"{folder}/report.json passes the row {spec['name']}, but spec/values.csv has no figure for it")
            rows.append([spec["name"], limit_text(spec), *cells, spec.get("unit", ""), view_text(spec, extracted, schematic), status])
            if status == "not met":
                missed = ", ".join(f"{value} at {corner}" for corner, value in misses(spec, found))
                open_rows.append(f"- {spec['name']}: a stretch row, which gates nothing, is not met: {missed} against "
                                 f"{limit_text(spec)} {spec.get('unit', '')}".rstrip())
            elif status not in ("met", "printed"):
                reason = items.get(spec["name"], {}).get("pending", "a stretch row that no bench printed in this run" if not found else "missed")
                open_rows.append(f"- {spec['name']}: {reason}")
        lines += [f"### Configuration {name}", ""]
        marked = need(folder / "spec/table.md").read_text().count("on the schematic")
        if not schematic:
            if marked:
                raise DatasheetError(f"{folder}/spec/table.md marks {marked} {'row' if marked == 1 else 'rows'} \"on the schematic\", "
                                     "but every cell of the run has an extracted netlist")
            lines.append(f"Every cell is simulated from its extracted layout (capacitance only): {', '.join(extracted)}.")
        elif extracted:
            lines.append(f"Simulated from the extracted layout (capacitance only): {', '.join(extracted)}. "
                         f"Simulated from the schematic with estimated wire loads: {', '.join(schematic)}.")
            if marked:
                blocks = schematic[0] + " is" if len(schematic) == 1 else f"{', '.join(schematic[:-1])} and {schematic[-1]} are"
                lines[-1] += (f" signoff's own table (spec/table.md) marks {marked} {'row' if marked == 1 else 'rows'} "
                              f"\"on the schematic\" because {blocks} still simulated from the schematic. The other "
                              "cells in those rows ran from their extracted layouts.")
        else:
            lines.append(f"Every cell is simulated from its schematic: {', '.join(schematic)}.")
        lines += ["", table(["Row", "Limit", *names, "Unit", "View", "Status"], rows), ""]
        if open_rows:
            lines += ["The rows that are not met stand open with these reasons, as the run gives them:", "", *open_rows, ""]
    return lines


def characterisation_section(run):
    corners, _ = read_configuration("ronsel")
    names = [corner["name"] for corner in corners]
    spec = run / "ronsel/spec"
    settle = {corner: read_printed(spec / f"settle/{corner}/post.log", ("tree_ns", "latch_ns", "output_ns", "ck_fall_excursion_lsb"))
              for corner in names}
    osc = {corner: read_printed(spec / f"osc/{corner}/post.log", ("frequency_nominal_mhz", "clock_harmonic_clearance_pct"))
           for corner in names}
    rows = [
        ["clock tree, clk to ck", "ns", "settle", *[f"{settle[corner]['tree_ns']:g}" for corner in names]],
        ["latch, ck to switch gate", "ns", "settle", *[f"{settle[corner]['latch_ns']:g}" for corner in names]],
        ["output, switch gate to 0.5 LSB", "ns", "settle", *[f"{settle[corner]['output_ns']:g}" for corner in names]],
        ["largest excursion after ck falls", "LSB", "settle", *[f"{settle[corner]['ck_fall_excursion_lsb']:g}" for corner in names]],
        ["oscillator, nominal half-unit", "MHz", "osc", *[f"{osc[corner]['frequency_nominal_mhz']:g}" for corner in names]],
        ["oscillator, distance from clk/2 and clk/3", "%", "osc", *[f"{osc[corner]['clock_harmonic_clearance_pct']:g}" for corner in names]],
    ]
    latch = {corner: read_printed(run / f"ronsel_latch/spec/latch_crossing/{corner}/run.log", ("cross_outp_ns", "cross_outn_ns"))
               for corner in names}
    rows += [
        ["half-unit cell, mean ck to gate crossing, switching to outp", "ns", "latch_crossing", *[f"{latch[corner]['cross_outp_ns']:g}" for corner in names]],
        ["half-unit cell, mean ck to gate crossing, switching to outn", "ns", "latch_crossing", *[f"{latch[corner]['cross_outn_ns']:g}" for corner in names]],
    ]
    return [table(["Figure", "Unit", "Bench", *names], rows)]


# PLOTS
def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    check_size(path)


def check_size(path):
    if path.stat().st_size > PLOT_BYTES:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes, over {PLOT_BYTES}")


def supply(corners, name):
    for corner in corners:
        if corner["name"] == name:
            return corner["vdd"]
    raise DatasheetError(f"the configuration has no corner {name}")


def plot_settle(run, path):
    corners, _ = read_configuration("ronsel")
    figure, (whole, detail) = plt.subplots(1, 2, figsize=PLOT_SIZE)
    for corner in ("tt", "ss_cold", "ff_hot"):
        folder = run / f"ronsel/spec/settle/{corner}"
        events = read_events(need(folder / "events.txt"))
        wave = read_wave(need(folder / "wave.txt"))
        levels = level_by_code(settled_levels(wave, events.edges), [0, 255])
        lsb = (levels[255] - levels[0]) / 255
        steps = [time for (time, code, _), (_, previous, _) in zip(events.edges[1:], events.edges) if code == 255 and previous == 0]
        if not steps:
            raise DatasheetError(f"{folder}/events.txt holds no step from code 0 to 255")
        start = crossing(wave.time, wave["v(clk)"], supply(corners, corner) / 2, steps[0] - 2e-9, True)
        inside = (wave.time >= start - 1e-9) & (wave.time <= start + 9e-9)
        time = (wave.time[inside] - start) * 1e9
        output = (wave["v(outp)"][inside] - wave["v(outn)"][inside] - levels[0]) / lsb
        whole.plot(time, output, label=corner)
        detail.plot(time, output - 255, label=corner)
    for axes in (whole, detail):
        axes.set_xlabel("time from clk at the core (ns)")
        axes.grid(alpha=0.3)
    whole.set_ylabel("output (LSB above code 0)")
    whole.legend()
    detail.axhspan(-0.5, 0.5, color="green", alpha=0.15)
    detail.axvline(5, color="red", linewidth=1)
    detail.set_ylim(-3, 3)
    detail.set_ylabel("error from code 255 (LSB)")
    save(figure, path)


def plot_sine(run, path):
    folder = run / "ronsel/spec/power/tt"
    events = read_events(need(folder / "events.txt"))
    record = find_record(settled_levels(read_wave(need(folder / "wave.txt")), events.edges), sine_codes())
    result = analyse(record, SAMPLE_RATE, SINE_CYCLES)
    codes = analyse(np.array(sine_codes(), dtype=float), SAMPLE_RATE, SINE_CYCLES)
    plot(path, [("codes alone", codes, "o", "gray"), ("whole circuit", result, "x", "C0")])
    check_size(path)
    return result, codes


def model_records(run):
    corners, _ = read_configuration("ronsel")
    records = {}
    for corner in corners:
        path = run / f"ronsel/spec/model/{corner['name']}/model.json"
        record = read_json(path, MODEL_KEYS)
        for key in ("worst_inl_sorted_lsb", "worst_inl_unsorted_lsb"):
            if len(record[key]) != record["draws"] or not record["draws"]:
                raise DatasheetError(f"{path}: {key} holds {len(record[key])} values for {record['draws']} draws")
        spectrum = record["spectrum"]
        if not (len(spectrum.get("frequency_hz", [])) == len(spectrum.get("sorted_dbc", [])) == len(spectrum.get("unsorted_dbc", [])) > 0):
            raise DatasheetError(f"{path}: the spectrum's frequency_hz, sorted_dbc and unsorted_dbc differ in length or are missing")
        missing = [key for key in ("draw", "sorted_sfdr_dbc", "unsorted_sfdr_dbc") if key not in spectrum]
        if missing:
            raise DatasheetError(f"{path}: the spectrum has no {', '.join(missing)}")
        records[corner["name"]] = record
    return records


def plot_model_spectrum(record, path):
    spectrum = record["spectrum"]
    frequency = np.array(spectrum["frequency_hz"]) / 1e6
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    axes.plot(frequency, spectrum["unsorted_dbc"], color="gray", linewidth=0.6, label=f"identity map, SFDR {spectrum['unsorted_sfdr_dbc']:.1f} dBc")
    axes.plot(frequency, spectrum["sorted_dbc"], color="C0", linewidth=0.6, label=f"sorted map, SFDR {spectrum['sorted_sfdr_dbc']:.1f} dBc")
    axes.set_title(f"draw {spectrum['draw']} of {record['draws']}", fontsize=9)
    axes.set_ylim(-110, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, path)


def plot_inl_distribution(record, path):
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for key, label, color in (("unsorted", "identity map", "gray"), ("sorted", "sorted map", "C0")):
        worst = np.sort(np.abs(record[f"worst_inl_{key}_lsb"]))
        axes.step(worst, np.arange(1, len(worst) + 1) / len(worst), where="post", color=color,
                  label=f"{label}, p90 {record[f'inl_p90_{key}_lsb']:.3f} LSB")
    axes.axhline(0.9, color="black", linewidth=0.8, linestyle=":")
    axes.axvline(0.5, color="red", linewidth=1)
    axes.set_xlabel("worst |INL| of a draw (LSB)")
    axes.set_ylabel("share of draws")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right")
    save(figure, path)


def agree_record(run):
    _, specs = read_configuration("ronsel")
    samples = next(spec for spec in specs if spec["name"] == "model_agreement").get("samples", 1)
    records = [read_json(run / f"ronsel/spec/agree/tt_sample_{sample}/agree.json", AGREE_KEYS) for sample in range(1, samples + 1)]
    for sample, record in enumerate(records, start=1):
        for key in ("model_sorted_lsb", "model_unsorted_lsb"):
            if len(record[key]) != 256:
                raise DatasheetError(f"agree tt_sample_{sample}: {key} holds {len(record[key])} levels, not 256")
    return records


def linearity(levels):
    """DNL and INL in LSB of the model's 256 levels, against the model's own endpoint line."""
    try:
        inl, dnl = model.linearity(np.asarray(levels, dtype=float))
    except model.ModelError:
        raise DatasheetError("the model's output does not rise from code 0 to code 255") from None
    return dnl[0], inl[0]


def plot_linearity(record, path):
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, sharex=True, figsize=PLOT_SIZE)
    for key, label, color in (("unsorted", "identity map", "gray"), ("sorted", "sorted map", "C0")):
        dnl, inl = linearity(record[f"model_{key}_lsb"])
        dnl_axes.plot(np.arange(1, 256), dnl, color=color, linewidth=0.8, label=label)
        inl_axes.plot(np.arange(256), inl, color=color, linewidth=0.8, label=label)
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    for axes in (dnl_axes, inl_axes):
        axes.grid(alpha=0.3)
    dnl_axes.legend(fontsize="small")
    save(figure, path)


# DOCUMENT
def document(run, commit, date, output, leave_out):
    plots = output / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    for name in LAYOUT_PLOTS:
        need(ROOT / "doc" / name)
    source = f"the sign-off run of commit {commit} on {date}"
    figures = figures_section(run)
    characterisation = characterisation_section(run)
    plot_settle(run, plots / "settle.png")
    sine, codes = plot_sine(run, plots / "sine_spectrum.png")
    models = None if "model" in leave_out else model_records(run)
    agreements = None if "agree" in leave_out else agree_record(run)
    corners, _ = read_configuration("ronsel")

    text = [
        "# Ronsel datasheet",
        "",
        f"This file is generated by `scripts/datasheet.py` from {source}. Every figure and plot below comes "
        "from that run unless it names another. Edit the generator, not this file.",
        "",
        "## Description",
        "",
        "Ronsel is an 8-bit, 100 MS/s current-steering transmit DAC on SKY130. A full scale of 1 mA is steered "
        "between two 250 ohm res_high_po loads, for a differential swing of 0.5 Vpp at tt. The full-scale current "
        "holds at every corner, so the swing follows the spread of the res_high_po loads. The four MSBs drive 15 "
        "thermometer units, each a pair of half-unit sources of 8 LSB, and the four LSBs drive binary cells of "
        "1, 2, 4 and 8 LSB.",
        "",
        "The half-units are sorted in production without a comparator or an ADC. A test mode steers one "
        "half-unit at a time into a current-starved ring oscillator, the front end counts the oscillator over a "
        "fixed gate, and a Python procedure (three-stage current sorting) pairs and orders the half-units so that "
        "their errors cancel. The map is written once to static pins, at 27 C on the typical corner, and is used "
        "unchanged at every corner.",
        "",
        "## Block diagram",
        "",
        "```",
        "  iref --> bias -- vbp, vbc --> source array -- 34 tails --> 34 latch + switch cells --> outp, outn --> 2 x 250 ohm",
        "                                                                  ^        | osc bus (test mode)",
        "  clk --> clock gate (off in test mode) --> kit clock buffers ----+        v",
        "  code, map, test --> front end -- hu_d, lsb_d, tsel --> cells      ring oscillator -- osc_clk --> front end --> count",
        "```",
        "",
        "## Pins",
        "",
        "The analog core (ronsel_core):",
        "",
        table(["Pin", "Direction", "Width", "Function"], CORE_PORTS),
        "",
        "The front end (ronsel_fe), which drives the core:",
        "",
        table(["Pin", "Direction", "Width", "Function"], front_end_ports()),
        "",
        "## Registers",
        "",
        "The front end has no register bus. Its state is held in these registers:",
        "",
        table(["Register", "Width", "Loaded on", "Reset", "Contents"], REGISTERS),
        "",
        "A code registered on a rising edge of clk reaches hu_d and lsb_d on the falling edge that follows, and "
        "the cells take it on the next rising edge of ck, so the output follows the code by one clock cycle.",
        "",
        "## Modes",
        "",
        "DEM mode (dem_en high, sample by sample): only the units that a code step needs switch. The units stand "
        "in a list whose first n entries are on; a rise of k takes the units off as candidates in their list "
        "order, a fall the units on, the candidates are turned round to start from a drawn rank r = (x m) >> 16 "
        "(x 16 bits of a 31-bit LFSR, m the number of candidates), and a rise switches on the first k of them, "
        "a fall the last k. The count of units on always equals the code's thermometer value, the binary cells "
        "are untouched, and the latency is that of normal mode. A DEM sample after normal mode starts from the "
        "map's positions, so the map is changed only while dem_en is low. DEM raises the SFDR of a die that was "
        "never sorted and does not help a sorted one (design notes, \"DEM mode in the model\").",
        "",
        "Sleep (sleep high): after two rising edges of clk the front end raises core_sleep, parks every cell "
        "(tsel all ones) and holds osc_en low, and from the fourth it stops its own clock. The core stops the "
        "latch clock and turns the bias off; its current in sleep is the sleep_current row and the clock gate's "
        "the sleep_clock_current row. The iref pin opens, so the reference must tolerate its pin falling to vss. "
        "To leave sleep: keep the reference sinking its current and clk running, and lower sleep. core_sleep "
        "falls at the second rising edge of clk, the code at the third rising edge is the first one converted, "
        "and the output is within 0.5 LSB of full scale within the wakeup row's time after core_sleep falls (at ss_cold, the slowest "
        "corner for it); codes before that are not converted accurately.",
        "",
        "## Operating conditions",
        "",
        "The supply runs from 1.62 to 1.98 V and the temperature from -40 to 125 C. Every row is judged at "
        "these corners:",
        "",
        table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
              [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", corner.get("res", "typical")]
               for corner in corners]),
        "",
        "The benches drive clk at 100 MHz through a kit clkbuf_4, draw 31.37 uA out of iref from an ideal sink and load "
        "each output with 1 pF. Settle is timed from the 50 % point of clk at the core's pin, and a slower clk edge "
        "adds to it.",
        "",
        "## Figures",
        "",
        f"The figures below are taken from spec/values.csv of {source}. A row with mismatch gives the range "
        "over its seeds, and the view names what each figure comes from.",
        "",
        *figures,
        "Further figures printed by the same benches:",
        "",
        *characterisation,
        "",
        "## Power-up and test mode",
        "",
        *power_up_section(run, source),
        "",
        "## Production test",
        "",
        "Each half-unit is counted once at 27 C and 1.8 V, on a die of any process. The ring's frequency follows "
        "the die's process and MIM capacitors, so the tester first picks a count clock from 100, 90 and 80 MHz that "
        "leaves the ring at least 4% from every ratio p/q of it with q up to 4:",
        "",
        "1. Release rst_n with clk at 100 MHz, and assert test_en. osc_en follows two to three cycles later, starting the "
        "oscillator and stopping the latch clock.",
        "2. Set test_sel to 0 and gate_log2 to 0 (a gate of 2^6 cycles), and raise test_start for two cycles. "
        "count_valid falls, the gate opens 16 cycles later, and count_valid rises with count a few cycles after "
        "the gate closes.",
        "3. Run `python3 -m ronsel.countclock COUNT` on that coarse count. It prints the count clock in MHz. A count "
        "under 9 or over 62 (a ring outside 15 to 96 MHz) is refused with exit status 2, and the die fails.",
        "4. Between counts (count_valid high), change clk to the count clock.",
        "5. For each half-unit from 0 to 29, set test_sel to it and gate_log2 to 8 (a gate of 2^14 cycles of the "
        "count clock), and raise test_start for two cycles. count_valid rises with count as in step 2. A count of "
        "zero means that the watchdog ended it.",
        "6. Write the 30 counts to a file, half-unit 0 first, one a line, and run "
        "`python3 -m ronsel.sorting COUNTS`, which prints the 120-bit map word in hex.",
        "7. Return clk to 100 MHz, drive the map pins with that word (half-unit h in bits 4h+3 to 4h) and check "
        "that map_error is low.",
        "8. Release test_en. The first two samples after that are not valid.",
        "",
        "A count at a gate of 2^14 takes 2^14 + 16 cycles and a few more for the synchronisers, 164 us at 100 MHz "
        "and 205 us at 80 MHz, so the 30 counts take 5 to 6 ms.",
        "",
        "## Plots",
        "",
        f"Full-scale step from code 0 to 255 at each corner, settle bench of {source}. The band is 0.5 LSB and "
        "the line the 5 ns limit.",
        "",
        "![Full-scale step](plots/settle.png)",
        "",
        f"Spectrum of the power bench's full-scale sine (29 periods in 64 samples, {sine.tone_hz / 1e6:.2f} MHz), "
        f"taken from the settled level of each sample of the whole circuit at tt with the identity map, {source}. "
        f"The record is coherent and is taken without a window. Its SFDR of {sine.sfdr_dbc:.2f} dBc sits at the "
        f"{codes.sfdr_dbc:.2f} dBc of the 64 codes alone, so this record shows the quantisation of a short sine and "
        "cannot show the converter's own SFDR.",
        "",
        "![Sine spectrum](plots/sine_spectrum.png)",
        "",
        "The source array as drawn, from `make layout-plot`:",
        "",
        "![Source array layout](ronsel_array_layout.png)",
        "",
        "The bias as drawn, with its reference half-unit in the array's atom pitch and its two decoupling capacitors "
        "over the devices:",
        "",
        "![Bias layout](ronsel_bias_layout.png)",
        "",
        "The half-unit switch cell as drawn, 24 by 37 um, with the switch pair at the top by the tail pin:",
        "",
        "![Half-unit switch cell layout](ronsel_latch_layout.png)",
        "",
    ]

    if models is not None:
        spectrum_corner = min(models, key=lambda name: models[name]["sfdr_sorted_dbc"])
        inl_corner = max(models, key=lambda name: models[name]["inl_p90_sorted_lsb"])
        plot_model_spectrum(models[spectrum_corner], plots / "model_spectrum.png")
        plot_inl_distribution(models[inl_corner], plots / "inl_p90.png")
        text += [
            f"Spectrum of the model near Nyquist ({models[spectrum_corner]['tone_hz'] / 1e6:.2f} MHz tone) at "
            f"{spectrum_corner}, the corner with the lowest sorted SFDR, model bench of {source}.",
            "",
            "![Model spectrum](plots/model_spectrum.png)",
            "",
            f"Worst |INL| of each of the {models[inl_corner]['draws']} mismatch draws of the model at {inl_corner}, "
            f"the corner with the highest sorted 90th percentile, model bench of {source}. The line is the 0.5 LSB "
            "limit of the 90th percentile.",
            "",
            "![INL distribution](plots/inl_p90.png)",
            "",
            "The model draws each atom's error with the sigma of the extracted array's atoms at tt "
            f"({next(iter(models.values()))['atom_sigma_pct']:.2f}%, from six mismatched copies of the array), and "
            "the corner member of each atom from the same draw. It sorts each draw on its typical member through the "
            "count path and takes INL on its corner member. "
            "Its dynamic error is the area between the full-scale step of the whole core and an ideal step, rising "
            "and falling (" + ", ".join(f"{models[name]['step_area_rise_ps']:.0f} and {models[name]['step_area_fall_ps']:.0f} ps "
                                          f"at {name}" for name in models) + "), and the charge that each tail takes as it "
            "follows the output that its cell feeds. Two effective capacitances on every tail, one for a cell that "
            "crosses to the other output and one for a cell that stays, stand for that charge. They are fitted to "
            "pairs of mid-code steps of the same half-units at the two ends of the range in the same run (" +
            ", ".join(f"{models[name]['tail_crossing_ff']:.1f} and {models[name]['tail_staying_ff']:.1f} fF at {name}"
                      for name in models) + "). Its noise is an "
            "estimate from `.noise` of the sources and loads over 1 kHz to 50 MHz at mid-scale (" +
            ", ".join(f"{models[name]['noise_lsb']:.4f} LSB rms at {name}" for name in models) + "), added as white "
            "noise to each sample, because ngspice has no periodic noise analysis.",
            "",
            "The SFDR figures are the value that nine draws in ten meet or beat. They are taken from the mean of each "
            "sample period, so they leave out the sinc of the zero-order hold. The stretch row's tone is "
            f"{models[spectrum_corner]['tone_hz'] / 1e6:.1f} MHz, and the model also converts tones near 5, 10 and 25 MHz, "
            "because the tails' charge peaks away from Nyquist. The worst sorted SFDR over the four tones is " +
            ", ".join(f"{models[name]['sfdr_band_sorted_dbc']:.1f} dBc at {name} ({models[name]['sfdr_band_tone_hz'] / 1e6:.1f} MHz)"
                      for name in models) + ".",
            "",
        ]
    if agreements is not None:
        record = agreements[0]
        plot_linearity(record, plots / "linearity.png")
        text += [
            f"DNL and INL of the model at every code for seed {record['seed']} at tt, sorted with map "
            f"{record['map']} and unsorted, agreement bench of {source}. On that seed the model's DNL is within "
            f"{max(abs(value) for value in record['dnl_error_lsb']):.3f} LSB of the transistors' at the "
            f"{len(record['transitions'])} transitions run on transistors.",
            "",
            "![DNL and INL](plots/linearity.png)",
            "",
            *agreement_scope(),
            "",
        ]
    if leave_out:
        text += ["## Left out", "", "These inputs were left out of this datasheet when it was generated, so the plots "
                 "that they give are missing:", ""]
        text += [f"- {OPTIONAL[part]}" for part in sorted(leave_out)]
        text.append("")

    (output / "datasheet.md").write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from a sign-off run.")
    parser.add_argument("run", type=Path, help="folder that holds the run's " + ", ".join(f"{name}/" for name in CONFIGURATIONS))
    parser.add_argument("--commit", required=True, help="commit of the run")
    parser.add_argument("--date", required=True, help="date of the run, YYYY-MM-DD")
    parser.add_argument("--output", type=Path, default=ROOT / "doc", help="folder for datasheet.md and plots/")
    parser.add_argument("--leave-out", action="append", default=[], choices=sorted(OPTIONAL),
                        help="write the datasheet without this bench's records, and say so in it")
    arguments = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", arguments.commit):
        parser.error(f"commit {arguments.commit!r} is not a hash")
    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", arguments.date):
        parser.error(f"date {arguments.date!r} is not YYYY-MM-DD")
    for name in CONFIGURATIONS:
        if not (arguments.run / name).is_dir():
            parser.error(f"{arguments.run / name} is missing")
    try:
        document(arguments.run, arguments.commit, arguments.date, arguments.output, set(arguments.leave_out))
    except (DatasheetError, BenchDataError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
