"""napdb bench figures"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from napdb import measure
from napdb.measure import MeasureError, db

CODES = tuple(range(16))
EDGE_CODES = (0, 15)
REFERENCE_HZ = 20e6
BAND_DB = 0.2
FINAL_S = 200e-9
ENVELOPE_STEP_S = 1e-9

# An output tone below this share of the source's is taken as no signal at all.
LEAST_GAIN = 0.01

# two tones
TWOTONE_HZ = (19e6, 21e6)
TWOTONE_HIGHEST_HZ = 160e6
TWOTONE_HIGHEST_SHARE = 8
TWOTONE_PIN_V = 15e-3
TWOTONE_PIN_TOLERANCE = 0.03

# single tone
TONE_HZ = 20e6
TONE_CYCLES = 10
TONE_HARMONICS = 5

# noise, wake-up and start-up
NOISE_HZ = 10e6
WAKE_HZ = 50e6
OFF_WINDOW_S = 1e-6
HOLD_WINDOW_S = 100e-9
STARTUP_HZ = 50e6
STARTUP_SUPPLY_SHARE = 0.9
ISOLATION_WINDOW_S = 500e-9
BIAS_BAND = 0.01
BIAS_SMOOTHING_S = 20e-9

# re-wake after short off times, in the order of the deck
REWAKE_OFF_S = (20e-9, 45e-9, 70e-9, 150e-9)
REWAKE_OFF_TOLERANCE_S = 1e-9

# The off windows end this long before en crosses half supply, so that the
# enable buffer's first charge is not counted as leakage.
OFF_GUARD_S = 2e-9

# code ramp
FUNCTION_HZ = 20e6
FUNCTION_SLOT_S = 250e-9
FUNCTION_SETTLE_S = 150e-9


# Files written by the decks

def read_table(path, columns, least_rows=1):
    """Columns of a wrdata file with vector names, as {name: array}.

    Header lines repeated by appended writes are skipped. Anything else that
    is not a row of finite numbers under the header fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, words) for number, words in enumerate(lines, 1) if words]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0][1]
    if len(set(header)) != len(header) or any(_is_number(word) for word in header):
        raise MeasureError(f"{path} line 1: expected distinct vector names, found {' '.join(header)[:80]!r}")
    absent = [name for name in columns if name not in header]
    if absent:
        raise MeasureError(f"{path} has no column {', '.join(absent)}")
    rows = []
    for number, words in lines[1:]:
        if words == header:
            continue
        if len(words) != len(header):
            raise MeasureError(f"{path} line {number}: {len(words)} fields under {len(header)} names")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a row of numbers: {' '.join(words)[:80]!r}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path} line {number}: holds a value that is not finite")
        rows.append(row)
    if len(rows) < least_rows:
        raise MeasureError(f"{path} has {len(rows)} rows of data, fewer than the {least_rows} needed")
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in columns}


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _check_time(path, time):
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase from row to row")


def _tables(folder, stem, codes, columns, least_rows):
    found = {}
    for code in codes:
        path = Path(folder) / f"{stem}_c{code}.dat"
        found[code] = read_table(path, columns, least_rows)
        _check_time(path, found[code]["time"])
    return found


# Worst of two codes

def worst(values):
    """The highest value of {code: value}."""
    if not values:
        raise MeasureError("no code gave a value")
    return max(values.values())


def largest_magnitude(values):
    """The value of {code: value} furthest from zero, with its sign."""
    if not values:
        raise MeasureError("no code gave a value")
    return max(values.values(), key=abs)


# Benches

def gain_figures(table, n_in=None):
    """Law error, span and MSB step from the source, gain per code, and the span at the pins."""
    codes = table["code"]
    if not np.array_equal(codes, np.array(CODES, dtype=float)):
        raise MeasureError(f"the gain table must hold codes 0 to 15 once each, in order; it holds {codes.tolist()}")
    if np.any(np.abs(table["frequency"] / REFERENCE_HZ - 1) > 1e-6):
        raise MeasureError(f"the gain table is not at {REFERENCE_HZ:.4g} Hz")
    emf_db = db(table["gain_emf"])
    pin_db = db(table["gain_pin"])
    fit = measure.fit_db_line(codes, emf_db)
    figures = {
        "err_db": fit.error,
        "span_db": measure.span_db(codes, emf_db),
        "msb_step_err_db": measure.msb_step_error(codes, emf_db),
    }
    figures |= {f"c{int(code):02d}_db": float(gain) for code, gain in zip(codes, emf_db)}
    figures["pin_span_db"] = measure.span_db(codes, pin_db)
    if n_in is not None:
        figures["nk_fit"] = measure.fit_load(codes, pin_db, n_in)
    return figures


