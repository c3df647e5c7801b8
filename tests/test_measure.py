import math

import numpy as np
import pytest

from ronsel.measure import (count_error, current_shift, endpoint_error, largest_excursion, period_means, settled_levels,
                            settling_time, step_areas, unit_dnl, unit_dnl_from_currents)
from ronsel.waves import BenchDataError, Wave, read_events, read_wave

LSB = 0.5 / 255


def line_levels(codes, offsets=None):
    offsets = offsets or {}
    return [(code, -0.25 + code * LSB + offsets.get(code, 0) * LSB) for code in codes]


def test_endpoint_error_of_a_straight_line_is_zero():
    assert endpoint_error(line_levels(range(256))) == pytest.approx(0, abs=1e-9)


def test_endpoint_error_finds_one_bent_code():
    assert endpoint_error(line_levels(range(256), {100: 0.3})) == pytest.approx(0.3, rel=1e-6)
    assert endpoint_error(line_levels(range(256), {100: -0.6})) == pytest.approx(0.6, rel=1e-6)


def test_endpoint_error_is_in_lsb_of_the_measured_span():
    # a half-size output with the same bend in volts reads twice the error
    levels = [(code, 0.5 * level) for code, level in line_levels(range(256))]
    levels[50] = (50, levels[50][1] + 0.3 * LSB)
    assert endpoint_error(levels) == pytest.approx(0.6, rel=1e-6)


def test_endpoint_error_refuses_a_falling_output():
    levels = [(code, -level) for code, level in line_levels(range(256))]
    with pytest.raises(BenchDataError, match="does not rise"):
        endpoint_error(levels)


def test_endpoint_error_needs_both_ends():
    with pytest.raises(BenchDataError, match="no settled level"):
        endpoint_error(line_levels(range(1, 256)))


def test_unit_dnl_known_step():
    codes = [0, 255] + [code for unit in range(1, 16) for code in (16 * unit - 1, 16 * unit)]
    dnl = unit_dnl(line_levels(codes, {48: 0.4, 144: -0.7}))
    assert dnl[2] == pytest.approx(0.4, abs=1e-9)
    assert dnl[8] == pytest.approx(-0.7, abs=1e-9)
    assert max(abs(value) for index, value in enumerate(dnl) if index not in (2, 8)) < 1e-9


def test_settled_levels_reads_the_end_of_each_cycle():
    time = np.linspace(0, 40e-9, 4001)
    outp = np.where(time < 10e-9, 0.1, np.where(time < 20e-9, 0.2, 0.3))
    wave = Wave(time, {"v(outp)": outp, "v(outn)": np.zeros_like(time)})
    edges = [(0.0, 5, 0), (10e-9, 6, 0), (20e-9, 7, 0), (30e-9, 8, 0)]
    levels = settled_levels(wave, edges)
    assert levels == [(5, pytest.approx(0.1)), (6, pytest.approx(0.2)), (7, pytest.approx(0.3))]


def exponential_step(tau, amplitude=0.5):
    time = np.linspace(0, 20e-9, 20001)
    start = 2e-9
    value = np.where(time < start, 0, amplitude * (1 - np.exp(-(time - start) / tau)))
    return time, value, start


def test_settling_time_of_an_exponential():
    tau = 0.5e-9
    time, value, start = exponential_step(tau)
    band = 0.5 * LSB
    expected = tau * math.log(0.5 / band)
    assert settling_time(time, value, start, 20e-9, band) == pytest.approx(expected, rel=0.01)


def test_settling_time_doubles_with_tau():
    band = 0.5 * LSB
    first = settling_time(*exponential_step(0.4e-9)[:2], 2e-9, 20e-9, band)
    second = settling_time(*exponential_step(0.8e-9)[:2], 2e-9, 20e-9, band)
    assert second == pytest.approx(2 * first, rel=0.02)


def test_settling_time_falling_step():
    time, value, start = exponential_step(0.5e-9)
    falling = settling_time(time, 0.5 - value, start, 20e-9, 0.5 * LSB)
    rising = settling_time(time, value, start, 20e-9, 0.5 * LSB)
    assert falling == pytest.approx(rising, rel=1e-3)


