"""napdb measurements"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar


class MeasureError(ValueError):
    """A figure that can't be measured from the data given."""


def db(ratio):
    ratio = np.asarray(ratio, dtype=float)
    if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
        raise MeasureError("a gain in dB needs positive, finite magnitudes")
    return 20 * np.log10(ratio)


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: the data holds a value that is not a finite number")


# Gain law

@dataclass
class LineFit:
    slope: float
    intercept: float
    residuals: np.ndarray

    @property
    def error(self):
        """Largest distance of a code from the line, in dB."""
        return float(np.max(np.abs(self.residuals)))


def fit_db_line(codes, gains_db):
    """Least-squares dB-linear line through the gain of each code."""
    codes = np.asarray(codes, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    _finite("line fit", codes, gains_db)
    if codes.shape != gains_db.shape or len(codes) < 3 or len(set(codes)) != len(codes):
        raise MeasureError("a line fit needs at least three distinct codes, each with one gain")
    slope, intercept = np.polyfit(codes, gains_db, 1)
    return LineFit(float(slope), float(intercept), gains_db - (slope * codes + intercept))


def _gain_of(codes, gains_db, code):
    codes = list(np.asarray(codes, dtype=float))
    if codes.count(code) != 1:
        raise MeasureError(f"code {code:g} must appear exactly once")
    return float(np.asarray(gains_db, dtype=float)[codes.index(code)])


def span_db(codes, gains_db):
    """Gain at the highest code less gain at the lowest."""
    codes = np.asarray(codes, dtype=float)
    _finite("span", codes, gains_db)
    if len(codes) < 2:
        raise MeasureError("a span needs two codes")
    return _gain_of(codes, gains_db, codes.max()) - _gain_of(codes, gains_db, codes.min())


def msb_step_error(codes, gains_db):
    """The step from code 7 to code 8 less the fitted step per code."""
    fit = fit_db_line(codes, gains_db)
    return _gain_of(codes, gains_db, 8) - _gain_of(codes, gains_db, 7) - fit.slope


def law_db(codes, n_in, k):
    """Ideal array gain (c + N_in) / (15 - c + K) in dB."""
    codes = np.asarray(codes, dtype=float)
    return db((codes + n_in) / (15 - codes + k))


def fit_load(codes, gains_db, n_in, lowest=0.5, highest=40.0):
    """N_load + k of the ideal law, fitted in dB with a free overall scale.

    The scale takes up the shunt resistors' loss and the source divider, so
    only the shape of the law sets K.
    """
    codes = np.asarray(codes, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    _finite("load fit", codes, gains_db)
    if len(codes) < 3:
        raise MeasureError("a load fit needs at least three codes")

    def misfit(k):
        residual = gains_db - law_db(codes, n_in, k)
        return float(np.sum((residual - residual.mean()) ** 2))

    best = minimize_scalar(misfit, bounds=(lowest, highest), method="bounded", options={"xatol": 1e-6})
    if not best.success or min(best.x - lowest, highest - best.x) < 1e-3:
        raise MeasureError(f"the fitted N_load + k lies at the edge of {lowest:g} to {highest:g}")
    return float(best.x)


# Tones

def _window(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    _finite("window", time, signal)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError("time and signal must be one-dimensional and of one length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase from sample to sample")
    tolerance = 1e-6 * (stop - start)
    if stop <= start or time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise MeasureError(f"the data ({time[0]:.4g} to {time[-1]:.4g} s) does not cover {start:.4g} to {stop:.4g} s")
    inside = (time >= start - tolerance) & (time <= stop + tolerance)
    return time[inside], signal[inside]


def _weights(time):
    """Trapezoid weights, so that uneven simulator steps count by the time they cover."""
    step = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += step / 2
    weights[1:] += step / 2
    return weights


def _whole_cycles(frequency, start, stop):
    cycles = (stop - start) * frequency
    if cycles < 0.999 or abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1):
        raise MeasureError(f"{start:.6g} to {stop:.6g} s is not a whole number of cycles at {frequency:.6g} Hz")


def _fit_tones(time, signal, frequencies, start, points_per_cycle=6):
    """Amplitudes of the given tones (and a constant), by weighted least squares."""
    if len(time) < points_per_cycle * (time[-1] - time[0]) * max(frequencies):
        raise MeasureError(f"{len(time)} samples are too few to resolve {max(frequencies):.4g} Hz")
    phase = 2 * np.pi * np.outer(time - start, frequencies)
    basis = np.hstack([np.ones((len(time), 1)), np.cos(phase), np.sin(phase)])
    weighted = basis * _weights(time)[:, None]

    # Over whole cycles the columns are nearly orthogonal, so the normal equations are safe.
    gram = weighted.T @ basis
    if np.linalg.cond(gram) > 1e6:
        raise MeasureError("the samples can't separate the tones")
    solution = np.linalg.solve(gram, weighted.T @ signal)
    count = len(frequencies)
    return np.hypot(solution[1:1 + count], solution[1 + count:])


def tone_amplitude(time, signal, frequency, start, stop):
    """Peak amplitude of a tone of known frequency over whole cycles from start to stop."""
    _whole_cycles(frequency, start, stop)
    time, signal = _window(time, signal, start, stop)
    return float(_fit_tones(time, signal, [frequency], start)[0])


def coherent_spectrum(time, signal, start, stop, highest):
    """Peak amplitude in every bin of 1 / (stop - start), up to highest.

    The record must hold whole cycles of every bin. The samples may be uneven:
    the bins are fitted together, which for even samples is the DFT.
    """
    resolution = 1 / (stop - start)
    count = int(np.floor(highest / resolution + 1e-9))
    if count < 1:
        raise MeasureError("the highest bin lies below the resolution")
    time, signal = _window(time, signal, start, stop)
    frequencies = resolution * np.arange(1, count + 1)
    return frequencies, _fit_tones(time, signal, frequencies, start)


def bin_amplitude(frequencies, amplitudes, frequency):
    frequencies = np.asarray(frequencies, dtype=float)
    nearest = int(np.argmin(np.abs(frequencies - frequency)))
    spacing = frequencies[1] - frequencies[0] if len(frequencies) > 1 else frequencies[0]
    if abs(frequencies[nearest] - frequency) > 1e-6 * spacing:
        raise MeasureError(f"{frequency:.6g} Hz does not fall on a bin of the spectrum")
    return float(np.asarray(amplitudes, dtype=float)[nearest])


def im3_dbc(frequencies, amplitudes, low, high):
    """Worse of the two third-order products, each against its neighbouring tone.

    The lower product (2 low - high) is taken against the tone at low and the
    upper one (2 high - low) against the tone at high.
    """
    if not 0 < low < high:
        raise MeasureError("the tones must be given lower first, both above zero")
    tone_low = bin_amplitude(frequencies, amplitudes, low)
    tone_high = bin_amplitude(frequencies, amplitudes, high)
    lower = bin_amplitude(frequencies, amplitudes, 2 * low - high)
    upper = bin_amplitude(frequencies, amplitudes, 2 * high - low)
    if min(tone_low, tone_high) <= 0:
        raise MeasureError("a tone is missing from the spectrum")
    if min(lower, upper) <= 0:
        raise MeasureError("a product is exactly zero, so the spectrum is not a simulation's")
    return max(float(db(lower / tone_low)), float(db(upper / tone_high)))


# Envelopes and settling

def envelope(time, signal, frequency, start, stop, step):
    """Tone amplitude over a sliding window of one cycle, placed at the window's centre."""
    period = 1 / frequency
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    _finite("envelope", time, signal)
    if time.shape != signal.shape or np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase from sample to sample, with one value each")
    first, last = max(start, time[0]), min(stop, time[-1])
    centres = np.arange(first + period / 2, last - period / 2 + step / 2, step)
    if len(centres) < 2:
        raise MeasureError("the record is too short for an envelope")
    amplitudes = np.empty(len(centres))
    for index, centre in enumerate(centres):
        # take the samples inside one cycle, with both ends interpolated
        low, high = centre - period / 2, centre + period / 2
        inside = (time > low) & (time < high)
        piece_time = np.concatenate([[low], time[inside], [high]])
        piece = np.interp(piece_time, time, signal)
        amplitudes[index] = _fit_tones(piece_time, piece, [frequency], low)[0]
    return centres, amplitudes


def settling_time(times, values_db, start, final_span, band=0.2):
    """Time from start until values_db stays within +/-band of its mean over the last final_span.

    The result is negative where the values were already settled before start.
    """
    times = np.asarray(times, dtype=float)
    values_db = np.asarray(values_db, dtype=float)
    _finite("settling", times, values_db)
    final = times >= times[-1] - final_span
    if final.sum() < 2 or times[0] >= times[-1] - final_span:
        raise MeasureError("the record is too short for its final window")
    level = values_db[final].mean()
    outside = np.abs(values_db - level) > band
    if outside[final].any():
        raise MeasureError(f"the value moves more than {band:g} dB within its final window, so it had not settled")
    if not outside.any():
        raise MeasureError(f"the value never left its final {band:g} dB band, so no settling was seen")
    last = int(np.flatnonzero(outside)[-1])

    # place the exit from the band between the last outside point and the next
    distance = np.abs(values_db[last:last + 2] - level)
    share = (distance[0] - band) / (distance[0] - distance[1])
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


def window_mean(time, values, start, stop):
    """Time average of values from start to stop."""
    time, values = _window(time, values, start, stop)
    if len(time) < 2:
        raise MeasureError("a mean needs two samples")
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def crossing(time, signal, level, rising=True, after=None):
    """First time the signal passes level in the given direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    _finite("crossing", time, signal)
    side = signal > level if rising else signal < level
    found = np.flatnonzero(~side[:-1] & side[1:])
    if after is not None:
        found = found[time[found + 1] > after]
    if not len(found):
        raise MeasureError(f"the signal never {'rises' if rising else 'falls'} through {level:.4g}")
    index = int(found[0])
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


# Frequency response

def gain_at(frequencies, gains_db, frequency):
    """Gain at one frequency, interpolated on a log axis."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    _finite("sweep", frequencies, gains_db)
    if np.any(np.diff(frequencies) <= 0) or np.any(frequencies <= 0):
        raise MeasureError("the sweep's frequencies must be positive and increasing")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"the sweep does not reach {frequency:.4g} Hz")
    return float(np.interp(np.log(frequency), np.log(frequencies), gains_db))


def bandwidth(frequencies, gains_db, reference=20e6, drop=3.0):
    """First frequency above the reference where the gain falls drop dB below the gain there."""
    level = gain_at(frequencies, gains_db, reference) - drop
    frequencies = np.asarray(frequencies, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    above = np.flatnonzero((frequencies > reference) & (gains_db < level))
    if not len(above):
        raise MeasureError(f"the gain never falls {drop:g} dB below its value at {reference:.4g} Hz within the sweep")
    index = int(above[0])
    if frequencies[index - 1] < reference:
        raise MeasureError("the gain is already down at the reference frequency")
    share = (gains_db[index - 1] - level) / (gains_db[index - 1] - gains_db[index])
    span = np.log(frequencies[index]) - np.log(frequencies[index - 1])
    return float(np.exp(np.log(frequencies[index - 1]) + share * span))


def peaking(frequencies, gains_db, reference=20e6):
    """Highest gain anywhere in the sweep less the gain at the reference frequency."""
    at_reference = gain_at(frequencies, gains_db, reference)
    return float(max(np.max(gains_db), at_reference) - at_reference)
