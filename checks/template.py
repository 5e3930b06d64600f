"""Template check: every cell (or macro) GDS and LEF against tech/template.toml.

Outline height and width, the rails on their tracks and layers, and design-review DR2: the bias
net VBN may touch Metal1 only in via landings no larger than the one a Cont-plus-Via1 stack needs.
Layer numbers and rule values come from the kit by name (checks/kit.py).

    $PYTHON_EXE checks/template.py [--template tech/template.toml] [--macro]
                                   [--lef FILE.lef ...] GDS ...
"""
import argparse
import math
import os
import sys
import tomllib
from fractions import Fraction

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import lef  # noqa: E402

# A GDSII stream opens with its HEADER record (length 6, type 0x0002); KLayout alone would also
# accept OASIS, DXF or CIF under a .gds name.
GDS_HEADER = b"\x00\x06\x00\x02"
# The conductors through which a Metal1 shape can belong to VBN without Cont: the routing stack.
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
METALS = [n for n in STACK if n.startswith("Metal")]
BIAS = "VBN"
SUPPLIES = ("VDD", "VSS", "VTEST", "VDET")
LANDING_RULES = ["V1_a", "V1_c1", "M1_d", "grid"]
DEFAULT_TEMPLATE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tech",
                                "template.toml")


class Fault:
    def __init__(self, file, tag, msg, cell=None, layer=None, at=None):
        self.file, self.tag, self.msg = file, tag, msg
        self.cell, self.layer, self.at = cell, layer, at

    def line(self):
        where = " ".join(p for p in (self.cell, self.layer) if p)
        place = f" at {self.at} um" if self.at else ""
        head = f"{self.file} {where}".rstrip()
        return f"template: FAIL {head}{place} [{self.tag}] {self.msg}"


class Stop(Exception):
    """A fault that ends the run before any file is read (kit, template)."""

    def __init__(self, fault):
        super().__init__(fault.msg)
        self.fault = fault


def um(v):
    return f"{float(v):.3f}"


def pt(x, y):
    return f"({um(x)}, {um(y)})"


def load_template(path):
    if not os.path.isfile(path):
        raise Stop(Fault(path, "template", "template file is missing"))
    try:
        with open(path, "rb") as fh:
            doc = tomllib.load(fh)
    except tomllib.TOMLDecodeError as err:
        raise Stop(Fault(path, "template", f"not readable TOML: {err}")) from err
    missing = []

    def need(table, key, kind, where):
        value = table.get(key) if isinstance(table, dict) else None
        ok = isinstance(value, kind) and not isinstance(value, bool)
        if not ok:
            missing.append(where)
        return value

    grid, cell = doc.get("grid", {}), doc.get("cell", {})
    tpl = {
        "h_track": need(grid, "h_track_um", (int, float), "grid.h_track_um"),
        "tracks": need(cell, "height_tracks", int, "cell.height_tracks"),
        "step": need(cell, "width_step_um", (int, float), "cell.width_step_um"),
        "site": need(cell, "site", str, "cell.site"),
        "symmetry": need(cell, "symmetry", str, "cell.symmetry"),
        "outline": need(cell, "outline", str, "cell.outline"),
        "rails": [],
    }
    rails = doc.get("rail")
    if not isinstance(rails, list) or not rails:
        missing.append("[[rail]]")
        rails = []
    for k, rail in enumerate(rails):
        tpl["rails"].append({
            "net": need(rail, "net", str, f"rail[{k}].net"),
            "layer": need(rail, "layer", str, f"rail[{k}].layer"),
            "track": need(rail, "track", int, f"rail[{k}].track"),
            "width": need(rail, "width_um", (int, float), f"rail[{k}].width_um"),
        })
    nets = [r["net"] for r in tpl["rails"]]
    for net in (BIAS,) + SUPPLIES:
        if net not in nets:
            missing.append(f"[[rail]] net = \"{net}\"")
    if missing:
        raise Stop(Fault(path, "template", "missing or not of its kind: " + ", ".join(missing)))
    return tpl


