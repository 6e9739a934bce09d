# =============================================================================
# test_equation.py  Unity gain of the loop as built against ngspice at tt
# =============================================================================
import math

import numpy as np
import pytest

from cerloom import devicedata, netlist, sizing

EXTRA = """ac dec 20 1 10meg
let ratio = i(vop) - i(von)
wrdata response.txt mag(ratio)
"""


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """M4's current, M1's slope factor and the integrating region of the committed schematic at tt."""
    folder = tmp_path_factory.mktemp("equation")
    figures, corner = sizing.loop_operating_point(folder, "tt", EXTRA)
    data = np.loadtxt(folder / "response.txt")
    frequency, magnitude = data[:, 0], data[:, 1]
    band = frequency < 1e5
    ut = sizing.thermal_voltage(corner.temp)
    return {"m4": figures["m4_current"], "n": figures["m1_current"] / (figures["m1_gm"] * ut),
            "region_khz": float(np.max(magnitude[band] * frequency[band])) / 1e3,
            "gate_cap": devicedata.load("tt")["nfet"]["gate_cap_per_um2"]}


def predicted_khz(built):
    subcircuit = netlist.parse(sizing.schematic_text(), "integrator")
    omega = sizing.built_unity_gain(subcircuit, built["m4"], built["n"], 27, gate_per_um2=built["gate_cap"])
    return omega / (2 * math.pi) / 1e3


def test_m4_carries_less_than_its_bias_ratio(built):
    devices = netlist.parse(sizing.schematic_text(), "integrator").mos()
    assert built["m4"] < sizing.bias_current(devices, 40e-9)


@pytest.mark.xfail(strict=True, reason="with M4's own current and M1's n from its operating point the equation "
                                      "reads 122.9 kHz, 19.5 % above the integrating region's 102.8 kHz; the rest "
                                      "of the gap is not located")
def test_equation_within_15_percent_of_the_integrating_region(built):
    assert predicted_khz(built) == pytest.approx(built["region_khz"], rel=0.15)


def test_equation_is_closer_with_m4s_own_current(built):
    subcircuit = netlist.parse(sizing.schematic_text(), "integrator")
    nominal = sizing.unity_gain(subcircuit, 40e-9, built["n"], 27, gate_per_um2=built["gate_cap"]) / (2 * math.pi)
    assert abs(predicted_khz(built) - built["region_khz"]) < abs(nominal / 1e3 - built["region_khz"])


# -----------------------------------------------------------------------------
# Against the closed form
# -----------------------------------------------------------------------------
def test_built_unity_gain_by_hand():
    subcircuit = netlist.parse(sizing.schematic_text(), "integrator")
    cap = sizing.integrating_cap(subcircuit)
    omega = sizing.built_unity_gain(subcircuit, 25e-9, 1.3, 27)
    assert omega == pytest.approx(7 * 25e-9 / (1.3 * sizing.thermal_voltage(27) * cap), rel=1e-9)


def test_built_unity_gain_refuses_a_current_that_is_not_positive():
    subcircuit = netlist.parse(sizing.schematic_text(), "integrator")
    with pytest.raises(sizing.SizingError, match="not positive"):
        sizing.built_unity_gain(subcircuit, 0.0, 1.3, 27)


def test_slope_factor_interpolates_in_log_density():
    figures = {"density_vs_n": [[1e-9, 1.2], [1e-7, 1.6]]}
    assert sizing.slope_factor(figures, 1e-8) == pytest.approx(1.4)
    assert sizing.slope_factor({"density_vs_n": [[1e-7, 1.6], [1e-9, 1.2]]}, 1e-8) == pytest.approx(1.4)


def test_slope_factor_holds_its_end_values():
    figures = {"density_vs_n": [[1e-9, 1.2], [1e-7, 1.6]]}
    assert sizing.slope_factor(figures, 1e-12) == pytest.approx(1.2)
    assert sizing.slope_factor(figures, 1e-5) == pytest.approx(1.6)


def test_slope_factor_refuses_missing_or_garbled_tables():
    with pytest.raises(sizing.SizingError, match="no density_vs_n"):
        sizing.slope_factor({}, 1e-8)
    with pytest.raises(sizing.SizingError, match="no slope factor"):
        sizing.slope_factor({"density_vs_n": [[1e-9, 1.2]]}, 1e-8)
    with pytest.raises(sizing.SizingError, match="no slope factor"):
        sizing.slope_factor({"density_vs_n": [[1e-9, 1.2], [1e-7, 1.6]]}, -1.0)
