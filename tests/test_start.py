# =============================================================================
# test_start.py  Start sequence of the integrator and its benches
# =============================================================================
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np
import pytest

from cerloom import netlist, sizing, spice
from conftest import ROOT

CORNERS = ("tt", "ss", "ff")
MIRROR_GATES = {"G1", "G2", "G1P", "G2P"}
START_NETS = {"START", "HOLD", "DONE"}

# Every device that carries a bias current while EN is high
LEGS = ["M1", "M1P", "M2", "M2P", "M4", "M4P", "MS", "MSP", "P1", "P1P", "P2", "P2P", "P2C", "P2CP", "P1X", "P1XP",
        "P4", "P4P", "MXD", "MXDP", "N1", "N1P", "N2", "N2P", "NK", "NKP", "MNP", "PB", "PD", "PF", "MF", "PT", "MT",
        "PG", "PGP", "NG", "PDB", "KG1", "KG2", "KG1P", "KG2P"]
OFF_LIMIT = 1e-9
OFF_MISSES = {"ff": "at ff and 125 C the PMOS sources and mirrors leak 2 to 4 nA each at V_SG = 0 into drains "
                    "that EN low pulls down"}


def schematic():
    return netlist.parse(sizing.schematic_text(), "integrator")


def model(device):
    return "nfet" if device.kind == "nfet" else "pfet"


def current_lines(devices, names):
    lines = []
    for name in names:
        kind = model(devices[name])
        lines.append(f"let i_{name.lower()} = @m.xdut.x{name.lower()}.msky130_fd_pr__{kind}_01v8_lvt[id]")
        lines.append(f'echo "i_{name.lower()} = $&i_{name.lower()}"')
    return "\n".join(lines)


def simulate(title, body, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "integrator.spice").write_text(sizing.schematic_text())
    return spice.run(title, f'.include "{folder / "integrator.spice"}"\n{body}', spice.project_corners()[corner],
                     folder)


DISABLED = """
VDD  vdd  0 {{vdd}}
VEN  en   0 0
IB   0 ibias 40n
IINP 0 inp   {input}
IINN 0 inn   {input}
VOP  outp omp 0
VON  outn omn 0
VMP  omp  0 {{vdd/2}}
VMN  omn  0 {{vdd/2}}
XDUT vdd 0 en ibias inp inn outp outn integrator
.control
op
let v_inp = v(inp)
let v_inn = v(inn)
let v_ibias = v(ibias)
echo "v_inp = $&v_inp"
echo "v_inn = $&v_inn"
echo "v_ibias = $&v_ibias"
{currents}
.endc
"""

