"""Behavioural model of the converter: atom errors, cell currents, output impedance, count path, map, DEM selection, dynamic error and noise.

The static part follows Wikner and Tan, "Modeling of CMOS digital-to-analog converters
for telecommunication", section III: every cell is a current source with a finite output
conductance, so the current that reaches a load falls as the load voltage rises, and the
error depends on how many cells are on.
"""

import dataclasses

import numpy as np

from ronsel import spectrum
from ronsel.countclock import production_counts
from ronsel.sorting import HALF_UNITS, POSITIONS, identity_map, sort_half_units

CELLS = HALF_UNITS + 4  # 30 half-units, then binary cells of 1, 2, 4 and 8 LSB
CODES = 256
SAMPLE_RATE = 100e6
PRODUCTION_GATE_LOG2 = 8  # gate of 2^14 cycles


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Array:
    """What the block runs give at one corner, with the typical member beside it.

    cell_of_atom: the cell (0 to 33) that each drawn atom feeds, read from the extracted netlist
    nominal_tt, nominal_corner: each cell's current without mismatch (A)
    sigma_tt: relative current sigma of one atom at tt
    slope, residual: the corner member's atom error is slope * typical error + residual * N(0, 1)
    conductance: each cell's output conductance at the corner (S)
    load: each load resistor at the corner (ohm)
    """
    cell_of_atom: np.ndarray
    nominal_tt: np.ndarray
    nominal_corner: np.ndarray
    sigma_tt: float
    slope: float
    residual: float
    conductance: np.ndarray
    load: float

    def __post_init__(self):
        self.cell_of_atom = np.asarray(self.cell_of_atom, dtype=int)
        for name in ("nominal_tt", "nominal_corner", "conductance"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (CELLS,) or not np.all(np.isfinite(values)):
                raise ModelError(f"{name} needs {CELLS} finite values, one a cell")
            setattr(self, name, values)
        if np.any(self.nominal_tt <= 0) or np.any(self.nominal_corner <= 0):
            raise ModelError("every cell must carry a positive nominal current")
        if np.any(self.conductance < 0):
            raise ModelError("an output conductance is negative")
        if self.cell_of_atom.ndim != 1 or np.any(self.cell_of_atom < 0) or np.any(self.cell_of_atom >= CELLS):
            raise ModelError("every atom must feed a cell from 0 to 33")
        missing = sorted(set(range(CELLS)) - set(self.cell_of_atom.tolist()))
        if missing:
            raise ModelError(f"cells {missing} have no atom")
        if not (self.sigma_tt > 0 and self.residual >= 0 and self.slope > 0 and self.load > 0):
            raise ModelError("sigma, slope and load must be positive, and the residual not negative")

    @property
    def atoms_per_cell(self):
        return np.bincount(self.cell_of_atom, minlength=CELLS)


# ATOMS AND CELLS

def draw_cells(array, draws, seed):
    """Paired cell currents (draws x 34) at tt and at the corner, from one set of atom draws.

    Each cell is its nominal current times the mean relative error of its own atoms, so a
    cell drawn with too few atoms keeps the shortfall in its nominal current.
    """
    rng = np.random.default_rng(seed)
    typical_error = array.sigma_tt * rng.standard_normal((draws, len(array.cell_of_atom)))
    corner_error = array.slope * typical_error + array.residual * rng.standard_normal(typical_error.shape)
    per_cell = array.atoms_per_cell

    def cells(errors, nominal):
        summed = np.zeros((draws, CELLS))
        np.add.at(summed.T, array.cell_of_atom, errors.T)
        return nominal * (1 + summed / per_cell)

    return cells(typical_error, array.nominal_tt), cells(corner_error, array.nominal_corner)


# DECODE

def switching(positions):
    """On-matrix (256 x 34): 1 where a cell steers into outp at a code, half-unit h by thermometer bit positions[h]."""
    positions = np.asarray(positions, dtype=int)
    if positions.shape != (HALF_UNITS,) or sorted(positions.tolist()) != sorted(list(range(POSITIONS)) * 2):
        raise ModelError("a map gives each of the 15 positions to exactly two half-units")
    code = np.arange(CODES)[:, None]
    halves = (code >> 4) > positions[None, :]
    binary = (code & 15) >> np.arange(4)[None, :] & 1
    return np.concatenate([halves, binary.astype(bool)], axis=1).astype(float)


# UNIT SELECTION

LFSR_RESET = 1
LFSR_MASK = (1 << 31) - 1
DRAW_BITS = 16
BURN_IN_RECORDS = 2  # the words just after reset are near zero (0, 18, 0, 260), so the first draws take rank 0


def lfsr_step(state):
    """One step of the 31-bit Fibonacci LFSR x^31 + x^28 + 1: s[30] ^ s[27] is shifted in at bit 0."""
    return (state << 1 | (state >> 30 ^ state >> 27) & 1) & LFSR_MASK


def lfsr_word(state):
    """The LFSR after the 16 steps of one DEM sample, and its 16 new bits.

    The register holds only 31 bits, so each word is a fixed function of the two before it, and
    the draws are uniform one by one but not independent from sample to sample.
    """
    for _ in range(DRAW_BITS):
        state = lfsr_step(state)
    return state, state & (1 << DRAW_BITS) - 1


def thermometer(codes):
    """Unit states (samples x 15) of normal mode: positions 0 to n - 1 on, n the code's four MSBs."""
    codes = checked_codes(codes)
    return (codes[:, None] >> 4) > np.arange(POSITIONS)[None, :]


def checked_codes(codes):
    codes = np.atleast_1d(np.asarray(codes))
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer) or np.any(codes < 0) or np.any(codes >= CODES):
        raise ModelError("codes must be a sequence of integers from 0 to 255")
    return codes.astype(int)