def ac_figures(tables, loaded=None):
    """Bandwidth at codes 15 and 0, and the worse peaking of the two.

    loaded is code 15 again with 2 pF on each source leg, for its bandwidth alone.
    """
    bandwidths, peaks = {}, {}
    for code, table in tables.items():
        if np.any(np.diff(table["frequency"]) <= 0):
            raise MeasureError(f"the sweep of code {code} does not rise in frequency")
        gains_db = db(table["gain"])
        bandwidths[code] = measure.bandwidth(table["frequency"], gains_db, REFERENCE_HZ)
        peaks[code] = measure.peaking(table["frequency"], gains_db, REFERENCE_HZ)
    figures = {"bw_mhz": bandwidths[15] / 1e6, "peak_db": worst(peaks), "bw0_mhz": bandwidths[0] / 1e6}
    if loaded is not None:
        if np.any(np.diff(loaded["frequency"]) <= 0):
            raise MeasureError("the sweep with source capacitance does not rise in frequency")
        figures["bw_2pf_mhz"] = measure.bandwidth(loaded["frequency"], db(loaded["gain"]), REFERENCE_HZ) / 1e6
    return figures


def twotone_figures(table, pin_v=TWOTONE_PIN_V, tones_hz=TWOTONE_HZ):
    """IM3 over the last two periods of the tone spacing, and the mean tone at the pins in mV."""
    low, high = tones_hz
    time = table["time"]
    stop = time[-1]
    start = stop - 2 / (high - low)
    highest = min(TWOTONE_HIGHEST_HZ, TWOTONE_HIGHEST_SHARE * high)
    frequencies, output = measure.coherent_spectrum(time, table["out"], start, stop, highest)
    frequencies, pins = measure.coherent_spectrum(time, table["pin"], start, stop, highest)
    tones = [measure.bin_amplitude(frequencies, pins, frequency) for frequency in tones_hz]
    for frequency, tone in zip(tones_hz, tones):
        if abs(tone / pin_v - 1) > TWOTONE_PIN_TOLERANCE:
            raise MeasureError(f"the tone at {frequency / 1e6:g} MHz is {tone * 1e3:.3f} mV at the pins, "
                               f"not {pin_v * 1e3:g} mV")
    outputs = [measure.bin_amplitude(frequencies, output, frequency) for frequency in tones_hz]
    for frequency, tone in zip(tones_hz, outputs):
        if tone < LEAST_GAIN * pin_v:
            raise MeasureError(f"the output carries no tone at {frequency / 1e6:g} MHz")
    return {"im3_dbc": measure.im3_dbc(frequencies, output, *tones_hz), "vin_mv": float(np.mean(tones)) * 1e3,
            "vout_mv": float(np.mean(outputs)) * 1e3}


def tone_figures(table, frequency=TONE_HZ):
    """Gain from the source EMF in dB and the tone at the output and at the pins in mV, over the last cycles."""
    time = table["time"]
    stop = time[-1]
    start = stop - TONE_CYCLES / frequency
    found = {}
    for name in ("out", "pin", "emf"):
        frequencies, amplitudes = measure.coherent_spectrum(time, table[name], start, stop, TONE_HARMONICS * frequency)
        found[name] = measure.bin_amplitude(frequencies, amplitudes, frequency)
    if found["emf"] <= 0 or found["out"] < LEAST_GAIN * found["emf"]:
        raise MeasureError(f"the output carries no tone at {frequency / 1e6:g} MHz")
    return {"gain_db": float(db(found["out"] / found["emf"])), "vout_mv": found["out"] * 1e3, "vin_mv": found["pin"] * 1e3}


def noise_figures(noise, gain):
    """Output noise over the gain from the source, in nV/rtHz."""
    for table in (noise, gain):
        if len(table["frequency"]) != 1 or abs(table["frequency"][0] / NOISE_HZ - 1) > 1e-6:
            raise MeasureError(f"the noise bench must hold one point at {NOISE_HZ:.4g} Hz")
    if gain["gain"][0] <= 0 or noise["onoise_spectrum"][0] <= 0:
        raise MeasureError("the gain or the output noise is not positive")
    density = noise["onoise_spectrum"][0] / gain["gain"][0]

    # ngspice refers its own input noise to the same source, so the two must agree
    if abs(density / noise["inoise_spectrum"][0] - 1) > 0.01:
        raise MeasureError(f"output noise over gain ({density:.4g}) and ngspice's input noise "
                           f"({noise['inoise_spectrum'][0]:.4g}) differ by more than 1 %")
    return {"en_nv": density * 1e9}


