#!/usr/bin/env python3
"""Run benches/cml_buf_sizing.sp at typ, slow and fast; print a table of its figures.

Each corner runs in its own folder, OUT/CORNER/ (default build/sizing/), beside a copy of the
kit's .spiceinit, one ngspice thread each. The deck's size parameters are taken from
cells/cml_buf/cml_buf.cdl, so the study simulates the committed sizes; --set overrides any deck
.param for a sizing sweep. Exit status: 0 ran and inside the chain16 limits, 2 ran but outside
them, 1 could not run or a figure is missing or not a number.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK_REL = os.path.join("benches", "cml_buf_sizing.sp")
CDL_REL = os.path.join("cells", "cml_buf", "cml_buf.cdl")
DECK = os.path.join(REPO, DECK_REL)
CDL = os.path.join(REPO, CDL_REL)

# name: (MOS corner, res corner, temperature in C, VDD in V); architecture section 3.
CORNERS = {
    "typ": ("mos_tt", "res_typ", 25, 1.20),
    "slow": ("mos_ss", "res_wcs", 125, 1.08),
    "fast": ("mos_ff", "res_bcs", -40, 1.32),
}
# figure: (scale, unit); the deck prints SI values.
FIGURES = {
    "y3_hi": (1e3, "mV"), "y3_lo": (1e3, "mV"), "y3n_hi": (1e3, "mV"), "y3n_lo": (1e3, "mV"),
    "swing_y": (1e3, "mV"), "swing_yn": (1e3, "mV"),
    "tpd_rise": (1e12, "ps"), "tpd_fall": (1e12, "ps"),
    "itail": (1e6, "uA"), "isupply": (1e6, "uA"), "isupply_pp": (1e6, "uA"),
    "ioff_pair": (1e6, "uA"), "rload": (1e-3, "kohm"),
    "vgs_pair": (1e3, "mV"), "vth_pair": (1e3, "mV"), "vds_pair": (1e3, "mV"),
    "vdsat_pair": (1e3, "mV"), "vgs_tail": (1e3, "mV"), "vds_tail": (1e3, "mV"),
    "vdsat_tail": (1e3, "mV"),
}
SWING_MV = (300.0, 500.0)  # chain16 limits
DELAY_PS = 80.0            # chain16 limit; 40 ps is the stretch goal


def cdl_devices(text):
    """Device lines of a netlist's cml_buf subckt: name -> (nodes, model, params)."""
    devs, inside = {}, False
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].upper() == ".SUBCKT":
            inside = tok[1] == "cml_buf"
        elif tok[0].upper() == ".ENDS":
            inside = False
        elif inside:
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            plain = [t for t in tok[1:] if "=" not in t]
            # CDL writes a MOS as an M line; ngspice calls the kit's subckt, an X line.
            name = tok[0].upper()
            devs[name[1:] if name.startswith("XM") else name] = (plain[:-1], plain[-1], params)
    return devs


def sizes_from_cdl():
    """Deck .param values from the CDL; stop if the deck's circuit is not the CDL's."""
    cdl = cdl_devices(open(CDL).read())
    deck = cdl_devices(open(DECK).read())
    for name in sorted(set(cdl) | set(deck)):
        if name not in cdl or name not in deck or cdl[name][:2] != deck[name][:2]:
            sys.exit(f"cml_buf_sizing: device {name} differs between {CDL_REL} and {DECK_REL}")
    for a, b in (("MN_A", "MN_A_N"), ("XR_Y", "XR_Y_N")):
        if cdl[a][2] != cdl[b][2]:
            sys.exit(f"cml_buf_sizing: {a} and {b} differ in size in {CDL_REL}")
    pair, tail, load = cdl["MN_A"][2], cdl["MN_T"][2], cdl["XR_Y"][2]
    return {"wp": pair["w"], "lp": pair["l"], "ngp": pair["ng"],
            "wt": tail["w"], "lt": tail["l"], "ngt": tail["ng"], "lr": load["l"]}


