"""napdb model studies"""

import argparse
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from napdb import measure, model, post  # noqa: E402
from napdb.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/napdb.toml"
BUILD = ROOT / "build" / "model"
RUNS = BUILD / "runs"
DOC = ROOT / "doc" / "model"
MADE_BY = "napdb/studies.py (make model)"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
JOBS = 3

# study settings
CELL_SAMPLES = 400
MODEL_SAMPLES = 10000
SEED = 20
GAIN_SAMPLES = 300
IM3_LEVELS_MV = np.geomspace(1.0, 60.0, 12)
IM3_CODES = (0, 4, 8, 12, 15)
TRANSISTOR_LEVELS_MV = (5, 15, 30)
TRANSISTOR_CODES = (0, 15)
IIP3_POINTS = 3
IM3_TARGETS_DBC = (-40, -50)
SOURCE_OHM = np.geomspace(50.0, 1000.0, 10)
NOISE_HZ = np.logspace(6, 9, 31)
ERROR_LIMIT_DB = 0.5

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class StudyError(RuntimeError):
    """A study step that could not give its figure."""


# Arithmetic

def iip3_dbv(levels_v, im3_dbc, points=IIP3_POINTS):
    """IIP3 in dBV from the lowest levels, on the third-order slope of 2 dB per dB, with the fitted slope."""
    levels_v = np.asarray(levels_v, dtype=float)
    im3_dbc = np.asarray(im3_dbc, dtype=float)
    usable = np.isfinite(im3_dbc) & (levels_v > 0)
    if usable.sum() < points:
        raise StudyError(f"IIP3 needs {points} levels with an IM3 figure, and {usable.sum()} have one")
    order = np.argsort(levels_v[usable])[:points]
    level_db = 20 * np.log10(levels_v[usable][order])
    im3 = im3_dbc[usable][order]
    slope = float(np.polyfit(level_db, im3, 1)[0])
    return float(np.mean(level_db - im3 / 2)), slope


def level_at(levels_v, im3_dbc, target_dbc):
    """Lowest level at which IM3 rises through target_dbc, interpolated in dB; None if it never does."""
    levels_v = np.asarray(levels_v, dtype=float)
    im3_dbc = np.asarray(im3_dbc, dtype=float)
    order = np.argsort(levels_v)
    levels_v, im3_dbc = levels_v[order], im3_dbc[order]
    if im3_dbc[0] >= target_dbc:
        return float(levels_v[0])
    for index in range(1, len(levels_v)):
        if im3_dbc[index] >= target_dbc:
            low, high = np.log10(levels_v[index - 1]), np.log10(levels_v[index])
            share = (target_dbc - im3_dbc[index - 1]) / (im3_dbc[index] - im3_dbc[index - 1])
            return float(10 ** (low + share * (high - low)))
    return None


def yield_within(errors_db, limit_db=ERROR_LIMIT_DB):
    """Share of samples whose gain error is at most limit_db."""
    errors_db = np.asarray(errors_db, dtype=float)
    if errors_db.size == 0 or not np.all(np.isfinite(errors_db)):
        raise StudyError("the yield needs finite errors")
    return float(np.count_nonzero(errors_db <= limit_db) / errors_db.size)


def cell_sigma(gm_delta_us, gm_us):
    """Cell-to-cell gm sigma as a share: the sigma of the pair difference over root 2, over the mean gm."""
    gm_delta_us = np.asarray(gm_delta_us, dtype=float)
    if gm_delta_us.size < 2:
        raise StudyError("the gm sigma needs at least two samples")
    return float(np.std(gm_delta_us, ddof=1) / math.sqrt(2) / np.mean(gm_us))


# Simulations

