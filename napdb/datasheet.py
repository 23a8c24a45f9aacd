"""napdb datasheet"""

import argparse
import csv
import json
import math
import re
import string
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from napdb import measure, post
from napdb.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/napdb.limits.toml", "signoff/napdb.toml")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CODES = post.CODES

SCRIPT = "napdb/datasheet.py"
RUN_COMMAND = "signoff run signoff/napdb.toml"
MODEL_COMMAND = "make model"
MODEL_MADE_BY = "napdb/studies.py (make model)"
SWING_COMMAND = "make swing"
SWING_MADE_BY = "napdb/swing.py (make swing)"
TEMPLATE = Path(__file__).with_name("datasheet_template.md")

# The model's bandwidth is listed as a miss beyond this share off the ac bench's.
BANDWIDTH_AGREEMENT = 0.10
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# plots
DPI = 80
FIGURE_SIZE = (7.0, 3.9)
LARGEST_PNG = 300_000
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
WAKE_VIEW_NS = (-30.0, 250.0)
OFF_VIEW_S = 100e-9

FIT_KEYS = ("gm_us", "gds_us", "rf_kohm", "x", "k_gds", "gload_us", "bload_ff", "cdrain_ff", "cgate_ff", "cfb_ff",
            "gm2_ma_v3", "vcm_v", "sigma_pct")
SUMMARY_KEYS = ("model_span_db", "model_err_db", "model_bw_mhz", "model_en_nv", "model_im3_dbc")
MISMATCH_KEYS = ("cell_samples", "sigma_pct", "samples", "seed", "step_sigma_db", "err_db_mean", "err_db_max", "yield_05")


class DatasheetError(MeasureError):
    """An input that the datasheet can't be made from."""


# Run folder

@dataclass
class Value:
    where: str
    value: float | None
    unit: str
    netlist: str


def read_values(path):
    """values.csv of a sign-off run, as {row: [Value]} in the order of the file.

    A blank value is a row that the run did not measure, and stays None.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUES_HEADER:
            raise DatasheetError(f"{path}: expected the columns {','.join(VALUES_HEADER)}, found {reader.fieldnames}")
        rows = {}
        for number, record in enumerate(reader, 2):
            if None in record or any(record[key] is None for key in VALUES_HEADER):
                raise DatasheetError(f"{path} line {number}: not five fields")
            text = record["value"].strip()
            value = None
            if text:
                try:
                    value = float(text)
                except ValueError:
                    raise DatasheetError(f"{path} line {number}: value {text!r} is not a number") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{path} line {number}: value {text!r} is not finite")
            rows.setdefault(record["row"], []).append(Value(record["where"], value, record["unit"], record["netlist"]))
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def split_where(where):
    """Corner and sample number of a values.csv place, such as 'ff_hot sample 2'."""
    found = re.fullmatch(r"(\w+)(?: sample (\d+))?", where.strip())
    if not found or found.group(1) not in CORNERS:
        return None, None
    return found.group(1), int(found.group(2)) if found.group(2) else None


def corner_values(rows, name, worse=max):
    """{corner: value} of one row, each corner's samples folded into their worst."""
    if name not in rows:
        raise DatasheetError(f"the run has no row {name}")
    found = {}
    for entry in rows[name]:
        corner, _ = split_where(entry.where)
        if corner is None:
            continue
        if entry.value is None:
            raise DatasheetError(f"row {name} was not measured at {entry.where}")
        found[corner] = entry.value if corner not in found else worse(found[corner], entry.value)
    if not found:
        raise DatasheetError(f"row {name} has no value at any of {', '.join(CORNERS)}")
    return found


def single_value(rows, name):
    """The one value of a row that is not placed at a corner, such as a sigma over samples."""
    if name not in rows or len(rows[name]) != 1 or rows[name][0].value is None:
        raise DatasheetError(f"the run must hold exactly one measured value of row {name}")
    return rows[name][0]


def read_printed(path):
    """The figures that a bench printed as 'name = value'."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        matched = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not matched:
            continue
        try:
            value = float(matched.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            found[matched.group(1)] = value
    if not found:
        raise DatasheetError(f"{path} holds no figures")
    return found


class Run:
    """A sign-off run folder: its values.csv, the benches' printed figures and their data files."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        if not self.spec.is_dir():
            raise DatasheetError(f"{self.spec} is missing, so {self.folder} is not a sign-off run folder")
        self.rows = read_values(self.spec / "values.csv")
        self._printed = {}

    def bench(self, bench, corner):
        folder = self.spec / bench / corner
        if not folder.is_dir():
            raise DatasheetError(f"the run has no {bench} bench at {corner} ({folder} is missing)")
        return folder

    def printed(self, bench, corner):
        if (bench, corner) not in self._printed:
            self._printed[bench, corner] = read_printed(self.bench(bench, corner) / "post.log")
        return self._printed[bench, corner]

    def figure(self, bench, name, corners=CORNERS):
        """{corner: value} of one printed figure."""
        found = {}
        for corner in corners:
            printed = self.printed(bench, corner)
            if name not in printed:
                raise DatasheetError(f"{bench} at {corner} printed no {name}")
            found[corner] = printed[name]
        return found

    def verdict(self):
        path = self.folder / "report.json"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        try:
            return json.loads(path.read_text())["verdict"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise DatasheetError(f"{path} gives no verdict ({error})") from None

    def views(self):
        """{bench: {block: 'extracted' or 'schematic'}} from the netlists that each bench simulated."""
        found = {}
        for folder in sorted(self.spec.glob("*/*/cells.spice")):
            bench = folder.parent.parent.name
            blocks = {}
            for line in folder.read_text(errors="replace").splitlines():
                matched = re.fullmatch(r"\*\s+(napdb\w*)(,\s*extracted\b.*)?", line.strip())
                if matched:
                    blocks[matched.group(1)] = "extracted" if matched.group(2) else "schematic"
            if not blocks:
                raise DatasheetError(f"{folder} names no block")
            if found.setdefault(bench, blocks) != blocks:
                raise DatasheetError(f"the {bench} bench simulated different views at different corners")
        if not found:
            raise DatasheetError(f"no bench folder in {self.spec} holds its cells.spice")
        return found


# Model results

def _need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise DatasheetError(f"{where} has no {key}")
    return mapping[key]


def _numbers(values, where, length=None):
    array = np.asarray(values, dtype=float) if isinstance(values, list) else None
    if array is None or array.ndim != 1 or not np.all(np.isfinite(array)):
        raise DatasheetError(f"{where} is not a list of finite numbers")
    if length is not None and len(array) != length:
        raise DatasheetError(f"{where} holds {len(array)} values, not {length}")
    return array


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where} is not a finite number")
    return float(value)


