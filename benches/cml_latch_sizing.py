#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK_REL = os.path.join("benches", "cml_latch_sizing.sp")
DECK = os.path.join(REPO, DECK_REL)
CDLS_REL = {
    "cml_latch": os.path.join("cells", "cml_latch", "cml_latch.cdl"),
    "cml_buf": os.path.join("cells", "cml_buf", "cml_buf.cdl"),
}

# mos and res corner, temperature in C, vdd in V
CORNERS = {
    "typ": ("mos_tt", "res_typ", 25, 1.20),
    "slow": ("mos_ss", "res_wcs", 125, 1.08),
    "fast": ("mos_ff", "res_bcs", -40, 1.32),
}
# scale from SI and unit
FIGURES = {
    "q_track_hi": (1e3, "mV"), "q_track_lo": (1e3, "mV"),
    "q_n_track_hi": (1e3, "mV"), "q_n_track_lo": (1e3, "mV"),
    "swing_track_q": (1e3, "mV"), "swing_track_q_n": (1e3, "mV"),
    "swing_hold_q": (1e3, "mV"), "swing_hold_q_n": (1e3, "mV"),
    "swing_changed_q": (1e3, "mV"), "swing_changed_q_n": (1e3, "mV"),
    "tckq_rise": (1e12, "ps"), "tckq_fall": (1e12, "ps"),
    "tdq_rise": (1e12, "ps"), "tdq_fall": (1e12, "ps"),
    "isupply": (1e6, "uA"), "isupply_pp": (1e6, "uA"), "itail": (1e6, "uA"),
    "vgs_data": (1e3, "mV"), "vds_data": (1e3, "mV"), "vdsat_data": (1e3, "mV"),
    "vds_clock": (1e3, "mV"), "vdsat_clock": (1e3, "mV"),
    "vds_tail": (1e3, "mV"), "vdsat_tail": (1e3, "mV"),
    "steering": (1e2, "%"), "ioff_data": (1e6, "uA"), "ioff_clock": (1e6, "uA"),
    "rload": (1e-3, "kohm"),
}
SWINGS = ["swing_track_q", "swing_track_q_n", "swing_hold_q", "swing_hold_q_n",
          "swing_changed_q", "swing_changed_q_n"]
SWING_MV = (300.0, 500.0)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}


def spice_number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?",
                     text.lower())
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0) if m else None


def same_number(a, b):
    x, y = spice_number(a), spice_number(b)
    return x is not None and y is not None and math.isclose(x, y, rel_tol=1e-9)


def subckt(text, cell):
    """Ports and devices of one subckt, each device as (nodes, model, params)."""
    ports, devs, inside = None, {}, False
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].upper() == ".SUBCKT":
            inside = tok[1] == cell
            if inside:
                ports = tok[2:]
        elif tok[0].upper() == ".ENDS":
            inside = False
        elif inside:
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            plain = [t for t in tok[1:] if "=" not in t]
            # the cdl has m lines, the deck x lines calling the kit's subckt
            name = tok[0].upper()
            devs[name[1:] if name.startswith("XM") else name] = (plain[:-1], plain[-1], params)
    return ports, devs


def sizes_from_cdl():
    """Deck .param values from the CDLs, or stop if the deck's circuits are not theirs."""
    deck_text = open(DECK).read()
    sizes = {}
    for cell, cdl_rel in CDLS_REL.items():
        cdl_ports, cdl = subckt(open(os.path.join(REPO, cdl_rel)).read(), cell)
        deck_ports, deck = subckt(deck_text, cell)
        if cdl_ports is None or cdl_ports != deck_ports:
            sys.exit(f"cml_latch_sizing: ports of {cell} differ between {cdl_rel} and {DECK_REL}")
        for name in sorted(set(cdl) | set(deck)):
            same = (name in cdl and name in deck and cdl[name][:2] == deck[name][:2]
                    and set(cdl[name][2]) == set(deck[name][2]))
            for key, value in deck[name][2].items() if same else ():
                drawn = cdl[name][2][key]
                param = re.fullmatch(r"\{(\w+)\}", value)
                if param is None:
                    same &= same_number(value, drawn)
                elif not same_number(sizes.setdefault(param.group(1), drawn), drawn):
                    sys.exit(f"cml_latch_sizing: .param {param.group(1)} stands for two sizes "
                             f"in {cdl_rel}, {sizes[param.group(1)]} and {drawn}")
            if not same:
                sys.exit(f"cml_latch_sizing: device {name} of {cell} differs between {cdl_rel} "
                         f"and {DECK_REL}")
    return sizes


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
            sys.exit(f"cml_latch_sizing: no single '.param {name} = ' line in {DECK_REL}")
    with open(os.path.join(folder, "cml_latch_sizing.sp"), "w") as f:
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
    ap = argparse.ArgumentParser(description="cml_latch sizing study at typ, slow and fast")
    ap.add_argument("--out", default=os.path.join("build", "sizing_latch"),
                    help="run folders go to OUT/CORNER (relative to the repository)")
    ap.add_argument("--corners", default="typ,slow,fast")
    ap.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                    help="override a deck .param (sweeps); the CDL's sizes otherwise")
    args = ap.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("cml_latch_sizing: PDK_ROOT is not set")
    params = sizes_from_cdl()
    for s in args.set:
        if "=" not in s:
            sys.exit(f"cml_latch_sizing: --set wants NAME=VALUE, not '{s}'")
        params[s.split("=", 1)[0]] = s.split("=", 1)[1]
    corners = args.corners.split(",")
    for c in corners:
        if c not in CORNERS:
            sys.exit(f"cml_latch_sizing: unknown corner {c}")

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    runs = {}
    for c in corners:
        folder = os.path.join(REPO, args.out, c)
        write_run(folder, c, params)
        log = open(os.path.join(folder, "ngspice.log"), "w")
        proc = subprocess.Popen(["ngspice", "-b", "cml_latch_sizing.sp"], cwd=folder, env=env,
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
    print(f"{'figure':<20}" + "".join(f"{c:>10}" for c in corners) + "  unit")
    for name, (scale, unit) in FIGURES.items():
        digits = 3 if unit == "kohm" else 1
        row = "".join(f"{figs[c][name] * scale:>10.{digits}f}" for c in corners)
        print(f"{name:<20}{row}  {unit}")
    inside = True
    for c in corners:
        f = figs[c]
        swing = np.array([f[name] for name in SWINGS]) * 1e3
        ckq = max(f["tckq_rise"], f["tckq_fall"]) * 1e12
        dq = max(f["tdq_rise"], f["tdq_fall"]) * 1e12
        ok = swing.min() >= SWING_MV[0] and swing.max() <= SWING_MV[1]
        inside &= bool(ok)
        print(f"{c}: swing {swing.min():.1f} to {swing.max():.1f} mV, CK to Q up to {ckq:.1f} ps, "
              f"D to Q up to {dq:.1f} ps, power {f['isupply'] * CORNERS[c][3] * 1e6:.1f} uW: "
              + ("inside" if ok else "OUTSIDE") + " the swing window")
    return 0 if inside else 2


if __name__ == "__main__":
    sys.exit(main())