@dataclasses.dataclass(frozen=True)
class Selection:
    """The front end's selection state between samples.

    order lists the 15 positions, and the first count of them are the units on. Normal mode
    leaves the positions in their own order, so the units on are 0 to count - 1. lfsr is the
    LFSR, which steps only in DEM samples.
    """
    order: tuple
    count: int
    lfsr: int

    @property
    def units(self):
        return units_on(self.order, self.count)


def units_on(order, count):
    """The unit state (15 values) of a list order whose first count positions are on."""
    units = np.zeros(POSITIONS, dtype=bool)
    units[list(order[:count])] = True
    return units


RESET = Selection(tuple(range(POSITIONS)), 0, LFSR_RESET)


def select_units(codes, dem, start=RESET):
    """Unit states (samples x 15) that the front end drives, and the selection state after the last sample.

    dem is dem_en, a single value or one a sample, and start is the selection state before the
    first sample (the state after reset when it is not given). In DEM mode a step of k units
    switches a run of k consecutive candidates in the list order, the units off on a rise or the
    units on on a fall, after the candidates are turned round to start from the drawn rank
    (see dem_step).
    """
    codes = checked_codes(codes)
    dem = np.broadcast_to(np.asarray(dem, dtype=bool), codes.shape)
    if not isinstance(start, Selection) or sorted(start.order) != list(range(POSITIONS)) \
            or not 0 <= start.count <= POSITIONS:
        raise ModelError("a selection state lists the 15 positions once each and a count of units on from 0 to 15")
    order, count, lfsr = np.array(start.order), start.count, start.lfsr
    states = np.zeros((len(codes), POSITIONS), dtype=bool)
    for sample, code in enumerate(codes):
        if dem[sample]:
            lfsr, word = lfsr_word(lfsr)
            order = dem_step(order, count, code >> 4, word)
        else:
            order = np.arange(POSITIONS)
        count = code >> 4
        states[sample] = units_on(order, count)
    return states, Selection(tuple(int(position) for position in order), int(count), lfsr)


def dem_step(order, count, target, word):
    """The list order after one DEM sample from count units on to target, with the 16-bit word x of its draw.

    The units on are the first count of the order, the candidates of a rise the rest and those
    of a fall the units on, m of them in their list order. The draw r = (x m) >> 16 picks the
    candidate of rank r, and the candidates are turned round to start from it. A rise then
    switches on the first k of them, and a fall switches off the last k, the run that ends
    just before rank r. A step of no units leaves the order as it is. Each candidate is
    switched with probability k/m over a uniform x, as a run of k consecutive ranks is from
    every start.
    """
    order = np.asarray(order)
    if target > count:
        first = word * (POSITIONS - count) >> DRAW_BITS
        return np.concatenate([order[:count], np.roll(order[count:], -first)])
    if target < count:
        first = word * count >> DRAW_BITS
        return np.concatenate([np.roll(order[:count], -first), order[count:]])
    return order