def landing(rules):
    """The Metal1 landing of a Cont-plus-Via1 stack, (shorter, longer) side in um, exact.

    Via1 plus its Metal1 endcap on both sides across; along, long enough for the Metal1 minimum
    area; both sides on the grid.
    """
    g = rules["grid"]
    short = math.ceil((rules["V1_a"] + 2 * rules["V1_c1"]) / g) * g
    long = max(short, math.ceil(rules["M1_d"] / short / g) * g)
    return Fraction(short), Fraction(long)


class Cell:
    """One GDS file, read and flattened per layer name."""

    def __init__(self, path, layers):
        self.path, self.layers = path, layers
        self.layout = kdb.Layout()
        self.layout.read(path)
        self.dbu = self.layout.dbu
        tops = self.layout.top_cells()
        self.tops = [t.name for t in tops]
        self.top = tops[0] if len(tops) == 1 else None
        self._regions, self._texts = {}, {}

    def d(self, value_um):
        return int(round(float(value_um) / self.dbu))

    def u(self, value_dbu):
        return value_dbu * self.dbu

    def _index(self, name):
        layer, dtype = self.layers[name]
        return self.layout.find_layer(layer, dtype)

    def region(self, name):
        """Flat and merged; kept, since each row and orientation asks again."""
        if name not in self._regions:
            li = self._index(name)
            reg = kdb.Region() if li is None else kdb.Region(self.top.begin_shapes_rec(li))
            self._regions[name] = reg.merged()
        return self._regions[name]

    def texts(self, name):
        if name not in self._texts:
            li = self._index(name)
            found = [] if li is None else kdb.Texts(self.top.begin_shapes_rec(li)).each()
            self._texts[name] = [(t.string, t.x, t.y) for t in found]
        return self._texts[name]


def full_width_bands(reg, x0, x1, ylo, yhi):
    """Y intervals inside [ylo, yhi] where reg covers the whole of [x0, x1]."""
    gaps = (kdb.Region(kdb.Box(x0, ylo, x1, yhi)) - reg).merged()
    # a merged gap polygon is connected, so its projection on y is its bounding box's
    cuts = sorted((p.bbox().bottom, p.bbox().top) for p in gaps.each())
    bands, y = [], ylo
    for bottom, top in cuts:
        if bottom > y:
            bands.append((y, bottom))
        y = max(y, top)
    if y < yhi:
        bands.append((y, yhi))
    return bands