def test_settling_time_refuses_a_window_outside_the_wave():
    time, value, _ = exponential_step(0.5e-9)
    with pytest.raises(BenchDataError):
        settling_time(time, value, 2e-9, 30e-9, 0.001)


def glitch_wave(pulses, points=20001):
    """A settled level of 0.25 V from 0 to 20 ns with Gaussian pulses of (centre, height in LSB)."""
    time = np.linspace(0, 20e-9, points)
    value = np.full_like(time, 0.25)
    for centre, height in pulses:
        value += height * LSB * np.exp(-(((time - centre) / 0.2e-9) ** 2))
    return time, value


def test_excursion_of_a_known_glitch():
    time, value = glitch_wave([(8e-9, 2.2)])
    assert largest_excursion(time, value, 6e-9, 19e-9, LSB) == pytest.approx(2.2, rel=1e-3)


def test_excursion_keeps_its_sign_and_scales_with_the_step():
    time, value = glitch_wave([(8e-9, -1.5)])
    assert largest_excursion(time, value, 6e-9, 19e-9, LSB) == pytest.approx(-1.5, rel=1e-3)
    assert largest_excursion(time, value, 6e-9, 19e-9, 2 * LSB) == pytest.approx(-0.75, rel=1e-3)


def test_excursion_picks_the_larger_in_both_orders():
    first = glitch_wave([(8e-9, 1.0), (12e-9, -1.5)])
    second = glitch_wave([(8e-9, -1.5), (12e-9, 1.0)])
    assert largest_excursion(*first, 6e-9, 19e-9, LSB) == pytest.approx(-1.5, rel=1e-3)
    assert largest_excursion(*second, 6e-9, 19e-9, LSB) == pytest.approx(-1.5, rel=1e-3)


def test_excursion_ignores_what_comes_before_the_window():
    # the main step at 2 ns must not count against the glitch after the fall of ck
    time, value = glitch_wave([(2e-9, 40.0), (8e-9, 0.8)])
    assert largest_excursion(time, value, 6e-9, 19e-9, LSB) == pytest.approx(0.8, rel=1e-3)


def test_excursion_refuses_bad_input():
    time, value = glitch_wave([(8e-9, 1.0)])
    with pytest.raises(BenchDataError, match="outside"):
        largest_excursion(time, value, 6e-9, 30e-9, LSB)
    with pytest.raises(BenchDataError, match="outside"):
        largest_excursion(time, value, 12e-9, 6e-9, LSB)
    with pytest.raises(BenchDataError, match="not positive"):
        largest_excursion(time, value, 6e-9, 19e-9, 0.0)
    garbled = value.copy()
    garbled[9000] = np.nan
    with pytest.raises(BenchDataError, match="not a number"):
        largest_excursion(time, garbled, 6e-9, 19e-9, LSB)
    with pytest.raises(BenchDataError, match="too few"):
        largest_excursion(time[:3], value[:3], 0.0, 0.5e-12, LSB)


def test_count_error_takes_the_worst_of_three():
    assert count_error([100, 80], [99, 83]) == 4
    assert count_error([80, 100], [83, 99]) == 4
    assert count_error([100, 80], [100, 80]) == 0


def test_count_error_needs_two_counts():
    with pytest.raises(BenchDataError):
        count_error([100], [100, 80])


def test_current_shift_picks_the_worst_in_either_order():
    normal = [31.0e-6, 32.0e-6, 30.0e-6]
    test = [31.0e-6, 32.032e-6, 30.0e-6]
    assert current_shift(normal, test) == (pytest.approx(0.1), 1)
    assert current_shift(normal[::-1], test[::-1]) == (pytest.approx(0.1), 1)
    shrunk = [31.0e-6, 32.0e-6, 29.94e-6]
    assert current_shift(normal, shrunk) == (pytest.approx(0.2), 2)


def test_current_shift_refuses_a_dead_half_unit():
    with pytest.raises(BenchDataError, match="half-unit 1"):
        current_shift([31e-6, 0.0], [31e-6, 31e-6])


def test_current_shift_refuses_unequal_lists():
    with pytest.raises(BenchDataError):
        current_shift([31e-6] * 3, [31e-6] * 2)


