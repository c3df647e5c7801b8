"""Command bench reset: every output of the front end is 0 or 1 after reset, with the oscillator idle."""

from ronsel.benches.icarus import ROOT, command, run_bench

TESTBENCH = ROOT / "benches/hdl/ronsel_fe_reset_tb.sv"


def main():
    run_bench(TESTBENCH, "ronsel_fe_reset_tb finished", ("unknowns",), ("unknown output bit ",))


if __name__ == "__main__":
    command("reset", main)
