import numpy as np
import pytest

from ronsel.benches.testmode import CELLS, check_states, read_point, read_points
from ronsel.measure import period_mean
from ronsel.waves import BenchDataError

# PERIOD MEAN
PERIOD = 17e-9


def oscillator(duty=0.5, stop=400e-9, step=0.05e-9):
    time = np.arange(0, stop, step)
    clock = np.where((time / PERIOD) % 1 < duty, 1.62, 0.0)
    return time, clock


def test_period_mean_removes_the_ripple_in_any_window():
    time, clock = oscillator()
    current = 31.37e-6 * (1 + 0.005 * np.sin(2 * np.pi * time / PERIOD + 0.7))
    for start in (100e-9, 103e-9, 111.5e-9):
        mean, periods = period_mean(time, current, clock, 0.81, start, start + 250e-9)
        assert mean == pytest.approx(31.37e-6, rel=2e-6)
        assert periods in (13, 14)


def test_period_mean_of_a_ramp_is_its_midpoint_between_rising_edges():
    # rising edges at k * PERIOD, falling edges 0.3 * PERIOD later
    time, clock = oscillator(duty=0.3)
    mean, periods = period_mean(time, 2 * time, clock, 0.81, 40e-9, 200e-9)
    first, last = 3 * PERIOD, 11 * PERIOD
    assert periods == 8
    assert mean == pytest.approx(first + last, abs=0.1e-9)


def test_period_mean_keeps_sign_and_scale():
    time, clock = oscillator()
    mean, _ = period_mean(time, -2.0 * np.ones_like(time), clock, 0.81, 50e-9, 300e-9)
    assert mean == pytest.approx(-2.0)


def test_period_mean_refuses_bad_input():
    time, clock = oscillator()
    current = np.ones_like(time)
    with pytest.raises(BenchDataError, match="length"):
        period_mean(time, current[:-1], clock, 0.81, 50e-9, 300e-9)
    with pytest.raises(BenchDataError, match="outside"):
        period_mean(time, current, clock, 0.81, 50e-9, 500e-9)
    with pytest.raises(BenchDataError, match="rising clock edges"):
        period_mean(time, current, clock, 0.81, 50e-9, 70e-9)
    with pytest.raises(BenchDataError, match="rising clock edges"):
        period_mean(time, current, np.zeros_like(time), 0.81, 50e-9, 300e-9)
    garbled = current.copy()
    garbled[100] = np.nan
    with pytest.raises(BenchDataError, match="finite"):
        period_mean(time, garbled, clock, 0.81, 50e-9, 300e-9)


# OPERATING POINT FILES
CURRENT = "v.xcore.vbus#branch"


def write_point(stem, plot, values):
    names = " ".join(values)
    row = " ".join(f"{value:.6e}" for value in values.values())
    stem.with_name(stem.name + ".plot").write_text(f"plot {plot}\n")
    stem.with_name(stem.name + ".txt").write_text(f"time {names}\n0 {row}\n")


def write_points(folder, plots):
    write_point(folder / "normal", plots[0], {"xcore.osc": 1.4e-02})
    for half, plot in enumerate(plots[1:]):
        write_point(folder / f"park{half}", plot, {CURRENT: 3.1e-05, "xcore.t[3]": 5.9e-01})


def test_read_point_takes_the_first_row_by_name(tmp_path):
    write_points(tmp_path, ["tran1", "tran2"])
    plot, values = read_point(tmp_path / "park0")
    assert plot == "tran2"
    assert values == {CURRENT.lower(): 3.1e-05, "xcore.t[3]": 0.59}


def test_read_points_takes_normal_mode_and_each_park(tmp_path):
    write_points(tmp_path, ["tran1", "tran2", "tran3"])
    normal, parks = read_points(tmp_path, 2)
    assert normal == {"xcore.osc": 0.014}
    assert len(parks) == 2 and parks[1]["xcore.t[3]"] == 0.59


def test_read_points_refuses_a_point_that_did_not_converge(tmp_path):
    # ngspice leaves the last plot current when an analysis fails, so the same plot is written twice
    write_points(tmp_path, ["tran1", "tran2", "tran2"])
    with pytest.raises(BenchDataError, match="did not converge"):
        read_points(tmp_path, 2)
    short = tmp_path / "short"
    short.mkdir()
    write_points(short, ["tran1", "tran2"])
    with pytest.raises(BenchDataError, match="park1.plot is missing"):
        read_points(short, 2)


def test_read_point_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(BenchDataError, match="missing"):
        read_point(tmp_path / "park0")
    (tmp_path / "park0.plot").write_text("tran2\n")
    with pytest.raises(BenchDataError, match="plot NAME"):
        read_point(tmp_path / "park0")
    (tmp_path / "park0.plot").write_text("plot tran2\n")
    with pytest.raises(BenchDataError, match="missing"):
        read_point(tmp_path / "park0")
    (tmp_path / "park0.txt").write_text("time xcore.osc\n0 nan\n1e-12 0.5\n")
    with pytest.raises(BenchDataError, match="finite"):
        read_point(tmp_path / "park0")
    (tmp_path / "park0.txt").write_text("time xcore.osc\n0 Error: no such vector\n")
    with pytest.raises(BenchDataError, match="not a row of numbers"):
        read_point(tmp_path / "park0")


# LATCH STATES
def states(parked=None, supply=1.62):
    point = {}
    for cell in CELLS:
        high, low = (supply, supply) if cell == parked else (0.93, 0.0)
        point[f"xcore.{cell}.gn"], point[f"xcore.{cell}.gp"] = high, low
    return point


def test_check_states_passes_the_set_states():
    check_states(states(), None, 1.62, "normal mode")
    check_states(states("xcell7"), "xcell7", 1.62, "park 7")


def test_check_states_finds_a_metastable_or_flipped_latch():
    point = states()
    point["xcore.xcell12.gp"] = point["xcore.xcell12.gn"] = 0.585
    with pytest.raises(BenchDataError, match="xcell12"):
        check_states(point, None, 1.62, "normal mode")
    point = states()
    point["xcore.xlsb2.gp"], point["xcore.xlsb2.gn"] = 0.93, 0.0
    with pytest.raises(BenchDataError, match="xlsb2"):
        check_states(point, None, 1.62, "normal mode")


def test_check_states_finds_a_parked_pair_off_vdd():
    point = states("xcell4")
    point["xcore.xcell4.gp"] = 0.93
    with pytest.raises(BenchDataError, match="parked xcell4"):
        check_states(point, "xcell4", 1.62, "park 4")
    # the unparked cell at vdd is caught as well
    with pytest.raises(BenchDataError, match="xcell4"):
        check_states(states("xcell4"), "xcell5", 1.62, "park 5")


def test_check_states_needs_every_cell():
    point = states()
    del point["xcore.xcell29.gn"]
    with pytest.raises(BenchDataError, match="xcell29.gn"):
        check_states(point, None, 1.62, "normal mode")
