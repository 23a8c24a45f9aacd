"""napdb low-power setting"""

import argparse
import json
import re
import sys
import time
import tomllib
from pathlib import Path

from napdb import studies
from napdb.studies import StudyError, simulate

ROOT = studies.ROOT
BUILD = ROOT / "build" / "lowpower"
RUNS = BUILD / "runs"
LIMITS = ROOT / "signoff" / "napdb.limits.toml"
MADE_BY = "napdb/lowpower.py (make lowpower)"
JOBS = 4

# reference currents in uA, walked down until a binding row misses
STEPS_UA = (17.5, 15, 12.5, 10, 7.5, 5, 2.5)
SPACING_UA = 2.5

# The bandwidth is allowed to fall, because a lower reference trades it for power.
TRADED = ("bandwidth",)

# figures for the datasheet's table, each the worst of its row over the corners
TABLE_ROWS = ("power", "bandwidth", "noise", "gain_error", "im3", "wake")

ROW_LINE = re.compile(r"^row (\w+), (met|missed)[^:]*: (\S+) (\S*) ?\((.*?)\) at ([^;\n]+)", re.MULTILINE)


def binding_rows(limits=LIMITS):
    """The specification's rows that gate sign-off, with the bench that judges each."""
    rows = tomllib.loads(Path(limits).read_text())["spec"]
    return {row["name"]: row["figure"].split(".")[0] for row in rows if not row.get("stretch")}


def read_rows(log_text):
    """Each row's verdict as signoff printed it: status, worst value, unit, limit and where."""
    rows = {}
    for name, status, value, unit, limit, where in ROW_LINE.findall(log_text):
        rows[name] = {"status": status, "value": float(value), "unit": unit, "limit": limit, "where": where.strip()}
    return rows


def verdict(rows, binding):
    """Whether every binding row but the traded ones was met, and the rows that missed."""
    judged = [name for name in binding if name not in TRADED]
    absent = [name for name in judged if name not in rows]
    if absent:
        raise StudyError(f"signoff printed no verdict for {', '.join(absent)}")
    missed = [name for name in judged if rows[name]["status"] != "met"]
    return not missed, missed


def setting_of(steps):
    """The lowest reference of an unbroken run of held steps from the top; None if the first missed."""
    lowest = None
    for step in steps:
        if not step["held"]:
            break
        lowest = step["ibias_ua"]
    return lowest


# Runs

def run_step(ibias_ua, benches, reuse, jobs):
    """Every bench at every corner of its rows, with mismatch samples, at one reference current."""
    name = f"ibias_{ibias_ua:g}u".replace(".", "p")
    arguments = [*benches, "--at", f"ibias={ibias_ua:g}u"]
    start = time.monotonic()
    folder = simulate(name, arguments, reuse, jobs, rows_may_miss=True, runs=RUNS)
    log = (RUNS / f"{name}.log").read_text(errors="replace")
    return {"ibias_ua": ibias_ua, "command": " ".join(["signoff", "sim", studies.CONFIG, *arguments]),
            "folder": str(folder.relative_to(ROOT)), "minutes": (time.monotonic() - start) / 60,
            "rows": read_rows(log)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m napdb.lowpower", description=__doc__.splitlines()[0])
    parser.add_argument("--steps", type=float, nargs="+", default=STEPS_UA,
                        help="reference currents in uA, from the highest, at most 2.5 uA apart")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--reuse", action="store_true", help="keep a finished simulation of the same command")
    args = parser.parse_args(argv)

    steps_ua = list(args.steps)
    if steps_ua != sorted(steps_ua, reverse=True) or any(
            high - low > SPACING_UA + 1e-9 for high, low in zip(steps_ua, steps_ua[1:])):
        parser.error(f"steps must fall from the highest, at most {SPACING_UA} uA apart")
    binding = binding_rows()
    benches = sorted(set(binding.values()))
    RUNS.mkdir(parents=True, exist_ok=True)
    print(f"lowpower: binding rows {', '.join(binding)}; benches {', '.join(benches)}", flush=True)

    # walk down until a binding row misses
    steps = []
    for ibias_ua in steps_ua:
        print(f"lowpower: ibias {ibias_ua:g} uA", flush=True)
        step = run_step(ibias_ua, benches, args.reuse, args.jobs)
        step["held"], step["missed"] = verdict(step["rows"], binding)
        steps.append(step)
        missed = ", ".join(step["missed"]) or "none"
        print(f"lowpower: ibias {ibias_ua:g} uA, {step['minutes']:.1f} min, binding rows missed: {missed}", flush=True)
        if not step["held"]:
            break

    setting = setting_of(steps)
    results = {"made_by": MADE_BY, "traded": list(TRADED), "table_rows": list(TABLE_ROWS),
               "setting_ua": setting, "steps": steps,
               "searched_to_a_miss": bool(steps) and not steps[-1]["held"]}
    (BUILD / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    print(f"lowpower: wrote {(BUILD / 'results.json').relative_to(ROOT)}", flush=True)
    if setting is None:
        print("lowpower: the first step already misses a binding row", flush=True)
    else:
        print(f"lowpower: lowest reference with every binding row but the bandwidth met: {setting:g} uA", flush=True)
    if not results["searched_to_a_miss"]:
        print("lowpower: no step missed, so a lower setting may exist below the last step", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"lowpower: {error}", file=sys.stderr)
        sys.exit(1)
