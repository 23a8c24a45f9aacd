"""Low-power search on recorded verdicts"""

from pathlib import Path

import pytest

from napdb import lowpower
from napdb.studies import StudyError

CASES = Path(__file__).parent / "cases"


def _rows():
    return lowpower.read_rows((CASES / "lowpower_rows.log").read_text())


# signoff's row lines

def test_rows_are_read_with_value_and_place():
    rows = _rows()
    assert set(rows) == {"gain_error", "gain_span", "bandwidth", "noise", "startup", "model_agreement", "power"}
    assert rows["gain_error"] == {"status": "met", "value": 0.474628, "unit": "dB", "limit": "at most 0.5",
                                  "where": "ff_hot ibias=7.5u"}
    assert rows["bandwidth"]["status"] == "missed"


def test_rows_at_one_corner_and_on_the_schematic_are_read():
    rows = _rows()
    assert rows["power"]["where"] == "tt ibias=7.5u"
    assert rows["model_agreement"]["status"] == "met"
    assert rows["model_agreement"]["value"] == 0.01140298


def test_a_traded_bandwidth_does_not_fail_the_step():
    binding = {"gain_error": "gain", "gain_span": "gain", "bandwidth": "ac", "noise": "noise"}
    assert lowpower.verdict(_rows(), binding) == (True, [])


def test_a_missed_binding_row_fails_the_step():
    binding = {"gain_error": "gain", "startup": "startup"}
    assert lowpower.verdict(_rows(), binding) == (False, ["startup"])


def test_a_row_without_a_verdict_is_an_error():
    with pytest.raises(StudyError, match="wake"):
        lowpower.verdict(_rows(), {"gain_error": "gain", "wake": "wake"})


def test_the_limits_name_the_binding_rows():
    binding = lowpower.binding_rows()
    assert binding["gain_error"] == "gain"
    assert "im3_stretch" not in binding


# the setting

def test_the_setting_is_the_last_step_held_from_the_top():
    steps = [{"ibias_ua": 10, "held": True}, {"ibias_ua": 7.5, "held": True}, {"ibias_ua": 5, "held": False},
             {"ibias_ua": 2.5, "held": True}]
    assert lowpower.setting_of(steps) == 7.5


def test_no_setting_when_the_first_step_misses():
    assert lowpower.setting_of([{"ibias_ua": 10, "held": False}]) is None


def test_steps_more_than_2p5_uA_apart_are_refused():
    with pytest.raises(SystemExit):
        lowpower.main(["--steps", "10", "5"])
