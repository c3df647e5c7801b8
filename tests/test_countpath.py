import re
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from ronsel import countclock
from ronsel.benches import count as count_bench
from ronsel.countclock import (CLEARANCE, COARSE_CLOCK, COARSE_GATE_LOG2, COUNT_CLOCKS, ClockError, choose_clock, clearance,
                               coarse_count, nearest_ratio, production_counts)
from ronsel.countpath import Oscillator, PathError, count, counts, gate_time, phase_at
from ronsel.sorting import SATURATED
from ronsel.waves import BenchDataError
from scripts import count_clock_record

OSCILLATOR = Oscillator([28e-6, 31.37e-6, 35e-6], [36.0e6, 40.3e6, 44.9e6])


def test_gate_time():
    assert gate_time(0, 100e6) == pytest.approx(64 * 10e-9)
    assert gate_time(8, 100e6) == pytest.approx(16384 * 10e-9)


def test_gate_time_follows_the_count_clock():
    assert gate_time(8, 80e6) == pytest.approx(16384 * 12.5e-9)
    assert gate_time(0, 90e6) == pytest.approx(64 / 90e6)


@pytest.mark.parametrize("clock", [0.0, -100e6, float("nan"), float("inf"), "100e6", None, True])
def test_gate_time_refuses_a_bad_clock(clock):
    with pytest.raises(PathError, match="count clock"):
        gate_time(0, clock)


def test_count_of_a_known_frequency():
    # 40 MHz over 2^8 cycles of 10 ns is exactly 102.4 edges
    assert count(40e6, 2, 0.0, 100e6) == 102
    assert count(40e6, 2, 0.59, 100e6) == 102
    assert count(40e6, 2, 0.61, 100e6) == 103


def test_count_at_a_slower_clock():
    # 2^8 cycles of 12.5 ns hold exactly 128 edges of 40 MHz, and at 90 MHz 113.78
    assert count(40e6, 2, 0.0, 80e6) == 128
    assert count(40e6, 2, 0.2, 90e6) == 113
    assert count(40e6, 2, 0.3, 90e6) == 114


def test_count_doubles_with_frequency():
    assert count(80e6, 2, 0.0, 100e6) == 204


def test_count_refuses_a_phase_outside_one_cycle():
    with pytest.raises(PathError):
        count(40e6, 2, 1.0, 100e6)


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


def test_segment_gains_of_a_known_table():
    # each change over its segment's midpoint: 1/2 over 1 below, then 4/7 over 1/2
    table = Oscillator([1.0, 3.0, 5.0], [1.0, 5 / 3, 3.0])
    assert table.segment_gains() == pytest.approx([0.5, 8 / 7])


def test_counts_repeat_with_the_seed():
    currents = [31.37e-6 * (1 + 0.01 * index) for index in range(5)]
    assert counts(currents, OSCILLATOR, 8, 3, 100e6) == counts(currents, OSCILLATOR, 8, 3, 100e6)


def test_counts_scale_with_the_clock_period():
    currents = [31.37e-6 * (1 + 0.01 * index) for index in range(5)]
    at_100 = counts(currents, OSCILLATOR, 8, 3, 100e6)
    at_80 = counts(currents, OSCILLATOR, 8, 3, 80e6)
    assert all(abs(slow - fast * 1.25) <= 2 for slow, fast in zip(at_80, at_100))


def test_phase_from_the_last_edge_before_the_gate():
    edges = [0.0, 25e-9, 50e-9, 75e-9]
    assert phase_at(60e-9, edges, 40e6) == pytest.approx(0.4)
    with pytest.raises(PathError):
        phase_at(-1e-9, edges, 40e6)


# COUNT CLOCK

def test_nearest_ratio_of_known_rings():
    assert nearest_ratio(75e6, 100e6) == (Fraction(3, 4), pytest.approx(0.0))
    assert nearest_ratio(75e6, 90e6) == (Fraction(3, 4), pytest.approx(1 / 9))
    assert nearest_ratio(75e6, 80e6) == (Fraction(1, 1), pytest.approx(0.0625))
    assert nearest_ratio(20e6, 100e6) == (Fraction(1, 4), pytest.approx(0.2))
    assert nearest_ratio(130e6, 100e6) == (Fraction(4, 3), pytest.approx(0.025))


