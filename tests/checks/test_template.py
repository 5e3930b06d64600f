"""The template check against the cases in tests/cases/template/, one test per case file.

Each case is drawn into a temporary folder with its LEF and symbolic cell files, the check runs
as a command, and the fault tags it prints, one per fault, must be exactly the case's `expect`, in
any order but as many of each (an empty list: the case passes). Each text of the case's `says`, if
any, must be in one fault line (a case that picks the farthest or the fewest of several names the
one it must pick).
"""
import glob
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest
from fractions import Fraction

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.normpath(os.path.join(HERE, "..", ".."))
CHECK = os.path.join(REPO, "checks", "template.py")
TEMPLATE = os.path.join(REPO, "tech", "template.toml")
CASES = os.path.join(REPO, "tests", "cases", "template")

sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(REPO, "checks"))
import build  # noqa: E402
import kit  # noqa: E402
import template  # noqa: E402

TAG = re.compile(r"^template: FAIL .*? \[([A-Za-z0-9:_-]+)\] ")


def drop_key(text, dotted):
    """template.toml without one key of a table, e.g. cell.width_step_um."""
    table, key = dotted.split(".")
    out, current = [], None
    for line in text.splitlines(keepends=True):
        head = re.match(r"^\s*\[([^\]]+)\]\s*$", line)
        if head:
            current = head.group(1)
        if current == table and re.match(rf"^\s*{re.escape(key)}\s*=", line):
            continue
        out.append(line)
    return "".join(out)


def drop_rails(text, nets):
    """template.toml without the [[rail]] tables of the given nets."""
    blocks = re.split(r"(?m)^(?=\[)", text)
    keep = [b for b in blocks if not (b.startswith("[[rail]]") and
                                      re.search(r'(?m)^net\s*=\s*"([^"]*)"', b).group(1) in nets)]
    assert len(blocks) - len(keep) == len(nets), nets
    return "".join(keep)


def set_key(text, dotted, value):
    """template.toml with one key of a table set to a new value (written as TOML)."""
    table, key = dotted.split(".")
    out, current, done = [], None, 0
    for line in text.splitlines(keepends=True):
        head = re.match(r"^\s*\[([^\]]+)\]\s*$", line)
        if head:
            current = head.group(1)
        if current == table and re.match(rf"^\s*{re.escape(key)}\s*=", line):
            line, done = f"{key} = {value!r}\n", done + 1
        out.append(line)
    assert done == 1, dotted
    return "".join(out)


def _edit(path, pattern, repl):
    with open(path) as fh:
        text, n = re.subn(pattern, repl, fh.read())
    assert n == 1, pattern
    with open(path, "w") as fh:
        fh.write(text)


def kit_copy(tmp, drop_rule=None, drop_layer=None):
    """A PDK_ROOT holding only the two kit files the check reads, one item taken out."""
    src = kit.root()
    root = os.path.join(tmp, "pdk")
    for rel in (kit.LYP, kit.RULES):
        dst = os.path.join(root, kit.KIT, rel)
        os.makedirs(os.path.dirname(dst), exist_ok=True)
        shutil.copy(os.path.join(src, rel), dst)
    if drop_rule:
        _edit(os.path.join(root, kit.KIT, kit.RULES),
              rf'\s*"{re.escape(drop_rule)}"\s*:\s*[^,}}]+,?', "")
    if drop_layer:
        _edit(os.path.join(root, kit.KIT, kit.LYP),
              rf"<name>{re.escape(drop_layer)}</name>", "<name>gone</name>")
    return root


