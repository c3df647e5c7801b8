import math

import numpy as np
import pytest

from ronsel.benches.wakeup import wakeup_time
from ronsel.waves import BenchDataError

SUPPLY = 1.62
FULL_SCALE = 0.27


def run(tau, wake=50e-9, duration=1.25e-6, step=0.1e-9):
    """A clock at 100 MHz, sleep falling at wake and a full-scale output rising from zero with time constant tau."""
    time = np.arange(0, duration + step / 2, step)
    clock = np.where((time % 10e-9) < 5e-9, 0.0, SUPPLY)
    sleep = np.where(time < wake, SUPPLY, 0.0)
    output = np.where(time < wake, 0.0, FULL_SCALE * (1 - np.exp(-(time - wake) / tau)))
    return time, output, clock, sleep


def test_exponential_settles_at_its_known_time():
    time, output, clock, sleep = run(50e-9)
    wakeup, final, band, asleep = wakeup_time(time, output, clock, sleep, SUPPLY / 2)
    assert final == pytest.approx(FULL_SCALE, rel=1e-6)
    assert band == pytest.approx(FULL_SCALE / 510, rel=1e-6)
    assert wakeup == pytest.approx(50e-9 * math.log(510), abs=0.2e-9)
    assert asleep == 0


def test_last_exit_counts_after_an_overshoot():
    time, output, clock, sleep = run(20e-9)
    # a dip of 1 LSB at 600 ns, long after the exponential has settled
    output = output - np.where((time > 600e-9) & (time < 610e-9), FULL_SCALE / 255, 0.0)
    wakeup, *_ = wakeup_time(time, output, clock, sleep, SUPPLY / 2)
    assert wakeup == pytest.approx(610e-9 - 50e-9, abs=0.2e-9)


def test_run_that_ends_unsettled_fails():
    time, output, clock, sleep = run(300e-9)
    with pytest.raises(BenchDataError, match="too short"):
        wakeup_time(time, output, clock, sleep, SUPPLY / 2)


def test_sleep_that_never_falls_fails():
    time, output, clock, _ = run(50e-9)
    with pytest.raises(BenchDataError, match="exactly 1"):
        wakeup_time(time, output, clock, np.full_like(time, SUPPLY), SUPPLY / 2)


def test_output_that_stays_at_zero_fails():
    time, _, clock, sleep = run(50e-9)
    with pytest.raises(BenchDataError, match="full-scale"):
        wakeup_time(time, np.zeros_like(time), clock, sleep, SUPPLY / 2)
