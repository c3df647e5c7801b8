"""Post script of the settle bench: full-scale steps both ways, timed from clk crossing half supply at the core."""

import os
from pathlib import Path

import numpy as np

from ronsel.measure import largest_excursion, level_by_code, settled_levels, settling_time, step_areas
from ronsel.waves import BenchDataError, read_events, read_wave

PERIOD = 10e-9


def crossing(time, values, level, after, rising):
    """First time after 'after' that values cross level in the given direction."""
    above = values > level
    for index in np.nonzero((time > after)[1:])[0] + 1:
        if above[index] != above[index - 1] and above[index] == rising:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise BenchDataError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {after:.4g} s")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    events = read_events(folder / "events.txt")
    wave = read_wave(folder / "wave.txt")
    levels = level_by_code(settled_levels(wave, events.edges), [0, 255])
    band = 0.5 * (levels[255] - levels[0]) / 255
    if not band > 0:
        raise BenchDataError("code 255 does not sit above code 0")
    differential = wave["v(outp)"] - wave["v(outn)"]

    steps = []
    for (time, code, _), (previous_time, previous_code, _), (next_time, _, _) in zip(events.edges[1:], events.edges, events.edges[2:]):
        if {code, previous_code} == {0, 255}:
            start = crossing(wave.time, wave["v(clk)"], supply / 2, time - 2e-9, True)
            settle = settling_time(wave.time, differential, start, next_time, band)
            tree = crossing(wave.time, wave["v(xcore.ck_b)"], supply / 2, start, True) - start
            skew = crossing(wave.time, wave["v(xcore.ck_a)"], supply / 2, start, True) - start - tree
            gate = crossing(wave.time, wave["v(xcore.xcell29.gp)"] - wave["v(xcore.xcell29.gn)"], 0.0, start, code == 0)
            clock_fall = crossing(wave.time, wave["v(xcore.ck_b)"], supply / 2, start + tree, False)
            excursion = largest_excursion(wave.time, differential, clock_fall, next_time, 2 * band)
            steps.append((settle, tree, gate - start - tree, excursion, skew, "rising" if code == 255 else "falling"))
    if len({direction for *_, direction in steps}) != 2:
        raise BenchDataError("the run did not hold a full-scale step in each direction")

    # STEP AREAS
    # two steps each way, so the difference is taken between every rise and every fall
    pattern = [(previous_code, code) for (_, previous_code, _), (_, code, _) in zip(events.edges, events.edges[1:-1])
               if {previous_code, code} == {0, 255}]
    areas = step_areas(wave.time, differential, wave["v(clk)"], supply / 2, events.edges, pattern, PERIOD)
    rises = [area for area, step in zip(areas, pattern) if step == (0, 255)]
    falls = [area for area, step in zip(areas, pattern) if step == (255, 0)]

    worst = max(steps)
    for settle, *_, direction in steps:
        print(f"settle_{direction}_ns = {settle * 1e9:.4f}")
    # largest output excursion after the fall of ck, in LSB
    print(f"ck_fall_excursion_lsb = {max(abs(step[3]) for step in steps):.4f}")
    print(f"tree_ns = {worst[1] * 1e9:.4f}")
    # ck_a against ck_b, each tree one net with its wire load in the schematic
    print(f"tree_skew_ps = {max(abs(step[4]) for step in steps) * 1e12:.2f}")
    print(f"latch_ns = {worst[2] * 1e9:.4f}")
    print(f"output_ns = {(worst[0] - worst[1] - worst[2]) * 1e9:.4f}")
    print(f"settle_ns = {worst[0] * 1e9:.4f}")
    print(f"step_area_rise_ps = {np.mean(rises) * 1e12:.2f}")
    print(f"step_area_fall_ps = {np.mean(falls) * 1e12:.2f}")
    print(f"step_area_difference_ps = {max(abs(rise - fall) for rise in rises for fall in falls) * 1e12:.2f}")


if __name__ == "__main__":
    main()
