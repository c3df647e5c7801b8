import json
from pathlib import Path

import numpy as np
import pytest

from ronsel import model, spectrum
from ronsel.countpath import Oscillator
from ronsel.sorting import identity_map

LSB = 1e-3 / 255
ATOMS = [half for half in range(30) for _ in range(8)] + [30] + [31] * 2 + [32] * 4 + [33] * 8
NOMINAL = np.array([8 * LSB] * 30 + [LSB, 2 * LSB, 4 * LSB, 8 * LSB])
OSCILLATOR = Oscillator([0.8 * 31.37e-6, 1.2 * 31.37e-6], [40e6, 80e6])


def array(**changes):
    values = dict(cell_of_atom=ATOMS, nominal_tt=NOMINAL, nominal_corner=NOMINAL, sigma_tt=0.04, slope=1.0,
                  residual=0.0, conductance=np.zeros(34), load=250.0)
    values.update(changes)
    return model.Array(**values)


# DECODE

def test_identity_map_switches_half_units_by_unit_and_binary_cells_by_bit():
    on = model.switching(identity_map())
    assert on[0].sum() == 0 and on[255].sum() == 34
    assert np.flatnonzero(on[16]).tolist() == [0, 1]
    assert np.flatnonzero(on[5]).tolist() == [30, 32]
    assert np.flatnonzero(on[33]).tolist() == [0, 1, 2, 3, 30]


def test_map_that_leaves_a_position_empty_is_refused():
    positions = identity_map()
    positions[0] = 1
    with pytest.raises(model.ModelError):
        model.switching(positions)


# STATIC LINEARITY

def test_ideal_cells_give_zero_inl_and_dnl():
    levels = model.output_levels(NOMINAL, np.zeros(34), 250.0, model.switching(identity_map()))
    inl, dnl = model.linearity(levels)
    assert np.abs(inl).max() < 1e-9 and np.abs(dnl).max() < 1e-9


def test_one_half_unit_high_by_one_lsb_gives_its_unit_transition_a_dnl_of_about_one():
    currents = NOMINAL.copy()
    currents[0] += LSB
    _, dnl = model.linearity(model.output_levels(currents, np.zeros(34), 250.0, model.switching(identity_map())))
    # transition 15 to 16 switches half-units 0 and 1; the endpoint line takes 1/255 of the error
    assert dnl[0, 15] == pytest.approx(1 - 1 / 256, abs=0.01)
    assert abs(dnl[0, 31]) < 0.01


def test_output_conductance_bows_the_differential_output_by_the_closed_form():
    conductance = np.full(34, 1e-5)  # an exaggerated 100 kohm a cell
    levels = model.output_levels(NOMINAL, conductance, 250.0, model.switching(identity_map()))[0]
    on = model.switching(identity_map())
    total_on = on @ NOMINAL
    expected = 250 * total_on / (1 + 250 * (on @ conductance)) - 250 * (1e-3 - total_on) / (1 + 250 * ((1 - on) @ conductance))
    assert np.allclose(levels, expected)
    inl, _ = model.linearity(levels)
    # both ends are on the line and the middle bows away from it
    assert abs(inl[0, 0]) < 1e-9 and abs(inl[0, 255]) < 1e-9 and np.abs(inl).max() > 0.1


def test_falling_output_is_refused():
    with pytest.raises(model.ModelError):
        model.linearity(np.linspace(1, 0, 256))


# DRAWS

def test_cell_spread_falls_with_the_root_of_its_atoms_and_corner_member_follows_the_slope():
    typical, corner = model.draw_cells(array(slope=0.5), 4000, seed=3)
    relative = typical / NOMINAL - 1
    assert np.std(relative[:, :30]) == pytest.approx(0.04 / np.sqrt(8), rel=0.05)
    assert np.std(relative[:, 30]) == pytest.approx(0.04, rel=0.05)
    assert np.allclose(corner / NOMINAL - 1, 0.5 * relative)


def test_one_half_unit_high_by_one_lsb_gives_a_known_worst_inl_on_the_corner_member():
    # With the identity map, half-unit 0 turns on at code 16: INL there is 1 - 16/256 of the new
    # step, 239/256 LSB, and the atoms' own errors are made negligible.
    high = NOMINAL.copy()
    high[0] += LSB
    result, _, _ = model.mismatch_run(array(sigma_tt=1e-9, nominal_corner=high), OSCILLATOR, 3, seed=5)
    assert result.worst_inl_unsorted == pytest.approx([239 / 256] * 3, rel=1e-6)
    assert result.inl_p90_unsorted == pytest.approx(239 / 256, rel=1e-6)