def read_model(path, synthetic=False):
    """build/model/results.json, checked against the schema that make model writes."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make model first")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON ({error})") from None
    made_by = _need(results, "made_by", path)
    if made_by != MODEL_MADE_BY and not synthetic:
        raise DatasheetError(f"{path} was made by {made_by!r}, not by {MODEL_MADE_BY}")
    corners = _need(results, "corners", path)
    for corner in CORNERS:
        where = f"{path} corner {corner}"
        record = _need(corners, corner, path)
        fits = _need(record, "fits", where)
        for key in FIT_KEYS:
            _number(_need(fits, key, f"{where} fits"), f"{where} fits {key}")
        _number(_need(record, "dev_db", where), f"{where} dev_db")
        _numbers(_need(record, "model_db", where), f"{where} model_db", len(CODES))
        _numbers(_need(record, "transistor_db", where), f"{where} transistor_db", len(CODES))
        for key in SUMMARY_KEYS:
            _number(_need(_need(record, "summary", where), key, f"{where} summary"), f"{where} summary {key}")
        noise = _need(record, "noise", where)
        count = len(_numbers(_need(noise, "freq_hz", f"{where} noise"), f"{where} noise freq_hz"))
        _numbers(_need(noise, "en_nv", f"{where} noise"), f"{where} noise en_nv", count)
        response = _need(record, "response", where)
        count = len(_numbers(_need(response, "freq_hz", f"{where} response"), f"{where} response freq_hz"))
        for key in ("c00_db", "c15_db"):
            _numbers(_need(response, key, f"{where} response"), f"{where} response {key}", count)
        im3 = _need(record, "im3", where)
        count = len(_numbers(_need(im3, "levels_mv", f"{where} im3"), f"{where} im3 levels_mv"))
        for code in ("0", "15"):
            _numbers(_need(_need(im3, "codes", f"{where} im3"), code, f"{where} im3 codes"),
                     f"{where} im3 code {code}", count)
            _number(_need(_need(im3, "iip3_dbv", f"{where} im3"), code, f"{where} im3 iip3_dbv"), f"{where} im3 iip3_dbv {code}")

            # a level that IM3 never reaches within the sweep is given as null
            for key in ("level_40dbc_mv", "level_50dbc_mv"):
                level = _need(_need(im3, key, f"{where} im3"), code, f"{where} im3 {key}")
                if level is not None:
                    _number(level, f"{where} im3 {key} {code}")
        points = _need(record, "im3_transistor", where)
        if not isinstance(points, list):
            raise DatasheetError(f"{where} im3_transistor is not a list")
        for point in points:
            for key in ("code", "level_mv", "im3_dbc"):
                _number(_need(point, key, f"{where} im3_transistor"), f"{where} im3_transistor {key}")
        mismatch = _need(record, "mismatch", where)
        for key in MISMATCH_KEYS:
            _number(_need(mismatch, key, f"{where} mismatch"), f"{where} mismatch {key}")
        source = _need(record, "source", where)
        count = len(_numbers(_need(source, "r_ohm", f"{where} source"), f"{where} source r_ohm"))
        for key in ("err_db", "span_db"):
            _numbers(_need(source, key, f"{where} source"), f"{where} source {key}", count)
    transistor = _need(results, "mismatch_transistor", path)
    for key in ("samples", "step_sigma_db", "err_db_max"):
        _number(_need(transistor, key, f"{path} mismatch_transistor"), f"{path} mismatch_transistor {key}")
    failures = _need(results, "failures", path)
    if not isinstance(failures, list) or not all(isinstance(line, str) for line in failures):
        raise DatasheetError(f"{path} failures is not a list of sentences")
    return results


def _optional(value, where):
    """A finite number, or None where a sweep did not reach the figure."""
    return None if value is None else _number(value, where)


def read_swing(path, synthetic=False):
    """build/swing/results.json, checked against the schema that make swing writes."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make swing first")
    try:
        swing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON ({error})") from None
    made_by = _need(swing, "made_by", path)
    if made_by != SWING_MADE_BY and not synthetic:
        raise DatasheetError(f"{path} was made by {made_by!r}, not by {SWING_MADE_BY}")
    for code in ("0", "15"):
        for corner in CORNERS:
            where = f"{path} twotone code {code} {corner}"
            record = _need(_need(_need(swing, "twotone", path), code, f"{path} twotone"), corner, where)
            count = len(_numbers(_need(record, "vout_mv", where), f"{where} vout_mv"))
            _numbers(_need(record, "im3_dbc", where), f"{where} im3_dbc", count)
            for key in ("vout_40dbc_mv", "vout_50dbc_mv", "iip3_dbv"):
                _optional(_need(record, key, where), f"{where} {key}")
            where = f"{path} tone code {code} {corner}"
            record = _need(_need(_need(swing, "tone", path), code, f"{path} tone"), corner, where)
            count = len(_numbers(_need(record, "vout_mv", where), f"{where} vout_mv"))
            _numbers(_need(record, "gain_db", where), f"{where} gain_db", count)
            _optional(_need(record, "p1db_vout_mv", where), f"{where} p1db_vout_mv")
            _number(_need(record, "expansion_db", where), f"{where} expansion_db")
    frequency = _need(swing, "frequency", path)
    count = len(_numbers(_need(frequency, "centres_mhz", f"{path} frequency"), f"{path} frequency centres_mhz"))
    _number(_need(frequency, "level_mv", f"{path} frequency"), f"{path} frequency level_mv")
    studied = _need(frequency, "im3_dbc", f"{path} frequency")
    lowest = _need(frequency, "lowest_mhz", f"{path} frequency")
    if not isinstance(studied, dict) or not studied:
        raise DatasheetError(f"{path} frequency im3_dbc holds no corner")
    for corner, codes in studied.items():
        for code in ("0", "15"):
            where = f"{path} frequency {corner} code {code}"
            values = _need(codes, code, f"{path} frequency {corner}")
            if not isinstance(values, list) or len(values) != count:
                raise DatasheetError(f"{where} does not hold one IM3 figure or null per centre")
            for value in values:
                _optional(value, where)
            _optional(_need(_need(lowest, corner, f"{path} frequency lowest_mhz"), code, where), f"{where} lowest")
    failures = _need(swing, "failures", path)
    if not isinstance(failures, list) or not all(isinstance(line, str) for line in failures):
        raise DatasheetError(f"{path} failures is not a list of sentences")
    return swing


def model_values(results, *keys):
    """{corner: value} at one path of keys inside each corner's record."""
    found = {}
    for corner in CORNERS:
        value = results["corners"][corner]
        for key in keys:
            value = value[key]
        found[corner] = float(value)
    return found


# Limits

