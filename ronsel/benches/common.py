"""Deck assembly for the command benches, which run ngspice themselves."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from ronsel.benches.osc import frequency
from ronsel.countpath import Oscillator
from ronsel.waves import BenchDataError, read_wave

ROOT = Path(__file__).resolve().parents[2]
NOMINAL_CURRENT = 31.37e-6
TABLE_RATIOS = (0.9, 1.0, 1.1)
# The core's 0 V senses: a cell's current from its tail, the counted current from the oscillator bus
BUS_CURRENT = "i(v.xcore.vbus)"
# leaf cells as make netlists them, for decks run outside signoff
CELLS = ("ronsel_array", "ronsel_bias", "ronsel_latch", "ronsel_latch_lsb1", "ronsel_latch_lsb2", "ronsel_latch_lsb4", "ronsel_osc", "ronsel_load")


class Run:
    """One corner and sample of a command bench, as signoff hands it over."""

    def __init__(self, folder=None, header=None, netlist=None, corner=None, seed=0):
        try:
            self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
            self.header = Path(header or os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
            self.corner = corner or os.environ["SIGNOFF_CORNER"]
            self.seed = int(seed or os.environ.get("SIGNOFF_SEED") or 0)
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: run this bench through signoff") from None
        vvp = ROOT / "build/cosim/ronsel_drive.vvp"
        if not vvp.is_file():
            raise SystemExit(f"{vvp} is missing: run make first")
        link = self.folder / "ronsel_drive.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(vvp)

    def typical_header(self):
        """The header of this sample at tt and 27 C, for what is measured once at the typical corner."""
        text = self.header.read_text()
        changes = [(r"parameters_fet_\w+\.spice", "parameters_fet_tt.spice"),
                   (r"parameters_res_\w+\.spice", "parameters_res_nom.spice"),
                   (r"parameters_cap_\w+\.spice", "parameters_cap_nom.spice"),
                   (r"corners/\w+\.spice", "corners/tt.spice"),
                   (r"corners/\w+/specialized_cells", "corners/tt/specialized_cells"),
                   (r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice", lambda match: f"rescap/res_typical__cap_typical{match[1] or ''}.spice"),
                   (r"(?m)^\.temp .*$", ".temp 27"),
                   (r"(?m)^\.param vdd=\S+", ".param vdd=1.8"),
                   (r"(?m)^\.param dvdd=\S+", ".param dvdd=1.8")]
        for pattern, replacement in changes:
            text, found = re.subn(pattern, replacement, text)
            if not found:
                raise BenchDataError(f"the header has no line that matches {pattern!r}, so its tt copy cannot be made")
        path = self.folder / "header_tt.spice"
        path.write_text(text)
        return path

    def subfolder(self, name):
        """A folder of its own below the run folder, for a deck that runs beside others, with the front end linked in."""
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        (folder / "ronsel_drive.vvp").unlink(missing_ok=True)
        (folder / "ronsel_drive.vvp").symlink_to(self.folder / "ronsel_drive.vvp")
        return folder

    def simulate(self, name, body, header=None, cwd=None):
        """Run one deck in the run folder, or in cwd below it; return its log. Any ngspice error fails the bench."""
        deck = Path(cwd or self.folder) / f"{name}.sp"
        cells = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        if not cells.is_file():
            raise BenchDataError(f"the kit's standard cells are not at {cells}; set PDK_ROOT")
        deck.write_text(f"* {name}\n.include {header or self.header}\n.include {self.netlist}\n.include {cells}\n{body}\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=cwd or self.folder, capture_output=True, text=True, env=startup_environment())
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        bad = [line for line in log.split("\n") if re.search(r"(?i)\berror\b|failed|singular|aborted", line) and "measure" not in line.lower()]
        if done.returncode or bad:
            raise BenchDataError(f"ngspice failed on {name}.sp: {(bad or ['exit ' + str(done.returncode)])[0]}")
        return log


def outside_run(folder, seed, corner="tt"):
    """A run outside signoff with mismatch on: the kit's models at the corner and the cells as make builds them (the array's schematic)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    models = subprocess.run(["sh", str(ROOT / "scripts/model_header.sh"), corner, "mm"], check=True, capture_output=True, text=True)
    header.write_text(models.stdout + f".option seed={seed}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / f"build/netlist/{cell}.spice").read_text() for cell in CELLS))
    return Run(folder, header, netlist, corner, seed)


def startup_environment():
    """The environment of an ngspice run: signoff's start-up file under signoff, the project's own outside it."""
    environment = dict(os.environ)
    environment.setdefault("SPICE_USERINIT_DIR", str(ROOT / "spice/startup"))
    return environment


def core_deck(plusargs, control, extra="", oscillator=False, dynamics=False, trtol=1):
    """The whole circuit with the front end, as the plain decks build it.

    Without the oscillator running, trtol stays at 7 in spite of the XSPICE devices, which
    cuts the time points to a third for the same settled levels. A running ring keeps 1,
    because the looser step locks it to clk. A deck that reads step shapes (dynamics) keeps
    trtol at 1 unless told otherwise and tightens reltol to 1e-4, because both looser
    settings move a step's area by 10 ps or more.
    """
    if trtol != 1 and not dynamics:
        raise ValueError("only a deck that reads step shapes takes its own trtol")
    arguments = " ".join(f'"+{key}:{value}"' for key, value in plusargs.items())
    loosened = f" xtrtol={trtol:g}" if trtol != 1 else ""
    options = f".options klu reltol=1e-4{loosened}" if dynamics else ".options klu" if oscillator else ".options klu xtrtol=7"
    return "\n".join([
        f'.model frontend d_cosim simulation="ivlng" sim_args=["./ronsel_drive.vvp" {arguments}] delay=300p',
        f".include {ROOT}/spice/ronsel_core.spice",
        f".include {ROOT}/benches/include/harness.spice",
        extra,
        options,
        ".control", "set num_threads=1", control, ".endc"])


def printed(log, name):
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not match:
        raise BenchDataError(f"the log holds no value of {name}")
    return float(match[1])


def tail_current(half):
    return f"i(v.xcore.vt{half})"


def binary_current(bit):
    return f"i(v.xcore.vb{bit})"


def half_unit_currents(run, header=None):
    """Each half-unit's current at the operating point of the whole circuit, from its tail."""
    probes = [tail_current(half) for half in range(30)]
    control = "op\n" + "\n".join(f"print {probe}" for probe in probes)
    log = run.simulate("currents", core_deck({"bench": "none"}, control), header)
    return [abs(printed(log, probe)) for probe in probes]


def supply(header):
    match = re.search(r"(?m)^\.param vdd=(\S+)", Path(header).read_text())
    if not match:
        raise BenchDataError(f"{header} sets no vdd")
    return float(match[1])


def oscillator_table(run, header=None, ratios=TABLE_RATIOS):
    """Oscillator frequency against bus current, from a transistor run of ronsel_osc."""
    half = supply(header or run.header) / 2
    lines = ["xosc vdd 0 bus vdd out ronsel_osc",
             "vsupply vdd 0 {vdd}",
             "* the current reaches the bus through a closed test switch, as from a cell",
             "xswitch bus vdd feed 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             "ibus vdd feed 31.37u",
             "xload out 0 0 vdd vdd sensed sky130_fd_sc_hd__buf_2",
             ".control", "set num_threads=1"]
    # A run at no less current than the first rings faster, so it stops 10 ns past the first run's
    # last measured edge. The stop goes through a shell variable, because each tran starts a new plot.
    for index, ratio in enumerate(ratios):
        stop = "$stop" if index and ratio >= ratios[0] else "1.2u"
        lines += [f"alter ibus dc={NOMINAL_CURRENT * ratio:.6e}",
                  f"tran 0.1n {stop}",
                  f"meas tran first_{index} when v(out)={half} rise=6",
                  f"meas tran last_{index} when v(out)={half} rise=36",
                  f"echo frequency_{index} = $&last_{index} $&first_{index}"]
        if not index:
            lines += ["let stop = last_0 + 10e-9", 'set stop = "$&stop"']
    lines.append(".endc")
    log = run.simulate("oscillator", "\n".join(lines), header)
    frequencies = []
    for index in range(len(ratios)):
        match = re.search(rf"(?m)^frequency_{index} = (\S+) (\S+)", log)
        if not match:
            raise BenchDataError(f"oscillator run {index} printed no edge times")
        frequencies.append(30 / (float(match[1]) - float(match[2])))
    return Oscillator(np.array(ratios) * NOMINAL_CURRENT, np.array(frequencies))
