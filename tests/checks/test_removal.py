import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.normpath(os.path.join(HERE, "..", ".."))
SCRIPT = os.path.join(HERE, "removal.py")

sys.path.insert(0, HERE)
import removal  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True,
                          timeout=600)


class Finds(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(REPO, "checks", "template.py")) as fh:
            self.checks = removal.find_checks(fh.read())

    def test_finds_the_known_checks(self):
        self.assertGreater(len(self.checks), 20)
        found = {(c.function, c.tag) for c in self.checks}
        for want in [("rails", "rail:{net}:width"), ("outline", "outline:origin"),
                     ("outside", "outside:nwell"), ("need", "template:key"), ("main", "kit"),
                     ("gds", "input:unreadable")]:
            self.assertIn(want, found)

    def test_each_check_its_own_tag(self):
        tags = [c.tag for c in self.checks]
        self.assertEqual(len(tags), len(set(tags)))

    def test_removal_keeps_the_lines(self):
        with open(os.path.join(REPO, "checks", "template.py")) as fh:
            source = fh.read()
        width = next(c for c in self.checks if c.tag == "rail:{net}:width")
        text = removal.remove(source, width)
        self.assertEqual(len(text.splitlines()), len(source.splitlines()))
        self.assertEqual(text.splitlines()[width.line - 1].strip(), "elif False:")


class Naming(unittest.TestCase):
    def check(self, tag):
        return next(c for c in removal.find_checks(
            f"def f(x):\n    if x:\n        return Fault('a', {tag!r}, 'm')\n"))

    def test_formatted_part_is_one_word(self):
        pattern = removal.tag_pattern("rail:{net}:width")
        self.assertTrue(pattern.fullmatch("rail:VDD:width"))
        self.assertFalse(pattern.fullmatch("rail:VDD:x:width"))
        self.assertFalse(pattern.fullmatch("rail::width"))
        self.assertFalse(pattern.fullmatch("rail:VDD:widths"))

    def test_joined_tags_each_name_the_check(self):
        pattern = removal.tag_pattern("outside:left+outside:right")
        self.assertTrue(pattern.fullmatch("outside:left"))
        self.assertTrue(pattern.fullmatch("outside:right"))
        self.assertFalse(pattern.fullmatch("outside:top"))

    def test_only_the_cases_that_expect_its_tag(self):
        cases = {"a": ["site:size"], "b": [], "c": ["site:class", "site:size"], "d": ["site:sizes"]}
        self.assertEqual(removal.naming(self.check("site:size"), cases), ["a", "c"])
        self.assertEqual(removal.naming(self.check("site:none"), cases), [])

    def test_real_cases_name_the_real_checks(self):
        cases = removal.read_cases(REPO)
        found = {c.tag: removal.naming(c, cases) for c in self.checks()}
        self.assertIn("rail_width", found["rail:{net}:width"])
        self.assertIn("vbn_landing_long", found["vbn-metal1:size"])

    def checks(self):
        with open(os.path.join(REPO, "checks", "template.py")) as fh:
            return removal.find_checks(fh.read())

    def test_no_case_named_is_not_noticed(self):
        self.assertEqual(removal.judge((0, REPO, "unused", "", 60, []))[1], "passed")

    def test_case_files_garbled_or_missing(self):
        for text in ["expect = [\n", "what = 'no expect'\n", "expect = 'site:size'\n",
                     "expect = [1]\n"]:
            with self.subTest(text=text), tempfile.TemporaryDirectory() as tmp:
                folder = os.path.join(tmp, removal.CASES)
                os.makedirs(folder)
                with open(os.path.join(folder, "bad.toml"), "w") as fh:
                    fh.write(text)
                with self.assertRaises(removal.Refused):
                    removal.read_cases(tmp)
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(removal.Refused):
                removal.read_cases(tmp)


