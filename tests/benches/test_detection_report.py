import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "detection_report.py"
DIE = "ff_1p08V_125C"
GOOD = {"detector": "excursion_mv = 98.4\nfalse_flags = 0\n",
        "det_load": "hysteresis_mv = 29\nresponse_ns = 31.5\n"}
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"


def deck(mos="mos_ff", res="res_bcs", cap="cap_bcs", mismatch=False):
    tail = "_mismatch" if mismatch else ""
    return (f"* run at ff, 1.08 V, 125 C\n.lib {MODELS}/cornerMOSlv.lib {mos}{tail}\n"
            f".lib {MODELS}/cornerRES.lib {res}{tail}\n.lib {MODELS}/cornerCAP.lib {cap}{tail}\n"
            f".lib {MODELS}/cornerDIO.lib dio_ff\n")


def setup(samples=30, excursions=None, broken=None):
    d = Path(tempfile.mkdtemp())
    for bench, text in GOOD.items():
        folders = [DIE] + [f"{DIE}_sample_{i}" for i in range(1, samples + 1)]
        for k, name in enumerate(folders):
            (d / bench / name).mkdir(parents=True)
            body = text
            if bench == "detector" and excursions and k < len(excursions):
                body = f"excursion_mv = {excursions[k]}\nfalse_flags = 0\n"
            (d / bench / name / "run.log").write_text(body)
            (d / bench / name / "run.sp").write_text(deck(mismatch=k > 0))
    if broken:
        broken(d)
    return d


