"""Datasheet tables and plots from a sign-off run and the model's results"""

import json
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from napdb import datasheet
from napdb.datasheet import DatasheetError

import benchfiles

_write = benchfiles.write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
MODEL_CASE = CASES / "model_results.json"
SWING_CASE = CASES / "swing_results.json"
CORNERS = datasheet.CORNERS

# synthetic run
GAIN_STEP_DB = 4 / 3
GAIN_ERROR_DB = {"tt": 0.30, "ss_cold": 0.33, "ss_hot": 0.28, "ff_hot": 0.40}
COMMON_MODE_V = {"tt": 1.30, "ss_cold": 0.94, "ss_hot": 1.12, "ff_hot": 1.66}
POLE_HZ = {"tt": 300e6, "ss_cold": 320e6, "ss_hot": 270e6, "ff_hot": 300e6}
RISE_S = 2e-6
WAKE_TAU_S = 8e-9
OFF_SHARE = 0.01


def _printed(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value:.8g}\n" for name, value in figures.items()))


def _make_run(folder):
    """A run folder with every file the datasheet reads, from simple closed-form signals."""
    spec = folder / "spec"
    values = ["row,where,value,unit,netlist"]
    codes = np.arange(16)
    frequency = np.logspace(6, 10, 120)
    time = np.arange(0.95e-6, 3e-6 + 1e-13, 0.5e-9)
    emf = 0.01 * np.sin(2 * np.pi * 50e6 * time)
    for corner in CORNERS:
        gain_db = -10 + GAIN_STEP_DB * codes + GAIN_ERROR_DB[corner] * np.cos(np.pi * codes / 7.5)
        gain = 10 ** (gain_db / 20)
        _write(spec / "gain" / corner / "gain.dat", {"frequency": np.full(16, 20e6), "code": codes,
                                                     "gain_emf": gain, "gain_pin": gain * 1.02})
        printed = {f"c{code:02d}_db": value for code, value in zip(codes, gain_db)}
        _printed(spec / "gain" / corner / "post.log", printed | {"msb_step_err_db": -0.08})
        for bench in ("gain", "ac"):
            (spec / bench / corner).mkdir(parents=True, exist_ok=True)
            (spec / bench / corner / "cells.spice").write_text(
                "* The cells\n* napdb_array, extracted by Magic\n* napdb_mirror\n* napdb_pd\n")

        # single-pole responses
        pole = POLE_HZ[corner]
        for name, level, corner_hz in (("ac_c15", gain[15], pole), ("ac_c0", gain[0], 2 * pole),
                                       ("ac_c15_2pf", gain[15], 0.8 * pole)):
            response = level / np.sqrt(1 + (frequency / corner_hz) ** 2)
            _write(spec / "ac" / corner / f"{name}.dat", {"frequency": frequency, "gain": response})
        _printed(spec / "ac" / corner / "post.log", {"bw_mhz": pole / 1e6, "bw0_mhz": 2 * pole / 1e6,
                                                     "bw_2pf_mhz": 0.8 * pole / 1e6, "peak_db": 0.0})

        # wake records: a small leak while off, then an exponential rise of the gain
        for code in (0, 15):
            after = np.clip((time - RISE_S) / WAKE_TAU_S, 0, None)
            envelope = np.where(time < RISE_S, OFF_SHARE, gain[code] * (1 - np.exp(-after)))
            en = np.clip((time - RISE_S) / 2e-10 + 0.5, 0, 1) * 1.8
            _write(spec / "wake" / corner / f"wake_c{code}.dat", {
                "time": time, "out": envelope * emf, "emf": emf,
                "cm_in": COMMON_MODE_V[corner] + 0.4 * (time < RISE_S), "en_pin": en,
                "supply": np.full(time.shape, 1.8), "i_supply": 2.5e-3 * (time >= RISE_S),
                "p_total": 4.5e-3 * (time >= RISE_S)})
        _printed(spec / "wake" / corner / "post.log", {"t_ns": 40.0, "off_ua": 0.005, "on_mw": 4.5,
                                                       "vcm_off_mv": 400.0, "off_iso_db": -40.0, "bias_ns": 100.0})
        _printed(spec / "rewake" / corner / "post.log", {"t_ns": 45.0, "t20_ns": 45.0, "t45_ns": 44.0,
                                                         "t70_ns": 43.0, "t150_ns": 42.0})
        _printed(spec / "twotone" / corner / "post.log", {"im3_dbc": -65.0, "vin_mv": 15.0, "vout_mv": 50.0})

        # rows of the run
        rows = {"gain_error": GAIN_ERROR_DB[corner] * 1.2, "gain_span": 20.0, "bandwidth": pole / 1e6,
                "stability": 0.02, "im3": -65.0, "wake": 40.0, "rewake": 45.0, "startup": 200.0,
                "function_corners": 19.9, "off_isolation": -40.0}
        values += [f"{name},{corner},{value},unit,schematic" for name, value in rows.items()]
        values += [f"gain_error_mismatch_corners,{corner} sample {sample},{0.3 + 0.01 * sample},dB,schematic"
                   for sample in (1, 2)]
    values += ["noise,ss_hot,2.8,nV/rtHz,schematic", 'step_sigma,"tt, sigma of 20 samples",0.043,dB,schematic']
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    return folder


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    """NAPDB_RUN names a real run to check against, otherwise a synthetic run is built."""
    if os.environ.get("NAPDB_RUN"):
        return Path(os.environ["NAPDB_RUN"])
    return _make_run(tmp_path_factory.mktemp("run"))


