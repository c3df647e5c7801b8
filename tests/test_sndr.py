import math

import numpy as np
import pytest

from ronsel.spectrum import analyse

RATE = 100e6


def test_sndr_of_a_coherent_tone_with_one_spur_is_the_spur():
    phase = 2 * np.pi * np.arange(256) / 256
    record = np.sin(13 * phase) + 0.01 * np.sin(40 * phase + 0.3)
    result = analyse(record, RATE, 13)
    assert result.sndr_db == pytest.approx(40.0, abs=1e-9)
    assert result.sfdr_dbc == pytest.approx(40.0, abs=1e-9)


def test_a_spur_at_half_the_sample_rate_counts_once():
    # a cosine at half the sample rate, amplitude 0.01, holds 0.01^2 of power against 0.5 for the tone
    record = np.sin(2 * np.pi * 13 * np.arange(256) / 256) + 0.01 * (-1.0) ** np.arange(256)
    assert analyse(record, RATE, 13).sndr_db == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=1e-9)


def test_sndr_of_a_tone_in_white_noise_is_its_signal_to_noise_ratio():
    # the bins left out (DC and the tone) hold 2 of 4096 parts of the noise
    rng = np.random.default_rng(2)
    record = np.sin(2 * np.pi * 401 * np.arange(4096) / 4096) + 1e-3 * rng.standard_normal(4096)
    assert analyse(record, RATE, 401).sndr_db == pytest.approx(10 * math.log10(0.5 / 1e-6), abs=0.15)


def test_sndr_of_a_windowed_tone_with_one_spur():
    phase = 2 * np.pi * np.arange(1024) / 1024
    record = np.sin(100.37 * phase) + 0.01 * np.sin(230.6 * phase)
    assert analyse(record, RATE, 100.37).sndr_db == pytest.approx(40.0, abs=0.1)
