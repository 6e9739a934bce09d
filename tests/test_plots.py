# =============================================================================
# test_plots.py  Datasheet plots, statistics and readers
# =============================================================================
import hashlib
import importlib.util
import json
import math

import klayout.db as db
import numpy as np
import pytest

from conftest import ROOT, new_layout

_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

_spec = importlib.util.spec_from_file_location("fft", ROOT / "benches" / "fft.py")
fft = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fft)


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------
def test_summary_by_hand():
    found = plots.summary([1.0, 2.0, 3.0, 4.0], high=3.5)
    assert found["count"] == 4
    assert found["mean"] == pytest.approx(2.5)
    assert found["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert (found["least"], found["greatest"], found["outside"]) == (1.0, 4.0, 1)


def test_summary_least_and_greatest_in_both_orders():
    first, second = plots.summary([3.0, 1.0]), plots.summary([1.0, 3.0])
    assert (first["least"], first["greatest"]) == (second["least"], second["greatest"]) == (1.0, 3.0)


@pytest.mark.parametrize("values, low, high, outside", [
    ([1.0, 1.0001], None, 1.0, 1),
    ([0.9999, 1.0], None, 1.0, 0),
    ([29.999, 30.0], 30.0, None, 1),
    ([30.0, 30.001], 30.0, None, 0),
    ([59.99, 100.0, 140.01], 60.0, 140.0, 2),
    ([60.0, 100.0, 140.0], 60.0, 140.0, 0),
])
def test_summary_counts_just_past_each_limit(values, low, high, outside):
    assert plots.summary(values, low, high)["outside"] == outside


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [1.0, math.inf]])
def test_summary_refuses_too_few_or_broken_values(values):
    with pytest.raises(plots.DatasheetError):
        plots.summary(values)


# -----------------------------------------------------------------------------
# Printed figures and sample runs
# -----------------------------------------------------------------------------
def test_printed_reads_ngspice_and_echo_lines():
    text = "No. of Data Rows : 141\ndc_gain_db          =  3.346577e+01\nunity_gain_khz = 88.6377\n"
    assert plots.printed(text) == {"dc_gain_db": pytest.approx(33.46577), "unity_gain_khz": pytest.approx(88.6377)}


def test_printed_refuses_a_word_for_a_number():
    with pytest.raises(plots.DatasheetError, match="not a number"):
        plots.printed("unity_gain_khz = failed\n")


def test_printed_refuses_two_values_of_one_name():
    with pytest.raises(plots.DatasheetError, match="printed twice"):
        plots.printed("current_ua = 0.8\ncurrent_ua = 0.9\n")


def samples(folder, bench, values, name="current_ua", start=1):
    for number, value in enumerate(values, start):
        run = folder / "spec" / bench / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Circuit: * run\n{name} = {value}\n")


def test_sample_values_in_sample_order(tmp_path):
    samples(tmp_path, "supply", [0.8, 0.9, 1.1])
    assert plots.sample_values(tmp_path, "supply", "current_ua", count=3) == [0.8, 0.9, 1.1]


def test_sample_values_read_the_post_log(tmp_path):
    samples(tmp_path, "enable", [1, 2], name="other")
    for number, value in ((1, 40.0), (2, 60.0)):
        (tmp_path / "spec" / "enable" / f"tt_sample_{number}" / "post.log").write_text(f"settle_us = {value}\n")
    assert plots.sample_values(tmp_path, "enable", "settle_us", count=2) == [40.0, 60.0]


def test_sample_values_refuse_a_missing_sample(tmp_path):
    samples(tmp_path, "supply", [0.8, 0.9, 1.1])
    (tmp_path / "spec" / "supply" / "tt_sample_2" / "run.log").unlink()
    (tmp_path / "spec" / "supply" / "tt_sample_2").rmdir()
    with pytest.raises(plots.DatasheetError, match="not samples 1 to 3"):
        plots.sample_values(tmp_path, "supply", "current_ua", count=3)


def test_sample_values_refuse_an_extra_sample(tmp_path):
    samples(tmp_path, "supply", [0.8, 0.9, 1.1, 1.2])
    with pytest.raises(plots.DatasheetError, match="not samples 1 to 3"):
        plots.sample_values(tmp_path, "supply", "current_ua", count=3)