class Refuses(unittest.TestCase):
    def repo(self, tmp, template):
        """A repository copy whose checks/template.py is `template` (None: no such file)."""
        root = os.path.join(tmp, "repo")
        removal.copy_repo(REPO, root)
        path = os.path.join(root, "checks", "template.py")
        if template is None:
            os.remove(path)
        else:
            with open(path, "w") as fh:
                fh.write(template)
        return root

    def known(self, tmp, text):
        path = os.path.join(tmp, "pending")
        with open(path, "w") as fh:
            fh.write(text)
        return path

    def test_garbled_known_row(self):
        with tempfile.TemporaryDirectory() as tmp:
            for text in ["review:template_removal:\n",
                         "review:template_removal:rail:{net}:width\n",
                         "review:template_removal:  no name, only a reason\n"]:
                with self.subTest(text=text):
                    res = run("--list", "--known", self.known(tmp, text))
                    self.assertEqual(res.returncode, 1, res.stdout + res.stderr)
                    self.assertIn("garbled row", res.stdout)

    def test_known_row_naming_no_check(self):
        with tempfile.TemporaryDirectory() as tmp:
            res = run("--list", "--known", self.known(tmp, "review:template_removal:gone  why\n"))
            self.assertEqual(res.returncode, 1, res.stdout + res.stderr)

    def test_known_rows_read(self):
        with tempfile.TemporaryDirectory() as tmp:
            text = ("# comment\ncml:drc:x   other rows are not read\n"
                    "review:template_removal:rail:{net}:width  the reason\n")
            res = run("--list", "--known", self.known(tmp, text))
            self.assertEqual(res.returncode, 0, res.stdout + res.stderr)

    def test_known_file_missing(self):
        with tempfile.TemporaryDirectory() as tmp:
            res = run("--list", "--known", os.path.join(tmp, "nothing"))
            self.assertEqual(res.returncode, 1, res.stdout + res.stderr)

    def test_template_missing_garbled_or_without_checks(self):
        for template in [None, "def broken(:\n", "x = 1\n"]:
            with self.subTest(template=template), tempfile.TemporaryDirectory() as tmp:
                res = run("--list", "--repo", self.repo(tmp, template))
                self.assertEqual(res.returncode, 1, res.stdout + res.stderr)
                self.assertIn("removal: FAIL", res.stdout)

    def test_two_checks_one_tag(self):
        twice = ("def f(x):\n    if x:\n        return Fault('a', 't', 'm')\n"
                 "    if not x:\n        return Fault('a', 't', 'n')\n")
        with tempfile.TemporaryDirectory() as tmp:
            res = run("--list", "--repo", self.repo(tmp, twice))
            self.assertEqual(res.returncode, 1, res.stdout + res.stderr)
            self.assertIn("share the tag", res.stdout)

    def test_failing_unmodified_copy(self):
        with open(os.path.join(REPO, "checks", "template.py")) as fh:
            source = fh.read()
        broken = source.replace("    sys.exit(main())", "    sys.exit(3)")
        self.assertNotEqual(broken, source)
        with tempfile.TemporaryDirectory() as tmp:
            res = run("--baseline-only", "--repo", self.repo(tmp, broken))
            self.assertEqual(res.returncode, 1, res.stdout + res.stderr)
            self.assertIn("unmodified copy's tests failed", res.stdout)


class Suite(unittest.TestCase):
    def test_case_without_a_passing_test(self):
        with open(os.path.join(REPO, "checks", "template.py")) as fh:
            source = fh.read()
        checks = removal.find_checks(source)
        with self.assertRaisesRegex(removal.Refused, "no passing test"):
            removal.sweep(REPO, source, checks, 1, 60, tempfile.gettempdir(), set())

    def test_suite_that_does_not_load(self):
        with tempfile.TemporaryDirectory() as tmp:
            root = os.path.join(tmp, "repo")
            removal.copy_repo(REPO, root)
            with open(os.path.join(root, "tests", "checks", "test_template.py"), "w") as fh:
                fh.write("def broken(:\n")
            res = run("--baseline-only", "--repo", root)
            self.assertEqual(res.returncode, 1, res.stdout + res.stderr)
            self.assertIn("do not load", res.stdout)


class Unmodified(unittest.TestCase):
    def test_unmodified_run_passes_and_one_removal_is_noticed(self):
        res = run("--only", "site:class")
        self.assertEqual(res.returncode, 0, res.stdout + res.stderr)
        self.assertRegex(res.stdout, r"unmodified copy passes its \d+ tests")
        self.assertRegex(res.stdout, r"noticed +site +site:class +line \d+, cases naming it: 1")


if __name__ == "__main__":
    unittest.main()
