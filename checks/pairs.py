import argparse
import heapq
import os
import re
import sys
import tomllib

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
DEFAULT_TEMPLATE = os.path.relpath(os.path.join(HERE, "..", "tech", "template.toml"))
DEFAULT_ROUTER = os.path.relpath(os.path.join(HERE, "..", "crates", "router", "src", "lib.rs"))
SYM_SUFFIX = ".sym.toml"
GDS_HEADER = b"\x00\x06\x00\x02"
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
METALS = STACK[0::2]
VIAS = STACK[1::2]
PIN_LAYER = "Metal2"
CONSTANTS = ("PAIR_LENGTH_MISMATCH_NM", "PAIR_VIA_MISMATCH", "PAIR_PIN_ESCAPE_NM")
DBU = 0.001


class Fault:
    def __init__(self, file, tag, msg, cell=None):
        self.file, self.tag, self.msg, self.cell = file, tag, msg, cell

    def line(self):
        where = f"{self.file} {self.cell}" if self.cell else self.file
        return f"pairs: FAIL {where} [{self.tag}] {self.msg}"


class Stop(Exception):
    def __init__(self, fault):
        super().__init__(fault.msg)
        self.fault = fault


def um(nm):
    return f"{nm / 1000:.3f}"


# router constant
def read_limits(path):
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as err:
        raise Stop(Fault(path, "limit:missing", f"the router's constants cannot be read: {err}"))
    out = {}
    for name in CONSTANTS:
        found = re.findall(rf"^\s*pub const {name}: i64 = (-?\d+);\s*$", text, flags=re.M)
        if len(found) != 1:
            raise Stop(Fault(path, "limit:parse", f"no single line 'pub const {name}: i64 = N;'"))
        out[name] = int(found[0])
    if out["PAIR_LENGTH_MISMATCH_NM"] < 0 or out["PAIR_VIA_MISMATCH"] < 0:
        raise Stop(Fault(path, "limit:parse", "a negative mismatch limit"))
    return out


def read_template(path):
    try:
        with open(path, "rb") as fh:
            doc = tomllib.load(fh)
        pitch_x = round(float(doc["grid"]["v_track_um"]) * 1000)
        pitch_y = round(float(doc["grid"]["h_track_um"]) * 1000)
    except OSError as err:
        raise Stop(Fault(path, "template:missing", str(err)))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as err:
        raise Stop(Fault(path, "template:key", f"no readable grid pitches: {err}"))
    if pitch_x <= 0 or pitch_y <= 0:
        raise Stop(Fault(path, "template:key", "a grid pitch is not positive"))
    return pitch_x, pitch_y


def read_sym(path):
    """(cell, pairs) of a symbolic cell, or a fault."""
    try:
        with open(path, "rb") as fh:
            doc = tomllib.load(fh)
    except OSError as err:
        return None, Fault(path, "sym:missing", str(err))
    except tomllib.TOMLDecodeError as err:
        return None, Fault(path, "sym:toml", f"not readable TOML: {err}")
    cell, pairs = doc.get("cell"), doc.get("pair", [])
    if not isinstance(cell, str) or not isinstance(pairs, list):
        return None, Fault(path, "sym:key", "no cell name, or pair is not a list of tables")
    out = []
    for k, p in enumerate(pairs):
        try:
            kind, nets, pin = p["kind"], (p["p"], p["n"]), int(p["pin"])
            to = [int(c) for c in p["to"]]
            drains = [[int(c) for c in side] for side in p.get("drains", [[], []])]
        except (KeyError, TypeError, ValueError) as err:
            return None, Fault(path, "sym:key", f"pair {k + 1}: {err}")
        if kind not in ("fan", "twist", "cross") or len(to) != 2 or len(drains) != 2:
            return None, Fault(path, "sym:key", f"pair {k + 1}: kind {kind} with to {to}")
        if kind == "cross" and not (drains[0] and drains[1] and len(drains[0]) == len(drains[1])):
            return None, Fault(path, "sym:key", f"pair {k + 1}: a cross needs as many drains "
                                                f"on each leg, at least one")
        out.append({"kind": kind, "nets": nets, "pin": pin, "to": to, "drains": drains})
    return (cell, out), None


