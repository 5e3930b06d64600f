#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "cml.limits.toml"
CDL = ROOT / "cells" / "cml_buf" / "cml_buf.cdl"
REPLICA = ROOT / "benches" / "replica.inc"
ROW = ROOT / "benches" / "row.inc"
DECK = Path(__file__).resolve().parent / "slow_group.sp"
NORMAL = Path(__file__).resolve().parent / "normal_mode.sp"
KIT = "ihp-sg13g2"
LIMIT = 0.25          # a bench figure within 25 % of the hand figure, either side
N_GROUP = 16          # detectors on one det_load in the detector bench
# what VTEST, and det_load's VDD, may carry in normal mode, either way: half of one fault-free
# detector's test current (ITREF, 20 nA), a few hundredths of what the comparator draws in test
# mode; off devices and the NWell's junctions leak some nA at 125 C
NORMAL_A = 10e-9
NORMAL_V = 0.05       # FLAG's highest low level in normal mode, V
LINE = re.compile(r"^detector: pol (\d) gleak (\S+) drop (\S+) vtail (\S+) vlow (\S+) vtest (\S+)\s*$")


class Fail(Exception):
    pass


def number(text, what):
    try:
        v = float(text)
    except ValueError:
        raise Fail(f"{what}: '{text}' is not a number")
    if not math.isfinite(v):
        raise Fail(f"{what}: {text} is not finite")
    return v


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as e:
        raise Fail(f"{what}: cannot read {path}: {e.strerror}")


def corners():
    spec = tomllib.loads(read(LIMITS, "the specification"))
    out = {c["name"]: c for c in spec.get("corner", [])}
    if len(out) < 2:
        raise Fail(f"{LIMITS.name}: fewer than two corners")
    return out


def typ_and_slow(cs):
    typ = [n for n, c in cs.items() if c.get("process") == "tt"]
    slow = [n for n, c in cs.items() if c.get("process") == "ss"]
    if len(typ) != 1 or len(slow) != 1:
        raise Fail("the specification needs one tt and one ss corner")
    return typ[0], slow[0]


def leak_line(log_text, where):
    """The detector bench's point at which FLAG set, pol 1 (stage 8's Y_N the low leg)."""
    found = {}
    for ln in log_text.splitlines():
        if ln.startswith("detector: pol"):
            m = LINE.match(ln)
            if not m:
                raise Fail(f"{where}: garbled line: {ln.strip()}")
            pol = int(m.group(1))
            found[pol] = [number(m.group(k), f"{where}: pol {pol}") for k in range(2, 7)]
    if 1 not in found:
        raise Fail(f"{where}: no 'detector: pol 1' line (the bench did not reach its flagged point)")
    g, drop, vtail, vlow, vtest = found[1]
    if g <= 0 or vtail <= 0:
        raise Fail(f"{where}: leak {g} S at a tail of {vtail} V is not a leak")
    return g, drop, vtail


def rppd_sheet(models, process_res):
    """rsh_rppd of the kit's resistor corner (cornerRES.lib, section res_typ, res_wcs...)."""
    text = read(models / "cornerRES.lib", "the kit's resistor corners")
    sec = re.search(rf"^\.LIB\s+{re.escape(process_res)}\s*$(.*?)^\.ENDL", text, re.I | re.M | re.S)
    if not sec:
        raise Fail(f"cornerRES.lib: no section {process_res}")
    m = re.search(r"rsh_rppd\s*=\s*([0-9.eE+-]+)", sec.group(1))
    if not m:
        raise Fail(f"cornerRES.lib, {process_res}: no rsh_rppd")
    return number(m.group(1), "rsh_rppd")


def load_geometry():
    """w and l (um) of cml_buf's load XR_Y in its hand CDL."""
    for ln in read(CDL, "cml_buf's CDL").splitlines():
        if ln.upper().startswith("XR_Y "):
            w = re.search(r"\bw=([0-9.]+)u", ln)
            l = re.search(r"\bl=([0-9.]+)u", ln)
            if w and l:
                return float(w.group(1)), float(l.group(1))
    raise Fail(f"{CDL.name}: no XR_Y line with w and l in um")


def rppd_ohm(rsh, w, l):
    # the kit's rppd: rsh l / (w + 6 nm), and a head resistance of 35 Ohm um / w at each end
    return rsh * l / (w + 0.006) + 2 * 35.0 / w


def within(bench, hand, what):
    if hand <= 0:
        raise Fail(f"{what}: the hand figure {hand:.4g} is not positive")
    ratio = bench / hand
    ok = 1 - LIMIT <= ratio <= 1 + LIMIT
    print(f"{what}: bench {bench:.4g}, hand {hand:.4g}, ratio {ratio:.3f} "
          f"({'within' if ok else 'outside'} {LIMIT:.0%})")
    return ok


def figure(log_path, name):
    """The one value a bench printed as "name = number" in its run's log."""
    text = read(log_path, f"the run printing {name}")
    hits = re.findall(rf"^{re.escape(name)}\s+=\s+(\S+)", text, re.M)
    if len(hits) != 1:
        raise Fail(f"{log_path}: {name} printed {len(hits)} times, not once")
    return number(hits[0], f"{log_path}: {name}")


def quiet(i_vtest, i_load, v_flag):
    """Normal mode holds: VTEST and det_load's VDD each carry under NORMAL_A either way, FLAG is
    under NORMAL_V."""
    return abs(i_vtest) < NORMAL_A and abs(i_load) < NORMAL_A and v_flag < NORMAL_V