def test_nearest_ratio_on_either_side():
    assert nearest_ratio(52e6, 100e6) == (Fraction(1, 2), pytest.approx(0.04))
    assert nearest_ratio(48e6, 100e6) == (Fraction(1, 2), pytest.approx(0.04))
    assert nearest_ratio(34e6, 100e6)[0] == Fraction(1, 3)
    assert nearest_ratio(32e6, 100e6)[0] == Fraction(1, 3)


def test_nearest_ratio_keeps_denominators_up_to_four():
    # 3/5 of the clock is no ratio of the set, so 60 MHz sits 10% from 2/3
    assert nearest_ratio(60e6, 100e6) == (Fraction(2, 3), pytest.approx(0.1))


def test_the_clocks_clear_every_ring_from_15_to_96_mhz():
    rings = np.arange(15e6, 96e6 + 1, 5e3)
    edges = [clock * float(Fraction(numerator, denominator)) * (1 + sign * CLEARANCE)
             for clock in COUNT_CLOCKS for denominator in range(1, 5) for numerator in range(1, 30)
             for sign in (-1, 1)]
    rings = np.concatenate([rings, [edge for edge in edges if 15e6 <= edge <= 96e6]])
    worst = min(max(clearance(float(ring), clock) for clock in COUNT_CLOCKS) for ring in rings)
    assert worst >= CLEARANCE
    # least where 2/3 of 100 and 90 MHz, or 100 and 90 MHz themselves, close in from both sides
    assert worst == pytest.approx(1 / 19, abs=1e-4)


def test_one_clock_alone_does_not_clear_the_range():
    rings = np.arange(15e6, 96e6, 0.1e6)
    for clock in COUNT_CLOCKS:
        assert min(clearance(float(ring), clock) for ring in rings) < CLEARANCE


def test_every_coarse_count_of_a_ring_in_range_gets_a_clear_clock():
    gate = gate_time(COARSE_GATE_LOG2, COARSE_CLOCK)
    for ring in np.arange(15e6, 96e6 + 1, 10e3):
        for phase in (0.0, 0.999999):
            choice = choose_clock(count(float(ring), COARSE_GATE_LOG2, phase, COARSE_CLOCK))
            assert choice.clock in COUNT_CLOCKS
            assert choice.clearance >= CLEARANCE
            assert abs(choice.ring - ring) < 1 / gate


@pytest.mark.parametrize("ring", [5e6, 12.5e6, 98.5e6, 150e6])
def test_a_ring_outside_the_range_is_refused(ring):
    for phase in (0.0, 0.5, 0.999999):
        coarse = count(ring, COARSE_GATE_LOG2, phase, COARSE_CLOCK)
        with pytest.raises(ClockError, match="outside the 15 to 96 MHz"):
            choose_clock(coarse)


@pytest.mark.parametrize("coarse, clock", [(48, 90e6), (40, 100e6), (29, 80e6), (10, 100e6)])
def test_known_choices(coarse, clock):
    # 75.0, 62.5, 45.3 and 15.6 MHz
    assert choose_clock(coarse).clock == clock


def test_the_clock_with_the_most_clearance_is_chosen():
    gate = gate_time(COARSE_GATE_LOG2, COARSE_CLOCK)
    for coarse in range(9, 63):
        best = max(clearance(coarse / gate, clock) for clock in COUNT_CLOCKS)
        assert choose_clock(coarse).clearance == best


@pytest.mark.parametrize("coarse", [0, -3, 47.0, "47", None, True, SATURATED])
def test_a_garbled_coarse_count_is_refused(coarse):
    with pytest.raises(ClockError):
        choose_clock(coarse)


def test_command_line(capsys):
    assert countclock.main(["48"]) == 0
    assert capsys.readouterr().out.strip() == "90"
    assert countclock.main(["70"]) == 2
    assert "outside" in capsys.readouterr().err
    assert countclock.main(["4x"]) == 2


def test_production_counts_at_the_chosen_clock():
    currents = [31.37e-6] + [31.37e-6 * (1 + 0.002 * (index - 15)) for index in range(1, 30)]
    near_three_quarters = Oscillator([28e-6, 31.37e-6, 35e-6], [67e6, 75e6, 83.7e6])
    choice, measured = production_counts(currents, near_three_quarters, 8, 3)
    assert choice.clock == 90e6
    assert measured == counts(currents, near_three_quarters, 8, 3, 90e6)
    choice, measured = production_counts(currents, OSCILLATOR, 8, 3)
    assert choice.clock == 100e6
    assert measured == counts(currents, OSCILLATOR, 8, 3, 100e6)