def dem_record(codes, burn_in=BURN_IN_RECORDS):
    """Unit states of a repeated record in DEM mode after burn_in whole records, and the (code, unit state) before its first sample.

    dem_en rises at the first record's start, with the LFSR just out of reset and the units in the
    thermometer state of the record's last code, as normal mode leaves them. The states do not
    repeat from one record to the next, so the kept record's first sample follows the last one of
    the record before it, not its own last sample.
    """
    codes = checked_codes(codes)
    selection = dataclasses.replace(RESET, count=int(codes[-1]) >> 4)
    for _ in range(burn_in + 1):
        before = selection.units
        states, selection = select_units(codes, True, selection)
    return states, (int(codes[-1]), before)


def checked_maps(positions):
    positions = np.asarray(positions, dtype=int)
    pairs = np.repeat(np.arange(POSITIONS), 2)
    if positions.ndim not in (1, 2) or positions.shape[-1] != HALF_UNITS or np.any(np.sort(positions, axis=-1) != pairs):
        raise ModelError("a map gives each of the 15 positions to exactly two half-units")
    return positions


def grouped(values, positions):
    """Cell values (... x 34) summed into the 15 units that the map forms, then the binary cells (... x 19).

    positions is one map, or one map a draw (draws x 30).
    """
    values = np.asarray(values, dtype=float)
    member = checked_maps(positions)[..., None] == np.arange(POSITIONS)
    units = np.einsum("...h,...hp->...p", values[..., :HALF_UNITS], member.astype(float))
    binary = np.broadcast_to(values[..., HALF_UNITS:], units.shape[:-1] + (CELLS - HALF_UNITS,))
    return np.concatenate([units, binary], axis=-1)


def unit_cells(units, codes):
    """States (samples x 19) of the 15 units, then the binary cells of 1, 2, 4 and 8 LSB, which follow code[3:0]."""
    binary = (checked_codes(codes)[:, None] & 15) >> np.arange(4)[None, :] & 1
    return np.concatenate([np.asarray(units, dtype=bool), binary.astype(bool)], axis=1)


def cell_states(units, codes, positions):
    """Cell states (samples x 34): half-unit h follows the unit at positions[h], the binary cells code[3:0]."""
    positions = checked_maps(positions)
    if positions.ndim != 1:
        raise ModelError("cell states are taken under one map")
    states = unit_cells(units, codes)
    return np.concatenate([states[:, positions], states[:, POSITIONS:]], axis=1)


def unit_chain(codes, units, before=None):
    """States ((samples + 1) x 19) of the units and binary cells, led by those of before = (code, unit state), or of the last sample."""
    codes = checked_codes(codes)
    units = np.asarray(units, dtype=bool)
    if units.shape != (len(codes), POSITIONS):
        raise ModelError(f"{len(codes)} codes need {len(codes)} unit states of {POSITIONS} positions")
    first = (codes[-1], units[-1]) if before is None else before
    return unit_cells(np.vstack([first[1], units]), np.append(first[0], codes))


def toggled_lsb(codes, units, before=None):
    """Mean weight in LSB of the cells that toggle a sample."""
    states = unit_chain(codes, units, before)
    weight = np.array([16] * POSITIONS + [1, 2, 4, 8])
    return float(np.mean(np.diff(states.astype(int), axis=0) != 0, axis=0) @ weight)


# OUTPUT WITH FINITE CELL IMPEDANCE

def side_levels(currents, conductance, load, on):
    """Voltage on outp and on outn (each draws x 256) of cells whose current falls by g V at a load voltage V.

    With the on cells into one load, V = R sum(I) / (1 + R sum(g)); the off cells feed the other.
    """
    currents = np.atleast_2d(currents)
    off = 1 - on
    positive = load * (currents @ on.T) / (1 + load * (on @ conductance))[None, :]
    negative = load * (currents @ off.T) / (1 + load * (off @ conductance))[None, :]
    return positive, negative


def output_levels(currents, conductance, load, on):
    """Differential output (draws x 256)."""
    positive, negative = side_levels(currents, conductance, load, on)
    return positive - negative


def linearity(levels):
    """INL (draws x 256) and DNL (draws x 255) in LSB against the endpoint line through codes 0 and 255."""
    levels = np.atleast_2d(levels)
    step = (levels[:, -1] - levels[:, 0]) / (CODES - 1)
    if np.any(step <= 0):
        raise ModelError("code 255 does not sit above code 0")
    line = levels[:, :1] + step[:, None] * np.arange(CODES)[None, :]
    inl = (levels - line) / step[:, None]
    dnl = np.diff(levels, axis=1) / step[:, None] - 1
    return inl, dnl