# Table figures

def test_min_typ_max_over_the_corners():
    rows = datasheet.read_values(CASES / "values.csv")
    found = datasheet.spread(datasheet.corner_values(rows, "gain_error"))
    assert (found.least, found.typical, found.greatest) == (0.25, 0.30, 0.45)


def test_samples_fold_into_the_worse_in_both_orders():
    rows = datasheet.read_values(CASES / "values.csv")
    worst = datasheet.corner_values(rows, "gain_error_mismatch_corners")
    assert worst == {"tt": 0.36, "ss_hot": 0.29}
    least = datasheet.corner_values(rows, "gain_error_mismatch_corners", min)
    assert least == {"tt": 0.31, "ss_hot": 0.27}


def test_a_lower_limit_takes_the_least():
    rows = datasheet.read_values(CASES / "values.csv")
    span = datasheet.corner_values(rows, "gain_span", min)
    assert min(span, key=span.get) == "ss_cold"
    assert datasheet.spread(span, min).least == 19.5


def test_one_corner_goes_to_the_side_of_its_limit():
    assert datasheet.spread({"ss_hot": 2.8}, max) == datasheet.Spread(None, None, 2.8)
    assert datasheet.spread({"ss_hot": 250.0}, min) == datasheet.Spread(250.0, None, None)
    assert datasheet.spread({"tt": 4.8}) == datasheet.Spread(None, 4.8, None)


def test_a_row_not_measured_fails():
    rows = datasheet.read_values(CASES / "values.csv")
    with pytest.raises(DatasheetError, match="not measured"):
        datasheet.corner_values(rows, "model_agreement")
    with pytest.raises(DatasheetError, match="no row"):
        datasheet.corner_values(rows, "power")


def test_a_value_off_the_corners_is_read_alone():
    rows = datasheet.read_values(CASES / "values.csv")
    step = datasheet.single_value(rows, "step_sigma")
    assert (step.where, step.value) == ("tt, sigma of 20 samples", 0.043)


def test_step_sigma_names_each_corner_where_the_model_misses_it():
    rows = datasheet.read_values(CASES / "values.csv")
    step = datasheet.single_value(rows, "step_sigma")
    specs, _ = datasheet.read_limits()
    results = json.loads(MODEL_CASE.read_text())
    assert datasheet.step_sigma_conditions(step, results, specs["step_sigma"]) == "tt, sigma of 20 samples; met at tt"
    results["corners"]["ss_cold"]["mismatch"]["step_sigma_db"] = 0.057
    assert datasheet.step_sigma_conditions(step, results, specs["step_sigma"]) == (
        "tt, sigma of 20 samples; met at tt, not met at ss_cold (0.0570 dB in the model's mismatch study)")


