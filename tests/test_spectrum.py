import math

import numpy as np
import pytest

from ronsel.spectrum import analyse, find_record, harmonics, sine_codes
from ronsel.waves import BenchDataError

RATE = 100e6


def tone(size, cycles, spurs=()):
    """A unit sine of the given periods, plus (periods, dBc) lines, with a small offset."""
    samples = np.arange(size)
    record = 0.2 + np.sin(2 * np.pi * cycles * samples / size + 0.3)
    for periods, level in spurs:
        record += 10 ** (level / 20) * np.sin(2 * np.pi * periods * samples / size + 1.1)
    return record


def test_coherent_tone_with_known_harmonic():
    # 29 periods in 64 samples: the third harmonic folds to bin 23
    result = analyse(tone(64, 29, [(87, -62.0)]), RATE, 29)
    assert result.coherent
    assert result.sfdr_dbc == pytest.approx(62.0, abs=0.1)
    assert result.tone_hz == pytest.approx(29 / 64 * RATE)
    assert result.spur_hz == pytest.approx(23 / 64 * RATE)


def test_the_largest_spur_sets_the_figure_in_either_order():
    for first, second in ((-70.0, -55.0), (-55.0, -70.0)):
        result = analyse(tone(256, 61, [(122, first), (183, second)]), RATE, 61)
        assert result.sfdr_dbc == pytest.approx(55.0, abs=0.1)
        assert result.spur_hz == pytest.approx((122 if first > second else 256 - 183) / 256 * RATE)


def test_spur_level_is_not_read_as_amplitude():
    # a factor of 2 in amplitude is 6 dB
    assert analyse(tone(128, 13, [(26, -40.0)]), RATE, 13).sfdr_dbc == pytest.approx(40.0, abs=0.1)
    assert analyse(tone(128, 13, [(26, -40.0 + 20 * math.log10(2))]), RATE, 13).sfdr_dbc == pytest.approx(33.98, abs=0.1)


def test_record_that_is_not_coherent_is_windowed():
    result = analyse(tone(1024, 100.37, [(200.74, -60.0)]), RATE, 100.37)
    assert not result.coherent
    assert result.sfdr_dbc == pytest.approx(60.0, abs=0.1)


def test_short_record_fails():
    with pytest.raises(BenchDataError, match="too short"):
        analyse(tone(8, 3), RATE, 3)


def test_record_with_nan_fails():
    record = tone(64, 29, [(87, -60.0)])
    record[10] = np.nan
    with pytest.raises(BenchDataError, match="not a finite number"):
        analyse(record, RATE, 29)


def test_tone_beyond_half_the_rate_fails():
    with pytest.raises(BenchDataError, match="clear of DC"):
        analyse(tone(64, 40), RATE, 40)


def test_sine_codes_span_the_range():
    codes = sine_codes()
    assert len(codes) == 64 and min(codes) == 0 and max(codes) == 255
    assert codes[:4] == [128, 165, 57, 226]


def test_record_is_found_by_its_codes():
    codes = sine_codes()
    levels = [(0, 0.0)] * 5 + [(code, code * 0.01) for code in codes] + [(codes[-1], 9.0)] * 3
    assert find_record(levels, codes) == pytest.approx(np.array(codes) * 0.01)
    with pytest.raises(BenchDataError, match="not found"):
        find_record(levels[:40], codes)


def test_harmonics_are_read_in_amplitude_where_they_fold():
    # in 64 samples the second and third harmonics of 29 periods fold to bins 6 and 23
    samples = np.arange(64)
    record = 0.3 + np.sin(2 * np.pi * 29 * samples / 64) + 0.02 * np.cos(2 * np.pi * 6 * samples / 64) + 0.005 * np.sin(2 * np.pi * 23 * samples / 64 + 0.4)
    found = np.abs(harmonics(record, 29, (1, 2, 3)))
    assert found == pytest.approx([1.0, 0.02, 0.005], rel=1e-9)


def test_harmonics_refuse_a_record_that_is_not_coherent_or_garbled():
    record = tone(64, 29)
    with pytest.raises(BenchDataError, match="coherent"):
        harmonics(record, 29.5, (2,))
    record[3] = np.inf
    with pytest.raises(BenchDataError, match="not a finite number"):
        harmonics(record, 29, (2,))
    with pytest.raises(BenchDataError, match="folds onto"):
        harmonics(tone(64, 16), 16, (2,))
