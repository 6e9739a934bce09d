# =============================================================================
# test_gallery_bytes.py  Two builds of one source are equal in bytes
# =============================================================================
import time

import klayout.db as db
import pytest

from cerloom import gallery
from conftest import ROOT, gallery_module

CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.py"))


def next_second():
    """Wait into the wall clock's next second, so GDS timestamps of a later write would differ.

    The C library's time() can read a coarse clock that lags a few ms behind
    Python's, so the wait goes 0.1 s past the boundary.
    """
    boundary = int(time.time()) + 1
    while time.time() < boundary + 0.1:
        time.sleep(0.01)


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """Every gallery cell drawn twice, into two folders, a clock second apart: (first, second)."""
    folders = [tmp_path_factory.mktemp("first"), tmp_path_factory.mktemp("second")]
    for index, folder in enumerate(folders):
        if index:
            next_second()
        for name in CELLS:
            gallery.build(name, gallery_module(name).draw, folder)
    return folders


def test_every_gallery_cell_is_built():
    assert {"lvt_min", "unit_array_13", "unit_array_5n"} <= set(CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_two_builds_are_equal(builds, name):
    first, second = (folder / f"{name}.gds" for folder in builds)
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("timestamps, equal", [(True, False), (False, True)])
def test_timestamps_alone_decide(tmp_path, timestamps, equal):
    layout = db.Layout()
    layout.create_cell("top").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    options = gallery.write_options()
    options.gds2_write_timestamps = timestamps
    layout.write(str(tmp_path / "first.gds"), options)
    next_second()
    layout.write(str(tmp_path / "second.gds"), options)
    assert ((tmp_path / "first.gds").read_bytes() == (tmp_path / "second.gds").read_bytes()) == equal