def _gain_envelope(time, table, frequency, start, stop=None):
    """Gain from the source in dB over a sliding cycle, with the window centres."""
    if stop is None:
        stop = time[-1]
    cycles = math.floor(FINAL_S * frequency + 1e-9)
    source = measure.tone_amplitude(time, table["emf"], frequency, stop - cycles / frequency, stop)
    if source <= 0:
        raise MeasureError("the source carries no tone")
    centres, amplitudes = measure.envelope(time, table["out"], frequency, start, stop, ENVELOPE_STEP_S)
    final = amplitudes[centres >= centres[-1] - FINAL_S]
    if final.mean() < LEAST_GAIN * source:
        raise MeasureError(f"the output carries no tone at the end of the run (gain {final.mean() / source:.3g})")
    return centres, db(np.maximum(amplitudes, 1e-30) / source)


def off_isolation_db(time, table, frequency, stop):
    """Output tone over source tone in dB, over the whole cycles that end at stop."""
    cycles = math.floor(ISOLATION_WINDOW_S * frequency + 1e-9)
    start = stop - cycles / frequency
    source = measure.tone_amplitude(time, table["emf"], frequency, start, stop)
    if source <= 0:
        raise MeasureError("the source carries no tone while powered down")
    output = measure.tone_amplitude(time, table["out"], frequency, start, stop)

    # a simulated output is never exactly silent, so zero means the column is not the output's
    if output <= 0:
        raise MeasureError("the output is exactly zero while powered down")
    return float(db(output / source))