# COUNT PATH AND MAP

def production_map(half_currents, oscillator, seed, gate_log2=PRODUCTION_GATE_LOG2):
    """The map that production writes: a coarse count picks the count clock, then counts at tt through the oscillator and counter, then sorting."""
    _, measured = production_counts(list(half_currents), oscillator, gate_log2, seed)
    return sort_half_units(measured)


# DYNAMIC ERROR AND SPECTRUM

def coherent_sine(samples, cycles):
    """Full-scale codes of a sine with a whole, odd number of cycles in the record."""
    if cycles % 2 == 0 or not 0 < cycles < samples // 2:
        raise ModelError(f"{cycles} cycles in {samples} samples is not a coherent tone below Nyquist")
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return np.rint(127.5 + 127.49 * np.sin(phase)).astype(int)


@dataclasses.dataclass
class Dynamics:
    """The whole core's step shape at one corner.

    rise_area, fall_area: area between the full-scale step's normalised shape and an ideal step
      at the clock edge, into and out of outp (s)
    crossing, staying: each cell's effective tail capacitance when it crosses to the other side
      and when it stays (F)
    """
    rise_area: float
    fall_area: float
    crossing: np.ndarray
    staying: np.ndarray

    def __post_init__(self):
        for name in ("crossing", "staying"):
            values = np.broadcast_to(np.asarray(getattr(self, name), dtype=float), (CELLS,)).copy()
            if not np.all(np.isfinite(values)):
                raise ModelError(f"every {name} tail capacitance must be finite")
            setattr(self, name, values)
        if not (np.isfinite(self.rise_area) and np.isfinite(self.fall_area)):
            raise ModelError("the step areas must be finite")


@dataclasses.dataclass
class UnitDynamics:
    """Step areas, and the tail capacitances of the cells summed into units (... x 19)."""
    rise_area: float
    fall_area: float
    crossing: np.ndarray
    staying: np.ndarray


def sample_values(codes, on, currents, conductance, load, dynamics, period=1 / SAMPLE_RATE):
    """Mean differential output over each sample period, for a record that repeats.

    A cell that moves into outp adds 2 I R (A_rise / T) to its period's mean and one that moves
    out subtracts 2 I R (A_fall / T). Equal areas only delay the output, so the switching
    distortion comes from their difference.

    Each tail follows the output that its cell feeds, and the charge that it takes is lost to
    that output. A cell that stays on one side moves its tail with that output, and a cell that
    crosses moves it by (a + b - 255) I_LSB R from code a to b. Only part of the output's move
    reaches the tail through the on switch, so the tail capacitances are effective ones.
    """
    codes = np.asarray(codes, dtype=int)
    positive, negative = (side[0] for side in side_levels(currents, conductance, load, on))
    previous = np.roll(codes, 1)  # sample 0 follows the last
    state, before = on[codes], on[previous]
    moved = state - before
    into = (moved > 0) @ currents
    out = (moved < 0) @ currents
    switching = 2 * load * (into * dynamics.rise_area - out * dynamics.fall_area)

    tail_after = np.where(state > 0, positive[codes][:, None], negative[codes][:, None])
    tail_before = np.where(before > 0, positive[previous][:, None], negative[previous][:, None])
    charge = (tail_after - tail_before) * np.where(moved != 0, dynamics.crossing[None, :], dynamics.staying[None, :])
    charging = -load * (np.sum(charge * state, axis=1) - np.sum(charge * (1 - state), axis=1))

    return positive[codes] - negative[codes] + (switching + charging) / period


def switched_values(chain, currents, conductance, load, dynamics, period=1 / SAMPLE_RATE):
    """Mean differential output (draws x samples) of switched elements, each one cell or several that switch together.

    chain holds the elements' states, the state before sample 0 first ((samples + 1) x elements),
    and currents, conductance and the dynamics' tail capacitances one value an element (or one
    a draw and element). The terms are those of sample_values, taken for every element that
    toggles and every one that stays, whatever the code step. The tail charge is summed over
    four classes: elements that stay on outp, stay on outn, cross into outp and cross out of it.
    """
    states = np.asarray(chain, dtype=float).T
    was, now = states[:, :-1], states[:, 1:]

    # LEVELS
    positive = load * (currents @ states) / (1 + load * (conductance @ states))
    negative = load * (currents @ (1 - states)) / (1 + load * (conductance @ (1 - states)))
    positive_was, positive_now = positive[:, :-1], positive[:, 1:]
    negative_was, negative_now = negative[:, :-1], negative[:, 1:]

    # SWITCHING
    into, out = (currents @ moved for moved in ((1 - was) * now, was * (1 - now)))
    switching = 2 * load * (into * dynamics.rise_area - out * dynamics.fall_area)

    # TAIL CHARGE
    taken = ((positive_now - positive_was) * (dynamics.staying @ (was * now))
             - (negative_now - negative_was) * (dynamics.staying @ ((1 - was) * (1 - now)))
             + (positive_now - negative_was) * (dynamics.crossing @ ((1 - was) * now))
             - (negative_now - positive_was) * (dynamics.crossing @ (was * (1 - now))))
    charging = -load * taken

    return positive_now - negative_now + (switching + charging) / period


