# =============================================================================
# test_devicedata.py  Swept device figures and their files
# =============================================================================
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from cerloom import devicedata, spice


@pytest.fixture(scope="session")
def measured(tmp_path_factory):
    """Every corner swept once into one temporary folder: {corner: figures}."""
    folder = tmp_path_factory.mktemp("devices")
    names = list(spice.corners())
    devicedata.measure(names, folder, workers=3)
    return {name: devicedata.load(name, folder) for name in names}


# -----------------------------------------------------------------------------
# Figures against a deck written apart from devicedata
# -----------------------------------------------------------------------------
# One 2/2 device at |V_DS| = 0.4 V, gate swept, read by ngspice's own meas.
# The slope factor comes from the gate step between 0.8 and 1.25 times the
# current.
SINGLE = """
VD d 0 {sign}0.4
VG g 0 0
X1 d g 0 0 sky130_fd_pr__{device}_01v8_lvt W=2 L=2 nf=1
.control
dc VG 0 {sign}0.8 {sign}0.0005
let id = abs(i(VD))
let vgs = abs(v(g))
meas dc at_100n find vgs when id=100n
meas dc at_1n find vgs when id=1n
meas dc below_1n find vgs when id=0.8n
meas dc above_1n find vgs when id=1.25n
let n_1n = (above_1n - below_1n) / ({thermal} * ln(1.25 / 0.8))
echo "vgs_100n = $&at_100n"
echo "vgs_1n = $&at_1n"
echo "n_1n = $&n_1n"
.endc
"""
SINGLE_CASES = [("tt", "nfet"), ("ss", "nfet"), ("ff", "nfet"), ("tt", "pfet"), ("ss", "pfet")]


@pytest.fixture(scope="session")
def single(tmp_path_factory):
    """{(corner, device): figures} of the independent deck."""
    folder = tmp_path_factory.mktemp("single")
    table = spice.corners()

    def one(case):
        corner, device = case
        body = SINGLE.format(sign="-" if device == "pfet" else "", device=device,
                             thermal=devicedata.thermal_voltage(table[corner]))
        return case, spice.run(f"* single {device}, {corner}", body, table[corner], folder / "_".join(case))

    with ThreadPoolExecutor(3) as pool:
        return dict(pool.map(one, SINGLE_CASES))


@pytest.mark.parametrize("corner, device", SINGLE_CASES)
def test_gate_voltages_match_an_independent_deck(measured, single, corner, device):
    figures, printed = measured[corner][device], single[(corner, device)]
    assert devicedata.gate_voltage(figures, 100e-9) == pytest.approx(printed["vgs_100n"], abs=0.001)
    assert devicedata.gate_voltage(figures, 1e-9) == pytest.approx(printed["vgs_1n"], abs=0.001)


@pytest.mark.parametrize("corner, device", SINGLE_CASES)
def test_slope_factor_matches_an_independent_deck(measured, single, corner, device):
    slope = dict(map(tuple, measured[corner][device]["density_vs_n"]))
    assert slope[1e-9] == pytest.approx(single[(corner, device)]["n_1n"], abs=0.005)
    assert 1.0 < measured[corner][device]["n_weak"] <= slope[1e-9]


@pytest.mark.parametrize("device", ["nfet", "pfet"])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_slope_factor_and_early_voltage(measured, corner, device):
    figures = measured[corner][device]
    assert 1.0 < figures["n_weak"] < 2.2
    assert figures["va_vs_l"]["4"] > figures["va_vs_l"]["0.5"] > 0
    assert figures["density_at_vt_minus_150mv"] < figures["i_spec_per_square"]


# -----------------------------------------------------------------------------
# Model library
# -----------------------------------------------------------------------------
def test_missing_library_is_named(tmp_path):
    corner = spice.corners()["tt"]
    with pytest.raises(spice.SimulationError, match="sky130.lib.spice is missing"):
        spice.model_lines(corner, root=tmp_path)
    with pytest.raises(spice.SimulationError, match="sky130.lib.spice is missing"):
        devicedata.measure(["tt"], tmp_path / "out", root=tmp_path)


def test_garbled_library_names_section(tmp_path):
    (tmp_path / "sky130.lib.spice").write_text(".lib ff\n.endl\n")
    with pytest.raises(spice.SimulationError, match="no section tt"):
        spice.run("* garbled", "", spice.corners()["tt"], tmp_path / "run", root=tmp_path)


# -----------------------------------------------------------------------------
# Stored figures
# -----------------------------------------------------------------------------
def test_missing_json_is_named(tmp_path):
    with pytest.raises(devicedata.DeviceDataError, match="tt.json is missing"):
        devicedata.load("tt", tmp_path)


@pytest.mark.parametrize("text, reason", [
    ("{\"corner\": \"tt\", ", "not readable JSON"),
    (json.dumps({"corner": "ss"}), "does not hold corner tt"),
    (json.dumps({"corner": "tt", "nfet": {}}), "lacks nfet n_weak"),
])
def test_garbled_json_is_named(tmp_path, text, reason):
    (tmp_path / "tt.json").write_text(text)
    with pytest.raises(devicedata.DeviceDataError, match=reason):
        devicedata.load("tt", tmp_path)


def test_unknown_corner_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "cerloom.devicedata", str(tmp_path), "--corner", "nokit"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown corner nokit" in result.stderr


@pytest.mark.parametrize("text", [None, "v-sweep square\n0 1e-9\n0 nan\n", "v-sweep other\n0 1\n1 2\n2 3\n"])
def test_bad_sweep_table_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "gate.txt").write_text(text)
    with pytest.raises(spice.SimulationError, match="gate.txt"):
        devicedata.read_table(tmp_path / "gate.txt", ["square"])