def simulate(name, arguments, reuse, jobs=JOBS, rows_may_miss=False, config=CONFIG, runs=RUNS):
    """Run signoff sim into runs/name; a finished run of the same command is kept when reuse is set."""
    command = ["signoff", "sim", config, *arguments]
    folder = runs / name
    stamp = runs / f"{name}.done"
    if reuse and stamp.is_file() and stamp.read_text().strip() == " ".join(command) and folder.is_dir():
        print(f"  {name}: kept the finished run in {folder.relative_to(ROOT)}", flush=True)
        KEPT.append(" ".join(command))
        return folder
    stamp.unlink(missing_ok=True)
    print(f"  {name}: {' '.join(command)}", flush=True)
    start = time.monotonic()
    with open(runs / f"{name}.log", "w") as log:
        done = subprocess.run(command + ["-j", str(jobs), "--out", str(folder)], cwd=ROOT, stdout=log,
                              stderr=subprocess.STDOUT, text=True)
    print(f"  {name}: {time.monotonic() - start:.0f} s, exit {done.returncode}", flush=True)

    # Accept exit 1 where only a row was missed, because rows judged at every level miss at
    # levels they were not written for. Each point's figure is then checked on its own.
    if done.returncode == 1 and rows_may_miss:
        text = (runs / f"{name}.log").read_text(errors="replace")
        if re.search(r"^row \S+, missed", text, re.MULTILINE) and not re.search(
                r"not measured|gave no value|exited with|\berror\b", text, re.IGNORECASE):
            print(f"  {name}: rows missed at levels they do not judge; every run printed its figures", flush=True)
            stamp.write_text(" ".join(command) + "\n")
            return folder
    if done.returncode != 0:
        raise StudyError(f"signoff sim for {name} exited with {done.returncode} (see {(runs / name).relative_to(ROOT)}.log)")
    stamp.write_text(" ".join(command) + "\n")
    return folder


def figures_in(path):
    """name = value lines of a log, as floats."""
    if not path.is_file():
        raise StudyError(f"{path.relative_to(ROOT)} is missing")
    return {name: float(value) for name, value in FIGURE.findall(path.read_text(errors="replace"))
            if _number(value)}


def _number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def last_param(deck, name):
    values = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", deck.read_text(errors="replace"), re.MULTILINE | re.IGNORECASE)
    if not values:
        raise StudyError(f"{deck.relative_to(ROOT)} sets no {name}")
    return float(values[-1])