def read_limits(root=ROOT):
    """{row: spec} of the locked rows and the project's own, and the corners as {name: corner}."""
    specs, corners = {}, {}
    for name in CONFIGS:
        path = Path(root) / name
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        with path.open("rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            specs[spec["name"]] = spec
        for corner in config.get("corner", []):
            corners[corner["name"]] = corner
    absent = [corner for corner in CORNERS if corner not in corners]
    if absent:
        raise DatasheetError(f"the configurations define no corner {', '.join(absent)}")
    return specs, corners


def limit_text(spec):
    bound = "at most" if "max" in spec else "at least"
    text = f"{bound} {_plain(spec.get('max', spec.get('min')))}"
    if len(spec.get("corners", [])) == 1:
        text += f" at {spec['corners'][0]}"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def _plain(number):
    return f"{number:g}"


# Table figures

@dataclass
class Spread:
    least: float | None
    typical: float | None
    greatest: float | None


def spread(values, worse=max):
    """Least, tt and greatest of {corner: value}.

    A figure taken at one corner other than tt is placed on its worse side alone.
    """
    if not values:
        raise DatasheetError("a figure needs at least one corner")
    if len(values) == 1 and "tt" not in values:
        (value,) = values.values()
        return Spread(None, None, value) if worse is max else Spread(value, None, None)
    if len(values) == 1:
        return Spread(None, values["tt"], None)
    return Spread(min(values.values()), values.get("tt"), max(values.values()))


@dataclass
class Line:
    parameter: str
    conditions: str
    values: dict
    unit: str
    digits: int
    source: str
    limit: str = ""
    worse: object = max


def settled_common_mode(run, corners=CORNERS):
    """V_cm at each corner, the input common mode over the last 200 ns of the wake record.

    Rf carries no DC current, so the inputs settle at the outputs' common mode.
    """
    found = {}
    for corner in corners:
        levels = []
        for code in post.EDGE_CODES:
            table = wake_table(run, corner, code)
            stop = table["time"][-1]
            levels.append(measure.window_mean(table["time"], table["cm_in"], stop - post.FINAL_S, stop))
        found[corner] = float(np.mean(levels))
    return found


def gain_step(run):
    """Slope of the best-fit line through the printed gain per code, in dB a code."""
    found = {}
    for corner in CORNERS:
        gains = [run.figure("gain", f"c{code:02d}_db", [corner])[corner] for code in CODES]
        found[corner] = measure.fit_db_line(CODES, gains).slope
    return found


def swing_values(swing, kind, code, key):
    """{corner: value} of one swing figure, leaving out the corners where the sweep did not reach it."""
    found = {corner: swing[kind][code][corner][key] for corner in CORNERS}
    return {corner: float(value) for corner, value in found.items() if value is not None}


def lowest_if(swing, code):
    return {corner: float(codes[code]) for corner, codes in swing["frequency"]["lowest_mhz"].items()
            if codes[code] is not None}


def step_sigma_conditions(step, results, spec):
    """The step-sigma row's conditions, with its verdict at tt on transistors and at each other corner
    where the model's mismatch study misses the limit."""
    verdict = "met at tt" if step.value <= spec["max"] else "not met at tt"
    for corner, sigma in model_values(results, "mismatch", "step_sigma_db").items():
        if corner != "tt" and sigma > spec["max"]:
            verdict += f", not met at {corner} ({sigma:.4f} dB in the model's mismatch study)"
    return f"{step.where}; {verdict}"


def characteristics(run, results, swing, specs):
    """Every line of the electrical characteristics, in table order."""
    rows = run.rows

    def limit(*names):
        return ", ".join(limit_text(specs[name]) for name in names)

    im3_limit = f"{limit('im3')} ({limit_text(specs['im3_stretch']).replace(' (stretch)', '')} stretch)"
    step = single_value(rows, "step_sigma")
    transistor = results["mismatch_transistor"]
    return [
        ("Gain", [
            Line("Gain at code 15", "from the source EMF, 20 MHz", run.figure("gain", "c15_db"), "dB", 2, "R"),
            Line("Gain at code 0", "from the source EMF, 20 MHz", run.figure("gain", "c00_db"), "dB", 2, "R"),
            Line("Gain span", "code 15 less code 0", corner_values(rows, "gain_span", min), "dB", 2, "R",
                 limit("gain_span"), min),
            Line("Gain step", "slope of the best-fit line", gain_step(run), "dB", 3, "R"),
            Line("Gain error", "against the best-fit dB-linear line, untrimmed", corner_values(rows, "gain_error"),
                 "dB", 3, "R", limit("gain_error")),
            Line("Gain error under mismatch", "worst of 20 fixed-seed samples at each corner",
                 corner_values(rows, "gain_error_mismatch_corners"), "dB", 3, "R",
                 limit("gain_error_mismatch_corners")),
            Line("MSB step error", "code 7 to 8 step less the fitted step", run.figure("gain", "msb_step_err_db"),
                 "dB", 3, "R"),
            Line("Step error sigma", step_sigma_conditions(step, results, specs["step_sigma"]), {"tt": step.value},
                 "dB", 4, "R", limit("step_sigma")),
            Line("Step error sigma", f"tt, sigma of {int(transistor['samples'])} samples",
                 {"tt": float(transistor["step_sigma_db"])}, "dB", 4, "MT"),
            Line("Gain span in transient", "code ramp 0 to 15 through the pins",
                 corner_values(rows, "function_corners", min), "dB", 2, "R", limit("function_corners"), min),
        ]),
        ("Frequency response", [
            Line("Bandwidth, -3 dB", "code 15", corner_values(rows, "bandwidth", min), "MHz", 1, "R",
                 limit("bandwidth"), min),
            Line("Bandwidth, -3 dB", "code 15, 2 pF from each source leg to ground", run.figure("ac", "bw_2pf_mhz"),
                 "MHz", 1, "R", "", min),
            Line("Bandwidth, -3 dB", "code 0", run.figure("ac", "bw0_mhz"), "MHz", 1, "R", "", min),
            Line("Peaking", "above the 20 MHz gain, worse of codes 0 and 15", corner_values(rows, "stability"),
                 "dB", 3, "R", limit("stability")),
        ]),
        ("Linearity and noise", [
            Line("IM3", "code 15, 19 and 21 MHz, 15 mV peak differential each at the pins",
                 corner_values(rows, "im3"), "dBc", 1, "R", im3_limit),
            Line("Input IP3", "code 15, 19 and 21 MHz, from the three lowest levels",
                 swing_values(swing, "twotone", "15", "iip3_dbv"), "dBV", 1, "S"),
            Line("Input IP3", "code 0, 19 and 21 MHz, from the three lowest levels",
                 swing_values(swing, "twotone", "0", "iip3_dbv"), "dBV", 1, "S"),
            Line("Output tone at -40 dBc IM3", "code 15, each tone, peak differential",
                 swing_values(swing, "twotone", "15", "vout_40dbc_mv"), "mV", 0, "S", "", min),
            Line("Output tone at -50 dBc IM3", "code 15, each tone, peak differential",
                 swing_values(swing, "twotone", "15", "vout_50dbc_mv"), "mV", 0, "S", "", min),
            Line("Output tone at -50 dBc IM3", "code 0, each tone, peak differential",
                 swing_values(swing, "twotone", "0", "vout_50dbc_mv"), "mV", 0, "S", "", min),
            Line("Output 1 dB compression", "code 15, 20 MHz, peak differential",
                 swing_values(swing, "tone", "15", "p1db_vout_mv"), "mV", 0, "S", "", min),
            Line("Output 1 dB compression", "code 0, 20 MHz, peak differential",
                 swing_values(swing, "tone", "0", "p1db_vout_mv"), "mV", 0, "S", "", min),
            Line("Lowest centre frequency for -50 dBc IM3", "code 15, 15 mV per tone at the pins",
                 lowest_if(swing, "15"), "MHz", 0, "S"),
            Line("Input-referred noise", "10 MHz, code 15, from the source EMF", corner_values(rows, "noise"),
                 "nV/rtHz", 2, "R", limit("noise")),
            Line("Input-referred noise", "10 MHz, code 15", model_values(results, "summary", "model_en_nv"),
                 "nV/rtHz", 2, "M"),
        ]),
        ("Power and enable", [
            Line("Active power", "en high, bench reference included", run.figure("wake", "on_mw"), "mW", 2, "R",
                 limit("power")),
            Line("Supply current, powered down", "en low, bench reference excluded", run.figure("wake", "off_ua"),
                 "uA", 4, "R", limit("off_current")),
            Line("Off isolation", "output over source EMF at 50 MHz, en low, worse of codes 0 and 15",
                 corner_values(rows, "off_isolation"), "dB", 1, "R", limit("off_isolation")),
            Line("Wake-up", "en at half supply to gain within 0.2 dB, worse of codes 0 and 15",
                 corner_values(rows, "wake"), "ns", 1, "R", limit("wake")),
            Line("Wake-up after a short off time", "en low for 20, 45, 70 or 150 ns", corner_values(rows, "rewake"),
                 "ns", 1, "R", limit("rewake")),
            Line("Bias settling", "en rising to supply current within 1 %", run.figure("wake", "bias_ns"), "ns", 0,
                 "R"),
            Line("Start-up", "supply and reference ramped from 0 in 1 us, supply at 90 % to gain within 0.2 dB; "
                 "a faster supply ramp takes longer", corner_values(rows, "startup"), "ns", 0, "R", limit("startup")),
        ]),
        ("Common mode", [
            Line("Output common mode V_cm", "en high, settled", settled_common_mode(run), "V", 3, "W"),
            Line("Input common mode above V_cm", "en low, just before en rises", run.figure("wake", "vcm_off_mv"),
                 "mV", 0, "R"),
        ]),
        ("Model", [
            Line("Model against transistors", "gain per code, largest difference", model_values(results, "dev_db"),
                 "dB", 3, "M", limit("model_agreement")),
        ]),
    ]


def _format(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def table_line(line):
    cells = spread(line.values, line.worse)
    numbers = [_format(value, line.digits) for value in (cells.least, cells.typical, cells.greatest)]
    conditions = line.conditions
    if len(line.values) == 1 and "tt" not in line.values:
        (corner,) = line.values
        conditions = f"{conditions}, {corner}" if corner not in conditions else conditions
    return f"| {line.parameter} | {conditions} | {' | '.join(numbers)} | {line.unit} | {line.limit} | {line.source} |"


# Plots

def _save(figure, path, made_from):
    """Write a small PNG that names its script and run in a footer."""
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    figure.text(0.995, 0.005, f"{SCRIPT} from {made_from}", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.savefig(path, dpi=DPI, metadata={"Software": SCRIPT, "Source": made_from})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > LARGEST_PNG:
        raise DatasheetError(f"{path} is {size} bytes, above the {LARGEST_PNG} allowed")


def wake_table(run, corner, code):
    path = run.bench("wake", corner) / f"wake_c{code}.dat"
    table = post.read_table(path, ["time", "out", "emf", "cm_in", "en_pin", "supply", "i_supply", "p_total"], 100)
    post._check_time(path, table["time"])
    return table


def _enable_rise(table):
    return measure.crossing(table["time"], table["en_pin"] / table["supply"][-1], 0.5, rising=True)


def plot_gain(run, results, folder):
    gains = {corner: post.read_table(run.bench("gain", corner) / "gain.dat", ["code", "gain_emf"], len(CODES))
             for corner in CORNERS}
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE, layout="constrained")
    for corner in CORNERS:
        codes = gains[corner]["code"]
        gain_db = measure.db(gains[corner]["gain_emf"])
        fit = measure.fit_db_line(codes, gain_db)
        left.plot(codes, gain_db, "o", color=COLOURS[corner], markersize=3.5, label=f"{corner}")
        left.plot(CODES, results["corners"][corner]["model_db"], "-", color=COLOURS[corner], linewidth=0.8)
        right.plot(codes, fit.residuals, "o-", color=COLOURS[corner], markersize=3, linewidth=0.8, label=corner)
    left.set(xlabel="code", ylabel="gain from the source EMF (dB)", title="Gain (points) and model (lines)")
    right.axhline(0.5, color="0.5", linestyle="--", linewidth=0.8)
    right.axhline(-0.5, color="0.5", linestyle="--", linewidth=0.8)
    right.set(xlabel="code", ylabel="error from best-fit line (dB)", title="Gain error", ylim=(-0.6, 0.6))
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.set_xticks(range(0, 16, 3))
    left.legend(fontsize=7)
    _save(figure, folder / "gain.png", f"{RUN_COMMAND} (gain bench) and {MODEL_COMMAND}")


def plot_response(run, folder, worst):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, layout="constrained")
    for corner in CORNERS:
        for code, style in ((15, "-"), (0, "--")):
            table = post.read_table(run.bench("ac", corner) / f"ac_c{code}.dat", ["frequency", "gain"], 10)
            label = f"{corner}" if code == 15 else None
            axes.semilogx(table["frequency"], measure.db(table["gain"]), style, color=COLOURS[corner], linewidth=1,
                          label=label)
    loaded = post.read_table(run.bench("ac", worst) / "ac_c15_2pf.dat", ["frequency", "gain"], 10)
    axes.semilogx(loaded["frequency"], measure.db(loaded["gain"]), ":", color="k", linewidth=1.2,
                  label=f"{worst}, 2 pF per leg")
    axes.set(xlabel="frequency (Hz)", ylabel="gain from the source EMF (dB)",
             title="Response at code 15 (solid) and code 0 (dashed)", ylim=(-25, 15))
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    _save(figure, folder / "response.png", f"{RUN_COMMAND} (ac bench)")


def plot_im3(run, swing, folder):
    figure, panels = plt.subplots(1, 2, figsize=FIGURE_SIZE, layout="constrained", sharey=True)
    measured = run.figure("twotone", "im3_dbc")
    outputs = run.figure("twotone", "vout_mv")
    for axes, code in zip(panels, ("0", "15")):
        for corner in CORNERS:
            record = swing["twotone"][code][corner]
            axes.semilogx(record["vout_mv"], record["im3_dbc"], "o-", color=COLOURS[corner], linewidth=1,
                          markersize=3.5, markerfacecolor="none", label=corner)
            if code == "15":
                axes.semilogx([outputs[corner]], [measured[corner]], "s", color=COLOURS[corner], markersize=4)
        for level in (-40, -50):
            axes.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
        axes.set(xlabel="each tone at the output (mV peak differential)", title=f"Code {code}")
        axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
        axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axes.grid(alpha=0.3, which="both")
    panels[0].set_ylabel("IM3 (dBc)")
    panels[0].legend(fontsize=7)
    _save(figure, folder / "im3.png", f"{SWING_COMMAND} (lines) and {RUN_COMMAND} (squares, twotone bench)")


def plot_im3_frequency(swing, folder):
    frequency = swing["frequency"]
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, layout="constrained")
    for corner, codes in frequency["im3_dbc"].items():
        for code, style in (("15", "o-"), ("0", "s--")):
            shown = [(centre, value) for centre, value in zip(frequency["centres_mhz"], codes[code]) if value is not None]
            axes.semilogx([centre for centre, _ in shown], [value for _, value in shown], style,
                          color=COLOURS.get(corner, "k"), linewidth=1, markersize=3.5, label=f"code {code}, {corner}")
    axes.axhline(-50, color="0.5", linestyle="--", linewidth=0.8)
    axes.set(xlabel="centre of the two tones (MHz)", ylabel="IM3 (dBc)",
             title=f"IM3 at {frequency['level_mv']:g} mV per tone at the pins")
    axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    _save(figure, folder / "im3_frequency.png", f"{SWING_COMMAND}")