def write_run(folder, corner, params):
    mos, res, temp, vdd = CORNERS[corner]
    os.makedirs(folder, exist_ok=True)
    pdk = os.environ["PDK_ROOT"]
    shutil.copy(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    with open(os.path.join(folder, "corner.inc"), "w") as f:
        f.write(f"* corner {corner}\n.lib cornerMOSlv.lib {mos}\n.lib cornerRES.lib {res}\n"
                f".temp {temp}\n.param vdd = {vdd}\n")
    deck = open(DECK).read()
    for name, value in params.items():
        deck, n = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", deck,
                          flags=re.M)
        if n != 1:
            sys.exit(f"cml_buf_sizing: no single '.param {name} = ' line in {DECK_REL}")
    with open(os.path.join(folder, "cml_buf_sizing.sp"), "w") as f:
        f.write(deck)


def read_figures(folder, rc):
    """The figures of one run, or the reason it has none."""
    log = open(os.path.join(folder, "ngspice.log")).read()
    if rc != 0:
        return None, f"ngspice exited {rc}"
    found = dict(re.findall(r"^(\w+) = (\S+)$", log, flags=re.M))
    fig = {}
    for name in FIGURES:
        if name not in found:
            return None, f"figure {name} missing"
        try:
            fig[name] = float(found[name])
        except ValueError:
            return None, f"figure {name} is '{found[name]}'"
        if not math.isfinite(fig[name]):
            return None, f"figure {name} is {fig[name]}"
    return fig, ""


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join("build", "sizing"),
                    help="run folders go to OUT/CORNER (relative to the repository)")
    ap.add_argument("--corners", default="typ,slow,fast")
    ap.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                    help="override a deck .param (sweeps); the CDL's sizes otherwise")
    args = ap.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("cml_buf_sizing: PDK_ROOT is not set")
    params = sizes_from_cdl()
    for s in args.set:
        if "=" not in s:
            sys.exit(f"cml_buf_sizing: --set wants NAME=VALUE, not '{s}'")
        params[s.split("=", 1)[0]] = s.split("=", 1)[1]
    corners = args.corners.split(",")
    for c in corners:
        if c not in CORNERS:
            sys.exit(f"cml_buf_sizing: unknown corner {c}")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    runs = {}
    for c in corners:
        folder = os.path.join(REPO, args.out, c)
        write_run(folder, c, params)
        log = open(os.path.join(folder, "ngspice.log"), "w")
        proc = subprocess.Popen(["ngspice", "-b", "cml_buf_sizing.sp"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
        runs[c] = (folder, proc, log)
    figs, failed = {}, False
    for c, (folder, proc, log) in runs.items():
        rc = proc.wait()
        log.close()
        figs[c], why = read_figures(folder, rc)
        if figs[c] is None:
            print(f"{c}: FAIL, {why} (see {os.path.relpath(folder, REPO)}/ngspice.log)")
            failed = True
    if failed:
        return 1
    print("params: " + " ".join(f"{k}={v}" for k, v in params.items()))
    print(f"{'figure':<12}" + "".join(f"{c:>10}" for c in corners) + "  unit")
    for name, (scale, unit) in FIGURES.items():
        digits = 3 if unit == "kohm" else 1
        row = "".join(f"{figs[c][name] * scale:>10.{digits}f}" for c in corners)
        print(f"{name:<12}{row}  {unit}")
    inside = True
    for c in corners:
        f = figs[c]
        swing = np.array([f["swing_y"], f["swing_yn"]]) * 1e3
        delay = np.array([f["tpd_rise"], f["tpd_fall"]]) * 1e12
        ok = swing.min() >= SWING_MV[0] and swing.max() <= SWING_MV[1] and delay.max() <= DELAY_PS
        inside &= bool(ok)
        print(f"{c}: swing {swing.min():.1f} to {swing.max():.1f} mV, delay up to "
              f"{delay.max():.1f} ps, power {f['isupply'] * CORNERS[c][3] * 1e6:.1f} uW: "
              + ("inside" if ok else "OUTSIDE") + " the chain16 limits")
    return 0 if inside else 2


if __name__ == "__main__":
    sys.exit(main())