def bias_settling_time(time, current, start):
    """Time from start until the supply current, averaged over one signal cycle, stays within 1 %."""
    grid = np.arange(time[0], time[-1], ENVELOPE_STEP_S / 2)
    if len(grid) < 2:
        raise MeasureError("the record is too short for the supply current")
    smooth = np.interp(grid, time, current)
    span = int(round(BIAS_SMOOTHING_S / (grid[1] - grid[0])))
    if len(grid) <= 2 * span:
        raise MeasureError("the record is too short to average the supply current")
    total = np.concatenate([[0.0], np.cumsum(smooth)])
    centres = grid[span // 2:len(grid) - span + span // 2 + 1]
    average = (total[span:] - total[:-span]) / span
    final = average[centres >= centres[-1] - FINAL_S]
    level = final.mean()
    if level <= 0:
        raise MeasureError("the settled supply current is not positive")
    return measure.settling_time(centres, 100 * average / level, start, FINAL_S, 100 * BIAS_BAND)


def wake_figures(tables):
    """Worst code's wake-up from en at half supply, off current, active power, held common mode,
    isolation while powered down and the time the supply current takes to settle.

    The active power counts the bench reference's supply too.
    """
    times, off, power, hold, isolation, bias = {}, {}, {}, {}, {}, {}
    for code, table in tables.items():
        time = table["time"]
        supply = table["supply"][-1]
        rise = measure.crossing(time, table["en_pin"] / supply, 0.5, rising=True)
        stop = time[-1]
        off_end = rise - OFF_GUARD_S
        off[code] = measure.window_mean(time, table["i_supply"], off_end - OFF_WINDOW_S, off_end) * 1e6
        power[code] = measure.window_mean(time, table["p_total"], stop - FINAL_S, stop) * 1e3
        before = measure.window_mean(time, table["cm_in"], off_end - HOLD_WINDOW_S, off_end)
        settled = measure.window_mean(time, table["cm_in"], stop - FINAL_S, stop)
        hold[code] = (before - settled) * 1e3
        isolation[code] = off_isolation_db(time, table, WAKE_HZ, off_end)
        bias[code] = bias_settling_time(time, table["i_supply"], rise) * 1e9
        centres, gains_db = _gain_envelope(time, table, WAKE_HZ, rise - HOLD_WINDOW_S)
        times[code] = measure.settling_time(centres, gains_db, rise, FINAL_S, BAND_DB) * 1e9
    return {"t_ns": worst(times), "off_ua": worst(off), "on_mw": worst(power), "vcm_off_mv": largest_magnitude(hold),
            "off_iso_db": worst(isolation), "bias_ns": worst(bias)}


def rewake_figures(tables):
    """Worst wake-up over codes and off times, and the worse code at each off time.

    Each wake is counted from en rising through half supply, and settles to the
    gain over the last 200 ns before en falls again (or the record ends).
    """
    times = {off: {} for off in REWAKE_OFF_S}
    for code, table in tables.items():
        time = table["time"]
        level = table["en_pin"] / table["supply"][-1]
        falls = _edges(time, level, rising=False)
        rises = _edges(time, level, rising=True)
        if len(falls) != len(REWAKE_OFF_S) or len(rises) != len(REWAKE_OFF_S):
            raise MeasureError(f"code {code}: en falls {len(falls)} and rises {len(rises)} times, "
                               f"not {len(REWAKE_OFF_S)} each")
        ends = falls[1:] + [time[-1] + OFF_GUARD_S]
        for off, fall, rise, end in zip(REWAKE_OFF_S, falls, rises, ends):
            if abs(rise - fall - off) > REWAKE_OFF_TOLERANCE_S:
                raise MeasureError(f"code {code}: en is low for {(rise - fall) * 1e9:.3g} ns where "
                                   f"{off * 1e9:.3g} ns is expected")
            centres, gains_db = _gain_envelope(time, table, WAKE_HZ, fall - HOLD_WINDOW_S, end - OFF_GUARD_S)
            times[off][code] = measure.settling_time(centres, gains_db, rise, FINAL_S, BAND_DB) * 1e9
    figures = {f"t{round(off * 1e9)}_ns": worst(values) for off, values in times.items()}
    return {"t_ns": max(figures.values())} | figures


def _edges(time, level, rising):
    """Every time the enable passes half supply in one direction."""
    side = level > 0.5
    found = np.flatnonzero(side[:-1] != side[1:])
    found = [index for index in found if side[index + 1] == rising]
    return [float(time[i] + (0.5 - level[i]) / (level[i + 1] - level[i]) * (time[i + 1] - time[i])) for i in found]


def function_figures(table):
    """Span and law error of a code ramp, each code measured over the settled end of its slot."""
    time = table["time"]
    supply = table["supply"][-1]
    gains = []
    for code in CODES:
        start = code * FUNCTION_SLOT_S + FUNCTION_SETTLE_S
        stop = (code + 1) * FUNCTION_SLOT_S
        inside = (time >= start) & (time <= stop)
        if not inside.any():
            raise MeasureError(f"no samples in the slot of code {code}")
        pins = sum((table[f"g{bit}"][inside] > supply / 2).astype(int) << bit for bit in range(4))
        seen = set(pins.tolist())
        if seen != {code}:
            raise MeasureError(f"the gain pins show codes {sorted(seen)} in the slot of code {code}")
        source = measure.tone_amplitude(time, table["emf"], FUNCTION_HZ, start, stop)
        output = measure.tone_amplitude(time, table["out"], FUNCTION_HZ, start, stop)
        if output < LEAST_GAIN * source:
            raise MeasureError(f"the output carries no tone at code {code}")
        gains.append(float(db(output / source)))
    fit = measure.fit_db_line(CODES, gains)
    return {"span_db": measure.span_db(CODES, gains), "err_db": fit.error}


def startup_figures(tables):
    """Worst code's settling from the supply at 90 %, negative where the gain settled before it."""
    times = {}
    for code, table in tables.items():
        time = table["time"]
        ready = measure.crossing(time, table["supply"], STARTUP_SUPPLY_SHARE * table["supply"][-1], rising=True)
        centres, gains_db = _gain_envelope(time, table, STARTUP_HZ, time[0])
        times[code] = measure.settling_time(centres, gains_db, ready, FINAL_S, BAND_DB) * 1e9
    return {"t_ns": worst(times)}


# Command

def tone_level_v(given_mv=None):
    """The two-tone level per tone in volts: given, or the deck's tone_mv as signoff passed it, or 15 mV."""
    text = given_mv if given_mv is not None else os.environ.get("SIGNOFF_TONE_MV")
    if text is None:
        return TWOTONE_PIN_V
    try:
        level = float(text) / 1e3
    except ValueError:
        raise MeasureError(f"tone level {text!r} is not a number of mV") from None
    if not (math.isfinite(level) and level > 0):
        raise MeasureError(f"tone level {text!r} mV is not positive")
    return level


def mhz_from(name, default_hz):
    """A frequency in Hz from signoff's $name in MHz, else default_hz."""
    text = os.environ.get(name)
    if text is None:
        return default_hz
    try:
        value = float(text) * 1e6
    except ValueError:
        raise MeasureError(f"{name} = {text!r} is not a number of MHz") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} = {text!r} is not a positive frequency")
    return value


