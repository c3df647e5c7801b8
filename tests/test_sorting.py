import itertools
import math
import random

import pytest

from ronsel.sorting import (CountError, check_map, identity_map, main, map_hex, map_word, read_counts,
                            sort_half_units, SATURATED)

CASES = "tests/cases"


def worst_running_error(counts, position):
    mean = sum(counts) / len(counts)
    units = [sum(counts[half] for half in range(30) if position[half] == place) - 2 * mean for place in range(15)]
    return max(abs(value) for value in itertools.accumulate(units))


def test_known_ordering_pairs_smallest_with_largest():
    counts = [8000 + 10 * half for half in range(30)]
    position = sort_half_units(counts)
    for half in range(15):
        assert position[half] == position[29 - half]


def test_every_position_holds_two():
    counts = [8000 + (half * 37) % 101 for half in range(30)]
    position = sort_half_units(counts)
    for place in range(15):
        assert position.count(place) == 2


def test_median_unit_in_the_middle():
    counts = [8000 + 10 * half for half in range(30)]
    position = sort_half_units(counts)
    # all units of the ramp have the same sum, so ties go by index and unit (7, 22) is the median
    assert position[7] == position[22] == 7


def test_ties_break_by_index():
    counts = [8000] * 30
    first = sort_half_units(counts)
    assert first == sort_half_units(list(counts))
    assert sorted(first) == sorted(identity_map())


def test_order_of_input_does_not_change_the_units():
    counts = random.Random(5).sample(range(7800, 8200), 30)  # distinct, so no tie is broken by index
    reversed_counts = counts[::-1]
    forward, backward = sort_half_units(counts), sort_half_units(reversed_counts)
    for half in range(30):
        partner_forward = [other for other in range(30) if other != half and forward[other] == forward[half]][0]
        partner_backward = [other for other in range(30) if other != 29 - half and backward[other] == backward[29 - half]][0]
        assert partner_backward == 29 - partner_forward


def test_sorting_beats_identity_on_random_draws():
    rng = random.Random(11)
    better = 0
    for _ in range(50):
        counts = [int(8000 * (1 + 0.014 * rng.gauss(0, 1))) for _ in range(30)]
        if worst_running_error(counts, sort_half_units(counts)) < worst_running_error(counts, identity_map()):
            better += 1
    assert better >= 45


def test_map_word_nibble_order():
    position = identity_map()
    word = map_word(position)
    assert word & 0xF == 0
    assert (word >> 4 * 29) & 0xF == 14
    assert map_hex(position) == "eeddccbbaa99887766554433221100"


@pytest.mark.parametrize("counts, message", [
    ([8000] * 29, "expected 30"),
    ([8000] * 31, "expected 30"),
    ([8000] * 5 + [-3] + [8000] * 24, "half-unit 5: count -3 is negative"),
    ([8000] * 7 + [8000.5] + [8000] * 22, "half-unit 7: count 8000.5 is not an integer"),
    ([8000] * 9 + [0] + [8000] * 20, "half-unit 9: count is zero"),
    ([8000] * 12 + [SATURATED] + [8000] * 17, "half-unit 12: count 262143 is saturated"),
    ([8000] * 3 + [math.nan] + [8000] * 26, "half-unit 3: count is NaN"),
    ([8000] * 4 + ["8000"] + [8000] * 25, "half-unit 4"),
    ([8000] * 6 + [True] + [8000] * 23, "half-unit 6"),
    ("8000 " * 30, "list of 30"),
])
def test_garbled_counts_fail_naming_the_half_unit(counts, message):
    with pytest.raises(CountError, match=message):
        sort_half_units(counts)


def test_check_map_refuses_a_position_with_three():
    position = identity_map()
    position[1] = 1
    with pytest.raises(CountError, match="position 0"):
        check_map(position)


def test_read_counts_names_a_garbled_word():
    with pytest.raises(CountError, match="half-unit 2"):
        read_counts("8000 8001 80x2 8003")


def test_command_line_on_cases(capsys):
    assert main([f"{CASES}/counts_known.txt"]) == 0
    word = capsys.readouterr().out.strip()
    assert len(word) == 30
    check_map([int(word[29 - half], 16) for half in range(30)])


def test_command_line_refuses_garbled_case(capsys):
    assert main([f"{CASES}/counts_garbled.txt"]) == 2
    assert "half-unit 11" in capsys.readouterr().err


def test_command_line_refuses_missing_file(capsys):
    assert main([f"{CASES}/no_such_counts.txt"]) == 2


def test_read_counts_skips_comments():
    assert read_counts("# tester run 4\n8000 8001  # first two\n8002\n") == [8000, 8001, 8002]
