# =============================================================================
# sizing.py  Integrator sizing, its equations and schematic writer
# =============================================================================
"""The integrator's weak-inversion relations and the writer of its schematic.

Each half holds one alternating translinear loop. M3 is the input diode and
M4 carries I_b. M2 and M4 share the source node B, which a flipped follower
sinks, and M1 is the state device whose gate is the integrating node A. The
current of M2 is copied into A by a PMOS mirror, and the other half's output,
copied through its PMOS output mirror and an NMOS mirror, is drawn out of A.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

from . import block, netlist, tech

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "blocks" / "integrator" / "integrator.spice"
BOLTZMANN_OVER_Q = 8.617333e-5
PORTS = ["VDD", "VSS", "EN", "IBIAS", "INP", "INN", "OUTP", "OUTN"]
LOOP = ("M1", "M2", "M3", "M4")


class SizingError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Design choices
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Sizing:
    """Every choice of the schematic, in A, um and counts."""

    ib: float = 40e-9           # reference current at IBIAS
    gain_m: int = 7             # output current gain
    loop_l: float = 1.0         # length of M1 to M4
    loop_w13: float = 30.0      # M1 and M3
    loop_w24: float = 60.0      # M2 and M4, densities set apart by two
    pmos_w: float = 3.7         # unit PMOS of the mirrors, W/L = 0.925
    pmos_l: float = 4.0
    output_w: float = 3.7       # unit of the output mirror P1O, one finger each
    output_l: float = 4.0
    source_w: float = 1.4       # P4, source of M4, about 28 nA
    source_l: float = 4.0
    shift: str = "pmos"         # level shift of the PMOS diodes: a PMOS diode, or an NMOS follower
    shift_w: float = 48.0       # PMOS diode of the level shift, bulk on its source
    shift_l: float = 1.0
    shift_fingers: int = 4      # the diode's drain, on the mirror gate, between two fingers
    follower_w: float = 300.0   # NMOS follower of the level shift, when chosen
    follower_l: float = 0.5
    follower_sink_w: float = 2.25  # 1.5 nA from the reference diode
    follower_sink_l: float = 2.0
    copy_w: float = 30.0        # NMOS mirror of the cross copy
    copy_l: float = 4.0
    copy_source: str = "VREF"   # source rail of the cross copy's NMOS mirror
    cap_side: float = 56.0      # integrating MIM, the side of one square of its area
    cap_units: int = 4          # equal square units of each integrating MIM, a multiple of four for the layout
    comp_side: float = 5.0      # dominant pole of each B follower; larger slows the integrator
    sink_l: float = 6.0         # follower sink of each B node, W = 0.42
    vref_comp_side: float = 32.0  # dominant pole of the VREF follower
    vref_comp_units: int = 2      # its equal square units, one on each side of the layout's axis
    vref_source_units: int = 8    # PB currents in PF, the VREF follower's bias, which damps VREF's own pole
    vref_diode_l: float = 11.2  # MD; a longer diode lifts VREF, here by what PF's current takes off it
    startup_w: float = 3.0      # 2.0 nA sink on each integrating node, which sets the DC gain
    bias_switch_w: float = 4.2  # SB1, which passes IBIAS onto NB in weak inversion
    # start sequence, or the gate pull-ups alone of the first two revisions
    start: str = "sequence"
    start_switch_w: float = 4.0       # source switch of the sinks, L = 0.35
    source_switch_w: float = 40.0     # source switches of M1 and M1P, L = 0.35
    source_switch_fingers: int = 8
    gate_boost_units: int = 2         # reference diodes copied into each mirror gate's start sink
    vref_boost_units: int = 4         # PD units that lift VG until VREF is up
    gate_sense_share: float = 0.25    # width of each gate sensor against the mirror unit
    gate_threshold: float = 70e-9     # mean current of P1 and P1P at which the gates count as down

    def check(self):
        if self.cap_units != 1 and (self.cap_units < 4 or self.cap_units % 4):
            raise SizingError(f"the integrating MIM has {self.cap_units} units; the layout's strings need a "
                              "multiple of four, and the first revisions had one")
        if self.vref_comp_units < 1 or self.vref_comp_units > 1 and self.vref_comp_units % 2:
            raise SizingError(f"CF has {self.vref_comp_units} units; the layout needs one or an even number")
        if self.gain_m < 1:
            raise SizingError(f"output gain m = {self.gain_m}; it must be at least 1")
        if self.shift not in ("pmos", "nmos"):
            raise SizingError(f"level shift {self.shift!r} is neither 'pmos' nor 'nmos'")
        if self.copy_source not in ("VREF", "VSS"):
            raise SizingError(f"the cross copy's source {self.copy_source!r} is neither VREF nor VSS")
        if self.start not in ("sequence", "pullups"):
            raise SizingError(f"start {self.start!r} is neither 'sequence' nor 'pullups'")
        if self.gate_boost_units < 1 or self.vref_boost_units < 1:
            raise SizingError("the start sinks and the VREF start source need at least one unit each")
        if self.vref_source_units < 1:
            raise SizingError(f"vref_source_units = {self.vref_source_units}; the VREF follower needs at least one unit")
        if not 0 < self.gate_sense_share <= 1 or not self.gate_threshold > 0:
            raise SizingError("the gate sensor needs a share in (0, 1] and a positive threshold")
        for name in ("loop_l", "pmos_l", "output_l", "source_l", "follower_l", "follower_sink_l", "copy_l", "sink_l",
                     "shift_l", "vref_diode_l"):
            value = getattr(self, name)
            if not tech.L_MIN - 1e-9 <= value <= tech.L_MAX + 1e-9:
                raise SizingError(f"{name} = {value} um is outside {tech.L_MIN} to {tech.L_MAX} um")
        return self


# -----------------------------------------------------------------------------
# Schematic writer
# -----------------------------------------------------------------------------
NFET, PFET, MIM = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__cap_mim_m3_1"
PB_W = 0.5   # unit of the PMOS bias, L = 4


def _mos(name, d, g, s, b, model, w, l, nf=1):
    if abs(tech.snap(w / nf) - w / nf) > 1e-9:
        raise SizingError(f"X{name}: W per finger {w / nf:g} um is off the {tech.GRID} um grid")
    return f"X{name} {d} {g} {s} {b} {model} W={w:g} L={l:g} nf={nf}"


def _cap(name, top, bottom, side, units=1):
    """A MIM of the area of a square of side, as units equal squares.

    ngspice multiplies by m and ignores MF, so units are counted in m; a
    single unit keeps the MF=1 of the first revisions' schematics.
    """
    if units == 1:
        return f"X{name} {top} {bottom} {MIM} W={side:g} L={side:g} MF=1"
    unit = tech.snap(side / math.sqrt(units))
    return f"X{name} {top} {bottom} {MIM} W={unit:g} L={unit:g} m={units}"


def half(sizing, side):
    """Devices of one half; side '' is the negative half, 'P' the positive (primed) one."""
    other = "" if side else "P"
    s = sizing
    n = lambda net: f"{net}{side}"
    inp, out = ("INP", "OUTP") if side else ("INN", "OUTN")
    sink_gate, sink_source = sinks(s)
    m1_source = n("M1S") if s.start == "sequence" else "VREF"

    def shifter(name, drain, gate):
        if s.shift == "pmos":
            return _mos(f"{name}{side}", n(gate), n(gate), n(drain), n(drain), PFET, s.shift_w, s.shift_l, s.shift_fingers)
        return _mos(f"{name}{side}", "VDD", n(drain), n(gate), "VSS", NFET, s.follower_w, s.follower_l, 20)

    lines = [
        f"* loop {'M1P to M4P' if side else 'M1 to M4'}",
        _mos(f"M3{side}", inp, inp, "VREF", "VSS", NFET, s.loop_w13, s.loop_l, 4),
        _mos(f"M2{side}", n("D2"), inp, n("B"), "VSS", NFET, s.loop_w24, s.loop_l, 8),
        _mos(f"M4{side}", n("D4"), n("A"), n("B"), "VSS", NFET, s.loop_w24, s.loop_l, 8),
        _mos(f"M1{side}", n("D1"), n("A"), m1_source, "VSS", NFET, s.loop_w13, s.loop_l, 4),
        "* follower sink of the shared source node",
        _mos(f"MS{side}", n("B"), n("D4"), "VSS", "VSS", NFET, 0.42, s.sink_l),
        _mos(f"P4{side}", n("D4"), "PB", "VDD", "VDD", PFET, s.source_w, s.source_l),
        _cap(f"C4{side}", n("D4"), "VSS", s.comp_side),
        "* supply of M2's current, level-shifted diode",
        _mos(f"P2{side}", n("D2"), n("G2"), "VDD", "VDD", PFET, s.pmos_w, s.pmos_l),
        shifter("F2", "D2", "G2"),
        _mos(f"N2{side}", n("G2"), sink_gate, sink_source, "VSS", NFET, s.follower_sink_w, s.follower_sink_l),
        _mos(f"P2C{side}", n("A"), n("G2"), "VDD", "VDD", PFET, s.pmos_w, s.pmos_l),
        _mos(f"S2{side}", n("G2"), "EN", "VDD", "VDD", PFET, 0.42, 8),
        "* output mirror, level-shifted diode",
        _mos(f"P1{side}", n("D1"), n("G1"), "VDD", "VDD", PFET, s.pmos_w, s.pmos_l),
        shifter("F1", "D1", "G1"),
        _mos(f"N1{side}", n("G1"), sink_gate, sink_source, "VSS", NFET, s.follower_sink_w, s.follower_sink_l),
        _mos(f"P1O{side}", out, n("G1"), "VDD", "VDD", PFET, s.output_w * s.gain_m, s.output_l, s.gain_m),
        _mos(f"S1{side}", n("G1"), "EN", "VDD", "VDD", PFET, 0.42, 8),
        "* cross copy to the other half, through this half's output mirror",
        _mos(f"P1X{side}", n("XD"), n("G1"), "VDD", "VDD", PFET, s.pmos_w, s.pmos_l),
        _mos(f"MXD{side}", n("XD"), n("XD"), s.copy_source, "VSS", NFET, s.copy_w, s.copy_l, 2),
        _mos(f"MXS{other}", f"A{other}", n("XD"), s.copy_source, "VSS", NFET, s.copy_w, s.copy_l, 2),
        "* constant sink, which sets the DC gain and keeps a half from resting at a rail",
        _mos(f"NK{side}", n("A"), sink_gate, sink_source, "VSS", NFET, s.startup_w, 2),
        "* integrating capacitor and its precharge",
        _cap(f"C{side}", n("A"), "VREF", s.cap_side, s.cap_units),
        _mos(f"SA{side}", n("A"), "ENB", "IBIAS", "VSS", NFET, 0.42, 4),
    ]
    return lines


def schematic_text(sizing=None):
    s = (sizing or Sizing()).check()
    value = lambda name: getattr(s, name) if isinstance(getattr(s, name), str) else f"{getattr(s, name):g}"
    fixed = ", ".join(f"{f.name}={value(f.name)}" for f in fields(s))
    lines = [
        "* integrator  generated by cerloom.sizing (python -m cerloom.sizing); change the sizing there",
        f"* sizing: {fixed}",
        "",
        f".subckt integrator {' '.join(PORTS)}",
        "* enable",
        _mos("IP", "ENB", "EN", "VDD", "VDD", PFET, 0.42, 4),
        _mos("IN", "ENB", "EN", "VSS", "VSS", NFET, 0.42, 0.35),
        "* reference diode, also the precharge replica of M1",
        _mos("MB", "IBIAS", "IBIAS", "VSS", "VSS", NFET, s.loop_w13, s.loop_l, 4),
        *([] if s.start == "sequence" else [
            # SB1 passes the bias gates' voltage with under 0.4 V of overdrive at ss, so it is far wider than a
            # plain switch; at 0.42 um its 1.2 GOhm let the picoamperes on NB move every bias by 6 %.
            _mos("SB1", "IBIAS", "EN", "NB", "VSS", NFET, s.bias_switch_w, 0.35),
            _mos("SB2", "NB", "ENB", "VSS", "VSS", NFET, 0.42, 2)]),
        "* PMOS bias at a quarter of IBIAS",
        _mos("MNP", "PB", *sinks(s), "VSS", NFET, s.loop_w13 / 4, s.loop_l),
        _mos("PB", "PB", "PB", "VDD", "VDD", PFET, PB_W, 4),
        _mos("SPB", "PB", "EN", "VDD", "VDD", PFET, 0.42, 8),
        "* VREF, flipped voltage follower",
        _mos("PD", "VG", "PB", "VDD", "VDD", PFET, 0.5, 4),
        _mos("MD", "VG", "VG", "VSS", "VSS", NFET, 0.42, s.vref_diode_l),
        _mos("PF", "DF", "PB", "VDD", "VDD", PFET, PB_W * s.vref_source_units, 4),
        _mos("MF", "DF", "VG", "VREF", "VSS", NFET, 55, 1, 4),
        _mos("MFS", "VREF", "DF", "VSS", "VSS", NFET, 8, 1, 2),
        _cap("CF", "DF", "VSS", s.vref_comp_side, s.vref_comp_units),
        _mos("SV1", "VREF", "ENB", "VSS", "VSS", NFET, 0.42, 0.35),
        _mos("SV2", "VG", "ENB", "VSS", "VSS", NFET, 0.42, 2),
    ]
    if s.start == "sequence":
        lines += start_sequence(s)
    lines += half(s, "") + half(s, "P")
    devices = netlist.parse("\n".join(lines + [".ends"]), "integrator").mos()
    lines += block.dummy_lines(devices, {"nfet": NFET, "pfet": PFET})
    lines += [".ends", ""]
    return "\n".join(lines)


def sinks(sizing):
    """(gate, source) of the NMOS sinks: IBIAS and the switched source, or the switched gate NB."""
    return ("IBIAS", "NS") if sizing.start == "sequence" else ("NB", "VSS")


def start_sequence(sizing):
    """Devices that hold the block off while EN is low and start it in order.

    IBIAS biases every NMOS sink at all times, and EN switches their sources,
    so the bias is up as soon as EN rises. While EN is low the PMOS gates, PB
    and DF sit at VDD, VG at VSS, VREF is clamped by MFS and the input
    currents pass through M3 and M3P into it, and each C holds the reference
    diode's V_GS with M1 cut at its source. START is high from EN rising
    until VG is within about 20 mV of its final value and P1 and P1P carry
    gate_threshold on average. Until then each mirror gate has a start sink of
    gate_boost_units reference currents and VG a start source of
    vref_boost_units PD currents. The latch holds START low until EN falls.
    """
    s = sizing
    sense_w = s.pmos_w * s.gate_sense_share
    # the layout draws whole grid steps per finger
    threshold_w = 4 * tech.snap(s.loop_w13 * 2 * s.gate_sense_share * s.gate_threshold / s.ib / 4)
    lines = [
        "* start sequence: sources of the sinks and of M1, DF held up while EN is low",
        _mos("SN", "NS", "EN", "VSS", "VSS", NFET, s.start_switch_w, 0.35),
        _mos("SM1", "M1S", "EN", "VREF", "VSS", NFET, s.source_switch_w, 0.35, s.source_switch_fingers),
        _mos("SM1P", "M1SP", "EN", "VREF", "VSS", NFET, s.source_switch_w, 0.35, s.source_switch_fingers),
        _mos("SDF", "DF", "EN", "VDD", "VDD", PFET, 0.42, 8),
        "* start sequence: VG sensor, low once VG is up",
        _mos("PT", "VLOW", "PB", "VDD", "VDD", PFET, 0.5, 4),
        _mos("MT", "VLOW", "VG", "VSS", "VSS", NFET, 0.84, s.vref_diode_l),
        _mos("ST", "VLOW", "EN", "VDD", "VDD", PFET, 0.42, 4),
        _mos("IUP", "VUP", "VLOW", "VDD", "VDD", PFET, 0.42, 4),
        _mos("IUN", "VUP", "VLOW", "VSS", "VSS", NFET, 0.42, 1),
        "* start sequence: mirror gate sensor, high once P1 and P1P carry the threshold",
        _mos("PG", "GDOWN", "G1", "VDD", "VDD", PFET, sense_w, s.pmos_l),
        _mos("PGP", "GDOWN", "G1P", "VDD", "VDD", PFET, sense_w, s.pmos_l),
        _mos("NG", "GDOWN", "IBIAS", "NS", "VSS", NFET, threshold_w, s.loop_l, 4),
        "* start sequence: latch, START high from EN rising until both sensors agree",
        _mos("LS1", "HOLD", "VUP", "LS", "VSS", NFET, 1, 1),
        _mos("LS2", "LS", "GDOWN", "VSS", "VSS", NFET, 1, 1),
        _mos("LR", "DONE", "ENB", "VSS", "VSS", NFET, 1, 1),
        _mos("LKP", "HOLD", "DONE", "VDD", "VDD", PFET, 0.42, 4),
        _mos("LKN", "HOLD", "DONE", "VSS", "VSS", NFET, 0.42, 1),
        _mos("LIP", "DONE", "HOLD", "VDD", "VDD", PFET, 0.42, 4),
        _mos("LIN", "DONE", "HOLD", "VSS", "VSS", NFET, 0.42, 1),
        _mos("LBP", "START", "DONE", "VDD", "VDD", PFET, 0.42, 4),
        _mos("LBN", "START", "DONE", "VSS", "VSS", NFET, 0.42, 1),
        "* start sequence: VG lifted until VREF is up",
        _mos("PDB", "VB", "PB", "VDD", "VDD", PFET, 0.5 * s.vref_boost_units, 4),
        _mos("SDB", "VG", "DONE", "VB", "VDD", PFET, 0.42, 16),
    ]
    for side in ("", "P"):
        for gate in ("G1", "G2"):
            lines += [
                f"* start sequence: start sink of {gate}{side}",
                _mos(f"T{gate}{side}", f"{gate}{side}", "START", f"K{gate}{side}", "VSS", NFET, 0.42, 1),
                _mos(f"K{gate}{side}", f"K{gate}{side}", "IBIAS", "NS", "VSS", NFET,
                     s.loop_w13 * s.gate_boost_units, s.loop_l, 4 * s.gate_boost_units),
            ]
    return lines


def write(path=SCHEMATIC, sizing=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(schematic_text(sizing))
    return path


# -----------------------------------------------------------------------------
# Weak-inversion relations
# -----------------------------------------------------------------------------
LOOP_PROBE = """
.control
op
let m4_current = @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
let m1_current = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let m1_gm = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "m4_current = $&m4_current"
echo "m1_current = $&m1_current"
echo "m1_gm = $&m1_gm"
{extra}.endc
"""


def loop_operating_point(folder, corner_name="tt", extra=""):
    """(figures, corner) of M4's current and M1's current and gm, the committed sizing's schematic in the ac
    bench's circuit at the corner; extra holds more control lines, run after the operating point."""
    from . import spice

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / "integrator.spice"
    schematic.write_text(schematic_text())
    circuit = (ROOT / "benches" / "ac.sp").read_text().split("\n", 1)[1].split(".control")[0]
    corner = spice.corners()[corner_name]
    probe = LOOP_PROBE.replace("{extra}", extra)
    return spice.run("* loop operating point", f'.include "{schematic}"\n{circuit}{probe}', corner, folder), corner


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def inversion_coefficient(current, i_spec_per_square, squares):
    return current / (i_spec_per_square * squares)


