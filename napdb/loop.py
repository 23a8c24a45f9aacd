"""napdb gain loop figures"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from napdb import measure, post
from napdb.measure import MeasureError

UPDATE_S = 400e-9
BITS = ("bit0", "bit1", "bit2", "bit3")
FLAGS = ("settled_flag", "over_flag", "under_flag")

# A logic level is taken as known below 10 % and above 90 % of the supply.
LOW_SHARE = 0.1
HIGH_SHARE = 0.9

# The bridges' edges take 200 ps, so a level between the two for longer is an
# unknown from the logic.
LONGEST_EDGE_S = 1e-9

# After settled rises the record must show two whole updates, so that a step
# would be seen, and one period of the 2 MHz two-tone envelope for the peak.
WATCH_S = 2 * UPDATE_S
PEAK_WINDOW_S = 500e-9

# A sine's envelope is steady, so one update's end after settled rose shows a
# step as well. The shorter record keeps the stepped sine within its CPU budget.
SINE_WATCH_S = UPDATE_S + 100e-9

# After the enable rises the logic waits two updates, so a step caused by the
# wake-up ends the third at the earliest and must be inside the record.
WAKE_WATCH_S = 4 * UPDATE_S
WAKE_HZ = 50e6


# Logic levels

def _known(values, supply):
    """0 or 1 where a level is known, -1 between the two."""
    levels = np.full(len(values), -1)
    levels[values < LOW_SHARE * supply] = 0
    levels[values > HIGH_SHARE * supply] = 1
    return levels


def _check_edges(time, known, name):
    """Fail where a signal stays between the two levels longer than an edge."""
    unknown = known < 0
    if unknown[-1]:
        raise MeasureError(f"{name} ends between its two levels")
    starts = np.flatnonzero(unknown & ~np.concatenate([[False], unknown[:-1]]))
    for start in starts:
        stop = start + int(np.argmin(unknown[start:]))
        before = time[start - 1] if start else time[0]
        if time[stop] - before > LONGEST_EDGE_S:
            raise MeasureError(f"{name} sits between its two levels from {before * 1e9:.4g} to {time[stop] * 1e9:.4g} ns")


def code_track(table):
    """Times and gain codes of the samples where all four bits are known."""
    time, supply = table["time"], table["supply"]
    bits = [_known(table[name], supply) for name in BITS]
    for name, known in zip(BITS, bits):
        _check_edges(time, known, name)
    clean = np.all([known >= 0 for known in bits], axis=0)
    codes = sum(known[clean] << weight for weight, known in enumerate(bits))
    return time[clean], codes


def code_at(times, codes, moment):
    """The code of the last known sample at or before moment."""
    before = np.flatnonzero(times <= moment)
    if not len(before):
        raise MeasureError(f"no known code before {moment * 1e9:.4g} ns")
    return int(codes[before[-1]])


def code_changes(times, codes, start, stop=math.inf):
    """How often the code changes between start and stop."""
    inside = (times > start) & (times <= stop)
    if not inside.any():
        return 0
    first = np.flatnonzero(inside)[0]
    window = codes[max(first - 1, 0):np.flatnonzero(inside)[-1] + 1]
    return int(np.count_nonzero(np.diff(window)))


def flag_level(table, name):
    """A flag's final level as 0 or 1."""
    known = _known(table[name], table["supply"])
    _check_edges(table["time"], known, name)
    return int(known[-1])


def edges(table, name, rising, after=-math.inf):
    """Times at which a signal passes half supply in one direction after a moment."""
    time = table["time"]
    level = table[name] / table["supply"]
    side = level > 0.5
    found = np.flatnonzero(side[:-1] != side[1:])
    found = [index for index in found if side[index + 1] == rising]
    times = [float(time[i] + (0.5 - level[i]) / (level[i + 1] - level[i]) * (time[i + 1] - time[i])) for i in found]
    return [moment for moment in times if moment > after]


def _first(moments, what):
    if not moments:
        raise MeasureError(f"{what} is not in the record")
    return moments[0]


def _release(table):
    return _first(edges(table, "reset", rising=True), "the reset release")


def _watched(table, moment, span, what):
    if table["time"][-1] - moment < span - 1e-12:
        raise MeasureError(f"the record ends {(table['time'][-1] - moment) * 1e9:.4g} ns after {what}, "
                           f"short of the {span * 1e9:.4g} ns needed")


def peak_mv(table, start):
    """Largest differential output in mV from start to the end of the record."""
    time = table["time"]
    _watched(table, start, PEAK_WINDOW_S, "settled rose")
    return float(np.max(np.abs(table["out"][time >= start]))) * 1e3


