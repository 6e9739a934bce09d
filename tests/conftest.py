# =============================================================================
# conftest.py  Shared fixtures of the cerloom tests
# =============================================================================
import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))

GALLERY = {
    "lvt_min": None,
    "translinear_core": "VSS",
    "pmos_mirror": "VDD",
    "row_end_drain": "VSS",
}


def new_layout():
    """An empty layout on the kit's database unit."""
    from cerloom import tech

    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def bench_module(name):
    """benches/NAME.py loaded as a module."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def gallery_module(name):
    spec = importlib.util.spec_from_file_location(f"gallery_{name}", ROOT / "cells" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    """Every gallery cell drawn afresh into one temporary folder: {name: path}."""
    from cerloom import gallery

    folder = tmp_path_factory.mktemp("gallery")
    return {name: gallery.build(name, gallery_module(name).draw, folder) for name in GALLERY}