def samples_of(folder, bench, corner, expected):
    found = sorted((folder / "spec" / bench).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(found) != expected:
        raise StudyError(f"the {bench} run at {corner} left {len(found)} sample folders, not {expected}")
    return found


# Studies of one corner

def cell_mismatch(folder, corner, failures):
    deltas, gms = [], []
    for sample in samples_of(folder, "cell", corner, CELL_SAMPLES):
        figures = figures_in(sample / "run.log")
        if "gm_delta_us" not in figures or "gm_us" not in figures:
            failures.append(f"Cell sample {sample.name} printed no gm_delta_us or gm_us, so it is left out of the sigma.")
            continue
        deltas.append(figures["gm_delta_us"])
        gms.append(figures["gm_us"])
    return len(deltas), cell_sigma(deltas, gms)


def im3_study(cell, corner, failures):
    codes, iip3, levels = {}, {}, {target: {} for target in IM3_TARGETS_DBC}
    for code in IM3_CODES:
        values = []
        for level in IM3_LEVELS_MV:
            try:
                values.append(model.im3_dbc(cell, code, level / 1e3))
            except (MeasureError, model.FitError) as error:
                failures.append(f"Model IM3 at {corner}, code {code}, {level:.3g} mV failed: {error}.")
                values.append(None)
        codes[str(code)] = values
        finite = np.array([math.nan if value is None else value for value in values])
        try:
            iip3[str(code)], slope = iip3_dbv(IM3_LEVELS_MV / 1e3, finite)
            if abs(slope - 2) > 0.2:
                failures.append(f"Model IM3 at {corner}, code {code} rises {slope:.2f} dB per dB at the lowest levels, "
                                f"not 2, so its IIP3 is not a third-order intercept.")
        except StudyError as error:
            failures.append(f"IIP3 at {corner}, code {code}: {error}.")
            iip3[str(code)] = None
        known = np.isfinite(finite)
        for target in IM3_TARGETS_DBC:
            found = level_at(IM3_LEVELS_MV[known] / 1e3, finite[known], target) if known.sum() >= 2 else None
            levels[target][str(code)] = None if found is None else found * 1e3
    return {"levels_mv": IM3_LEVELS_MV.tolist(), "codes": codes, "iip3_dbv": iip3,
            "level_40dbc_mv": levels[-40], "level_50dbc_mv": levels[-50]}


def transistor_im3(folder, corner, failures):
    points = {}
    for run in sorted((folder / "spec" / "twotone").glob(f"{corner}_*")):
        try:
            key = (int(last_param(run / "run.sp", "code")), round(last_param(run / "run.sp", "tone_mv"), 3))
            figures = figures_in(run / "post.log")
            if "im3_dbc" not in figures:
                raise StudyError(f"{run.name} printed no im3_dbc")
            points[key] = figures["im3_dbc"]
        except StudyError as error:
            failures.append(f"Two-tone run {run.name}: {error}.")
    found = []
    for code in TRANSISTOR_CODES:
        for level in TRANSISTOR_LEVELS_MV:
            value = points.get((code, float(level)))
            if value is None:
                failures.append(f"Two-tone run at {corner}, code {code}, {level} mV gave no figure.")
            found.append({"code": code, "level_mv": level, "im3_dbc": value})
    return found


def model_mismatch(cell, wiring, samples):
    gains = model.mismatch_gains_db(cell, wiring, MODEL_SAMPLES, SEED)
    laws = [model.law_figures(row) for row in gains]
    steps = np.array([law["msb_step_err_db"] for law in laws])
    errors = np.array([law["err_db"] for law in laws])
    record = {"cell_samples": samples, "sigma_pct": cell.sigma * 100, "samples": MODEL_SAMPLES, "seed": SEED,
              "step_sigma_db": float(np.std(steps, ddof=1)), "err_db_mean": float(errors.mean()),
              "err_db_max": float(errors.max()), "yield_05": yield_within(errors)}
    return record, steps, errors


def source_study(cell, wiring):
    errors, spans = [], []
    for resistance in SOURCE_OHM:
        law = model.law_figures(model.gain_db(cell, wiring, r_source=resistance))
        errors.append(law["err_db"])
        spans.append(law["span_db"])
    return {"r_ohm": SOURCE_OHM.tolist(), "err_db": errors, "span_db": spans}


def corner_study(corner, model_folder, cell_folder, twotone_folder, failures, histograms):
    print(f"corner {corner}", flush=True)
    record = {}
    folder = model_folder / "spec" / "model" / corner
    samples, sigma = 0, 0.0
    if cell_folder is not None:
        try:
            samples, sigma = cell_mismatch(cell_folder, corner, failures)
            print(f"  gm sigma {sigma * 100:.3f} % from {samples} cell samples", flush=True)
        except StudyError as error:
            failures.append(f"Cell-to-cell gm sigma at {corner}: {error}.")
    cell = model.read_fits(folder, sigma=sigma)
    wiring = model.read_wiring(folder / "cells.spice")
    saved = json.loads((folder / "model.json").read_text())
    predicted = model.gain_db(cell, wiring)
    transistor = np.array(saved["transistor_db"], dtype=float)
    record |= {"fits": cell.record(), "dev_db": float(np.max(np.abs(predicted - transistor))),
               "model_db": predicted.tolist(), "transistor_db": transistor.tolist(),
               "summary": model.summary(cell, wiring)}
    print(f"  dev_db {record['dev_db']:.4f}", flush=True)

    # noise and response
    record["noise"] = {"freq_hz": NOISE_HZ.tolist(),
                       "en_nv": [model.noise_density(cell, wiring, 15, frequency) * 1e9 for frequency in NOISE_HZ]}
    frequencies, low = model.response_db(cell, wiring, 0)
    _, high = model.response_db(cell, wiring, 15)
    record["response"] = {"freq_hz": frequencies.tolist(), "c00_db": low.tolist(), "c15_db": high.tolist()}

    # IM3 of the model and of the transistors
    record["im3"] = im3_study(cell, corner, failures)
    print(f"  IIP3 {record['im3']['iip3_dbv']} dBV", flush=True)
    record["im3_transistor"] = transistor_im3(twotone_folder, corner, failures) if twotone_folder else []

    # mismatch
    if sigma > 0:
        record["mismatch"], steps, errors = model_mismatch(cell, wiring, samples)
        histograms[corner] = (steps, errors)
        print(f"  step sigma {record['mismatch']['step_sigma_db']:.4f} dB, yield {record['mismatch']['yield_05']:.4f}",
              flush=True)
    else:
        record["mismatch"] = None
        failures.append(f"The mismatch study at {corner} was not run, because the cell-to-cell gm sigma is missing.")

    record["source"] = source_study(cell, wiring)
    return record


def gain_mismatch(folder, failures):
    steps, errors = [], []
    for sample in samples_of(folder, "gain", "tt", GAIN_SAMPLES):
        try:
            table = post.read_table(sample / "gain.dat", ["frequency", "code", "gain_emf", "gain_pin"], len(post.CODES))
            figures = post.gain_figures(table)
        except MeasureError as error:
            failures.append(f"Transistor gain sample {sample.name}: {error}.")
            continue
        steps.append(figures["msb_step_err_db"])
        errors.append(figures["err_db"])
    if len(steps) < 2:
        raise StudyError("fewer than two transistor gain samples could be read")
    record = {"corner": "tt", "samples": len(steps), "step_sigma_db": float(np.std(steps, ddof=1)),
              "err_db_max": float(np.max(errors))}
    return record, np.array(steps), np.array(errors)


# Figures

def _stamp(figure):
    figure.text(0.99, 0.01, f"make model ({MADE_BY.split()[0]})", ha="right", va="bottom", fontsize=6, color="0.4")


def _save(figure, name):
    _stamp(figure)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    path = DOC / name
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"  wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)", flush=True)