def test_read_wave_missing_and_garbled(tmp_path):
    with pytest.raises(BenchDataError, match="missing"):
        read_wave(tmp_path / "wave.txt")
    (tmp_path / "wave.txt").write_text("time v(outp) v(outn)\n0 0.1 0.2\n1e-9 0.1 zz\n")
    with pytest.raises(BenchDataError, match="not a row of numbers"):
        read_wave(tmp_path / "wave.txt")
    (tmp_path / "wave.txt").write_text("v(outp)\n0 0.1\n")
    with pytest.raises(BenchDataError, match="header"):
        read_wave(tmp_path / "wave.txt")


def test_read_events_needs_an_end(tmp_path):
    (tmp_path / "events.txt").write_text("bench ramp map 0\nmap_error 0\nedge 5.0 0 0\n")
    with pytest.raises(BenchDataError, match="end"):
        read_events(tmp_path / "events.txt")
    (tmp_path / "events.txt").write_text("map_error 0\nedge 5.0 zero 0\nend 10\n")
    with pytest.raises(BenchDataError, match="cannot read"):
        read_events(tmp_path / "events.txt")


# DNL FROM CURRENTS
IDENTITY = [half // 2 for half in range(30)]
HALF = 8.0
LSB_CELLS = [1.0, 2.0, 4.0, 8.0]


def test_dnl_from_equal_currents_is_zero():
    assert unit_dnl_from_currents([HALF] * 30, LSB_CELLS, IDENTITY) == pytest.approx([0.0] * 15, abs=1e-12)


def test_dnl_from_currents_finds_one_strong_unit():
    halves = [HALF] * 30
    halves[6] = HALF + 0.5   # position 3, switched on at code 64
    dnl = unit_dnl_from_currents(halves, LSB_CELLS, IDENTITY)
    lsb = (30 * HALF + 15 + 0.5) / 255
    assert dnl[3] == pytest.approx((16.5 - 15) / lsb - 1, abs=1e-9)
    assert dnl[3] > 0.45
    assert dnl[2] < 0


def test_dnl_from_currents_follows_the_map():
    halves = [HALF] * 30
    halves[0] = HALF - 1.0
    positions = list(IDENTITY)
    positions[0], positions[28] = 14, 0
    dnl = unit_dnl_from_currents(halves, LSB_CELLS, positions)
    assert dnl[14] < -0.9
    assert abs(dnl[0]) < 0.1


def test_dnl_from_currents_sees_a_doubled_binary_sum():
    dnl = unit_dnl_from_currents([HALF] * 30, [2.0, 4.0, 8.0, 16.0], IDENTITY)
    assert dnl[0] == pytest.approx((16 - 30) / ((30 * HALF + 30) / 255) - 1, abs=1e-9)


@pytest.mark.parametrize("halves, binary, positions", [
    ([HALF] * 29, LSB_CELLS, IDENTITY),
    ([HALF] * 30, LSB_CELLS[:3], IDENTITY),
    ([HALF] * 29 + [float("nan")], LSB_CELLS, IDENTITY),
    ([HALF] * 29 + [-1.0], LSB_CELLS, IDENTITY),
    ([HALF] * 30, LSB_CELLS, [0] * 30),
])
def test_dnl_from_currents_refuses_garbled_input(halves, binary, positions):
    with pytest.raises(BenchDataError):
        unit_dnl_from_currents(halves, binary, positions)


# STEP AREAS
PERIOD = 10e-9
RISE = (0.3e-9, 0.4e-9)  # delay after the clock edge and time constant
FALL = (0.5e-9, 0.6e-9)


def stepping(codes, rise=RISE, fall=FALL, points_per_ns=200):
    """A clock that crosses half its swing at 5.05 ns plus 10k ns, each code's step from its crossing, and the driver's edges 10 ps late."""
    time = np.linspace(0, (len(codes) + 1) * PERIOD, int((len(codes) + 1) * PERIOD * 1e9 * points_per_ns) + 1)
    clock = np.clip(((time - 5e-9) % PERIOD) / 0.1e-9, 0, 1) * (((time - 5e-9) % PERIOD) < 5e-9) * 1.8
    clock[time < 5e-9] = 0.0
    output = np.full_like(time, codes[0] * LSB)
    for index in range(1, len(codes)):
        delay, tau = rise if codes[index] > codes[index - 1] else fall
        start = 5.05e-9 + index * PERIOD + delay
        after = time >= start
        output[after] += (codes[index] - codes[index - 1]) * LSB * (1 - np.exp(-(time[after] - start) / tau))
    edges = [(5.06e-9 + index * PERIOD, code, 0) for index, code in enumerate(codes)]
    return time, output, clock, edges


def test_step_areas_of_unequal_rise_and_fall_in_both_orders():
    # a step delayed by d with time constant tau lies d + tau behind the ideal step
    for codes in ([0, 0, 255, 0, 0], [255, 255, 0, 255, 255]):
        time, output, clock, edges = stepping(codes)
        rise, fall = step_areas(time, output, clock, 0.9, edges, [(0, 255), (255, 0)], PERIOD)
        assert rise == pytest.approx(-0.7e-9, abs=2e-12)
        assert fall == pytest.approx(-1.1e-9, abs=2e-12)


def test_step_areas_of_a_mid_code_step_read_its_own_occurrence():
    time, output, clock, edges = stepping([0, 128, 0, 128, 128], rise=RISE)
    late = output.copy()
    late[time > 35e-9] = np.interp(time[time > 35e-9] - 0.2e-9, time, output)  # the second rise 0.2 ns later
    first, second = step_areas(time, late, clock, 0.9, edges, [(0, 128), (0, 128)], PERIOD)
    assert first == pytest.approx(-0.7e-9, abs=2e-12)
    assert second == pytest.approx(-0.9e-9, abs=2e-12)


def test_step_areas_refuse_a_swapped_clock_edge():
    time, output, clock, edges = stepping([0, 0, 255, 0, 0])
    with pytest.raises(BenchDataError, match="clock crossings"):
        step_areas(time, output, 1.8 - clock, 0.9, edges, [(0, 255)], PERIOD)


def test_step_areas_refuse_a_step_before_its_clock_edge():
    time, output, clock, edges = stepping([0, 0, 255, 0, 0])
    early = [(moment - (PERIOD if code == 255 and index == 2 else 0), code, test) for index, (moment, code, test) in enumerate(edges)]
    shifted = np.interp(time + 2e-9, time, output)  # the step 2 ns before the clock
    with pytest.raises(BenchDataError, match="has moved"):
        step_areas(time, shifted, clock, 0.9, edges, [(0, 255)], PERIOD)
    with pytest.raises(BenchDataError):
        step_areas(time, output, clock, 0.9, early, [(0, 255)], PERIOD)


def test_step_areas_refuse_a_missing_step():
    time, output, clock, edges = stepping([0, 0, 255, 255, 255])
    with pytest.raises(BenchDataError, match="from code 255 to 0"):
        step_areas(time, output, clock, 0.9, edges, [(0, 255), (255, 0)], PERIOD)
    with pytest.raises(BenchDataError, match="need 2"):
        step_areas(time, output, clock, 0.9, edges, [(0, 255), (0, 255)], PERIOD)


def test_step_areas_refuse_a_wave_that_stops_short_or_is_garbled():
    time, output, clock, edges = stepping([0, 0, 255, 0, 0])
    cut = time < 42e-9
    with pytest.raises(BenchDataError):
        step_areas(time[cut], output[cut], clock[cut], 0.9, edges, [(255, 0)], PERIOD)
    garbled = output.copy()
    garbled[100] = np.nan
    with pytest.raises(BenchDataError, match="not a finite number"):
        step_areas(time, garbled, clock, 0.9, edges, [(0, 255)], PERIOD)


def test_period_means_of_a_known_step():
    # over its own period a step of 1 LSB delayed by 0.7 ns in all sits 0.07 LSB low
    time, output, clock, edges = stepping([0, 1, 1, 1], fall=RISE)
    means = period_means(time, output, clock, 0.9, edges[:3], PERIOD)
    assert [code for code, _ in means] == [0, 1, 1]
    assert means[0][1] == pytest.approx(0.0, abs=1e-9)
    assert means[1][1] == pytest.approx(0.93 * LSB, rel=1e-3)
    assert means[2][1] == pytest.approx(LSB, rel=1e-4)
    cut = time < 44e-9
    with pytest.raises(BenchDataError, match="clock crossings"):
        period_means(time[cut], output[cut], clock[cut], 0.9, edges, PERIOD)