def test_sample_values_refuse_a_run_without_the_figure(tmp_path):
    samples(tmp_path, "supply", [0.8, 0.9])
    (tmp_path / "spec" / "supply" / "tt_sample_2" / "run.log").write_text("Error: singular matrix\n")
    with pytest.raises(plots.DatasheetError, match="no line 'current_ua = number'"):
        plots.sample_values(tmp_path, "supply", "current_ua", count=2)


def test_sample_values_refuse_an_unreadable_log(tmp_path):
    samples(tmp_path, "supply", [0.8, 0.9])
    (tmp_path / "spec" / "supply" / "tt_sample_1" / "run.log").write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(plots.DatasheetError, match="cannot read"):
        plots.sample_values(tmp_path, "supply", "current_ua", count=2)


def test_sample_values_refuse_a_missing_bench(tmp_path):
    with pytest.raises(plots.DatasheetError, match="holds 0 sample runs"):
        plots.sample_values(tmp_path, "supply", "current_ua", count=2)


# -----------------------------------------------------------------------------
# Run records and sign-off's files
# -----------------------------------------------------------------------------
def test_record_names_command_and_commit(tmp_path):
    (tmp_path / plots.RECORD).write_text(json.dumps({"command": "signoff run signoff/integrator.toml",
                                                     "commit": "abc1234", "exit": 0}))
    assert plots.naming(plots.read_record(tmp_path)) == "signoff run signoff/integrator.toml at commit abc1234"


@pytest.mark.parametrize("text", [None, "{not json", json.dumps({"command": "signoff run x"}),
                                  json.dumps({"command": "", "commit": "abc1234"}), json.dumps([1, 2])])
def test_record_refuses_a_missing_or_garbled_file(tmp_path, text):
    if text is not None:
        (tmp_path / plots.RECORD).write_text(text)
    with pytest.raises(plots.DatasheetError):
        plots.read_record(tmp_path)


def test_values_csv_grouped_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nthd,tt,-47.2,dB,layout\nthd,ss,-43.5,dB,layout\n")
    assert plots.read_values(path) == {"thd": [("tt", -47.2), ("ss", -43.5)]}


@pytest.mark.parametrize("text", ["", "name,value\nthd,1\n", "row,where,value,unit,netlist\nthd,tt,none,dB,layout\n",
                                  "row,where,value,unit,netlist\nthd\n"])
def test_values_csv_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(plots.DatasheetError):
        plots.read_values(path)


def test_values_csv_refuses_a_missing_file(tmp_path):
    with pytest.raises(plots.DatasheetError, match="cannot read"):
        plots.read_values(tmp_path / "values.csv")


def response(path, frequency, magnitude, phase=None):
    phase = [-90.0] * len(frequency) if phase is None else phase
    lines = [" frequency       magnitude       phase_deg"]
    lines += [f" {f:.8e} {m:.8e} {p:.8e}" for f, m, p in zip(frequency, magnitude, phase)]
    path.write_text("\n".join(lines) + "\n")


def test_response_read_back(tmp_path):
    response(tmp_path / "ac.txt", [1.0, 10.0], [100.0, 10.0], [-89.0, -90.0])
    frequency, magnitude, phase = plots.read_response(tmp_path / "ac.txt")
    assert list(frequency) == [1.0, 10.0] and list(magnitude) == [100.0, 10.0] and list(phase) == [-89.0, -90.0]


@pytest.mark.parametrize("text", [
    "",
    " frequency magnitude\n 1 2\n 10 3\n",
    " frequency magnitude phase_deg\n 1 2 3\n",
    " frequency magnitude phase_deg\n 1 2 3\n 10 nan 3\n",
    " frequency magnitude phase_deg\n 10 2 3\n 1 2 3\n",
    " frequency magnitude phase_deg\n 1 2 3\n 10 2 3 4\n",
])
def test_response_refuses_a_garbled_file(tmp_path, text):
    (tmp_path / "ac.txt").write_text(text)
    with pytest.raises(plots.DatasheetError):
        plots.read_response(tmp_path / "ac.txt")


def test_response_refuses_a_missing_file(tmp_path):
    with pytest.raises(plots.DatasheetError, match="cannot read"):
        plots.read_response(tmp_path / "ac.txt")


# -----------------------------------------------------------------------------
# Integrating region
# -----------------------------------------------------------------------------
def test_integrating_region_by_hand():
    # |H| f is 50, 90 and 200 kHz; the last lies above 100 kHz
    assert plots.integrating_region_khz([1e3, 1e4, 2e5], [50.0, 9.0, 1.0]) == pytest.approx(90.0)


