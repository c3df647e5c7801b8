"""Command bench power: the step pattern, then the full-scale sine in one deck of the whole circuit, with the model held against the sine."""

import json
import re

import numpy as np

from ronsel import model
from ronsel.benches.common import Run, core_deck, supply
from ronsel.benches.dnl import cell_probes
from ronsel.benches.flow import RECORD, commit, read_record
from ronsel.benches.model import FULL_SCALE, MAPS, PERIOD, STEPS, dynamics_from_steps, read_steps
from ronsel.measure import WINDOW, period_means
from ronsel.spectrum import SINE_CYCLES, sine_codes
from ronsel.waves import BenchDataError, read_events, read_wave

STOP = 857e-9  # the last sample's period ends at about 855 ns

# This run ends every whole sign-off run, so it takes trtol 3. Against trtol 1 every step's area
# moved by 1.2 to 1.8 ps of about 1,400 ps, the residual harmonics by up to 0.65 dB, the power by
# 0.02%, and the run took 31 minutes against 44 (signoff sim at tt side by side, 2026-12-22).
TRTOL = 3
CELL_LINE = re.compile(r"(?m)^cell (\d+) (\S+)$")


def deck():
    """The control lines: every cell's current at the transient's operating point, then the waves."""
    halves, binary = cell_probes()
    lines = ["set wr_singlescale", "set wr_vecnames", "save outp outn clk vvdd#branch " + " ".join(probe for cell in halves + binary for probe in cell),
             f"tran 1n {STOP * 1e9:.0f}n"]
    for index, cell in enumerate(halves + binary):
        lines += ["let current = " + " + ".join(f"abs({probe}[0])" for probe in cell), f"echo cell {index} $&current"]
    lines.append("wrdata wave.txt v(outp) v(outn) v(clk) i(vvdd)")
    return "\n".join(lines)


def cell_currents(log):
    found = {int(index): float(value) for index, value in CELL_LINE.findall(log)}
    if sorted(found) != list(range(model.CELLS)):
        raise BenchDataError(f"the log gives the currents of {len(found)} cells, not {model.CELLS}")
    currents = np.array([found[index] for index in range(model.CELLS)])
    if not np.all(currents > 0):
        raise BenchDataError("a cell carries no current at the operating point")
    return currents


def full_scale_levels(wave, edges):
    """Settled output before and after the first full-scale step up."""
    for index in range(1, len(edges) - 1):
        if (edges[index - 1][1], edges[index][1]) == (0, 255):
            low, high = (wave.mean("v(outp)", at - WINDOW[0], at - WINDOW[1]) - wave.mean("v(outn)", at - WINDOW[0], at - WINDOW[1])
                         for at in (edges[index][0], edges[index + 1][0]))
            if not high > low:
                raise BenchDataError("code 255 does not sit above code 0")
            return low, high
    raise BenchDataError("the run holds no full-scale step up with a cycle after it")


def sine_edges(edges):
    """The driver's edges of the last run of the sine's 64 codes."""
    codes = sine_codes()
    found = [code for _, code, _ in edges]
    for start in range(len(found) - len(codes), -1, -1):
        if found[start:start + len(codes)] == codes:
            return edges[start:start + len(codes)]
    raise BenchDataError(f"the {len(codes)} codes of the sine are not found in order among the {len(edges)} edges")


def main():
    run = Run()
    log = run.simulate("core", core_deck({"bench": "power"}, deck(), dynamics=True, trtol=TRTOL))
    events = read_events(run.folder / "events.txt")
    wave = read_wave(run.folder / "wave.txt")
    half = supply(run.header) / 2
    record = sine_edges(events.edges)

    # POWER
    start = record[0][0]
    stop = start + len(record) * PERIOD
    # the supply source's current flows into its positive node, so the core draws -i(vvdd)
    core = -wave.mean("i(vvdd)", start, stop) * supply(run.header) * 1e3
    front_end, origin = read_record()

    # MODEL ON THE SAME DECK
    # Each code's static level lies on the line through the settled ends of the full-scale step, at the share of
    # the cell currents that the code turns on. The load is the one that gives that span from those currents.
    currents = cell_currents(log)
    differential = wave["v(outp)"] - wave["v(outn)"]
    areas = read_steps(wave.time, differential, wave["v(clk)"], half, events.edges)
    low, high = full_scale_levels(wave, events.edges)
    load = (high - low) / (2 * currents.sum())
    conductance = np.zeros(model.CELLS)
    dynamics, modelled = dynamics_from_steps(areas, currents, conductance, load)
    on = model.switching(MAPS["identity"])
    codes = np.array([code for _, code, _ in record])
    static = model.output_levels(currents, conductance, load, on)[0]
    static = static - static[0] + low
    measured = np.array([level for _, level in period_means(wave.time, differential, wave["v(clk)"], half, record, PERIOD)])
    comparison = model.residual_harmonics(codes, measured, static[codes], on, currents, conductance, load, dynamics, SINE_CYCLES)

    print(f"core_power_mw = {core:.4f}")
    print(f"front_end_power_mw = {front_end:.4f}")
    print(f"front end power from {RECORD.name}: {origin}")
    print(f"power_mw = {core + front_end:.4f}")
    for step in STEPS:
        print(f"step from {step[1]} to {step[2]}, {step[0]} map: area {areas[step] * 1e12:.2f} ps in the run, "
              f"{modelled[step] * 1e12:.2f} ps in the model")
    print(f"step_area_rise_ps = {areas[FULL_SCALE[0]] * 1e12:.2f}")
    print(f"step_area_fall_ps = {areas[FULL_SCALE[1]] * 1e12:.2f}")
    print(f"tail_crossing_ff = {dynamics.crossing[0] * 1e15:.2f}")
    print(f"tail_staying_ff = {dynamics.staying[0] * 1e15:.2f}")
    print(f"load_ohm = {load:.2f}")
    for order, run_dbc, model_dbc in zip(comparison.orders, comparison.run_dbc, comparison.model_dbc):
        print(f"residual_h{order}_run_dbc = {run_dbc:.2f}")
        print(f"residual_h{order}_model_dbc = {model_dbc:.2f}")
    # the larger of the two harmonics' differences in amplitude, model against transistors
    print(f"harmonic_error_db = {comparison.error_db:.3f}")

    (run.folder / "sine.json").write_text(json.dumps({
        "generated_by": f"ronsel/benches/power.py at commit {commit()}, corner {run.corner}",
        "codes": codes.tolist(), "measured_v": measured.tolist(), "static_v": static[codes].tolist(),
        "currents_a": currents.tolist(), "load_ohm": load,
        "steps_ps": [{"map": name, "from": first, "to": second, "run": areas[(name, first, second)] * 1e12}
                     for name, first, second in STEPS]}, indent=1))


if __name__ == "__main__":
    main()
