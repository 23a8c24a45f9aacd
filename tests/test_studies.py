"""Study arithmetic on synthetic data"""

import math

import numpy as np
import pytest

from napdb import measure, studies
from napdb.studies import StudyError


def _cubic_im3(level_v, a1=3.0, a3=40.0):
    """IM3 in dBc of y = a1 x - a3 x^3 driven by two tones of level_v each."""
    time = np.linspace(0.0, 1e-6, 2001)
    x = level_v * (np.sin(2 * math.pi * 19e6 * time) + np.sin(2 * math.pi * 21e6 * time))
    frequencies, amplitudes = measure.coherent_spectrum(time, a1 * x - a3 * x ** 3, 0.0, 1e-6, 84e6)
    return measure.im3_dbc(frequencies, amplitudes, 19e6, 21e6)


# IIP3

def test_iip3_of_a_known_cubic():
    levels = np.array([1e-3, 2e-3, 4e-3, 20e-3, 60e-3])
    im3 = np.array([_cubic_im3(level) for level in levels])
    found, slope = studies.iip3_dbv(levels, im3)

    # two tones of A into a1 x - a3 x^3 meet their products at A^2 = 4 a1 / (3 a3)
    assert found == pytest.approx(10 * math.log10(4 * 3.0 / (3 * 40.0)), abs=0.05)
    assert slope == pytest.approx(2.0, abs=0.02)


def test_iip3_uses_the_lowest_levels_in_any_order():
    levels = np.array([60e-3, 1e-3, 4e-3, 2e-3])
    im3 = -80.0 + 40 * np.log10(levels / 1e-3)
    im3[0] = -10.0
    found, slope = studies.iip3_dbv(levels, im3)
    assert found == pytest.approx(-60 + 40, abs=0.1)
    assert slope == pytest.approx(2.0, abs=0.05)


def test_iip3_needs_enough_levels():
    with pytest.raises(StudyError):
        studies.iip3_dbv([1e-3, 2e-3, 4e-3], [-80.0, math.nan, -68.0])


# Level finder

def test_level_is_interpolated_in_db():
    levels = np.array([1e-3, 10e-3, 100e-3])
    im3 = np.array([-100.0, -60.0, -20.0])
    assert studies.level_at(levels, im3, -40) == pytest.approx(10 ** -1.5, rel=1e-9)
    assert studies.level_at(levels, im3, -60) == pytest.approx(10e-3)


def test_level_not_reached_is_none():
    assert studies.level_at([1e-3, 10e-3], [-100.0, -60.0], -40) is None


def test_level_below_the_sweep_is_its_lowest():
    assert studies.level_at([2e-3, 10e-3], [-35.0, -20.0], -40) == pytest.approx(2e-3)


# Yield and sigma

def test_yield_counts_the_limit_as_a_pass():
    assert studies.yield_within([0.1, 0.5, 0.51, 0.3], 0.5) == pytest.approx(0.75)


def test_yield_refuses_missing_errors():
    with pytest.raises(StudyError):
        studies.yield_within([0.1, math.nan])
    with pytest.raises(StudyError):
        studies.yield_within([])


def test_cell_sigma_from_pair_differences():
    rng = np.random.default_rng(3)
    first = 800 * (1 + 0.01 * rng.standard_normal(20000))
    second = 800 * (1 + 0.01 * rng.standard_normal(20000))
    assert studies.cell_sigma(first - second, (first + second) / 2) == pytest.approx(0.01, rel=0.02)
