"""Gain loop figures from written data, and refusal of bad records"""

from pathlib import Path

import numpy as np
import pytest

from napdb import loop
from napdb.measure import MeasureError

import benchfiles

_write = benchfiles.write_table
_figures = benchfiles.figures


def _run(capsys, *argv):
    return benchfiles.run(capsys, loop.main, *argv)


CASES = Path(__file__).parent / "cases"
SUPPLY = 1.8
UPDATE = 400e-9
RELEASE = 100.1e-9
EDGE = 200e-12


def _levels(time, changes, start=0.0):
    """A logic level that starts at start and ramps to each (moment, level) in 200 ps."""
    moments, values = [time[0]], [start]
    for moment, value in changes:
        moments += [moment, moment + EDGE]
        values += [values[-1], value]
    moments.append(time[-1])
    values.append(values[-1])
    return SUPPLY * np.interp(time, moments, values)


def _record(codes, settled, stop, amplitude=0.068, over=(), under=(), step=0.5e-9):
    """A loop record: codes and settled as [(moment, value)], a 20 MHz output of the given amplitude."""
    time = np.arange(0, stop + step / 2, step)
    table = {"time": time, "out": amplitude * np.sin(2 * np.pi * 20e6 * time + 0.4),
             "reset": _levels(time, [(RELEASE - EDGE / 2, 1)]), "supply": np.full_like(time, SUPPLY)}
    for weight in range(4):
        table[f"bit{weight}"] = _levels(time, [(moment, (code >> weight) & 1) for moment, code in codes])
    table["settled_flag"] = _levels(time, settled)
    table["over_flag"] = _levels(time, over)
    table["under_flag"] = _levels(time, under)
    return table


def _climb(top, first_update=2):
    """Code steps up by one at the end of each update from the third on, as the logic does from code 0."""
    return [(RELEASE + (first_update + step) * UPDATE, step + 1) for step in range(top)]


def _settled_at(updates):
    return RELEASE + updates * UPDATE


def _crossing(updates):
    """Where the settled flag's 200 ps edge passes half supply."""
    return _settled_at(updates) + EDGE / 2


# Two-tone loop from reset

def test_loop_figures_from_a_known_record():
    table = _record(_climb(10), [(_settled_at(16.1), 1)], 7.6e-6)
    figures = loop.loop_figures(table)
    assert figures["settle_updates"] == pytest.approx((_crossing(16.1) - RELEASE) / UPDATE, abs=0.002)
    assert figures["steps_after"] == 0
    assert figures["peak_mv"] == pytest.approx(68.0, abs=0.05)
    assert figures["code"] == 10
    assert figures["over"] == 0 and figures["under"] == 0


def test_only_steps_after_settled_count():
    codes = _climb(10) + [(_settled_at(17.5), 11), (_settled_at(18.5), 10), (_settled_at(19.5), 9)]
    table = _record(codes, [(_settled_at(16.1), 1)], 8.6e-6)
    figures = loop.loop_figures(table)
    assert figures["steps_after"] == 3
    assert figures["code"] == 9


@pytest.mark.parametrize("final", [1, 2, 4, 8, 10, 5])
def test_each_bit_carries_its_weight(final):
    table = _record([(_settled_at(3), final)], [(_settled_at(8), 1)], 4.5e-6)
    assert loop.loop_figures(table)["code"] == final


def test_swapped_bits_read_another_code():
    table = _record(_climb(10), [(_settled_at(16.1), 1)], 7.6e-6)
    table["bit0"], table["bit3"] = table["bit3"], table["bit0"]
    assert loop.loop_figures(table)["code"] == 3


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_takes_either_sign(sign):
    table = _record(_climb(10), [(_settled_at(16.1), 1)], 7.6e-6)
    spike = (table["time"] > 7.0e-6) & (table["time"] < 7.001e-6)
    table["out"] = np.where(spike, sign * 0.081, table["out"])
    assert loop.loop_figures(table)["peak_mv"] == pytest.approx(81.0, abs=1e-6)


def test_peak_ignores_the_output_before_settled():
    table = _record(_climb(10), [(_settled_at(16.1), 1)], 7.6e-6)
    table["out"] = np.where(table["time"] < _settled_at(16), 0.2, table["out"])
    assert loop.loop_figures(table)["peak_mv"] == pytest.approx(68.0, abs=0.05)


def test_settled_before_the_reset_release_is_not_counted():
    table = _record(_climb(10), [(50e-9, 1), (80e-9, 0), (_settled_at(16.1), 1)], 7.6e-6)
    assert loop.loop_figures(table)["settle_updates"] == pytest.approx(16.1, abs=0.01)


