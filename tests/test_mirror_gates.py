# =============================================================================
# test_mirror_gates.py  Mirror gate poles and sink slew at ff
# =============================================================================
import math

import pytest

from cerloom import devicedata, netlist, sizing, spice
from cerloom.device import Mos
from conftest import ROOT

CORNER = "ff"
SWING = 20e-9       # differential input amplitude of the THD row, Ib/2
FREQUENCY = 1e3

REST = """
.control
op
let output_p = i(vop)
let output_n = i(von)
echo "output_p = $&output_p"
echo "output_n = $&output_n"
.endc
"""


def bench(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    return text.split("\n", 1)[1].rsplit(".end", 1)[0]


@pytest.fixture(scope="module")
def ff(tmp_path_factory):
    """Device figures, operating point and AC figures of the committed schematic at ff."""
    folder = tmp_path_factory.mktemp("gates")
    schematic = folder / "integrator.spice"
    schematic.write_text(sizing.schematic_text())
    corner = spice.corners()[CORNER]
    include = f'.include "{schematic}"\n'
    rest = spice.run("* rest", include + bench("ac").split(".control")[0] + REST, corner, folder / "rest")
    ac = spice.run("* ac", include + bench("ac"), corner, folder / "ac")
    data = devicedata.load(CORNER)
    subcircuit = netlist.parse(sizing.schematic_text(), "integrator")
    devices = subcircuit.mos()
    gain = sizing.output_gain(devices)
    return {"devices": devices, "data": data, "ut": data["thermal_voltage"], "gain": gain,
            "cap": {kind: data[kind]["gate_cap_per_um2"] for kind in ("nfet", "pfet")},
            "quiescent": min(rest["output_p"], rest["output_n"]) / gain,
            "unity_hz": ac["unity_gain_khz"] * 1e3, "dc_gain": 10 ** (ac["dc_gain_db"] / 20)}


def core_amplitude(ff):
    """Core difference at the THD condition: the lossy integrator's gain at 1 kHz over m."""
    gain = ff["dc_gain"] / math.hypot(1, FREQUENCY * ff["dc_gain"] / ff["unity_hz"])
    return gain * SWING / ff["gain"]


# -----------------------------------------------------------------------------
# Finding 9, every mirror gate's pole above 3 f_u at ff
# -----------------------------------------------------------------------------
@pytest.mark.xfail(strict=True, reason="G1's pole at ff is 1.80 times the unity-gain frequency: nine PMOS units "
                                      "of 14.8 um2 and the level-shift diode's 48 um2 sit on that gate")
@pytest.mark.parametrize("side", ["", "P"])
def test_every_mirror_gate_pole_is_three_unity_gains_at_ff(ff, side):
    # The gate holds its own device's current at rest, the least of the half's
    # mirror currents, so the pole is a lower bound.
    poles = {f"{net}{side}": sizing.gate_pole(_half(ff["devices"], side), net, ff["quiescent"],
                                              ff["data"]["pfet"], ff["cap"], ff["ut"])
             for net in sizing.GATES}
    name, ratio = sizing.check_gate_poles(poles, ff["unity_hz"])
    assert ratio >= 3.0, name


def test_a_pole_just_under_three_unity_gains_fails():
    with pytest.raises(sizing.SizingError, match="G2"):
        sizing.check_gate_poles({"G1": 300.1e3, "G2": 299.9e3}, 100e3)
    assert sizing.check_gate_poles({"G1": 300.1e3, "G2": 300.0e3}, 100e3) == ("G2", pytest.approx(3.0))


def test_the_least_pole_is_found_in_either_order():
    assert sizing.check_gate_poles({"G1": 400e3, "G2": 500e3}, 100e3)[0] == "G1"
    assert sizing.check_gate_poles({"G2": 500e3, "G1": 400e3}, 100e3)[0] == "G1"
    assert sizing.check_gate_poles({"G1": 500e3, "G2": 400e3}, 100e3)[0] == "G2"


def test_missing_or_garbled_poles_fail():
    with pytest.raises(sizing.SizingError, match="no gate"):
        sizing.check_gate_poles({}, 100e3)
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.check_gate_poles({"G1": float("nan")}, 100e3)
    with pytest.raises(sizing.SizingError, match="not positive"):
        sizing.check_gate_poles({"G1": 400e3}, 0.0)


def test_gate_pole_by_hand():
    # 1 uS over 2 pi x (2 fF/um2 x 10 um2 + 2 fF/um2 x 40 um2) = 1.59 MHz
    devices = {"P1": _device("P1", "pfet", 4, 2.5, "G1"), "P1O": _device("P1O", "pfet", 16, 2.5, "G1"),
               "M1": _device("M1", "nfet", 30, 1, "A")}
    figures = {"i_spec_per_square": 1e-3, "density_vs_n": [[1e-12, 1.0], [1e-3, 1.0]]}
    ut = 0.025
    current = 1e-6 * ut
    pole = sizing.gate_pole(devices, "G1", current, figures, {"pfet": 2e-15}, ut)
    assert pole == pytest.approx(1e-6 / (2 * math.pi * 100e-15), rel=0.01)


def test_a_gate_with_no_device_fails():
    with pytest.raises(sizing.SizingError, match="no gate"):
        sizing.gate_cap({"M1": _device("M1", "nfet", 30, 1, "A")}, "G1", {"nfet": 4e-15})
    with pytest.raises(sizing.SizingError, match="not a mirror gate"):
        sizing.gate_pole({}, "XD", 1e-9, {}, {}, 0.025)


# -----------------------------------------------------------------------------
# Finding 10, every follower sink at least 3 C_G dV_G/dt at the ff crest
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("side", ["", "P"])
def test_every_sink_carries_three_times_the_gate_slew_at_ff(ff, side):
    devices = _half(ff["devices"], side)
    reference = ff["devices"]["MB"]
    sinks = {}
    for net, (source, sink) in sizing.GATES.items():
        slew = sizing.gate_slew(ff["quiescent"], core_amplitude(ff), FREQUENCY, devices[source],
                                ff["data"]["pfet"], ff["ut"])
        current = 40e-9 * sizing.squares(devices[sink]) / sizing.squares(reference)
        sinks[f"{net}{side}"] = (current, sizing.gate_cap(devices, net, ff["cap"]) * slew)
    name, ratio = sizing.check_sinks(sinks)
    assert ratio >= 3.0, name


def test_a_sink_just_under_three_times_its_slew_fails():
    with pytest.raises(sizing.SizingError, match="G1"):
        sizing.check_sinks({"G1": (1.499e-9, 0.5e-9), "G2": (1.6e-9, 0.5e-9)})
    assert sizing.check_sinks({"G1": (1.501e-9, 0.5e-9), "G2": (1.6e-9, 0.5e-9)})[0] == "G1"


def test_the_least_sink_is_found_in_either_order():
    assert sizing.check_sinks({"G1": (2e-9, 0.5e-9), "G2": (1.8e-9, 0.5e-9)})[0] == "G2"
    assert sizing.check_sinks({"G2": (1.8e-9, 0.5e-9), "G1": (2e-9, 0.5e-9)})[0] == "G2"


def test_missing_or_garbled_sinks_fail():
    with pytest.raises(sizing.SizingError, match="no gate"):
        sizing.check_sinks({})
    with pytest.raises(sizing.SizingError, match="not positive"):
        sizing.check_sinks({"G1": (1e-9, 0.0)})


def test_gate_slew_by_hand():
    # In weak inversion g_m = I/(n U_T), so the gate moves by n U_T d ln I/dt,
    # which is n U_T w d/sqrt(d^2 + 4 I_q^2) and greatest at d = 0: n U_T w A/(2 I_q).
    device = _device("P1", "pfet", 1, 1, "G1")
    figures = {"i_spec_per_square": 1.0, "density_vs_n": [[1e-12, 1.5], [1e-3, 1.5]]}
    slew = sizing.gate_slew(10e-9, 40e-9, 1e3, device, figures, 0.025, points=3600)
    assert slew == pytest.approx(1.5 * 0.025 * 2 * math.pi * 1e3 * 40e-9 / 20e-9, rel=1e-3)


def test_gate_slew_refuses_a_zero_quiescent_current():
    with pytest.raises(sizing.SizingError, match="positive"):
        sizing.gate_slew(0.0, 40e-9, 1e3, _device("P1", "pfet", 1, 1, "G1"), {}, 0.025)


def _half(devices, side):
    """The devices of one half under their unprimed names, with gate nets unprimed."""
    found = {}
    for name, device in devices.items():
        if side and name.endswith(side):
            base = name[:-len(side)]
        elif not side:
            base = name
        else:
            continue
        gate = device.g[:-len(side)] if side and device.g.endswith(side) else device.g
        found[base] = _device(base, device.kind, device.w, device.l, gate)
    return found


def _device(name, kind, w, l, gate):
    return Mos(name, kind, w, l, 1, "D", gate, "S", "B")