def test_coarse_count_of_half_unit_zero():
    currents = [31.37e-6] + [35e-6] * 29
    # 40.3 MHz over 640 ns is 25.79 edges
    assert coarse_count(currents, OSCILLATOR, 1) in (25, 26)
    assert {coarse_count(currents, OSCILLATOR, seed) for seed in range(40)} == {25, 26}


# COUNT BENCH

def test_the_count_deck_at_100_mhz_keeps_the_harness_timing():
    assert count_bench.parked_time(100e6) == pytest.approx(100e-9)
    assert count_bench.table_start(100e6) == pytest.approx(160e-9)
    assert count_bench.count_cycles(0, 100e6, 20e6) == 64 + 24 + 15
    assert count_bench.count_cycles(3, 90e6, 60e6) == 512 + 24 + 5


def test_the_count_deck_clock_matches_the_harness_pulse_at_100_mhz():
    harness = (Path(__file__).resolve().parents[1] / "benches/include/harness.spice").read_text()
    fields = re.search(r"(?m)^vclock \S+ 0 pulse\(0 \{dvdd\} (.*)\)", harness)[1].split()
    altered = re.search(r"\[ 0 1.8 (.*) \]", count_bench.clock_pulse(100e6, 1.8))[1].split()
    assert [spice_number(field) for field in altered] == pytest.approx([spice_number(field) for field in fields])
    slower = re.search(r"\[ 0 1.8 (.*) \]", count_bench.clock_pulse(80e6, 1.8))[1].split()
    assert spice_number(slower[-1]) == pytest.approx(12.5e-9)
    assert spice_number(slower[-2]) == pytest.approx(6.15e-9)


def test_the_count_bench_refuses_a_table_under_half_gain():
    count_bench.check_gain(Oscillator([1.0, 3.0, 5.0], [1.0, 5 / 3, 3.0]))
    with pytest.raises(BenchDataError, match="gain of 0.400"):
        count_bench.check_gain(Oscillator([1.0, 3.0, 5.0], [1.0, 1.5, 3.0]))
    with pytest.raises(BenchDataError, match="gain of 0.444 from 3"):
        count_bench.check_gain(Oscillator([1.0, 3.0, 5.0], [1.0, 2.0, 2.5]))


def spice_number(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


# COUNT CLOCK RECORD

def sweep(nominal_ring, gain=1.0):
    currents = [31.37 * float(scale) for scale in count_clock_record.SCALES]
    rings = [nominal_ring / 1e6 * (float(scale) ** gain) for scale in count_clock_record.SCALES]
    figures = [(f"current_ua_scale_{scale}", f"{current}") for scale, current in zip(count_clock_record.SCALES, currents)]
    figures += [(f"frequency_mhz_scale_{scale}", f"{ring}") for scale, ring in zip(count_clock_record.SCALES, rings)]
    return figures + [("frequency_nominal_mhz", f"{nominal_ring / 1e6}")]


def test_record_reads_the_deck_sweep():
    currents, frequencies, ring = count_clock_record.ring_table(sweep(75e6))
    assert ring == pytest.approx(75e6)
    assert frequencies[3] == pytest.approx(75.0)


def test_record_refuses_a_missing_or_falling_sweep():
    with pytest.raises(ValueError, match="frequency_mhz_scale_1.1"):
        count_clock_record.ring_table([pair for pair in sweep(75e6) if pair[0] != "frequency_mhz_scale_1.1"])
    with pytest.raises(ValueError, match="does not rise"):
        count_clock_record.ring_table(sweep(75e6, gain=-1.0))


def test_record_spread_clearance_of_a_known_ring():
    # a ring 3 x 1.4% below 75 MHz sits 6.44% above 3/4 of 90 MHz, the nearest of the band
    currents, frequencies, _ = count_clock_record.ring_table(sweep(75e6))
    assert count_clock_record.spread_clearance(currents, frequencies, 90e6) == pytest.approx(75 * 0.958 / 67.5 - 1)


def test_record_lists_both_coarse_counts_and_their_clocks():
    currents, frequencies, ring = count_clock_record.ring_table(sweep(63.68e6))
    lines = count_clock_record.crossing_lines("ss_count_rc_high", ring, currents, frequencies)
    assert [line.split()[4:6] for line in lines] == [["40", "100"], ["41", "80"]]
