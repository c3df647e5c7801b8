import pytest

from ronsel.benches import icarus, logic
from ronsel.benches.icarus import read_log, simulate
from ronsel.waves import BenchDataError

MARKER = "ronsel_fe_tb finished"
NAMES = ("failures", "checks")
PREFIXES = ("case ", "miss ")
GOOD = "case identity map: 1280 checks, 0 failures\nronsel_fe_tb finished\nfailures = 0\nchecks = 1280\n"


def test_good_log_gives_its_figures():
    figures, lines = read_log(GOOD, MARKER, NAMES, PREFIXES)
    assert figures == {"failures": 0, "checks": 1280}
    assert lines == ["case identity map: 1280 checks, 0 failures"]


def test_failures_are_read_not_zeroed():
    figures, _ = read_log(GOOD.replace("failures = 0", "failures = 7"), MARKER, NAMES, PREFIXES)
    assert figures["failures"] == 7


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("checks = 1280\n", ""), "no checks"),
    (GOOD.replace("failures = 0", "failures = none"), "not understood"),
    (GOOD.replace("checks = 1280", "checks = 12.5"), "not understood"),
    (GOOD.replace("ronsel_fe_tb finished\n", ""), "before the end"),
    ("case identity map: 1280 checks, 0 failures\nronsel_fe_tb timed out in case identity map\n", "not understood"),
    ("failures = 0\nchecks = 1280\n" + MARKER + "\n", "before the end"),
    (GOOD + "checks = 1280\n", "twice"),
    (GOOD.replace("case ", "VCD warning: "), "not understood"),
    ("", "did not finish"),
])
def test_bad_log_fails(text, message):
    with pytest.raises(BenchDataError, match=message):
        read_log(text, MARKER, NAMES, PREFIXES)


def test_simulation_that_stops_early_fails(tmp_path):
    testbench = tmp_path / "stops_early_tb.sv"
    testbench.write_text("module stops_early_tb;\n  initial begin\n    $display(\"failures = 0\");\n    $finish(0);\n  end\nendmodule\n")
    with pytest.raises(BenchDataError, match="before the end"):
        read_log(simulate(testbench, tmp_path), "stops_early_tb finished", NAMES)


def test_testbench_that_does_not_compile_fails(tmp_path):
    testbench = tmp_path / "broken_tb.sv"
    testbench.write_text("module broken_tb;\n  initial $display(\"checks = 1\")\nendmodule\n")
    with pytest.raises(BenchDataError, match="iverilog failed"):
        simulate(testbench, tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchDataError, match="not on PATH"):
        simulate(logic.TESTBENCH, tmp_path)


def test_garbled_count_file_gives_no_map():
    with pytest.raises(BenchDataError, match="counts_garbled.txt"):
        logic.sorted_map(icarus.ROOT / "tests/cases/counts_garbled.txt")


def test_bench_needs_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchDataError, match="SIGNOFF_DIR"):
        logic.main()