def test_inl_is_taken_on_the_corner_member_not_the_typical_one():
    high = NOMINAL.copy()
    high[0] += LSB
    result, _, _ = model.mismatch_run(array(sigma_tt=1e-9, nominal_tt=high), OSCILLATOR, 3, seed=5)
    assert np.all(result.worst_inl_unsorted < 1e-6) and np.all(result.worst_inl_sorted < 1e-6)


def test_a_corner_slope_of_one_half_halves_the_inl():
    full, _, _ = model.mismatch_run(array(slope=1.0), OSCILLATOR, 50, seed=5)
    half, _, _ = model.mismatch_run(array(slope=0.5), OSCILLATOR, 50, seed=5)
    assert half.worst_inl_unsorted == pytest.approx(0.5 * full.worst_inl_unsorted, rel=0.02)
    assert half.inl_p90_sorted == pytest.approx(0.5 * full.inl_p90_sorted, rel=0.02)


def test_nine_in_ten_is_the_90th_percentile_of_inl_and_the_10th_of_sfdr():
    values = np.arange(1.0, 11.0)
    assert model.nine_in_ten(values, higher_is_better=False) == pytest.approx(9.1)
    assert model.nine_in_ten(values, higher_is_better=True) == pytest.approx(1.9)
    result = model.Result(values / 10, values[::-1] / 10, [])
    assert result.inl_p90_sorted == pytest.approx(0.91) and result.inl_p90_unsorted == pytest.approx(0.91)
    for garbled in ([], [1.0, np.nan]):
        with pytest.raises(model.ModelError):
            model.nine_in_ten(garbled, higher_is_better=True)


def test_array_with_a_cell_and_no_atom_is_refused():
    with pytest.raises(model.ModelError):
        array(cell_of_atom=ATOMS[8:])


def test_sorting_cuts_the_p90_inl_of_a_mismatched_array():
    result, _, _ = model.mismatch_run(array(), OSCILLATOR, 200, seed=5)
    assert result.inl_p90_sorted < 0.7 * result.inl_p90_unsorted


def test_a_half_unit_one_atom_short_is_not_sorted_away():
    short = NOMINAL.copy()
    short[4] *= 7 / 8
    good, _, _ = model.mismatch_run(array(), OSCILLATOR, 200, seed=5)
    bad, _, _ = model.mismatch_run(array(nominal_tt=short, nominal_corner=short), OSCILLATOR, 200, seed=5)
    assert bad.inl_p90_sorted > good.inl_p90_sorted + 0.3


# SPECTRUM

def test_coherent_sine_needs_an_odd_number_of_cycles_below_nyquist():
    codes = model.coherent_sine(1024, 463)
    assert codes.min() == 0 and codes.max() == 255
    for cycles in (462, 600):
        with pytest.raises(model.ModelError):
            model.coherent_sine(1024, cycles)


def dynamics(rise=-1e-9, fall=-1e-9, crossing=0.0, staying=0.0):
    return model.Dynamics(rise, fall, crossing, staying)


def test_equal_step_areas_only_filter_and_unequal_ones_distort():
    on = model.switching(identity_map())
    levels = model.output_levels(NOMINAL, np.zeros(34), 250.0, on)[0]
    codes = model.coherent_sine(1024, 463)
    equal = model.sample_values(codes, on, NOMINAL, np.zeros(34), 250.0, dynamics(-1e-9, -1e-9))
    unequal = model.sample_values(codes, on, NOMINAL, np.zeros(34), 250.0, dynamics(-1e-9, -1.1e-9))
    ideal = levels[codes]
    assert np.allclose(equal, ideal - 0.1 * (ideal - np.roll(ideal, 1)))
    assert spectrum.analyse(unequal, 100e6, 463).sfdr_dbc < spectrum.analyse(equal, 100e6, 463).sfdr_dbc - 10


def test_a_slower_rise_lowers_the_mean_of_a_rising_sample():
    on = model.switching(identity_map())
    levels = model.output_levels(NOMINAL, np.zeros(34), 250.0, on)[0]
    values = model.sample_values(np.array([0, 255]), on, NOMINAL, np.zeros(34), 250.0, dynamics(-1e-9, 0.0))
    # sample 1 rises by 0.5 V in a step that lags 1 ns of a 10 ns period, so its mean sits 50 mV low
    assert values[1] == pytest.approx(levels[255] - 0.05, rel=1e-6)
    # and sample 0 falls from it on time
    assert values[0] == pytest.approx(levels[0], rel=1e-9)


