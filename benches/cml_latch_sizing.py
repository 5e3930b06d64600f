#!/usr/bin/env python3
import math
import os
import re
import sys

import numpy as np

import sizing
from sizing import CORNERS, REPO

DECK_REL = os.path.join("benches", "cml_latch_sizing.sp")
DECK = os.path.join(REPO, DECK_REL)
CDLS_REL = {
    "cml_latch": os.path.join("cells", "cml_latch", "cml_latch.cdl"),
    "cml_buf": os.path.join("cells", "cml_buf", "cml_buf.cdl"),
}

# scale from SI and unit
FIGURES = {
    "q_track_hi": (1e3, "mV"), "q_track_lo": (1e3, "mV"),
    "q_n_track_hi": (1e3, "mV"), "q_n_track_lo": (1e3, "mV"),
    "swing_track_q": (1e3, "mV"), "swing_track_q_n": (1e3, "mV"),
    "swing_hold_q": (1e3, "mV"), "swing_hold_q_n": (1e3, "mV"),
    "swing_changed_q": (1e3, "mV"), "swing_changed_q_n": (1e3, "mV"),
    "leak_changed": (1e2, "%"), "v_s2_changed": (1e3, "mV"), "v_tail_changed": (1e3, "mV"),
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


def main():
    args = sizing.arguments("cml_latch_sizing", "cml_latch sizing study at typ, slow, fast and ff_hot",
                            "sizing_latch", "typ,slow,fast,ff_hot")
    params = {**sizes_from_cdl(), **args.set}
    corners = args.corners
    figs = sizing.run(args, params, DECK_REL, FIGURES, "cml_latch_sizing")
    if figs is None:
        return 1
    sizing.table(params, figs, FIGURES, corners, 20)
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
