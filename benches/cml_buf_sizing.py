#!/usr/bin/env python3
import os
import sys

import numpy as np

import sizing
from sizing import CORNERS, REPO

DECK_REL = os.path.join("benches", "cml_buf_sizing.sp")
CDL_REL = os.path.join("cells", "cml_buf", "cml_buf.cdl")
DECK = os.path.join(REPO, DECK_REL)
CDL = os.path.join(REPO, CDL_REL)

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


def main():
    args = sizing.arguments("cml_buf_sizing", "cml_buf sizing study at typ, slow and fast",
                            "sizing")
    params = {**sizes_from_cdl(), **args.set}
    corners = args.corners
    figs = sizing.run(args, params, DECK_REL, FIGURES, "cml_buf_sizing")
    if figs is None:
        return 1
    sizing.table(params, figs, FIGURES, corners, 12)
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