def test_the_tails_take_a_known_charge_from_code_0_to_16():
    # Half-units 0 and 1 cross to outp, and their tails fall with it by (0 + 16 - 255) I_LSB R. The
    # 32 cells that stay on outn move their tails by (239 - 255) I_LSB R with it. Each tail's charge
    # comes out of the output that its cell feeds.
    on = model.switching(identity_map())
    levels = model.output_levels(NOMINAL, np.zeros(34), 250.0, on)[0]
    values = model.sample_values(np.array([0, 16]), on, NOMINAL, np.zeros(34), 250.0, dynamics(0.0, 0.0, 10e-15, 3e-15))
    volt = 250.0 * LSB
    outp, outn = 2 * (-239 * volt) * 10e-15, 32 * (-16 * volt) * 3e-15
    assert values[1] - levels[16] == pytest.approx(-250.0 * (outp - outn) / 10e-9, rel=1e-9)
    assert values[1] - levels[16] > 0


def test_full_scale_steps_move_no_tail():
    on = model.switching(identity_map())
    plain = model.sample_values(np.array([0, 255]), on, NOMINAL, np.zeros(34), 250.0, dynamics(-1e-9, -1.2e-9))
    charged = model.sample_values(np.array([0, 255]), on, NOMINAL, np.zeros(34), 250.0, dynamics(-1e-9, -1.2e-9, 50e-15, 20e-15))
    assert np.allclose(plain, charged, rtol=0, atol=1e-12)