class Net:
    """One net's metal, as grid nodes (metal index, column, track) and the cuts joining them."""

    def __init__(self, regions, cuts, conts, pins, pitch):
        self.pitch = pitch
        self.nodes, self.edges = set(), {}
        px, py = pitch
        for m, region in enumerate(regions):
            for poly in region.each():
                box = poly.bbox()
                for c in range(-(-box.left // px), box.right // px + 1):
                    for r in range(-(-box.bottom // py), box.top // py + 1):
                        if poly.inside(kdb.Point(c * px, r * py)):
                            self.nodes.add((m, c, r))
        for (m, c, r) in self.nodes:
            for dc, dr in ((1, 0), (0, 1)):
                other = (m, c + dc, r + dr)
                a, b = kdb.Point(c * px, r * py), kdb.Point((c + dc) * px, (r + dr) * py)
                if other in self.nodes and _segment_inside(regions[m], a, b, 1):
                    length = px if dc else py
                    self.edges.setdefault((m, c, r), []).append((other, length, 0))
                    self.edges.setdefault(other, []).append(((m, c, r), length, 0))
        for v, region in enumerate(cuts):
            for poly in region.each():
                centre = poly.bbox().center()
                c, r = round(centre.x / px), round(centre.y / py)
                a, b = (v, c, r), (v + 1, c, r)
                if a in self.nodes and b in self.nodes:
                    self.edges.setdefault(a, []).append((b, 0, 1))
                    self.edges.setdefault(b, []).append((a, 0, 1))
        self.conts = [p.bbox().center() for p in conts.each()]
        self.pins = list(pins.each())

    def terminals(self, col):
        """Metal1 nodes on column `col` over a Cont of the net: a device's terminal."""
        px, py = self.pitch
        out = set()
        for p in self.conts:
            if abs(p.x - col * px) * 2 > px:
                continue
            r = round(p.y / py)
            if abs(p.y - r * py) * 2 <= py and (0, col, r) in self.nodes:
                out.add((0, col, r))
        return out

    def shortest(self, sources):
        """(length, vias) and the previous node of every node reached from `sources`."""
        best, back, heap = {}, {}, []
        for s in sorted(sources):
            best[s] = (0, 0)
            heapq.heappush(heap, (0, 0, s))
        while heap:
            length, vias, node = heapq.heappop(heap)
            if (length, vias) > best[node]:
                continue
            for nxt, dl, dv in self.edges.get(node, []):
                cost = (length + dl, vias + dv)
                if cost < best.get(nxt, (float("inf"), 0)):
                    best[nxt], back[nxt] = cost, node
                    heapq.heappush(heap, (cost[0], cost[1], nxt))
        return best, back

    @staticmethod
    def path(back, end):
        out = [end]
        while out[-1] in back:
            out.append(back[out[-1]])
        return out[::-1]

    def pin_end(self, col, best, back):
        """The pin's node on its column farthest from the device, and how far the pin's metal
        runs on past it, away from the device (nm)."""
        px, py = self.pitch
        pin_layer = METALS.index(PIN_LAYER)
        on_pin = [n for n in best if n[0] == pin_layer and n[1] == col
                  and any(p.bbox().contains(kdb.Point(col * px, n[2] * py)) for p in self.pins)]
        if not on_pin:
            return None, 0
        far = max(on_pin, key=lambda n: (best[n], n[2]))
        top = max(p.bbox().top for p in self.pins if p.bbox().left <= col * px <= p.bbox().right)
        bottom = min(p.bbox().bottom for p in self.pins
                     if p.bbox().left <= col * px <= p.bbox().right)
        y, prev = far[2] * py, back.get(far)
        if prev is not None and prev[0] == far[0] and prev[2] != far[2]:
            beyond = top - y if far[2] > prev[2] else y - bottom
        else:
            beyond = max(top - y, y - bottom)
        return far, beyond


def _segment_inside(region, a, b, half):
    box = kdb.Box(min(a.x, b.x) - half, min(a.y, b.y) - half, max(a.x, b.x) + half,
                  max(a.y, b.y) + half)
    return (kdb.Region(box) - region).is_empty()


class Checker:
    def __init__(self, layers, pitch, limits):
        self.layers, self.pitch, self.limits = layers, pitch, limits

    def gds(self, path, syms):
        """Faults of one GDS, the records of its pairs, and its cell name."""
        if not os.path.isfile(path):
            return [Fault(path, "input:missing", "no such file")], [], None
        with open(path, "rb") as fh:
            if fh.read(4) != GDS_HEADER:
                return [Fault(path, "input:format", "not a GDSII stream")], [], None
        layout = kdb.Layout()
        try:
            layout.read(path)
        except RuntimeError as err:
            return [Fault(path, "input:unreadable", str(err))], [], None
        tops = layout.top_cells()
        if len(tops) != 1:
            return [Fault(path, "input:top-cells", f"{len(tops)} top cells, not one")], [], None
        top = tops[0]
        if top.name not in syms:
            return [Fault(path, "sym:none", "no symbolic cell of this cell among the inputs, so "
                                            "no pair list", top.name)], [], top.name
        nets = self.nets(layout, top)
        faults, records = [], []
        for pair in syms[top.name]:
            f, rec = self.pair(path, top.name, nets, pair)
            faults += f
            records.append(rec)
        return faults, records, top.name

    def nets(self, layout, top):
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        idx = {n: layout.layer(*self.layers[f"{n}.drawing"]) for n in STACK + ["Cont"]}
        conductors = {n: l2n.make_polygon_layer(idx[n], n) for n in STACK}
        cont = l2n.make_polygon_layer(idx["Cont"], "Cont")
        texts = {n: l2n.make_text_layer(layout.layer(*self.layers[f"{n}.text"]), f"{n}.text")
                 for n in METALS}
        pins = l2n.make_polygon_layer(layout.layer(*self.layers[f"{PIN_LAYER}.pin"]), "pin")
        for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
            l2n.connect(conductors[lower])
            l2n.connect(conductors[lower], conductors[cut])
            l2n.connect(conductors[cut], conductors[upper])
        l2n.connect(conductors[STACK[-1]])
        for n in METALS:
            l2n.connect(conductors[n], texts[n])
        l2n.connect(conductors["Metal1"], cont)
        l2n.connect(conductors[PIN_LAYER], pins)
        l2n.extract_netlist()
        circuit = l2n.netlist().circuit_by_name(top.name)
        out = {}
        for net in circuit.each_net():
            for name in net.name.split(",") if net.name else []:
                out.setdefault(name, []).append((l2n, net, conductors, cont, pins))
        return out

    def net(self, found):
        l2n, net, conductors, cont, pins = found
        regions = [l2n.shapes_of_net(net, conductors[m], True).merged() for m in METALS]
        cuts = [l2n.shapes_of_net(net, conductors[v], True) for v in VIAS]
        return Net(regions, cuts, l2n.shapes_of_net(net, cont, True),
                   l2n.shapes_of_net(net, pins, True), self.pitch)

    def pair(self, path, cell, nets, pair):
        name = "/".join(pair["nets"])
        rec = {"pair": name, "kind": pair["kind"]}
        legs = []
        for leg in pair["nets"]:
            if len(nets.get(leg, [])) != 1:
                return [Fault(path, "net", f"pair {name}: leg {leg} is "
                                           f"{len(nets.get(leg, []))} nets, not one", cell)], rec
            legs.append(self.net(nets[leg][0]))
        routes = [[], []]
        ends = [[], []]
        faults = []
        for k in range(2):
            leg, col = pair["nets"][k], pair["to"][k]
            sources = legs[k].terminals(col)
            if not sources:
                return [Fault(path, "terminal", f"pair {name}: leg {leg} has no "
                                                f"{'gate' if pair['kind'] == 'cross' else 'device'} "
                                                f"contact on column {col}", cell)], rec
            best, back = legs[k].shortest(sources)
            ends[k] = [col] + pair["drains"][k]
            if pair["kind"] == "cross":
                for d in pair["drains"][k]:
                    reached = [t for t in legs[k].terminals(d) if t in best]
                    if not reached:
                        return [Fault(path, "route", f"pair {name}: leg {leg} does not reach its "
                                                     f"drain on column {d}", cell)], rec
                    end = min(reached, key=lambda t: best[t])
                    routes[k].append((best[end], legs[k].path(back, end)))
                continue
            far, beyond = legs[k].pin_end(pair["pin"] + k, best, back)
            if far is None:
                return [Fault(path, "pin", f"pair {name}: leg {leg} does not reach a {PIN_LAYER} "
                                           f"pin on column {pair['pin'] + k}", cell)], rec
            length, vias = best[far]
            routes[k] = [((length + beyond, vias), legs[k].path(back, far))]
        lengths, vias = [], []
        for (a, pa), (b, pb) in zip(routes[0], routes[1]):
            lengths.append((a[0], b[0]))
            vias.append((a[1], b[1]))
            if abs(a[0] - b[0]) > self.limits["PAIR_LENGTH_MISMATCH_NM"]:
                faults.append(Fault(path, "length", f"pair {name}: legs {um(a[0])} and {um(b[0])} "
                                                    f"um long, past the limit of "
                                                    f"{um(self.limits['PAIR_LENGTH_MISMATCH_NM'])} um",
                                    cell))
            if abs(a[1] - b[1]) > self.limits["PAIR_VIA_MISMATCH"]:
                faults.append(Fault(path, "vias", f"pair {name}: legs with {a[1]} and {b[1]} vias, "
                                                  f"past the limit of "
                                                  f"{self.limits['PAIR_VIA_MISMATCH']}", cell))
        twists = self.twists(routes)
        if twists[0] != twists[1]:
            faults.append(Fault(path, "twists", f"pair {name}: {twists[0]} and {twists[1]} twists",
                                cell))
        # a cross leg's further drains are branches to more fingers: held to length and vias only
        apart = self.apart(legs, [r[:1] for r in routes], ends)
        if apart:
            faults.append(Fault(path, "adjacent", f"pair {name}: the legs leave adjacent tracks "
                                                  f"at {apart}, farther than "
                                                  f"{um(self.limits['PAIR_PIN_ESCAPE_NM'])} um "
                                                  f"from their pins and devices", cell))
        rec.update(lengths=lengths, vias=vias, twists=twists)
        return faults, rec

    @staticmethod
    def twists(routes):
        """On each leg, the crossings (one place, the legs on two layers) at which the leg
        changes layer one step or less away."""
        layers = [{}, {}]
        changes = [set(), set()]
        for k in range(2):
            for _, p in routes[k]:
                for n in p:
                    layers[k].setdefault((n[1], n[2]), set()).add(n[0])
                for a, b in zip(p, p[1:]):
                    if a[0] != b[0]:
                        changes[k].add((a[1], a[2]))
        crossings = [at for at in layers[0] if at in layers[1] and not layers[0][at] & layers[1][at]]
        return tuple(sum(1 for (c, r) in crossings
                         if any((c + dc, r + dr) in changes[k] for dc in (-1, 0, 1) for dr in (-1, 0, 1)))
                     for k in range(2))

    def apart(self, legs, routes, ends):
        px, py = self.pitch
        escape = self.limits["PAIR_PIN_ESCAPE_NM"]
        near = [p for leg in legs for p in leg.pins]
        spots = [kdb.Point(c * px, p.y) for k in range(2) for c in ends[k]
                 for p in legs[k].conts if abs(p.x - c * px) * 2 <= px]
        plan = [{(n[1], n[2]) for _, p in routes[k] for n in p} for k in range(2)]
        for k in range(2):
            for c, r in sorted(plan[k]):
                at = kdb.Point(c * px, r * py)
                if any(_distance(poly.bbox(), at) < escape for poly in near):
                    continue
                if any(at.distance(s) < escape for s in spots):
                    continue
                if not any((c + dc, r + dr) in plan[1 - k] for dc in (-1, 0, 1) for dr in (-1, 0, 1)):
                    return f"({um(c * px)}, {um(r * py)}) um"
        return None


def _distance(box, p):
    dx = max(box.left - p.x, 0, p.x - box.right)
    dy = max(box.bottom - p.y, 0, p.y - box.top)
    return (dx * dx + dy * dy) ** 0.5


def main(argv=None):
    ap = argparse.ArgumentParser(description="Differential pairs of cell GDS files against the "
                                             "router's stated limit.")
    ap.add_argument("--template", default=DEFAULT_TEMPLATE)
    ap.add_argument("--router", default=DEFAULT_ROUTER,
                    help="the Rust file that states the router's limit")
    ap.add_argument("--sym", nargs="+", action="extend", default=[], metavar="FILE",
                    help=f"the cells' symbolic cells (names ending {SYM_SUFFIX}), their pair lists")
    ap.add_argument("gds", nargs="*", metavar="GDS")
    args = ap.parse_args(argv)
    cut = next((k for k, p in enumerate(args.sym) if not p.endswith(SYM_SUFFIX)), None)
    if cut is not None:
        args.gds[:0] = args.sym[cut:]
        args.sym = args.sym[:cut]
    if not args.gds:
        ap.error("no GDS file given")
    nfiles = len(args.gds) + len(args.sym)
    try:
        kit.root()
        limits = read_limits(args.router)
        pitch = read_template(args.template)
        layers = kit.Layers().resolve([f"{n}.drawing" for n in STACK + ["Cont"]]
                                      + [f"{n}.text" for n in METALS] + [f"{PIN_LAYER}.pin"])
    except kit.KitError as err:
        print(Fault("kit", "kit", str(err)).line())
        print(f"pairs: {nfiles} files, 1 faults")
        return 1
    except Stop as stop:
        print(stop.fault.line())
        print(f"pairs: {nfiles} files, 1 faults")
        return 1
    faults, syms, sym_path = [], {}, {}
    for path in args.sym:
        got, fault = read_sym(path)
        if not fault and got[0] in syms:
            fault = Fault(path, "sym:twice", f"a second symbolic cell of {got[0]}")
        if fault:
            faults.append(fault)
            print(fault.line())
            continue
        cell, pairs = got
        syms[cell], sym_path[cell] = pairs, path
    checker = Checker(layers, pitch, limits)
    seen = set()
    for path in args.gds:
        found, records, cell = checker.gds(path, syms)
        seen.add(cell)
        faults += found
        for rec in records:
            if "lengths" in rec:
                spans = ", ".join(f"{um(a)}/{um(b)}" for a, b in rec["lengths"])
                vias = ", ".join(f"{a}/{b}" for a, b in rec["vias"])
                print(f"pairs: {cell} {rec['pair']} {rec['kind']}: legs {spans} um, "
                      f"vias {vias}, twists {rec['twists'][0]}/{rec['twists'][1]}")
        for fault in found:
            print(fault.line())
        if not found and cell:
            print(f"pairs: {cell} ok")
    for cell, path in sym_path.items():
        if cell not in seen:
            fault = Fault(path, "sym:no-gds", "no GDS of this cell among the inputs", cell)
            faults.append(fault)
            print(fault.line())
    print(f"pairs: {nfiles} files, {len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
