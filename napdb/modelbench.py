"""napdb model bench: fit the unit cell, simulate the whole circuit, compare.

signoff runs this command once for each corner, in the project's root, with
$SIGNOFF_HEADER (models, temperature, seed, vdd) and $SIGNOFF_NETLIST (the
blocks that the bench lists in its cell key) set. It simulates two decks
through them: benches/model_cell.sp, the unit cell's fits, and
benches/gain.sp, the whole circuit's gain at the 16 codes with the drawn
array as extracted. The model then predicts the gain per code from the fits
alone, and the bench prints the largest difference (dev_db) with the model's
span, error, bandwidth, noise and IM3 beside it. Any failed simulation or
unreadable result makes it exit non-zero and print no figure.
"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from napdb import model, post
from napdb.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FIT_DECK = ROOT / "benches" / "model_cell.sp"
GAIN_DECK = ROOT / "benches" / "gain.sp"

# Blocks that the netlist holds, so that a deck's own copies are dropped
LISTED = ("napdb_cell", "napdb")

# ngspice output that voids a run even when ngspice exits with 0
FAILURES = re.compile(r"^\s*(error|fatal)\b|singular matrix|timestep too small|gmin stepping failed|"
                      r"source stepping failed|no such vector|could not find a valid modelname|"
                      r"unknown subckt|is not defined|simulation\(s\) aborted|is not available or has zero length", re.IGNORECASE | re.MULTILINE)

NGSPICE_TIMEOUT_S = 1800


PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.MULTILINE | re.IGNORECASE)


class BenchError(RuntimeError):
    """A simulation of the model bench failed."""


def compose(deck, header, netlist, params=()):
    """The deck with the sign-off header and netlist, and no own copy of a listed block.

    Relative includes of blocks that are not listed (the schematic mirror) are made
    absolute, because the deck runs in the run folder.
    """
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    body = lines[1:]

    # Repeat the header's parameters last, because ngspice keeps the last .param
    # of a name and the deck's includes set their own defaults (ibias=20u).
    ends = [index for index, line in enumerate(body) if re.match(r"\s*\.end\s*$", line, re.IGNORECASE)]
    cut = ends[-1] if ends else len(body)
    body = body[:cut] + list(params) + body[cut:]

    for line in body:
        found = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if found:
            target = Path(found.group(1))
            if target.stem in LISTED:
                continue
            if not target.is_absolute():
                line = f".include {ROOT / target}"
        out.append(line)
    return "\n".join(out) + "\n"


def overrides(deck, header):
    """The header's .param lines for names that the deck or its bench includes also set."""
    texts = [Path(deck).read_text()]
    for target in re.findall(r"^\s*\.include\s+(benches/\S+)\s*$", texts[0], re.MULTILINE | re.IGNORECASE):
        texts.append((ROOT / target).read_text())
    own = {name.lower() for text in texts for name in PARAM.findall(text)}
    return [line for line in Path(header).read_text().splitlines()
            if (found := PARAM.match(line)) and found.group(1).lower() in own]


def run_deck(name, deck, folder, header, netlist):
    """Run one composed deck with ngspice in folder; fail on any sign of a failed simulation."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(compose(deck, header, netlist, overrides(deck, header)))
    log = Path(folder) / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice on {name} ran past {NGSPICE_TIMEOUT_S} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice on {name} exited with {done.returncode}; see {log}")
    bad = FAILURES.search(done.stdout + done.stderr)
    if bad:
        raise BenchError(f"ngspice on {name} reported {bad.group(0).strip()!r}; see {log}")


def transistor_gain(folder):
    """Gain from the source EMF per code, in dB, from the whole circuit's run."""
    table = post.read_table(Path(folder) / "gain.dat", ["frequency", "code", "gain_emf", "gain_pin"], len(post.CODES))
    figures = post.gain_figures(table)
    return np.array([figures[f"c{code:02d}_db"] for code in post.CODES])


def bench(folder, header, netlist):
    """Fits, model and transistor gains at one corner, as a dict of figures."""
    folder = Path(folder)
    run_deck("model_cell", FIT_DECK, folder, header, netlist)
    run_deck("gain", GAIN_DECK, folder, header, netlist)
    fits = model.read_fits(folder)
    wiring = model.read_wiring(netlist)
    predicted = model.gain_db(fits, wiring)
    measured = transistor_gain(folder)
    summary = model.summary(fits, wiring)
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "fits": fits.record(), "wiring": wiring.record(),
              "model_db": predicted.tolist(), "transistor_db": measured.tolist(), "summary": summary}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    figures = {"dev_db": float(np.max(np.abs(predicted - measured)))}
    figures |= summary
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m napdb.modelbench", description=__doc__.splitlines()[0])
    parser.parse_args(argv)

    def compute():
        folder = os.environ.get("SIGNOFF_DIR")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        for key, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
            if not value:
                raise BenchError(f"{key} is not set; signoff runs this bench")
        return bench(folder, header, netlist)

    return post.report("model bench", compute, (BenchError, MeasureError, model.FitError))


if __name__ == "__main__":
    sys.exit(main())
