import concurrent.futures
import os
import re
import shutil
import subprocess
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "benches"
WORK = ROOT / "build" / "bench-cases"
CONFIG = ROOT / "signoff" / "cml.toml"
CORNER = "typ_1p20V_25C"
FIGURE = {"detector": "excursion_mv", "det_load": "hysteresis_mv", "sharing": "n_max", "latch_hold": "steps_lost"}
KEYS = {"bench", "config", "corner", "extracted", "replace", "says", "name", "figure", "at_least"}


def deck_of(bench):
    cfg = tomllib.loads(CONFIG.read_text())
    decks = [b["deck"] for b in cfg.get("bench", []) if b.get("name") == bench and "deck" in b]
    if len(decks) != 1:
        raise AssertionError(f"signoff/cml.toml: {len(decks)} decks for bench {bench}")
    return decks[0]


def prepare(path):
    case = tomllib.loads(path.read_text())
    name = path.stem
    unknown = sorted(set(case) - KEYS)
    if unknown:
        raise AssertionError(f"{path.name}: unknown key {', '.join(unknown)}")
    if not isinstance(case.get("extracted", False), bool):
        raise AssertionError(f"{path.name}: extracted must be true or false")
    deck = deck_of(case["bench"])
    text = (ROOT / deck).read_text()
    for old, new in case["replace"]:
        n = text.count(old)
        if n != 1:
            raise AssertionError(f"{path.name}: '{old}' occurs {n} times in {deck}, not once")
        text = text.replace(old, new)
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    # the case's deck beside the bench's own includes, and a configuration naming it alone
    for inc in re.findall(r"^\.include\s+(\S+)", text, re.M):
        shutil.copy(ROOT / Path(deck).parent / inc, folder / inc)
    (folder / Path(deck).name).write_text(text)
    cfg = CONFIG.read_text()
    rel = (folder / Path(deck).name).relative_to(ROOT).as_posix()
    if cfg.count(f'deck = "{deck}"') != 1:
        raise AssertionError(f"signoff/cml.toml: the deck line of {case['bench']} is not unique")
    cfg = cfg.replace(f'deck = "{deck}"', f'deck = "{rel}"')
    conf = folder / "cml.toml"
    if "config" not in case:
        conf.write_text(f'name = "case-{name}"\n' + cfg)
        return case, name, conf
    # a configuration that includes the cells' one (the detection dies') includes the case's copy
    conf.write_text(cfg)
    outer = (ROOT / case["config"]).read_text()
    include = 'include = "signoff/cml.toml"'
    if outer.count(include) != 1:
        raise AssertionError(f"{path.name}: {case['config']} does not include signoff/cml.toml once")
    outer = outer.replace(include, f'include = "{conf.relative_to(ROOT).as_posix()}"')
    conf = folder / Path(case["config"]).name
    conf.write_text(f'name = "case-{name}"\n' + outer)
    return case, name, conf


def run(path):
    case, name, conf = prepare(path)
    corner = case.get("corner", CORNER)
    netlist = [] if case.get("extracted") else ["--schematic"]
    env = dict(os.environ)
    p = subprocess.run(["signoff", "sim", str(conf.relative_to(ROOT)), case["bench"], *netlist,
                        "--corner", corner, "--samples", "0"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=1200)
    logs = list((ROOT / "build" / "signoff").glob(f"case-{name}.sim.{case['bench']}/spec/{case['bench']}/{corner}/run.log"))
    log = logs[0].read_text(errors="replace") if logs else ""
    return case, name, p.stdout + p.stderr, log


class BenchCases(unittest.TestCase):
    def test_every_case(self):
        paths = sorted(CASES.glob("*.toml"))
        self.assertGreater(len(paths), 0, "no bench cases")
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
            results = list(pool.map(run, paths))
        for case, name, out, log in results:
            with self.subTest(case=name):
                self.assertTrue(log, f"{name}: no run.log; signoff said:\n{out[-2000:]}")
                fig = case.get("name", FIGURE[case["bench"]])
                printed = re.findall(rf"^{fig}\s+=\s+(\S+)", log, re.M)
                if "at_least" in case:
                    self.assertEqual(len(printed), 1, f"{name}: {fig} printed {len(printed)} times")
                    self.assertGreaterEqual(float(printed[0]), float(case["at_least"]), f"{name}: {fig}")
                elif case["figure"] == "none":
                    self.assertEqual(printed, [], f"{name}: {fig} printed although the case must leave it missing")
                    self.assertRegex(out, r"not measured|gave no value|found nothing|exit code|Error",
                                     f"{name}: signoff did not report the missing figure:\n{out[-2000:]}")
                else:
                    self.assertEqual(len(printed), 1, f"{name}: {fig} printed {len(printed)} times")
                    self.assertEqual(float(printed[0]), float(case["figure"]), f"{name}: {fig}")
                if case["says"]:
                    self.assertIn(case["says"], log, f"{name}: the run does not say '{case['says']}'")


if __name__ == "__main__":
    unittest.main()
