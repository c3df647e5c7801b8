"""Spectrum of a sampled output record, its spurious-free dynamic range and its SNDR."""

import dataclasses
import math

import numpy as np

from ronsel.waves import BenchDataError

MINIMUM_SAMPLES = 16
# four-term Blackman-Harris, side lobes near -92 dB
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = 4  # bins each side of a windowed line

# The power bench's sine: 29 periods in 64 samples, so the record is coherent.
SINE_SAMPLES = 64
SINE_CYCLES = 29


@dataclasses.dataclass
class Spectrum:
    frequency: np.ndarray  # Hz, bin 0 to N/2
    level_dbc: np.ndarray  # each bin against the tone
    tone_hz: float
    spur_hz: float
    sfdr_dbc: float
    coherent: bool
    sndr_db: float


def sine_codes(samples=SINE_SAMPLES, cycles=SINE_CYCLES):
    """The codes of the front end driver's full-scale sine, as it computes them."""
    return [int(127.5 + 127.49 * math.sin(2 * math.pi * cycles * sample / samples) + 0.5) for sample in range(samples)]


def find_record(levels, codes):
    """The levels of the last run of consecutive samples whose codes are exactly codes."""
    found = [code for code, _ in levels]
    for start in range(len(found) - len(codes), -1, -1):
        if found[start:start + len(codes)] == list(codes):
            return np.array([level for _, level in levels[start:start + len(codes)]])
    raise BenchDataError(f"the {len(codes)} codes of the sine are not found in order among the {len(levels)} settled samples")


def checked_record(record):
    """A one-dimensional record of finite samples, long enough for a spectrum."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < MINIMUM_SAMPLES:
        raise BenchDataError(f"a record of {len(record)} samples is too short for a spectrum, need {MINIMUM_SAMPLES}")
    if not np.all(np.isfinite(record)):
        raise BenchDataError("the record holds a value that is not a finite number")
    return record


def analyse(record, sample_rate, cycles):
    """Spectrum, SFDR and SNDR of a record that holds the given number of tone periods.

    A whole number of periods is taken without a window. Otherwise the record is
    windowed, and the tone and each spur are summed over their main lobe. SNDR sets the
    tone against every other bin up to half the sample rate, DC (and, windowed, its lobe) left out.
    """
    record = checked_record(record)
    size = len(record)
    if not sample_rate > 0:
        raise BenchDataError(f"sample rate {sample_rate} is not positive")
    coherent = abs(cycles - round(cycles)) < 1e-6
    guard = 0 if coherent else 2 * LOBE
    if not guard < cycles < size / 2 - guard:
        raise BenchDataError(f"a tone of {cycles:g} periods in {size} samples does not lie clear of DC and of half the sample rate")

    if coherent:
        window = np.ones(size)
    else:
        phase = 2 * np.pi * np.arange(size) / size
        window = sum((-1) ** term * weight * np.cos(term * phase) for term, weight in enumerate(BLACKMAN_HARRIS))
    power = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
    bins = np.arange(len(power))

    # TONE AND SPURS
    if coherent:
        tone_bin = int(round(cycles))
        tone = power[tone_bin]
        spurs = power.copy()
        spurs[[0, tone_bin]] = 0
        excluded = (bins == 0) | (bins == tone_bin)
    else:
        tone_bin = int(round(cycles))
        lobe = np.abs(bins - cycles) <= LOBE
        tone = power[lobe].sum()
        spurs = np.convolve(power, np.ones(2 * LOBE + 1), mode="same")
        spurs[(bins <= 2 * LOBE) | (np.abs(bins - cycles) <= 2 * LOBE)] = 0
        excluded = lobe | (bins <= LOBE)
    if not tone > 0:
        raise BenchDataError("the record holds no tone")
    worst = int(np.argmax(spurs))
    if not spurs[worst] > 0:
        raise BenchDataError("the record holds no spur above zero, so its SFDR is not defined")

    # the bin at half the sample rate has no mirror, so it counts half
    weight = np.where(2 * bins == size, 0.5, 1.0)
    rest = np.sum(np.where(excluded, 0.0, power * weight))

    level = 10 * np.log10(np.maximum(power, power[tone_bin] * 1e-15) / power[tone_bin])
    frequency = bins * sample_rate / size
    return Spectrum(frequency, level, cycles * sample_rate / size, float(frequency[worst]),
                    float(10 * np.log10(tone / spurs[worst])), coherent, float(10 * np.log10(tone / rest)))


def harmonics(record, cycles, orders):
    """Complex amplitude of each harmonic of a coherent tone, in the record's units, each folded into the first Nyquist zone."""
    record = checked_record(record)
    size = len(record)
    if cycles != int(cycles) or not 0 < cycles < size / 2:
        raise BenchDataError(f"{cycles} periods in {size} samples is not a coherent tone below half the sample rate")
    line = np.fft.rfft(record) * 2 / size
    found = []
    for order in orders:
        bin_ = order * int(cycles) % size
        bin_ = min(bin_, size - bin_)
        if bin_ in (0, size // 2):
            raise BenchDataError(f"harmonic {order} of {cycles} periods in {size} samples folds onto DC or half the sample rate")
        found.append(line[bin_])
    return np.array(found)


def plot(path, traces):
    """Save the spectra as a 600 by 400 pixel PNG; traces are (label, Spectrum, marker, colour)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for label, result, marker, colour in traces:
        axes.plot(result.frequency / 1e6, result.level_dbc, marker, color=colour, markersize=4,
                  label=f"{label}, SFDR {result.sfdr_dbc:.1f} dBc")
    axes.set_ylim(-110, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