def gm_over_id(ic, n, ut):
    """EKV saturation law, 1/V."""
    root = math.sqrt(ic)
    return (1 - math.exp(-root)) / (n * ut * root)


def squares(device):
    return device.w / device.l


def _kit_parameter(text, name, path):
    """Value of a kit parameter written as {base+corner_factor*delta}, at corner_factor = 1."""
    match = re.search(rf"\.param\s+{name}\s*=\s*\{{([-+\d.eE]+)\+corner_factor\*([-+\d.eE]+)\}}", text)
    if not match:
        raise SizingError(f"{path} gives no {name} in the form the kit uses")
    return float(match.group(1)) + float(match.group(2))


def mim_model(corner_cap="nom", root=None):
    """(F per um2, edge growth in um) of cap_mim_m3_1, from the kit's parameter file of the corner."""
    root = Path(root) if root else tech.pdk_root() / tech.KIT / "libs.tech" / "combined" / "continuous"
    path = root / f"parameters_cap_{corner_cap}.spice"
    if not path.is_file():
        raise SizingError(f"the kit's capacitor parameters {path} are missing")
    text = path.read_text()
    return _kit_parameter(text, "sw_cap_mim_ca", path), _kit_parameter(text, "sw_cap_mim_dw", path) * 1e6


def mim_per_um2(corner_cap="nom", root=None):
    return mim_model(corner_cap, root)[0]