def tone_frequencies_hz():
    """The two tones in Hz, as signoff passed the deck's low_mhz and high_mhz, else 19 and 21 MHz."""
    low = mhz_from("SIGNOFF_LOW_MHZ", TWOTONE_HZ[0])
    high = mhz_from("SIGNOFF_HIGH_MHZ", TWOTONE_HZ[1])
    if low >= high:
        raise MeasureError(f"the lower tone ({low / 1e6:g} MHz) must lie below the upper one ({high / 1e6:g} MHz)")
    return low, high


def figures(bench, folder, n_in=None, tone_mv=None):
    folder = Path(folder)
    if bench == "gain":
        return gain_figures(read_table(folder / "gain.dat", ["frequency", "code", "gain_emf", "gain_pin"], len(CODES)), n_in)
    if bench == "ac":
        tables = {code: read_table(folder / f"ac_c{code}.dat", ["frequency", "gain"], 10) for code in EDGE_CODES}
        return ac_figures(tables, read_table(folder / "ac_c15_2pf.dat", ["frequency", "gain"], 10))
    if bench == "twotone":
        table = read_table(folder / "twotone.dat", ["time", "out", "pin"], 100)
        _check_time(folder / "twotone.dat", table["time"])
        return twotone_figures(table, tone_level_v(tone_mv), tone_frequencies_hz())
    if bench == "tone":
        table = read_table(folder / "tone.dat", ["time", "out", "pin", "emf"], 100)
        _check_time(folder / "tone.dat", table["time"])
        return tone_figures(table, mhz_from("SIGNOFF_TONE_MHZ", TONE_HZ))
    if bench == "noise":
        noise = read_table(folder / "noise.dat", ["frequency", "onoise_spectrum", "inoise_spectrum"])
        return noise_figures(noise, read_table(folder / "noise_gain.dat", ["frequency", "gain"]))
    if bench == "wake":
        columns = ["time", "out", "emf", "cm_in", "en_pin", "supply", "i_supply", "p_total"]
        return wake_figures(_tables(folder, "wake", EDGE_CODES, columns, 100))
    if bench == "rewake":
        return rewake_figures(_tables(folder, "rewake", EDGE_CODES, ["time", "out", "emf", "en_pin", "supply"], 100))
    if bench == "function":
        columns = ["time", "out", "emf", "g0", "g1", "g2", "g3", "supply"]
        table = read_table(folder / "function.dat", columns, 100)
        _check_time(folder / "function.dat", table["time"])
        return function_figures(table)
    if bench == "startup":
        return startup_figures(_tables(folder, "startup", EDGE_CODES, ["time", "out", "emf", "supply"], 100))
    raise MeasureError(f"no bench named {bench}")


def run_folder(given):
    """The run folder: the one given, else $SIGNOFF_DIR."""
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("give --folder or set SIGNOFF_DIR")
    return folder


def report(program, compute, errors=(MeasureError,)):
    """Print the figures that compute() returns, or why there are none, and return the exit status."""
    try:
        found = compute()
        for name, value in found.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except errors as error:
        print(f"Error: {program}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.8g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m napdb.post", description="Print a bench's figures from the data that its deck wrote.")
    parser.add_argument("bench", choices=["gain", "ac", "twotone", "tone", "noise", "wake", "rewake", "function", "startup"])
    parser.add_argument("--folder", help="the run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--n-in", type=float, help="input-side null cells, to fit N_load + k (gain only)")
    parser.add_argument("--tone-mv", help="tone level per tone at the pins in mV (twotone only; default $SIGNOFF_TONE_MV, else 15)")
    args = parser.parse_args(argv)

    def compute():
        folder = run_folder(args.folder)
        if args.n_in is not None and args.bench != "gain":
            raise MeasureError("--n-in serves the gain bench alone")
        if args.tone_mv is not None and args.bench != "twotone":
            raise MeasureError("--tone-mv serves the twotone bench alone")
        return figures(args.bench, folder, args.n_in, args.tone_mv)

    return report(f"napdb.post {args.bench}", compute)


if __name__ == "__main__":
    sys.exit(main())
