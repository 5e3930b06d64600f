#!/usr/bin/env python3
"""Runs the review decks of issue 6 and prints the figures that its cases 1 to 3 rest on.

Each deck runs alone in build/review/DECK/ with the kit's .spiceinit, one thread. The runner exits
non-zero when ngspice fails, prints an error, or leaves a measure or a data table missing.
"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RUNS = ROOT / "build" / "review"
PDK = "ihp-sg13g2"

I0 = 10e-9          # a good detector's current at the level a per-corner rule names
EXC = 0.150         # the excursion the detector rows must flag, V
N_GROUP = 16        # detectors on one det_load, the tiling default

DECKS = {
    "case1_vtest_ss": ["vtest_320", "vtest_420"],
    "case1_vtest_ff": ["vtest_320", "vtest_420"],
    "case2_stacked_ss": ["vtest_buf", "i_buf", "i_and2"],
}


def fail(msg):
    print(f"run.py: {msg}", file=sys.stderr)
    sys.exit(1)


def run(stem, wanted):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    folder = RUNS / stem
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(pdk_root) / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", str(HERE / f"{stem}.cir")], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / f"{stem}.log").write_text(log)
    if proc.returncode != 0:
        fail(f"{stem}: ngspice exited with {proc.returncode}")
    errors = [ln for ln in log.splitlines() if re.match(r"\s*error", ln, re.I)]
    if errors:
        fail(f"{stem}: {errors[0].strip()}")
    meas = {}
    for ln in log.splitlines():
        m = re.match(r"^(\w+)\s+=\s+(\S+)", ln)
        if m:
            try:
                meas[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    missing = [w for w in wanted if w not in meas or not math.isfinite(meas[w])]
    if missing:
        fail(f"{stem}: measure missing: {', '.join(missing)}")
    table = folder / f"{stem}.dat"
    if not table.exists():
        fail(f"{stem}: data table {table.name} missing")
    data = np.loadtxt(table, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        fail(f"{stem}: data table {table.name} short or not finite")
    return meas, data


def at(x, y, x0):
    return float(np.interp(x0, x, y))


def level_for(x, y, target):
    """The sweep value at which a current that only rises or only falls meets target."""
    if y[0] > y[-1]:
        x, y = x[::-1], y[::-1]
    return float(np.interp(target, y, x))


def case1(ss, ff):
    dies = {"ss": ss, "ff": ff}
    grid = ss[1][:, 0]
    if not np.allclose(grid, ff[1][:, 0]):
        fail("case 1: the two dies were swept on different VTEST grids")
    cur = {}
    for die, (meas, data) in dies.items():
        cur[(die, 320)] = (data[:, 1], data[:, 2], meas["vtest_320"])
        cur[(die, 420)] = (data[:, 3], data[:, 4], meas["vtest_420"])
    print("case 1: one detector per leg, 1.08 V, 125 C; I0 = 10 nA at the level named for a die")
    own = {}
    for (die, swing), (good, bad, vt) in cur.items():
        g, b = at(grid, good, vt), at(grid, bad, vt)
        r = b / g
        margin = (N_GROUP - 1 + r) / N_GROUP
        slope = EXC * 1e3 / math.log10(r)
        own[(die, swing)] = (vt, r, margin)
        print(f"  {die} die, {swing} mV swing: named VTEST {vt * 1e3:.1f} mV; a 150 mV fault draws "
              f"{r:.1f} I0 (S = {slope:.1f} mV/dec over it); 15 good + 1 fault over 16 good = "
              f"{margin:.2f}, a window of {slope * math.log10(margin):.0f} mV of low level")

    def trip(key):
        return math.sqrt(N_GROUP * (N_GROUP - 1 + own[key][1]))

    slow, fast = ("ss", 320), ("ff", 420)
    vt_a, vt_b = own[slow][0], own[fast][0]
    good_ff = N_GROUP * at(grid, cur[fast][0], vt_a) / I0
    print(f"  VTEST named for the slow die ({vt_a * 1e3:.1f} mV): 16 good gates of the fast die "
          f"draw {good_ff:.0f} I0 against a trip of {trip(slow):.0f} I0")
    bad_ss = ((N_GROUP - 1) * at(grid, cur[slow][0], vt_b) + at(grid, cur[slow][1], vt_b)) / I0
    print(f"  VTEST named for the fast die ({vt_b * 1e3:.1f} mV): the slow die's group with one "
          f"150 mV fault draws {bad_ss:.2f} I0 against a trip of {trip(fast):.0f} I0")
    # The det_load trips at one current, set once by its own parts, not by the die.
    t_abs = trip(slow) * I0
    print(f"  det_load trip held at {t_abs * 1e9:.0f} nA; VTEST range over which it parts 16 good "
          "gates from 15 good and one 150 mV fault:")
    window = {}
    for key, (good, bad, _) in cur.items():
        window[key] = ((N_GROUP * good < t_abs) & ((N_GROUP - 1) * good + bad > t_abs))
        span = grid[window[key]]
        if span.size == 0:
            fail(f"case 1: no VTEST parts the groups of the {key[0]} die at {key[1]} mV")
        print(f"    {key[0]} die, {key[1]} mV swing: {span.min() * 1e3:.0f} to "
              f"{span.max() * 1e3:.0f} mV")
    for s_swing, f_swing in ((320, 420), (320, 320), (420, 420), (420, 320)):
        both = window[("ss", s_swing)] & window[("ff", f_swing)]
        step = (grid[1] - grid[0]) * 1e3
        shared = f"{both.sum() * step:.0f} mV" if both.any() else "none"
        print(f"  one VTEST for an ss die at {s_swing} mV and an ff die at {f_swing} mV: "
              f"shared range {shared}")


def case2(meas, data):
    leg, cur = data[:, 0], data[:, 1]
    i0 = meas["i_buf"]
    lbuf, land = 1.08 - 0.40, 1.08 - 0.30
    r_buf = at(leg, cur, lbuf - EXC) / i0
    t = math.sqrt(N_GROUP * (N_GROUP - 1 + r_buf))
    v_star = level_for(leg, cur, (t - (N_GROUP - 1)) * i0)
    v_quiet = level_for(leg, cur, t / N_GROUP * i0)
    lo, hi = np.searchsorted(leg, lbuf - 0.01), np.searchsorted(leg, lbuf + 0.01)
    s_src = -(leg[hi] - leg[lo]) * 1e3 / math.log10(cur[hi] / cur[lo])
    print("case 2: ss die, 1.08 V, 125 C; VTEST named for cml_buf's low "
          f"({meas['vtest_buf'] * 1e3:.1f} mV), I0 = {i0 * 1e9:.2f} nA")
    print(f"  leg slope at cml_buf's low: {s_src:.1f} mV/dec; a 150 mV buffer fault draws "
          f"{r_buf:.1f} I0; trip midway (geometric) between 16 and {N_GROUP - 1 + r_buf:.0f} I0: "
          f"{t:.1f} I0")
    print(f"  cml_and2 leg at its normal low draws {meas['i_and2'] / i0:.3f} I0; 150 mV below it "
          f"draws {at(leg, cur, land - EXC) / i0:.2f} I0, so the group draws "
          f"{N_GROUP - 1 + at(leg, cur, land - EXC) / i0:.1f} I0 against the trip")
    drop_and2, drop_buf = (land - v_star) * 1e3, (lbuf - v_star) * 1e3
    print(f"  the trip needs a leg at {v_star * 1e3:.0f} mV: a drop of {drop_and2:.0f} mV for "
          f"cml_and2, {drop_buf:.0f} mV for cml_buf")
    print(f"  with no margin left: a gate type may sit at most {EXC * 1e3 - drop_buf:.0f} mV above "
          f"cml_buf's low (150 mV flagged) and a group of 16 of one type at most "
          f"{(lbuf - v_quiet) * 1e3:.0f} mV below it (no false flag)")
    return s_src


def case3(ss, s_src):
    grid, good, vt = ss[1][:, 0], ss[1][:, 1], ss[0]["vtest_320"]
    lo, hi = np.searchsorted(grid, vt - 0.01), np.searchsorted(grid, vt + 0.01)
    s_gate = (grid[hi] - grid[lo]) * 1e3 / math.log10(good[hi] / good[lo])
    # The detector's threshold mismatch scaled by area from the figure of the design review of the
    # architecture, DR8: 46 mV at 3 sigma for 0.5 um x 0.13 um.
    sigma_vt = 46.0 / 3 * math.sqrt(0.5 * 0.13 / (1.0 * 0.5))
    s_ln = sigma_vt / s_gate * math.log(10)
    mean = math.exp(s_ln ** 2 / 2)
    print(f"case 3: ss die; gate slope at I0 {s_gate:.1f} mV/dec, leg slope {s_src:.1f} mV/dec; "
          f"detector sigma(Vt) {sigma_vt:.1f} mV, sigma(ln I) {s_ln:.3f}")
    for n in (16, 45):
        sd = mean * math.sqrt(math.exp(s_ln ** 2) - 1) / math.sqrt(n)
        u = (np.arange(1000) + 0.5) / 1000
        z = (1 + u / n - mean) / sd
        p = float(np.mean([0.5 * math.erfc(v / math.sqrt(2)) for v in z]))
        print(f"  N = {n}: one gate more is {100 / n:.1f} % of the group current, "
              f"{s_src * math.log10((n + 1) / n):.2f} mV of common leg level; group current "
              f"spread {100 * sd:.1f} % (detectors alone); fault-free groups that flag at the "
              f"largest N found with no samples: {100 * p:.0f} %")


def main():
    results = {stem: run(stem, wanted) for stem, wanted in DECKS.items()}
    case1(results["case1_vtest_ss"], results["case1_vtest_ff"])
    s_src = case2(*results["case2_stacked_ss"])
    case3(results["case1_vtest_ss"], s_src)


if __name__ == "__main__":
    main()
