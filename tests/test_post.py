"""Bench figures from written data, and refusal of bad files"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from napdb import measure, post
from napdb.measure import MeasureError

import benchfiles

_write = benchfiles.write_table
_figures = benchfiles.figures


def _run(capsys, *argv):
    return benchfiles.run(capsys, post.main, *argv)


CASES = Path(__file__).parent / "cases"
CODES = np.arange(16)


# Reading files

@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "short_row.dat", "not_finite.dat", "no_header.dat", "stray_text.dat", "absent.dat"])
def test_bad_files_fail(case):
    with pytest.raises(MeasureError):
        post.read_table(CASES / case, ["frequency", "code", "gain_emf", "gain_pin"])


def test_repeated_headers_are_skipped():
    table = post.read_table(CASES / "gain_law.dat", ["code", "gain_pin"], 16)
    assert table["code"].tolist() == list(range(16))


def test_a_missing_column_fails():
    with pytest.raises(MeasureError, match="no column"):
        post.read_table(CASES / "gain_law.dat", ["code", "gain_db"])


def test_too_few_rows_fail():
    with pytest.raises(MeasureError, match="fewer"):
        post.read_table(CASES / "gain_law.dat", ["code"], 17)


# Worst of two codes

@pytest.mark.parametrize("values", [{0: 1.0, 15: 2.0}, {0: 2.0, 15: 1.0}, {15: 2.0, 0: 1.0}])
def test_worst_is_the_highest_in_any_order(values):
    assert post.worst(values) == 2.0


@pytest.mark.parametrize("values", [{0: -5.0, 15: 3.0}, {0: 3.0, 15: -5.0}])
def test_largest_magnitude_keeps_its_sign(values):
    assert post.largest_magnitude(values) == -5.0


# Gain bench

def test_gain_figures_from_the_ideal_law(tmp_path, capsys):
    shutil.copy(CASES / "gain_law.dat", tmp_path / "gain.dat")
    code, out, err = _run(capsys, "gain", "--folder", str(tmp_path), "--n-in", "8")
    assert code == 0, err
    figures = _figures(out)
    law = measure.law_db(CODES, 8, 7.9)
    fit = measure.fit_db_line(CODES, law)
    assert figures["span_db"] == pytest.approx(law[15] - law[0], abs=1e-5)
    assert figures["pin_span_db"] == pytest.approx(law[15] - law[0], abs=1e-5)
    assert figures["err_db"] == pytest.approx(fit.error, abs=1e-5)
    assert figures["msb_step_err_db"] == pytest.approx(law[8] - law[7] - fit.slope, abs=1e-5)

    # the case file carries a 0.97 divider on the source side
    assert figures["c15_db"] == pytest.approx(law[15] + 20 * np.log10(0.97), abs=1e-5)
    assert figures["c00_db"] == pytest.approx(law[0] + 20 * np.log10(0.97), abs=1e-5)
    assert figures["nk_fit"] == pytest.approx(7.9, abs=1e-3)


def test_gain_refuses_codes_out_of_order():
    table = post.read_table(CASES / "gain_law.dat", ["frequency", "code", "gain_emf", "gain_pin"], 16)
    table = {name: values[::-1].copy() for name, values in table.items()}
    with pytest.raises(MeasureError, match="codes 0 to 15"):
        post.gain_figures(table)


@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "short_row.dat", "not_finite.dat", "stray_text.dat"])
def test_gain_command_fails_on_bad_files(tmp_path, capsys, case):
    shutil.copy(CASES / case, tmp_path / "gain.dat")
    code, out, err = _run(capsys, "gain", "--folder", str(tmp_path))
    assert code != 0
    assert out == ""
    assert "Error" in err


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    code, out, err = _run(capsys, "wake", "--folder", str(tmp_path))
    assert code != 0 and out == "" and "missing" in err


def test_command_needs_a_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = _run(capsys, "gain")
    assert code != 0 and out == ""


# AC bench

def _response(pole, quality=None):
    frequencies = np.logspace(6, np.log10(20e9), 216)
    if quality is None:
        gain = 2.0 / np.abs(1 + 1j * frequencies / pole)
    else:
        ratio = frequencies / pole
        gain = 2.0 / np.abs(1 - ratio ** 2 + 1j * ratio / quality)
    return {"frequency": frequencies, "gain": gain}


@pytest.mark.parametrize("peaked", [0, 15])
def test_ac_keeps_each_codes_bandwidth_and_the_worse_peak(peaked):
    tables = {0: _response(500e6), 15: _response(300e6)}
    tables[peaked] = _response(800e6, quality=1.0)
    figures = post.ac_figures(tables)
    assert figures["peak_db"] == pytest.approx(1.25, abs=0.02)
    if peaked == 0:
        assert figures["bw_mhz"] == pytest.approx(300 * np.sqrt((1 + (20 / 300) ** 2) * 10 ** 0.3 - 1), rel=3e-3)
        assert figures["bw0_mhz"] > 800
    else:
        assert figures["bw0_mhz"] == pytest.approx(500 * np.sqrt((1 + (20 / 500) ** 2) * 10 ** 0.3 - 1), rel=3e-3)
        assert figures["bw_mhz"] > 800


def test_ac_takes_the_bandwidth_with_source_capacitance_from_its_own_sweep():
    tables = {0: _response(500e6), 15: _response(300e6)}
    figures = post.ac_figures(tables, _response(240e6))
    assert figures["bw_2pf_mhz"] == pytest.approx(240 * np.sqrt((1 + (20 / 240) ** 2) * 10 ** 0.3 - 1), rel=3e-3)
    assert figures["bw_mhz"] == pytest.approx(300 * np.sqrt((1 + (20 / 300) ** 2) * 10 ** 0.3 - 1), rel=3e-3)


def test_ac_command_needs_the_sweep_with_source_capacitance(tmp_path, capsys):
    for code, pole in ((0, 500e6), (15, 300e6)):
        _write(tmp_path / f"ac_c{code}.dat", _response(pole))
    code, out, err = _run(capsys, "ac", "--folder", str(tmp_path))
    assert code != 0 and out == "" and "ac_c15_2pf.dat is missing" in err
    _write(tmp_path / "ac_c15_2pf.dat", _response(240e6))
    code, out, err = _run(capsys, "ac", "--folder", str(tmp_path))
    assert code == 0, err
    assert _figures(out)["bw_2pf_mhz"] == pytest.approx(240 * np.sqrt((1 + (20 / 240) ** 2) * 10 ** 0.3 - 1), rel=3e-3)

    # a garbled sweep must fail
    (tmp_path / "ac_c15_2pf.dat").write_text((CASES / "garbled.dat").read_text())
    code, out, err = _run(capsys, "ac", "--folder", str(tmp_path))
    assert code != 0 and out == ""


# Two-tone bench

def _twotone(pin_volts=15e-3, lower_dbc=-57.0, upper_dbc=-52.0):
    time = np.arange(0.45e-6, 1.5e-6 + 1e-13, 0.2e-9)

    def tone(frequency, amplitude):
        return amplitude * np.sin(2 * np.pi * frequency * time + 0.3)

    pin = tone(19e6, pin_volts) + tone(21e6, pin_volts)
    out = 2.9 * pin + tone(17e6, 2.9 * pin_volts * 10 ** (lower_dbc / 20)) + tone(23e6, 2.9 * pin_volts * 10 ** (upper_dbc / 20))
    return {"time": time, "out": out + tone(40e6, 1e-3), "pin": pin}


@pytest.mark.parametrize("lower, upper", [(-57.0, -52.0), (-52.0, -57.0)])
def test_twotone_takes_the_worse_product(lower, upper):
    figures = post.twotone_figures(_twotone(lower_dbc=lower, upper_dbc=upper))
    assert figures["im3_dbc"] == pytest.approx(-52.0, abs=0.01)
    assert figures["vin_mv"] == pytest.approx(15.0, abs=1e-3)


def test_twotone_refuses_the_wrong_drive():
    with pytest.raises(MeasureError, match="at the pins"):
        post.twotone_figures(_twotone(pin_volts=12e-3))


def test_twotone_checks_the_level_that_signoff_passes(tmp_path, capsys, monkeypatch):
    _write(tmp_path / "twotone.dat", _twotone(pin_volts=5e-3))
    monkeypatch.setenv("SIGNOFF_TONE_MV", "5.0")
    code, out, err = _run(capsys, "twotone", "--folder", str(tmp_path))
    assert code == 0, err
    assert _figures(out)["vin_mv"] == pytest.approx(5.0, abs=1e-3)

    # the default level of 15 mV no longer fits these tones
    monkeypatch.delenv("SIGNOFF_TONE_MV")
    code, out, err = _run(capsys, "twotone", "--folder", str(tmp_path))
    assert code != 0 and out == "" and "not 15 mV" in err


@pytest.mark.parametrize("level", ["-5", "none"])
def test_twotone_refuses_a_bad_level(tmp_path, capsys, level):
    _write(tmp_path / "twotone.dat", _twotone())
    code, out, err = _run(capsys, "twotone", "--folder", str(tmp_path), "--tone-mv", level)
    assert code != 0 and out == ""


# Noise bench

def test_noise_is_output_noise_over_gain():
    noise = {"frequency": np.array([10e6]), "onoise_spectrum": np.array([12e-9]), "inoise_spectrum": np.array([4e-9])}
    assert post.noise_figures(noise, {"frequency": np.array([10e6]), "gain": np.array([3.0])})["en_nv"] == pytest.approx(4.0)
    with pytest.raises(MeasureError, match="differ"):
        post.noise_figures(noise, {"frequency": np.array([10e6]), "gain": np.array([2.0])})
    with pytest.raises(MeasureError):
        post.noise_figures(noise, {"frequency": np.array([20e6]), "gain": np.array([3.0])})


# Wake bench

def _wake(tau, off_amps, hold_volts, watts, gain=2.9, isolation_db=-40.0, bias_tau=80e-9):
    time = np.arange(0.95e-6, 3e-6 + 1e-13, 0.5e-9)
    on = time >= 2e-6
    after = np.maximum(time - 2e-6, 0)
    emf = 10e-3 * np.sin(2 * np.pi * 50e6 * time)

    # the supply current starts 20 % low and carries a ripple at twice the tone
    current = watts / 1.8 * (1 - 0.2 * np.exp(-after / bias_tau)) * (1 + 0.02 * np.sin(2 * np.pi * 100e6 * time))
    return {
        "time": time,
        "out": np.where(on, gain * (1 - np.exp(-after / tau)), 10 ** (isolation_db / 20)) * emf,
        "emf": emf,
        "cm_in": np.where(on, 0.9, 0.9 + hold_volts),
        "en_pin": 1.8 * np.clip((time - 2e-6) / 0.2e-9, 0, 1),
        "supply": np.full_like(time, 1.8),
        "i_supply": np.where(on, current, off_amps),
        "p_total": np.where(on, watts, 1.8 * off_amps),
    }


def _settle(tau):
    return tau * np.log(1 / (1 - 10 ** -0.01)) * 1e9


@pytest.mark.parametrize("slow", [0, 15])
def test_wake_takes_the_worse_code(slow):
    fast = 15 - slow
    tables = {slow: _wake(30e-9, 1.5e-6, -8e-3, 2.5e-3, isolation_db=-33.0, bias_tau=50e-9),
              fast: _wake(15e-9, 0.4e-6, 5e-3, 2.6e-3, isolation_db=-41.0, bias_tau=90e-9)}
    figures = post.wake_figures(tables)
    assert figures["t_ns"] == pytest.approx(_settle(30e-9), abs=2)
    assert figures["off_ua"] == pytest.approx(1.5, rel=1e-3)
    assert figures["on_mw"] == pytest.approx(2.6, rel=1e-3)
    assert figures["vcm_off_mv"] == pytest.approx(-8.0, abs=0.01)
    assert figures["off_iso_db"] == pytest.approx(-33.0, abs=0.01)

    # 20 % down to 1 % takes ln 20 time constants
    assert figures["bias_ns"] == pytest.approx(90 * np.log(20), abs=1)


def test_isolation_is_taken_while_powered_down():
    # the tone at the output is -20 dB up to 1.45 us and -35 dB from there until en rises
    table = _wake(20e-9, 1e-6, 0.0, 2.5e-3, isolation_db=-35.0)
    early = table["time"] < 1.45e-6
    table["out"] = np.where(early, 10 ** (-20 / 20) * table["emf"], table["out"])
    assert post.off_isolation_db(table["time"], table, 50e6, 1.998e-6) == pytest.approx(-35.0, abs=0.01)
    assert post.off_isolation_db(table["time"], table, 50e6, 1.45e-6) == pytest.approx(-20.0, abs=0.01)


def test_isolation_refuses_a_silent_output():
    table = _wake(20e-9, 1e-6, 0.0, 2.5e-3)
    table["out"] = np.where(table["time"] < 2e-6, 0.0, table["out"])
    with pytest.raises(MeasureError, match="exactly zero"):
        post.wake_figures({0: table, 15: _wake(20e-9, 1e-6, 0.0, 2.5e-3)})


def test_bias_settling_counts_from_en_rising():
    table = _wake(20e-9, 1e-6, 0.0, 2.5e-3, bias_tau=60e-9)
    assert post.bias_settling_time(table["time"], table["i_supply"], 2e-6) * 1e9 == pytest.approx(60 * np.log(20), abs=1)

    # a current that falls towards its final value settles in the same time
    falling = np.where(table["time"] >= 2e-6, 2 * table["i_supply"][-1] - table["i_supply"], table["i_supply"])
    assert post.bias_settling_time(table["time"], falling, 2e-6) * 1e9 == pytest.approx(60 * np.log(20), abs=1.5)


def test_bias_settling_refuses_a_current_still_moving():
    table = _wake(20e-9, 1e-6, 0.0, 2.5e-3)

    # a drift of 15 % per us moves it 3 % over the final 200 ns
    table["i_supply"] = table["i_supply"] * (1 + 0.15e6 * np.maximum(table["time"] - 2e-6, 0))
    with pytest.raises(MeasureError, match="had not settled"):
        post.bias_settling_time(table["time"], table["i_supply"], 2e-6)


def test_wake_refuses_an_amplifier_that_never_turned_off():
    table = _wake(20e-9, 1e-6, 0.0, 2.5e-3)
    table["out"] = 2.9 * table["emf"]
    with pytest.raises(MeasureError, match="never left"):
        post.wake_figures({0: table, 15: _wake(20e-9, 1e-6, 0.0, 2.5e-3)})


def test_wake_refuses_a_dead_output():
    table = _wake(20e-9, 1e-6, 0.0, 2.5e-3, gain=1e-4)
    with pytest.raises(MeasureError, match="no tone"):
        post.wake_figures({0: table, 15: table})


def test_wake_files_round_trip(tmp_path, capsys):
    _write(tmp_path / "wake_c0.dat", _wake(25e-9, 1e-6, 2e-3, 2.5e-3))
    _write(tmp_path / "wake_c15.dat", _wake(10e-9, 1e-6, 2e-3, 2.5e-3))
    code, out, err = _run(capsys, "wake", "--folder", str(tmp_path))
    assert code == 0, err
    assert _figures(out)["t_ns"] == pytest.approx(_settle(25e-9), abs=2)

    # a file cut short in the middle of a row must fail
    text = (tmp_path / "wake_c15.dat").read_text()
    (tmp_path / "wake_c15.dat").write_text(text[: len(text) // 2])
    code, out, err = _run(capsys, "wake", "--folder", str(tmp_path))
    assert code != 0 and out == ""


# Re-wake bench

REWAKE_FALLS = (50e-9, 570e-9, 1115e-9, 1685e-9)


def _rewake(taus, offs=(20e-9, 45e-9, 70e-9, 150e-9)):
    """Enable low for each off time, with the gain recovering at its own time constant."""
    time = np.arange(0, 2335e-9 + 1e-13, 0.5e-9)
    emf = 10e-3 * np.sin(2 * np.pi * 50e6 * time)
    gain = np.full_like(time, 2.9)
    en_pin = np.full_like(time, 1.8)
    for fall, off, tau in zip(REWAKE_FALLS, offs, taus):
        rise = fall + off
        en_pin -= 1.8 * (np.clip((time - fall) / 0.2e-9, 0, 1) - np.clip((time - rise) / 0.2e-9, 0, 1))
        after = time - rise
        gain = np.where((time >= fall) & (time < rise), 1e-3, gain)
        gain = np.where(after >= 0, 2.9 * (1 - np.exp(-np.maximum(after, 0) / tau)) + 1e-3 * np.exp(-np.maximum(after, 0) / tau), gain)
    return {"time": time, "out": gain * emf, "emf": emf, "en_pin": en_pin, "supply": np.full_like(time, 1.8)}


@pytest.mark.parametrize("slow", [0, 15])
def test_rewake_takes_the_worst_code_and_off_time(slow):
    tables = {slow: _rewake((20e-9, 45e-9, 25e-9, 22e-9)), 15 - slow: _rewake((30e-9, 20e-9, 35e-9, 20e-9))}
    figures = post.rewake_figures(tables)
    assert figures["t_ns"] == pytest.approx(_settle(45e-9), abs=2.5)
    assert figures["t20_ns"] == pytest.approx(_settle(30e-9), abs=2.5)
    assert figures["t45_ns"] == pytest.approx(_settle(45e-9), abs=2.5)
    assert figures["t70_ns"] == pytest.approx(_settle(35e-9), abs=2.5)
    assert figures["t150_ns"] == pytest.approx(_settle(22e-9), abs=2.5)


def test_rewake_refuses_the_wrong_off_time():
    table = _rewake((10e-9,) * 4, offs=(20e-9, 45e-9, 90e-9, 150e-9))
    with pytest.raises(MeasureError, match="low for 90 ns"):
        post.rewake_figures({0: table, 15: _rewake((10e-9,) * 4)})


def test_rewake_refuses_an_enable_that_never_fell():
    table = _rewake((10e-9,) * 4)
    table["en_pin"] = np.full_like(table["time"], 1.8)
    with pytest.raises(MeasureError, match="falls 0"):
        post.rewake_figures({0: table, 15: table})


def test_rewake_files_round_trip(tmp_path, capsys):
    _write(tmp_path / "rewake_c0.dat", _rewake((20e-9,) * 4))
    code, out, err = _run(capsys, "rewake", "--folder", str(tmp_path))
    assert code != 0 and out == "" and "rewake_c15.dat is missing" in err
    _write(tmp_path / "rewake_c15.dat", _rewake((10e-9,) * 4))
    code, out, err = _run(capsys, "rewake", "--folder", str(tmp_path))
    assert code == 0, err
    assert _figures(out)["t_ns"] == pytest.approx(_settle(20e-9), abs=2.5)

    # a file cut short must fail
    text = (tmp_path / "rewake_c0.dat").read_text()
    (tmp_path / "rewake_c0.dat").write_text(text[: len(text) // 3])
    code, out, err = _run(capsys, "rewake", "--folder", str(tmp_path))
    assert code != 0 and out == ""


# Start-up bench

def _startup(on_at, tau):
    time = np.arange(0, 2.5e-6 + 1e-13, 0.5e-9)
    emf = 10e-3 * np.sin(2 * np.pi * 50e6 * time)
    gain = np.where(time > on_at, 2.9 * (1 - np.exp(-np.maximum(time - on_at, 0) / tau)), 0.0)
    return {"time": time, "out": gain * emf, "emf": emf, "supply": 1.8 * np.clip(time / 1e-6, 0, 1)}


@pytest.mark.parametrize("slow", [0, 15])
def test_startup_counts_from_90_percent_supply_at_the_worse_code(slow):
    tables = {slow: _startup(1.0e-6, 40e-9), 15 - slow: _startup(0.95e-6, 20e-9)}
    expected = (1.0e-6 - 0.9e-6) * 1e9 + _settle(40e-9)
    assert post.startup_figures(tables)["t_ns"] == pytest.approx(expected, abs=2)


# Function bench

def _function(gains, order=(0, 1, 2, 3)):
    time = np.arange(0, 4e-6 + 1e-13, 0.5e-9)
    code = np.clip(((time - 0.1e-9) // 250e-9).astype(int), 0, 15)
    emf = 10e-3 * np.sin(2 * np.pi * 20e6 * time)
    table = {"time": time, "out": np.asarray(gains)[code] * emf, "emf": emf, "supply": np.full_like(time, 1.8)}
    for bit, pin in enumerate(order):
        table[f"g{pin}"] = 1.8 * ((code >> bit) & 1)
    return table


def test_function_span_and_error_follow_the_law():
    law = measure.law_db(CODES, 8, 7.9)
    figures = post.function_figures(_function(10 ** (law / 20)))
    assert figures["span_db"] == pytest.approx(law[15] - law[0], abs=1e-3)
    assert figures["err_db"] == pytest.approx(measure.fit_db_line(CODES, law).error, abs=1e-3)


def test_function_refuses_swapped_gain_pins():
    with pytest.raises(MeasureError, match="gain pins"):
        post.function_figures(_function(np.ones(16), order=(1, 0, 2, 3)))
