# =============================================================================
# test_sizing_revision.py  Choices of the second revision's sizing
# =============================================================================
import pytest

from cerloom import netlist, sizing


@pytest.fixture(scope="module")
def devices():
    return netlist.parse(sizing.schematic_text(), "integrator").mos()


@pytest.mark.parametrize("side", ["", "P"])
def test_each_pmos_diode_is_shifted_by_a_pmos_diode_on_its_own_well(devices, side):
    for shift, drain, gate in (("F1", "D1", "G1"), ("F2", "D2", "G2")):
        device = devices[f"{shift}{side}"]
        assert device.kind == "pfet"
        assert (device.d, device.g, device.s, device.b) == (f"{gate}{side}", f"{gate}{side}", f"{drain}{side}",
                                                            f"{drain}{side}")


def test_an_nmos_follower_can_still_be_chosen():
    devices = netlist.parse(sizing.schematic_text(sizing.Sizing(shift="nmos")), "integrator").mos()
    assert devices["F1"].kind == "nfet"
    assert (devices["F1"].d, devices["F1"].g, devices["F1"].s) == ("VDD", "D1", "G1")


def test_output_mirror_keeps_the_diode_length(devices):
    assert devices["P1O"].l == devices["P1"].l
    assert sizing.output_gain(devices) == pytest.approx(7.0)


def test_unknown_choices_raise():
    with pytest.raises(sizing.SizingError, match="level shift"):
        sizing.Sizing(shift="pnp").check()
    with pytest.raises(sizing.SizingError, match="cross copy"):
        sizing.Sizing(copy_source="VDD").check()


@pytest.mark.parametrize("name", ["output_l", "source_l", "shift_l", "follower_sink_l", "vref_diode_l"])
def test_new_lengths_past_the_limits_raise(name):
    with pytest.raises(sizing.SizingError, match=name):
        sizing.Sizing(**{name: 0.345}).check()
    with pytest.raises(sizing.SizingError, match=name):
        sizing.Sizing(**{name: 20.005}).check()
    sizing.Sizing(**{name: 0.35}).check()
    sizing.Sizing(**{name: 20.0}).check()