@pytest.mark.parametrize("name, expected", [("over_flag", "over"), ("under_flag", "under")])
def test_flags_are_read_at_the_end(name, expected):
    table = _record(_climb(10), [(_settled_at(16.1), 1)], 7.6e-6,
                    **{expected: [(_settled_at(17), 1)]})
    figures = loop.loop_figures(table)
    assert figures[expected] == 1
    assert figures[({"over", "under"} - {expected}).pop()] == 0


def test_settled_never_rising_fails():
    table = _record(_climb(10), [], 7.6e-6)
    with pytest.raises(MeasureError, match="settled rising"):
        loop.loop_figures(table)


def test_a_record_ending_soon_after_settled_fails():
    table = _record(_climb(10), [(_settled_at(16.1), 1)], _settled_at(17.5))
    with pytest.raises(MeasureError, match="record ends"):
        loop.loop_figures(table)


def test_a_bit_left_between_levels_fails():
    table = _record(_climb(10), [(_settled_at(16.1), 1)], 7.6e-6)
    unknown = (table["time"] > 3e-6) & (table["time"] < 3.01e-6)
    table["bit2"] = np.where(unknown, SUPPLY / 2, table["bit2"])
    with pytest.raises(MeasureError, match="bit2 sits between"):
        loop.loop_figures(table)


def test_a_flag_ending_between_levels_fails():
    table = _record(_climb(10), [(_settled_at(16.1), 1)], 7.6e-6)
    table["over_flag"][-3:] = SUPPLY / 2
    with pytest.raises(MeasureError, match="over_flag ends between"):
        loop.loop_figures(table)


# Sine with a step down

STEP = 5.8e-6


def _sine(after_step=True, settles=12.3):
    codes = _climb(6)
    codes += [(STEP + (1 + step) * UPDATE - 30e-9, 7 + step) for step in range(8)]
    settled = [(_settled_at(12.1), 1)]
    if after_step:
        settled += [(STEP + UPDATE - 30e-9, 0), (STEP + settles * UPDATE, 1)]
    table = _record(codes, settled, STEP + (settles + 2.2) * UPDATE)
    table["level"] = np.interp(table["time"], [0, STEP - 0.5e-9, STEP + 0.5e-9, 1], [1, 1, 10 ** -0.5, 10 ** -0.5])
    return table


def test_sine_step_figures_from_a_known_record():
    figures = loop.loop_sine_figures(_sine())
    assert figures["settle_updates"] == pytest.approx(12.1, abs=0.01)
    assert figures["step_settle_updates"] == pytest.approx(12.3, abs=0.01)
    assert figures["steps_after"] == 0
    assert figures["code_before"] == 6
    assert figures["code"] == 14
    assert figures["peak_mv"] == pytest.approx(68.0, abs=0.05)


@pytest.mark.parametrize("moment, counted", [(5.0e-6, 1), (STEP + 14 * UPDATE, 1), (STEP + 4 * UPDATE, 0)])
def test_sine_counts_steps_while_settled_only(moment, counted):
    # bit 0 flips for 100 ns and back, which is two changes of the code
    table = _sine()
    table["bit0"] = np.where((table["time"] > moment) & (table["time"] < moment + 100e-9),
                             SUPPLY - table["bit0"], table["bit0"])
    assert loop.loop_sine_figures(table)["steps_after"] == 2 * counted


def test_sine_needs_an_update_after_settled_rose_again():
    table = _sine()
    short = {name: values[table["time"] <= STEP + 12.3 * UPDATE + 450e-9] for name, values in table.items()}
    with pytest.raises(MeasureError, match="record ends"):
        loop.loop_sine_figures(short)


def test_sine_needs_an_update_between_settled_and_the_step():
    table = _sine()
    table["settled_flag"] = _levels(table["time"], [(STEP - 450e-9, 1), (STEP + UPDATE - 30e-9, 0),
                                                    (STEP + 12.3 * UPDATE, 1)])
    with pytest.raises(MeasureError, match="before the input step"):
        loop.loop_sine_figures(table)


def test_sine_that_never_settles_again_fails():
    with pytest.raises(MeasureError, match="settled falling after the input step"):
        loop.loop_sine_figures(_sine(after_step=False))


def test_sine_with_no_step_fails():
    table = _sine()
    table["level"] = np.ones_like(table["time"])
    with pytest.raises(MeasureError, match="does not step down"):
        loop.loop_sine_figures(table)


# Power-down and wake-up

FALL = 3.0e-6
RISE = 5.0e-6


