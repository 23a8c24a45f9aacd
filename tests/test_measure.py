"""Measurement functions against signals with known answers"""

import numpy as np
import pytest

from napdb import measure
from napdb.measure import MeasureError

CODES = np.arange(16)


def test_db_of_a_ratio():
    assert measure.db(10.0) == pytest.approx(20.0)
    assert measure.db(0.5) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("ratio", [0.0, -1.0, np.nan])
def test_db_refuses_what_is_no_magnitude(ratio):
    with pytest.raises(MeasureError):
        measure.db(ratio)


# Gain law

def _bow(scale):
    """A curvature orthogonal to any line over codes 0 to 15, largest at the ends (35 scale)."""
    return scale * ((CODES - 7.5) ** 2 - 21.25)


@pytest.mark.parametrize("slope", [1.2, -0.8])
def test_line_fit_finds_slope_and_largest_residual(slope):
    fit = measure.fit_db_line(CODES, slope * CODES - 9 + _bow(0.01))
    assert fit.slope == pytest.approx(slope, abs=1e-12)
    assert fit.intercept == pytest.approx(-9, abs=1e-12)
    assert fit.error == pytest.approx(0.35, abs=1e-12)


def test_line_fit_refuses_two_codes():
    with pytest.raises(MeasureError):
        measure.fit_db_line([0, 1], [0.0, 1.0])


def test_span_is_top_code_less_bottom_code_in_any_order():
    gains = 1.2 * CODES - 9
    assert measure.span_db(CODES, gains) == pytest.approx(18.0)
    assert measure.span_db(CODES[::-1], gains[::-1]) == pytest.approx(18.0)
    assert measure.span_db(CODES, -gains) == pytest.approx(-18.0)


def test_msb_step_error_sees_a_raised_code_8():
    gains = 1.2 * CODES - 9
    gains[8] += 0.1

    # the bump also tilts the fitted slope by 0.1 * 0.5 / 340
    assert measure.msb_step_error(CODES, gains) == pytest.approx(0.1 - 0.1 * 0.5 / 340, abs=1e-12)
    gains[8] -= 0.2
    assert measure.msb_step_error(CODES, gains) == pytest.approx(-0.1 + 0.1 * 0.5 / 340, abs=1e-12)


@pytest.mark.parametrize("n_in, k", [(8, 7.9), (7, 6.5)])
def test_load_fit_recovers_k_under_any_scale(n_in, k):
    gains = measure.law_db(CODES, n_in, k) - 0.3
    assert measure.fit_load(CODES, gains, n_in) == pytest.approx(k, abs=1e-4)


def test_ideal_law_with_eight_each_side():
    gains = measure.law_db(CODES, 8, 8)

    # 40 log10(23 / 8), and the 0.26 dB that the specification quotes
    assert measure.span_db(CODES, gains) == pytest.approx(40 * np.log10(23 / 8), abs=1e-9)
    assert measure.fit_db_line(CODES, gains).error == pytest.approx(0.26, abs=0.005)


# Tones and spectra

def _jittered(start, stop, count, seed=5):
    rng = np.random.default_rng(seed)
    time = np.linspace(start, stop, count)
    time[1:-1] += rng.uniform(-0.3, 0.3, count - 2) * (stop - start) / count
    return time


@pytest.mark.parametrize("uneven", [False, True])
def test_tone_amplitude_over_whole_cycles(uneven):
    time = _jittered(0, 200e-9, 2001) if uneven else np.linspace(0, 200e-9, 2001)
    signal = 0.9 + 0.3 * np.sin(2 * np.pi * 20e6 * time + 0.4) + 0.05 * np.sin(2 * np.pi * 60e6 * time)
    assert measure.tone_amplitude(time, signal, 20e6, 50e-9, 150e-9) == pytest.approx(0.3, rel=1e-4)


def test_tone_amplitude_refuses_part_cycles_and_short_data():
    time = np.linspace(0, 200e-9, 2001)
    signal = np.sin(2 * np.pi * 20e6 * time)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, signal, 20e6, 0, 130e-9)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, signal, 20e6, 100e-9, 300e-9)


def _two_tone(time, tones):
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + frequency * 1e-7) for frequency, amplitude in tones.items())


@pytest.mark.parametrize("lower_db, upper_db", [(-60, -50), (-50, -60)])
def test_im3_takes_the_worse_product(lower_db, upper_db):
    time = _jittered(0, 1e-6, 8001)
    tones = {19e6: 0.05, 21e6: 0.05, 17e6: 0.05 * 10 ** (lower_db / 20), 23e6: 0.05 * 10 ** (upper_db / 20), 40e6: 0.01}
    frequencies, amplitudes = measure.coherent_spectrum(time, _two_tone(time, tones), 0, 1e-6, 160e6)
    assert frequencies[1] - frequencies[0] == pytest.approx(1e6)
    assert measure.im3_dbc(frequencies, amplitudes, 19e6, 21e6) == pytest.approx(-50, abs=0.01)


def test_im3_holds_each_product_to_its_own_tone():
    time = np.linspace(0, 1e-6, 8001)
    tones = {19e6: 0.05, 21e6: 0.025, 17e6: 0.05e-3, 23e6: 0.025 * 10 ** (-55 / 20)}
    frequencies, amplitudes = measure.coherent_spectrum(time, _two_tone(time, tones), 0, 1e-6, 160e6)
    assert measure.im3_dbc(frequencies, amplitudes, 19e6, 21e6) == pytest.approx(-55, abs=0.01)


