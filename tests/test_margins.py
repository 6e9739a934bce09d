# =============================================================================
# test_margins.py  Headroom floors and window ripple
# =============================================================================
import math

import numpy as np
import pytest

from margins import MarginError, over, ripple, short_of

FLOOR = 0.1035


# -----------------------------------------------------------------------------
# Headroom floors
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("value, short", [(FLOOR - 1e-6, True), (FLOOR, False), (FLOOR + 1e-6, False)])
def test_floor_is_judged_at_its_edge(value, short):
    assert bool(short_of({"vds_m1": value}, ["vds_m1"], FLOOR)) == short


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_every_short_figure_is_named_in_either_order(order):
    values = {"a": 0.05, "b": 0.09, "c": 0.2}
    figures = {name: values[name] for name in (*order, "c")}
    assert short_of(figures, ["a", "b", "c"], FLOOR) == {"a": 0.05, "b": 0.09}


def test_missing_figure_fails():
    with pytest.raises(MarginError, match="no figure vds_m4p"):
        short_of({"vds_m1": 0.2}, ["vds_m1", "vds_m4p"], FLOOR)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.2", None])
def test_garbled_figure_fails(value):
    with pytest.raises(MarginError, match="not a finite number"):
        short_of({"vds_m1": value}, ["vds_m1"], FLOOR)


# -----------------------------------------------------------------------------
# Window ripple
# -----------------------------------------------------------------------------
def waveform(path, amplitude, stop=2e-3, points=2001, names=("output",), frequency=25e3, phase=0.0):
    time = np.linspace(0, stop, points)
    columns = [amplitude / 2 * np.sin(2 * np.pi * frequency * time + phase) for _ in names]
    with path.open("w") as handle:
        handle.write(" ".join(("time", *names)) + "\n")
        np.savetxt(handle, np.column_stack([time, *columns]))
    return path


@pytest.mark.parametrize("amplitude, caught", [(1.001e-9, True), (0.999e-9, False)])
def test_limit_cycle_is_judged_at_its_edge(tmp_path, amplitude, caught):
    found = ripple(waveform(tmp_path / "ring.txt", amplitude), ["output"], 1.6e-3, 2e-3)
    assert bool(over(found, {"output": 1e-9})) == caught


def test_limit_cycle_that_crosses_zero_at_the_last_instant_is_caught(tmp_path):
    # A sample at the run's end sees zero; the window sees the whole cycle.
    path = waveform(tmp_path / "ring.txt", 10e-9, phase=-2 * np.pi * 25e3 * 2e-3)
    data = np.loadtxt(path, skiprows=1)
    assert abs(data[-1, 1]) < 1e-15
    assert over(ripple(path, ["output"], 1.6e-3, 2e-3), {"output": 1e-9})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_every_rippling_column_is_named_in_either_order(tmp_path, order):
    path = tmp_path / "ring.txt"
    time = np.linspace(0, 2e-3, 2001)
    swing = {"a": 2e-4 * np.sin(1e5 * time), "b": 1e-6 * np.sin(1e5 * time)}
    with path.open("w") as handle:
        handle.write(" ".join(("time", *order)) + "\n")
        np.savetxt(handle, np.column_stack([time, *(swing[name] for name in order)]))
    found = ripple(path, list(order), 1.6e-3, 2e-3)
    assert set(over(found, {"a": 1e-4, "b": 1e-4})) == {"a"}


def test_limit_without_its_figure_fails():
    with pytest.raises(MarginError, match="no figure v"):
        over({"output": 0.0}, {"output": 1e-9, "v": 1e-4})


def test_nan_ripple_is_over():
    assert set(over({"output": math.nan}, {"output": 1e-9})) == {"output"}


def test_window_past_the_run_fails(tmp_path):
    path = waveform(tmp_path / "ring.txt", 1e-9, stop=1.9e-3)
    with pytest.raises(MarginError, match="does not span"):
        ripple(path, ["output"], 1.6e-3, 2e-3)


def test_sparse_window_fails(tmp_path):
    path = waveform(tmp_path / "ring.txt", 1e-9, points=200)
    with pytest.raises(MarginError, match="fewer than 100"):
        ripple(path, ["output"], 1.6e-3, 2e-3)


def test_missing_column_fails(tmp_path):
    with pytest.raises(MarginError, match="no column v"):
        ripple(waveform(tmp_path / "ring.txt", 1e-9), ["output", "v"], 1.6e-3, 2e-3)


@pytest.mark.parametrize("damage", ["absent", "nan", "truncated", "text"])
def test_bad_waveform_fails(tmp_path, damage):
    path = tmp_path / "ring.txt"
    if damage != "absent":
        waveform(path, 1e-9)
        lines = path.read_text().splitlines()
        if damage == "nan":
            lines[1900] = "1.8e-03 nan"
        elif damage == "truncated":
            lines[1900] = "1.8e-03"
        else:
            lines[1900] = "1.8e-03 Warning: truncated"
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MarginError):
        ripple(path, ["output"], 1.6e-3, 2e-3)
