"""The count path against transistor counts recorded from the count bench at tt on two seeds."""

import json

import pytest

from ronsel.countpath import Oscillator, count

RECORD = json.load(open("tests/cases/count_record.json"))
GATE_LOG2 = 2


def predicted(sample, gain_scale=1.0):
    oscillator = Oscillator(sample["table_currents"], sample["table_frequencies"])
    centre = oscillator.frequency(sum(sample["table_currents"]) / len(sample["table_currents"]))
    counts = []
    for run in sample["runs"]:
        frequency = centre + (oscillator.frequency(run["current"]) - centre) * gain_scale
        phase = ((run["gate_open"] - run["edge_before"]) * frequency) % 1.0
        counts.append(count(frequency, GATE_LOG2, phase))
    return counts


def difference_error(sample, gain_scale=1.0):
    expected = predicted(sample, gain_scale)
    measured = [run["measured"] for run in sample["runs"]]
    return abs((measured[0] - measured[1]) - (expected[0] - expected[1]))


@pytest.mark.parametrize("index", [0, 1])
def test_path_difference_matches_the_transistors(index):
    assert difference_error(RECORD["samples"][index]) <= 2


# Listed miss: seed 1's two half-units differ by only 5 counts, so half the gain misses
# their difference by 2 counts, which the 2-count limit still allows.
@pytest.mark.parametrize("index", [pytest.param(0, marks=pytest.mark.xfail(reason="seed 1: halved gain misses the difference by exactly 2 counts", strict=True)), 1])
def test_halved_gain_misses_the_transistors(index):
    assert difference_error(RECORD["samples"][index], gain_scale=0.5) > 2


@pytest.mark.parametrize("index", [0, 1])
def test_doubled_gain_misses_the_transistors(index):
    assert difference_error(RECORD["samples"][index], gain_scale=2.0) > 2
