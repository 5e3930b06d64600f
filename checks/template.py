"""Template check: every cell (or macro) GDS and LEF against tech/template.toml.

Outline height and width, the rails on their tracks and layers, design-review DR2 (the bias net VBN
may touch Metal1 only in via landings no larger than the one a Cont-plus-Via1 stack needs) and DR11
(every shape inside the outline, but for the edge rails, their landings and the NWell). A rail
the template marks may_end, which a cell's symbolic cell lists in `ends` (det_load ends VDET,
design review DR4), runs from the cell's left edge and stops the layer's spacing short of its right
edge, and its LEF pin stops where it does. In a cell LEF: DR11 for its rectangles, no rectangle
twice, and every signal pin reachable from Metal3 at two points, a pair's legs at the same tracks
(architecture, section 4a). Layer numbers and rule values come from the kit by name (checks/kit.py).

    $PYTHON_EXE checks/template.py [--template tech/template.toml] [--macro]
                                   [--lef FILE.lef ...] [--sym FILE.sym.toml ...] GDS ...
"""
import argparse
import math
import os
import sys
import tomllib
from collections import Counter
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
# DR11: what may cross the top or bottom edge as part of the rail on it, by the conductor (index
# in STACK) whose net decides.
ROUTING = {f"{n}.{p}": i for i, n in enumerate(STACK)
           for p in (("drawing", "pin", "text") if n.startswith("Metal") else ("drawing",))}
WELL = "NWell.drawing"
BIAS = "VBN"
SUPPLIES = ("VDD", "VSS", "VTEST", "VDET")
LANDING_RULES = ["V1_a", "V1_c1", "M1_d", "grid"]
# A block flow reaches a signal pin through Via2 from a Metal3 track (architecture, section 4a);
# the kit's Vn and Mn rules are those of Via2 and Metal3.
PIN_VIA, ACCESS = "Via2", "Metal3"
ACCESS_RULES = ["Vn_a", "Vn_c", "Vn_c1", "Mn_b"]
# The kit's spacing rule of each routing metal: where a rail a cell ends must stop short of the
# next cell's rail.
SPACING = {"Metal1": "M1_b", **{n: "Mn_b" for n in METALS[1:]}}
SYM_SUFFIX = ".sym.toml"
PAIR_SUFFIX = "_N"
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
    """Faults that end the run before any file is read (template)."""

    def __init__(self, faults):
        super().__init__("; ".join(f.msg for f in faults))
        self.faults = faults


def um(v):
    return f"{float(v):.3f}"


def pt(x, y):
    return f"({um(x)}, {um(y)})"


def load_template(path):
    if not os.path.isfile(path):
        raise Stop([Fault(path, "template:missing", "template file is missing")])
    try:
        with open(path, "rb") as fh:
            doc = tomllib.load(fh)
    except tomllib.TOMLDecodeError as err:
        raise Stop([Fault(path, "template:toml", f"not readable TOML: {err}")]) from err
    missing = []

    def need(table, key, kind, where):
        value = table.get(key) if isinstance(table, dict) else None
        ok = isinstance(value, kind) and not isinstance(value, bool)
        if not ok:
            missing.append(Fault(path, "template:key", f"{where} is missing or not of its kind"))
        return value

    grid, cell, well = doc.get("grid", {}), doc.get("cell", {}), doc.get("well", {})
    tpl = {
        "h_track": need(grid, "h_track_um", (int, float), "grid.h_track_um"),
        "v_track": need(grid, "v_track_um", (int, float), "grid.v_track_um"),
        "pin_layer": need(doc.get("pins", {}), "layer", str, "pins.layer"),
        "tracks": need(cell, "height_tracks", int, "cell.height_tracks"),
        "step": need(cell, "width_step_um", (int, float), "cell.width_step_um"),
        "site": need(cell, "site", str, "cell.site"),
        "symmetry": need(cell, "symmetry", str, "cell.symmetry"),
        "outline": need(cell, "outline", str, "cell.outline"),
        "nwell_top": need(well, "nwell_top_um", (int, float), "well.nwell_top_um"),
        "rails": [],
    }
    rails = doc.get("rail")
    if not isinstance(rails, list) or not rails:
        missing.append(Fault(path, "template:rails", "no [[rail]] tables"))
        rails = []
    for k, rail in enumerate(rails):
        tpl["rails"].append({
            "net": need(rail, "net", str, f"rail[{k}].net"),
            "layer": need(rail, "layer", str, f"rail[{k}].layer"),
            "track": need(rail, "track", int, f"rail[{k}].track"),
            "width": need(rail, "width_um", (int, float), f"rail[{k}].width_um"),
            "may_end": rail.get("may_end", False) if isinstance(rail, dict) else False,
        })
        may_end, layer = tpl["rails"][-1]["may_end"], tpl["rails"][-1]["layer"]
        # a rail a cell may end stops the layer's spacing short of the next cell: a known metal
        if not isinstance(may_end, bool) or (may_end and layer not in SPACING):
            why = ("is not true or false" if not isinstance(may_end, bool) else
                   f"is true on {layer}, which has no spacing rule the check knows "
                   f"({', '.join(SPACING)})")
            missing.append(Fault(path, "template:may-end", f"rail[{k}].may_end {why}"))
    under = STACK[STACK.index(PIN_VIA) - 1]
    if isinstance(tpl["pin_layer"], str) and tpl["pin_layer"] != under:
        missing.append(Fault(path, "template:pins", f"pins.layer is {tpl['pin_layer']}; the pin "
                                                    f"access rule reaches pins on {under}, through "
                                                    f"{PIN_VIA} from {ACCESS}"))
    nets = [r["net"] for r in tpl["rails"]]
    for net in (BIAS,) + SUPPLIES:
        if rails and net not in nets:
            missing.append(Fault(path, "template:net", f"no [[rail]] with net = \"{net}\""))
    if missing:
        raise Stop(missing)
    return tpl


