"""napdb level detector figures"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from napdb import measure
from napdb.measure import MeasureError, db
from napdb.post import read_table, report, run_folder

# threshold searches, in the order of the deck
SEARCHES = {1: "thr_hi_mv", 2: "thr_lo_mv", 3: "thr_hi_2t_mv", 4: "thr_lo_2t_mv"}
SEARCH_LOWEST_V = 45e-3
SEARCH_HIGHEST_V = 180e-3
SEARCH_RESOLUTION_DB = 0.05

# tones
SINE_HZ = 20e6
TWOTONE_HZ = (19e6, 21e6)
RIPPLE_HZ = 10e6

# records of the deck
CLOCK_PERIOD_S = 50e-9
FIRST_EDGE_S = 10e-9
RIPPLE_WINDOW_S = 200e-9
STEP_AT_S = 600e-9
STEP_BAND = 0.1
STEP_BEFORE_S = 150e-9
STEP_FINAL_S = 300e-9
POWER_START_S = 110e-9
OFF_START_S = 110e-9


# Threshold searches

def threshold_v(table, number):
    """The geometric mean of a search's last bracket, as EMF in volts.

    A bracket that still touches an end of the search range means that the
    threshold lies outside it, and a bracket wider than the resolution means
    that the search stopped early. Both fail.
    """
    numbers = np.unique(table["search"])
    if numbers.tolist() != [number]:
        raise MeasureError(f"search {number}: the file holds searches {numbers.tolist()}")
    lower, upper = np.unique(table["lower"]), np.unique(table["upper"])
    if len(lower) != 1 or len(upper) != 1:
        raise MeasureError(f"search {number}: the bracket is not one pair of values")
    lower, upper = float(lower[0]), float(upper[0])
    if not 0 < lower < upper:
        raise MeasureError(f"search {number}: the bracket {lower:g} to {upper:g} V is not a rising pair")
    if math.isclose(lower, SEARCH_LOWEST_V, rel_tol=1e-6) or math.isclose(upper, SEARCH_HIGHEST_V, rel_tol=1e-6):
        raise MeasureError(f"search {number}: the threshold lies outside {SEARCH_LOWEST_V * 1e3:g} to "
                           f"{SEARCH_HIGHEST_V * 1e3:g} mV")
    if db(upper / lower) > SEARCH_RESOLUTION_DB:
        raise MeasureError(f"search {number}: the bracket is {db(upper / lower):.3f} dB wide")
    return math.sqrt(lower * upper)


def pin_ratio(ac, frequency):
    """Peak differential amplitude at the pins over the EMF at one frequency."""
    _rising(ac["frequency"], "the AC sweep")
    return float(np.interp(frequency, ac["frequency"], ac["pin_gain"]))


def input_capacitance_f(ac, frequency=SINE_HZ):
    """Capacitance into one pin from its admittance, with the pins driven in antiphase."""
    _rising(ac["frequency"], "the AC sweep")
    current = ac["i_real"] + 1j * ac["i_imag"]
    voltage = ac["v_real"] + 1j * ac["v_imag"]
    if np.any(np.abs(voltage) == 0):
        raise MeasureError("the pin voltage is zero in the AC sweep")
    susceptance = (current / voltage).imag / (2 * np.pi * ac["frequency"])
    return float(np.interp(frequency, ac["frequency"], susceptance))


# Detector waveforms

def ripple_db(table, window=RIPPLE_WINDOW_S):
    """Peak-to-trough ripple of the detector's level over the last window, in dB.

    The level is the detector above its value at the start, where the source is zero.
    """
    time, level = table["time"], table["level"] - table["level"][0]
    _check_time(time, "the ripple record")
    part = level[time >= time[-1] - window]
    if len(part) < 10:
        raise MeasureError("the ripple record holds too few samples in its last window")
    if part.min() <= 0:
        raise MeasureError("the detector does not rise above its resting level in the ripple record")
    return db(part.max() / part.min())


def envelope(time, level, period):
    """The largest level in each whole period, and its time."""
    edges = np.arange(time[0], time[-1] + period / 2, period)
    times, tops = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = np.flatnonzero((time >= start) & (time < stop))
        if len(inside) < 2:
            raise MeasureError("the record is too coarse for its envelope")
        top = inside[np.argmax(level[inside])]
        times.append(time[top])
        tops.append(level[top])
    return np.array(times), np.array(tops)


def step_settling_s(table, step_at=STEP_AT_S, period=1 / (2 * SINE_HZ)):
    """Time from the step until the detector's envelope stays within 10 % of the step of its final level."""
    time = table["time"]
    _check_time(time, "the step record")
    ends, tops = envelope(time, table["level"], period)
    before = tops[(ends > step_at - STEP_BEFORE_S) & (ends <= step_at)]
    final = tops[ends >= ends[-1] - STEP_FINAL_S]
    if len(before) < 2 or len(final) < 2:
        raise MeasureError("the step record is too short around the step")
    step = before.mean() - final.mean()
    if step <= 0:
        raise MeasureError("the detector did not fall after the step down")
    after = ends > step_at
    return measure.settling_time(ends[after], tops[after], step_at, STEP_FINAL_S, STEP_BAND * step)


