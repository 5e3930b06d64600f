import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as kdb

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.normpath(os.path.join(HERE, "..", ".."))
CHECK = os.path.join(REPO, "checks", "pairs.py")
ROUTER = os.path.join(REPO, "crates", "router", "src", "lib.rs")

sys.path.insert(0, os.path.join(REPO, "checks"))
import kit  # noqa: E402

TAG = re.compile(r"^pairs: FAIL .*? \[([A-Za-z0-9:_-]+)\] ")
PX, PY = 480, 420
METALS = ["Metal1", "Metal2", "Metal3"]
HALF = {0: 80, 1: 100, 2: 100}
PAD = 145


# test cells
def draw(path, legs, cell="t", width=16, skip_via=None, pin_grow=None):
    """A cell with one pair: each leg a list of nodes (metal index, column, track), its first node
    over a Cont, its Metal2 nodes on the pin column its pin; `skip_via` leaves out one via of leg
    N; `pin_grow` runs one leg's pin further past its far end (nm)."""
    layers = kit.Layers()
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)

    def li(name):
        return ly.layer(*layers.resolve([name])[name])

    top.shapes(li("prBoundary.boundary")).insert(kdb.Box(0, 0, width * PX, 10 * PY))
    for k, (net, nodes, cont_y) in enumerate(legs):
        first = nodes[0]
        y = cont_y if cont_y is not None else first[2] * PY
        top.shapes(li("Cont.drawing")).insert(kdb.Box.new(first[1] * PX - 80, y - 80,
                                                          first[1] * PX + 80, y + 80))
        top.shapes(li("Metal1.drawing")).insert(kdb.Box(first[1] * PX - 80, min(y, first[2] * PY) - 80,
                                                        first[1] * PX + 80, max(y, first[2] * PY) + 80))
        for a, b in zip(nodes, nodes[1:]):
            if a[0] == b[0]:
                h = HALF[a[0]]
                box = kdb.Box(min(a[1], b[1]) * PX - h, min(a[2], b[2]) * PY - h,
                              max(a[1], b[1]) * PX + h, max(a[2], b[2]) * PY + h)
                top.shapes(li(f"{METALS[a[0]]}.drawing")).insert(box)
            else:
                v = min(a[0], b[0])
                if skip_via == (k, v, a[1], a[2]):
                    continue
                x, yy = a[1] * PX, a[2] * PY
                top.shapes(li(f"Via{v + 1}.drawing")).insert(kdb.Box(x - 95, yy - 95, x + 95, yy + 95))
                for m in (v, v + 1):
                    top.shapes(li(f"{METALS[m]}.drawing")).insert(kdb.Box(x - PAD, yy - PAD, x + PAD, yy + PAD))
        pins = [n for n in nodes if n[0] == 1]
        col = pins[-1][1]
        ys = [n[2] * PY for n in pins if n[1] == col]
        lo, hi = min(ys) - HALF[1], max(ys) + HALF[1]
        if pin_grow and pin_grow[0] == k:
            hi += pin_grow[1]
            top.shapes(li("Metal2.drawing")).insert(kdb.Box(col * PX - 100, lo, col * PX + 100, hi))
        top.shapes(li("Metal2.pin")).insert(kdb.Box(col * PX - 100, lo, col * PX + 100, hi))
        top.shapes(li("Metal2.text")).insert(kdb.Text(net, col * PX, (lo + hi) // 2))
    ly.write(path)


def sym(path, cell, pin, to, kind="twist"):
    with open(path, "w") as fh:
        fh.write(f'cell = "{cell}"\n\n[[pair]]\np = "P"\nn = "N"\nkind = "{kind}"\npin = {pin}\n'
                 f'pin_rows = [1, 5]\nrow = 3\nto = {list(to)}\naccess = [3, 4]\n')


# a twist as cml_buf's output has it: p from column 6, n from column 1, pins on 3 and 4; by
# hand each leg runs 3.220 um to its pin's end (p: 0.84 up, 1.44 across, 0.84 up, 0.10 past)
TWIST_P = [(0, 6, 1), (0, 6, 2), (0, 6, 3), (0, 5, 3), (0, 4, 3), (0, 3, 3), (1, 3, 3), (1, 3, 4), (1, 3, 5)]
TWIST_N = [(0, 1, 1), (0, 1, 2), (0, 1, 3), (0, 1, 4), (0, 2, 4), (0, 3, 4), (0, 4, 4), (1, 4, 4), (1, 4, 5)]


def fan(p_dev, n_dev, pin):
    p = [(0, p_dev, 4)] + [(0, p_dev, 5)] + [(0, c, 5) for c in range(p_dev + 1, pin + 1)] + \
        [(1, pin, 5), (1, pin, 4), (1, pin, 3)]
    n = [(0, n_dev, 4)] + [(0, n_dev, 5)] + [(0, c, 5) for c in range(n_dev - 1, pin, -1)] + \
        [(1, pin + 1, 5), (1, pin + 1, 4), (1, pin + 1, 3)]
    return p, n


class Pairs(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.tmp = self.dir.name

    def tearDown(self):
        self.dir.cleanup()

    def run_check(self, *args):
        proc = subprocess.run([sys.executable, CHECK, *args], capture_output=True, text=True,
                              cwd=REPO)
        tags = [m.group(1) for m in map(TAG.match, proc.stdout.splitlines()) if m]
        return proc, tags

    def case(self, legs, pin=3, to=(6, 1), **kw):
        gds, sy = os.path.join(self.tmp, "t.gds"), os.path.join(self.tmp, "t.sym.toml")
        draw(gds, legs, **kw)
        sym(sy, "t", pin, to)
        return self.run_check("--sym", sy, gds)

    def test_a_twisted_pair_passes_with_its_twist_on_both_legs(self):
        proc, tags = self.case([("P", TWIST_P, None), ("N", TWIST_N, None)])
        self.assertEqual(tags, [], proc.stdout)
        self.assertEqual(proc.returncode, 0)
        self.assertIn("twist: legs 3.220/3.220 um, vias 1/1, twists 1/1", proc.stdout)

    def test_legs_at_the_limit_pass(self):
        proc, tags = self.case([("P", TWIST_P, None), ("N", TWIST_N, None)], pin_grow=(0, 240))
        self.assertEqual(tags, [], proc.stdout)

    def test_the_longer_leg_first_just_past_the_limit_fails(self):
        proc, tags = self.case([("P", TWIST_P, None), ("N", TWIST_N, None)], pin_grow=(0, 250))
        self.assertEqual(tags, ["length"], proc.stdout)
        self.assertIn("legs 3.470 and 3.220 um long", proc.stdout)
        self.assertNotEqual(proc.returncode, 0)

    def test_the_longer_leg_second_just_past_the_limit_fails(self):
        proc, tags = self.case([("P", TWIST_P, None), ("N", TWIST_N, None)], pin_grow=(1, 250))
        self.assertEqual(tags, ["length"], proc.stdout)
        self.assertIn("legs 3.220 and 3.470 um long", proc.stdout)

    def test_a_via_missing_on_one_leg_fails(self):
        # n's metal2 pin, cut off from its metal1, reaches no device
        proc, tags = self.case([("P", TWIST_P, None), ("N", TWIST_N, None)], skip_via=(1, 0, 4, 4))
        self.assertEqual(tags, ["terminal"], proc.stdout)
        self.assertNotEqual(proc.returncode, 0)

    def test_more_vias_on_one_leg_fail(self):
        # n reaches its pin through metal3 over the same length
        n = [(0, 1, 1), (0, 1, 2), (0, 1, 3), (0, 1, 4), (0, 2, 4), (1, 2, 4), (2, 2, 4), (2, 3, 4),
             (2, 4, 4), (1, 4, 4), (1, 4, 5)]
        proc, tags = self.case([("P", TWIST_P, None), ("N", n, None)])
        self.assertEqual(tags, ["vias"], proc.stdout)

    def test_legs_apart_just_past_the_escape_fail_and_just_inside_pass(self):
        # fan: devices on columns 1 and 12, pins on 6 and 7; the node on column 3 lies 0.96 um
        # across from its device, and the contact's height sets the rest
        p, n = fan(1, 12, 6)
        for cont_y, want in ((1786, ["adjacent"]), (1858, [])):
            with self.subTest(cont_y=cont_y):
                proc, tags = self.case([("P", p, cont_y), ("N", n, cont_y)], pin=6, to=(1, 12))
                self.assertEqual(tags, want, proc.stdout)

    def test_a_missing_gds_fails(self):
        sy = os.path.join(self.tmp, "t.sym.toml")
        sym(sy, "t", 3, (6, 1))
        proc, tags = self.run_check("--sym", sy, os.path.join(self.tmp, "none.gds"))
        self.assertEqual(sorted(tags), ["input:missing", "sym:no-gds"], proc.stdout)
        self.assertNotEqual(proc.returncode, 0)

    def test_a_gds_with_no_pair_list_fails(self):
        gds = os.path.join(self.tmp, "t.gds")
        draw(gds, [("P", TWIST_P, None), ("N", TWIST_N, None)])
        proc, tags = self.run_check(gds)
        self.assertEqual(tags, ["sym:none"], proc.stdout)
        self.assertNotEqual(proc.returncode, 0)

    def test_a_garbled_pair_list_fails(self):
        gds, sy = os.path.join(self.tmp, "t.gds"), os.path.join(self.tmp, "t.sym.toml")
        draw(gds, [("P", TWIST_P, None), ("N", TWIST_N, None)])
        with open(sy, "w") as fh:
            fh.write('cell = "t"\n[[pair]\n')
        proc, tags = self.run_check("--sym", sy, gds)
        self.assertIn("sym:toml", tags, proc.stdout)
        self.assertNotEqual(proc.returncode, 0)

    def test_a_file_that_is_not_gds_fails(self):
        gds, sy = os.path.join(self.tmp, "t.gds"), os.path.join(self.tmp, "t.sym.toml")
        with open(gds, "w") as fh:
            fh.write("not a stream\n")
        sym(sy, "t", 3, (6, 1))
        proc, tags = self.run_check("--sym", sy, gds)
        self.assertIn("input:format", tags, proc.stdout)

    def test_a_router_without_its_constant_fails(self):
        gds, sy = os.path.join(self.tmp, "t.gds"), os.path.join(self.tmp, "t.sym.toml")
        draw(gds, [("P", TWIST_P, None), ("N", TWIST_N, None)])
        sym(sy, "t", 3, (6, 1))
        router = os.path.join(self.tmp, "lib.rs")
        with open(ROUTER) as fh:
            text = fh.read()
        with open(router, "w") as fh:
            fh.write(text.replace("PAIR_LENGTH_MISMATCH_NM", "PAIR_LENGTH_LIMIT"))
        proc, tags = self.run_check("--router", router, "--sym", sy, gds)
        self.assertEqual(tags, ["limit:parse"], proc.stdout)
        self.assertNotEqual(proc.returncode, 0)
        proc, tags = self.run_check("--router", os.path.join(self.tmp, "none.rs"), "--sym", sy, gds)
        self.assertEqual(tags, ["limit:missing"], proc.stdout)

    def test_the_limit_is_read_from_the_router(self):
        # the same pair, 0.25 um apart, passes under a stated limit of 0.26 um
        gds, sy = os.path.join(self.tmp, "t.gds"), os.path.join(self.tmp, "t.sym.toml")
        draw(gds, [("P", TWIST_P, None), ("N", TWIST_N, None)], pin_grow=(0, 250))
        sym(sy, "t", 3, (6, 1))
        router = os.path.join(self.tmp, "lib.rs")
        with open(ROUTER) as fh:
            text = fh.read()
        with open(router, "w") as fh:
            fh.write(re.sub(r"PAIR_LENGTH_MISMATCH_NM: i64 = \d+;", "PAIR_LENGTH_MISMATCH_NM: i64 = 260;", text))
        proc, tags = self.run_check("--router", router, "--sym", sy, gds)
        self.assertEqual(tags, [], proc.stdout)


if __name__ == "__main__":
    unittest.main()