def load_syms(paths, tpl):
    """The rails each cell ends, from its symbolic cell's `ends` (cells/CELL/CELL.sym.toml, the
    file cmlgen draws the cell from): ({path: faults}, {cell: nets it may and does end},
    {cell: path}). A net the template does not mark may_end is a fault and ends nothing."""
    may = {r["net"] for r in tpl["rails"] if r["may_end"]}
    rails = {r["net"] for r in tpl["rails"]}
    out, ends, files = {p: [] for p in paths}, {}, {}
    for p in paths:
        if not os.path.isfile(p):
            out[p].append(Fault(p, "sym:missing", "symbolic cell file is missing"))
            continue
        try:
            with open(p, "rb") as fh:
                doc = tomllib.load(fh)
        except tomllib.TOMLDecodeError as err:
            out[p].append(Fault(p, "sym:toml", f"not readable TOML: {err}"))
            continue
        cell, listed = doc.get("cell"), doc.get("ends", [])
        if (not isinstance(cell, str) or not isinstance(listed, list)
                or not all(isinstance(n, str) for n in listed)):
            out[p].append(Fault(p, "sym:key", "cell is missing or not a name, or ends is not a "
                                              "list of net names"))
            continue
        if cell in files:
            out[p].append(Fault(p, "sym:twice", f"a second symbolic cell of {cell} (the first is "
                                                f"{files[cell]})", cell))
            continue
        files[cell] = p
        for net in listed:
            if net not in may:
                why = ("its rail is not marked may_end" if net in rails
                       else "the template has no rail of that net")
                out[p].append(Fault(p, "sym:ends", f"ends {net}, but {why} in the template; only "
                                                   f"a may_end rail may end in a cell", cell))
        ends[cell] = {n for n in listed if n in may}
    return out, ends, files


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


def cover_from(reg, x0, x1, y):
    """How far right of x0 reg covers the line at y without a break; None when x0 is not
    covered."""
    line = (reg & kdb.Region(kdb.Box(x0, y - 1, x1, y + 1))).merged()
    piece = next((p.bbox() for p in line.each() if p.bbox().left <= x0), None)
    return None if piece is None else piece.right


def strays(reg, texts, area, points, allowed):
    """The bounding box of reg's area inside `area` and of the texts inside `points`, less what
    `allowed` covers; None when nothing is left.

    `points` is `area` without the edge line: a text has no area, so one on the edge is inside.
    """
    part = reg & kdb.Region(area)
    loose = kdb.Texts()
    for t in texts.each():
        if points.contains(kdb.Point(t.x, t.y)):
            loose.insert(t)
    # KLayout's Texts.not_interacting with an empty region returns no text, not every one
    if allowed is not None and not allowed.is_empty():
        part -= allowed
        loose = loose.not_interacting(allowed)
    box = kdb.Box() if part.is_empty() else part.bbox()
    for t in loose.each():
        box += kdb.Box(t.x, t.y, t.x, t.y)
    return None if box.empty() else box


def span(c, box):
    return f"{pt(c.u(box.left), c.u(box.bottom))}-{pt(c.u(box.right), c.u(box.top))}"