def state_values(states, currents, conductance, load, dynamics, before=None, period=1 / SAMPLE_RATE):
    """Mean differential output (draws x samples) of each draw's cells through cell states (samples x 34).

    before is the cell state before sample 0; without it sample 0 follows the last.
    """
    states = np.asarray(states, dtype=bool)
    if states.ndim != 2 or states.shape[1] != CELLS:
        raise ModelError(f"cell states need one row a sample of {CELLS} values")
    chain = np.vstack([states[-1] if before is None else before, states])
    return switched_values(chain, np.atleast_2d(currents), conductance, load, dynamics, period)


def unit_values(codes, units, positions, currents, conductance, load, dynamics, before=None, period=1 / SAMPLE_RATE):
    """Mean differential output (draws x samples) through unit states, with one map or one map a draw.

    The two half-units of a unit switch together, so each draw's cells are summed into units
    by its own map and the states stay the same for every draw. before is the (code, unit
    state) before sample 0; without it sample 0 follows the last.
    """
    chain = unit_chain(codes, units, before)
    tails = UnitDynamics(dynamics.rise_area, dynamics.fall_area, grouped(dynamics.crossing, positions), grouped(dynamics.staying, positions))
    return switched_values(chain, grouped(np.atleast_2d(currents), positions), grouped(conductance, positions), load, tails, period)


def step_area(previous, code, on, currents, conductance, load, dynamics, period=1 / SAMPLE_RATE):
    """The normalised area (s) of one step as the model gives it, to set against a measured step."""
    values = sample_values(np.array([code, previous]), on, currents, conductance, load, dynamics, period)
    levels = output_levels(currents, conductance, load, on)[0]
    return float((values[0] - levels[code]) * period / (levels[code] - levels[previous]))


def fit_tail_charge(pairs, currents, conductance, load, rise_area, fall_area):
    """The crossing and the staying tail capacitance, one each for every cell, fitted to pairs of mid-code steps.

    A pair is two (on, from, to, measured area) steps that switch the same half-units the same
    way at the two ends of the range. Their difference sets the crossing capacitance, because
    their own switching cancels in it, and their mean against the full-scale step of the same
    direction sets the staying one, because no tail moves in a full-scale step.
    """
    rows, measured = [], []
    for pair in pairs:
        (first_on, *first, _), (second_on, *second, _) = pair
        if not np.array_equal(np.diff(first_on[list(first)], axis=0), np.diff(second_on[list(second)], axis=0)):
            raise ModelError(f"the steps from {first[0]} to {first[1]} and from {second[0]} to {second[1]} switch other cells")
        for on, previous, code, area in pair:
            columns = []
            for crossing, staying in ((1.0, 0.0), (0.0, 1.0)):
                unit = Dynamics(rise_area, fall_area, crossing, staying)
                columns.append(step_area(previous, code, on, currents, conductance, load, unit)
                               - step_area(previous, code, on, currents, conductance, load, Dynamics(rise_area, fall_area, 0.0, 0.0)))
            rows.append(columns)
            measured.append(area - (rise_area if code > previous else fall_area))
    rows, measured = np.array(rows), np.array(measured)
    if len(rows) < 2 or np.linalg.matrix_rank(rows) < 2:
        raise ModelError("the steps do not tell the crossing and the staying tail capacitance apart")
    return tuple(float(value) for value in np.linalg.lstsq(rows, measured, rcond=None)[0])


