"""Command bench flow: the front end through the kit's stock OpenROAD flow, with its violations, slack and power."""

import argparse
import datetime
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from ronsel.benches.icarus import kit_models
from ronsel.waves import BenchDataError

ROOT = Path(__file__).resolve().parents[2]
RECORD = ROOT / "doc/records/front_end_power.txt"
DESIGN = "sky130hd/ronsel_fe/base"
CORES = 2
RECORD_TOLERANCE = 0.10
TYPICAL_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
POWER_SOURCES = ("rtl/ronsel_fe.sv", "benches/hdl/ronsel_drive.sv", "benches/hdl/ronsel_fe_power.sv")

# Every count of the flow's own checks on the routed design, as its metrics name them
VIOLATIONS = {
    "5_2_route.json": ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"),
    "6_report.json": ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout", "finish__timing__drv__setup_violation_count",
                      "finish__timing__drv__hold_violation_count"),
}
SLACK = {"setup_slack_ns": "finish__timing__setup__ws", "hold_slack_ns": "finish__timing__hold__ws"}


def environment_folder(name, what):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise BenchDataError(f"{name} is not set to a folder, so {what} cannot be found")
    return Path(value)


def run(command, folder, log_name, env=None):
    """Run one step in the run folder with its output in a log of its own; a failed step stops the bench."""
    log = folder / log_name
    if not shutil.which(command[0]):
        raise BenchDataError(f"{command[0]} is not on PATH")
    with log.open("w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if done.returncode:
        tail = log.read_text().strip().split("\n")[-15:]
        raise BenchDataError(f"{command[0]} failed (exit {done.returncode}), see {log}:\n" + "\n".join(tail))
    return log.read_text()


# FLOW
def run_flow(folder):
    flow_home = environment_folder("FLOW_HOME", "the flow scripts")
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"NUM_CORES={CORES}", f"WORK_HOME={folder}"]
    run(command, folder, "flow.log")


def read_metrics(path):
    """One metrics file of the flow, which writes some keys once a corner; such a key reads as a list of its values."""
    def collect(pairs):
        metrics = {}
        for key, value in pairs:
            if key in metrics:
                value = (metrics[key] if isinstance(metrics[key], list) else [metrics[key]]) + [value]
            metrics[key] = value
        return metrics

    try:
        return json.loads(path.read_text(), object_pairs_hook=collect)
    except FileNotFoundError:
        raise BenchDataError(f"the flow wrote no {path.name} ({path})") from None
    except json.JSONDecodeError as error:
        raise BenchDataError(f"{path} cannot be read: {error}") from None


def metric(metrics, key, source, last=False):
    if key not in metrics:
        raise BenchDataError(f"{source} has no {key}")
    value = metrics[key]
    # The router writes its counts again after each antenna repair, and the last pass is the final layout.
    if last and isinstance(value, list):
        value = value[-1]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchDataError(f"{source}: {key} is {value!r}, not a number")
    return value


def flow_figures(logs):
    """Violations and worst slack at both corners, from the flow's metrics in its log folder."""
    violations = 0
    for name, keys in VIOLATIONS.items():
        metrics = read_metrics(logs / name)
        for key in keys:
            count = metric(metrics, key, name, last=True)
            if count < 0 or count != int(count):
                raise BenchDataError(f"{name}: {key} is {count}, not a count")
            violations += int(count)
    final = read_metrics(logs / "6_report.json")
    figures = {"violations": violations}
    for figure, key in SLACK.items():
        figures[figure] = metric(final, key, "6_report.json")
    return figures


# POWER
def simulate_activity(folder):
    """Icarus run of the front end on the power deck's sine; returns the VCD."""
    vvp = folder / "ronsel_fe_power.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), *kit_models()] + [str(ROOT / source) for source in POWER_SOURCES],
        folder, "iverilog.log")
    dump = folder / "ronsel_fe_power.vcd"
    dump.unlink(missing_ok=True)
    run(["vvp", "-n", str(vvp), "+bench:power", f"+dump:{dump}"], folder, "vvp.log")
    if not dump.is_file() or dump.stat().st_size == 0:
        raise BenchDataError(f"the Icarus run wrote no activity ({dump})")
    return dump