def plot_noise(run, results, folder):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, layout="constrained")
    for corner in CORNERS:
        record = results["corners"][corner]["noise"]
        axes.loglog(record["freq_hz"], record["en_nv"], "-", color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
    (corner, value), = corner_values(run.rows, "noise").items()
    axes.loglog([post.NOISE_HZ], [value], "s", color=COLOURS.get(corner, "k"), markersize=6,
                label=f"{corner}, transistors")
    axes.set(xlabel="frequency (Hz)", ylabel="input-referred noise (nV/rtHz)", title="Input-referred noise, code 15")
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    _save(figure, folder / "noise.png", f"{MODEL_COMMAND} (lines) and {RUN_COMMAND} (noise bench)")


def plot_wake(run, folder):
    figure, panels = plt.subplots(1, 2, figsize=FIGURE_SIZE, layout="constrained", sharey=True)
    for axes, code in zip(panels, post.EDGE_CODES):
        for corner in CORNERS:
            table = wake_table(run, corner, code)
            rise = _enable_rise(table)
            centres, gains_db = post._gain_envelope(table["time"], table, post.WAKE_HZ, rise - post.HOLD_WINDOW_S)
            settled = gains_db[centres >= centres[-1] - post.FINAL_S].mean()
            axes.plot((centres - rise) * 1e9, gains_db - settled, color=COLOURS[corner], linewidth=1, label=corner)
        axes.axhspan(-post.BAND_DB, post.BAND_DB, color="0.85")
        axes.set(xlabel="time after en rises (ns)", title=f"Code {code}", xlim=WAKE_VIEW_NS, ylim=(-6, 1.5))
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("gain less its settled value (dB)")
    panels[0].legend(fontsize=7)
    _save(figure, folder / "wake.png", f"{RUN_COMMAND} (wake bench)")


def plot_off(run, folder, worst):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_SIZE, layout="constrained", sharex=True)
    for code, colour in zip(post.EDGE_CODES, ("tab:green", "tab:purple")):
        table = wake_table(run, worst, code)
        stop = _enable_rise(table) - post.OFF_GUARD_S
        shown = (table["time"] >= stop - OFF_VIEW_S) & (table["time"] <= stop)
        time_ns = (table["time"][shown] - stop) * 1e9
        if code == post.EDGE_CODES[0]:
            top.plot(time_ns, table["emf"][shown] * 1e3, color="0.3", linewidth=1)
        isolation = post.off_isolation_db(table["time"], table, post.WAKE_HZ, stop)
        bottom.plot(time_ns, table["out"][shown] * 1e3, color=colour, linewidth=1,
                    label=f"code {code}, {isolation:.1f} dB")
    top.set(ylabel="source EMF (mV)", title=f"Powered down, {worst}")
    bottom.set(xlabel="time before en rises (ns)", ylabel="output (mV)")
    bottom.legend(fontsize=7)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    _save(figure, folder / "off_isolation.png", f"{RUN_COMMAND} (wake bench)")