def mim_cap(w, l, corner_cap="nom", root=None):
    """Capacitance of one cap_mim_m3_1 of W by L um, as the kit's model computes it."""
    per_um2, growth = mim_model(corner_cap, root)
    return per_um2 * (w + growth) * (l + growth)


def loop_k(devices, side=""):
    """K = (W/L)3 (W/L)4 / ((W/L)1 (W/L)2) of one loop."""
    try:
        s = {name: squares(devices[f"{name}{side}"]) for name in LOOP}
    except KeyError as missing:
        raise SizingError(f"the schematic has no loop device {missing.args[0]}") from None
    return s["M3"] * s["M4"] / (s["M1"] * s["M2"])


def output_gain(devices, side=""):
    try:
        return squares(devices[f"P1O{side}"]) / squares(devices[f"P1{side}"])
    except KeyError as missing:
        raise SizingError(f"the schematic has no output mirror device {missing.args[0]}") from None


def bias_current(devices, ib):
    """Current of M4: IBIAS through MB, MNP, PB and P4."""
    ratio = squares(devices["MNP"]) / squares(devices["MB"]) * squares(devices["P4"]) / squares(devices["PB"])
    return ib * ratio


def integrating_cap(subcircuit, side="", corner_cap="nom", gate_per_um2=0.0):
    """MIM of one half plus the gate capacitance of the loop devices on the integrating node."""
    instance = subcircuit.instances.get(f"C{side}")
    if instance is None or "w" not in instance.params or "l" not in instance.params:
        raise SizingError(f"the schematic has no integrating capacitor C{side} with W and L")
    devices = subcircuit.mos()
    gates = sum(devices[name].w * devices[name].l for name in (f"M1{side}", f"M4{side}"))
    mim = mim_cap(instance.params["w"], instance.params["l"], corner_cap) * instance.params.get("m", 1)
    return mim + gate_per_um2 * gates