def run_case(case, tmp, order="makefile"):
    run = case.get("run", {})
    env = dict(os.environ)
    gds = os.path.join(tmp, "case.gds")
    what = run.get("gds", "drawn")
    if what in ("drawn", "truncated"):
        with open(TEMPLATE, "rb") as fh:
            build.Builder(tomllib.load(fh)).write(case, gds)
    if what == "truncated":
        # the GDSII header stays, the stream breaks off inside a record
        with open(gds, "r+b") as fh:
            fh.truncate(os.path.getsize(gds) * 2 // 3 + 1)
    elif what == "garbled":
        with open(gds, "w") as fh:
            fh.write("this is a text file, not a GDS stream\n")
    elif what not in ("missing", "drawn", "truncated"):
        raise ValueError(f"run.gds = {what!r}")
    template_path = TEMPLATE
    edits = ("template_drop", "template_drop_rails", "template_set", "template_sub", "template")
    if any(k in run for k in edits):
        template_path = os.path.join(tmp, "template.toml")
        with open(TEMPLATE) as src:
            text = src.read()
        if "template_drop" in run:
            text = drop_key(text, run["template_drop"])
        if "template_drop_rails" in run:
            text = drop_rails(text, run["template_drop_rails"])
        for dotted, value in run.get("template_set", {}).items():
            text = set_key(text, dotted, value)
        # a [[rail]] table's key, which set_key's [table] heads cannot name
        for find, replace in run.get("template_sub", []):
            assert text.count(find) == 1, find
            text = text.replace(find, replace)
        how = run.get("template", "edited")
        if how == "garbled":
            text += "\n[cell\nthis line is not TOML\n"
        elif how not in ("edited", "missing"):
            raise ValueError(f"run.template = {how!r}")
        if how != "missing":
            with open(template_path, "w") as dst:
                dst.write(text)
    if run.get("pdk_root") == "nokit":
        env["PDK_ROOT"] = os.path.join(tmp, "nokit")
        os.makedirs(env["PDK_ROOT"])
    elif run.get("pdk_root") == "unset":
        env.pop("PDK_ROOT", None)
    elif "kit_drop_rule" in run or "kit_drop_layer" in run:
        env["PDK_ROOT"] = kit_copy(tmp, run.get("kit_drop_rule"), run.get("kit_drop_layer"))
    args = [sys.executable, CHECK, "--template", template_path]
    if run.get("macro"):
        args.append("--macro")
    files = {}
    for key in ("lef", "sym"):
        files[key] = []
        for item in case.get(key, []):
            files[key].append(os.path.join(tmp, item["name"]))
            if item.get("missing"):
                continue
            with open(files[key][-1], "w") as fh:
                fh.write(item["text"])
    lists = [[f"--{key}"] + names for key, names in files.items() if names]
    if order == "makefile":     # one --lef, its files, one --sym, its files, then the GDS
        args += [a for group in lists for a in group] + [gds]
    elif order == "repeated":
        args += [a for key, names in files.items() for p in names for a in (f"--{key}", p)]
        args += [gds]
    else:                       # GDS first
        args += [gds] + [a for group in reversed(lists) for a in group]
    return subprocess.run(args, cwd=REPO, env=env, capture_output=True, text=True, timeout=120)


class TemplateCases(unittest.TestCase):
    def check(self, name):
        with open(os.path.join(CASES, name), "rb") as fh:
            case = tomllib.load(fh)
        with tempfile.TemporaryDirectory() as tmp:
            res = run_case(case, tmp)
        out = res.stdout.splitlines()
        report = f"{name}: {case['what']}\n{res.stdout}{res.stderr}"
        tags = sorted(m.group(1) for m in map(TAG.match, out) if m)
        fails = [line for line in out if line.startswith("template: FAIL")]
        self.assertEqual(tags, sorted(case["expect"]), report)
        for words in case.get("says", []):
            self.assertTrue(any(words in line for line in fails), f"no fault says {words!r}\n"
                                                                  f"{report}")
        self.assertEqual(res.returncode, 1 if case["expect"] else 0, report)
        self.assertTrue(out and re.fullmatch(rf"template: \d+ files, {len(fails)} faults", out[-1]),
                        report)
        if not case["expect"]:
            self.assertIn("ok", " ".join(out[:-1]), report)


def _make(name):
    return lambda self: self.check(name)


for _path in sorted(glob.glob(os.path.join(CASES, "*.toml"))):
    _name = os.path.basename(_path)
    setattr(TemplateCases, "test_" + _name[:-len(".toml")], _make(_name))


class CommandLine(unittest.TestCase):
    def test_lef_and_gds_in_any_order(self):
        for name, files in (("lef_clean.toml", 3), ("ends_clean.toml", 4)):
            with open(os.path.join(CASES, name), "rb") as fh:
                case = tomllib.load(fh)
            for order in ("makefile", "repeated", "gds_first"):
                with self.subTest(case=name, order=order), tempfile.TemporaryDirectory() as tmp:
                    res = run_case(case, tmp, order)
                    self.assertEqual(res.returncode, 0, res.stdout + res.stderr)
                    self.assertEqual(res.stdout.splitlines()[-1],
                                     f"template: {files} files, 0 faults")

    def test_sym_with_macro_is_refused(self):
        # a macro is judged by its rows; a cell's ends do not apply to it
        res = subprocess.run([sys.executable, CHECK, "--macro", "--sym", "a.sym.toml", "m.gds"],
                             cwd=REPO, capture_output=True, text=True, timeout=60)
        self.assertEqual(res.returncode, 2, res.stdout + res.stderr)
        self.assertIn("--sym", res.stderr)


class Landing(unittest.TestCase):
    def test_kit_landing_is_029_by_0315(self):
        rules = kit.Rules().resolve(template.LANDING_RULES)
        self.assertEqual(template.landing(rules), (Fraction("0.29"), Fraction("0.315")))

    def test_landing_follows_the_rules(self):
        # a larger minimum area lengthens the landing, rounded up to the grid
        rules = {"V1_a": Fraction("0.19"), "V1_c1": Fraction("0.05"),
                 "M1_d": Fraction("0.12"), "grid": Fraction("0.005")}
        self.assertEqual(template.landing(rules), (Fraction("0.29"), Fraction("0.415")))

    def test_landing_never_shorter_than_wide(self):
        rules = {"V1_a": Fraction("0.19"), "V1_c1": Fraction("0.05"),
                 "M1_d": Fraction("0.01"), "grid": Fraction("0.005")}
        self.assertEqual(template.landing(rules), (Fraction("0.29"), Fraction("0.29")))


if __name__ == "__main__":
    unittest.main()