def run(d, *extra):
    p = subprocess.run([sys.executable, str(SCRIPT), "--runs", f"detector:{d}={DIE}",
                        "--runs", f"det_load:{d}={DIE}", "--named",
                        "signoff sim signoff/detection.toml detector det_load", "--date", "2026-12-20", *extra],
                       capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def row(out, key):
    lines = [ln for ln in out.splitlines() if ln.startswith(f"| {key} |")]
    assert len(lines) == 1, out
    return [c.strip() for c in lines[0].strip("|").split("|")]


class DetectionReport(unittest.TestCase):
    def test_least_and_greatest_either_order(self):
        for order in ([98.4, 120.5, 80.25], [98.4, 80.25, 120.5]):
            with self.subTest(order=order):
                rc, out, err = run(setup(excursions=order))
                self.assertEqual(rc, 0, err)
                cells = row(out, "detector.excursion_mv")
                self.assertEqual(cells[3], "98.4")
                self.assertEqual(cells[5:7], ["80.25", "120.5"])
                self.assertEqual(cells[4], "30")
                self.assertIn("at most 150 mV", cells[2])

    def test_one_sample_short_fails(self):
        rc, out, err = run(setup(samples=29))
        self.assertNotEqual(rc, 0)
        self.assertIn("29 mismatch samples", err)
        self.assertEqual(out, "")

    def test_missing_garbled_or_doubled_figure_fails(self):
        def missing(d):
            (d / "detector" / f"{DIE}_sample_7" / "run.log").unlink()
        def garbled(d):
            (d / "det_load" / DIE / "run.log").write_text("hysteresis_mv = lots\nresponse_ns = 31.5\n")
        def doubled(d):
            (d / "detector" / DIE / "run.log").write_text("excursion_mv = 98.4\nexcursion_mv = 99\nfalse_flags = 0\n")
        def no_nominal(d):
            for p in (d / "det_load" / DIE).iterdir():
                p.unlink()
            (d / "det_load" / DIE).rmdir()
        for name, broken in (("missing", missing), ("garbled", garbled), ("doubled", doubled), ("no nominal", no_nominal)):
            with self.subTest(case=name):
                rc, out, err = run(setup(broken=broken))
                self.assertNotEqual(rc, 0, name)
                self.assertEqual(out, "", name)

    def test_sections_of_each_die(self):
        rc, out, err = run(setup())
        self.assertEqual(rc, 0, err)
        self.assertEqual(row(out, DIE), [DIE, "mos_ff", "res_bcs", "cap_bcs"])

    def test_runs_of_one_die_with_other_sections_fail(self):
        def sample_typ(d):
            (d / "detector" / f"{DIE}_sample_12" / "run.sp").write_text(deck(res="res_typ", mismatch=True))
        def nominal_typ(d):
            (d / "detector" / DIE / "run.sp").write_text(deck(cap="cap_typ"))
        def other_bench(d):
            for p in (d / "det_load").glob("*/run.sp"):
                p.write_text(deck(res="res_wcs", cap="cap_wcs"))
        for name, broken in (("a sample", sample_typ), ("the nominal run", nominal_typ), ("the other bench", other_bench)):
            with self.subTest(case=name):
                rc, out, err = run(setup(broken=broken))
                self.assertNotEqual(rc, 0, name)
                self.assertIn("another run of", err)
                self.assertEqual(out, "", name)

    def test_missing_or_garbled_deck_fails(self):
        def missing(d):
            (d / "det_load" / f"{DIE}_sample_3" / "run.sp").unlink()
        def no_res(d):
            (d / "detector" / DIE / "run.sp").write_text(deck().replace("cornerRES.lib", "cornerXYZ.lib"))
        def twice(d):
            (d / "detector" / DIE / "run.sp").write_text(deck() + f".lib {MODELS}/cornerRES.lib res_typ\n")
        for name, broken, says in (("missing", missing, "no deck"), ("no resistors", no_res, "no .lib line of cornerRES.lib"),
                                   ("twice", twice, "loaded twice")):
            with self.subTest(case=name):
                rc, out, err = run(setup(broken=broken))
                self.assertNotEqual(rc, 0, name)
                self.assertIn(says, err)
                self.assertEqual(out, "", name)

    def test_missing_folder_a_corner_twice_and_a_bench_missing_fail(self):
        rc, out, err = run(Path(tempfile.mkdtemp()) / "nothing")
        self.assertNotEqual(rc, 0)
        self.assertIn("no such folder", err)
        d = setup()
        rc, out, err = run(d, "--runs", f"detector:{d}={DIE}")
        self.assertNotEqual(rc, 0)
        self.assertIn("named twice", err)
        rc, out, err = run(d, "--runs", f"sharing:{d}={DIE}")
        self.assertNotEqual(rc, 0)
        self.assertIn("no bench sharing", err)
        p = subprocess.run([sys.executable, str(SCRIPT), "--runs", f"detector:{d}={DIE}", "--named", "x",
                            "--date", "2026-12-20"], capture_output=True, text=True)
        self.assertNotEqual(p.returncode, 0)
        self.assertIn("no runs of det_load", p.stderr)

    def test_check_holds_the_committed_report_to_the_runs(self):
        d = Path(tempfile.mkdtemp())
        rc, out, err = run(setup())
        self.assertEqual(rc, 0, err)
        (d / "a.md").write_text(out)
        (d / "b.md").write_text(out.replace("2026-12-20", "2026-12-21"))
        (d / "c.md").write_text(out.replace("| 98.4 |", "| 98.5 |"))
        ok = subprocess.run([sys.executable, str(SCRIPT), "--check", str(d / "a.md"), str(d / "b.md")], capture_output=True, text=True)
        self.assertEqual(ok.returncode, 0, ok.stderr)
        bad = subprocess.run([sys.executable, str(SCRIPT), "--check", str(d / "a.md"), str(d / "c.md")], capture_output=True, text=True)
        self.assertNotEqual(bad.returncode, 0)
        gone = subprocess.run([sys.executable, str(SCRIPT), "--check", str(d / "a.md"), str(d / "none.md")], capture_output=True, text=True)
        self.assertNotEqual(gone.returncode, 0)


if __name__ == "__main__":
    unittest.main()
