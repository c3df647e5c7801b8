"""Post script of the wakeup bench: from the fall of sleep at the core to the full-scale output settled within 0.5 LSB."""

import os
from pathlib import Path

import numpy as np

from ronsel.measure import period_mean
from ronsel.waves import BenchDataError, read_wave

# The final value is the mean over the last ten clock periods, and the ten before them must agree.
WINDOW = 100e-9
# share of the band by which the two windows may differ
DRIFT = 0.1


def falling_crossing(time, values, level):
    falling = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    if len(falling) != 1:
        raise BenchDataError(f"sleep crosses {level:.3g} V downwards {len(falling)} times, need exactly 1")
    index = falling[0]
    return time[index] + (level - values[index]) / (values[index + 1] - values[index]) * (time[index + 1] - time[index])


def wakeup_time(time, output, clock, sleep, level):
    """Wake-up time, final output and the band around it, from one run that ends settled.

    1 LSB is the full-scale current over 255. At full scale every cell steers into outp, so the
    differential output is the full-scale current into one load, and 0.5 LSB of it is its final
    value over 510, the band of the bias's own power-up row.
    """
    start = falling_crossing(time, sleep, level)
    end = time[-1]
    final, _ = period_mean(time, output, clock, level, end - WINDOW, end)
    before, _ = period_mean(time, output, clock, level, end - 2 * WINDOW, end - WINDOW)
    if not final > 0:
        raise BenchDataError(f"the final output is {final:.4g} V, not a full-scale level above zero")
    band = final / 510
    if abs(final - before) > DRIFT * band:
        raise BenchDataError(f"the output still moves by {abs(final - before) / band * 0.5:.3f} LSB between the last two windows, so the run is too short")
    outside = np.nonzero((time >= start) & (np.abs(output - final) > band))[0]
    if not len(outside):
        raise BenchDataError("the output was already settled when sleep fell")
    last = outside[-1]
    if time[last] > end - 2 * WINDOW:
        raise BenchDataError("the output leaves the band inside the final windows")
    t0, t1 = time[last], time[last + 1]
    v0, v1 = abs(output[last] - final), abs(output[last + 1] - final)
    settled = t0 + (v0 - band) / (v0 - v1) * (t1 - t0) if v0 != v1 else t1
    asleep = float(np.mean(np.abs(output[time < start])))
    return settled - start, final, band, asleep


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    wave = read_wave(folder / "wave.txt")
    output = wave["v(outp)"] - wave["v(outn)"]
    wakeup, final, band, asleep = wakeup_time(wave.time, output, wave["v(clk)"], wave["v(sleep)"], supply / 2)
    print(f"wakeup_ns = {wakeup * 1e9:.2f}")
    print(f"final_mv = {final * 1e3:.3f}")
    # output in sleep, in LSB of the final full scale
    print(f"asleep_output_lsb = {asleep / (2 * band):.4f}")


if __name__ == "__main__":
    main()
