"""The count path against transistor counts recorded at a gate of 2^9 on two seeds (make count-record)."""

import json

import pytest

from ronsel.countpath import Oscillator, count

RECORD = json.load(open("tests/cases/count_record.json"))
CLOCK = 100e6  # the harness's clk, at which the record was taken
SAMPLES = range(len(RECORD["samples"]))


def predicted(sample, gain_scale=1.0):
    oscillator = Oscillator(sample["table_currents"], sample["table_frequencies"])
    centre = oscillator.frequency(sum(sample["table_currents"]) / len(sample["table_currents"]))
    counts = []
    for run in sample["runs"]:
        frequency = centre + (oscillator.frequency(run["current"]) - centre) * gain_scale
        phase = ((run["gate_open"] - run["edge_before"]) * frequency) % 1.0
        counts.append(count(frequency, sample["gate_log2"], phase, CLOCK))
    return counts


def difference_error(sample, gain_scale=1.0):
    expected = predicted(sample, gain_scale)
    measured = [run["measured"] for run in sample["runs"]]
    return abs((measured[0] - measured[1]) - (expected[0] - expected[1]))


def test_record_holds_two_seeds_at_the_long_gate():
    assert len(RECORD["samples"]) == 2
    assert all(sample["gate_log2"] == 3 for sample in RECORD["samples"])


@pytest.mark.parametrize("index", SAMPLES)
def test_path_matches_the_transistors(index):
    sample = RECORD["samples"][index]
    errors = [abs(run["measured"] - value) for run, value in zip(sample["runs"], predicted(sample))]
    assert max(errors) <= 2
    assert difference_error(sample) <= 2


@pytest.mark.parametrize("index", SAMPLES)
def test_halved_gain_misses_the_transistors(index):
    assert difference_error(RECORD["samples"][index], gain_scale=0.5) > 2


@pytest.mark.parametrize("index", SAMPLES)
def test_doubled_gain_misses_the_transistors(index):
    assert difference_error(RECORD["samples"][index], gain_scale=2.0) > 2
