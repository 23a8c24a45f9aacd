"""napdb datasheet"""

import argparse
import csv
import json
import math
import re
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
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# plots
DPI = 80
FIGURE_SIZE = (7.0, 3.9)
LARGEST_PNG = 300_000
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
WAKE_VIEW_NS = (-30.0, 250.0)
OFF_VIEW_S = 100e-9

FIT_KEYS = ("gm_us", "gds_us", "rf_kohm", "x", "k_gds", "gload_us", "cload_ff", "cdrain_ff", "cgate_ff", "cfb_ff",
            "gm2_ma_v2", "gm3_ma_v3", "vcm_v", "sigma_pct")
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


def characteristics(run, results, specs):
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
            Line("Step error sigma", step.where, {"tt": step.value}, "dB", 4, "R", limit("step_sigma")),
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
            Line("Input IP3", "code 15", model_values(results, "im3", "iip3_dbv", "15"), "dBV", 1, "M"),
            Line("Input IP3", "code 0", model_values(results, "im3", "iip3_dbv", "0"), "dBV", 1, "M"),
            Line("Tone level for -40 dBc IM3", "code 15, each tone at the pins",
                 model_values(results, "im3", "level_40dbc_mv", "15"), "mV", 1, "M", "", min),
            Line("Tone level for -50 dBc IM3", "code 15, each tone at the pins",
                 model_values(results, "im3", "level_50dbc_mv", "15"), "mV", 1, "M", "", min),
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
            Line("Start-up", "supply at 90 % to gain within 0.2 dB", corner_values(rows, "startup"), "ns", 0, "R",
                 limit("startup")),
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


def plot_im3(run, results, folder):
    figure, panels = plt.subplots(1, 2, figsize=FIGURE_SIZE, layout="constrained", sharey=True)
    measured = run.figure("twotone", "im3_dbc")
    levels = run.figure("twotone", "vin_mv")
    for axes, code in zip(panels, ("0", "15")):
        for corner in CORNERS:
            record = results["corners"][corner]["im3"]
            axes.semilogx(record["levels_mv"], record["codes"][code], "-", color=COLOURS[corner], linewidth=1,
                          label=corner)
            points = [point for point in results["corners"][corner]["im3_transistor"] if int(point["code"]) == int(code)]
            axes.semilogx([point["level_mv"] for point in points], [point["im3_dbc"] for point in points], "o",
                          color=COLOURS[corner], markersize=4, markerfacecolor="none")
            if code == "15":
                axes.semilogx([levels[corner]], [measured[corner]], "s", color=COLOURS[corner], markersize=4)
        for level in (-40, -50):
            axes.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
        axes.set(xlabel="each tone at the pins (mV peak differential)", title=f"Code {code}")
        axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
        axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axes.grid(alpha=0.3, which="both")
    panels[0].set_ylabel("IM3 (dBc)")
    panels[0].legend(fontsize=7)
    _save(figure, folder / "im3.png", f"{MODEL_COMMAND} (lines, circles) and {RUN_COMMAND} (squares, twotone bench)")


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