def unity_gain(subcircuit, ib, n, temp_c, corner_cap="nom", gate_per_um2=0.0, side=""):
    """omega_u = m K I_b / (n U_T C) of one half, rad/s."""
    devices = subcircuit.mos()
    cap = integrating_cap(subcircuit, side, corner_cap, gate_per_um2)
    return (output_gain(devices, side) * loop_k(devices, side) * bias_current(devices, ib)
            / (n * thermal_voltage(temp_c) * cap))


# -----------------------------------------------------------------------------
# Unity gain of the loop as built
# -----------------------------------------------------------------------------
def built_unity_gain(subcircuit, m4_current, n, temp_c, corner_cap="nom", gate_per_um2=0.0, side=""):
    """omega_u = m K I_M4 / (n U_T C), rad/s, with the current that M4 carries.

    Equations 15 to 18 of the paper take I_b as M4's current. Here M4 carries
    the current of its PMOS source P4, which the bias ratio alone does not give.
    """
    if not m4_current > 0:
        raise SizingError(f"M4's current of {m4_current:g} A is not positive")
    devices = subcircuit.mos()
    cap = integrating_cap(subcircuit, side, corner_cap, gate_per_um2)
    return output_gain(devices, side) * loop_k(devices, side) * m4_current / (n * thermal_voltage(temp_c) * cap)