@pytest.mark.parametrize("text", ["", "row,where,value\ngain_error,tt,0.3\n",
                                  "row,where,value,unit,netlist\ngain_error,tt,abc,dB,schematic\n",
                                  "row,where,value,unit,netlist\ngain_error,tt,nan,dB,schematic\n",
                                  "row,where,value,unit,netlist\ngain_error,tt,0.3\n"])
def test_bad_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_source_limit_is_interpolated():
    specs, _ = datasheet.read_limits()
    results = json.loads(MODEL_CASE.read_text())
    largest = datasheet.source_limit(results, specs)

    # the error margin falls from 0.10 dB at 200 ohm to -0.02 dB at 400 ohm
    assert largest["tt"] == pytest.approx(200 + 200 * 0.10 / 0.12)


def test_limits_read_as_text():
    specs, corners = datasheet.read_limits()
    assert datasheet.limit_text(specs["gain_error"]) == "at most 0.5"
    assert datasheet.limit_text(specs["bandwidth"]) == "at least 200"
    assert datasheet.limit_text(specs["noise"]) == "at most 6 at ss_hot"
    assert datasheet.limit_text(specs["im3_stretch"]) == "at most -50 (stretch)"
    assert corners["ss_cold"]["vdd"] == 1.62


# Model results

def test_missing_model_results_fail(tmp_path, run_folder, capsys):
    code = datasheet.main(["--run", str(run_folder), "--model", str(tmp_path / "results.json"),
                           "--out", str(tmp_path / "doc")])
    assert code == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_model_results_from_elsewhere_are_refused(tmp_path, run_folder, capsys):
    code = datasheet.main(["--run", str(run_folder), "--model", str(MODEL_CASE), "--out", str(tmp_path)])
    assert code == 1
    assert "make model" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["drop_corner", "short_gain", "text_fit", "no_failures"])
def test_damaged_model_results_fail(tmp_path, damage):
    results = json.loads(MODEL_CASE.read_text())
    if damage == "drop_corner":
        del results["corners"]["ss_hot"]
    elif damage == "short_gain":
        results["corners"]["tt"]["model_db"] = results["corners"]["tt"]["model_db"][:15]
    elif damage == "text_fit":
        results["corners"]["ff_hot"]["fits"]["gm_us"] = "800"
    else:
        del results["failures"]
    path = tmp_path / "results.json"
    path.write_text(json.dumps(results))
    with pytest.raises(DatasheetError):
        datasheet.read_model(path, synthetic=True)


# Swing results

def test_swing_results_from_elsewhere_are_refused(tmp_path, run_folder, capsys):
    code = datasheet.main(["--run", str(run_folder), "--model", str(MODEL_CASE), "--swing", str(SWING_CASE),
                           "--out", str(tmp_path)])
    assert code == 1
    assert "make model" in capsys.readouterr().err
    with pytest.raises(DatasheetError, match="make swing"):
        datasheet.read_swing(SWING_CASE)


@pytest.mark.parametrize("damage", ["drop_corner", "text_level", "short_im3", "short_frequency", "no_failures"])
def test_damaged_swing_results_fail(tmp_path, damage):
    swing = json.loads(SWING_CASE.read_text())
    if damage == "drop_corner":
        del swing["tone"]["15"]["ss_hot"]
    elif damage == "text_level":
        swing["twotone"]["15"]["tt"]["vout_50dbc_mv"] = "90"
    elif damage == "short_im3":
        swing["twotone"]["0"]["ff_hot"]["im3_dbc"] = swing["twotone"]["0"]["ff_hot"]["im3_dbc"][:-1]
    elif damage == "short_frequency":
        swing["frequency"]["im3_dbc"]["tt"]["15"] = swing["frequency"]["im3_dbc"]["tt"]["15"][:3]
    else:
        del swing["failures"]
    path = tmp_path / "results.json"
    path.write_text(json.dumps(swing))
    with pytest.raises(DatasheetError):
        datasheet.read_swing(path, synthetic=True)