class Checker:
    def __init__(self, tpl, layers, limit):
        self.tpl, self.layers, self.limit = tpl, layers, limit

    def gds(self, path, macro):
        """(faults, record): record holds the cell name and outline for the LEF comparison."""
        rec = {"cell": None, "size": None, "macro": macro, "dbu": None}
        if not os.path.isfile(path):
            return [Fault(path, "input", "GDS file is missing")], rec
        with open(path, "rb") as fh:
            if fh.read(4) != GDS_HEADER:
                return [Fault(path, "input", "not a GDS file (no GDSII HEADER record)")], rec
        try:
            c = Cell(path, self.layers)
        except RuntimeError as err:
            return [Fault(path, "input", f"not readable as GDS: {err}".splitlines()[0])], rec
        if c.top is None:
            names = ", ".join(c.tops) or "none"
            msg = f"needs exactly one top cell, has {len(c.tops)}: {names}"
            return [Fault(path, "input", msg)], rec
        rec["cell"], rec["dbu"] = c.top.name, c.dbu
        faults = []
        frame = self.outline(c, macro, faults)
        if frame is None:
            return faults, rec
        rec["size"] = (frame.width(), frame.height())
        rows = frame.height() // c.d(self.tpl["tracks"] * self.tpl["h_track"]) if macro else 1
        for r in range(max(rows, 1)):
            faults += self.row(c, frame, r, macro)
        faults += self.bias_metal1(c, frame)
        return faults, rec

    def outline(self, c, macro, faults):
        name = self.tpl["outline"]
        f = lambda tag, msg, at=None: faults.append(Fault(c.path, tag, msg, c.top.name, name, at))
        reg = c.region(name)
        if reg.is_empty():
            f("outline", "no outline")
            return None
        box = reg.bbox()
        where = pt(c.u(box.left), c.u(box.bottom))
        if reg.count() != 1 or not reg[0].is_box():
            f("outline", "outline is not one box", where)
        if box.left != 0 or box.bottom != 0:
            f("outline", "outline does not start at (0, 0)", where)
        h = c.d(self.tpl["tracks"] * self.tpl["h_track"])
        step = c.d(self.tpl["step"])
        w_um, h_um = um(c.u(box.width())), um(c.u(box.height()))
        if macro:
            if box.height() <= 0 or box.height() % h:
                f("height", f"macro is {h_um} tall, not a whole number of {um(c.u(h))} rows",
                  where)
        elif box.height() != h:
            f("height", f"outline is {h_um} tall, the template says {um(c.u(h))}", where)
        if box.width() <= 0 or box.width() % step:
            f("width", f"outline is {w_um} wide, not a whole number of {um(c.u(step))} steps",
              where)
        return box

    def row(self, c, frame, r, macro):
        """Rail faults of row r; a macro row may be either way up, a cell only unflipped."""
        flips = (False, True) if macro else (False,)
        options = [self.rails(c, frame, r, flip, macro) for flip in flips]
        return min(options, key=len)

    def rails(self, c, frame, r, flip, macro):
        tracks, pitch = self.tpl["tracks"], c.d(self.tpl["h_track"])
        y0 = frame.bottom + r * tracks * pitch
        x0, x1 = frame.left, frame.right
        row = f"row {r} ({'flipped' if flip else 'unflipped'}): " if macro else ""
        faults = []
        for rail in self.tpl["rails"]:
            net, layer = rail["net"], rail["layer"]
            track = tracks - rail["track"] if flip else rail["track"]
            y = y0 + track * pitch
            at = pt(c.u(x0), c.u(y))
            f = lambda lay, msg: faults.append(
                Fault(c.path, f"rail:{net}", row + msg, c.top.name, lay, at))
            drawing = f"{layer}.drawing"
            bands = full_width_bands(c.region(drawing), x0, x1, y - 2 * pitch, y + 2 * pitch)
            band = next(((lo, hi) for lo, hi in bands if lo < y < hi), None)
            if band is None:
                near = "; ".join(f"{um(c.u(lo))}..{um(c.u(hi))}" for lo, hi in bands
                                 if lo < y + pitch and hi > y - pitch)
                seen = self.labels_of(c, net, y0, y0 + tracks * pitch)
                hint = (f" (full-width {drawing} only at y {near})" if near else "") + seen
                f(drawing, f"{net}: no full-width {drawing} rail on track {track} "
                           f"(y {um(c.u(y))}){hint}")
                continue
            lo, hi = band
            width = c.d(rail["width"])
            if lo + hi != 2 * y:
                f(drawing, f"{net}: rail {um(c.u(lo))}..{um(c.u(hi))} is not centred on track "
                           f"{track} (y {um(c.u(y))})")
            elif hi - lo != width:
                f(drawing, f"{net}: rail is {um(c.u(hi - lo))} wide, the template says "
                           f"{um(c.u(width))}")
            names = {s for s, tx, ty in c.texts(f"{layer}.text")
                     if x0 <= tx <= x1 and lo <= ty <= hi}
            if net not in names:
                f(f"{layer}.text", f"{net}: no {net} label on {layer}.text on the rail")
            others = sorted(names - {net})
            if others:
                f(f"{layer}.text", f"{net}: rail carries label {', '.join(others)}")
            pin = c.region(f"{layer}.pin") & kdb.Region(kdb.Box(x0, lo, x1, hi))
            if pin.is_empty():
                f(f"{layer}.pin", f"{net}: no {layer}.pin shape on the rail")
        return faults

    def labels_of(self, c, net, ylo, yhi):
        seen = []
        for metal in METALS:
            for s, tx, ty in c.texts(f"{metal}.text"):
                if s == net and ylo <= ty <= yhi:
                    seen.append(f"{metal}.text at {pt(c.u(tx), c.u(ty))}")
        return f"; {net} label on {', '.join(seen)}" if seen else ""

    def bias_metal1(self, c, frame):
        """DR2: VBN's Metal1 shapes, found by connectivity, are via landings only."""
        regs = [c.region(f"{n}.drawing") for n in STACK]
        seeds = [kdb.Region() for _ in STACK]
        for i, n in enumerate(STACK):
            if n.startswith("Metal"):
                pts = [kdb.Box(tx, ty, tx, ty) for s, tx, ty in c.texts(f"{n}.text") if s == BIAS]
                if pts:
                    labels = kdb.Region()
                    for p in pts:
                        labels.insert(p.enlarged(1, 1))
                    seeds[i] = regs[i].interacting(labels)
        net = [s.dup() for s in seeds]
        while True:
            grown = []
            for i in range(len(STACK)):
                g = seeds[i].dup()
                for j in (i - 1, i + 1):
                    if 0 <= j < len(STACK) and not net[j].is_empty():
                        g += regs[i].overlapping(net[j])
                grown.append(g.merged())
            if all(a.count() == b.count() and (a ^ b).is_empty() for a, b in zip(grown, net)):
                break
            net = grown
        m1 = net[0]
        short, long = (c.d(v) for v in self.limit)
        pins = c.region("Metal1.pin")
        faults = []
        f = lambda lay, at, msg: faults.append(
            Fault(c.path, "vbn-metal1", msg, c.top.name, lay, at))
        for poly in m1.each():
            b = poly.bbox()
            at = f"{pt(c.u(b.left), c.u(b.bottom))}-{pt(c.u(b.right), c.u(b.top))}"
            size = f"{um(c.u(b.width()))} x {um(c.u(b.height()))}"
            if b.left <= frame.left or b.right >= frame.right:
                f("Metal1.drawing", at, f"{BIAS} Metal1 shape {size} reaches the cell side")
            if max(b.width(), b.height()) > long or min(b.width(), b.height()) > short:
                f("Metal1.drawing", at, f"{BIAS} Metal1 shape {size} is larger than one via "
                                        f"landing ({um(c.u(short))} x {um(c.u(long))})")
            if not pins.overlapping(kdb.Region(poly)).is_empty():
                f("Metal1.pin", at, f"{BIAS} Metal1 shape {size} carries a Metal1.pin shape")
        for s, tx, ty in c.texts("Metal1.text"):
            if s == BIAS:
                f("Metal1.text", pt(c.u(tx), c.u(ty)), f"{BIAS} label on Metal1.text")
        return faults

    def lefs(self, paths, records):
        """Faults per LEF file: each cell MACRO against its GDS outline, and the site."""
        tpl = self.tpl
        by_cell = {r["cell"]: r for r in records if r["cell"]}
        parsed, out = {}, {p: [] for p in paths}
        for p in paths:
            if not os.path.isfile(p):
                out[p].append(Fault(p, "lef", "LEF file is missing"))
                continue
            with open(p, errors="replace") as fh:
                sites, macros, problems = lef.parse(fh.read())
            out[p] += [Fault(p, "lef", msg) for msg in problems]
            if not macros and tpl["site"] not in sites:
                out[p].append(Fault(p, "lef", f"no MACRO section and no SITE {tpl['site']}"))
            parsed[p] = (sites, macros)
        defined = [(p, s[tpl["site"]]) for p, (s, _) in parsed.items() if tpl["site"] in s]
        for p, site in defined:
            out[p] += self.site(p, site)
        for p, (_, macros) in parsed.items():
            for m in macros.values():
                out[p] += self.macro(p, m, by_cell.get(m.name), bool(defined))
        return out

    def site(self, p, site):
        tpl, faults = self.tpl, []
        f = lambda msg: faults.append(Fault(p, "site", msg, f"SITE {site.name}"))
        want_w = Fraction(str(tpl["step"]))
        want_h = tpl["tracks"] * Fraction(str(tpl["h_track"]))
        if site.size is None:
            f("has no SIZE")
        elif (Fraction(site.size[0]), Fraction(site.size[1])) != (want_w, want_h):
            f(f"SIZE {site.size[0]} BY {site.size[1]}, the template says "
              f"{um(want_w)} BY {um(want_h)}")
        if site.symmetry is None or sorted(site.symmetry) != sorted(tpl["symmetry"].split()):
            f(f"SYMMETRY {' '.join(site.symmetry or ['missing'])}, the template says "
              f"{tpl['symmetry']}")
        if site.cls != ["CORE"]:
            f(f"CLASS {' '.join(site.cls or ['missing'])}, not CORE")
        return faults

    def macro(self, p, m, rec, site_defined):
        faults = []
        f = lambda tag, msg: faults.append(Fault(p, tag, msg, f"MACRO {m.name}"))
        if rec is None or rec["size"] is None:
            f("lef", "no GDS of this cell with an outline among the inputs")
            return faults
        dbu = rec["dbu"]
        w, h = rec["size"]
        if m.size is None:
            f("lef-size", "has no SIZE")
        elif (round(float(m.size[0]) / dbu), round(float(m.size[1]) / dbu)) != (w, h):
            f("lef-size", f"SIZE {m.size[0]} BY {m.size[1]}, the GDS outline is "
                          f"{um(w * dbu)} BY {um(h * dbu)}")
        if rec["macro"]:
            return faults   # a macro is a block: no site
        if m.site != self.tpl["site"]:
            f("lef-site", f"SITE {m.site or 'missing'}, the template says {self.tpl['site']}")
        elif not site_defined:
            f("lef-site", f"SITE {m.site} is defined in none of the LEF files given")
        return faults


