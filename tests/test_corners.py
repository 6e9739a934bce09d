# =============================================================================
# test_corners.py  Locked and project corners of the integrator
# =============================================================================
import pytest

from cerloom import spice

LOCKED = """
[[corner]]
name = "tt"
process = "tt"
vdd = 0.80
temp = 27
"""


def test_project_adds_the_skewed_corners():
    table = spice.project_corners()
    assert list(table) == ["tt", "ss", "ff", "sf", "fs"]
    for name in ("sf", "fs"):
        assert (table[name].process, table[name].vdd, table[name].temp) == (name, 0.80, 27.0)
        assert (table[name].res, table[name].cap) == ("nom", "nom")


def test_locked_corners_stay_three():
    assert list(spice.corners()) == ["tt", "ss", "ff"]


def test_a_corner_named_twice_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(LOCKED)
    (tmp_path / "config.toml").write_text(LOCKED.replace('vdd = 0.80', 'vdd = 0.90'))
    with pytest.raises(spice.SimulationError, match="again"):
        spice.project_corners(tmp_path / "limits.toml", tmp_path / "config.toml")


def test_a_configuration_without_corners_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(LOCKED)
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n')
    with pytest.raises(spice.SimulationError, match="names no corner"):
        spice.project_corners(tmp_path / "limits.toml", tmp_path / "config.toml")


def test_a_garbled_configuration_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(LOCKED)
    (tmp_path / "config.toml").write_text("[[corner]\nname = ")
    with pytest.raises(spice.SimulationError, match="cannot read"):
        spice.project_corners(tmp_path / "limits.toml", tmp_path / "config.toml")
