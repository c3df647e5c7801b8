import numpy as np

from ronsel import model
from ronsel.benches import icarus

ROOT = icarus.ROOT
CODES = 3000
SEED = 5


def test_front_end_dem_states_match_the_model(tmp_path):
    codes = np.random.default_rng(SEED).integers(0, 256, CODES)
    (tmp_path / "codes.txt").write_text("\n".join(str(code) for code in codes) + "\n")
    printed = icarus.simulate(ROOT / "benches/hdl/ronsel_fe_dem_states.sv", tmp_path,
                              [f"+codes:{tmp_path / 'codes.txt'}", f"+states:{tmp_path / 'states.txt'}"])
    assert "done" in printed.split()

    lines = [line.strip() for line in (tmp_path / "states.txt").read_text().splitlines() if line.strip()]
    assert len(lines) == CODES
    # hu_d is printed from bit 29 down, and the identity map gives unit p half-units 2p and 2p + 1
    halves = np.array([[bit == "1" for bit in reversed(line)] for line in lines])
    assert np.array_equal(halves[:, 0::2], halves[:, 1::2])

    states, _ = model.select_units(codes, True)
    assert np.array_equal(halves[:, 0::2], np.asarray(states, dtype=bool))