def layer_names(tpl):
    names = {tpl["outline"], "Metal1.pin", "Metal1.text"}
    for rail in tpl["rails"]:
        names |= {f"{rail['layer']}.{p}" for p in ("drawing", "pin", "text")}
    names |= {f"{n}.drawing" for n in STACK} | {f"{n}.text" for n in METALS}
    return sorted(names)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Cells and macros against tech/template.toml.")
    ap.add_argument("--template", default=os.path.relpath(DEFAULT_TEMPLATE),
                    help="default: the repository's tech/template.toml")
    ap.add_argument("--lef", nargs="+", action="extend", default=[], metavar="FILE",
                    help="cell and site LEF files (names ending .lef); the first name after them "
                         "that does not end .lef starts the GDS files")
    ap.add_argument("--macro", action="store_true",
                    help="GDS files are macros: a whole number of rows, alternately flipped")
    ap.add_argument("gds", nargs="*", metavar="GDS")
    args = ap.parse_args(argv)
    # "--lef a.lef b.lef x.gds": argparse hands x.gds to --lef; it belongs to the GDS files
    cut = next((k for k, p in enumerate(args.lef) if not p.lower().endswith(".lef")), None)
    if cut is not None:
        args.gds[:0], args.lef = args.lef[cut:], args.lef[:cut]
    if not args.gds:
        ap.error("no GDS file given")
    nfiles = len(args.gds) + len(args.lef)
    try:
        kit.root()
        tpl = load_template(args.template)
        layers = kit.Layers().resolve(layer_names(tpl))
        limit = landing(kit.Rules().resolve(LANDING_RULES))
    except kit.KitError as err:
        print(Fault("kit", "kit", str(err)).line())
        print(f"template: {nfiles} files, 1 faults")
        return 1
    except Stop as stop:
        print(stop.fault.line())
        print(f"template: {nfiles} files, 1 faults")
        return 1
    checker = Checker(tpl, layers, limit)
    total, records = 0, []
    for path in args.gds:
        faults, rec = checker.gds(path, args.macro)
        records.append(rec)
        total += len(faults)
        for fault in faults:
            print(fault.line())
        if not faults:
            print(f"template: {rec['cell']} ok")
    for path, faults in checker.lefs(args.lef, records).items():
        total += len(faults)
        for fault in faults:
            print(fault.line())
        if not faults:
            print(f"template: {os.path.basename(path)} ok")
    print(f"template: {nfiles} files, {total} faults")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