# Document

def _table(header, lines):
    rule = "|" + "|".join("---" for _ in header) + "|"
    return "\n".join(["| " + " | ".join(header) + " |", rule] + lines)


def _range(values, digits, unit=""):
    low, high = min(values.values()), max(values.values())
    unit = f" {unit}" if unit else ""
    return f"{low:.{digits}f}{unit} to {high:.{digits}f}{unit}"


def _worst_corner(values, worse):
    return worse(values, key=values.get)


def views_sentence(views):
    distinct = {tuple(sorted(blocks.items())) for blocks in views.values()}
    if len(distinct) != 1:
        parts = [f"{bench}: " + ", ".join(f"{block} {view}" for block, view in sorted(blocks.items()))
                 for bench, blocks in sorted(views.items())]
        return "The benches simulated different views (" + "; ".join(parts) + ")."
    blocks = dict(next(iter(distinct)))
    extracted = sorted(block for block, view in blocks.items() if view == "extracted")
    schematic = sorted(block for block, view in blocks.items() if view == "schematic")
    text = "In every bench of this run"
    if extracted:
        text += f" {' and '.join(extracted)} is simulated from its extracted layout (capacitance only)"
    if schematic:
        text += f"{',' if extracted else ''} and {' and '.join(schematic)} from their schematics"
    text += "."
    if schematic:
        text += (" signoff labels each row \"met on the schematic\" because those blocks have no layout, "
                 "although the gain array is the extracted one.")
    return text


def source_limit(results, specs):
    """Largest source resistance per leg at which the gain rows hold at every corner, by interpolation."""
    error_limit = specs["gain_error"]["max"]
    span_limit = specs["gain_span"]["min"]
    largest = {}
    for corner in CORNERS:
        source = results["corners"][corner]["source"]
        resistance = np.asarray(source["r_ohm"], dtype=float)
        margin = np.minimum(error_limit - np.asarray(source["err_db"]), np.asarray(source["span_db"]) - span_limit)
        if np.any(np.diff(resistance) <= 0):
            raise DatasheetError(f"the source sweep at {corner} does not rise in resistance")
        if margin[0] < 0:
            largest[corner] = None
            continue
        failing = np.flatnonzero(margin < 0)
        if not len(failing):
            largest[corner] = math.inf
            continue
        index = int(failing[0])
        share = margin[index - 1] / (margin[index - 1] - margin[index])
        largest[corner] = float(resistance[index - 1] + share * (resistance[index] - resistance[index - 1]))
    return largest


def _paragraph(lines, lead):
    """A lead sentence and a bullet list, or nothing where the list is empty."""
    if not lines:
        return ""
    return lead + "\n\n" + "\n".join(f"- {line}" for line in lines)