def slope_factor(figures, density):
    """n of one device type at a current density (A per square), from its measured table."""
    try:
        table = sorted(figures["density_vs_n"])
    except (KeyError, TypeError):
        raise SizingError("the device figures hold no density_vs_n table") from None
    if len(table) < 2 or not density > 0:
        raise SizingError(f"no slope factor at {density:g} A per square")
    logs = [math.log(row[0]) for row in table]
    point = min(max(math.log(density), logs[0]), logs[-1])
    for index in range(len(table) - 1):
        if logs[index] <= point <= logs[index + 1]:
            share = (point - logs[index]) / (logs[index + 1] - logs[index])
            return table[index][1] + share * (table[index + 1][1] - table[index][1])
    raise SizingError(f"no slope factor at {density:g} A per square")


# -----------------------------------------------------------------------------
# Mirror gates, design review findings 9 and 10
# -----------------------------------------------------------------------------
# Each PMOS mirror gate, the device whose current sets it, and its sink
GATES = {"G1": ("P1", "N1"), "G2": ("P2", "N2")}


def gate_cap(devices, net, cap_per_um2):
    """Gate capacitance on net, F, from each device type's capacitance per um2."""
    on = [device for device in devices.values() if device.g == net]
    if not on:
        raise SizingError(f"no gate sits on {net}")
    try:
        return sum(cap_per_um2[device.kind] * device.w * device.l for device in on)
    except KeyError as missing:
        raise SizingError(f"no gate capacitance is given for {missing.args[0]}") from None


