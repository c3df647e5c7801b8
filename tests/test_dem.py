import numpy as np
import pytest

from ronsel import model
from ronsel.sorting import identity_map

LSB = 1e-3 / 255
NOMINAL = np.array([8 * LSB] * 30 + [LSB, 2 * LSB, 4 * LSB, 8 * LSB])
MIRRORED = [14 - half // 2 for half in range(30)]


def random_codes(count, seed):
    return np.random.default_rng(seed).integers(0, 256, count)


def low_tone(records):
    return np.tile(model.coherent_sine(1024, 11), records)


# LFSR

def test_lfsr_words_from_reset_match_the_definition_stepped_by_hand():
    # From s = 1 the taps s[30] and s[27] stay zero until the one bit reaches bit 27 in step 28,
    # so the first word is 0 and the second holds bits 4 and 1 (18). Each word's bits then come
    # back to the taps 16 steps later: 260 is bits 8 and 2, 4680 bits 12, 9, 6 and 3.
    state, words = model.LFSR_RESET, []
    for _ in range(8):
        state, word = model.lfsr_word(state)
        words.append(word)
    assert words == [0, 18, 0, 260, 0, 4680, 1, 16]
    assert state == (4680 << 16 | 1) << 16 & model.LFSR_MASK | 16


def test_one_lfsr_step_shifts_in_the_xor_of_bits_30_and_27():
    assert model.lfsr_step(1 << 27) == 1 << 28 | 1
    assert model.lfsr_step(1 << 30) == 1
    assert model.lfsr_step(1 << 30 | 1 << 27) == 1 << 28


# ONE SELECTION

def test_draw_turns_the_candidates_round_to_start_from_rank_r():
    plain = np.arange(15)
    # word 0xffff over 15 units on gives r = 14: the units on are turned round to start from the
    # one at rank 14, and the last three of that order, ranks 11, 12 and 13, switch off
    fallen = model.dem_step(plain, 15, 12, 0xFFFF)
    assert fallen.tolist() == [14] + list(range(14))
    assert np.flatnonzero(~model.units_on(fallen, 12)).tolist() == [11, 12, 13]
    # four units on in the list order 2, 5, 6, 9, then the eleven others; a rise of 3 has those
    # eleven as candidates, and 4680 gives r = 0, so the first three of them switch on
    order = np.array([2, 5, 6, 9, 0, 1, 3, 4, 7, 8, 10, 11, 12, 13, 14])
    risen = model.dem_step(order, 4, 7, 4680)
    assert np.array_equal(risen, order)
    assert np.flatnonzero(model.units_on(risen, 7) & ~model.units_on(order, 4)).tolist() == [0, 1, 3]
    # 0x8000 over the eleven gives r = 5, the candidate at position 8, and the run wraps round
    # the candidates: 8, 10 and 11 switch on, and the candidates before rank 5 go to the end
    risen = model.dem_step(order, 4, 7, 0x8000)
    assert risen.tolist() == [2, 5, 6, 9, 8, 10, 11, 12, 13, 14, 0, 1, 3, 4, 7]
    assert np.flatnonzero(model.units_on(risen, 7) & ~model.units_on(order, 4)).tolist() == [8, 10, 11]
    # a fall of one from the four on with r = (0x8000 * 4) >> 16 = 2 switches off rank 1, position 5
    fallen = model.dem_step(order, 4, 3, 0x8000)
    assert fallen[:4].tolist() == [6, 9, 2, 5]
    assert np.flatnonzero(model.units_on(order, 4) & ~model.units_on(fallen, 3)).tolist() == [5]
    assert model.dem_step(order, 4, 4, 0x8000) is order


def test_a_selection_state_must_list_every_position_once():
    with pytest.raises(model.ModelError, match="15 positions once each"):
        model.select_units([16, 32], True, model.Selection(tuple(range(14)) + (0,), 1, 1))
    with pytest.raises(model.ModelError, match="count of units on"):
        model.select_units([16, 32], True, model.Selection(tuple(range(15)), 16, 1))


# SEQUENCES

def test_normal_mode_is_the_thermometer_and_leaves_the_lfsr_alone():
    codes = random_codes(300, 1)
    states, selection = model.select_units(codes, False)
    assert np.array_equal(states, model.thermometer(codes))
    assert selection.lfsr == model.LFSR_RESET and selection.order == tuple(range(15))
    assert np.array_equal(model.thermometer([0, 15, 16, 255]).sum(axis=1), [0, 0, 1, 15])


@pytest.mark.parametrize("codes", [random_codes(5000, 2), low_tone(3)], ids=["random", "low tone"])
def test_dem_keeps_the_thermometer_count_and_switches_exactly_the_step(codes):
    states, _ = model.select_units(codes, True)
    assert np.array_equal(states.sum(axis=1), codes >> 4)
    chain = np.vstack([np.zeros(15, dtype=bool), states])
    rose, fell = (chain[1:] & ~chain[:-1]).sum(axis=1), (~chain[1:] & chain[:-1]).sum(axis=1)
    step = np.diff(np.append(0, codes >> 4))
    assert np.array_equal(rose, np.maximum(step, 0)) and np.array_equal(fell, np.maximum(-step, 0))


def test_dem_picks_positions_other_than_the_thermometer():
    # With 0 or 15 units on, or 1 or 14, the thermometer set is the only one or one in 15.
    codes = low_tone(2)
    states, _ = model.select_units(codes, True)
    middle = ((codes >> 4) >= 2) & ((codes >> 4) <= 13)
    assert np.mean(np.any(states != model.thermometer(codes), axis=1)[middle]) > 0.9


def test_dem_en_switches_the_mode_sample_by_sample():
    codes = random_codes(12, 3)
    dem = [False, False, True, True, True, False, False, True, True, False, True, True]
    states, selection = model.select_units(codes, dem)
    plain = model.thermometer(codes)
    off = ~np.array(dem)
    assert np.array_equal(states[off], plain[off])
    # the LFSR steps only in the seven DEM samples
    expected = model.LFSR_RESET
    for _ in range(7):
        expected, _ = model.lfsr_word(expected)
    assert selection.lfsr == expected
    # the first DEM sample goes on from the thermometer state that normal mode left, with the
    # positions in their own order; the first word after reset is 0
    order = model.dem_step(np.arange(15), codes[1] >> 4, codes[2] >> 4, 0)
    assert np.array_equal(states[2], model.units_on(order, codes[2] >> 4))


def share_deviation(codes, states):
    """Each position's count of switches against its expected count, in standard deviations, with the least expected count.

    Each candidate switches with probability k/m, so over the run each position's count of
    switches has mean sum(k/m) and, for independent draws, variance sum(k/m (1 - k/m)) over
    the samples where it was a candidate.
    """
    chain = np.vstack([np.zeros(15, dtype=bool), states])
    before, after = chain[:-1], chain[1:]
    count = before.sum(axis=1)
    target = codes >> 4
    steps = np.abs(target - count)
    rising = target > count
    candidate = (before != rising[:, None]) & (steps > 0)[:, None]
    size = np.where(rising, 15 - count, count)
    share = np.divide(steps, size, out=np.zeros(len(steps)), where=size > 0)[:, None] * candidate
    expected, variance = share.sum(axis=0), (share * (1 - share)).sum(axis=0)
    switched = (before != after).sum(axis=0)
    return (switched - expected) / np.sqrt(variance), expected.min()


SHARE_CODES = {"random": random_codes(30000, 4), "low tone": low_tone(60)}
SHARE_BOUND = 4  # standard deviations; the draw's own bias, under 1 in 4,000, is far inside it


@pytest.mark.parametrize("name", SHARE_CODES)
def test_the_selection_rule_gives_every_position_k_over_m_with_independent_uniform_words(name):
    codes = SHARE_CODES[name]
    words = np.random.default_rng(6).integers(0, 1 << 16, len(codes))
    order, count, states = np.arange(15), 0, []
    for code, word in zip(codes, words):
        order, count = model.dem_step(order, count, code >> 4, int(word)), code >> 4
        states.append(model.units_on(order, count))
    deviation, least = share_deviation(codes, np.array(states))
    assert least > 1000
    assert np.all(np.abs(deviation) < SHARE_BOUND)


# The specified draw takes 16 fresh bits a sample from a 31-bit register, so each word is a
# fixed function of the two before it. While the runs were counted in the positions' own order,
# position 14 was chosen 4 % less often than k/m on random codes (7.5 standard deviations); with
# the runs counted in the list order, which the runs themselves reshuffle, both cases pass.
@pytest.mark.parametrize("name", SHARE_CODES)
def test_every_position_is_chosen_in_proportion_to_k_over_m_with_the_lfsr(name):
    codes = SHARE_CODES[name]
    states, _ = model.select_units(codes, True)
    deviation, least = share_deviation(codes, states)
    assert least > 1000
    assert np.all(np.abs(deviation) < SHARE_BOUND)


def test_burn_in_ends_on_the_state_before_the_kept_record():
    codes = model.coherent_sine(1024, 11)
    states, before = model.dem_record(codes, burn_in=2)
    assert before[0] == codes[-1]
    first, selection = model.select_units(codes, True, model.Selection(tuple(range(15)), codes[-1] >> 4, model.LFSR_RESET))
    second, selection = model.select_units(codes, True, selection)
    third, _ = model.select_units(codes, True, selection)
    assert np.array_equal(before[1], second[-1]) and np.array_equal(states, third)
    # sample 0 follows the last sample of the record before, one DEM step away
    assert np.sum(states[0] != before[1]) == abs((codes[0] >> 4) - (codes[-1] >> 4))


# SAMPLE VALUES FROM STATES

def corner_cells(draws, seed):
    rng = np.random.default_rng(seed)
    currents = NOMINAL * (1 + 0.02 * rng.standard_normal((draws, 34)))
    conductance = 1e-6 * (1 + rng.random(34))
    tails = model.Dynamics(-1.0e-9, -1.1e-9, 5e-15 * (1 + rng.random(34)), 3e-15 * (1 + rng.random(34)))
    return currents, conductance, tails


def test_dem_states_per_draw_maps_give_each_draws_own_cell_states():
    currents, conductance, tails = corner_cells(4, 5)
    codes = model.coherent_sine(1024, 11)
    units, before = model.dem_record(codes)
    maps = np.array([identity_map(), MIRRORED, identity_map(), MIRRORED])
    together = model.unit_values(codes, units, maps, currents, conductance, 250.0, tails, before)
    for draw in range(4):
        cells = model.cell_states(units, codes, maps[draw])
        first = model.cell_states(before[1][None, :], [before[0]], maps[draw])[0]
        alone = model.state_values(cells, currents[draw], conductance, 250.0, tails, first)[0]
        assert np.allclose(together[draw], alone, rtol=0, atol=1e-12)


def step_cost(before, after, code_before, code_after, tails):
    """The sample's mean against its static level for one step of unit states, ideal cells."""
    codes = [code_before, code_after]
    values = model.unit_values(codes, np.array([before, after]), identity_map(), NOMINAL, np.zeros(34), 250.0, tails)[0, 1]
    static = model.output_levels(NOMINAL, np.zeros(34), 250.0, model.switching(identity_map()))[0][code_after]
    return values - static


def units_on(*positions):
    state = np.zeros(15, dtype=bool)
    state[list(positions)] = True
    return state


def test_a_dem_step_of_one_unit_costs_a_plain_step_and_extra_toggles_cost_more():
    tails = model.Dynamics(-1.0e-9, -1.05e-9, 10e-15, 3e-15)
    plain = step_cost(units_on(0, 1, 2), units_on(0, 1, 2, 3), 48, 64, tails)
    elsewhere = step_cost(units_on(0, 1, 2), units_on(0, 1, 2, 9), 48, 64, tails)
    assert elsewhere == pytest.approx(plain, rel=1e-12)

    # Unit 0 off and units 9 and 10 on for the same code step: one more unit crosses each way,
    # and one fewer stays on each side. Its switching adds 2 R I_unit (A_rise - A_fall) / T. Its
    # two half-units' tails crossing into outp move by (64 - 207) LSB of output and those
    # crossing out by (191 - 48), while those that no longer stay would have moved by 16 and -16.
    more = step_cost(units_on(0, 1, 2), units_on(1, 2, 9, 10), 48, 64, tails)
    volt, period = 250.0 * LSB, 10e-9
    switching = 2 * 250.0 * 16 * LSB * (-1.0e-9 + 1.05e-9) / period
    charging = 250.0 * 2 * (286 * 10e-15 + 32 * 3e-15) * volt / period
    assert more - plain == pytest.approx(switching + charging, rel=1e-9)
    assert switching > 0 and charging > 0


# BENCH

def test_bench_normal_mode_records_repeat_the_code_indexed_rows_draw_by_draw():
    from ronsel.benches.model import SINE_CYCLES, SINE_SAMPLES, dem_records
    currents, conductance, tails = corner_cells(6, 8)
    sorted_maps = np.array([MIRRORED, identity_map()] * 3)
    records = {key: values for key, _, values in dem_records(sorted_maps, currents, conductance, 250.0, tails, 1e-4)}
    assert len(records) == 8
    for draw in range(6):
        for name, on in (("sorted", model.switching(sorted_maps[draw])), ("unsorted", model.switching(identity_map()))):
            alone = model.tone_spectrum(SINE_CYCLES, on, currents[draw], conductance, 250.0, tails, 1e-4, 8 + draw, SINE_SAMPLES)
            found = model.spectrum.analyse(records[(SINE_CYCLES, name, "normal")][draw], model.SAMPLE_RATE, SINE_CYCLES)
            assert found.sfdr_dbc == pytest.approx(alone.sfdr_dbc, abs=1e-6)
