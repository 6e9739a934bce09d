# =============================================================================
# test_hcrc.py  Limits, rings, dummies and output resistance of the HCRC
# =============================================================================
import re

import klayout.db as db
import pytest

from cerloom import gallery, hcrc, sizing, spice
from conftest import ROOT, gallery_module, new_layout
from geometry import Drawn
from margins import short_of

NAME = "hcrc_mirror_n"
SCHEMATIC = ROOT / "cells" / f"{NAME}.spice"
DEVICE = "@m.xdut.x{}.msky130_fd_pr__{}fet_01v8_lvt[{}]"


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hcrc")
    return Drawn(gallery.build(NAME, gallery_module(NAME).draw, folder), NAME)


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("sizes, message", [
    ({"mirror": (1.0, 0.3, 2)}, "minimum length"),
    ({"cascode": (3.2, 1.0, 8)}, "W per finger"),
    ({"mirror": (1.5, 8.0, 3)}, "even"),
    ({"cascode": (18.0, 1.0, 6)}, "multiple of 4"),
    ({"pair": (2.0, 4.0, 2)}, "share one L"),
])
def test_sizes_past_limits_raise(sizes, message):
    with pytest.raises(ValueError, match=message):
        hcrc.hcrc_mirror(new_layout(), "hcrc_limit", **sizes)


# -----------------------------------------------------------------------------
# Drawn cell
# -----------------------------------------------------------------------------
def test_every_gate_lies_in_a_closed_ring(cell):
    rings = [polygon for polygon in cell.region("tap").each() if polygon.holes() == 1]
    assert len(rings) == len(hcrc.groups(hcrc.SIZES))
    enclosed = db.Region()
    for ring in rings:
        enclosed += cell.gates() & db.Region(db.Polygon(list(ring.each_point_hole(0))))
    assert enclosed.merged().area() == cell.gates().merged().area()


def test_every_row_ends_in_dummies(cell):
    rows = cell.rows()
    assert len(rows) >= 2
    for row in rows:
        rail = "VDD" if row[0].kind == "PMOS" else "VSS"
        for dummy, neighbour in ((row[0], row[1]), (row[-1], row[-2])):
            assert dummy.gate == rail, f"dummy at x = {dummy.x} has its gate on {dummy.gate}"
            assert dummy.source == dummy.drain
            assert dummy.source in (neighbour.source, neighbour.drain)
            assert neighbour.gate != rail


# -----------------------------------------------------------------------------
# Output resistance against equation 4
# -----------------------------------------------------------------------------
def test_output_resistance_follows_equation_four(tmp_path):
    corner = spice.corners()["tt"]
    include = f".include {SCHEMATIC}\n"
    deck = (ROOT / "benches" / "hcrc.sp").read_text().splitlines()[1:]
    bench = include + re.sub(r"^\.end\s*$", "", "\n".join(deck), flags=re.M)
    measured = spice.run("hcrc bench", bench, corner, tmp_path / "bench")["rout_gohm_10n"] * 1e9

    # operating point of the same bench at 10 nA
    probes = {"gm4": ("m4", "n", "gm"), "gds4": ("m4", "n", "gds"), "gds2": ("m2", "n", "gds"),
              "gmp": ("p2", "p", "gm"), "gdsp": ("p2", "p", "gds"), "gdsn": ("n2", "n", "gds")}
    lines = [f"let {name} = {DEVICE.format(*probe)}" for name, probe in probes.items()]
    point = include + "\n".join([
        "VDD vdd 0 {vdd}", "IIN vdd in 10n", "IB ibp 0 10n", "VOUT out 0 {vdd/2}",
        "XDUT in out ibp vdd 0 hcrc_mirror_n", ".control", "op", *lines, f"print {' '.join(probes)}", ".endc"])
    values = spice.run("hcrc point", point, corner, tmp_path / "point")
    gain = values["gmp"] / (values["gdsp"] + values["gdsn"])
    expected = gain * values["gm4"] / (values["gds4"] * values["gds2"])
    assert 0.5 < measured / expected < 2.0, f"bench {measured:.3g} ohm, equation 4 {expected:.3g} ohm"


# -----------------------------------------------------------------------------
# Headroom of M1 on the kit's models
# -----------------------------------------------------------------------------
# The drain of M1 sits at V_GS(M1) - V_GS(M3); the bench of benches/hcrc.sp at
# three input currents.
HEADROOM = """
.param iin = 10n
VDD  vdd 0 {vdd}
IIN  vdd in {iin}
IB   ibp 0 10n
VOUT out 0 {vdd/2}
XDUT in out ibp vdd 0 hcrc_mirror_n
.control
foreach input 1n 10n 100n
  alterparam iin = $input
  reset
  op
  let drain = v(xdut.x)
  echo "drain_m1_$input = $&drain"
end
.endc
"""
CURRENTS = ["1n", "10n", "100n"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_drain_of_m1_keeps_4_ut(tmp_path, corner):
    table = spice.corners()
    figures = spice.run("hcrc headroom", f".include {SCHEMATIC}\n{HEADROOM}", table[corner], tmp_path)
    floor = 4 * sizing.thermal_voltage(table[corner].temp)
    short = short_of(figures, [f"drain_m1_{current}" for current in CURRENTS], floor)
    assert not short, f"below {floor * 1e3:.1f} mV at {corner}: {short}"
