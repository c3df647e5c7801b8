"""hvi spacing of the drawn switch cells.

The switch cells' native followers are 3.3 V devices, so Magic writes hvi (75/20) around their
diffusion. The kit's rules keep every diff or tap outside hvi 0.18 um from it (SkyWater SKY130
design rules, periphery rules, hvdifftap.23), and no diff or tap may straddle hvi (hvdifftap.21).
The kit's two DRC decks that signoff runs, KLayout's and Magic's full style, passed the cells with a
rail tap 0.115 um from hvi (the planted case below), so this test draws the four cells with the
project's script and measures them.
"""
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "ronsel_latch.tcl"
FAULT = ROOT / "tests" / "faults" / "latch_rail_near_hvi.patch"
CELLS = ["ronsel_latch", "ronsel_latch_lsb1", "ronsel_latch_lsb2", "ronsel_latch_lsb4"]
HVI_SPACE_UM = 0.18

HVI = (75, 20)
DIFF = (65, 20)
TAP = (65, 44)


def draw(folder, script):
    """Run the switch cells' layout script in folder; return the GDS path of each cell."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the switch cells can't be drawn")
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not on PATH, so the switch cells can't be drawn")
    rc = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        pytest.fail(f"magic exited {done.returncode}: {done.stdout[-2000:]}{done.stderr[-2000:]}")
    paths = {cell: Path(folder) / f"{cell}.gds" for cell in CELLS}
    missing = [cell for cell, path in paths.items() if not path.is_file() or path.stat().st_size == 0]
    if missing:
        pytest.fail(f"magic wrote no GDS of {', '.join(missing)}")
    return paths


def hvi_faults(path):
    """Places where diff or tap outside hvi comes nearer hvi than the rule, and pieces that straddle it.

    Returns (hvi polygon count, [(distance um, centre x, centre y)], straddling piece count).
    """
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    hvi = region(HVI).merged()
    difftap = (region(DIFF) + region(TAP)).merged()
    straddling = (difftap.interacting(hvi) - hvi).count()
    outside = difftap.not_interacting(hvi)
    pairs = hvi.separation_check(outside, round(HVI_SPACE_UM / layout.dbu))
    places = []
    for pair in pairs.each():
        box = pair.bbox()
        places.append((round(pair.distance() * layout.dbu, 4),
                       round(box.center().x * layout.dbu, 3), round(box.center().y * layout.dbu, 3)))
    return hvi.count(), sorted(places), straddling


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_layout")
    return draw(folder, SCRIPT)


@pytest.mark.parametrize("cell", CELLS)
def test_diff_and_tap_keep_clear_of_hvi(drawn, cell):
    count, places, straddling = hvi_faults(drawn[cell])
    # each cell has its reference follower on the left and its followers on the right, each in hvi
    assert count == 2, f"{cell}: {count} hvi shapes, where its two native strips give two"
    assert places == [], f"{cell}: diff or tap outside hvi nearer than {HVI_SPACE_UM} um: {places}"
    assert straddling == 0, f"{cell}: {straddling} diff or tap pieces straddle hvi"


def test_rail_near_hvi_is_found(tmp_path):
    """The planted rail 0.23 um above the followers' row gives two places in each cell."""
    copy = tmp_path / "layout"
    copy.mkdir()
    shutil.copy(SCRIPT, copy / SCRIPT.name)
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, capture_output=True,
                             text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    paths = draw(tmp_path, copy / SCRIPT.name)
    # the centre of each pair of edges: the left one over the reference follower, the right one
    # over the followers, whose strip is longer in the cells with more followers
    right = {"ronsel_latch": 7.5, "ronsel_latch_lsb1": 5.76, "ronsel_latch_lsb2": 5.76, "ronsel_latch_lsb4": 6.34}
    for cell in CELLS:
        count, places, straddling = hvi_faults(paths[cell])
        assert count == 2
        assert places == [(0.115, -5.76, 26.422), (0.115, right[cell], 26.422)], f"{cell}: {places}"
        assert straddling == 0