def write_document(run, results, specs, corners, out, synthetic_from=None):
    folder = out / "datasheet"
    folder.mkdir(parents=True, exist_ok=True)

    # Remove the old document first, so that a failed run leaves none behind
    (out / "datasheet.md").unlink(missing_ok=True)
    rows = run.rows
    verdict = run.verdict()
    views = run.views()
    groups = characteristics(run, results, specs)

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
    plot_im3(run, results, folder)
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
    loaded = run.figure("ac", "bw_2pf_mhz")
    bias = run.figure("wake", "bias_ns")
    hold = run.figure("wake", "vcm_off_mv")
    common_mode = next(line.values for _, lines in groups for line in lines if line.parameter.startswith("Output common"))
    supplies = [float(corners[name]["vdd"]) for name in CORNERS]
    temperatures = [float(corners[name]["temp"]) for name in CORNERS]
    array_view = " with the extracted gain array" if views.get("ac", {}).get("napdb_array") == "extracted" else ""
    lowest_cm = _worst_corner(common_mode, min)
    highest_cm = _worst_corner(common_mode, max)

    text = []
    add = text.append
    add("# napdb datasheet\n")
    add(f"*Generated by `make datasheet` ({SCRIPT}) from the run `{RUN_COMMAND}` (last line SIGNOFF {verdict}) "
        f"and from `{MODEL_COMMAND}` (build/model/results.json). Edit the script, not this file.*\n")
    if synthetic_from:
        add(f"**This copy was made from a model file that `{MODEL_COMMAND}` did not write ({synthetic_from}). "
            "Its model figures are not napdb's, so it is not a datasheet of the design.**\n")
    add(f"napdb is a fully differential variable-gain amplifier macro for the IF path of a SKY130 receiver. "
        f"It is placed between the downconversion mixer and the baseband ADC. Sixteen codes set a dB-linear gain "
        f"from {c00['tt']:.1f} dB to {c15['tt']:.1f} dB at tt, and the bandwidth at full gain is at least "
        f"{min(bandwidth.values()):.0f} MHz{array_view}. A power-down pin (en) wakes the "
        f"amplifier in {max(wake.values()):.0f} ns or less. The gain is a ratio of the transconductances of 27 "
        "identical unit cells, so process and temperature move it little. Each cell is an inverter-based "
        "differential pair with adaptive biasing, which switches set up either as an input transconductor or as a "
        "diode-connected load, after \"A high-linearity, low-noise, small-size programmable gain amplifier based "
        "on an inverter-based differential pair with adaptive biasing and a reconfiguration technique\" "
        "(Sections II and IV).\n")

    add("## Block diagram\n")
    add("```\n"
        "                      g0..g3                           en\n"
        "                        |                              |\n"
        " source  200 ohm  inp --+--------------------------+   |       outp --- 250 fF\n"
        " (floating)       inn --+  gain array              |---|------ outn --- 250 fF\n"
        "                        |  15 switched cells       |   |\n"
        "                        |  7 input null cells      |   |\n"
        "                        |  5 load null cells       |   |\n"
        "                        +--------------------------+   |\n"
        "                              | vbn          | en_x    |\n"
        "                        +------------+  +------------+ |\n"
        "              ibias ----| tail mirror|  | power-down |-+\n"
        "                        +------------+  +------------+\n"
        "```\n")
    add("The gain array contains 15 switched cells in groups of 1, 2, 4 and 8 on g0 to g3, 7 input null cells and "
        "5 load null cells. With c of the switched cells on the input side, the gain follows "
        "(c + 7)(1 - x) / (20 - c + k_gds + (c + 7) x), where x = 1 / (gm Rf) and k_gds lumps the output "
        "conductance of all 27 cells. A res_high_po resistor Rf from each cell output to its own gate sets the "
        "common mode. The tail mirror copies ibias into every unit tail at five times its value, and the "
        "power-down block opens footers under the pairs while the mirror stays biased.\n")

    add("## Features\n")
    add(f"- dB-linear gain over {min(span.values()):.1f} dB or more in 16 codes, within {max(error.values()):.2f} dB "
        "of its best-fit line at every corner, with no trim")
    add(f"- {min(bandwidth.values()):.0f} MHz or more at code 15 into 250 fF per side")
    add(f"- IM3 of {max(im3.values()):.0f} dBc or better at code 15 with two tones of 15 mV each")
    add(f"- {max(noise.values()):.2f} nV/rtHz input-referred noise at 10 MHz ({', '.join(noise)})")
    add(f"- {power['tt']:.2f} mW active at tt and {max(off_current.values()):.3f} uA or less powered down")
    add(f"- wake-up within {max(max(wake.values()), max(rewake.values())):.0f} ns of en rising, after any off time")
    add("- self-biased, DC-coupled input that needs no common-mode voltage from the source\n")

    add("## Pins\n")
    add(_table(["Pin", "Direction", "Description"], [
        "| inp, inn | input | Differential input, self-biased through Rf at V_cm |",
        "| outp, outn | output | Differential output at V_cm, in phase with the input |",
        "| g0 to g3 | input | Gain code c = g0 + 2 g1 + 4 g2 + 8 g3, static CMOS levels on vdd |",
        "| en | input | High for active. Low opens the footers and shorts inp to inn and outp to outn |",
        "| ibias | input | Reference current sunk into the mirror diode |",
        "| vdd, vss | supply | Supply and ground |",
    ]) + "\n")

    add("## Operating conditions\n")
    add(_table(["Parameter", "Min", "Typ", "Max", "Unit", "Note"], [
        f"| Supply vdd | {min(supplies):.2f} | {float(corners['tt']['vdd']):.2f} | {max(supplies):.2f} | V | |",
        f"| Temperature | {min(temperatures):g} | {float(corners['tt']['temp']):g} | {max(temperatures):g} | C | |",
        "| Reference current ibias | | 20 | | uA | sunk into the mirror diode |",
        "| Source resistance | | 100 | | ohm | per leg, floating differential source |",
        "| Source capacitance | 0 | | 2 | pF | from each input leg to ground |",
        "| Load capacitance | | 250 | | fF | from each output to ground |",
        "| g0 to g3, en | vss | | vdd | V | CMOS levels, 200 ps edges through 1 kohm in the benches |",
    ]) + "\n")
    add("The rows are judged at the four corners below. Each process is tied to one supply, one temperature "
        "and the passives of the same corner.\n")
    add(_table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Passives"], [
        f"| {name} | {corners[name]['process']} | {float(corners[name]['vdd']):.2f} | {float(corners[name]['temp']):g} "
        f"| {corners[name].get('res', 'typical')} |" for name in CORNERS]) + "\n")

    add("## Electrical characteristics\n")
    add("Min and max are taken over the four corners and typ is the tt corner. A figure judged at one corner "
        "alone is placed on the side of its limit, and its conditions name the corner.\n")
    add(f"The source column names the run behind each figure. R is `{RUN_COMMAND}` on transistors. "
        f"{views_sentence(views)} W is the same run's wake data, read by {SCRIPT}. M is the model "
        f"(`{MODEL_COMMAND}`), which computes the array by nodal analysis from unit-cell fits at each corner. "
        f"MT is the transistor run that `{MODEL_COMMAND}` makes for its mismatch comparison.\n")
    lines = []
    for title, group in groups:
        lines.append(f"| **{title}** | | | | | | | |")
        lines += [table_line(line) for line in group]
    add(_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source"], lines) + "\n")

    add("### Unit cell and model\n")
    add(f"The model takes these unit-cell fits at each corner (`{MODEL_COMMAND}`). gm and gds are per side in "
        "Gm mode, x is 1 / (gm Rf), and sigma is the cell-to-cell gm mismatch.\n")
    fit_rows = [("gm (uS)", "gm_us", 0), ("gds (uS)", "gds_us", 1), ("Rf (kohm)", "rf_kohm", 1), ("x", "x", 4),
                ("k_gds", "k_gds", 2), ("Load cell conductance (uS)", "gload_us", 0),
                ("Gate capacitance (fF)", "cgate_ff", 1), ("Drain capacitance (fF)", "cdrain_ff", 1),
                ("Feedback capacitance (fF)", "cfb_ff", 1), ("Output capacitance (fF)", "cload_ff", 1),
                ("gm'' (mA/V2)", "gm2_ma_v2", 3), ("gm''' (mA/V3)", "gm3_ma_v3", 3), ("V_cm (V)", "vcm_v", 3),
                ("gm sigma (%)", "sigma_pct", 2)]
    add(_table(["Fit"] + list(CORNERS), [
        f"| {label} | " + " | ".join(_format(results['corners'][corner]['fits'][key], digits) for corner in CORNERS)
        + " |" for label, key, digits in fit_rows]) + "\n")
    add("The model is compared with the same run's transistor figures at each corner.\n")
    comparisons = [
        ("Gain span (dB)", "model_span_db", span, 2),
        ("Gain error (dB)", "model_err_db", error, 3),
        ("Bandwidth at code 15 (MHz)", "model_bw_mhz", bandwidth, 1),
        ("IM3 at code 15 (dBc)", "model_im3_dbc", im3, 1),
        ("Noise at 10 MHz (nV/rtHz)", "model_en_nv", noise, 2),
    ]
    compare_lines = []
    for label, key, measured, digits in comparisons:
        model = model_values(results, "summary", key)
        cells = [f"{_format(model[corner], digits)} / {_format(measured.get(corner), digits) or 'not run'}"
                 for corner in CORNERS]
        compare_lines.append(f"| {label} | " + " | ".join(cells) + " |")
    deviation = model_values(results, "dev_db")
    compare_lines.append("| Gain per code, largest difference (dB) | "
                         + " | ".join(_format(deviation[corner], 3) for corner in CORNERS) + " |")
    add(_table(["Model / transistors"] + list(CORNERS), compare_lines) + "\n")
    add(f"The mismatch study draws every cell's gm from the fitted sigma with a fixed seed.\n")
    mismatch_rows = [("Samples", "samples", 0), ("Seed", "seed", 0), ("Step error sigma (dB)", "step_sigma_db", 4),
                     ("Mean gain error (dB)", "err_db_mean", 3), ("Worst gain error (dB)", "err_db_max", 3),
                     ("Share with gain error at most 0.5 dB", "yield_05", 4)]
    add(_table(["Mismatch study"] + list(CORNERS), [
        f"| {label} | " + " | ".join(_format(results['corners'][corner]['mismatch'][key], digits) for corner in CORNERS)
        + " |" for label, key, digits in mismatch_rows]) + "\n")
    failures = results["failures"]
    if failures:
        add(f"`{MODEL_COMMAND}` recorded these failures:\n")
        text.extend(f"- {line}" for line in failures)
        add("")
    else:
        add(f"`{MODEL_COMMAND}` recorded no failures.\n")
    misses = results.get("misses", [])
    if not isinstance(misses, list) or not all(isinstance(line, str) for line in misses):
        raise DatasheetError("the model's misses are not a list of sentences")
    if misses:
        add(f"`{MODEL_COMMAND}` ran every step, and the model misses the transistors here:\n")
        text.extend(f"- {line}" for line in misses)
        add("")

    add("## Typical curves\n")
    add("Every curve is drawn by `make datasheet`, and each caption names the run behind it.\n")
    add("![Gain and gain error against code](datasheet/gain.png)\n")
    add(f"Gain from the source EMF at 20 MHz, on transistors from `{RUN_COMMAND}` (gain bench, points) and from "
        f"`{MODEL_COMMAND}` (lines). The error is the distance from each corner's own best-fit line.\n")
    add("![Frequency response](datasheet/response.png)\n")
    add(f"Gain from the source EMF against frequency at codes 0 and 15, from `{RUN_COMMAND}` (ac bench). The "
        f"dotted line is code 15 at {worst_bandwidth}, the corner of least bandwidth, with 2 pF from each source leg "
        "to ground.\n")
    add("![IM3 against tone level](datasheet/im3.png)\n")
    add(f"IM3 against the level of each tone at the pins. Lines and circles come from `{MODEL_COMMAND}` (model and "
        f"its transistor points), and squares from `{RUN_COMMAND}` (twotone bench).\n")
    add("![Input-referred noise](datasheet/noise.png)\n")
    add(f"Input-referred noise at code 15 from `{MODEL_COMMAND}`, with the transistor figure of `{RUN_COMMAND}` "
        "(noise bench) at 10 MHz.\n")
    add("![Wake-up](datasheet/wake.png)\n")
    add(f"Gain over a sliding 50 MHz cycle after en rises, less its settled value, from `{RUN_COMMAND}` "
        f"(wake bench). The grey band is the {post.BAND_DB:g} dB window of the wake-up row.\n")
    add("![Output while powered down](datasheet/off_isolation.png)\n")
    add(f"Source EMF and output over the last {OFF_VIEW_S * 1e9:.0f} ns before en rises at {worst_isolation}, the "
        f"corner of least isolation, from `{RUN_COMMAND}` (wake bench).\n")

    add("## Application notes\n")
    add("### Output common mode and the ADC\n")
    add(f"Every cell sets its own common mode at vdd less the PMOS source-gate voltage, so V_cm follows process, "
        f"supply and temperature. It runs from {common_mode[lowest_cm]:.3f} V ({lowest_cm}) to "
        f"{common_mode[highest_cm]:.3f} V ({highest_cm}), taken as the settled input common mode in the wake data "
        "of the run, which equals the output common mode because Rf carries no DC current.\n")
    add(_table(["Corner"] + list(CORNERS),
               ["| V_cm (V) | " + " | ".join(f"{common_mode[corner]:.3f}" for corner in CORNERS) + " |"]) + "\n")
    add(f"A DC-coupled ADC must accept an input common mode over this whole range. An ADC with a fixed common mode "
        "must be AC-coupled and bias its own inputs, with its high-pass corner below the IF band. Every row holds "
        "with 250 fF from each output to ground, so the ADC input and the wiring to it must stay within that load "
        "to keep the bandwidth.\n")
    add("### Driving the input\n")
    add("The inputs bias themselves through Rf at V_cm, so the source must set no common mode. Drive inp and inn "
        "DC-coupled from a source that floats, such as the output of a passive mixer whose common mode is left "
        "open or the secondary of a balun with no centre-tap connection. A source that forces a common mode pulls "
        "current through Rf and moves every cell's operating point. Note that an NMOS passive mixer DC-coupled to "
        f"the input has its switches at V_cm, up to {common_mode[highest_cm]:.2f} V, where an LO swinging to vdd "
        "leaves them too little gate drive. Series coupling capacitors of the size that the IF needs let the input "
        "common mode settle only through Rf after wake-up, so wake-up becomes slow.\n")
    add("The input allows at most 2 pF from each input leg to ground, and the wake and start-up benches carry "
        f"exactly that. With 2 pF per leg the bandwidth at code 15 is {_range(loaded, 1, 'MHz')} "
        f"({_worst_corner(loaded, min)} lowest, `bw_2pf_mhz` of the ac bench in `{RUN_COMMAND}`)")
    holds = min(loaded.values()) >= specs["bandwidth"]["min"]
    text[-1] += (f", so the bandwidth row holds with the full capacitance.\n" if holds else
                 f", below the {specs['bandwidth']['min']:g} MHz of the bandwidth row.\n")
    largest = source_limit(results, specs)
    sweep = results["corners"]["tt"]["source"]["r_ohm"]
    add(f"The input resistance falls about tenfold from code 0 to code 15, so a larger source resistance divides "
        f"the high codes more and bends the gain law. The model sweeps the source resistance per leg at each "
        f"corner (`{MODEL_COMMAND}`). The table gives the gain error and span.\n")
    source_lines = []
    for index, resistance in enumerate(sweep):
        cells = []
        for corner in CORNERS:
            source = results["corners"][corner]["source"]
            if list(source["r_ohm"]) != list(sweep):
                raise DatasheetError(f"the source sweep at {corner} is not at the resistances of tt")
            cells.append(f"{source['err_db'][index]:.2f} / {source['span_db'][index]:.2f}")
        source_lines.append(f"| {resistance:.0f} | " + " | ".join(cells) + " |")
    add(_table(["Source per leg (ohm)"] + [f"{corner} error / span (dB)" for corner in CORNERS], source_lines) + "\n")
    if any(value is None for value in largest.values()):
        failing = ", ".join(corner for corner, value in largest.items() if value is None)
        add(f"At {failing} the gain rows fail even at the lowest resistance of the sweep.\n")
    elif all(math.isinf(value) for value in largest.values()):
        add(f"The gain error and span rows hold at every corner up to {sweep[-1]:g} ohm per leg, the end of the "
            "sweep.\n")
    else:
        corner = min(largest, key=largest.get)
        add(f"The gain error ({limit_text(specs['gain_error'])} dB) and span ({limit_text(specs['gain_span'])} dB) "
            f"hold at every corner up to about {largest[corner]:.0f} ohm per leg, a limit set at {corner}. Keep the "
            "source at or below that resistance.\n")
    add("### Enable and wake-up\n")
    add(f"While en is low the footers are open, inp is shorted to inn and outp to outn, and the supply current is "
        f"at most {max(off_current.values()):.4f} uA. The output carries the source at {max(isolation.values()):.1f} dB "
        f"or less. The signal nodes float towards vdd, {_range(hold, 0, 'mV')} above V_cm just before en rises. "
        "When en rises, the inputs are tied to the outputs for a fixed hold to bring them back to V_cm, and the ties "
        "then open. The hold restarts in full after any off time.\n")
    rewake_lines = []
    for name, label in (("t20_ns", "20 ns"), ("t45_ns", "45 ns"), ("t70_ns", "70 ns"), ("t150_ns", "150 ns")):
        values = run.figure("rewake", name)
        rewake_lines.append(f"| Wake-up after en low for {label} (ns) | "
                            + " | ".join(f"{values[corner]:.1f}" for corner in CORNERS) + " |")
    wake_lines = ["| Wake-up after a long off time (ns) | " + " | ".join(f"{wake[corner]:.1f}" for corner in CORNERS)
                  + " |"] + rewake_lines
    wake_lines.append("| Supply current within 1 % (ns) | " + " | ".join(f"{bias[corner]:.0f}" for corner in CORNERS)
                      + " |")
    add(_table(["Figure"] + list(CORNERS), wake_lines) + "\n")
    add(f"The gain is within {post.BAND_DB:g} dB of its settled value by the wake-up time, counted from en at half "
        f"supply (`{RUN_COMMAND}`, wake and rewake benches). The supply current settles later, within 1 % after "
        f"{_range(bias, 0, 'ns')} (`bias_ns`). You can take samples once the wake-up time has passed, but a "
        "measurement that needs the supply current or the power in its final state must wait for the bias "
        "settling time.\n")

    add("## Layout\n")
    add("The gain array is drawn by layout/napdb_array.tcl (`make layout`) as one common-centroid array of 27 unit "
        "cells with dummy cells at the row ends. The picture is drawn from its GDS by `make png`.\n")
    add("![Gain array layout](napdb_array.png)\n")

    (out / "datasheet.md").write_text("\n".join(text).rstrip() + "\n")
    print(f"datasheet: wrote {out / 'datasheet.md'} and {len(list(folder.glob('*.png')))} plots", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m napdb.datasheet",
                                     description="Write doc/datasheet.md and its plots from a sign-off run and the model.")
    parser.add_argument("--run", default="build/signoff/napdb", help="the sign-off run folder (default: %(default)s)")
    parser.add_argument("--model", default="build/model/results.json", help="the model results (default: %(default)s)")
    parser.add_argument("--out", default="doc", help="the folder for datasheet.md and datasheet/ (default: %(default)s)")
    parser.add_argument("--synthetic", action="store_true",
                        help="accept a model file that make model did not write, and mark the datasheet as not napdb's")
    args = parser.parse_args(argv)
    try:
        print(f"datasheet: reading the run in {args.run}", flush=True)
        run = Run(args.run)
        print(f"datasheet: reading the model results in {args.model}", flush=True)
        results = read_model(args.model, args.synthetic)
        specs, corners = read_limits()
        synthetic_from = results["made_by"] if results["made_by"] != MODEL_MADE_BY else None
        write_document(run, results, specs, corners, Path(args.out), synthetic_from)
    except MeasureError as error:
        print(f"Error: make datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