def test_integrating_region_takes_the_greatest_in_both_orders():
    assert plots.integrating_region_khz([1e3, 1e4], [90.0, 5.0]) == pytest.approx(90.0)
    assert plots.integrating_region_khz([1e3, 1e4], [5.0, 9.0]) == pytest.approx(90.0)


def test_integrating_region_of_an_ideal_integrator():
    frequency = np.logspace(0, 7, 141)
    assert plots.integrating_region_khz(frequency, 1e5 / frequency) == pytest.approx(100.0)


def test_integrating_region_refuses_a_response_above_the_band():
    with pytest.raises(plots.DatasheetError, match="below"):
        plots.integrating_region_khz([2e5, 3e5], [1.0, 0.5])


# -----------------------------------------------------------------------------
# Harmonic spectrum
# -----------------------------------------------------------------------------
def test_spectrum_gives_each_harmonic_against_the_fundamental():
    times = np.arange(0, 4e-3 + 0.5e-6, 1e-6)
    values = 2e-7 + 1e-6 * np.sin(2 * np.pi * 1e3 * times) + 1e-8 * np.sin(2 * np.pi * 3e3 * times + 0.4)
    amplitudes = fft.spectrum(times, values)
    assert len(amplitudes) == 10
    assert amplitudes[0] == pytest.approx(2e-7, rel=1e-3)
    assert amplitudes[1] == pytest.approx(1e-6, rel=1e-3)
    assert amplitudes[3] / amplitudes[1] == pytest.approx(0.01, rel=1e-2)
    assert amplitudes[2] / amplitudes[1] < 1e-5


# -----------------------------------------------------------------------------
# Every plot and table from made-up runs
# -----------------------------------------------------------------------------
def recorded(folder, command):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / plots.RECORD).write_text(json.dumps({"command": command, "commit": "abc1234", "exit": 0}))


def drawing(path):
    layout = new_layout()
    top = layout.create_cell("integrator")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 2000, 1000))
    layout.write(str(path))
    return path


