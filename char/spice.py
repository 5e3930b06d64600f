import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .config import ROOT, CharError

# transient accuracy: tighter than signoff's arcs runs, so that the tables are not the looser ones
OPTIONS = ".option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-10"
# every transient prints at this step and may take no longer one
STEP_PS = 0.5
MAX_POINTS = 40000


EXTRACTED = ROOT / "build" / "extracted"


def netlist(cell, folder=EXTRACTED):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise CharError(f"{cell}: no extracted netlist {path} (signoff extract signoff/cml.toml {cell})")
    return path.resolve()


def prepare(folder, pdk_root):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    kit = (Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    # the kit's file leaves ngspice one thread a core; a pool of nproc runs wants one each
    (folder / ".spiceinit").write_text(kit + "\nset num_threads=1\n")
    return folder


def tran(stop_s):
    """The tran line, bounded by a count of printed points."""
    points = math.ceil(stop_s / (STEP_PS * 1e-12))
    if points > MAX_POINTS:
        raise CharError(f"a transient of {stop_s * 1e9:.3g} ns would print {points} points, over {MAX_POINTS}")
    return f"tran {STEP_PS}p {stop_s * 1e12:.6g}p 0 {STEP_PS}p"


def run(folder, deck, where):
    """Runs deck.sp in folder with one ngspice thread; the waves of wave.txt as columns."""
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        rc = subprocess.call(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=log,
                             stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if rc != 0 or "timestep too small" in text or "no convergence" in text.lower():
        first = next((line for line in text.splitlines() if "rror" in line or "too small" in line), f"exit {rc}")
        raise CharError(f"{where}: ngspice did not converge or failed ({first.strip()}); "
                        f"see {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}/ngspice.log")
    wave = folder / "wave.txt"
    if not wave.is_file():
        raise CharError(f"{where}: ngspice wrote no waves")
    data = np.loadtxt(wave, ndmin=2)
    if data.shape[0] < 3 or not np.isfinite(data).all():
        raise CharError(f"{where}: the waves are empty or hold a value that is not a number")
    return data


def crossing(t, v, level, rising, after):
    """First time after `after` at which v crosses level in the given sense, linearly interpolated."""
    start = np.searchsorted(t, after)
    a, b = v[start:-1], v[start + 1:]
    hits = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    if not len(hits):
        return None
    k = start + hits[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def charge(t, i, start, stop):
    """What a source delivered between start and stop, less its current at stop."""
    keep = (t >= start) & (t <= stop)
    tt, ii = t[keep], i[keep]
    if len(tt) < 2:
        return 0.0
    ii = ii - ii[-1]
    return float(np.sum((ii[1:] + ii[:-1]) / 2 * np.diff(tt)))
