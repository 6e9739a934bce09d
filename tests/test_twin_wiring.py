# =============================================================================
# test_twin_wiring.py  Wiring capacitance of twin nets
# =============================================================================
import subprocess
import sys

import pytest

from conftest import ROOT, bench_module

SCRIPT = ROOT / "benches" / "twin_wiring.py"
twin_wiring = bench_module("twin_wiring")

NETLIST = """* pair, extracted
.subckt pair G1 G1P D1 D1P VSS
X0 D1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Cw0 G1 VSS 10e-15
Cw1 G1P VSS 10.5f
Cw2 G1 G1P 1e-15
Cw3 D1 VSS 2e-15
Cw4 D1P VSS 2e-15
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "pair.spice"
    path.write_text(text)
    return path


def test_every_capacitor_of_a_net_is_summed(tmp_path):
    found = twin_wiring.net_capacitance(write(tmp_path, NETLIST))
    assert found["G1"] == pytest.approx(11e-15)
    assert found["G1P"] == pytest.approx(11.5e-15)
    assert found["VSS"] == pytest.approx(24.5e-15)


def test_greatest_difference_comes_first(tmp_path):
    rows = twin_wiring.twins(twin_wiring.net_capacitance(write(tmp_path, NETLIST)))
    assert [row[:2] for row in rows] == [("G1", "G1P"), ("D1", "D1P")]
    assert rows[0][4] == pytest.approx(0.5 / 11 * 100)
    assert rows[1][4] == 0


@pytest.mark.parametrize("one, other", [(10e-15, 10.4e-15), (10.4e-15, 10e-15)])
def test_difference_is_the_same_in_either_order(one, other):
    rows = twin_wiring.twins({"G1": one, "G1P": other, "G2": 5e-15, "G2P": 5.1e-15})
    assert rows[0][:2] == ("G1", "G1P")
    assert rows[0][4] == pytest.approx(4.0)


@pytest.mark.parametrize("card, reason", [
    ("Cw9 G1 VSS 1.2fF", "is not a capacitance"),
    ("Cw9 G1 VSS abc", "is not a capacitance"),
    ("Cw9 G1 1e-15", "needs two nets and a value"),
    ("Cw9 G1 VSS 0", "is not above zero"),
    ("Cw9 G1 VSS -1e-15", "is not above zero"),
])
def test_garbled_card_fails(tmp_path, card, reason):
    with pytest.raises(twin_wiring.WiringError, match=reason):
        twin_wiring.net_capacitance(write(tmp_path, NETLIST.replace(".ends", f"{card}\n.ends")))


def test_netlist_without_capacitors_fails(tmp_path):
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("C"))
    with pytest.raises(twin_wiring.WiringError, match="holds no capacitor"):
        twin_wiring.net_capacitance(write(tmp_path, text))


def test_lower_case_names_and_port_pairs_are_twins():
    rows = twin_wiring.twins({"a": 10e-15, "ap": 10.2e-15, "INN": 4e-15, "INP": 4.4e-15, "en": 1e-15})
    assert [row[:2] for row in rows] == [("INN", "INP"), ("a", "ap")]
    assert rows[0][4] == pytest.approx(10.0)
    assert rows[1][4] == pytest.approx(2.0)


def test_port_pair_gives_way_to_a_primed_twin():
    rows = twin_wiring.twins({"XN": 1e-15, "XNP": 1.1e-15, "XP": 2e-15})
    assert [row[:2] for row in rows] == [("XN", "XNP")]


def test_names_differing_only_in_case_fail():
    with pytest.raises(twin_wiring.WiringError, match="differ only in case"):
        twin_wiring.twins({"a": 1e-15, "A": 1e-15, "ap": 1e-15})


def test_netlist_without_twins_fails():
    with pytest.raises(twin_wiring.WiringError, match="no net has a twin"):
        twin_wiring.twins({"A": 1e-15, "B": 1e-15})


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice")], capture_output=True,
                            text=True)
    assert result.returncode == 1
    assert "cannot read the netlist" in result.stderr


def test_command_prints_each_twin(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(write(tmp_path, NETLIST))], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1].split() == ["G1", "G1P", "11.00", "11.50", "4.55"]


@pytest.mark.parametrize("one, other, over", [(100e-15, 100.99e-15, False), (100.99e-15, 100e-15, False),
                                              (100e-15, 101.01e-15, True), (101.01e-15, 100e-15, True)])
def test_limit_takes_a_pair_just_past_it_in_either_order(one, other, over):
    rows = twin_wiring.twins({"A": one, "AP": other, "B": 5e-15, "BP": 5e-15})
    faults = twin_wiring.beyond(rows, 1.0)
    assert faults == (["A and AP differ by 1.01 %, more than 1 %"] if over else [])


@pytest.mark.parametrize("limit", [0.0, -1.0])
def test_limit_not_above_zero_fails(limit):
    with pytest.raises(twin_wiring.WiringError, match="is not above zero"):
        twin_wiring.beyond([], limit)


def test_command_fails_on_a_pair_past_its_limit(tmp_path):
    path = write(tmp_path, NETLIST)
    result = subprocess.run([sys.executable, str(SCRIPT), "--limit", "5", str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    result = subprocess.run([sys.executable, str(SCRIPT), "--limit", "4", str(path)], capture_output=True, text=True)
    assert result.returncode == twin_wiring.PAST_LIMIT
    assert result.stderr.strip() == "twin_wiring: G1 and G1P differ by 4.55 %, more than 4 %"