def test_im3_refuses_tones_off_the_bins():
    frequencies = np.arange(1, 161) * 1e6
    amplitudes = np.full(160, 1e-3)
    with pytest.raises(MeasureError):
        measure.im3_dbc(frequencies, amplitudes, 19.5e6, 21e6)
    with pytest.raises(MeasureError):
        measure.im3_dbc(frequencies, amplitudes, 21e6, 19e6)


# Envelopes and settling

def _settling_tone(shape, start=1e-6, frequency=50e6, stop=2e-6):
    time = _jittered(0, stop, 40001)
    amplitude = np.where(time < start, 0.0, shape(np.maximum(time - start, 0)))
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


def test_settling_from_below():
    tau = 20e-9
    time, signal = _settling_tone(lambda t: 1 - np.exp(-t / tau))
    centres, amplitudes = measure.envelope(time, signal, 50e6, 0.9e-6, 2e-6, 1e-9)
    settle = measure.settling_time(centres, measure.db(np.maximum(amplitudes, 1e-12)), 1e-6, 200e-9)

    # within 0.2 dB once 1 - exp(-t / tau) reaches 10^(-0.01)
    assert settle == pytest.approx(tau * np.log(1 / (1 - 10 ** -0.01)), abs=2e-9)


def test_settling_from_above():
    tau = 30e-9
    time, signal = _settling_tone(lambda t: 1 + 0.5 * np.exp(-t / tau))
    centres, amplitudes = measure.envelope(time, signal, 50e6, 0.9e-6, 2e-6, 1e-9)
    settle = measure.settling_time(centres, measure.db(np.maximum(amplitudes, 1e-12)), 1e-6, 200e-9)
    assert settle == pytest.approx(tau * np.log(0.5 / (10 ** 0.01 - 1)), abs=2e-9)


def test_settling_before_the_start_is_negative():
    times = np.arange(0, 1000) * 1e-9
    values = np.where(times < 300e-9, -10.0, 0.0)
    assert measure.settling_time(times, values, 500e-9, 200e-9) == pytest.approx(-200e-9, abs=1.5e-9)


def test_settling_refuses_flat_and_unsettled_records():
    times = np.arange(0, 1000) * 1e-9
    with pytest.raises(MeasureError):
        measure.settling_time(times, np.zeros(1000), 100e-9, 200e-9)
    with pytest.raises(MeasureError):
        measure.settling_time(times, np.linspace(-5, 0, 1000), 100e-9, 200e-9)


def test_envelope_tracks_a_step_in_amplitude():
    time, signal = _settling_tone(lambda t: 0.5 + 0 * t)
    centres, amplitudes = measure.envelope(time, signal, 50e6, 0, 2e-6, 2e-9)
    assert amplitudes[centres < 0.98e-6] == pytest.approx(0, abs=1e-6)
    assert amplitudes[centres > 1.02e-6] == pytest.approx(0.5, rel=1e-3)


def test_window_mean_over_uneven_steps():
    # ten times the samples in the first half, which a plain mean would favour
    time = np.concatenate([np.arange(0, 1e-6, 1e-9), np.arange(1e-6, 2e-6 + 1e-13, 10e-9)])
    ramp = time / 2e-6
    assert measure.window_mean(time, ramp, 0.5e-6, 1.5e-6) == pytest.approx(0.5, abs=1e-6)
    assert measure.window_mean(time, ramp, 1.0e-6, 2.0e-6) == pytest.approx(0.75, abs=1e-6)


def test_crossing_tells_rising_from_falling():
    time = np.linspace(0, 3e-6, 3001)
    pulse = np.clip((time - 1e-6) / 1e-9, 0, 1) - np.clip((time - 2e-6) / 1e-9, 0, 1)
    assert measure.crossing(time, pulse, 0.5, rising=True) == pytest.approx(1.0005e-6, abs=1e-12)
    assert measure.crossing(time, pulse, 0.5, rising=False) == pytest.approx(2.0005e-6, abs=1e-12)
    with pytest.raises(MeasureError):
        measure.crossing(time, pulse, 2.0)


# Frequency response

def _sweep(response, points_per_decade=50):
    frequencies = np.logspace(6, 10, 4 * points_per_decade + 1)
    return frequencies, measure.db(np.abs(response(frequencies)))


def test_bandwidth_of_one_pole():
    frequencies, gains = _sweep(lambda f: 3 / (1 + 1j * f / 300e6))

    # 3 dB below the 20 MHz gain, not below the DC gain
    expected = 300e6 * np.sqrt((1 + (20 / 300) ** 2) * 10 ** 0.3 - 1)
    assert measure.bandwidth(frequencies, gains) == pytest.approx(expected, rel=2e-3)
    assert measure.peaking(frequencies, gains) == pytest.approx(10 * np.log10(1 + (20 / 300) ** 2), abs=1e-3)


def test_peaking_of_a_resonance():
    quality = 1.0
    frequencies, gains = _sweep(lambda f: 1 / (1 - (f / 1e9) ** 2 + 1j * f / 1e9 / quality), 400)
    at_20mhz = -10 * np.log10((1 - 0.02 ** 2) ** 2 + 0.02 ** 2)
    expected = 20 * np.log10(quality / np.sqrt(1 - 1 / (4 * quality ** 2))) - at_20mhz
    assert measure.peaking(frequencies, gains) == pytest.approx(expected, abs=0.01)
    assert measure.bandwidth(frequencies, gains) > 1e9


def test_bandwidth_refuses_a_sweep_that_stops_short():
    frequencies, gains = _sweep(lambda f: 1 / (1 + 1j * f / 30e9))
    with pytest.raises(MeasureError):
        measure.bandwidth(frequencies, gains)
