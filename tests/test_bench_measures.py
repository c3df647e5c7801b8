import numpy as np
import pytest

from ronsel.benches.common import core_deck
from ronsel.benches.osc import frequency
from ronsel.benches.settle import crossing
from ronsel.waves import BenchDataError


def square(frequency_hz, duration=1e-6, points=200001):
    time = np.linspace(0, duration, points)
    return time, np.where(np.sin(2 * np.pi * frequency_hz * time) > 0, 1.8, 0.0)


def test_frequency_of_a_known_square():
    time, values = square(40e6)
    assert frequency(time, values, 0.9, (100e-9, 900e-9)) == pytest.approx(40e6, rel=1e-3)


def test_frequency_tells_double_from_single():
    time, values = square(80e6)
    assert frequency(time, values, 0.9, (100e-9, 900e-9)) == pytest.approx(80e6, rel=1e-3)


def test_frequency_refuses_a_stopped_oscillator():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(BenchDataError, match="edges"):
        frequency(time, np.zeros_like(time), 0.9, (100e-9, 900e-9))


def test_crossing_picks_the_edge_direction():
    time = np.linspace(0, 10e-9, 10001)
    values = np.where(time < 3e-9, 0.0, np.where(time < 6e-9, 1.8, 0.0))
    assert crossing(time, values, 0.9, 0.0, True) == pytest.approx(3e-9, abs=2e-12)
    assert crossing(time, values, 0.9, 0.0, False) == pytest.approx(6e-9, abs=2e-12)
    assert crossing(time, values, 0.9, 4e-9, False) == pytest.approx(6e-9, abs=2e-12)


def test_crossing_missing_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(BenchDataError):
        crossing(time, np.zeros_like(time), 0.9, 0.0, True)


def options_line(deck):
    return next(line for line in deck.split("\n") if line.startswith(".options"))


def test_core_deck_options_by_kind():
    assert options_line(core_deck({"bench": "none"}, "op")) == ".options klu xtrtol=7"
    assert options_line(core_deck({"bench": "count"}, "op", oscillator=True)) == ".options klu"
    assert options_line(core_deck({"bench": "step"}, "op", dynamics=True)) == ".options klu reltol=1e-4"
    assert options_line(core_deck({"bench": "power"}, "op", dynamics=True, trtol=3)) == ".options klu reltol=1e-4 xtrtol=3"


def test_core_deck_refuses_a_trtol_outside_the_step_decks():
    with pytest.raises(ValueError):
        core_deck({"bench": "dnl"}, "op", trtol=3)