# Benches

def loop_figures(table):
    """Settling from reset, steps after settled rose, the settled output peak, the final code and flags."""
    times, codes = code_track(table)
    release = _release(table)
    settled = _first(edges(table, "settled_flag", rising=True, after=release), "settled rising after the reset release")
    _watched(table, settled, WATCH_S, "settled rose")
    return {
        "settle_updates": (settled - release) / UPDATE_S,
        "steps_after": code_changes(times, codes, settled),
        "peak_mv": peak_mv(table, settled),
        "code": code_at(times, codes, table["time"][-1]),
        "over": flag_level(table, "over_flag"),
        "under": flag_level(table, "under_flag"),
    }


def loop_sine_figures(table):
    """As the two-tone loop, with the input stepped down once the loop has settled, and the settling after the step."""
    times, codes = code_track(table)
    release = _release(table)
    level = table["level"]
    if not level[0] > level[-1] > 0:
        raise MeasureError("the source level does not step down")
    step = measure.crossing(table["time"], level, (level[0] + level[-1]) / 2, rising=False)
    settled = _first(edges(table, "settled_flag", rising=True, after=release), "settled rising after the reset release")
    if step - settled < SINE_WATCH_S:
        raise MeasureError(f"settled rose at {settled * 1e9:.4g} ns, less than {SINE_WATCH_S * 1e9:.4g} ns "
                           f"before the input step at {step * 1e9:.4g} ns")
    dropped = _first(edges(table, "settled_flag", rising=False, after=step), "settled falling after the input step")
    again = _first(edges(table, "settled_flag", rising=True, after=dropped), "settled rising again after the input step")
    _watched(table, again, SINE_WATCH_S, "settled rose again")
    return {
        "settle_updates": (settled - release) / UPDATE_S,
        "steps_after": code_changes(times, codes, settled, step) + code_changes(times, codes, again),
        "peak_mv": peak_mv(table, again),
        "code": code_at(times, codes, table["time"][-1]),
        "over": flag_level(table, "over_flag"),
        "under": flag_level(table, "under_flag"),
        "step_settle_updates": (again - step) / UPDATE_S,
        "code_before": code_at(times, codes, step),
    }


def loop_wake_figures(table, frequency=WAKE_HZ):
    """Code kept over a power-down, wake-up time of the gain, and steps after settled first rose."""
    times, codes = code_track(table)
    release = _release(table)
    settled = _first(edges(table, "settled_flag", rising=True, after=release), "settled rising after the reset release")
    fall = _first(edges(table, "en_pin", rising=False, after=release), "the enable falling")
    rise = _first(edges(table, "en_pin", rising=True, after=fall), "the enable rising again")
    if settled > fall:
        raise MeasureError(f"settled rose at {settled * 1e9:.4g} ns, after the enable fell at {fall * 1e9:.4g} ns")
    _watched(table, rise, WAKE_WATCH_S, "the enable rose")
    before = code_at(times, codes, fall)
    after = code_at(times, codes, table["time"][-1])
    centres, gains_db = post._gain_envelope(table["time"], table, frequency, rise - post.HOLD_WINDOW_S)
    return {
        "code_change": abs(after - before),
        "t_ns": measure.settling_time(centres, gains_db, rise, post.FINAL_S, post.BAND_DB) * 1e9,
        "steps_after": code_changes(times, codes, settled),
        "code_before": before,
        "code": after,
    }


# Command

COLUMNS = ["time", "out", "reset", *BITS, *FLAGS, "supply"]


def read(folder, bench):
    extra = {"loop": [], "loop_sine": ["level"], "loop_wake": ["emf", "en_pin"]}[bench]
    path = Path(folder) / f"{bench}.dat"
    table = post.read_table(path, COLUMNS + extra, 100)
    post._check_time(path, table["time"])
    return table


def figures(bench, folder):
    table = read(folder, bench)
    if bench == "loop":
        return loop_figures(table)
    if bench == "loop_sine":
        return loop_sine_figures(table)
    return loop_wake_figures(table, post.mhz_from("SIGNOFF_TONE_MHZ", WAKE_HZ))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m napdb.loop", description="Print a loop bench's figures from the data that its deck wrote.")
    parser.add_argument("bench", choices=["loop", "loop_sine", "loop_wake"])
    parser.add_argument("--folder", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    return post.report(f"napdb.loop {args.bench}", lambda: figures(args.bench, post.run_folder(args.folder)))


if __name__ == "__main__":
    sys.exit(main())