# EN rises at 20 us with the inputs flowing; the run ends well after release.
RELEASED = """
.options method=gear
VDD  vdd  0 {{vdd}}
VEN  en   0 pwl(0 0 20u 0 20.1u {{vdd}})
IB   0 ibias 40n
IINP 0 inp   40n
IINN 0 inn   40n
VOP  outp omp 0
VON  outn omn 0
VMP  omp  0 {{vdd/2}}
VMN  omn  0 {{vdd/2}}
XDUT vdd 0 en ibias inp inn outp outn integrator
.control
save all {saves}
tran 0.5u 300u 0 0.5u
let last = length(time) - 1
let v_start = v(xdut.start)[last]
let v_done = v(xdut.done)[last]
let v_supply = v(vdd)[last]
echo "v_start = $&v_start"
echo "v_done = $&v_done"
echo "v_supply = $&v_supply"
{currents}
.endc
"""
SWITCHES = ["TG1", "TG2", "TG1P", "TG2P", "SDB"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("start")
    devices = schematic().mos()
    jobs = {}
    for corner in CORNERS:
        for name, current in (("disabled", "40n"), ("disabled_more", "44n")):
            jobs[(name, corner)] = DISABLED.format(input=current, currents=current_lines(devices, LEGS))
        saves = " ".join(f"@m.xdut.x{name.lower()}.msky130_fd_pr__{model(devices[name])}_01v8_lvt[id]"
                         for name in SWITCHES)
        currents = "\n".join(
            f"let w_{name.lower()} = @m.xdut.x{name.lower()}.msky130_fd_pr__{model(devices[name])}_01v8_lvt[id]\n"
            f"let i_{name.lower()} = w_{name.lower()}[last]\n"
            f"echo \"i_{name.lower()} = $&i_{name.lower()}\"" for name in SWITCHES)
        jobs[("released", corner)] = RELEASED.format(saves=saves, currents=currents)

    def one(key):
        return key, simulate(f"* {key[0]}", jobs[key], key[1], root / "_".join(key))

    with ThreadPoolExecutor(3) as pool:
        return dict(pool.map(one, jobs))


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------
def test_start_switches_on_mirror_gates_are_nmos():
    devices = schematic().mos()
    switches = [device for device in devices.values()
                if device.g in START_NETS and ({device.d, device.s} & MIRROR_GATES)]
    assert {device.name for device in switches} == {"TG1", "TG2", "TG1P", "TG2P"}
    assert all(device.kind == "nfet" for device in switches)


def test_every_sink_on_ibias_has_its_source_switched():
    devices = schematic().mos()
    sinks = [device for device in devices.values() if device.g == "IBIAS" and device.name != "MB"]
    assert len(sinks) >= 12
    assert {device.s for device in sinks} == {"NS"}
    assert devices["SN"].g == "EN" and devices["SN"].kind == "nfet"


@pytest.mark.parametrize("change", [dict(gate_boost_units=0), dict(vref_boost_units=0), dict(gate_sense_share=0.0),
                                    dict(gate_sense_share=1.01), dict(gate_threshold=0.0), dict(vref_source_units=0)])
def test_start_sizing_out_of_range_raises(change):
    with pytest.raises(sizing.SizingError):
        replace(sizing.Sizing(), **change).check()


@pytest.mark.parametrize("change", [dict(gate_boost_units=1), dict(vref_boost_units=1), dict(gate_sense_share=1.0),
                                    dict(gate_threshold=1e-12), dict(vref_source_units=1)])
def test_start_sizing_at_its_limits_passes(change):
    replace(sizing.Sizing(), **change).check()


@pytest.mark.parametrize("units", [1, 6, 7])
def test_vref_follower_bias_counts_pb_units(units):
    devices = netlist.parse(sizing.schematic_text(replace(sizing.Sizing(), vref_source_units=units)),
                            "integrator").mos()
    assert devices["PF"].w == pytest.approx(units * devices["PB"].w)
    assert devices["PF"].l == devices["PB"].l
    assert devices["PF"].g == devices["PB"].g == "PB"


# -----------------------------------------------------------------------------
# EN low
# -----------------------------------------------------------------------------
OFF_CASES = [pytest.param(corner, marks=[pytest.mark.xfail(strict=True, reason=OFF_MISSES[corner])]
                          if corner in OFF_MISSES else []) for corner in CORNERS]


@pytest.mark.parametrize("corner", OFF_CASES)
def test_every_leg_off_while_disabled(runs, corner):
    figures = runs[("disabled", corner)]
    currents = {name: abs(figures[f"i_{name.lower()}"]) for name in LEGS}
    on = {name: round(value * 1e9, 3) for name, value in currents.items() if value > OFF_LIMIT}
    assert not on, f"above {OFF_LIMIT * 1e9:g} nA: {on}"


@pytest.mark.parametrize("corner", CORNERS)
def test_inputs_held_at_the_reference_diode(runs, corner):
    figures = runs[("disabled", corner)]
    for pin in ("v_inp", "v_inn"):
        assert abs(figures[pin] - figures["v_ibias"]) < 0.02


@pytest.mark.parametrize("corner", CORNERS)
def test_inputs_held_at_low_impedance(runs, corner):
    # 4 nA more on each input moves the pins as a diode at 40 nA would
    for pin in ("v_inp", "v_inn"):
        moved = runs[("disabled_more", corner)][pin] - runs[("disabled", corner)][pin]
        assert 0 < moved < 0.01


# -----------------------------------------------------------------------------
# EN high, after release
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_start_released(runs, corner):
    figures = runs[("released", corner)]
    assert figures["v_start"] < 0.05
    assert figures["v_done"] > figures["v_supply"] - 0.05


@pytest.mark.parametrize("corner", CORNERS)
def test_start_switches_off_after_release(runs, corner):
    figures = runs[("released", corner)]
    leaks = {name: abs(figures[f"i_{name.lower()}"]) for name in SWITCHES}
    assert max(leaks.values()) < 0.2e-9, {name: round(value * 1e9, 4) for name, value in leaks.items()}


# -----------------------------------------------------------------------------
# Benches, on stand-ins of known behaviour
# -----------------------------------------------------------------------------
# A stand-in draws a fixed current from VDD while EN is low and 1 uA while high.
STAND_IN = """
.subckt integrator vdd vss en ibias inp inn outp outn
BLEAK vdd vss I = {leak} * (1 - v(en) / {{vdd}}) + 1u * v(en) / {{vdd}}
RIB ibias vss 1meg
RIP inp vss 1meg
RIN inn vss 1meg
ROP outp vss 1meg
RON outn vss 1meg
.ends
"""


def bench_body(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    return text.split("\n", 1)[1].rsplit(".end", 1)[0]


@pytest.mark.parametrize("leak", [49.5e-9, 50.5e-9])
def test_disabled_supply_reads_the_stand_in(tmp_path, leak):
    body = STAND_IN.format(leak=leak) + bench_body("supply_disabled")
    figures = spice.run("* stand-in", body, spice.corners()["tt"], tmp_path)
    assert figures["current_na"] == pytest.approx(leak * 1e9, rel=1e-4)


def test_disabled_supply_fails_on_a_stand_in_short_of_a_port(tmp_path):
    body = STAND_IN.format(leak=1e-9).replace("outp outn\n", "outp\n", 1) + bench_body("supply_disabled")
    with pytest.raises(spice.SimulationError):
        spice.run("* stand-in", body, spice.corners()["tt"], tmp_path)


# A stand-in whose outputs rise with tau_p and tau_n after EN and split with
# 50 us after the step, and whose input pins sit on 1 ohm.
SETTLING = """
.subckt integrator vdd vss en ibias inp inn outp outn
RIB ibias vss 1meg
RIP inp vss 1meg
RIN inn vss 1meg
BXP xp vss V = v(en) / {{vdd}}
RXP xp yp {tau_p}
CXP yp vss 1u
BXN xn vss V = v(en) / {{vdd}}
RXN xn yn {tau_n}
CXN yn vss 1u
BXD xd vss V = 1e7 * (i(vsp) - i(vsn))
RXD xd yd 50
CXD yd vss 1u
BOP outp vss I = 200n * v(yp) + 1u * v(yd)
BON outn vss I = 200n * v(yn) - 1u * v(yd)
VSP inp sp 0
VSN inn sn 0
RSP sp vss 1
RSN sn vss 1
.ends
"""


@pytest.mark.parametrize("tau_p, tau_n", [(20e-6, 8e-6), (8e-6, 20e-6)])
def test_held_bench_times_the_slower_output(tmp_path, tau_p, tau_n):
    body = SETTLING.format(tau_p=tau_p / 1e-6, tau_n=tau_n / 1e-6) + bench_body("enable_held")
    figures = spice.run("* stand-in", body, spice.corners()["tt"], tmp_path)
    assert figures["held_inp_v"] == pytest.approx(40e-9, rel=1e-3)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "settle.py")], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    found = spice.figures(result.stdout)
    assert found["settle_us"] == pytest.approx(max(tau_p, tau_n) * np.log(100) * 1e6, rel=0.02)


def test_held_bench_inputs_flow_before_the_edge(tmp_path):
    body = SETTLING.format(tau_p=10, tau_n=10) + bench_body("enable_held")
    spice.run("* stand-in", body, spice.corners()["tt"], tmp_path)
    data = np.loadtxt(tmp_path / "enable.txt", skiprows=1)
    before = data[:, 0] < 19e-6
    assert np.all(np.abs(data[before, 2] - 40e-9) < 1e-12)
    assert np.all(np.abs(data[before, 3] - 40e-9) < 1e-12)


# -----------------------------------------------------------------------------
# Attempts driver
# -----------------------------------------------------------------------------
def _attempts():
    import importlib.util

    spec = importlib.util.spec_from_file_location("start_attempts", ROOT / "benches" / "start_attempts.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_attempt_writes_a_schematic():
    module = _attempts()
    for name in module.CHANGES:
        netlist.parse(sizing.schematic_text(module.attempt(name)), "integrator")


def test_unknown_attempt_raises():
    with pytest.raises(ValueError, match="no attempt"):
        _attempts().attempt("nokit")
