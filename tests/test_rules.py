# =============================================================================
# test_rules.py  Matching checks on clean and faulted layouts
# =============================================================================
import importlib.util
import re
import subprocess
import sys
from types import SimpleNamespace

import klayout.db as db
import pytest

from cerloom import rules
from conftest import ROOT
from drawing import CASES, gallery_cell

CELLS = ROOT / "cells"
MATCHED = ["translinear_core", "pmos_mirror", "row_end_drain", "cascode_mirror_n", "hcrc_mirror_n",
           "cascode_mirror_n8", "quad_cc_p", "unit_array_13", "unit_array_5n"]


def recipe(name):
    spec = importlib.util.spec_from_file_location(f"case_{name}", CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def faults(gds, name="row_end_drain", constraints=None, schematic=None):
    found, _ = rules.check(gds, schematic or CELLS / f"{name}.spice",
                           constraints or CELLS / f"{name}.matching.toml")
    return found


def sketch_faults(gds, schematic, form):
    return faults(gds, schematic=CASES / f"{schematic}.spice", constraints=CASES / f"sketch_{form}.matching.toml")


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("matched")
    return {name: gallery_cell(name, folder) for name in MATCHED}


# -----------------------------------------------------------------------------
# Clean cells
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", MATCHED)
def test_gallery_cell_passes(cells, name):
    assert faults(cells[name], name) == []


def test_command_line_passes(cells):
    name = "row_end_drain"
    result = subprocess.run([sys.executable, "-m", "cerloom.rules", str(cells[name]), str(CELLS / f"{name}.spice"),
                             str(CELLS / f"{name}.matching.toml")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout
    assert "1 matched group passes" in result.stdout


def test_command_line_fails(tmp_path):
    name = "row_end_drain"
    result = subprocess.run([sys.executable, "-m", "cerloom.rules", str(tmp_path / "none.gds"),
                             str(CELLS / f"{name}.spice"), str(CELLS / f"{name}.matching.toml")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert result.stdout.strip() == f"{tmp_path / 'none.gds'}: no such GDS"


# -----------------------------------------------------------------------------
# Faulted copies of row_end_drain that the ring and dummy checks passed
# -----------------------------------------------------------------------------
def test_aabb_order_fails_on_centroids(tmp_path):
    found = faults(recipe("row_end_drain_aabb").write(tmp_path))
    assert len(found) == 1, found
    match = re.fullmatch(r"pair: MA and MB centroids (\d+\.\d{3}) um apart, limit 0\.005 um", found[0])
    assert match and float(match.group(1)) >= 3.0, found


def test_group_without_matched_sets_is_judged_on_rings_and_dummies(tmp_path):
    gds = recipe("row_end_drain_aabb").write(tmp_path)
    assert faults(gds, constraints=CASES / "matched_none.matching.toml") == []


def test_met3_over_one_device_fails(tmp_path):
    assert faults(recipe("row_end_drain_met3").write(tmp_path)) == [
        "pair: met3 covers 1.0000 of MA's gate area and 0.0000 of MB's, more than 0.01 apart"]


def test_turned_finger_fails_on_orientation(tmp_path):
    found = faults(recipe("row_end_drain_turned").write(tmp_path))
    place = r"\(-?\d+\.\d{3}, -?\d+\.\d{3}\)"
    assert re.fullmatch(rf"pair: gates in two orientations, 1 horizontal \(first MA at {place}\) and 11 vertical",
                        found[0]), found

    # the turned gate is smaller than a finger, so MA's centroid moves too
    assert len(found) == 2 and re.fullmatch(r"pair: MA and MB centroids \d+\.\d{3} um apart, limit 0\.005 um",
                                            found[1]), found


# -----------------------------------------------------------------------------
# Limits of the device checks, on sketched groups
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("shift, expected", [
    (0.0, []),
    (0.020, []),
    (0.025, ["pair: MA and MB centroids 0.006 um apart, limit 0.005 um"]),
    (0.040, ["pair: MA and MB centroids 0.010 um apart, limit 0.005 um"]),
])
def test_common_centroid_limit(tmp_path, shift, expected):
    gds = recipe("centroid").common(tmp_path, shift)
    assert sketch_faults(gds, "sketch_pair", "common_centroid") == expected


@pytest.mark.parametrize("shift, expected", [
    (0.0, []),
    (0.005, ["pair: MA and MB centroids 1.501 um apart, limit 1.500 um, half a unit pitch of 3.000 um"]),
])
def test_interdigitated_limit(tmp_path, shift, expected):
    gds = recipe("centroid").interdigitated(tmp_path, shift)
    assert sketch_faults(gds, "sketch_wide", "interdigitated") == expected


def test_interdigitated_row_fails_as_common_centroid(tmp_path):
    gds = recipe("centroid").interdigitated(tmp_path)
    assert sketch_faults(gds, "sketch_wide", "common_centroid") == [
        "pair: MA and MB centroids 1.500 um apart, limit 0.005 um"]


@pytest.mark.parametrize("rotate, words", [(False, ("source-left", "drain-left")),
                                           (True, ("source-below", "drain-below"))])
def test_direction_balance(tmp_path, rotate, words):
    cases = recipe("direction")
    assert sketch_faults(cases.balanced(tmp_path, rotate), "sketch_ratio", "interdigitated") == []
    assert sketch_faults(cases.unbalanced(tmp_path, rotate), "sketch_ratio", "interdigitated") == [
        f"pair: MA and MB differ in direction, 1 {words[0]} and 1 {words[1]} against 3 and 1"]


@pytest.mark.parametrize("height, expected", [
    (0.400, []),
    (0.405, ["pair: met3 covers 0.0101 of MA's gate area and 0.0000 of MB's, more than 0.01 apart"]),
])
def test_metal_cover_limit(tmp_path, height, expected):
    gds = recipe("metal").cover(tmp_path, height)
    assert sketch_faults(gds, "sketch_pair", "common_centroid") == expected


def test_gate_of_no_device_fails(tmp_path):
    gds = recipe("assignment").no_device(tmp_path)
    assert sketch_faults(gds, "sketch_pair", "common_centroid") == [
        "pair: gate at (2.500, 1.000) matches no device of the group (gate GX, diffusions DA and S)"]


def test_gate_of_two_devices_fails(tmp_path):
    gds = recipe("assignment").two_devices(tmp_path)
    assert faults(gds, schematic=CASES / "sketch_twins.spice", constraints=CASES / "sketch_twins.matching.toml") == [
        "pair: gate at (2.500, 1.000) matches MA and MC (gate GA, diffusions DA and S)",
        "pair: gate at (4.000, 1.000) matches MA and MC (gate GA, diffusions DA and S)"]


def test_gate_beside_one_diffusion_fails(tmp_path):
    gds = recipe("assignment").one_side(tmp_path)
    assert sketch_faults(gds, "sketch_pair", "common_centroid") == [
        "pair: gate at (1.000, 1.000) does not lie between two diffusions (diffusion on its sides: right)"]


def test_gate_beside_two_nets_fails(tmp_path):
    gds = recipe("assignment").split_column(tmp_path)
    assert sketch_faults(gds, "sketch_pair", "common_centroid") == [
        "pair: gate at (1.000, 1.000) has diffusions of two nets on its right side",
        "pair: gate at (2.500, 1.000) has diffusions of two nets on its left side"]


# -----------------------------------------------------------------------------
# Worst, least and greatest picks, in both orders
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("members", [["MA", "MB", "MC"], ["MC", "MB", "MA"]])
def test_centroid_names_the_farthest_pair(members):
    centroids = {"MA": (0.0, 0.0), "MB": (0.0, 1.0), "MC": (0.0, 3.0)}
    fault = rules.centroid_fault(members, centroids, 0.005)
    first, second = [name for name in members if name != "MB"]
    assert fault == f"{first} and {second} centroids 3.000 um apart, limit 0.005 um"


@pytest.mark.parametrize("members", [["MA", "MB", "MC"], ["MC", "MB", "MA"]])
def test_direction_names_the_farthest_pair(members):
    counts = {"MA": (2, 0), "MB": (1, 1), "MC": (0, 2)}
    fault = rules.direction_fault(members, counts)
    first, second = [name for name in members if name != "MB"]
    assert fault == (f"{first} and {second} differ in direction, {counts[first][0]} source-left and "
                     f"{counts[first][1]} drain-left against {counts[second][0]} and {counts[second][1]}")


@pytest.mark.parametrize("members", [["MA", "MB", "MC"], ["MC", "MB", "MA"]])
def test_cover_names_the_farthest_pair(members):
    fractions = {"MA": 0.5, "MB": 0.0, "MC": 0.2}
    fault = rules.cover_fault("met2", members, fractions)
    first, second = [name for name in members if name != "MC"]
    assert fault == (f"met2 covers {fractions[first]:.4f} of {first}'s gate area and {fractions[second]:.4f} "
                     f"of {second}'s, more than 0.01 apart")


def row(*steps, devices=None):
    """Gates of 1 um by 1 um at the given x (um), each of the given device."""
    gates, x = [], 0
    for step, device in zip(steps, devices):
        x += step
        gates.append(rules.Gate(db.Polygon(db.Box(x, 0, x + 1000, 1000)), device is None, {}, device))
    return gates


@pytest.mark.parametrize("order", [1, -1])
def test_unit_pitch_takes_the_least_row(order):
    wide = row(0, 2000, 2000, 2000, 2000, devices=[None, "MA", "MB", "MA", None])
    narrow = row(0, 1500, 1500, 1500, 1500, 1500, devices=[None, "MA", "MA", "MB", "MB", None])
    assert rules.unit_pitch([wide, narrow][::order], ["MA", "MB"], True) == 2000


@pytest.mark.parametrize("steps", [(0, 1500, 1500, 1500, 3000, 3000, 3000), (0, 3000, 3000, 3000, 1500, 1500, 1500)])
def test_unit_pitch_takes_the_smaller_of_two_common_gaps(steps):
    gates = row(*steps, devices=[None, "MA", "MB", "MA", "MB", "MA", None])
    assert rules.unit_pitch([gates], ["MA", "MB"], True) == 1500


@pytest.mark.parametrize("odd, common", [("horizontal", "vertical"), ("vertical", "horizontal")])
def test_orientation_names_the_fewer_gates(odd, common):
    sides = {"vertical": {"left": "S", "right": "D"}, "horizontal": {"bottom": "S", "top": "D"}}
    gates = [rules.Gate(db.Polygon(db.Box(x, 0, x + 1000, 1000)), False, sides[kind], "MA")
             for x, kind in ((0, common), (2000, odd), (4000, common), (6000, common))]
    geometry = SimpleNamespace(layout=SimpleNamespace(dbu=0.001))
    assert rules.orientation_fault(geometry, gates) == (
        f"gates in two orientations, 1 {odd} (first MA at (2.500, 0.500)) and 3 {common}")


# -----------------------------------------------------------------------------
# Damaged rings and dummies
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name, group", [("translinear_core", "loop"), ("pmos_mirror", "mirror")])
def test_ring_gap_fails(tmp_path, name, group):
    assert faults(recipe("ring_gap").write(tmp_path, name), name) == [f"{group}: guard ring has a gap"]


def test_dummies_off_the_ring_net_fail(tmp_path):
    ends = [f"pair: dummy missing at the {end} end of row {row}" for row in (1, 2) for end in ("left", "right")]
    assert faults(recipe("dummies_untied").write(tmp_path)) == ends + [
        "pair: ring holds 12 device gates, and the devices have 8 fingers"]


def test_dummy_removed_at_one_end_fails(tmp_path):
    assert faults(recipe("dummy_removed").write(tmp_path)) == ["pair: dummy missing at the right end of row 1"]


def test_two_dummies_at_one_end_fail(tmp_path):
    cases = recipe("two_dummies")
    assert faults(cases.write(tmp_path / "even")) == []
    assert faults(cases.lopsided(tmp_path / "lopsided")) == ["pair: dummy missing at the right end of row 1"]


def test_group_inside_neighbour_ring_fails(tmp_path):
    gds = recipe("nested_groups").write(tmp_path)
    assert faults(gds, constraints=CASES / "nested_groups.matching.toml") == [
        "pairb: guard ring missing, the ring around its label also holds group pair"]


def test_label_missing_fails(cells):
    assert faults(cells["row_end_drain"], constraints=CASES / "label_missing.matching.toml") == [
        "pairs: label missing"]


def test_device_in_no_group_fails(cells):
    constraints = CASES / "device_outside.matching.toml"
    found = faults(cells["row_end_drain"], constraints=constraints)
    assert found[0] == f"{constraints}: devices MB of the schematic are in no group and not exempt"


def test_dummies_need_their_exemption(cells):
    constraints = CASES / "exempt_missing.matching.toml"
    assert faults(cells["row_end_drain"], constraints=constraints) == [
        f"{constraints}: devices DA, DB of the schematic are in no group and not exempt"]


def test_exempt_device_of_no_schematic_fails(cells):
    constraints = CASES / "exempt_unknown.matching.toml"
    assert faults(cells["row_end_drain"], constraints=constraints) == [
        f"{constraints}: exempt names DC, which the schematic does not hold"]


# -----------------------------------------------------------------------------
# Unreadable inputs
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("empty", "holds no [[group]]"),
    ("groups_misspelt", "unknown table or key groups"),
    ("devices_misspelt", "unknown keys device"),
    ("ring_unknown", "is not \"p\" or \"n\""),
    ("broken", "cannot be read as TOML"),
    ("form_missing", "lacks the keys form"),
    ("form_misspelt", "form 'common_centriod' is not \"common_centroid\" or \"interdigitated\""),
    ("form_key_misspelt", "unknown keys from"),
    ("matched_unknown", "matched names MC, which devices does not list"),
    ("matched_single", "matched set ['MA'] needs two or more different devices"),
    ("matched_flat", "matched must be a list of lists of instance names"),
    ("exempt_text", "exempt must be a list of instance names"),
    ("exempt_in_group", "MB both exempt and in group pair"),
])
def test_bad_constraints_fail(cells, case, message):
    constraints = CASES / f"{case}.matching.toml"
    found = faults(cells["row_end_drain"], constraints=constraints)
    assert len(found) == 1 and found[0].startswith(f"{constraints}:") and message in found[0], found


def test_missing_constraints_fail(tmp_path, cells):
    found = faults(cells["row_end_drain"], constraints=tmp_path / "none.toml")
    assert found == [f"{tmp_path / 'none.toml'}: no such constraints file"]


def test_missing_gds_fails(tmp_path):
    assert faults(tmp_path / "none.gds") == [f"{tmp_path / 'none.gds'}: no such GDS"]


def test_truncated_gds_fails(tmp_path):
    gds = recipe("truncated_gds").write(tmp_path)
    found = faults(gds)
    assert len(found) == 1 and found[0].startswith(f"{gds}: cannot be read as GDS"), found


def test_garbled_gds_fails():
    gds = CASES / "garbled.bin"
    found = faults(gds)
    assert len(found) == 1 and found[0].startswith(f"{gds}: cannot be read as GDS"), found


def test_garbled_schematic_fails(cells):
    schematic = CASES / "garbled.spice"
    found = faults(cells["row_end_drain"], schematic=schematic)
    assert len(found) == 1 and found[0].startswith(str(schematic)), found


def test_missing_schematic_fails(tmp_path, cells):
    found = faults(cells["row_end_drain"], schematic=tmp_path / "none.spice")
    assert found == [f"{tmp_path / 'none.spice'}: no such schematic"]


def test_schematic_without_the_top_cell_fails(cells):
    schematic = CASES / "renamed.spice"
    assert faults(cells["row_end_drain"], schematic=schematic) == [f"{schematic}: no subcircuit row_end_drain"]