def test_missing_swing_results_fail(tmp_path):
    with pytest.raises(DatasheetError, match="make swing first"):
        datasheet.read_swing(tmp_path / "results.json")


# Whole datasheet

def _make_datasheet(run_folder, out):
    command = ["make", "--no-print-directory", "-C", str(ROOT), "datasheet", f"RUN={run_folder}",
               f"MODEL_RESULTS={MODEL_CASE}", f"SWING_RESULTS={SWING_CASE}", f"DATASHEET_OUT={out}", "DATASHEET_FLAGS=--synthetic"]
    print("running", " ".join(command), flush=True)
    return subprocess.run(command, capture_output=True, text=True)


def test_make_datasheet_writes_the_document_and_plots(tmp_path, run_folder):
    done = _make_datasheet(run_folder, tmp_path)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "datasheet.md").read_text()
    assert "`signoff run signoff/napdb.toml`" in text and "`make model`" in text
    assert "not a datasheet of the design" in text
    assert "napdb_array is simulated from its extracted layout" in text
    assert "/tmp" not in text and "/work" not in text
    plots = sorted(path.name for path in (tmp_path / "datasheet").glob("*.png"))
    assert plots == ["gain.png", "im3.png", "im3_frequency.png", "noise.png", "off_isolation.png", "response.png",
                     "wake.png"]
    assert "$" not in text
    for name in plots:
        assert (tmp_path / "datasheet" / name).stat().st_size < datasheet.LARGEST_PNG
        assert f"](datasheet/{name})" in text


def test_synthetic_run_figures_come_through(tmp_path):
    run = datasheet.Run(_make_run(tmp_path / "run"))
    common_mode = datasheet.settled_common_mode(run)
    assert common_mode == pytest.approx(COMMON_MODE_V, abs=1e-9)
    assert datasheet.gain_step(run)["tt"] == pytest.approx(GAIN_STEP_DB, abs=0.05)
    line = datasheet.table_line(datasheet.Line("Gain error", "", datasheet.corner_values(run.rows, "gain_error"),
                                               "dB", 2, "R", "at most 0.5"))
    assert "| 0.34 | 0.36 | 0.48 |" in line


def test_a_missing_wake_record_fails(tmp_path):
    folder = _make_run(tmp_path / "run")
    (folder / "spec" / "wake" / "ss_cold" / "wake_c15.dat").unlink()
    done = _make_datasheet(folder, tmp_path / "doc")
    assert done.returncode != 0
    assert "wake_c15.dat is missing" in done.stderr
    assert not (tmp_path / "doc" / "datasheet.md").exists()


# Pins from the LEF abstract

def test_pins_come_from_the_lef_with_their_edges():
    size, pins = datasheet.read_lef(CASES / "pins.lef")
    assert size == (100.0, 50.0)
    assert len(pins) == 4
    table = datasheet.pin_table(size, pins)
    assert "| en | bottom | met4 | 40.00 to 40.60 | 0.00 to 1.00 |" in table
    assert "| inp | left | met3 | 0.00 to 5.00 | 10.00 to 11.60 |" in table
    assert "| vdd | right | met5 | 96.00 to 100.00 | 20.00 to 24.80 |" in table
    assert "OBS" not in table and "1.00 to 99.00" not in table


def test_a_lef_without_size_or_with_a_bad_number_fails(tmp_path):
    text = (CASES / "pins.lef").read_text()
    broken = tmp_path / "nosize.lef"
    broken.write_text(text.replace("  SIZE 100.000 BY 50.000 ;\n", ""))
    with pytest.raises(DatasheetError, match="no SIZE"):
        datasheet.read_lef(broken)
    broken = tmp_path / "badrect.lef"
    broken.write_text(text.replace("RECT 40.000 0.000", "RECT 40.000 zero"))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_lef(broken)
    with pytest.raises(DatasheetError, match="run make layout"):
        datasheet.read_lef(tmp_path / "missing.lef")
