"""Post script of the osc bench: oscillator frequency change over the half-unit current change."""

import os
from pathlib import Path

import numpy as np

from ronsel.waves import BenchDataError, read_events, read_wave

STEP_TIME = 400e-9
BEFORE = (220e-9, 390e-9)
AFTER = (550e-9, 715e-9)
NOMINAL_CURRENT = 31.37e-6
CLOCK = 100e6


def frequency(time, values, level, window):
    """Mean frequency from the first to the last rising crossing inside the window."""
    inside = (time >= window[0]) & (time <= window[1])
    times, samples = time[inside], values[inside]
    rising = np.nonzero((samples[:-1] < level) & (samples[1:] >= level))[0]
    if len(rising) < 4:
        raise BenchDataError(f"only {len(rising)} oscillator edges between {window[0]:.3g} and {window[1]:.3g} s")
    edges = times[rising] + (level - samples[rising]) / (samples[rising + 1] - samples[rising]) * (times[rising + 1] - times[rising])
    return (len(edges) - 1) / (edges[-1] - edges[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    events = read_events(folder / "events.txt")
    if not events.parks or events.parks[0][0] > BEFORE[0] - 50e-9:
        raise BenchDataError("the half-unit was not parked well before the first window")
    wave = read_wave(folder / "wave.txt")
    current = "i(v.xcore.vbus)"
    first, second = (frequency(wave.time, wave["v(osc_clk)"], supply / 2, window) for window in (BEFORE, AFTER))
    current_before, current_after = (abs(wave.mean(current, *window)) for window in (BEFORE, AFTER))
    current_change = current_after / current_before - 1
    if not current_change > 0.002:
        raise BenchDataError(f"the half-unit current moved by {current_change * 100:.3f}%, not about 1%")
    gain = (second / first - 1) / current_change

    # The parked half-unit is not exactly nominal, so its frequency is moved to 31.37 uA along the measured gain.
    nominal = first * (1 + gain * (NOMINAL_CURRENT / current_before - 1))
    clearance = min(abs(nominal / (CLOCK / divider) - 1) for divider in (2, 3)) * 100
    print(f"current_ua = {current_before * 1e6:.4f}")
    print(f"frequency_mhz = {first * 1e-6:.4f}")
    print(f"frequency_nominal_mhz = {nominal * 1e-6:.4f}")
    print(f"clock_harmonic_clearance_pct = {clearance:.2f}")
    print(f"current_step_pct = {current_change * 100:.4f}")
    print(f"gain = {gain:.4f}")


if __name__ == "__main__":
    main()