class Checker:
    def __init__(self, tpl, layers, names, limit, access, space, ends):
        """layers: the names the check asks for; names: every (layer, datatype) the kit names;
        access: the ACCESS_RULES values; space: the SPACING value of each may_end rail's layer;
        ends: the rails each cell ends, by cell name (load_syms)."""
        self.tpl, self.layers, self.names, self.limit = tpl, layers, names, limit
        self.access, self.space, self.ends = access, space, ends

    def gds(self, path, macro):
        """(faults, record): record holds the cell name, its outline and where each rail it ends
        stops (None: not from the left edge), for the LEF comparison."""
        rec = {"cell": None, "size": None, "macro": macro, "dbu": None, "ends": {}}
        if not os.path.isfile(path):
            return [Fault(path, "input:missing", "GDS file is missing")], rec
        with open(path, "rb") as fh:
            if fh.read(4) != GDS_HEADER:
                return [Fault(path, "input:format", "not a GDS file (no GDSII HEADER record)")], rec
        try:
            c = Cell(path, self.layers)
        except RuntimeError as err:
            msg = f"not readable as GDS: {err}".splitlines()[0]
            return [Fault(path, "input:unreadable", msg)], rec
        if c.top is None:
            names = ", ".join(c.tops) or "none"
            msg = f"needs exactly one top cell, has {len(c.tops)}: {names}"
            return [Fault(path, "input:top-cells", msg)], rec
        rec["cell"], rec["dbu"] = c.top.name, c.dbu
        faults = []
        frame = self.outline(c, macro, faults)
        if frame is None:
            return faults, rec
        rec["size"] = (frame.width(), frame.height())
        rows = frame.height() // c.d(self.tpl["tracks"] * self.tpl["h_track"]) if macro else 1
        # a macro is judged by its rows alone, a cell by its own symbolic cell's ends
        ends = set() if macro else self.ends.get(c.top.name, set())
        for r in range(max(rows, 1)):
            faults += self.row(c, frame, r, macro, ends, rec["ends"])
        faults += self.bias_metal1(c, frame)
        faults += self.outside(c, frame, macro, max(rows, 1))
        return faults, rec

    def outline(self, c, macro, faults):
        name = self.tpl["outline"]
        f = lambda tag, msg, at=None: faults.append(Fault(c.path, tag, msg, c.top.name, name, at))
        reg = c.region(name)
        if reg.is_empty():
            f("outline:missing", "no outline")
            return None
        box = reg.bbox()
        where = pt(c.u(box.left), c.u(box.bottom))
        if reg.count() != 1 or not reg[0].is_box():
            f("outline:boxes", "outline is not one box", where)
        if box.left != 0 or box.bottom != 0:
            f("outline:origin", "outline does not start at (0, 0)", where)
        h = c.d(self.tpl["tracks"] * self.tpl["h_track"])
        step = c.d(self.tpl["step"])
        w_um, h_um = um(c.u(box.width())), um(c.u(box.height()))
        if macro:
            if box.height() <= 0 or box.height() % h:
                f("height:macro", f"macro is {h_um} tall, not a whole number of {um(c.u(h))} rows",
                  where)
        elif box.height() != h:
            f("height:cell", f"outline is {h_um} tall, the template says {um(c.u(h))}", where)
        if box.width() <= 0 or box.width() % step:
            f("width:step", f"outline is {w_um} wide, not a whole number of {um(c.u(step))} steps",
              where)
        return box

    def row(self, c, frame, r, macro, ends, stops):
        """Rail faults of row r; a macro row may be either way up, a cell only unflipped."""
        flips = (False, True) if macro else (False,)
        options = [self.rails(c, frame, r, flip, macro, ends, stops) for flip in flips]
        return min(options, key=len)

    def rails(self, c, frame, r, flip, macro, ends, stops):
        """ends: the rails the cell ends (design review DR4); where each stops goes into stops."""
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
            f = lambda tag, lay, msg: faults.append(
                Fault(c.path, tag, row + msg, c.top.name, lay, at))
            drawing = f"{layer}.drawing"
            # a rail the cell ends is judged from the left edge to where it stops
            right = x1
            if net in ends:
                right = stops[net] = cover_from(c.region(drawing), x0, x1, y)
                if right is None:
                    f(f"rail:{net}:left", drawing, f"{net}: the cell ends this rail, but no "
                                                   f"{drawing} on track {track} (y {um(c.u(y))}) "
                                                   f"reaches its left edge")
                    continue
            bands = full_width_bands(c.region(drawing), x0, right, y - 2 * pitch, y + 2 * pitch)
            band = next(((lo, hi) for lo, hi in bands if lo < y < hi), None)
            if band is None:
                near = "; ".join(f"{um(c.u(lo))}..{um(c.u(hi))}" for lo, hi in bands
                                 if lo < y + pitch and hi > y - pitch)
                seen = self.labels_of(c, net, y0, y0 + tracks * pitch)
                hint = (f" (full-width {drawing} only at y {near})" if near else "") + seen
                f(f"rail:{net}:missing", drawing, f"{net}: no full-width {drawing} rail on track "
                                                  f"{track} (y {um(c.u(y))}){hint}")
                continue
            lo, hi = band
            width = c.d(rail["width"])
            if lo + hi != 2 * y:
                f(f"rail:{net}:centre", drawing, f"{net}: rail {um(c.u(lo))}..{um(c.u(hi))} is not "
                                                 f"centred on track {track} (y {um(c.u(y))})")
            elif hi - lo != width:
                f(f"rail:{net}:width", drawing, f"{net}: rail is {um(c.u(hi - lo))} wide, the "
                                                f"template says {um(c.u(width))}")
            names = {s for s, tx, ty in c.texts(f"{layer}.text")
                     if x0 <= tx <= x1 and lo <= ty <= hi}
            if net not in names:
                f(f"rail:{net}:label", f"{layer}.text", f"{net}: no {net} label on {layer}.text "
                                                        f"on the rail")
            others = sorted(names - {net})
            if others:
                f(f"rail:{net}:extra-label", f"{layer}.text",
                  f"{net}: rail carries label {', '.join(others)}")
            pin = c.region(f"{layer}.pin") & kdb.Region(kdb.Box(x0, lo, right, hi))
            if pin.is_empty():
                f(f"rail:{net}:pin", f"{layer}.pin", f"{net}: no {layer}.pin shape on the rail")
            if net not in ends:
                continue
            # where the next cell's rail begins, at the right edge, this one keeps the spacing;
            # it runs as far as that allows, where the template says it stops
            space = c.d(self.space[layer])
            rule = f"{layer}'s spacing ({SPACING[layer]}, {um(c.u(space))} um)"
            if x1 - right < space:
                f(f"rail:{net}:end-near", drawing, f"{net}: the cell ends this rail, but it runs "
                                                   f"to x {um(c.u(right))}, "
                                                   f"{um(c.u(x1 - right))} um from the right "
                                                   f"edge, under {rule}")
            elif x1 - right > space:
                f(f"rail:{net}:end-short", drawing, f"{net}: the cell ends this rail, but it "
                                                    f"stops at x {um(c.u(right))}, "
                                                    f"{um(c.u(x1 - right))} um from the right "
                                                    f"edge, not at {rule}")
        return faults

    def labels_of(self, c, net, ylo, yhi):
        seen = []
        for metal in METALS:
            for s, tx, ty in c.texts(f"{metal}.text"):
                if s == net and ylo <= ty <= yhi:
                    seen.append(f"{metal}.text at {pt(c.u(tx), c.u(ty))}")
        return f"; {net} label on {', '.join(seen)}" if seen else ""

    def connected(self, c, seeds):
        """The net grown from seeds (a region per STACK layer) through shapes that overlap a
        shape of the net on the layer above or below."""
        regs = [c.region(f"{n}.drawing") for n in STACK]
        net = [s.dup() for s in seeds]
        # each round adds at least one whole shape or ends
        for _ in range(sum(r.count() for r in regs) + 1):
            grown = []
            for i in range(len(STACK)):
                g = seeds[i].dup()
                for j in (i - 1, i + 1):
                    if 0 <= j < len(STACK) and not net[j].is_empty():
                        g += regs[i].overlapping(net[j])
                grown.append(g.merged())
            if all(a.count() == b.count() and (a ^ b).is_empty() for a, b in zip(grown, net)):
                return net
            net = grown
        raise RuntimeError("the net through the routing stack did not settle")

    def bias_metal1(self, c, frame):
        """DR2: VBN's Metal1 shapes, found by connectivity, are via landings only."""
        seeds = []
        for n in STACK:
            labels = kdb.Region()
            if n.startswith("Metal"):
                for s, tx, ty in c.texts(f"{n}.text"):
                    if s == BIAS:
                        labels.insert(kdb.Box(tx, ty, tx, ty).enlarged(1, 1))
            seeds.append(c.region(f"{n}.drawing").interacting(labels))
        m1 = self.connected(c, seeds)[0]
        short, long = (c.d(v) for v in self.limit)
        pins = c.region("Metal1.pin")
        faults = []
        f = lambda tag, lay, at, msg: faults.append(
            Fault(c.path, tag, msg, c.top.name, lay, at))
        for poly in m1.each():
            b = poly.bbox()
            at = span(c, b)
            size = f"{um(c.u(b.width()))} x {um(c.u(b.height()))}"
            if b.left <= frame.left or b.right >= frame.right:
                f("vbn-metal1:side", "Metal1.drawing", at,
                  f"{BIAS} Metal1 shape {size} reaches the cell side")
            if max(b.width(), b.height()) > long or min(b.width(), b.height()) > short:
                f("vbn-metal1:size", "Metal1.drawing", at,
                  f"{BIAS} Metal1 shape {size} is larger than one via landing "
                  f"({um(c.u(short))} x {um(c.u(long))})")
            if not pins.overlapping(kdb.Region(poly)).is_empty():
                f("vbn-metal1:pin", "Metal1.pin", at,
                  f"{BIAS} Metal1 shape {size} carries a Metal1.pin shape")
        for s, tx, ty in c.texts("Metal1.text"):
            if s == BIAS:
                f("vbn-metal1:label", "Metal1.text", pt(c.u(tx), c.u(ty)),
                  f"{BIAS} label on Metal1.text")
        return faults

    def edge_rail(self, c, frame, y, track):
        """The rail the template puts on the edge at y (track counted in the orientation of the
        row on that edge), and its net through the routing stack from the rail's shapes that
        cross the edge: (rail, net), or (None, None) when no rail is on that track."""
        rail = next((r for r in self.tpl["rails"] if r["track"] == track), None)
        if rail is None:
            return None, None
        line = kdb.Region(kdb.Box(frame.left, y - 1, frame.right, y + 1))
        seeds = [c.region(f"{n}.drawing").overlapping(line) if n == rail["layer"]
                 else kdb.Region() for n in STACK]
        return rail, self.connected(c, seeds)

    def outside(self, c, frame, macro, rows):
        """DR11: every layer in the GDS, named by the kit or not, stays inside the outline, but
        for the rail on the top or bottom edge with its landings, by half the rail's width, and
        the NWell up to its line."""
        tracks, well = self.tpl["tracks"], c.d(self.tpl["nwell_top"])
        x0, x1, y0, y1 = frame.left, frame.right, frame.bottom, frame.top
        # rows alternate flipped from an unflipped bottom row: the top row's way up decides
        # which rail lies on the top edge and whether the NWell may pass it
        top_up = (rows - 1) % 2 == 0
        if not macro:
            line = y0 + well
        elif top_up:
            line = y1 + well - c.d(tracks * self.tpl["h_track"])
        else:
            line = y1
        edges = {"top": (y1, 1) + self.edge_rail(c, frame, y1, tracks if top_up else 0),
                 "bottom": (y0, -1) + self.edge_rail(c, frame, y0, 0)}
        w = (c.top.bbox() + frame + kdb.Box(x0, line, x0, line)).enlarged(1, 1)

        def landing_strip(name, side):
            y, sense, rail, net = edges[side]
            if net is None or name not in ROUTING:
                return None
            half = c.d(rail["width"]) // 2
            strip = kdb.Box(x0, y, x1, y + sense * half)
            return net[ROUTING[name]] & kdb.Region(strip)

        def may(side):
            _, _, rail, net = edges[side]
            if rail is None:
                return "no rail lies on it, so nothing may cross it"
            return (f"only the {rail['net']} rail and its landings on the routing layers may, "
                    f"by at most {um(c.u(c.d(rail['width']) // 2))} um")

        faults = []
        for li in c.layout.layer_indexes():
            info = c.layout.get_info(li)
            name = self.names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
            reg = kdb.Region(c.top.begin_shapes_rec(li)).merged()
            texts = kdb.Texts(c.top.begin_shapes_rec(li))
            past = {
                "left": strays(reg, texts, kdb.Box(w.left, w.bottom, x0, w.top),
                               kdb.Box(w.left, w.bottom, x0 - 1, w.top), None),
                "right": strays(reg, texts, kdb.Box(x1, w.bottom, w.right, w.top),
                                kdb.Box(x1 + 1, w.bottom, w.right, w.top), None),
                "bottom": strays(reg, texts, kdb.Box(x0, w.bottom, x1, y0),
                                 kdb.Box(x0, w.bottom, x1, y0 - 1), landing_strip(name, "bottom")),
                # the NWell has its own line at the top
                "top": None if name == WELL else strays(
                    reg, texts, kdb.Box(x0, y1, x1, w.top), kdb.Box(x0, y1 + 1, x1, w.top),
                    landing_strip(name, "top")),
                "nwell": None if name != WELL else strays(
                    reg, texts, kdb.Box(x0, line, x1, w.top), kdb.Box(x0, line + 1, x1, w.top),
                    None),
            }
            f = lambda tag, box, msg: faults.append(
                Fault(c.path, tag, msg, c.top.name, name, span(c, box)))
            if past["left"] is not None:
                f("outside:left", past["left"], f"{name} reaches "
                  f"{um(c.u(x0 - past['left'].left))} um past the left edge; nothing may cross it")
            if past["right"] is not None:
                f("outside:right", past["right"], f"{name} reaches "
                  f"{um(c.u(past['right'].right - x1))} um past the right edge; nothing may "
                  f"cross it")
            if past["top"] is not None:
                f("outside:top", past["top"], f"{name} reaches "
                  f"{um(c.u(past['top'].top - y1))} um past the top edge; {may('top')}")
            if past["bottom"] is not None:
                f("outside:bottom", past["bottom"], f"{name} reaches "
                  f"{um(c.u(y0 - past['bottom'].bottom))} um past the bottom edge; "
                  f"{may('bottom')}")
            if past["nwell"] is not None:
                f("outside:nwell", past["nwell"], f"{name} reaches "
                  f"{um(c.u(past['nwell'].top - line))} um past its line at y {um(c.u(line))} "
                  f"(well.nwell_top_um)")
        return faults

    def lefs(self, paths, records, block=False):
        """Faults per LEF file: each MACRO against its GDS outline, its rectangles, and the site;
        block: the MACROs are blocks (--macro), judged for SIZE and duplicates only."""
        tpl = self.tpl
        by_cell = {r["cell"]: r for r in records if r["cell"]}
        parsed, out = {}, {p: [] for p in paths}
        for p in paths:
            if not os.path.isfile(p):
                out[p].append(Fault(p, "lef:missing", "LEF file is missing"))
                continue
            with open(p, errors="replace") as fh:
                sites, macros, problems = lef.parse(fh.read())
            out[p] += [Fault(p, "lef:syntax", msg) for msg in problems]
            if not macros and tpl["site"] not in sites:
                out[p].append(Fault(p, "lef:empty", f"no MACRO section and no SITE {tpl['site']}"))
            parsed[p] = (sites, macros)
        defined = [(p, s[tpl["site"]]) for p, (s, _) in parsed.items() if tpl["site"] in s]
        for p, site in defined:
            out[p] += self.site(p, site)
        for p, (_, macros) in parsed.items():
            for m in macros.values():
                out[p] += self.macro(p, m, by_cell.get(m.name), bool(defined))
                out[p] += self.duplicates(p, m)
                if not block and m.size is not None:
                    # without SIZE there is no outline to judge; lef-size:missing says so
                    frame = (Fraction(m.size[0]), Fraction(m.size[1]))
                    shapes = placed(m)
                    out[p] += self.lef_outline(p, m, frame, shapes)
                    out[p] += self.pin_access(p, m, frame, shapes)
                    out[p] += self.lef_ends(p, m, by_cell.get(m.name), shapes)
        return out

    def lef_ends(self, p, m, rec, shapes):
        """A rail the cell ends: its PIN's RECTs on the rail's layer across the rail's track run
        from x = 0 without a break to where the GDS rail stops, and no farther."""
        if rec is None or rec["dbu"] is None:
            return []   # lef:no-gds says so
        faults, pitch = [], Fraction(str(self.tpl["h_track"]))
        for rail in self.tpl["rails"]:
            net, layer = rail["net"], rail["layer"]
            stop = rec["ends"].get(net)
            if stop is None:
                continue    # not ended, or the GDS rail misses the left edge (rail:NET:left)
            y = rail["track"] * pitch
            spans = sorted((r[0], r[2]) for owner, lay, r in shapes
                           if owner == f"PIN {net}" and lay == layer and r[1] < y < r[3])
            reach = None
            for a, b in spans:
                if a <= (0 if reach is None else reach) < b:
                    reach = b
            f = lambda tag, msg: faults.append(Fault(p, tag, msg, f"MACRO {m.name}", layer))
            gds = um(stop * rec["dbu"])
            if reach is None:
                f(f"lef-ends:{net}:left", f"PIN {net}: no RECT on {layer} across track "
                                          f"{rail['track']} reaches x = 0; the GDS rail runs "
                                          f"from there to {gds}")
                continue
            far = max(b for _, b in spans)
            if round(float(far) / rec["dbu"]) != stop or reach != far:
                f(f"lef-ends:{net}:stop", f"PIN {net} on {layer} across track {rail['track']} "
                                          f"runs from x = 0 to {um(reach)} and reaches "
                                          f"{um(far)}; the GDS rail stops at {gds}")
        return faults

    def site(self, p, site):
        tpl, faults = self.tpl, []
        f = lambda tag, msg: faults.append(Fault(p, tag, msg, f"SITE {site.name}"))
        want_w = Fraction(str(tpl["step"]))
        want_h = tpl["tracks"] * Fraction(str(tpl["h_track"]))
        if site.size is None:
            f("site:no-size", "has no SIZE")
        elif (Fraction(site.size[0]), Fraction(site.size[1])) != (want_w, want_h):
            f("site:size", f"SIZE {site.size[0]} BY {site.size[1]}, the template says "
                           f"{um(want_w)} BY {um(want_h)}")
        if site.symmetry is None or sorted(site.symmetry) != sorted(tpl["symmetry"].split()):
            f("site:symmetry", f"SYMMETRY {' '.join(site.symmetry or ['missing'])}, the template "
                               f"says {tpl['symmetry']}")
        if site.cls != ["CORE"]:
            f("site:class", f"CLASS {' '.join(site.cls or ['missing'])}, not CORE")
        return faults

    def macro(self, p, m, rec, site_defined):
        faults = []
        f = lambda tag, msg: faults.append(Fault(p, tag, msg, f"MACRO {m.name}"))
        if rec is None or rec["size"] is None:
            f("lef:no-gds", "no GDS of this cell with an outline among the inputs")
            return faults
        dbu = rec["dbu"]
        w, h = rec["size"]
        if m.size is None:
            f("lef-size:missing", "has no SIZE")
        elif (round(float(m.size[0]) / dbu), round(float(m.size[1]) / dbu)) != (w, h):
            f("lef-size:differs", f"SIZE {m.size[0]} BY {m.size[1]}, the GDS outline is "
                                  f"{um(w * dbu)} BY {um(h * dbu)}")
        if rec["macro"]:
            return faults   # a macro is a block: no site
        if m.site != self.tpl["site"]:
            f("lef-site:other", f"SITE {m.site or 'missing'}, the template says "
                                f"{self.tpl['site']}")
        elif not site_defined:
            f("lef-site:undefined", f"SITE {m.site} is defined in none of the LEF files given")
        return faults

    def duplicates(self, p, m):
        """The same RECT twice on one layer in one PIN (over all its PORTs) or in the OBS."""
        faults = []
        owners = [(f"PIN {pin.name}", pin.rects) for pin in m.pins.values()] + [("OBS", m.obs)]
        for owner, rects in owners:
            for (layer, r), n in Counter(rects).items():
                if n > 1:
                    faults.append(Fault(p, "lef-rect:duplicate", f"{owner}: RECT {rect(r)} on "
                                                                 f"{layer} {n} times",
                                        f"MACRO {m.name}", layer))
        return faults

    def lef_outline(self, p, m, frame, shapes):
        """DR11 for a cell LEF: no RECT crosses the outline (0, 0)-(SIZE), but the PIN shapes of
        the rail on the top or bottom edge, by at most half the rail's width."""
        w, h = frame
        tracks = self.tpl["tracks"]
        rails = {"top": next((r for r in self.tpl["rails"] if r["track"] == tracks), None),
                 "bottom": next((r for r in self.tpl["rails"] if r["track"] == 0), None)}
        worst = {}      # (edge, layer): (how far past, rect, owner), the farthest
        for owner, layer, r in shapes:
            past = {"left": -r[0], "right": r[2] - w, "top": r[3] - h, "bottom": -r[1]}
            for edge, d in past.items():
                rail = rails.get(edge)
                if d <= 0 or (rail and owner == f"PIN {rail['net']}" and d <= half(rail)):
                    continue
                if (edge, layer) not in worst or d > worst[edge, layer][0]:
                    worst[edge, layer] = (d, r, owner)

        def may(edge):
            rail = rails.get(edge)
            if rail is None:
                return "nothing may cross it"
            return f"only PIN {rail['net']} may, by at most {um(half(rail))} um"

        faults = []
        for (edge, layer), (d, r, owner) in sorted(worst.items(), key=lambda kv: EDGES[kv[0][0]]):
            faults.append(Fault(p, f"lef-outline:{edge}", f"{owner} RECT {rect(r)} reaches "
                                                          f"{um(d)} um past the {edge} edge; "
                                                          f"{may(edge)}",
                                f"MACRO {m.name}", layer))
        return faults

    def access_points(self, pin, frame, shapes):
        """The points (column, track) at which a Via2 fits in one of the pin's rects on the pin
        layer and its Metal3 landing keeps inside the outline and Mn_b from all Metal3 not the
        pin's own; never on a Metal3 rail's track."""
        a, c, c1, space = (self.access[k] for k in ACCESS_RULES)
        pitch_h, pitch_v = Fraction(str(self.tpl["h_track"])), Fraction(str(self.tpl["v_track"]))
        w, h = frame
        rails = {r["track"] for r in self.tpl["rails"] if r["layer"] == ACCESS}
        own = f"PIN {pin.name}"
        others = [r for owner, layer, r in shapes if layer == ACCESS and owner != own]
        # Metal3 runs along x: its endcap is along x, its side across
        reach_x, reach_y = a / 2 + c1, a / 2 + c
        found = set()
        for owner, layer, r in shapes:
            if owner != own or layer != self.tpl["pin_layer"]:
                continue
            x1, y1, x2, y2 = r
            for col in range(max(math.ceil(x1 / pitch_v), 0), math.floor(min(x2, w) / pitch_v) + 1):
                for k in range(max(math.ceil(y1 / pitch_h), 0),
                               math.floor(min(y2, h) / pitch_h) + 1):
                    x, y = col * pitch_v, k * pitch_h
                    land = (x - reach_x, y - reach_y, x + reach_x, y + reach_y)
                    if (k not in rails and via_fits(r, x, y, a, c, c1)
                            and land[0] >= 0 and land[1] >= 0 and land[2] <= w and land[3] <= h
                            and all(gap2(land, o) >= space * space for o in others)):
                        found.add((col, k))
        return found

    def pin_access(self, p, m, frame, shapes):
        """Every signal pin reachable from Metal3 at two points or more; the legs X and X_N of a
        pair at the same tracks."""
        pitch_h, pitch_v = Fraction(str(self.tpl["h_track"])), Fraction(str(self.tpl["v_track"]))
        layer = self.tpl["pin_layer"]
        points = {name: self.access_points(pin, frame, shapes) for name, pin in m.pins.items()
                  # LEF takes a pin without USE as a signal; a clock pin is routed as one
                  if pin.use in (None, "SIGNAL", "CLOCK")}

        def listed(found):
            return ", ".join(f"{pt(col * pitch_v, k * pitch_h)} track {k}"
                             for col, k in sorted(found, key=lambda ck: (ck[1], ck[0]))) or "none"

        def tracks(found):
            return sorted({k for _, k in found})

        def named(found):
            return ", ".join(map(str, tracks(found))) or "none"

        faults = []
        for name, found in points.items():
            on_layer = any(lay == layer for lay, _ in m.pins[name].rects)
            why = "" if on_layer else f" (no RECT on {layer}, the template's pin layer)"
            if len(found) < 2:
                n = f"{len(found)} point" + ("" if len(found) == 1 else "s")
                faults.append(Fault(p, "pin-access:count", f"PIN {name} is reachable from {ACCESS} "
                                                           f"at {n}, needs 2: {listed(found)}{why}",
                                    f"MACRO {m.name}", layer))
        for name, found in points.items():
            leg = points.get(name + PAIR_SUFFIX)
            if leg is not None and tracks(found) != tracks(leg):
                faults.append(Fault(p, "pin-access:pair", f"PIN {name} is reachable from {ACCESS} "
                                                          f"at tracks {named(found)}, PIN "
                                                          f"{name}{PAIR_SUFFIX} at {named(leg)}; "
                                                          f"a pair's legs need the same tracks",
                                    f"MACRO {m.name}", layer))
        return faults