def mean_over_clocks(table, column, start):
    """Mean of a column over the whole clock periods from start to the end of the record."""
    time = table["time"]
    _check_time(time, "the supply record")
    periods = math.floor((time[-1] - start) / CLOCK_PERIOD_S + 1e-6)
    if periods < 1:
        raise MeasureError("the supply record holds no whole clock period")
    return measure.window_mean(time, table[column], start, start + periods * CLOCK_PERIOD_S)


def _check_time(time, what):
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what}: time does not increase from row to row")


def _rising(frequency, what):
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what} does not rise in frequency")


# Benches

def detector_figures(folder):
    folder = Path(folder)
    ac = read_table(folder / "ac.dat", ["frequency", "pin_gain", "i_real", "i_imag", "v_real", "v_imag"], 10)
    sine_ratio = pin_ratio(ac, SINE_HZ)
    twotone_ratio = np.mean([pin_ratio(ac, frequency) for frequency in TWOTONE_HZ])
    figures = {}
    for number, name in SEARCHES.items():
        search = read_table(folder / f"search_{number}.dat", ["search", "lower", "upper"])
        ratio = sine_ratio if number <= 2 else twotone_ratio
        figures[name] = threshold_v(search, number) * ratio * 1e3
    figures["window_db"] = db(figures["thr_hi_mv"] / figures["thr_lo_mv"])
    figures["centre_mv"] = math.sqrt(figures["thr_hi_mv"] * figures["thr_lo_mv"])
    figures["ripple_db"] = ripple_db(read_table(folder / "ripple.dat", ["time", "level"], 100))
    step = read_table(folder / "step.dat", ["time", "level", "i_supply", "supply"], 100)
    figures["step_ns"] = step_settling_s(step) * 1e9
    figures["cin_ff"] = input_capacitance_f(ac) * 1e15
    step["power"] = step["i_supply"] * step["supply"]
    figures["power_mw"] = mean_over_clocks(step, "power", POWER_START_S) * 1e3
    off = read_table(folder / "off.dat", ["time", "i_supply", "supply", "hi_pin", "lo_pin"], 100)
    figures["off_ua"] = mean_over_clocks(off, "i_supply", OFF_START_S) * 1e6
    figures["off_pins_v"] = float(max(off["hi_pin"][off["time"] >= OFF_START_S].max(),
                                      off["lo_pin"][off["time"] >= OFF_START_S].max()))
    return figures


def bandwidth_figures(folder):
    """Bandwidth at code 15 from the EMF, without and with the detector on the outputs."""
    table = read_table(Path(folder) / "bw.dat", ["frequency", "gain", "gain_rssi"], 10)
    _rising(table["frequency"], "the sweep")
    return {
        "bw_mhz": measure.bandwidth(table["frequency"], db(table["gain"])) / 1e6,
        "bw_rssi_mhz": measure.bandwidth(table["frequency"], db(table["gain_rssi"])) / 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m napdb.rssi", description="Print the level detector's figures from the data that its deck wrote.")
    parser.add_argument("--bandwidth", action="store_true", help="the amplifier's bandwidth with and without the detector (bench rssi_bw)")
    parser.add_argument("--folder", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    compute = bandwidth_figures if args.bandwidth else detector_figures
    return report("napdb.rssi", lambda: compute(run_folder(args.folder)))


if __name__ == "__main__":
    sys.exit(main())