def transconductance(current, device, figures, ut):
    """g_m of device at current, S, by the EKV law with the measured n and I_spec."""
    if not current > 0:
        raise SizingError(f"{device.name} carries {current:g} A, which is not positive")
    density = current / squares(device)
    ic = inversion_coefficient(current, figures["i_spec_per_square"], squares(device))
    return gm_over_id(ic, slope_factor(figures, density), ut) * current


def gate_pole(devices, net, current, figures, cap_per_um2, ut):
    """Pole of a mirror gate, Hz: g_m of the device that sets it over the gate's capacitance."""
    if net not in GATES:
        raise SizingError(f"{net} is not a mirror gate of the integrator")
    device = devices[GATES[net][0]]
    return transconductance(current, device, figures, ut) / (2 * math.pi * gate_cap(devices, net, cap_per_um2))


def gate_slew(quiescent, amplitude, frequency, device, figures, ut, points=720):
    """Greatest rate, V/s, at which a class-AB half's mirror gate falls over one period.

    The half carries (d + sqrt(d^2 + 4 I_q^2))/2 for a core difference
    d = amplitude sin(wt), and its gate moves by dI/g_m. A PMOS gate falls
    while its current rises, and only its sink pulls it down then.
    """
    if not (quiescent > 0 and amplitude >= 0 and frequency > 0 and points >= 8):
        raise SizingError("the slew needs a positive quiescent current, amplitude and frequency")
    omega = 2 * math.pi * frequency
    fastest = 0.0
    for step in range(points):
        phase = omega * step / (points * frequency)
        difference = amplitude * math.sin(phase)
        root = math.sqrt(difference ** 2 + 4 * quiescent ** 2)
        current = (difference + root) / 2
        rate = amplitude * omega * math.cos(phase) / 2 * (1 + difference / root)
        fastest = max(fastest, rate / transconductance(current, device, figures, ut))
    return fastest