def plot_im3(corners):
    figure, axes = plt.subplots(2, 2, figsize=(8, 6), sharex=True, sharey=True)
    for axis, (corner, record) in zip(axes.flat, corners.items()):
        for code, colour in (("0", "tab:blue"), ("15", "tab:red")):
            values = [math.nan if value is None else value for value in record["im3"]["codes"][code]]
            axis.semilogx(record["im3"]["levels_mv"], values, color=colour, label=f"model, code {code}")
            points = [(point["level_mv"], point["im3_dbc"]) for point in record["im3_transistor"]
                      if str(point["code"]) == code and point["im3_dbc"] is not None]
            if points:
                axis.semilogx(*zip(*points), "o", color=colour, label=f"transistors, code {code}")
        for target in IM3_TARGETS_DBC:
            axis.axhline(target, color="0.6", linewidth=0.8, linestyle="--")
        axis.set_title(corner, fontsize=9)
        axis.grid(True, which="both", linewidth=0.3)
    for axis in axes[1]:
        axis.set_xlabel("tone at the pins (mV peak differential)")
    for axis in axes[:, 0]:
        axis.set_ylabel("IM3 (dBc)")
    axes[0, 0].legend(fontsize=7)
    _save(figure, "im3_level.png")


def plot_mismatch(histograms, transistor):
    if "tt" not in histograms:
        return
    steps, errors = histograms["tt"]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, values, label in ((axes[0], steps, "code 7 to 8 step error (dB)"), (axes[1], errors, "gain error (dB)")):
        bins = np.linspace(min(values.min(), *(transistor[label] if transistor else [values.min()])),
                           max(values.max(), *(transistor[label] if transistor else [values.max()])), 50)
        axis.hist(values, bins=bins, density=True, color="tab:blue", alpha=0.6, label=f"model, {len(values)} samples")
        if transistor:
            axis.hist(transistor[label], bins=bins, density=True, histtype="step", color="tab:red", linewidth=1.2,
                      label=f"transistors, {len(transistor[label])} samples")
        axis.set_xlabel(label)
        axis.set_yticks([])
    axes[0].legend(fontsize=7)
    figure.suptitle("mismatch at tt", fontsize=9)
    _save(figure, "mismatch_tt.png")


def plot_source(corners):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, record in corners.items():
        axes[0].semilogx(record["source"]["r_ohm"], record["source"]["err_db"], marker=".", label=corner)
        axes[1].semilogx(record["source"]["r_ohm"], record["source"]["span_db"], marker=".", label=corner)
    axes[0].set_ylabel("gain error (dB)")
    axes[1].set_ylabel("span (dB)")
    for axis in axes:
        axis.set_xlabel("source resistance per leg (ohm)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=7)
    _save(figure, "source_resistance.png")


def plot_noise(corners):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, record in corners.items():
        axes[0].loglog(record["noise"]["freq_hz"], record["noise"]["en_nv"], label=corner)
        line, = axes[1].semilogx(record["response"]["freq_hz"], record["response"]["c15_db"], label=corner)
        axes[1].semilogx(record["response"]["freq_hz"], record["response"]["c00_db"], color=line.get_color(), linestyle="--")
    axes[0].set_ylabel("input noise, code 15 (nV/rtHz)")
    axes[1].set_ylabel("gain from the source (dB), codes 15 and 0")
    for axis in axes:
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=7)
    _save(figure, "noise_response.png")


