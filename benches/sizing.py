import argparse
import math
import os
import re
import shutil
import subprocess
import sys

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# mos and res corner, temperature in C, vdd in V
CORNERS = {
    "typ": ("mos_tt", "res_typ", 25, 1.20),
    "slow": ("mos_ss", "res_wcs", 125, 1.08),
    "fast": ("mos_ff", "res_bcs", -40, 1.32),
    "ff_hot": ("mos_ff", "res_bcs", 125, 1.08),
}


def arguments(tool, description, out, corners="typ,slow,fast"):
    """The runners' command line: --out, --corners and --set NAME=VALUE."""
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--out", default=os.path.join("build", out),
                    help="run folders go to OUT/CORNER (relative to the repository)")
    ap.add_argument("--corners", default=corners)
    ap.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                    help="override a deck .param (sweeps); the CDL's sizes otherwise")
    args = ap.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit(f"{tool}: PDK_ROOT is not set")
    for s in args.set:
        if "=" not in s:
            sys.exit(f"{tool}: --set wants NAME=VALUE, not '{s}'")
    args.set = dict(s.split("=", 1) for s in args.set)
    args.corners = args.corners.split(",")
    for c in args.corners:
        if c not in CORNERS:
            sys.exit(f"{tool}: unknown corner {c}")
    return args


def write_run(folder, corner, params, deck_rel, tool):
    mos, res, temp, vdd = CORNERS[corner]
    os.makedirs(folder, exist_ok=True)
    pdk = os.environ["PDK_ROOT"]
    shutil.copy(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    with open(os.path.join(folder, "corner.inc"), "w") as f:
        f.write(f"* corner {corner}\n.lib cornerMOSlv.lib {mos}\n.lib cornerRES.lib {res}\n"
                f".temp {temp}\n.param vdd = {vdd}\n")
    deck = open(os.path.join(REPO, deck_rel)).read()
    for name, value in params.items():
        deck, n = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", deck,
                          flags=re.M)
        if n != 1:
            sys.exit(f"{tool}: no single '.param {name} = ' line in {deck_rel}")
    with open(os.path.join(folder, os.path.basename(deck_rel)), "w") as f:
        f.write(deck)


def read_figures(folder, rc, figures):
    """The figures of one run, or the reason it has none."""
    log = open(os.path.join(folder, "ngspice.log")).read()
    if rc != 0:
        return None, f"ngspice exited {rc}"
    found = dict(re.findall(r"^(\w+) = (\S+)$", log, flags=re.M))
    fig = {}
    for name in figures:
        if name not in found:
            return None, f"figure {name} missing"
        try:
            fig[name] = float(found[name])
        except ValueError:
            return None, f"figure {name} is '{found[name]}'"
        if not math.isfinite(fig[name]):
            return None, f"figure {name} is {fig[name]}"
    return fig, ""


def run(args, params, deck_rel, figures, tool):
    """Every corner in its own folder, one ngspice thread each; the figures by corner, or None
    when a run failed or lacks a figure (each said on one line)."""
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    runs = {}
    for c in args.corners:
        folder = os.path.join(REPO, args.out, c)
        write_run(folder, c, params, deck_rel, tool)
        log = open(os.path.join(folder, "ngspice.log"), "w")
        proc = subprocess.Popen(["ngspice", "-b", os.path.basename(deck_rel)], cwd=folder,
                                env=env, stdout=log, stderr=subprocess.STDOUT)
        runs[c] = (folder, proc, log)
    figs, failed = {}, False
    for c, (folder, proc, log) in runs.items():
        rc = proc.wait()
        log.close()
        figs[c], why = read_figures(folder, rc, figures)
        if figs[c] is None:
            print(f"{c}: FAIL, {why} (see {os.path.relpath(folder, REPO)}/ngspice.log)")
            failed = True
    return None if failed else figs


def table(params, figs, figures, corners, width):
    print("params: " + " ".join(f"{k}={v}" for k, v in params.items()))
    print(f"{'figure':<{width}}" + "".join(f"{c:>10}" for c in corners) + "  unit")
    for name, (scale, unit) in figures.items():
        digits = 3 if unit == "kohm" else 1
        row = "".join(f"{figs[c][name] * scale:>10.{digits}f}" for c in corners)
        print(f"{name:<{width}}{row}  {unit}")
