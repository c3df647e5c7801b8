import pytest

from ronsel.countpath import Oscillator, PathError, count, counts, gate_time, phase_at

OSCILLATOR = Oscillator([28e-6, 31.37e-6, 35e-6], [36.0e6, 40.3e6, 44.9e6])


def test_gate_time():
    assert gate_time(0) == pytest.approx(64 * 10e-9)
    assert gate_time(8) == pytest.approx(16384 * 10e-9)


def test_count_of_a_known_frequency():
    # 40 MHz over 2^8 cycles of 10 ns is exactly 102.4 edges
    assert count(40e6, 2, 0.0) == 102
    assert count(40e6, 2, 0.59) == 102
    assert count(40e6, 2, 0.61) == 103


def test_count_doubles_with_frequency():
    assert count(80e6, 2, 0.0) == 204


def test_count_refuses_a_phase_outside_one_cycle():
    with pytest.raises(PathError):
        count(40e6, 2, 1.0)


def test_frequency_interpolates_the_table():
    assert OSCILLATOR.frequency(31.37e-6) == pytest.approx(40.3e6)
    assert OSCILLATOR.frequency((28e-6 + 31.37e-6) / 2) == pytest.approx((36.0e6 + 40.3e6) / 2)


def test_frequency_refuses_a_current_off_the_table():
    with pytest.raises(PathError, match="outside"):
        OSCILLATOR.frequency(20e-6)


@pytest.mark.parametrize("currents, frequencies", [
    ([31e-6], [40e6]),
    ([31e-6, 30e-6], [40e6, 41e6]),
    ([30e-6, 31e-6], [41e6, 40e6]),
    ([30e-6, 31e-6], [0.0, 40e6]),
    ([30e-6, float("nan")], [39e6, 40e6]),
])
def test_bad_oscillator_tables_fail(currents, frequencies):
    with pytest.raises(PathError):
        Oscillator(currents, frequencies)


def test_counts_repeat_with_the_seed():
    currents = [31.37e-6 * (1 + 0.01 * index) for index in range(5)]
    assert counts(currents, OSCILLATOR, 8, seed=3) == counts(currents, OSCILLATOR, 8, seed=3)


def test_phase_from_the_last_edge_before_the_gate():
    edges = [0.0, 25e-9, 50e-9, 75e-9]
    assert phase_at(60e-9, edges, 40e6) == pytest.approx(0.4)
    with pytest.raises(PathError):
        phase_at(-1e-9, edges, 40e6)
