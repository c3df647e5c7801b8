"""Command bench model: block runs of the extracted array, oscillator, load and core at this corner, then paired mismatch draws."""

import json
import re
import time

import numpy as np

from ronsel import model
from ronsel.benches.common import Run, core_deck, oscillator_table, supply
from ronsel.measure import step_areas
from ronsel.sorting import HALF_UNITS, POSITIONS, identity_map
from ronsel.waves import BenchDataError, read_events, read_wave

DRAWS = 2000
DRAW_SEED = 8
MISMATCH_SEED = 11
COPIES = 6  # arrays in the mismatch deck, each with its own bias
TAIL = 0.75  # normal-mode tail voltage
TAIL_STEP = 0.1
IREF = 31.37e-6
TABLE_RATIOS = (0.8, 0.9, 1.0, 1.1, 1.2)  # wide enough for a half-unit a whole atom short
SINE_SAMPLES, SINE_CYCLES = 1024, 463  # 45.2 MHz
BAND_CYCLES = (51, 101, 255, SINE_CYCLES)  # about 5, 10, 25 and 45 MHz
LOW_CYCLES = 11  # 1.07 MHz, steps of at most one unit a sample

# STEP PATTERN
# Rising steps of half-units 0 to 15 and of 14 to 29 differ by tens of ps at any level, so each pair
# steps the same half-units at both ends of the range, and the driver changes the map halfway to do so.
MAPS = {"identity": identity_map(), "mirrored": [POSITIONS - 1 - half // 2 for half in range(HALF_UNITS)]}
FULL_SCALE = (("identity", 0, 255), ("identity", 255, 0))
# the same 16 half-units stepping one way at the low end and at the high end
MID_PAIRS = ((("identity", 0, 128), ("mirrored", 127, 255)),
             (("mirrored", 0, 128), ("identity", 127, 255)),
             (("identity", 128, 0), ("mirrored", 255, 127)),
             (("mirrored", 128, 0), ("identity", 255, 127)))
# in the order of the run, every identity step before the mirrored ones
STEPS = FULL_SCALE + tuple(sorted((step for pair in MID_PAIRS for step in pair), key=lambda step: step[0] != "identity"))
PERIOD = 10e-9
STEP_STOP = 205e-9  # the step pattern's end line is written at about 200 ns
NOISE_BAND = (1e3, 50e6)


# EXTRACTED ARRAY

def array_ports(netlist):
    """Ports of ronsel_array in order, across continuation lines."""
    match = re.search(r"(?im)^\.subckt\s+ronsel_array\s+(.*(?:\n\+.*)*)", netlist)
    if not match:
        raise BenchDataError("the netlist holds no subcircuit ronsel_array")
    return [word for word in match[1].replace("\n+", " ").split() if "=" not in word]


def cell_index(net):
    match = re.fullmatch(r"mid(b?)(\d+)", net.lower())
    if not match:
        return None
    return model.HALF_UNITS + int(match[2]) if match[1] else int(match[2])


def array_atoms(netlist):
    """(device name, cell) of every source atom in the extracted ronsel_array: gate on vbp, one end on a cell's mid net."""
    body = re.search(r"(?ims)^\.subckt\s+ronsel_array\b.*?^\.ends", netlist)
    if not body:
        raise BenchDataError("the netlist holds no subcircuit ronsel_array")
    atoms = []
    for line in body[0].split("\n"):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() != "sky130_fd_pr__pfet_01v8":
            continue
        if words[2].lower() != "vbp":
            continue
        cells = {cell_index(words[1]), cell_index(words[3])} - {None}
        if len(cells) == 1:
            atoms.append((words[0].lower(), cells.pop()))
    if not atoms:
        raise BenchDataError("ronsel_array holds no atom on vbp: the model needs the extracted array, not the schematic")
    return atoms


def tail_nodes(ports):
    """The array's tail ports in cell order, half-units 0 to 29, then b[0] to b[3]."""
    order = [f"t[{half}]" for half in range(model.HALF_UNITS)] + [f"b[{bit}]" for bit in range(4)]
    missing = [port for port in order if port not in ports]
    if missing:
        raise BenchDataError(f"ronsel_array has no ports {missing}")
    return order


def array_line(name, ports, vbp, vbc, tail_of):
    nodes = {"vdd": "vdd", "vbp": vbp, "vbc": vbc}
    return f"{name} " + " ".join(nodes.get(port) or tail_of(port) for port in ports) + " ronsel_array"


# HEADERS

def mismatch_header(run, header, name):
    text = header.read_text()
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?m)^\.option seed=\S+", f".option seed={MISMATCH_SEED}", text)
    if not switched or not seeded:
        raise BenchDataError(f"{header} has no mismatch switch or seed line to set")
    path = run.folder / name
    path.write_text(text)
    return path


# BLOCK RUNS

def nominal_cells(run, header, ports, name):
    """Each cell's current at the tail voltage and its output conductance, and the load resistance."""
    order = tail_nodes(ports)
    tail = {port: f"tail{index}" for index, port in enumerate(order)}
    lines = ["xbias vdd 0 iref vbp vbc ronsel_bias",
             array_line("xarray", ports, "vbp", "vbc", tail.get),
             *(f"vt{index} tail{index} tailbus 0" for index in range(len(order))),
             f"vtail tailbus 0 {TAIL}",
             "vvdd vdd 0 {vdd}",
             f"iiref iref 0 {IREF}",
             "xload outp outn 0 ronsel_load",
             "iloadp 0 outp 0.5m",
             "iloadn 0 outn 0.5m",
             ".options klu", ".control", "set num_threads=1", "op"]
    for step in ("low", "high"):
        for index in range(len(order)):
            lines += [f"let current = -i(vt{index})", f"echo {step}_{index} = $&current"]
        if step == "low":
            lines += ["let load = v(outp) / 0.5m", "echo load = $&load", f"alter vtail dc={TAIL + TAIL_STEP}", "op"]
    lines.append(".endc")
    log = run.simulate(name, "\n".join(lines), header)
    currents, conductance = [], []
    for index in range(len(order)):
        low, high = (re.search(rf"(?m)^{step}_{index} = (\S+)", log) for step in ("low", "high"))
        if not low or not high:
            raise BenchDataError(f"{name}: no current of cell {index}")
        low, high = abs(float(low[1])), abs(float(high[1]))
        currents.append(low)
        conductance.append(max((low - high) / TAIL_STEP, 0.0))
    load = re.search(r"(?m)^load = (\S+)", log)
    if not load:
        raise BenchDataError(f"{name}: no load resistance")
    return np.array(currents), np.array(conductance), float(load[1])


def atom_currents(run, header, ports, atoms, name):
    """Every atom's current (copies x atoms) in arrays that each draw their own mismatch."""
    lines = [".options klu", f"vtail tail 0 {TAIL}", "vvdd vdd 0 {vdd}"]
    for copy in range(COPIES):
        lines += [f"xbias{copy} vdd 0 iref{copy} vbp{copy} vbc{copy} ronsel_bias",
                  f"iiref{copy} iref{copy} 0 {IREF}",
                  array_line(f"xarray{copy}", ports, f"vbp{copy}", f"vbc{copy}", lambda port: "tail")]
    probes = [f"@m.xarray{copy}.{device}.msky130_fd_pr__pfet_01v8[id]" for copy in range(COPIES) for device, _ in atoms]
    lines += [".control", "set num_threads=1", "op", *(f"print {probe}" for probe in probes), ".endc"]
    log = run.simulate(name, "\n".join(lines), header)
    values = {}
    for match in re.finditer(r"(?m)^(@m\.\S+)\s*=\s*(\S+)", log):
        values[match[1].lower()] = abs(float(match[2]))
    missing = [probe for probe in probes if probe.lower() not in values]
    if missing:
        raise BenchDataError(f"{name}: {len(missing)} atom currents missing, the first {missing[0]}")
    return np.array([values[probe.lower()] for probe in probes]).reshape(COPIES, len(atoms))


def relative_errors(currents):
    """Each atom's error against the mean atom of its own copy, so that a copy's bias error drops out."""
    return currents / currents.mean(axis=1, keepdims=True) - 1


def read_steps(time, output, clock, level, edges):
    """Normalised area (s) of every step of the driver's step pattern, by (map, from, to)."""
    areas = step_areas(time, output, clock, level, edges, [step[1:] for step in STEPS], PERIOD)
    return dict(zip(STEPS, areas))


def step_shape(run):
    """The step pattern of the whole core at this corner."""
    control = "\n".join(["set wr_singlescale", "set wr_vecnames", "save outp outn clk", f"tran 1n {STEP_STOP * 1e9:.0f}n",
                         "wrdata step.txt v(outp) v(outn) v(clk)"])
    run.simulate("step", core_deck({"bench": "step"}, control, dynamics=True))
    events = read_events(run.folder / "events.txt")
    wave = read_wave(run.folder / "step.txt")
    return read_steps(wave.time, wave["v(outp)"] - wave["v(outn)"], wave["v(clk)"], supply(run.header) / 2, events.edges)


def dynamics_from_steps(areas, currents, conductance, load):
    """Step areas and the tail capacitances that the mid-code pairs give, and each step as the model then gives it."""
    on = {name: model.switching(positions) for name, positions in MAPS.items()}
    rise, fall = (areas[step] for step in FULL_SCALE)
    pairs = [tuple((on[name], first, second, areas[(name, first, second)]) for name, first, second in pair) for pair in MID_PAIRS]
    crossing, staying = model.fit_tail_charge(pairs, currents, conductance, load, rise, fall)
    dynamics = model.Dynamics(rise, fall, crossing, staying)
    modelled = {step: model.step_area(step[1], step[2], on[step[0]], currents, conductance, load, dynamics) for step in STEPS}
    return dynamics, modelled


def noise_rms(run, ports):
    """Differential output noise over the Nyquist band at mid-scale, from .noise of the sources and loads."""
    order = tail_nodes(ports)
    side = {port: ("outp" if index < model.HALF_UNITS // 2 else "outn") for index, port in enumerate(order)}
    lines = ["xbias vdd 0 iref vbp vbc ronsel_bias",
             array_line("xarray", ports, "vbp", "vbc", side.get),
             "xload outp outn 0 ronsel_load",
             "vvdd vdd 0 {vdd}",
             f"iiref iref 0 dc {IREF} ac 1",
             ".control", "set num_threads=1",
             f"noise v(outp,outn) iiref dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
             "setplot noise2", "print onoise_total", ".endc"]
    log = run.simulate("noise", "\n".join(lines))
    match = re.search(r"(?m)^onoise_total\s*=\s*(\S+)", log)
    if not match or not float(match[1]) > 0:
        raise BenchDataError("the noise run printed no positive onoise_total")
    return float(match[1])


# DEM MODE

def dem_records(sorted_maps, corner, conductance, load, dynamics, noise):
    """Each draw's records of the low tone and the tone near Nyquist, under its sorted map and the identity map, in both modes.

    One state sequence a tone and mode serves every draw, and each draw's noise is that of tone_spectrum.
    Yields (cycles, map, mode), the mean weight in LSB of the cells toggled a sample, and the records (draws x samples).
    """
    noise_records = model.noise_records(len(corner), SINE_SAMPLES, noise, DRAW_SEED)
    maps = {"sorted": sorted_maps, "unsorted": identity_map()}
    for cycles in (LOW_CYCLES, SINE_CYCLES):
        codes = model.coherent_sine(SINE_SAMPLES, cycles)
        sequences = {"normal": (model.thermometer(codes), None), "dem": model.dem_record(codes)}
        for mode, (units, before) in sequences.items():
            toggled = model.toggled_lsb(codes, units, before)
            for name, positions in maps.items():
                values = model.unit_values(codes, units, positions, corner, conductance, load, dynamics, before)
                yield (cycles, name, mode), toggled, values + noise_records


def dem_figures(sorted_maps, corner, conductance, load, dynamics, noise):
    """SFDR and SNDR that nine draws in ten meet or beat, by (cycles, map, mode), and the toggled weight by (cycles, mode)."""
    figures, toggled = {}, {}
    for key, weight, values in dem_records(sorted_maps, corner, conductance, load, dynamics, noise):
        toggled[(key[0], key[2])] = weight
        figures[key] = [model.nine_in_ten(draws, higher_is_better=True) for draws in model.record_figures(values, key[0])]
    return figures, toggled


# MAIN

def main():
    run = Run()
    netlist = run.netlist.read_text()
    ports = array_ports(netlist)
    atoms = array_atoms(netlist)
    cells = np.array([cell for _, cell in atoms])
    typical = run.typical_header()
    at_typical = run.corner == "tt"

    # The typical member is drawn in the same decks as the corner member, with the same seed and device order.
    nominal_tt, conductance, load = nominal_cells(run, typical, ports, "array_tt")
    errors_tt = relative_errors(atom_currents(run, mismatch_header(run, typical, "header_tt_mm.spice"), ports, atoms, "atoms_tt"))
    nominal_corner, errors_corner = nominal_tt, errors_tt
    if not at_typical:
        nominal_corner, conductance, load = nominal_cells(run, run.header, ports, "array_corner")
        errors_corner = relative_errors(atom_currents(run, mismatch_header(run, run.header, "header_mm.spice"), ports, atoms, "atoms_corner"))
    sigma_tt = float(errors_tt.std())
    slope = float(np.sum(errors_tt * errors_corner) / np.sum(errors_tt ** 2))
    residual = float((errors_corner - slope * errors_tt).std())

    oscillator = oscillator_table(run, typical, TABLE_RATIOS)
    areas = step_shape(run)
    dynamics, modelled = dynamics_from_steps(areas, nominal_corner, conductance, load)
    noise = noise_rms(run, ports)

    array = model.Array(cells, nominal_tt, nominal_corner, sigma_tt, slope, residual, conductance, load)
    result, _, corner = model.mismatch_run(array, oscillator, DRAWS, DRAW_SEED)

    # SPECTRA
    spectra = {}
    sfdr = {"unsorted": [], **{cycles: [] for cycles in BAND_CYCLES}}
    identity = model.switching(identity_map())
    for draw in range(DRAWS):
        seed = DRAW_SEED + draw
        sorted_on = model.switching(result.maps[draw])
        for cycles in BAND_CYCLES:
            analysed = model.tone_spectrum(cycles, sorted_on, corner[draw], conductance, load, dynamics, noise, seed, SINE_SAMPLES)
            sfdr[cycles].append(analysed.sfdr_dbc)
            if draw == 0 and cycles == SINE_CYCLES:
                spectra["sorted"] = analysed
        analysed = model.tone_spectrum(SINE_CYCLES, identity, corner[draw], conductance, load, dynamics, noise, seed, SINE_SAMPLES)
        sfdr["unsorted"].append(analysed.sfdr_dbc)
        if draw == 0:
            spectra["unsorted"] = analysed
    figures = {key: model.nine_in_ten(values, higher_is_better=True) for key, values in sfdr.items()}
    band_cycles = min(BAND_CYCLES, key=lambda cycles: figures[cycles])
    lsb = 2 * load * nominal_corner.sum() / 255

    # DEM MODE
    started = time.process_time()
    dem, toggled = dem_figures(np.array(result.maps), corner, conductance, load, dynamics, noise)
    dem_seconds = time.process_time() - started

    def tone_mhz(cycles):
        return cycles * model.SAMPLE_RATE / SINE_SAMPLES / 1e6

    print(f"atoms = {len(atoms)}")
    print(f"atom_sigma_pct = {100 * sigma_tt:.3f}")
    print(f"corner_slope = {slope:.4f}")
    print(f"corner_residual_pct = {100 * residual:.4f}")
    print(f"half_unit_conductance_ns = {1e9 * np.mean(conductance[:model.HALF_UNITS]):.4f}")
    print(f"load_ohm = {load:.2f}")
    for step in STEPS:
        print(f"step from {step[1]} to {step[2]}, {step[0]} map: area {areas[step] * 1e12:.2f} ps in the run, "
              f"{modelled[step] * 1e12:.2f} ps in the model")
    print(f"step_area_rise_ps = {dynamics.rise_area * 1e12:.2f}")
    print(f"step_area_fall_ps = {dynamics.fall_area * 1e12:.2f}")
    # effective capacitance on every tail, from the mid-code pairs
    print(f"tail_crossing_ff = {dynamics.crossing[0] * 1e15:.2f}")
    print(f"tail_staying_ff = {dynamics.staying[0] * 1e15:.2f}")
    print(f"osc_gain_tt = {oscillator.gain(IREF):.4f}")
    # estimate from .noise of the sources and loads, not a transient noise run
    print(f"noise_lsb = {noise / lsb:.5f}")
    print(f"inl_p90_sorted_lsb = {result.inl_p90_sorted:.4f}")
    print(f"inl_p90_unsorted_lsb = {result.inl_p90_unsorted:.4f}")
    # the SFDR that nine draws in ten meet or beat, from sample means, so without the hold's sinc
    for cycles in BAND_CYCLES[:-1]:
        print(f"sfdr_sorted_{tone_mhz(cycles):.0f}mhz_dbc = {figures[cycles]:.2f}")
    print(f"sfdr_sorted_dbc = {figures[SINE_CYCLES]:.2f}")
    print(f"sfdr_unsorted_dbc = {figures['unsorted']:.2f}")
    print(f"sfdr_band_sorted_dbc = {figures[band_cycles]:.2f}")
    print(f"sfdr_band_tone_mhz = {tone_mhz(band_cycles):.2f}")
    # DEM mode and normal mode beside it, each the figure that nine draws in ten meet or beat
    for (cycles, name, mode), (dem_sfdr, dem_sndr) in dem.items():
        print(f"sfdr_{name}_{tone_mhz(cycles):.0f}mhz_{mode}_dbc = {dem_sfdr:.2f}")
        print(f"sndr_{name}_{tone_mhz(cycles):.0f}mhz_{mode}_db = {dem_sndr:.2f}")
    for (cycles, mode), weight in toggled.items():
        print(f"toggled_{tone_mhz(cycles):.0f}mhz_{mode}_lsb = {weight:.2f}")
    print(f"DEM part: {DRAWS} draws in {dem_seconds:.1f} s of CPU, {model.BURN_IN_RECORDS} records of burn-in")

    (run.folder / "model.json").write_text(json.dumps({
        "corner": run.corner, "draws": DRAWS, "noise_lsb": noise / lsb, "atom_sigma_pct": 100 * sigma_tt,
        "step_area_rise_ps": dynamics.rise_area * 1e12, "step_area_fall_ps": dynamics.fall_area * 1e12,
        "tail_crossing_ff": dynamics.crossing[0] * 1e15, "tail_staying_ff": dynamics.staying[0] * 1e15,
        "steps_ps": [{"map": name, "from": first, "to": second, "run": areas[(name, first, second)] * 1e12,
                      "model": modelled[(name, first, second)] * 1e12} for name, first, second in STEPS],
        "inl_p90_sorted_lsb": result.inl_p90_sorted, "inl_p90_unsorted_lsb": result.inl_p90_unsorted,
        "sfdr_sorted_dbc": figures[SINE_CYCLES], "sfdr_unsorted_dbc": figures["unsorted"],
        "sfdr_band_sorted_dbc": figures[band_cycles], "sfdr_band_tone_hz": tone_mhz(band_cycles) * 1e6,
        "sfdr_sorted_by_tone": [{"tone_hz": tone_mhz(cycles) * 1e6, "sfdr_dbc": figures[cycles]} for cycles in BAND_CYCLES],
        "worst_inl_sorted_lsb": result.worst_inl_sorted.round(5).tolist(),
        "worst_inl_unsorted_lsb": result.worst_inl_unsorted.round(5).tolist(),
        "spectrum": {"draw": 1, "sorted_sfdr_dbc": spectra["sorted"].sfdr_dbc, "unsorted_sfdr_dbc": spectra["unsorted"].sfdr_dbc,
                     "frequency_hz": spectra["sorted"].frequency.tolist(),
                     "sorted_dbc": spectra["sorted"].level_dbc.round(3).tolist(),
                     "unsorted_dbc": spectra["unsorted"].level_dbc.round(3).tolist()},
        "tone_hz": tone_mhz(SINE_CYCLES) * 1e6, "sample_rate_hz": model.SAMPLE_RATE,
        "dem": {"burn_in_records": model.BURN_IN_RECORDS,
                "figures": [{"tone_hz": tone_mhz(cycles) * 1e6, "map": name, "mode": mode, "sfdr_dbc": dem_sfdr, "sndr_db": dem_sndr}
                            for (cycles, name, mode), (dem_sfdr, dem_sndr) in dem.items()],
                "toggled_lsb": [{"tone_hz": tone_mhz(cycles) * 1e6, "mode": mode, "per_sample": weight}
                                for (cycles, mode), weight in toggled.items()]}}))


if __name__ == "__main__":
    main()