EDGES = {"left": 0, "right": 1, "top": 2, "bottom": 3}


def rect(r):
    return " ".join(um(v) for v in r)


def half(rail):
    return Fraction(str(rail["width"])) / 2


def placed(m):
    """(owner, layer, rect) of every PIN and OBS rectangle, moved by the macro's ORIGIN as a
    placement moves them."""
    ox, oy = m.origin or (0, 0)
    found = [(f"PIN {pin.name}", layer, r) for pin in m.pins.values() for layer, r in pin.rects]
    found += [("OBS", layer, r) for layer, r in m.obs]
    return [(owner, layer, (r[0] + ox, r[1] + oy, r[2] + ox, r[3] + oy))
            for owner, layer, r in found]


def via_fits(r, x, y, a, c, c1):
    """A via of side a at (x, y) inside r with enclosure c on its two sides and c1 on its ends
    along r's longer direction (a square r: either way)."""
    def inside(ex, ey):
        return (r[0] <= x - a / 2 - ex and x + a / 2 + ex <= r[2]
                and r[1] <= y - a / 2 - ey and y + a / 2 + ey <= r[3])
    w, h = r[2] - r[0], r[3] - r[1]
    return (h >= w and inside(c, c1)) or (w >= h and inside(c1, c))


def gap2(a, b):
    """The squared distance between two rectangles (0 when they touch or overlap)."""
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy


def layer_names(tpl):
    names = {tpl["outline"], "Metal1.pin", "Metal1.text", WELL} | set(ROUTING)
    for rail in tpl["rails"]:
        names |= {f"{rail['layer']}.{p}" for p in ("drawing", "pin", "text")}
    return sorted(names)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Cells and macros against tech/template.toml.")
    ap.add_argument("--template", default=os.path.relpath(DEFAULT_TEMPLATE),
                    help="default: the repository's tech/template.toml")
    ap.add_argument("--lef", nargs="+", action="extend", default=[], metavar="FILE",
                    help="cell and site LEF files (names ending .lef); the first name after them "
                         "that does not end .lef starts the GDS files")
    ap.add_argument("--sym", nargs="+", action="extend", default=[], metavar="FILE",
                    help=f"the cells' symbolic cells (names ending {SYM_SUFFIX}), for the rails "
                         f"each ends; as with --lef, the first other name starts the GDS files")
    ap.add_argument("--macro", action="store_true",
                    help="GDS files are macros: a whole number of rows, alternately flipped")
    ap.add_argument("gds", nargs="*", metavar="GDS")
    args = ap.parse_args(argv)
    # "--lef a.lef b.lef x.gds": argparse hands x.gds to --lef; it belongs to the GDS files
    for key, suffix in (("lef", ".lef"), ("sym", SYM_SUFFIX)):
        names = getattr(args, key)
        cut = next((k for k, p in enumerate(names) if not p.lower().endswith(suffix)), None)
        if cut is not None:
            args.gds[:0] = names[cut:]
            setattr(args, key, names[:cut])
    if not args.gds:
        ap.error("no GDS file given")
    if args.macro and args.sym:
        ap.error("--sym names cells' symbolic cells; a macro is judged by its rows alone")
    nfiles = len(args.gds) + len(args.lef) + len(args.sym)
    try:
        kit.root()
        tpl = load_template(args.template)
        kit_layers = kit.Layers()
        layers = kit_layers.resolve(layer_names(tpl))
        spacing = {r["layer"]: SPACING[r["layer"]] for r in tpl["rails"] if r["may_end"]}
        rules = kit.Rules().resolve(LANDING_RULES + ACCESS_RULES + sorted(set(spacing.values())))
        limit = landing(rules)
    except kit.KitError as err:
        print(Fault("kit", "kit", str(err)).line())
        print(f"template: {nfiles} files, 1 faults")
        return 1
    except Stop as stop:
        for fault in stop.faults:
            print(fault.line())
        print(f"template: {nfiles} files, {len(stop.faults)} faults")
        return 1
    names = {}
    for name, number in kit_layers.table.items():
        names.setdefault(number, name)
    sym_faults, ends, sym_files = load_syms(args.sym, tpl)
    checker = Checker(tpl, layers, names, limit, {k: rules[k] for k in ACCESS_RULES},
                      {layer: rules[rule] for layer, rule in spacing.items()}, ends)
    total, records = 0, []
    for path in args.gds:
        faults, rec = checker.gds(path, args.macro)
        records.append(rec)
        total += len(faults)
        for fault in faults:
            print(fault.line())
        if not faults:
            print(f"template: {rec['cell']} ok")
    for path, faults in checker.lefs(args.lef, records, args.macro).items():
        total += len(faults)
        for fault in faults:
            print(fault.line())
        if not faults:
            print(f"template: {os.path.basename(path)} ok")
    drawn = {rec["cell"] for rec in records if rec["size"] is not None}
    for cell, path in sym_files.items():
        if cell not in drawn:
            sym_faults[path].append(Fault(path, "sym:no-gds", "no GDS of this cell with an "
                                                              "outline among the inputs", cell))
    for path, faults in sym_faults.items():
        total += len(faults)
        for fault in faults:
            print(fault.line())
        if not faults:
            print(f"template: {os.path.basename(path)} ok")
    print(f"template: {nfiles} files, {total} faults")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
