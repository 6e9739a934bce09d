# =============================================================================
# test_twin_junctions.py  Junction areas of twin nets
# =============================================================================
import subprocess
import sys

import pytest

from conftest import ROOT, bench_module

SCRIPT = ROOT / "benches" / "twin_junctions.py"
twin_junctions = bench_module("twin_junctions")

# D1's dummy carries a region of 4 um2 that D1P's dummy does not; F1 and F1P have their nets as bodies.
NETLIST = """* pair, extracted
.subckt pair VDD G1 G1P D1 D1P
X0 d1 VDD d1 VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=4 ps=10 w=2 l=4
X1 d1p VDD d1p VDD sky130_fd_pr__pfet_01v8_lvt ad=2 pd=8 as=0 ps=0 w=2 l=4
X2 g1 g1 d1 d1 sky130_fd_pr__pfet_01v8_lvt ad=3 pd=12 as=3 ps=12 w=12 l=1
X3 g1p g1p d1p d1p sky130_fd_pr__pfet_01v8_lvt ad=3 pd=12 as=7 ps=20 w=12 l=1
X4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=9 as=0 ps=0 w=1 l=4
.ends
"""


def rows(text):
    return twin_junctions.devices(text)


def test_a_junction_counts_only_where_the_body_is_another_net():
    areas = twin_junctions.junctions(rows(NETLIST))
    assert areas["d1"] == pytest.approx(5.0)          # the dummy's 1 + 4; F1's 3 on d1 sits in d1's own well
    assert areas["d1p"] == pytest.approx(2.0)
    assert areas["g1"] == pytest.approx(3.0) and areas["g1p"] == pytest.approx(3.0)


def test_a_pair_of_zero_areas_agrees_and_one_zero_differs_without_end():
    table = twin_junctions.twins({"d1": 0.0, "d1p": 0.0, "g1": 0.0, "g1p": 1.0})
    assert table[0][:2] == ("g1", "g1p") and table[0][4] == float("inf")
    assert table[1][:2] == ("d1", "d1p") and table[1][4] == 0.0


def test_the_table_puts_the_greatest_difference_first():
    table = twin_junctions.twins({"d1": 5.0, "d1p": 2.0, "g1": 3.0, "g1p": 3.3})
    assert [row[0] for row in table] == ["d1", "g1"]
    assert table[0][4] == pytest.approx(150.0)
    swapped = twin_junctions.twins({"d1": 2.0, "d1p": 5.0, "g1": 3.3, "g1p": 3.0})
    assert [row[0] for row in swapped] == ["d1", "g1"]
    assert swapped[0][4] == pytest.approx(150.0) and swapped[1][4] == pytest.approx(10.0)


def test_equal_gives_each_twin_the_mean_by_hand():
    text, changed = twin_junctions.equal(NETLIST)
    assert changed == 4
    found = {words[0]: params for _, words, params in rows(text)}
    # dummies: d1 carries 1 + 4 = 5 um2 and 4 + 10 = 14 um on two terminals, d1p 2 + 0 and 8 + 0; the mean is 3.5
    # um2 and 11 um, 1.75 um2 and 5.5 um a terminal
    for name in ("X0", "X1"):
        assert float(found[name]["ad"]) == pytest.approx(1.75) and float(found[name]["as"]) == pytest.approx(1.75)
        assert float(found[name]["pd"]) == pytest.approx(5.5) and float(found[name]["ps"]) == pytest.approx(5.5)
    # followers: 3 and 3 on d1 against 7 on d1p, so 5 on the source side; the drains keep 3
    for name in ("X2", "X3"):
        assert float(found[name]["ad"]) == pytest.approx(3.0) and float(found[name]["as"]) == pytest.approx(5.0)
    assert float(found["X4"]["ad"]) == 5.0
    areas = twin_junctions.junctions(rows(text))
    assert areas["d1"] == pytest.approx(areas["d1p"]) == pytest.approx(3.5)