# Tables

def _cell(value, form="{:.2f}", none="n/a"):
    return none if value is None else form.format(value)


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def write_tables(results):
    corners = results["corners"]
    text = [f"<!-- Generated by {MADE_BY}; edit the script, not this file. -->", "", "# Model studies", ""]
    text += ["The figures below come from napdb/model.py with the unit-cell fits of the model bench at each corner, "
             "and from transistor runs of the cell, gain and two-tone benches. Run `make model` to make them again. "
             "Every plot in this folder was made by the same command.", ""]
    if results.get("kept_runs"):
        text += ["These simulations were not run again but kept from an earlier run of the same command "
                 "(`make model REUSE=1`): " + "; ".join(f"`{command}`" for command in results["kept_runs"]) + ".", ""]

    text += ["## Mismatch", "",
             f"The cell-to-cell gm sigma is fitted from {CELL_SAMPLES} Monte Carlo samples of the cell bench at each corner. "
             f"The model then draws {MODEL_SAMPLES} samples (seed {SEED}) of one gm factor per cell. "
             f"The yield counts samples whose gain error is at most {ERROR_LIMIT_DB} dB.", ""]
    rows = []
    for corner, record in corners.items():
        found = record.get("mismatch")
        if not found:
            rows.append([corner, "failed", "", "", "", "", ""])
            continue
        rows.append([corner, str(found["cell_samples"]), f"{found['sigma_pct']:.3f}", f"{found['step_sigma_db']:.4f}",
                     f"{found['err_db_mean']:.3f}", f"{found['err_db_max']:.3f}", f"{found['yield_05'] * 100:.2f} %"])
    text += [_table(["corner", "cell samples", "gm sigma (%)", "step sigma (dB)", "mean error (dB)", "worst error (dB)",
                     "yield"], rows), ""]
    transistor = results.get("mismatch_transistor")
    if transistor:
        text += [f"The {transistor['samples']}-sample transistor gain run at tt gives a step sigma of "
                 f"{transistor['step_sigma_db']:.4f} dB and a worst gain error of {transistor['err_db_max']:.3f} dB.", ""]
    text += ["![mismatch at tt](mismatch_tt.png)", "", "Made by `make model` (napdb/studies.py).", ""]

    text += ["## Intermodulation", "",
             "IIP3 is given in dBV of one tone's peak differential amplitude at the pins, extrapolated at 2 dB per dB "
             f"from the lowest {IIP3_POINTS} levels. The levels for -40 and -50 dBc are read from the model's sweep "
             f"from {IM3_LEVELS_MV[0]:g} to {IM3_LEVELS_MV[-1]:g} mV.", ""]
    rows = []
    for corner, record in corners.items():
        im3 = record["im3"]
        for code in ("0", "15"):
            rows.append([corner, code, _cell(im3["iip3_dbv"].get(code)), _cell(im3["level_40dbc_mv"].get(code), "{:.1f}", "above 60"),
                         _cell(im3["level_50dbc_mv"].get(code), "{:.1f}", "above 60")])
    text += [_table(["corner", "code", "IIP3 (dBV)", "-40 dBc at (mV)", "-50 dBc at (mV)"], rows), ""]
    rows = []
    for corner, record in corners.items():
        for point in record["im3_transistor"]:
            modelled = None
            try:
                modelled = model.im3_dbc(CELLS[corner], point["code"], point["level_mv"] / 1e3)
            except (MeasureError, model.FitError, KeyError):
                pass
            difference = None if modelled is None or point["im3_dbc"] is None else modelled - point["im3_dbc"]
            rows.append([corner, str(point["code"]), f"{point['level_mv']:g}", _cell(modelled), _cell(point["im3_dbc"], none="failed"),
                         _cell(difference, "{:+.1f}")])
    text += [_table(["corner", "code", "tone (mV)", "model (dBc)", "transistors (dBc)", "model less transistors (dB)"], rows), ""]
    text += ["The model's IM3 is a model failure. Both the model and the transistors turn up steeply above about 10 mV "
             "per tone at code 15, but the model turns up at a lower level, so at 15 mV it is pessimistic by several "
             "dB (the table above gives each difference). At code 0 it is optimistic by up to about 12 dB instead. "
             "Its memoryless "
             "decomposition was checked with 1-D polynomial fits of each cell's DC current (orders 5 to 9, several "
             "ranges), a 2-D fit of the Gm cell's current against gate and output voltage, and a load cell whose "
             "output common mode floats. None of these closed the gap. A single polynomial over the whole sweep "
             "missed the cells' slope at V_cm by 1 to 3 %, so the model now uses the swept curves through splines. "
             "That matches the small-signal gain and narrowed the gap at tt, code 15 and 15 mV from about 20 dB to "
             "about 9 dB. The rest is not explained. A DC sweep and AC analysis of the whole extracted array at code 15 "
             "agree once both are referred to the same plane (3.221 from the source EMF and 3.376 at the pins at tt, "
             "from benches/dcgain.sp), so the gain's derivative is no part of the gap. Use the two-tone bench for any "
             "IM3 figure that is quoted as a limit.", ""]
    text += ["![IM3 against level](im3_level.png)", "", "Made by `make model` (napdb/studies.py). Lines are the model, "
             "points are the two-tone bench, dashed lines are -40 and -50 dBc.", ""]

    text += ["## Source resistance", "",
             "The input resistance falls about tenfold from code 0 to code 15, so a source other than 100 ohm per leg "
             "bends the law. The table gives the model's gain error and span per source resistance.", ""]
    rows = []
    for index, resistance in enumerate(SOURCE_OHM):
        row = [f"{resistance:.0f}"]
        for record in corners.values():
            row += [f"{record['source']['err_db'][index]:.3f}", f"{record['source']['span_db'][index]:.2f}"]
        rows.append(row)
    header = ["R per leg (ohm)"] + [f"{corner} {name}" for corner in corners for name in ("error (dB)", "span (dB)")]
    text += [_table(header, rows), "", "![source resistance](source_resistance.png)", "",
             "Made by `make model` (napdb/studies.py).", ""]

    text += ["## Noise and response", "", "Input-referred noise at code 15, from the model.", ""]
    marks = [1e6, 1e7, 1e8, 1e9]
    rows = []
    for corner, record in corners.items():
        frequencies = np.array(record["noise"]["freq_hz"])
        rows.append([corner] + [f"{record['noise']['en_nv'][int(np.argmin(abs(frequencies - mark)))]:.2f}" for mark in marks])
    text += [_table(["corner", "1 MHz (nV/rtHz)", "10 MHz", "100 MHz", "1 GHz"], rows), "",
             "![noise and response](noise_response.png)", "",
             "Made by `make model` (napdb/studies.py). The response plot shows code 15 solid and code 0 dashed.", ""]

    text += ["## Agreement and failures", ""]
    rows = [[corner, f"{record['dev_db']:.4f}", f"{record['summary']['model_bw_mhz']:.0f}"] for corner, record in corners.items()]
    text += [_table(["corner", "model less transistors, worst code (dB)", "model bandwidth at code 15 (MHz)"], rows), ""]
    if results["failures"]:
        text += ["These steps failed:", ""] + [f"- {failure}" for failure in results["failures"]] + [""]
    else:
        text += ["No step failed.", ""]
    if results["misses"]:
        text += ["Every step ran, but the model misses the transistors here:", ""] + [f"- {miss}" for miss in results["misses"]] + [""]
    path = DOC / "studies.md"
    path.write_text("\n".join(text))
    print(f"  wrote {path.relative_to(ROOT)}", flush=True)