def _corner_row(label, values, form):
    return f"| {label} | " + " | ".join(form.format(values[corner]) for corner in CORNERS) + " |"


def conditions_tables(corners):
    supplies = [float(corners[name]["vdd"]) for name in CORNERS]
    temperatures = [float(corners[name]["temp"]) for name in CORNERS]
    conditions = _table(["Parameter", "Min", "Typ", "Max", "Unit", "Note"], [
        f"| Supply vdd | {min(supplies):.2f} | {float(corners['tt']['vdd']):.2f} | {max(supplies):.2f} | V | |",
        f"| Temperature | {min(temperatures):g} | {float(corners['tt']['temp']):g} | {max(temperatures):g} | C | |",
        "| Reference current ibias | | 20 | | uA | sunk into the mirror diode |",
        "| Source resistance | | 100 | | ohm | per leg, floating differential source |",
        "| Source capacitance | 0 | | 2 | pF | from each input leg to ground |",
        "| Load capacitance | | 250 | | fF | from each output to ground |",
        "| g0 to g3, en | vss | | vdd | V | CMOS levels, 200 ps edges through 1 kohm in the benches |",
    ])
    table = _table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Passives"], [
        f"| {name} | {corners[name]['process']} | {float(corners[name]['vdd']):.2f} | {float(corners[name]['temp']):g} "
        f"| {corners[name].get('res', 'typical')} |" for name in CORNERS])
    return {"conditions_table": conditions, "corners_table": table}


