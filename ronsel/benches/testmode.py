"""Post script of the testmode bench: each half-unit's current into the oscillator against its normal-mode current."""

import os
from pathlib import Path

from ronsel.measure import current_shift
from ronsel.waves import BenchDataError, read_events, read_wave

HOLD_CYCLES = 0
PERIOD = 10e-9


def parked_window(time):
    """The last 7 ns before the next selection, which the front end takes 15 ns after the park is logged."""
    end = time + HOLD_CYCLES * PERIOD
    return (end + 7e-9, end + 14e-9)


def probe(kind, half):
    device = {"test": "xmt.msky130_fd_pr__nfet_01v8", "outp": "xmsp.msky130_fd_pr__pfet_01v8_lvt",
              "outn": "xmsn.msky130_fd_pr__pfet_01v8_lvt"}[kind]
    return f"@m.xcore.xcell{half}.{device}[id]"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    events = read_events(folder / "events.txt")
    wave = read_wave(folder / "wave.txt")
    if [half for _, half in events.parks] != list(range(30)):
        raise BenchDataError("the run did not park each of the 30 half-units once, in order")

    # normal mode: the last cycle before test mode, every half-unit steered to outp
    entering = next(time for time, _, test_en in events.edges if test_en)
    normal_window = (entering - 8e-9, entering - 1e-9)

    def switched(half, window):
        return abs(wave.mean(probe("outp", half), *window)) + abs(wave.mean(probe("outn", half), *window))

    normal = [switched(half, normal_window) for half in range(30)]
    test, leak = [], []
    for time, half in events.parks:
        window = parked_window(time)
        test.append(abs(wave.mean(probe("test", half), *window)))
        leak.append(switched(half, window) / normal[half] * 100)

    shift, worst = current_shift(normal, test)
    first_window, last_window = parked_window(events.parks[0][0]), parked_window(events.parks[-1][0])
    print(f"tail_normal_v = {wave.mean('v(xcore.t[0])', *normal_window):.4f}")
    print(f"tail_test_v = {wave.mean('v(xcore.t[0])', *first_window):.4f}")
    print(f"tail_test_last_v = {wave.mean('v(xcore.t[29])', *last_window):.4f}")
    print(f"osc_bus_v = {wave.mean('v(xcore.osc)', *first_window):.4f}")
    print(f"parked_leak_pct = {max(leak):.6f}")
    print(f"worst_half_unit = {worst}")
    print(f"shift_pct = {shift:.5f}")


if __name__ == "__main__":
    main()