def least_ratio(ratios):
    """(name, ratio) of the smallest of {name: ratio}; an empty or unreadable map raises."""
    if not ratios:
        raise SizingError("no gate was given")
    bad = [name for name, value in ratios.items() if not isinstance(value, (int, float)) or math.isnan(value)]
    if bad:
        raise SizingError(f"the ratio of {', '.join(map(str, bad))} is not a number")
    name = min(ratios, key=ratios.get)
    return name, ratios[name]


def check_gate_poles(poles, unity_hz, factor=3.0):
    """Every pole in {net: Hz} at least factor times the unity-gain frequency; the least ratio."""
    if not unity_hz > 0:
        raise SizingError(f"the unity-gain frequency of {unity_hz:g} Hz is not positive")
    name, ratio = least_ratio({net: pole / unity_hz for net, pole in poles.items()})
    if ratio < factor:
        raise SizingError(f"the pole of {name} is {ratio:.3f} times the unity-gain frequency, below {factor:g}")
    return name, ratio


def check_sinks(sinks, factor=3.0):
    """Every sink current at least factor times C_G dV_G/dt; sinks maps net to (current, C_G dV_G/dt)."""
    ratios = {}
    for net, (current, needed) in sinks.items():
        if not needed > 0:
            raise SizingError(f"the slew current of {net} is {needed:g} A, not positive")
        ratios[net] = current / needed
    name, ratio = least_ratio(ratios)
    if ratio < factor:
        raise SizingError(f"the sink of {name} carries {ratio:.3f} times C_G dV_G/dt, below {factor:g}")
    return name, ratio


# -----------------------------------------------------------------------------
# One-sided change, design review finding 4
# -----------------------------------------------------------------------------
def loop_factor(device, factor):
    """Factor r on its loop's K when device (M1 to M4, primed or not) has its W scaled by factor."""
    base = device.rstrip("P")
    if base in ("M3", "M4"):
        return factor
    if base in ("M1", "M2"):
        return 1 / factor
    raise SizingError(f"{device} is not a translinear loop device")


def one_sided(nominal, device, factor=2.0):
    """Unity-gain frequency after scaling one loop device's W, from the nominal one.

    The differential signal integrates at the mean of the two loops' K, so
    omega_u moves by (1 + r)/2.
    """
    return nominal * (1 + loop_factor(device, factor)) / 2


def static_offset(k_ratio, i_cm, dc_gain):
    """Output offset at the pins when one loop's K is r times its twin's.

    Both inputs carry I_CM, so the loops see a differential drive of
    2 (r - 1)/(r + 1) I_CM against their mean K, which the DC gain multiplies.
    """
    return dc_gain * 2 * (k_ratio - 1) / (k_ratio + 1) * i_cm


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the integrator's schematic from its sizing.")
    parser.add_argument("--output", default=str(SCHEMATIC))
    args = parser.parse_args(argv)
    path = write(args.output)
    netlist.read(path, "integrator")
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