def test_tail_charge_fitted_from_pairs_of_the_same_half_units():
    # measured areas from a model with 8 and 5 fF on each tail, plus a lag of each set of half-units
    # that is the same at both ends of the range and opposite between the sets, which the fit must not take for the tails
    identity, mirrored = model.switching(identity_map()), model.switching([14 - half // 2 for half in range(30)])
    true = dynamics(-1.0e-9, -1.1e-9, 8e-15, 5e-15)
    lag = {"low set": -30e-12, "high set": 30e-12}

    def measured(on, first, second, which):
        return (on, first, second, model.step_area(first, second, on, NOMINAL, np.zeros(34), 250.0, true) + lag[which])

    pairs = [(measured(identity, 0, 128, "low set"), measured(mirrored, 127, 255, "low set")),
             (measured(mirrored, 0, 128, "high set"), measured(identity, 127, 255, "high set")),
             (measured(identity, 128, 0, "low set"), measured(mirrored, 255, 127, "low set")),
             (measured(mirrored, 128, 0, "high set"), measured(identity, 255, 127, "high set"))]
    crossing, staying = model.fit_tail_charge(pairs, NOMINAL, np.zeros(34), 250.0, -1.0e-9, -1.1e-9)
    assert crossing == pytest.approx(8e-15, rel=1e-6) and staying == pytest.approx(5e-15, rel=1e-6)
    with pytest.raises(model.ModelError, match="other cells"):
        model.fit_tail_charge([(pairs[0][0], pairs[1][1])], NOMINAL, np.zeros(34), 250.0, -1.0e-9, -1.1e-9)
    with pytest.raises(model.ModelError, match="apart"):
        model.fit_tail_charge([], NOMINAL, np.zeros(34), 250.0, -1.0e-9, -1.1e-9)


def test_ideal_cells_give_the_quantisation_sfdr_of_the_tone():
    on = model.switching(identity_map())
    result = model.tone_spectrum(463, on, NOMINAL, np.zeros(34), 250.0, dynamics(0.0, 0.0), 0.0, 1)
    assert result.sfdr_dbc == pytest.approx(65.7, abs=0.1)


# EXTRACTED ARRAY READER

EXTRACTED = """.subckt ronsel_array vdd vbp vbc t[1] t[0]
+ b[0]
X0 mid1 vbc t[1] vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5
X1 mid0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.84
X2 vdd vbp mid1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.84
X3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.84
X4 midb0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.84
Cw5 mid0 vbp 1.6e-15
.ends
"""


def test_array_ports_run_across_continuation_lines():
    from ronsel.benches.model import array_ports
    assert array_ports(EXTRACTED) == ["vdd", "vbp", "vbc", "t[1]", "t[0]", "b[0]"]


def test_atoms_are_found_in_either_orientation_and_dummies_and_capacitors_are_left_out():
    from ronsel.benches.model import array_atoms
    assert array_atoms(EXTRACTED) == [("x1", 0), ("x2", 1), ("x4", 30)]


def test_a_schematic_array_with_no_extracted_atom_is_refused():
    from ronsel.benches.model import array_atoms
    from ronsel.waves import BenchDataError
    with pytest.raises(BenchDataError):
        array_atoms(".subckt ronsel_array vdd vbp vbc t[0]\nXH0[7] vdd vbp mid0 ronsel_atom\n.ends\n")


def test_atom_errors_are_taken_against_their_own_copy():
    from ronsel.benches.model import relative_errors
    currents = np.array([[1.0, 3.0], [2.0, 2.0]])
    assert np.allclose(relative_errors(currents), [[-0.5, 0.5], [0.0, 0.0]])


# MODEL AGAINST THE TRANSISTORS' SINE
SINE_RECORD = Path(__file__).parent / "cases/power_sine_tt.json"


def recorded_sine():
    from ronsel.benches.model import MAPS, dynamics_from_steps
    record = json.loads(SINE_RECORD.read_text())
    areas = {(step["map"], step["from"], step["to"]): step["run"] * 1e-12 for step in record["steps_ps"]}
    currents = np.array(record["currents_a"])
    found, _ = dynamics_from_steps(areas, currents, np.zeros(34), record["load_ohm"])
    arguments = (np.array(record["codes"]), np.array(record["measured_v"]), np.array(record["static_v"]),
                 model.switching(MAPS["identity"]), currents, np.zeros(34), record["load_ohm"])
    return arguments, found


def test_model_of_its_own_record_agrees_exactly():
    arguments, found = recorded_sine()
    codes, _, _, on, currents, conductance, load = arguments
    static = model.output_levels(currents, conductance, load, on)[0][codes]
    own = model.sample_values(codes, on, currents, conductance, load, found)
    assert model.residual_harmonics(codes, own, static, *arguments[3:], found, 29).error_db == pytest.approx(0, abs=1e-9)


def test_model_meets_the_recorded_sine_within_2_db():
    arguments, found = recorded_sine()
    assert model.residual_harmonics(*arguments, found, 29).error_db <= 2


def test_model_with_no_step_area_difference_fails_the_recorded_sine():
    arguments, found = recorded_sine()
    mean = (found.rise_area + found.fall_area) / 2
    equal = model.Dynamics(mean, mean, found.crossing, found.staying)
    comparison = model.residual_harmonics(*arguments, equal, 29)
    assert comparison.error_db > 2
    assert comparison.model_dbc[0] < comparison.run_dbc[0] - 20


def test_comparison_refuses_records_of_other_lengths():
    arguments, found = recorded_sine()
    codes, measured, static, *rest = arguments
    with pytest.raises(model.ModelError, match="differ in number"):
        model.residual_harmonics(codes, measured[:-1], static, *rest, found, 29)


# STATE SEQUENCES

@pytest.mark.parametrize("cycles", [11, 463])
def test_thermometer_states_give_the_code_indexed_sample_values(cycles):
    # The state path sums each sample's cells by class, so it meets sample_values' sum over
    # cells to rounding (near 1e-16 V), not bit for bit.
    rng = np.random.default_rng(7)
    currents = NOMINAL * (1 + 0.03 * rng.standard_normal((3, 34)))
    conductance = 2e-6 * rng.random(34)
    tails = model.Dynamics(-1.0e-9, -1.1e-9, 8e-15 * rng.random(34), 4e-15 * rng.random(34))
    codes = model.coherent_sine(1024, cycles)
    for positions in (identity_map(), np.repeat(np.arange(15), 2)[rng.permutation(30)]):
        states = model.cell_states(model.thermometer(codes), codes, positions)
        assert np.array_equal(states, model.switching(positions)[codes] > 0)
        old = np.array([model.sample_values(codes, model.switching(positions), draw, conductance, 250.0, tails) for draw in currents])
        assert np.allclose(model.state_values(states, currents, conductance, 250.0, tails), old, rtol=0, atol=1e-12)
        assert np.allclose(model.unit_values(codes, model.thermometer(codes), positions, currents, conductance, 250.0, tails),
                           old, rtol=0, atol=1e-12)


def test_state_path_refuses_states_of_the_wrong_shape():
    codes = model.coherent_sine(1024, 11)
    with pytest.raises(model.ModelError):
        model.state_values(np.zeros((1024, 30)), NOMINAL, np.zeros(34), 250.0, dynamics())
    with pytest.raises(model.ModelError):
        model.unit_values(codes, model.thermometer(codes)[:-1], identity_map(), NOMINAL, np.zeros(34), 250.0, dynamics())
    with pytest.raises(model.ModelError):
        model.unit_values(codes, model.thermometer(codes), [0] * 30, NOMINAL, np.zeros(34), 250.0, dynamics())