def read_power(text):
    """Total power in mW from report_power, whose figures are in watts."""
    totals = re.findall(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text)
    if len(totals) != 1:
        raise BenchDataError(f"the power report has {len(totals)} Total lines, expected one")
    try:
        watts = float(totals[0][3])
    except ValueError:
        raise BenchDataError(f"the power report's total {totals[0][3]!r} is not a number") from None
    if not watts > 0:
        raise BenchDataError(f"the power report's total is {watts} W")
    return watts * 1e3


def read_annotation(text):
    """Pins that the VCD annotated; a run that annotated none has no activity of its own."""
    found = re.search(r"Annotated (\d+) pin activities", text)
    if not found:
        raise BenchDataError("the power run did not say how many pins the VCD annotated")
    if int(found[1]) == 0:
        raise BenchDataError("the VCD annotated no pin of the routed design")
    return int(found[1])


def report_power(folder, dump):
    results = folder / "results" / DESIGN
    env = dict(os.environ, RESULTS_DIR=str(results), POWER_VCD=str(dump),
               TYPICAL_LIB=str(environment_folder("PDK_ROOT", "the kit") / TYPICAL_LIBERTY))
    text = run(["openroad", "-no_init", "-exit", str(ROOT / "flow/power.tcl")], folder, "power.log", env)
    read_annotation(text)
    return read_power(text)


# RECORD
def read_record(path=RECORD):
    """The committed front-end power and the line that says which run made it."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchDataError(f"the front end's power record {path} is missing: run make flow") from None
    values = re.findall(r"(?m)^power_mw = (\S+)$", text)
    origin = re.findall(r"(?m)^Generated by .*$", text)
    if len(values) != 1 or len(origin) != 1:
        raise BenchDataError(f"{path} must hold one power_mw line and one Generated line")
    try:
        power = float(values[0])
    except ValueError:
        raise BenchDataError(f"{path}: power_mw {values[0]!r} is not a number") from None
    if not power > 0:
        raise BenchDataError(f"{path}: power_mw is {power}")
    return power, origin[0]


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "an unknown commit"


def write_record(path, power, folder):
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    place = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    path.write_text(
        "Front end power at tt_025C_1v80, 27 C, 100 MS/s, normal mode with osc_clk idle\n"
        f"Generated by ronsel/benches/flow.py from the flow run in {place} of commit {commit()} on {today}.\n"
        "OpenROAD report_power on the routed design with its extracted parasitics, activity from an Icarus run\n"
        "of the power deck's full-scale sine (benches/hdl/ronsel_fe_power.sv).\n"
        "\n"
        f"power_mw = {power:.4f}\n")


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--record", type=Path, help="write the front end's power record here instead of checking against it")
    options = parser.parse_args(argv)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("flow: no --folder given and SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        run_flow(folder)
        figures = flow_figures(folder / "logs" / DESIGN)
        power = report_power(folder, simulate_activity(folder))
    except BenchDataError as error:
        raise SystemExit(f"flow: {error}") from None

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"power_mw = {power:.4f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")

    if options.record:
        write_record(options.record, power, folder)
        print(f"flow: wrote {options.record}")
        return
    try:
        recorded, origin = read_record()
    except BenchDataError as error:
        raise SystemExit(f"flow: {error}") from None
    if abs(power - recorded) > RECORD_TOLERANCE * recorded:
        raise SystemExit(f"flow: the front end draws {power:.4f} mW here, but the power row adds the recorded "
                         f"{recorded:.4f} mW ({origin}); run make flow to renew the record")


if __name__ == "__main__":
    sys.exit(main())