# Command

CELLS = {}

# The model's IM3 counts as a miss when it lies further than this from the two-tone bench
IM3_AGREEMENT_DB = 3.0

# simulations taken from an earlier run of the same command (--reuse)
KEPT = []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m napdb.studies", description="The model's long studies at every corner.")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"simulations at once (default {JOBS})")
    parser.add_argument("--reuse", action="store_true", help="keep a finished simulation of the same command in build/model/runs")
    args = parser.parse_args(argv)
    RUNS.mkdir(parents=True, exist_ok=True)
    DOC.mkdir(parents=True, exist_ok=True)
    reuse = args.reuse
    jobs = args.jobs
    if jobs < 1:
        parser.error("--jobs must be at least 1")
    failures = []
    misses = []
    corner_list = ",".join(CORNERS)
    start = time.monotonic()

    # simulations
    print("simulations", flush=True)
    folders = {}
    steps = {
        "model": ["model", "--corner", corner_list],
        "cell_mc": ["cell", "--corner", corner_list, "--samples", str(CELL_SAMPLES)],
        "twotone": ["twotone", "--corner", corner_list, "--at", "code=" + ",".join(map(str, TRANSISTOR_CODES)),
                    "--at", "tone_mv=" + ",".join(map(str, TRANSISTOR_LEVELS_MV))],
        "gain_mc_tt": ["gain", "--corner", "tt", "--samples", str(GAIN_SAMPLES)],
    }
    for name, arguments in steps.items():
        try:
            folders[name] = simulate(name, arguments, reuse, jobs, rows_may_miss=name == "twotone")
        except (StudyError, OSError) as error:
            failures.append(f"{error}.")
            folders[name] = None

    # studies per corner
    results = {"made_by": MADE_BY, "corners": {}, "mismatch_transistor": None, "failures": failures, "misses": misses,
               "kept_runs": KEPT}
    histograms = {}
    if folders["model"] is None:
        failures.append("No corner could be studied, because the model bench did not run.")
    else:
        for corner in CORNERS:
            try:
                results["corners"][corner] = corner_study(corner, folders["model"], folders["cell_mc"], folders["twotone"],
                                                          failures, histograms)
                folder = folders["model"] / "spec" / "model" / corner
                CELLS[corner] = model.read_fits(folder)
            except (StudyError, MeasureError, model.FitError, OSError, ValueError, KeyError) as error:
                failures.append(f"The studies at {corner} stopped: {error}.")

    # transistor mismatch at tt
    transistor = None
    if folders["gain_mc_tt"] is not None:
        try:
            results["mismatch_transistor"], steps_db, errors_db = gain_mismatch(folders["gain_mc_tt"], failures)
            transistor = {"code 7 to 8 step error (dB)": steps_db, "gain error (dB)": errors_db}
        except StudyError as error:
            failures.append(f"The transistor mismatch run at tt: {error}.")

    # IM3 against the transistors
    for corner, record in results["corners"].items():
        for point in record["im3_transistor"]:
            if point["code"] == 15 and point["level_mv"] == 15 and point["im3_dbc"] is not None:
                modelled = model.im3_dbc(CELLS[corner], 15, 15e-3)
                if abs(modelled - point["im3_dbc"]) > IM3_AGREEMENT_DB:
                    misses.append(f"Model IM3 at {corner}, code 15, 15 mV is {modelled:.1f} dBc where the two-tone "
                                  f"bench gives {point['im3_dbc']:.1f} dBc, so the memoryless cell model does not "
                                  f"reproduce the transistors' IM3 within {IM3_AGREEMENT_DB:g} dB.")

    # outputs
    print("outputs", flush=True)
    (BUILD / "results.json").write_text(json.dumps(results, indent=1, default=_plain) + "\n")
    print(f"  wrote {(BUILD / 'results.json').relative_to(ROOT)}", flush=True)
    if results["corners"]:
        plot_im3(results["corners"])
        plot_mismatch(histograms, transistor)
        plot_source(results["corners"])
        plot_noise(results["corners"])
    write_tables(results)
    print(f"done in {time.monotonic() - start:.0f} s, {len(failures)} failures", flush=True)
    for failure in failures:
        print(f"  failed: {failure}", flush=True)
    for miss in misses:
        print(f"  model miss: {miss}", flush=True)
    return 1 if failures else 0


def _plain(value):
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON")


if __name__ == "__main__":
    sys.exit(main())
