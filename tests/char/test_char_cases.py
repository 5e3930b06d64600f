import os
import re
import shutil
import subprocess
import sys
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from char.libparse import parse  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char"
WORK = ROOT / "build" / "char-cases"
CELL, CORNER = "cml_buf", "typ_1p20V_25C"
POINT = re.compile(r"input slew [0-9.]+ ps, load [0-9.]+ fF")
KEYS = {"does", "replace", "exit", "says"}
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"


def check(path):
    """The case's settings, after checking each change against the extracted netlist."""
    case = tomllib.loads(path.read_text())
    unknown = sorted(set(case) - KEYS)
    if unknown:
        raise AssertionError(f"{path.name}: unknown key {', '.join(unknown)}")
    if not case.get("does") or case.get("exit") not in (0, 1):
        raise AssertionError(f"{path.name}: needs does and an exit of 0 or 1")
    if case["exit"] == 1 and not case.get("says"):
        raise AssertionError(f"{path.name}: a failing case needs says")
    for pair in case.get("replace", []):
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(x, str) for x in pair)):
            raise AssertionError(f"{path.name}: replace holds [old, new] pairs of text")
    return case


def netlist(name, case, folder):
    """The case's copy of the extracted netlist, each change made once; none when it has no replace."""
    if "replace" not in case:
        return folder / "missing"
    if not EXTRACTED.is_file():
        raise AssertionError(f"no {EXTRACTED.relative_to(ROOT)}: run make extract first")
    text = EXTRACTED.read_text()
    for old, new in case["replace"]:
        n = text.count(old)
        if n != 1:
            raise AssertionError(f"{name}: '{old}' occurs {n} times in {EXTRACTED.relative_to(ROOT)}, not once")
        text = text.replace(old, new)
    (folder / "extracted").mkdir()
    (folder / "extracted" / f"{CELL}.spice").write_text(text)
    return folder / "extracted"


def run(name, case):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    out = folder / "lib"
    p = subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), "char/characterise.py",
                        "--corner", CORNER, "--cells", CELL,
                        "--extracted", netlist(name, case, folder).relative_to(ROOT).as_posix(),
                        "--out", out.relative_to(ROOT).as_posix(),
                        "--work", (folder / "runs").relative_to(ROOT).as_posix(), "-j", "2"],
                       cwd=ROOT, capture_output=True, text=True)
    (folder / "stdout.txt").write_text(p.stdout)
    (folder / "stderr.txt").write_text(p.stderr)
    return p, out


class CharCases(unittest.TestCase):
    def test_every_case(self):
        paths = sorted(CASES.glob("*.toml"))
        self.assertGreater(len(paths), 0, "no characteriser cases")
        for path in paths:
            name = path.stem
            with self.subTest(case=name):
                case = check(path)
                p, out = run(name, case)
                said = f"{name}: stdout:\n{p.stdout[-2000:]}\nstderr:\n{p.stderr[-3000:]}"
                self.assertEqual(p.returncode, case["exit"], said)
                self.assertNotIn("Traceback", p.stderr, said)
                libs = sorted(out.glob("*.lib")) if out.is_dir() else []
                parts = sorted(out.glob("*.part")) if out.is_dir() else []
                self.assertEqual(parts, [], said)
                if case["exit"] == 1:
                    self.assertEqual(libs, [], f"{name}: a table was written\n{said}")
                    self.assertIn(case["says"], p.stderr, said)
                    self.assertIn(CELL, p.stderr, f"{name}: the cell is not named\n{said}")
                    self.assertIn(CORNER, p.stderr, f"{name}: the corner is not named\n{said}")
                    self.assertRegex(p.stderr, POINT, f"{name}: no point is named\n{said}")
                    continue
                self.assertEqual([x.name for x in libs], [f"cml_{CORNER}.lib"], said)
                lib = parse(libs[0].read_text(), libs[0].name)
                cell = lib.one("cell", CELL)
                self.assertEqual(len(cell.one("pin", "Y").all("timing")), 2, said)


if __name__ == "__main__":
    unittest.main()