def corner_inc(c, models):
    proc, res, cap = c["process"], c.get("res", "typ"), c.get("cap", "typ")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{proc}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        "",
    ])


def second_simulation(c, cells, work, pdk, deck=DECK, wanted=("i_gate", "i_sat", "s_mv_dec", "t_rise")):
    work.mkdir(parents=True, exist_ok=True)
    models = pdk / KIT / "libs.tech" / "ngspice" / "models"
    (work / "corner.inc").write_text(corner_inc(c, models))
    shutil.copy(cells, work / "cells.spice")
    shutil.copy(REPLICA, work / "replica.inc")
    shutil.copy(ROW, work / "row.inc")
    shutil.copy(deck, work / deck.name)
    shutil.copy(pdk / KIT / "libs.tech" / "ngspice" / ".spiceinit", work / ".spiceinit")
    if shutil.which("ngspice") is None:
        raise Fail("ngspice is not on PATH")
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk), OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=env, capture_output=True,
                           text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise Fail("the second simulation did not end within 600 s")
    log = p.stdout + p.stderr
    (work / "run.log").write_text(log)
    if p.returncode != 0:
        raise Fail(f"the second simulation: ngspice exited {p.returncode} (see {work / 'run.log'})")
    for ln in log.splitlines():
        if re.match(r"\s*error", ln, re.I) and "osdi" not in ln.lower():
            raise Fail(f"the second simulation: {ln.strip()}")
    got = {}
    for ln in log.splitlines():
        m = re.match(r"^(\w+)\s+=\s+(\S+)", ln)
        if m and m.group(1) in wanted:
            got[m.group(1)] = number(m.group(2), m.group(1))
    missing = [k for k in wanted if k not in got]
    if missing:
        raise Fail(f"the second simulation ({deck.name}): measure missing: {', '.join(missing)}")
    return got


def main(argv=None):
    ap = argparse.ArgumentParser(description="Hand checks of the detector and sharing benches.")
    ap.add_argument("--runs", required=True,
                    help="the spec folder of the cells' signoff run (build/signoff/cml/spec)")
    ap.add_argument("--work", required=True, help="a run folder for the second simulation")
    a = ap.parse_args(argv)
    runs = Path(a.runs)
    try:
        pdk = Path(os.environ.get("PDK_ROOT") or "")
        if not (pdk / KIT).is_dir():
            raise Fail("PDK_ROOT does not hold the ihp-sg13g2 kit")
        cs = corners()
        typ, slow = typ_and_slow(cs)
        ok = True

        g, drop, vtail = leak_line(read(runs / "detector" / typ / "run.log", "detector at typ"), f"detector at {typ}")
        w, l = load_geometry()
        r = rppd_ohm(rppd_sheet(pdk / KIT / "libs.tech" / "ngspice" / "models", f"res_{cs[typ].get('res', 'typ')}"), w, l)
        print(f"excursion at {typ}: leak {g * 1e6:.2f} uS on a tail at {vtail * 1e3:.1f} mV, "
              f"load {r:.0f} Ohm (rppd w {w} um, l {l} um)")
        ok &= within(drop * 1e3, vtail * g * r * 1e3, "  drop at the flag, mV")

        got = second_simulation(cs[slow], runs / "detector" / slow / "cells.spice", Path(a.work) / slow, pdk)
        if min(got.values()) <= 0:
            raise Fail(f"the second simulation: a figure is not positive: {got}")
        t = got["t_rise"] / got["i_gate"]
        print(f"sharing rule at {slow}: I0 {got['i_gate'] * 1e9:.2f} nA, Is {got['i_sat'] * 1e9:.2f} nA, "
              f"S {got['s_mv_dec']:.1f} mV/dec, "
              f"T {got['t_rise'] * 1e9:.0f} nA, T / I0 {t:.1f}")
        ok &= within(figure(runs / "sharing" / slow / "run.log", "n_max"),
                     math.floor(t), "  n_max")
        if t <= N_GROUP - 1:
            raise Fail(f"T / I0 = {t:.1f}: {N_GROUP - 1} fault-free detectors alone would trip det_load")
        e16 = got["s_mv_dec"] * math.log10((got["t_rise"] - (N_GROUP - 1) * got["i_gate"]) / got["i_sat"])
        ok &= within(figure(runs / "detector" / slow / "run.log", "excursion_mv"), e16, "  excursion at 16 detectors, mV")
        for name in (typ, slow):
            nm = second_simulation(cs[name], runs / "detector" / name / "cells.spice",
                                   Path(a.work) / f"normal_{name}", pdk, NORMAL, ("i_vtest", "i_load", "v_flag", "v_vdet"))
            q = quiet(nm["i_vtest"], nm["i_load"], nm["v_flag"])
            print(f"normal mode at {name}: VTEST carries {nm['i_vtest'] * 1e12:.1f} pA, "
                  f"det_load draws {nm['i_load'] * 1e12:.1f} pA from VDD "
                  f"(under {NORMAL_A * 1e12:.0f} pA), FLAG at {nm['v_flag'] * 1e3:.2f} mV "
                  f"(under {NORMAL_V * 1e3:.0f} mV): {'quiet' if q else 'NOT quiet'}")
            ok &= q
    except Fail as e:
        print(f"hand check: {e}", file=sys.stderr)
        return 1
    print("hand check: " + ("every figure within its limit" if ok else "a figure is outside its limit"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