def runs(base, gds):
    """Sign-off folders as the recorded runs leave them, with waveforms of known shape."""
    main = base / "integrator"
    recorded(main, "signoff run signoff/integrator.toml")
    digest = hashlib.sha256(gds.read_bytes()).hexdigest()
    items = [{"name": "supply_current", "status": "pass"}, {"name": "unity_gain_frequency", "status": "pass"},
             {"name": "thd", "status": "pass"}, {"name": "area", "status": "fail", "pending": "too large"}]
    (main / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {str(gds): digest},
                                                  "checks": {"spec": {"items": items}}}))
    values = ["row,where,value,unit,netlist"]
    for corner in ("tt", "ss"):
        values += [f"supply_current,{corner},0.85,uA,layout", f"thd,{corner},-45,dB,layout",
                   f"unity_gain_frequency,{corner},90,kHz,layout"]
    values += ["area,integrator,28561,um2,layout"]
    (main / "spec").mkdir()
    (main / "spec" / "values.csv").write_text("\n".join(values) + "\n")

    times = np.arange(0, 4e-3 + 0.5e-6, 1e-6)
    output = 1e-6 * np.sin(2 * np.pi * 1e3 * times) + 5e-9 * np.sin(2 * np.pi * 3e3 * times)
    for corner in ("tt", "ss"):
        folder = main / "spec" / "distortion" / corner
        folder.mkdir(parents=True)
        (folder / "distortion.txt").write_text(" time output\n" + "".join(f" {t:.9e} {v:.9e}\n"
                                                                          for t, v in zip(times, output)))
        (folder / "run.log").write_text("fourier_thd_db = -46.0\n")
        (folder / "post.log").write_text("thd_db = -46.0\n")

    folder = main / "spec" / "enable" / "tt"
    folder.mkdir(parents=True)
    times = np.arange(0, 4e-3, 1e-6)
    enable = np.where(times > 20e-6, 0.8, 0.0)
    settled = 200e-9 * (1 - np.exp(-np.clip(times - 20e-6, 0, None) / 10e-6))
    rows = [" time v(en) i(vip) i(vin) i(vop) i(von)"]
    rows += [f" {t:.9e} {e:.9e} {s:.9e} {s:.9e} {s:.9e} {s:.9e}" for t, e, s in zip(times, enable, settled)]
    (folder / "enable.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text("\n")
    (folder / "post.log").write_text("settle_us = 46.0\n")

    rng = np.random.default_rng(3)
    for bench in plots.DIE_BENCHES:
        sim = base / f"integrator.sim.{bench}"
        recorded(sim, f"signoff sim signoff/integrator.toml {bench} --samples 40 --corner tt")
        names = [name for _, source, name, _, _ in plots.DIE_FIGURES if source == bench]
        for number in range(plots.SAMPLES + 1):
            folder = sim / "spec" / bench / ("tt" if number == 0 else f"tt_sample_{number}")
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("".join(f"{name} = {rng.normal(50, 5):.4f}\n" for name in names))
            if bench == "ac":
                frequency = np.logspace(0, 7, 141)
                response(folder / "ac.txt", frequency, 9e4 / np.hypot(frequency, 2e3), -90 * np.ones(141))
    return base


def test_generate_writes_every_plot_and_table(tmp_path):
    gds = drawing(tmp_path / "block.gds")
    out = tmp_path / "doc"
    out.mkdir()

    written = plots.generate(runs(tmp_path / "signoff", gds), out, gds, equation=False)

    names = sorted(path.name for path in written)
    assert names == sorted(["integrator_ac.png", "integrator_thd.png", "integrator_enable.png",
                            "integrator_mismatch.png", "integrator_layout.png", "integrator_figures.inc"])
    assert all(path.stat().st_size > 1000 for path in written)
    tables = (out / "integrator_figures.inc").read_text()
    assert "signoff run signoff/integrator.toml`` at commit ``abc1234``" in tables
    assert "Generated by make datasheet" in tables
    assert "* - This block at tt, zero differential input\n     - 0.8\n     - 680\n     - +7.9 %" in tables  # 0.85 uA at 0.8 V


def test_generate_refuses_a_run_without_its_record(tmp_path):
    gds = drawing(tmp_path / "block.gds")
    base = runs(tmp_path / "signoff", gds)
    (base / "integrator.sim.enable" / plots.RECORD).unlink()
    with pytest.raises(plots.DatasheetError, match="no readable run record"):
        plots.generate(base, tmp_path, gds, equation=False)


def test_generate_refuses_a_missing_waveform(tmp_path):
    gds = drawing(tmp_path / "block.gds")
    base = runs(tmp_path / "signoff", gds)
    (base / "integrator" / "spec" / "enable" / "tt" / "enable.txt").unlink()
    out = tmp_path / "doc"
    out.mkdir()
    with pytest.raises(plots.DatasheetError, match="enable"):
        plots.generate(base, out, gds, equation=False)
    assert list(out.iterdir()) == []


def test_layout_refuses_a_gds_drawn_after_the_run(tmp_path):
    gds = drawing(tmp_path / "block.gds")
    base = runs(tmp_path / "signoff", gds)
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 500, 500))
    layout.write(str(gds))
    with pytest.raises(plots.DatasheetError, match="drawn again after the run"):
        plots.generate(base, tmp_path, gds, equation=False)


def test_layout_refuses_a_gds_that_the_run_did_not_read(tmp_path):
    gds = drawing(tmp_path / "block.gds")
    base = runs(tmp_path / "signoff", gds)
    with pytest.raises(plots.DatasheetError, match="did not read"):
        plots.generate(base, tmp_path, drawing(tmp_path / "other.gds"), equation=False)


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------
def die_found(sigma):
    found = {name: plots.summary([1.0, 3.0]) for _, _, name, _, _ in plots.DIE_FIGURES}
    found["output_offset_pct"] = {"count": 40, "mean": 0.0, "sigma": sigma, "least": -1.0, "greatest": 1.0,
                                  "outside": 0}
    return found


@pytest.mark.parametrize("sigma, words", [(2.0001, "σ over"), (2.0, "σ within")])
def test_die_table_judges_the_offset_by_its_sigma(sigma, words):
    rows = {"output_offset": {"name": "output_offset", "max": 2, "statistic": "sigma"}}
    table = plots.die_table(die_found(sigma), rows)
    offset = table.split("* - Output offset")[1].split("* -")[0]
    assert f"- {words}" in offset and "σ ≤ 2" in offset


