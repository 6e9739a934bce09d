# =============================================================================
# test_spice.py  Corners of the specification and the deck runner
# =============================================================================
import os
import subprocess
import sys

import pytest

from cerloom import spice
from conftest import ROOT

TT = 'name = "tt"\nprocess = "tt"\nvdd = 0.80\ntemp = 27\n'
SS = 'name = "ss"\nprocess = "ss"\nvdd = 0.76\ntemp = -40\nres = "high"\ncap = "high"\n'


def limits(tmp_path, *corners):
    path = tmp_path / "limits.toml"
    path.write_text("".join(f"[[corner]]\n{corner}\n" for corner in corners))
    return path


def fails(path, reason):
    with pytest.raises(spice.SimulationError, match=reason) as caught:
        spice.corners(path)
    assert "\n" not in str(caught.value)


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
def test_locked_corners():
    found = spice.corners()
    assert list(found) == ["tt", "ss", "ff"]
    assert (found["tt"].res, found["tt"].cap) == ("nom", "nom")
    assert (found["ss"].res, found["ss"].cap, found["ss"].vdd, found["ss"].temp) == ("high", "high", 0.76, -40.0)
    assert (found["ff"].res, found["ff"].cap, found["ff"].process) == ("low", "low", "ff")


@pytest.mark.parametrize("key", ["res", "cap"])
@pytest.mark.parametrize("value", ['"hgih"', '"nom"', '""', '"HIGH"', "1"])
def test_garbled_skew_fails(tmp_path, key, value):
    fails(limits(tmp_path, TT + f"{key} = {value}\n"), f"corner tt: {key} = .* is not low or high")


@pytest.mark.parametrize("key", ["process", "vdd", "temp"])
def test_missing_key_fails(tmp_path, key):
    text = "".join(line + "\n" for line in TT.splitlines() if not line.startswith(key))
    fails(limits(tmp_path, text), f"corner tt has no {key}")


def test_missing_name_fails(tmp_path):
    fails(limits(tmp_path, TT.replace('name = "tt"\n', "")), "a corner has no name")


@pytest.mark.parametrize("line, reason", [
    ('vdd = "0.8V"', "vdd = '0.8V' is not a number"),
    ("vdd = true", "vdd = True is not a number"),
    ('temp = "hot"', "temp = 'hot' is not a number"),
    ('process = "xx"', "process 'xx' is not one of"),
])
def test_garbled_value_fails(tmp_path, line, reason):
    key = line.split()[0]
    text = "".join((line if existing.startswith(key) else existing) + "\n" for existing in TT.splitlines())
    fails(limits(tmp_path, text), reason)


def test_supply_just_above_zero_reads_and_zero_fails(tmp_path):
    assert spice.corners(limits(tmp_path, TT.replace("0.80", "0.001")))["tt"].vdd == 0.001
    fails(limits(tmp_path, TT.replace("0.80", "0.0")), "vdd = 0.0 is not above zero")


def test_skews_read_in_either_order(tmp_path):
    found = spice.corners(limits(tmp_path, SS, TT))
    assert list(found) == ["ss", "tt"]
    assert (found["ss"].res, found["tt"].res) == ("high", "nom")


def test_corner_given_twice_fails(tmp_path):
    fails(limits(tmp_path, TT, TT), "corner tt is given twice")


@pytest.mark.parametrize("text, reason", [
    (None, "cannot read the corners"),
    ("[[corner]\nname = ", "cannot read the corners"),
    ("kind = \"analog\"\n", "names no corner"),
    ("corner = 3\n", "corner is not a list"),
])
def test_missing_or_garbled_file_fails(tmp_path, text, reason):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    fails(path, reason)


# -----------------------------------------------------------------------------
# Deck runner
# -----------------------------------------------------------------------------
def runner(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "cerloom.spice", *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT, env=env)


def test_deck_prints_its_figures(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("Divider\nV1 a 0 {vdd}\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet half = v(b)\n"
                    'echo "half = $&half"\n.endc\n.end\n')
    result = runner(deck, "--corner", "ss", "--folder", tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["half", "=", "0.38"]


@pytest.mark.parametrize("text, reason", [
    (None, "cannot read the deck"),
    ("", "holds no title line and netlist"),
    ("Title only\n.end\n", "holds no title line and netlist"),
    ("Own models\n.lib /somewhere/sky130.lib.spice tt\nR1 a 0 1k\n.end\n", "sets its own .lib"),
    ("Own temperature\n.temp 85\nR1 a 0 1k\n.end\n", "sets its own .temp"),
])
def test_bad_deck_fails(tmp_path, text, reason):
    deck = tmp_path / "deck.sp"
    if text is not None:
        deck.write_text(text)
    result = runner(deck, "--corner", "tt", "--folder", tmp_path / "run")
    assert result.returncode != 0
    assert reason in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_deck_that_prints_nothing_fails(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("Quiet\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    result = runner(deck, "--corner", "tt", "--folder", tmp_path / "run")
    assert result.returncode != 0
    assert "printed no figure at tt" in result.stderr


def test_unknown_corner_fails(tmp_path):
    result = runner(ROOT / "benches" / "leg_headroom.sp", "--corner", "nokit", "--folder", tmp_path)
    assert result.returncode != 0
    assert "unknown corner nokit" in result.stderr


def test_kit_comes_from_pdk_root(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = runner(ROOT / "benches" / "leg_headroom.sp", "--corner", "tt", "--folder", tmp_path, env=env)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "benches").glob("*.sp")))
def test_no_bench_names_the_kit_itself(deck):
    spice.read_deck(ROOT / "benches" / deck)