def model_tables(results, span, error, bandwidth, im3, noise):
    fit_rows = [("gm (uS)", "gm_us", 0), ("gds (uS)", "gds_us", 1), ("Rf (kohm)", "rf_kohm", 1), ("x", "x", 4),
                ("k_gds", "k_gds", 2), ("Load cell conductance (uS)", "gload_us", 0),
                ("Gate capacitance (fF)", "cgate_ff", 1), ("Drain capacitance (fF)", "cdrain_ff", 1),
                ("Feedback capacitance (fF)", "cfb_ff", 1), ("Load cell susceptance over omega (fF)", "bload_ff", 1),
                ("gm'' (mA/V3)", "gm2_ma_v3", 3), ("V_cm (V)", "vcm_v", 3), ("gm sigma (%)", "sigma_pct", 2)]
    fit_table = _table(["Fit"] + list(CORNERS), [
        f"| {label} | " + " | ".join(_format(results['corners'][corner]['fits'][key], digits) for corner in CORNERS)
        + " |" for label, key, digits in fit_rows])
    comparisons = [
        ("Gain span (dB)", "model_span_db", span, 2),
        ("Gain error (dB)", "model_err_db", error, 3),
        ("Bandwidth at code 15 (MHz)", "model_bw_mhz", bandwidth, 1),
        ("IM3 at code 15 (dBc)", "model_im3_dbc", im3, 1),
        ("Noise at 10 MHz (nV/rtHz)", "model_en_nv", noise, 2),
    ]
    lines = []
    for label, key, measured, digits in comparisons:
        model = model_values(results, "summary", key)
        cells = [f"{_format(model[corner], digits)} / {_format(measured.get(corner), digits) or 'not run'}"
                 for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append(_corner_row("Gain per code, largest difference (dB)", model_values(results, "dev_db"), "{:.3f}"))
    mismatch_rows = [("Samples", "samples", 0), ("Seed", "seed", 0), ("Step error sigma (dB)", "step_sigma_db", 4),
                     ("Mean gain error (dB)", "err_db_mean", 3), ("Worst gain error (dB)", "err_db_max", 3),
                     ("Share with gain error at most 0.5 dB", "yield_05", 4)]
    mismatch_table = _table(["Mismatch study"] + list(CORNERS), [
        f"| {label} | " + " | ".join(_format(results['corners'][corner]['mismatch'][key], digits) for corner in CORNERS)
        + " |" for label, key, digits in mismatch_rows])

    # misses of the model, with its bandwidth against the ac bench
    misses = results.get("misses", [])
    if not isinstance(misses, list) or not all(isinstance(line, str) for line in misses):
        raise DatasheetError("the model's misses are not a list of sentences")
    misses = list(misses)
    model_bandwidth = model_values(results, "summary", "model_bw_mhz")
    excess = {corner: model_bandwidth[corner] / bandwidth[corner] - 1 for corner in CORNERS if corner in bandwidth}
    if excess and max(abs(value) for value in excess.values()) > BANDWIDTH_AGREEMENT:
        misses.append(f"The model's bandwidth at code 15 is {min(excess.values()) * 100:+.0f} to "
                      f"{max(excess.values()) * 100:+.0f} % off the ac bench's over the corners, beyond "
                      f"{BANDWIDTH_AGREEMENT * 100:.0f} %, so take the bandwidth from the ac bench.")
    failures = results["failures"]
    return {"fit_table": fit_table, "comparison_table": _table(["Model / transistors"] + list(CORNERS), lines),
            "mismatch_table": mismatch_table,
            "model_failures": (_paragraph(failures, f"`{MODEL_COMMAND}` recorded these failures:") if failures
                               else f"`{MODEL_COMMAND}` recorded no failures."),
            "model_misses": _paragraph(misses, f"`{MODEL_COMMAND}` ran every step, and the model misses the "
                                               "transistors here:")}


def swing_tables(swing):
    rows = []
    for code in ("15", "0"):
        for key, label in (("vout_40dbc_mv", "Output tone at -40 dBc IM3 (mV)"),
                           ("vout_50dbc_mv", "Output tone at -50 dBc IM3 (mV)")):
            rows.append(f"| {label}, code {code} | "
                        + " | ".join(_format(swing["twotone"][code][corner][key], 0) or "beyond the sweep"
                                     for corner in CORNERS) + " |")
        rows.append(f"| Output 1 dB compression (mV), code {code} | "
                    + " | ".join(_format(swing["tone"][code][corner]["p1db_vout_mv"], 0) or "beyond the sweep"
                                 for corner in CORNERS) + " |")
        rows.append(f"| Gain expansion before compression (dB), code {code} | "
                    + " | ".join(_format(swing["tone"][code][corner]["expansion_db"], 2) for corner in CORNERS) + " |")
    frequency = swing["frequency"]
    centres = frequency["centres_mhz"]
    lines = []
    for corner, codes in frequency["im3_dbc"].items():
        for code in ("0", "15"):
            lines.append(f"| code {code}, {corner} | " + " | ".join(_format(value, 1) or "no figure"
                                                                    for value in codes[code]) + " |")
    lowest = frequency["lowest_mhz"]
    parts = []
    for corner, codes in lowest.items():
        for code in ("15", "0"):
            value = codes[code]
            parts.append(f"code {code} at {corner} from {value:g} MHz" if value is not None
                         else f"code {code} at {corner} not even at {centres[-1]:g} MHz")
    sentence = ("IM3 stays at or below -50 dBc for centres from the lowest frequency given here upwards: "
                + ", ".join(parts) + f". Below that frequency, lower the level or use the -40 dBc figure. "
                f"No centre below {centres[0]:g} MHz was simulated.")
    expansion = max(swing["tone"]["15"][corner]["expansion_db"] for corner in CORNERS)
    expansion_sentence = (f"At code 15 the gain first rises by up to {expansion:.1f} dB as the level grows, and then "
                          "compresses." if expansion >= 0.05 else "")
    return {"swing_table": _table(["Figure"] + list(CORNERS), rows),
            "frequency_table": _table(["IM3 (dBc) at centre (MHz)"] + [f"{value:g}" for value in centres], lines),
            "frequency_sentence": sentence, "frequency_level_mv": f"{frequency['level_mv']:g}",
            "expansion_sentence": expansion_sentence}


def application_tables(run, results, specs, common_mode, wake, bias):
    lowest_cm = _worst_corner(common_mode, min)
    highest_cm = _worst_corner(common_mode, max)
    loaded = run.figure("ac", "bw_2pf_mhz")
    holds = min(loaded.values()) >= specs["bandwidth"]["min"]
    fields = {"cm_low": f"{common_mode[lowest_cm]:.3f}", "cm_low_corner": lowest_cm,
              "cm_high": f"{common_mode[highest_cm]:.3f}", "cm_high_corner": highest_cm,
              "cm_high_short": f"{common_mode[highest_cm]:.2f}",
              "cm_table": _table(["Corner"] + list(CORNERS), [_corner_row("V_cm (V)", common_mode, "{:.3f}")]),
              "loaded_range": _range(loaded, 1, "MHz"), "loaded_worst": _worst_corner(loaded, min),
              "loaded_verdict": (", so the bandwidth row holds with the full capacitance." if holds else
                                 f", below the {specs['bandwidth']['min']:g} MHz of the bandwidth row.")}

    # source resistance
    largest = source_limit(results, specs)
    sweep = results["corners"]["tt"]["source"]["r_ohm"]
    source_lines = []
    for index, resistance in enumerate(sweep):
        cells = []
        for corner in CORNERS:
            source = results["corners"][corner]["source"]
            if list(source["r_ohm"]) != list(sweep):
                raise DatasheetError(f"the source sweep at {corner} is not at the resistances of tt")
            cells.append(f"{source['err_db'][index]:.2f} / {source['span_db'][index]:.2f}")
        source_lines.append(f"| {resistance:.0f} | " + " | ".join(cells) + " |")
    fields["source_table"] = _table(["Source per leg (ohm)"] + [f"{corner} error / span (dB)" for corner in CORNERS],
                                    source_lines)
    if any(value is None for value in largest.values()):
        failing = ", ".join(corner for corner, value in largest.items() if value is None)
        fields["source_sentence"] = f"At {failing} the gain rows fail even at the lowest resistance of the sweep."
    elif all(math.isinf(value) for value in largest.values()):
        fields["source_sentence"] = (f"The gain error and span rows hold at every corner up to {sweep[-1]:g} ohm per "
                                     "leg, the end of the sweep.")
    else:
        corner = min(largest, key=largest.get)
        fields["source_sentence"] = (
            f"The gain error ({limit_text(specs['gain_error'])} dB) and span ({limit_text(specs['gain_span'])} dB) "
            f"hold at every corner up to about {largest[corner]:.0f} ohm per leg, a limit set at {corner}. Keep the "
            "source at or below that resistance.")

    # wake-up after long and short off times
    lines = [_corner_row("Wake-up after a long off time (ns)", wake, "{:.1f}")]
    for name, label in (("t20_ns", "20 ns"), ("t45_ns", "45 ns"), ("t70_ns", "70 ns"), ("t150_ns", "150 ns")):
        lines.append(_corner_row(f"Wake-up after en low for {label} (ns)", run.figure("rewake", name), "{:.1f}"))
    lines.append(_corner_row("Supply current within 1 % (ns)", bias, "{:.0f}"))
    fields["wake_table"] = _table(["Figure"] + list(CORNERS), lines)
    return fields


def _lef_number(word, where):
    try:
        return _number(float(word), where)
    except ValueError:
        raise DatasheetError(f"{where} is not a number: {word}") from None


def read_lef(path):
    """The macro's size and its pin rectangles from a LEF abstract: ((width, height), [(pin, layer, x0, y0, x1, y1)])."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make layout first")
    size, pins, pin, layer = None, [], None, None
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "SIZE" and len(words) >= 4 and words[2] == "BY":
            size = (_lef_number(words[1], f"{path} SIZE"), _lef_number(words[3], f"{path} SIZE"))
        elif words[0] == "PIN" and len(words) >= 2:
            pin = words[1]
        elif words[0] in ("OBS", "MACRO") or (words[0] == "END" and len(words) >= 2 and words[1] == pin):
            pin = None
        elif pin and words[0] == "LAYER" and len(words) >= 2:
            layer = words[1]
        elif pin and words[0] == "RECT":
            corners = [_lef_number(word, f"{path} RECT of {pin}") for word in words[1:5]]
            if len(corners) != 4:
                raise DatasheetError(f"{path}: a RECT of {pin} has {len(corners)} numbers")
            pins.append((pin, layer, *corners))
    if size is None or not pins:
        raise DatasheetError(f"{path} gives no SIZE or no pin rectangle")
    return size, pins


def pin_table(size, pins):
    width, height = size
    lines = []
    for pin, layer, x0, y0, x1, y1 in sorted(pins, key=lambda item: (item[0], item[2], item[3])):
        edges = [edge for edge, at in (("left", x0 <= 0), ("right", x1 >= width), ("bottom", y0 <= 0),
                                       ("top", y1 >= height)) if at]
        lines.append(f"| {pin} | {', '.join(edges) or 'inside'} | {layer} | {x0:.2f} to {x1:.2f} | "
                     f"{y0:.2f} to {y1:.2f} |")
    return _table(["Pin", "Edge", "Layer", "x (um)", "y (um)"], lines)


def layout_text(views, lef):
    if views.get("ac", {}).get("napdb") == "extracted":
        (width, height), pins = read_lef(lef)
        return ("The macro is drawn by layout/napdb.tcl, which places the gain array (layout/napdb_array.tcl), the "
                "tail mirror (layout/napdb_mirror.tcl) and the power-down block (layout/napdb_pd.tcl), joins them "
                "and rings them with substrate taps (`make layout`). The pictures are drawn from the GDS by "
                f"`make png`.\n\nThe macro is {width:.2f} by {height:.2f} um ({width * height:,.0f} um2), with its "
                "lower left corner at the origin. Its LEF abstract (build/layout/napdb.lef, written by Magic) "
                "places the pins below. The vdd and vss pins are on both sides and each side is enough for the "
                "circuit; joining both halves the drop in the supply wires.\n\n" + pin_table((width, height), pins)
                + "\n\n![napdb layout](napdb.png)\n\n![Gain array layout](napdb_array.png)")
    return ("The gain array is drawn by layout/napdb_array.tcl (`make layout`) as one common-centroid array of 27 "
            "unit cells with dummy cells at the row ends. The picture is drawn from its GDS by `make png`.\n\n"
            "![Gain array layout](napdb_array.png)")


def write_document(run, results, swing, specs, corners, out, synthetic_from=None, lef=None):
    folder = out / "datasheet"
    folder.mkdir(parents=True, exist_ok=True)

    # Remove the old document first, so that a failed run leaves none behind
    (out / "datasheet.md").unlink(missing_ok=True)
    rows = run.rows
    views = run.views()
    groups = characteristics(run, results, swing, specs)

    # Pick the worst corners for the plots
    bandwidth = corner_values(rows, "bandwidth", min)
    worst_bandwidth = _worst_corner(bandwidth, min)
    isolation = corner_values(rows, "off_isolation")
    worst_isolation = _worst_corner(isolation, max)

    # Draw the curves
    print("datasheet: drawing gain and gain error", flush=True)
    plot_gain(run, results, folder)
    print("datasheet: drawing the frequency response", flush=True)
    plot_response(run, folder, worst_bandwidth)
    print("datasheet: drawing IM3 and noise", flush=True)
    plot_im3(run, swing, folder)
    plot_im3_frequency(swing, folder)
    plot_noise(run, results, folder)
    print("datasheet: drawing wake-up and the powered-down output", flush=True)
    plot_wake(run, folder)
    plot_off(run, folder, worst_isolation)

    # Gather the figures that the text quotes
    c00 = run.figure("gain", "c00_db")
    c15 = run.figure("gain", "c15_db")
    span = corner_values(rows, "gain_span", min)
    error = corner_values(rows, "gain_error")
    im3 = corner_values(rows, "im3")
    noise = corner_values(rows, "noise")
    wake = corner_values(rows, "wake")
    rewake = corner_values(rows, "rewake")
    power = run.figure("wake", "on_mw")
    off_current = run.figure("wake", "off_ua")
    bias = run.figure("wake", "bias_ns")
    hold = run.figure("wake", "vcm_off_mv")
    common_mode = next(line.values for _, lines in groups for line in lines if line.parameter.startswith("Output common"))
    macro_view = " with the whole macro extracted" if views.get("ac", {}).get("napdb") == "extracted" else (
        " with the extracted gain array" if views.get("ac", {}).get("napdb_array") == "extracted" else "")
    lines = []
    for title, group in groups:
        lines.append(f"| **{title}** | | | | | | | |")
        lines += [table_line(line) for line in group]
    p1db = [swing["tone"]["15"][corner]["p1db_vout_mv"] for corner in CORNERS]
    level50 = [swing["twotone"]["15"][corner]["vout_50dbc_mv"] for corner in CORNERS]
    swing_feature = (f"-50 dBc IM3 up to {min(level50):.0f} mV per tone at the output and output 1 dB compression at "
                     f"{min(p1db):.0f} mV or more at code 15" if None not in p1db + level50 else
                     "output swing at code 15 as in the application notes")

    fields = {
        "script": SCRIPT, "run_command": RUN_COMMAND, "model_command": MODEL_COMMAND, "swing_command": SWING_COMMAND,
        "verdict": run.verdict(),
        "synthetic_notice": "" if not synthetic_from else (
            f"**This copy was made from results that `{MODEL_COMMAND}` or `{SWING_COMMAND}` did not write "
            f"({synthetic_from}). Their figures are not napdb's, so it is not a datasheet of the design.**"),
        "c00_tt": f"{c00['tt']:.1f}", "c15_tt": f"{c15['tt']:.1f}", "bandwidth_min": f"{min(bandwidth.values()):.0f}",
        "macro_view": macro_view, "wake_max": f"{max(wake.values()):.0f}",
        "span_min": f"{min(span.values()):.1f}", "error_max": f"{max(error.values()):.2f}",
        "im3_max": f"{max(im3.values()):.0f}", "swing_feature": swing_feature,
        "noise_max": f"{max(noise.values()):.2f}", "noise_corners": ", ".join(noise),
        "power_tt": f"{power['tt']:.2f}", "off_max": f"{max(off_current.values()):.3f}",
        "off_max_long": f"{max(off_current.values()):.4f}",
        "wake_all_max": f"{max(max(wake.values()), max(rewake.values())):.0f}",
        "views_sentence": views_sentence(views),
        "characteristics_table": _table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source"],
                                        lines),
        "worst_bandwidth": worst_bandwidth, "worst_isolation": worst_isolation,
        "band_db": f"{post.BAND_DB:g}", "off_view_ns": f"{OFF_VIEW_S * 1e9:.0f}",
        "isolation_max": f"{max(isolation.values()):.1f}", "hold_range": _range(hold, 0, "mV"),
        "bias_range": _range(bias, 0, "ns"), "layout_text": layout_text(views, lef),
    }
    fields |= conditions_tables(corners)
    fields |= model_tables(results, span, error, bandwidth, im3, noise)
    fields |= swing_tables(swing)
    fields |= application_tables(run, results, specs, common_mode, wake, bias)

    try:
        text = string.Template(TEMPLATE.read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{TEMPLATE.name} names a field that {SCRIPT} does not fill: {error}") from None
    text = re.sub(r"\n{3,}", "\n\n", text)
    (out / "datasheet.md").write_text(text.rstrip() + "\n")
    print(f"datasheet: wrote {out / 'datasheet.md'} and {len(list(folder.glob('*.png')))} plots", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m napdb.datasheet",
                                     description="Write doc/datasheet.md and its plots from a sign-off run and the model.")
    parser.add_argument("--run", default="build/signoff/napdb", help="the sign-off run folder (default: %(default)s)")
    parser.add_argument("--model", default="build/model/results.json", help="the model results (default: %(default)s)")
    parser.add_argument("--swing", default="build/swing/results.json", help="the swing results (default: %(default)s)")
    parser.add_argument("--lef", default="build/layout/napdb.lef", help="the macro's LEF abstract, read when the run "
                        "simulated the whole macro (default: %(default)s)")
    parser.add_argument("--out", default="doc", help="the folder for datasheet.md and datasheet/ (default: %(default)s)")
    parser.add_argument("--synthetic", action="store_true", help="accept model and swing files that make model and "
                        "make swing did not write, and mark the datasheet as not napdb's")
    args = parser.parse_args(argv)
    try:
        print(f"datasheet: reading the run in {args.run}", flush=True)
        run = Run(args.run)
        print(f"datasheet: reading the model results in {args.model}", flush=True)
        results = read_model(args.model, args.synthetic)
        print(f"datasheet: reading the swing results in {args.swing}", flush=True)
        swing = read_swing(args.swing, args.synthetic)
        specs, corners = read_limits()
        foreign = [made_by for made_by, expected in ((results["made_by"], MODEL_MADE_BY), (swing["made_by"], SWING_MADE_BY))
                   if made_by != expected]
        write_document(run, results, swing, specs, corners, Path(args.out), ", ".join(foreign) or None, args.lef)
    except MeasureError as error:
        print(f"Error: make datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