def _wake(after_code, tau=20e-9, stop=7.0e-6):
    codes = [(150e-9, 8)] + ([(RISE + 3 * UPDATE, after_code)] if after_code != 8 else [])
    table = _record(codes, [(_settled_at(6.6), 1), (FALL + 100e-9, 0), (RISE + 6.1 * UPDATE, 1)], stop)
    time = table["time"]
    emf = 30e-3 * np.sin(2 * np.pi * 50e6 * time)
    on = np.where(time < FALL, 1.0, np.where(time < RISE, 1e-3, 1 - np.exp(-np.maximum(time - RISE, 0) / tau)))
    table["emf"] = emf
    table["out"] = 2.6 * on * emf
    table["en_pin"] = _levels(time, [(FALL, 0), (RISE - EDGE / 2, 1)], start=1)
    return table


def _settle(tau):
    return tau * np.log(1 / (1 - 10 ** -0.01)) * 1e9


def test_wake_keeps_the_code_and_times_the_gain():
    figures = loop.loop_wake_figures(_wake(8))
    assert figures["code_change"] == 0
    assert figures["steps_after"] == 0
    assert figures["code_before"] == 8 and figures["code"] == 8
    assert figures["t_ns"] == pytest.approx(_settle(20e-9), abs=2)


@pytest.mark.parametrize("after_code", [7, 9, 6, 10])
def test_wake_reports_a_moved_code_by_its_size(after_code):
    figures = loop.loop_wake_figures(_wake(after_code))
    assert figures["code_change"] == abs(after_code - 8)
    assert figures["steps_after"] == 1


@pytest.mark.parametrize("slow, fast", [(40e-9, 15e-9), (15e-9, 40e-9)])
def test_wake_time_follows_the_gain(slow, fast):
    assert loop.loop_wake_figures(_wake(8, tau=slow))["t_ns"] == pytest.approx(_settle(slow), abs=2)
    assert loop.loop_wake_figures(_wake(8, tau=fast))["t_ns"] == pytest.approx(_settle(fast), abs=2)


def test_wake_needs_the_updates_after_the_enable_rose():
    with pytest.raises(MeasureError, match="record ends"):
        loop.loop_wake_figures(_wake(8, stop=RISE + 3 * UPDATE))


def test_wake_before_settled_fails():
    table = _wake(8)
    table["settled_flag"] = _levels(table["time"], [(RISE + 3.1 * UPDATE, 1)])
    with pytest.raises(MeasureError, match="after the enable fell"):
        loop.loop_wake_figures(table)


# Files

def test_loop_file_round_trip(tmp_path, capsys):
    _write(tmp_path / "loop.dat", _record(_climb(10), [(_settled_at(16.1), 1)], 7.6e-6, step=1e-9))
    code, out, err = _run(capsys, "loop", "--folder", str(tmp_path))
    assert code == 0, err
    figures = _figures(out)
    assert figures["settle_updates"] == pytest.approx(16.1, abs=0.01)
    assert figures["code"] == 10 and figures["steps_after"] == 0


def test_wake_file_takes_the_tone_that_signoff_passes(tmp_path, capsys, monkeypatch):
    table = _wake(8)
    _write(tmp_path / "loop_wake.dat", table)
    code, out, err = _run(capsys, "loop_wake", "--folder", str(tmp_path))
    assert code == 0, err
    assert _figures(out)["t_ns"] == pytest.approx(_settle(20e-9), abs=2)

    # a tone at another frequency gives no settled gain
    monkeypatch.setenv("SIGNOFF_TONE_MHZ", "33")
    code, out, err = _run(capsys, "loop_wake", "--folder", str(tmp_path))
    assert code != 0 and out == ""


@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "short_row.dat", "not_finite.dat", "stray_text.dat"])
def test_bad_files_fail(tmp_path, capsys, case):
    (tmp_path / "loop.dat").write_text((CASES / case).read_text())
    code, out, err = _run(capsys, "loop", "--folder", str(tmp_path))
    assert code != 0 and out == "" and "Error" in err


def test_a_file_cut_short_fails(tmp_path, capsys):
    _write(tmp_path / "loop_sine.dat", _sine())
    text = (tmp_path / "loop_sine.dat").read_text()
    (tmp_path / "loop_sine.dat").write_text(text[: len(text) // 2])
    code, out, err = _run(capsys, "loop_sine", "--folder", str(tmp_path))
    assert code != 0 and out == ""


def test_a_missing_file_fails(tmp_path, capsys):
    code, out, err = _run(capsys, "loop_wake", "--folder", str(tmp_path))
    assert code != 0 and out == "" and "missing" in err


def test_a_missing_column_fails(tmp_path, capsys):
    table = _record(_climb(10), [(_settled_at(16.1), 1)], 7.6e-6)
    del table["bit2"]
    _write(tmp_path / "loop.dat", table)
    code, out, err = _run(capsys, "loop", "--folder", str(tmp_path))
    assert code != 0 and "no column bit2" in err


def test_command_needs_a_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = _run(capsys, "loop")
    assert code != 0 and out == ""
