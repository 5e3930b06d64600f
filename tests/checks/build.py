"""Test cells for the own checks, drawn with klayout.db from a case description (TOML).

A description names layers as the kit does; numbers come from checks/kit.py, and the via stack's
cut sizes from the kit's rule table, so that a test cell is what the generator would draw.
"""
import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "checks"))
import kit  # noqa: E402

DBU = 0.001


def _d(v):
    return int(round(v / DBU))


class Builder:
    def __init__(self, template):
        self.template = template
        self.layers = kit.Layers()
        self.rules = kit.Rules().resolve(["Cnt_a", "Cnt_d", "V1_a", "Vn_a", "grid"])
        self.grid = _d(float(self.rules["grid"]))

    def span(self, centre, length):
        """[lo, hi] of a given length about a centre, lo snapped down to the grid (in um)."""
        lo = _d(centre - length / 2) // self.grid * self.grid
        return lo * DBU, lo * DBU + length

    def layer(self, layout, name):
        """A kit layer by name; "unnamed": the lowest layer number, datatype 0, the kit's layer
        properties give no name, for a shape on a layer the checks know no name of."""
        if name == "unnamed":
            taken = set(self.layers.table.values())
            return layout.layer(next(n for n in range(1, 65536) if (n, 0) not in taken), 0)
        layer, dtype = self.layers.resolve([name])[name]
        return layout.layer(layer, dtype)

    def box(self, layout, cell, name, x1, y1, x2, y2):
        cell.shapes(self.layer(layout, name)).insert(kdb.Box(_d(x1), _d(y1), _d(x2), _d(y2)))

    def label(self, layout, cell, name, text, x, y):
        cell.shapes(self.layer(layout, name)).insert(kdb.Text(text, _d(x), _d(y)))

    def square(self, layout, cell, name, x, y, side):
        self.box(layout, cell, name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def cell(self, layout, name, desc):
        """One leaf cell: outline, rails, tail-gate via stacks, extra boxes and labels.

        Sizes, rail tracks and widths default to tech/template.toml, so a description states only
        what it moves away from the template.
        """
        cell = layout.create_cell(name)
        tpl, pitch = self.template, self.template["grid"]["h_track_um"]
        widths = {r["net"]: r["width_um"] for r in tpl["rail"]}
        dx, dy = desc.get("grow", [0.0, 0.0])
        w = desc.get("steps", 4) * tpl["cell"]["width_step_um"] + dx
        h = tpl["cell"]["height_tracks"] * pitch + dy
        if desc.get("outline", True):
            self.box(layout, cell, tpl["cell"]["outline"], 0, 0, w, h)
        for rail in desc.get("rails", []):
            x0, x1 = rail.get("x", [0, w])
            y = rail["y"] if "y" in rail else rail["track"] * pitch
            half, layer = rail.get("width", widths[rail["net"]]) / 2, rail["layer"]
            self.box(layout, cell, f"{layer}.drawing", x0, y - half, x1, y + half)
            if rail.get("pin", True):
                self.box(layout, cell, f"{layer}.pin", x0, y - half, x1, y + half)
            if rail.get("label", True):
                self.label(layout, cell, f"{layer}.text", rail["net"], (x0 + x1) / 2, y)
        r = {k: float(v) for k, v in self.rules.items()}
        for st in desc.get("stacks", []):
            x, y = st["x"], st["y"] if "y" in st else st["track"] * pitch
            lw, lh = st["landing"]
            if st.get("gate", True):
                poly = r["Cnt_a"] + 2 * r["Cnt_d"]
                self.square(layout, cell, "GatPoly.drawing", x, y, poly)
                self.square(layout, cell, "Cont.drawing", x, y, r["Cnt_a"])
            (x0, x1), (y0, y1) = self.span(x, lw), self.span(y, lh)
            self.box(layout, cell, "Metal1.drawing", x0, y0, x1, y1)
            self.square(layout, cell, "Via1.drawing", x, y, r["V1_a"])
            self.box(layout, cell, "Metal2.drawing", x0, y0, x1, y1)
            if st.get("via2", True):
                self.square(layout, cell, "Via2.drawing", x, y, r["Vn_a"])
        for b in desc.get("boxes", []):
            self.box(layout, cell, b["layer"], *b["box"])
        for t in desc.get("labels", []):
            self.label(layout, cell, t["layer"], t["text"], *t["at"])
        if "shift" in desc:     # the whole cell, outline included, away from (0, 0)
            cell.transform(kdb.Trans(_d(desc["shift"][0]), _d(desc["shift"][1])))
        return cell

    def write(self, case, path):
        """The case's GDS: one cell, several top cells, or a macro of rows."""
        layout = kdb.Layout()
        layout.dbu = DBU
        cells = {n: self.cell(layout, n, d) for n, d in case.get("cells", {}).items()}
        if "macro" in case:
            m = case["macro"]
            top = layout.create_cell(m["name"])
            y = 0
            for k, row in enumerate(m["rows"]):
                h = self.template["cell"]["height_tracks"] * self.template["grid"]["h_track_um"]
                h += case["cells"][row].get("grow", [0.0, 0.0])[1]
                # odd rows mirrored about x, as the tiler places them
                trans = kdb.Trans(0, k % 2 == 1, 0, _d(y + h if k % 2 else y))
                top.insert(kdb.CellInstArray(cells[row].cell_index(), trans))
                y += h
        layout.write(path)