def test_equal_is_the_same_whichever_twin_carries_the_more():
    swapped = NETLIST.replace("X0 d1 VDD d1 VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=4 ps=10",
                              "X0 d1 VDD d1 VDD sky130_fd_pr__pfet_01v8_lvt ad=2 pd=8 as=0 ps=0")
    swapped = swapped.replace("X1 d1p VDD d1p VDD sky130_fd_pr__pfet_01v8_lvt ad=2 pd=8 as=0 ps=0",
                              "X1 d1p VDD d1p VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=4 ps=10")
    one = {words[0]: params for _, words, params in rows(twin_junctions.equal(NETLIST)[0])}
    other = {words[0]: params for _, words, params in rows(twin_junctions.equal(swapped)[0])}
    assert one["X0"] == other["X0"] and one["X1"] == other["X1"]


def test_a_device_without_a_twin_fails():
    lone = NETLIST.replace("X1 d1p VDD d1p VDD", "X1 d1p VDD d1p d1p")
    with pytest.raises(twin_junctions.JunctionError, match="no twins"):
        twin_junctions.equal(lone)


@pytest.mark.parametrize("line", ["X9 d1 VDD d1 VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=x ps=10 w=2 l=4",
                                  "X9 d1 VDD d1 VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 ps=10 w=2 l=4",
                                  "X9 d1 VDD d1 VDD sky130_fd_pr__pfet_01v8_lvt ad=-1 pd=4 as=1 ps=10 w=2 l=4"])
def test_a_garbled_device_fails(line):
    with pytest.raises(twin_junctions.JunctionError):
        twin_junctions.devices(NETLIST.replace(".ends", line + "\n.ends"))


def test_a_netlist_without_devices_fails():
    with pytest.raises(twin_junctions.JunctionError, match="no device"):
        twin_junctions.devices("* empty\n.subckt pair A AP\nC0 A AP 1f\n.ends\n")


def test_the_command_writes_the_equal_netlist(tmp_path):
    source, out = tmp_path / "cells.spice", tmp_path / "equal.spice"
    source.write_text(NETLIST)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), "--equal", str(out)], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert "4 devices given their twins' mean junction areas" in done.stdout
    assert twin_junctions.junctions(rows(out.read_text()))["d1"] == pytest.approx(3.5)


@pytest.mark.parametrize("text", [None, "\x00\xff garbled"])
def test_a_missing_or_garbled_netlist_exits_one(tmp_path, text):
    source = tmp_path / "cells.spice"
    if text is not None:
        source.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source)], capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("twin_junctions:")


def make(*words):
    return subprocess.run(["make", "--no-print-directory", *words], cwd=ROOT, capture_output=True, text=True)


def test_check_junctions_fails_without_the_enable_held_runs(tmp_path):
    done = make("check-junctions", f"SPEC={tmp_path}", f"JUNCTIONS={tmp_path / 'out'}", "HELD_CORNERS=tt",
                "HELD_BENCHES=enable_held:enable_held")
    assert done.returncode != 0
    assert "no run enable_held/tt in" in done.stdout + done.stderr


def judged(tmp_path, figures):
    for (bench, corner), text in figures.items():
        folder = tmp_path / bench / corner
        folder.mkdir(parents=True)
        (folder / "settle.txt").write_text(text)
    corners = sorted({corner for _, corner in figures})
    return make("judge-junctions", f"JUNCTIONS={tmp_path}", f"HELD_CORNERS={' '.join(corners)}",
                "HELD_BENCHES=enable:enable_settling enable_held:enable_held")


def test_a_figure_at_the_row_limit_passes(tmp_path):
    done = judged(tmp_path, {("enable", "tt"): "settle_us = 50.000\n", ("enable_held", "tt"): "settle_us = 12.5\n"})
    assert done.returncode == 0, done.stdout + done.stderr
    assert "enable_settling at tt, twin junctions equal: 50.000 us (at most 50)" in done.stdout


@pytest.mark.parametrize("late", ["enable", "enable_held"])
def test_a_figure_just_past_the_row_limit_fails(tmp_path, late):
    figures = {("enable", "ss"): "settle_us = 40.0\n", ("enable_held", "ss"): "settle_us = 40.0\n"}
    figures[(late, "ss")] = "settle_us = 50.001\n"
    done = judged(tmp_path, figures)
    assert done.returncode != 0
    assert "50.001 us, more than 50" in done.stdout


def test_a_missing_figure_fails(tmp_path):
    done = judged(tmp_path, {("enable", "ff"): "settle.py: window outside the run\n",
                             ("enable_held", "ff"): "settle_us = 30.0\n"})
    assert done.returncode != 0
    assert "enable at ff: settle.py gave no settle_us" in done.stdout
