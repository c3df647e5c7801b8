"""Post script of the testmode bench: each half-unit's current into the oscillator against its normal-mode current."""

import os
from pathlib import Path

from ronsel.measure import current_shift
from ronsel.waves import BenchDataError, read_wave

HALF_UNITS = 30
CELLS = [f"xcell{half}" for half in range(HALF_UNITS)] + [f"xlsb{bit}" for bit in range(4)]

# An on switch's gate sits near vss and the off one at the driver's rail, about 0.9 V higher.
STEERING_SWING = 0.3
# tsel pulls both gates of the parked pair to vdd.
PARKED_DROP = 0.05


def read_point(stem):
    """Plot name and values of one operating point: the first row of the transient that the deck writes to STEM.txt."""
    stem = Path(stem)
    plot_file = stem.with_name(stem.name + ".plot")
    if not plot_file.is_file():
        raise BenchDataError(f"{plot_file} is missing")
    words = plot_file.read_text().split()
    if len(words) != 2 or words[0] != "plot":
        raise BenchDataError(f"{plot_file}: not 'plot NAME'")
    wave = read_wave(stem.with_name(stem.name + ".txt"), least=1)
    return words[1], {name: float(values[0]) for name, values in wave.columns.items()}


def read_points(folder, parks):
    """Normal mode and each park. A point that did not converge leaves the previous plot behind, so every plot must differ."""
    plot, normal = read_point(Path(folder) / "normal")
    plots, points = [plot], []
    for half in range(parks):
        plot, point = read_point(Path(folder) / f"park{half}")
        plots.append(plot)
        points.append(point)
    if len(set(plots)) != len(plots):
        raise BenchDataError(f"an operating point did not converge: the deck printed the plots {plots}")
    return normal, points


def value(point, name, where):
    try:
        return point[name]
    except KeyError:
        raise BenchDataError(f"{where} has no value for {name}") from None


def tail_current(point, half, where):
    return abs(value(point, f"v.xcore.vt{half}#branch", where))


def bus_current(point, where):
    return abs(value(point, "v.xcore.vbus#branch", where))


def check_states(point, parked, supply, where):
    """Every cell steers into outp, except the parked one, whose gates are both at vdd."""
    for cell in CELLS:
        high = value(point, f"xcore.{cell}.gn", where)
        low = value(point, f"xcore.{cell}.gp", where)
        if cell == parked:
            if min(high, low) < supply - PARKED_DROP:
                raise BenchDataError(f"{where}: parked {cell} has gates at {low:.3f} and {high:.3f} V, not at vdd")
        elif high - low < STEERING_SWING:
            raise BenchDataError(f"{where}: {cell} does not steer into outp (gp {low:.3f} V, gn {high:.3f} V)")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # normal mode, then each half-unit parked
    normal_point, parks = read_points(folder, HALF_UNITS)
    check_states(normal_point, None, supply, "normal mode")
    for half, point in enumerate(parks):
        check_states(point, f"xcell{half}", supply, f"park {half}")

    # currents
    # A parked cell's tail current that does not reach the bus leaks through its switches.
    normal = [tail_current(normal_point, half, "normal mode") for half in range(HALF_UNITS)]
    test = [bus_current(point, f"park {half}") for half, point in enumerate(parks)]
    leak = [(tail_current(point, half, f"park {half}") - test[half]) / normal[half] * 100 for half, point in enumerate(parks)]
    shift, worst = current_shift(normal, test)

    # headroom
    tails_normal = [value(normal_point, f"xcore.t[{half}]", "normal mode") for half in range(HALF_UNITS)]
    tails_test = [value(point, f"xcore.t[{half}]", f"park {half}") for half, point in enumerate(parks)]
    buses = [value(point, "xcore.osc", f"park {half}") for half, point in enumerate(parks)]
    bias_move = max(abs(value(point, node, "a park") - value(normal_point, node, "normal mode")) for point in parks
                    for node in ("xcore.vbp", "xcore.vbc"))

    print(f"tail_normal_max_v = {max(tails_normal):.4f}")
    print(f"tail_test_max_v = {max(tails_test):.4f}")
    print(f"tail_test_min_v = {min(tails_test):.4f}")
    print(f"osc_bus_normal_v = {value(normal_point, 'xcore.osc', 'normal mode'):.4f}")
    print(f"osc_bus_max_v = {max(buses):.4f}")
    print(f"bias_move_mv = {bias_move * 1e3:.3e}")
    print(f"parked_leak_pct = {max(leak):.3e}")
    print(f"worst_half_unit = {worst}")
    print(f"shift_pct = {shift:.5f}")


if __name__ == "__main__":
    main()
