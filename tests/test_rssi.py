"""Level detector figures from written data, and refusal of bad files"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from napdb import rssi
from napdb.measure import MeasureError

import benchfiles

_write = benchfiles.write_table
_figures = benchfiles.figures


def _run(capsys, *argv):
    return benchfiles.run(capsys, rssi.main, *argv)


CASES = Path(__file__).parent / "cases"


def _search(number, lower, upper):
    return {"search": np.array([float(number)]), "lower": np.array([lower]), "upper": np.array([upper])}


def _detector_folder(folder, thresholds, capacitance=100e-15, ripple=0.05, tau=80e-9, current=60e-6, off_current=5e-9):
    """Every file of the detector bench, with known answers."""
    frequency = np.logspace(6, 9, 61)
    omega = 2 * np.pi * frequency
    voltage = 0.5 * np.ones_like(frequency)
    _write(folder / "ac.dat", {"frequency": frequency, "pin_gain": np.ones_like(frequency),
                               "i_real": np.zeros_like(frequency), "i_imag": omega * capacitance * voltage,
                               "v_real": voltage, "v_imag": np.zeros_like(frequency)})
    for number, value in thresholds.items():
        lower, upper = value / 10 ** (0.02 / 20), value * 10 ** (0.02 / 20)
        _write(folder / f"search_{number}.dat", {name: column for name, column in _search(number, lower, upper).items()})

    # ripple: a saw of the given depth on a level of 0.2 V above a 0.6 V rest
    time = np.linspace(0, 610e-9, 6101)
    saw = ((time * 20e6) % 1)
    level = 0.6 + 0.2 * (1 - ripple * saw)
    level[0] = 0.6
    _write(folder / "ripple.dat", {"time": time, "level": level})

    # step: 30 mV down at 600 ns with an exponential approach
    time = np.linspace(0, 1610e-9, 16101)
    level = 0.8 - 0.03 * (time > rssi.STEP_AT_S) * (1 - np.exp(-np.clip(time - rssi.STEP_AT_S, 0, None) / tau))
    _write(folder / "step.dat", {"time": time, "level": level, "i_supply": current * np.ones_like(time),
                                 "supply": 1.8 * np.ones_like(time)})

    time = np.linspace(0, 310e-9, 3101)
    _write(folder / "off.dat", {"time": time, "i_supply": off_current * np.ones_like(time), "supply": 1.8 * np.ones_like(time),
                                "hi_pin": np.zeros_like(time), "lo_pin": np.zeros_like(time)})


# Threshold searches

def test_threshold_is_the_geometric_mean_of_the_bracket():
    assert rssi.threshold_v(_search(2, 0.0625, 0.0626), 2) == pytest.approx(math.sqrt(0.0625 * 0.0626))


@pytest.mark.parametrize("lower, upper", [(rssi.SEARCH_LOWEST_V, 0.0451), (0.1795, rssi.SEARCH_HIGHEST_V)])
def test_a_bracket_at_the_end_of_the_range_fails(lower, upper):
    with pytest.raises(MeasureError, match="outside"):
        rssi.threshold_v(_search(1, lower, upper), 1)


def test_a_wide_bracket_fails():
    with pytest.raises(MeasureError, match="wide"):
        rssi.threshold_v(_search(1, 0.09, 0.10), 1)


def test_a_falling_bracket_fails():
    with pytest.raises(MeasureError, match="rising"):
        rssi.threshold_v(_search(1, 0.1, 0.0999), 1)


def test_another_search_number_fails():
    with pytest.raises(MeasureError, match="holds searches"):
        rssi.threshold_v(_search(3, 0.1, 0.1001), 1)


# Detector waveforms

@pytest.mark.parametrize("depth", [0.02, 0.1])
def test_ripple_of_a_known_saw(depth):
    time = np.linspace(0, 600e-9, 6001)
    level = 0.6 + 0.2 * (1 - depth * ((time * 20e6) % 1))
    level[0] = 0.6
    found = rssi.ripple_db({"time": time, "level": level})
    assert found == pytest.approx(-20 * math.log10(1 - depth), rel=0.02)


def test_ripple_needs_a_level_above_rest():
    time = np.linspace(0, 600e-9, 601)
    with pytest.raises(MeasureError, match="rise"):
        rssi.ripple_db({"time": time, "level": 0.6 - 0.01 * time / time[-1]})


@pytest.mark.parametrize("tau", [40e-9, 100e-9])
def test_step_settles_after_ln10_time_constants(tau):
    time = np.linspace(0, 1600e-9, 16001)
    after = np.clip(time - rssi.STEP_AT_S, 0, None)
    level = 0.8 - 0.03 * (time > rssi.STEP_AT_S) * (1 - np.exp(-after / tau))
    found = rssi.step_settling_s({"time": time, "level": level})
    # the envelope holds one point each 25 ns
    assert found == pytest.approx(tau * math.log(10), abs=25e-9)


def test_a_step_up_fails():
    time = np.linspace(0, 1600e-9, 16001)
    level = 0.8 + 0.03 * (time > rssi.STEP_AT_S)
    with pytest.raises(MeasureError, match="did not fall"):
        rssi.step_settling_s({"time": time, "level": level})


def test_mean_over_whole_clock_periods_leaves_the_last_part_out():
    time = np.linspace(0, 330e-9, 3301)
    current = np.where(time > 310e-9, 1.0, 2e-6)
    found = rssi.mean_over_clocks({"time": time, "current": current}, "current", rssi.OFF_START_S)
    assert found == pytest.approx(2e-6, rel=1e-3)


def test_input_capacitance_from_the_admittance():
    frequency = np.logspace(6, 9, 31)
    omega = 2 * np.pi * frequency
    ac = {"frequency": frequency, "i_real": 1e-6 * np.ones_like(frequency), "i_imag": omega * 120e-15 * 0.5,
          "v_real": 0.5 * np.ones_like(frequency), "v_imag": np.zeros_like(frequency)}
    assert rssi.input_capacitance_f(ac) == pytest.approx(120e-15, rel=1e-6)


# Commands

def test_detector_figures_from_known_files(tmp_path, capsys):
    _detector_folder(tmp_path, {1: 0.1, 2: 0.063, 3: 0.11, 4: 0.07})
    code, out, err = _run(capsys, "--folder", str(tmp_path))
    assert code == 0, err
    figures = _figures(out)
    assert figures["thr_hi_mv"] == pytest.approx(100, rel=1e-4)
    assert figures["thr_lo_mv"] == pytest.approx(63, rel=1e-4)
    assert figures["thr_hi_2t_mv"] == pytest.approx(110, rel=1e-4)
    assert figures["thr_lo_2t_mv"] == pytest.approx(70, rel=1e-4)
    assert figures["window_db"] == pytest.approx(20 * math.log10(100 / 63), abs=1e-3)
    assert figures["centre_mv"] == pytest.approx(math.sqrt(6300), rel=1e-4)
    assert figures["ripple_db"] == pytest.approx(-20 * math.log10(0.95), rel=0.02)
    assert figures["step_ns"] == pytest.approx(80 * math.log(10), abs=25)
    assert figures["cin_ff"] == pytest.approx(100, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(60e-6 * 1.8 * 1e3, rel=1e-6)
    assert figures["off_ua"] == pytest.approx(0.005, rel=1e-6)
    assert figures["off_pins_v"] == 0


def test_swapped_thresholds_give_a_negative_window(tmp_path, capsys):
    _detector_folder(tmp_path, {1: 0.063, 2: 0.1, 3: 0.07, 4: 0.11})
    code, out, err = _run(capsys, "--folder", str(tmp_path))
    assert code == 0, err
    assert _figures(out)["window_db"] == pytest.approx(-20 * math.log10(100 / 63), abs=1e-3)


def test_bandwidth_of_two_known_poles(tmp_path, capsys):
    frequency = np.logspace(6, 10, 201)
    _write(tmp_path / "bw.dat", {"frequency": frequency, "gain": 3 / np.sqrt(1 + (frequency / 300e6) ** 2),
                                 "gain_rssi": 3 / np.sqrt(1 + (frequency / 280e6) ** 2)})
    code, out, err = _run(capsys, "--bandwidth", "--folder", str(tmp_path))
    assert code == 0, err
    figures = _figures(out)
    assert figures["bw_mhz"] == pytest.approx(300, rel=0.01)
    assert figures["bw_rssi_mhz"] == pytest.approx(280, rel=0.01)


@pytest.mark.parametrize("missing", ["ac.dat", "search_3.dat", "ripple.dat", "step.dat", "off.dat"])
def test_a_missing_file_fails(tmp_path, capsys, missing):
    _detector_folder(tmp_path, {1: 0.1, 2: 0.063, 3: 0.11, 4: 0.07})
    (tmp_path / missing).unlink()
    code, out, err = _run(capsys, "--folder", str(tmp_path))
    assert code != 0 and out == "" and "missing" in err


@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "short_row.dat", "not_finite.dat", "stray_text.dat"])
def test_a_garbled_file_fails(tmp_path, capsys, case):
    _detector_folder(tmp_path, {1: 0.1, 2: 0.063, 3: 0.11, 4: 0.07})
    shutil.copy(CASES / case, tmp_path / "step.dat")
    code, out, err = _run(capsys, "--folder", str(tmp_path))
    assert code != 0 and out == "" and "Error" in err


def test_the_bandwidth_fails_without_its_file(tmp_path, capsys):
    code, out, err = _run(capsys, "--bandwidth", "--folder", str(tmp_path))
    assert code != 0 and out == "" and "missing" in err


def test_a_folder_is_needed(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = _run(capsys)
    assert code != 0 and out == ""