def tone_spectrum(cycles, on, currents, conductance, load, dynamics, noise_rms, seed, samples=1024):
    """Spectrum of the sample means of a coherent full-scale tone, with noise on each sample."""
    codes = coherent_sine(samples, cycles)
    values = sample_values(codes, on, currents, conductance, load, dynamics) + noise_samples(samples, noise_rms, seed)
    return spectrum.analyse(values, SAMPLE_RATE, cycles)


# NOISE

def noise_samples(count, rms, seed):
    """White noise on each sample, of the rms that .noise of the sources and loads gives over the Nyquist band."""
    return rms * np.random.default_rng(seed).standard_normal(count)


def noise_records(draws, count, rms, seed):
    """White noise records (draws x count), draw d seeded with seed + d as in tone_spectrum."""
    return np.stack([noise_samples(count, rms, seed + draw) for draw in range(draws)])


def record_figures(values, cycles):
    """SFDR (dBc) and SNDR (dB) of each draw's record (draws x samples) of a coherent tone."""
    analysed = [spectrum.analyse(record, SAMPLE_RATE, cycles) for record in values]
    return np.array([result.sfdr_dbc for result in analysed]), np.array([result.sndr_db for result in analysed])


# MODEL AGAINST A TRANSISTOR RECORD

@dataclasses.dataclass
class Harmonics:
    orders: tuple
    run_dbc: np.ndarray  # each harmonic of the run's residual against the run's tone
    model_dbc: np.ndarray

    @property
    def error_db(self):
        """The larger difference in amplitude, in dB, between the model's and the run's residual harmonics."""
        return float(np.max(np.abs(self.run_dbc - self.model_dbc)))


def residual_harmonics(codes, measured, static, on, currents, conductance, load, dynamics, cycles, orders=(2, 3)):
    """The second and third harmonics of a run's sample means and of the model's, each with every code's static level taken out.

    A short coherent record repeats its quantisation error, which shows as spurs near -55 dBc
    that hide every dynamic term. static is the run's static level of each sample, and the
    model's own levels are taken out of its record.
    """
    codes = np.asarray(codes, dtype=int)
    measured, static = np.asarray(measured, dtype=float), np.asarray(static, dtype=float)
    if not len(codes) == len(measured) == len(static):
        raise ModelError(f"{len(codes)} codes, {len(measured)} sample means and {len(static)} static levels differ in number")
    modelled = sample_values(codes, on, currents, conductance, load, dynamics) - output_levels(currents, conductance, load, on)[0][codes]
    tone = abs(spectrum.harmonics(measured, cycles, (1,))[0])
    run, own = (np.abs(spectrum.harmonics(residual, cycles, orders)) for residual in (measured - static, modelled))
    if not (tone > 0 and np.all(run > 0) and np.all(own > 0)):
        raise ModelError("a residual harmonic or the tone is exactly zero, so the two cannot be compared in dB")
    return Harmonics(tuple(orders), 20 * np.log10(run / tone), 20 * np.log10(own / tone))


# FIGURES OVER DRAWS

def nine_in_ten(values, higher_is_better):
    """The figure that nine draws in ten meet or beat."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not len(values) or not np.all(np.isfinite(values)):
        raise ModelError("a figure over draws needs at least one finite value a draw")
    return float(np.percentile(values, 10 if higher_is_better else 90))


# WHOLE RUN

@dataclasses.dataclass
class Result:
    worst_inl_sorted: np.ndarray
    worst_inl_unsorted: np.ndarray
    maps: list

    @property
    def inl_p90_sorted(self):
        return nine_in_ten(self.worst_inl_sorted, higher_is_better=False)

    @property
    def inl_p90_unsorted(self):
        return nine_in_ten(self.worst_inl_unsorted, higher_is_better=False)


def mismatch_run(array, oscillator, draws, seed):
    """Worst |INL| of each draw with the map sorted on its typical member and without sorting, on the corner member."""
    typical, corner = draw_cells(array, draws, seed)
    phase_seeds = np.random.default_rng(seed + 1).integers(0, 2 ** 31, draws)
    identity = switching(identity_map())
    sorted_worst, unsorted_worst, maps = [], [], []
    for draw in range(draws):
        positions = production_map(typical[draw, :HALF_UNITS], oscillator, int(phase_seeds[draw]))
        maps.append(positions)
        for on, worst in ((switching(positions), sorted_worst), (identity, unsorted_worst)):
            inl, _ = linearity(output_levels(corner[draw], array.conductance, array.load, on))
            worst.append(float(np.abs(inl).max()))
    return Result(np.array(sorted_worst), np.array(unsorted_worst), maps), typical, corner