def test_die_table_counts_samples_outside_a_row():
    rows = {"supply_mismatch": {"name": "supply_mismatch", "max": 1.0}}
    found = die_found(1.0)
    found["current_ua"] = plots.summary([0.9, 1.0, 1.0001, 1.5], high=1.0)
    supply = plots.die_table(found, rows).split("* - Supply current")[1].split("* -")[0]
    # mean 4.4001 / 4, sigma the root of 0.21998 / 3
    assert [line.strip("- ").strip() for line in supply.strip().splitlines()[1:]] == \
        ["1.1", "0.2708", "0.9", "1.5", "4", "≤ 1", "2"]


def test_corner_table_places_each_corner_in_its_column():
    rows = {"thd": {"name": "thd", "max": -40, "unit": "dB"}, "area": {"name": "area", "max": 20000, "unit": "um2"}}
    values = {"thd": [("ss", -43.5), ("tt", -47.2)], "area": [("integrator", 28561.4)]}
    table = plots.corner_table(values, rows, ["tt", "ss"], {"thd": "met", "area": "missed, pending"})
    assert "   * - THD, dB\n     - −47.2\n     - −43.5\n     - ≤ −40\n     - met\n" in table
    assert "   * - Area, um2\n     - 28,561\n     - \n     - ≤ 20,000\n     - missed, pending\n" in table


def test_corner_table_refuses_a_row_without_a_state():
    rows = {"thd": {"name": "thd", "max": -40, "unit": "dB"}}
    with pytest.raises(plots.DatasheetError, match="no state of the row thd"):
        plots.corner_table({"thd": [("tt", -47.2)]}, rows, ["tt"], {})


def test_row_states_from_the_spec_items(tmp_path):
    report = tmp_path / "report.json"
    items = [{"name": "thd", "status": "pass"}, {"name": "area", "status": "fail", "pending": "too large"},
             {"name": "enable_settling", "status": "fail"}]
    report.write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    assert plots.row_states(report) == {"thd": "met", "area": "missed, pending", "enable_settling": "missed"}


@pytest.mark.parametrize("text", [None, "{", json.dumps({"checks": {}}),
                                  json.dumps({"checks": {"spec": {"items": [{"name": "thd"}]}}})])
def test_row_states_refuse_a_missing_or_garbled_report(tmp_path, text):
    if text is not None:
        (tmp_path / "report.json").write_text(text)
    with pytest.raises(plots.DatasheetError):
        plots.row_states(tmp_path / "report.json")


@pytest.mark.parametrize("value, reference, words", [(680.0, 630.0, "+7.9 %"), (630.0, 680.0, "−7.4 %"),
                                                     (630.0, 630.0, "+0.0 %")])
def test_share_against_a_reference_in_both_orders(value, reference, words):
    assert plots._share(value, reference) == words


def test_generate_refuses_a_sample_without_its_response(tmp_path):
    gds = drawing(tmp_path / "block.gds")
    base = runs(tmp_path / "signoff", gds)
    (base / "integrator.sim.ac" / "spec" / "ac" / "tt_sample_7" / "ac.txt").unlink()
    with pytest.raises(plots.DatasheetError, match="tt_sample_7"):
        plots.generate(base, tmp_path, gds, equation=False)


# -----------------------------------------------------------------------------
# Operating points by the transient fallback
# -----------------------------------------------------------------------------
def test_fallback_samples_found_by_their_log(tmp_path):
    samples(tmp_path, "supply", [0.8, 0.9, 1.1])
    log = tmp_path / "spec" / "supply" / "tt_sample_2" / "run.log"
    log.write_text("Note: Transient op started\nNote: Transient op finished successfully\n" + log.read_text())
    assert plots.fallback_samples(tmp_path, "supply", count=3) == [2]


def test_fallback_samples_refuse_a_missing_log(tmp_path):
    samples(tmp_path, "supply", [0.8])
    with pytest.raises(plots.DatasheetError, match="tt_sample_2"):
        plots.fallback_samples(tmp_path, "supply", count=2)


def test_fallback_words_name_each_sample_with_its_benches():
    words = plots.fallback_words({"supply": [24], "ac": [24, 3], "offset": []})
    assert words == ("The operating point of sample 3 in the ac run and sample 24 in the supply and ac runs "
                     "converged only by ngspice's transient fallback, so a node of each may float or be unsettled.\n")
    assert plots.fallback_words({"supply": []}).startswith("Every sample's operating point")
