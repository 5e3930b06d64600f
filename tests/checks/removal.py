import argparse
import ast
import concurrent.futures
import io
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import time
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.normpath(os.path.join(HERE, "..", ".."))
TARGET = os.path.join("checks", "template.py")
COPIED = ("checks", "tests", "tech")
LIST = ("import unittest\n"
        "def ids(suite):\n"
        "    for t in suite:\n"
        "        yield from ids(t) if isinstance(t, unittest.TestSuite) else [t.id()]\n"
        "for i in ids(unittest.defaultTestLoader.discover('tests/checks', 'test_template.py', '.')):\n"
        "    print(i)\n")
RAN = re.compile(r"^\w+ \(([\w.]+)\) \.\.\. ok$", re.M)
CASES = os.path.join("tests", "cases", "template")
CASE_TEST = "tests.checks.test_template.TemplateCases.test_"
# the cores this process may run on, which taskset narrows
CORES = len(os.sched_getaffinity(0))
KNOWN = "review:template_removal:"
KNOWN_ROW = re.compile(rf"^{re.escape(KNOWN)}(\S+)\s+(\S.*)$")


class Refused(Exception):
    """The run cannot judge; the message says why."""


class Check:
    def __init__(self, kind, function, tag, node):
        self.kind, self.function, self.tag = kind, function, tag
        self.line = node.lineno
        # an if's condition, or the whole statement, is what the removal replaces
        self.span = node.test if kind == "if" else node
        self.text = "False" if kind == "if" else "pass"

    def __str__(self):
        return f"{self.function}  {self.tag}  line {self.line}"


def _tag_text(expr):
    """A tag as the check prints it, a formatted part shown as {expression}."""
    if isinstance(expr, ast.Constant) and isinstance(expr.value, str):
        return expr.value
    if isinstance(expr, ast.JoinedStr):
        return "".join(v.value if isinstance(v, ast.Constant) else "{" + ast.unparse(v.value) + "}"
                       for v in expr.values)
    return "{" + ast.unparse(expr) + "}"


def _fault_calls(node):
    return [n for n in ast.walk(node) if isinstance(n, ast.Call)
            and isinstance(n.func, ast.Name) and n.func.id == "Fault"]


def _fault_tag(call):
    """The tag argument of a Fault(file, tag, msg, ...) call."""
    for kw in call.keywords:
        if kw.arg == "tag":
            return kw.value
    return call.args[1] if len(call.args) > 1 else None


def _emitters(body, outer):
    """Emitters in scope: Fault itself, and the lambdas of this body that build a Fault, each
    with the position of its parameter that becomes the tag (None: the lambda's own tag)."""
    found = dict(outer)
    for stmt in body:
        for node in ast.walk(stmt):
            if not (isinstance(node, ast.Assign) and isinstance(node.value, ast.Lambda)):
                continue
            calls = _fault_calls(node.value.body)
            if not calls:
                continue
            params = [a.arg for a in node.value.args.args]
            tag = _fault_tag(calls[0])
            pos = params.index(tag.id) if isinstance(tag, ast.Name) and tag.id in params else None
            for target in node.targets:
                if isinstance(target, ast.Name):
                    found[target.id] = (pos, tag)
    return found


def _emissions(node, emitters):
    """Tags of the fault-emitting calls in node, not looking into lambdas or nested ifs."""
    if isinstance(node, (ast.Lambda, ast.If)):
        return []
    tags = []
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
        name = node.func.id
        if name == "Fault":
            tags.append(_tag_text(_fault_tag(node)))
        elif name in emitters:
            pos, own = emitters[name]
            tags.append(_tag_text(own if pos is None else node.args[pos]))
    for child in ast.iter_child_nodes(node):
        tags += _emissions(child, emitters)
    return tags


def _walk(stmts, function, guarded, emitters, out):
    for s in stmts:
        if isinstance(s, (ast.FunctionDef, ast.AsyncFunctionDef)):
            _walk(s.body, s.name, False, _emitters(s.body, emitters), out)
        elif isinstance(s, ast.ClassDef):
            _walk(s.body, function, False, emitters, out)
        elif isinstance(s, ast.If):
            tags = [t for b in s.body for t in _emissions(b, emitters)]
            if tags:
                out.append(Check("if", function, "+".join(sorted(set(tags))), s))
            _walk(s.body, function, guarded or bool(tags), emitters, out)
            _walk(s.orelse, function, guarded, emitters, out)
        elif any(hasattr(s, f) for f in ("body", "handlers")):
            for field in ("body", "orelse", "finalbody"):
                _walk(getattr(s, field, []), function, guarded, emitters, out)
            for handler in getattr(s, "handlers", []):
                _walk(handler.body, function, guarded, emitters, out)
        else:
            tags = _emissions(s, emitters)
            if tags and not guarded:
                out.append(Check("statement", function, "+".join(sorted(set(tags))), s))


def find_checks(source):
    """The checks of a template.py, in file order; SyntaxError when it is not Python."""
    tree = ast.parse(source)
    out = []
    _walk(tree.body, "<module>", False, _emitters(tree.body, {}), out)
    return out


def remove(source, check):
    """The source with one check removed, every other line where it was."""
    lines = io.StringIO(source, newline="").readlines()
    node = check.span
    first = lines[node.lineno - 1].encode()
    last = lines[node.end_lineno - 1].encode()
    joined = first[:node.col_offset] + check.text.encode() + last[node.end_col_offset:]
    lines[node.lineno - 1:node.end_lineno] = [joined.decode()]
    # keep the line count, so that tracebacks of the copy point where the original's do
    lines[node.lineno:node.lineno] = ["\n"] * (node.end_lineno - node.lineno)
    return "".join(lines)


def tag_pattern(tag):
    """A check's tag as a pattern of the tags it prints: {expression} stands for one word."""
    parts = []
    for one in tag.split("+"):
        pieces = re.split(r"\{[^{}]*\}", one)
        parts.append("[^:\\s]+".join(re.escape(p) for p in pieces))
    return re.compile("|".join(f"(?:{p})" for p in parts))


def read_cases(repo):
    """{case name: the tags it expects} of the template check's cases."""
    folder = os.path.join(repo, CASES)
    if not os.path.isdir(folder):
        raise Refused(f"{folder} is missing")
    cases = {}
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".toml"):
            continue
        path = os.path.join(folder, name)
        try:
            with open(path, "rb") as fh:
                expect = tomllib.load(fh)["expect"]
        except (tomllib.TOMLDecodeError, KeyError) as err:
            raise Refused(f"{path}: no readable expect list: {err}") from err
        if not (isinstance(expect, list) and all(isinstance(t, str) for t in expect)):
            raise Refused(f"{path}: expect is not a list of tags")
        cases[name[:-len(".toml")]] = expect
    if not cases:
        raise Refused(f"{folder}: no case")
    return cases


def naming(check, cases):
    """The cases whose expected tags include one that check prints."""
    pattern = tag_pattern(check.tag)
    return [name for name, expect in cases.items() if any(pattern.fullmatch(t) for t in expect)]


def read_known(path):
    """{tag: reason} from the rows of path that start with review:template_removal:."""
    if not os.path.isfile(path):
        raise Refused(f"known-miss file {path} is missing")
    known = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            if not line.startswith(KNOWN):
                continue
            m = KNOWN_ROW.match(line.rstrip("\n"))
            if not m:
                raise Refused(f"{path}:{n}: garbled row, not '{KNOWN}TAG  reason': {line.strip()}")
            if m.group(1) in known:
                raise Refused(f"{path}:{n}: {m.group(1)} is listed twice")
            known[m.group(1)] = m.group(2).strip()
    return known


def copy_repo(repo, dest):
    for part in COPIED:
        shutil.copytree(os.path.join(repo, part), os.path.join(dest, part),
                        ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))


def run_tests(root, timeout, tests):
    """('passed' | 'failed' | 'undecided', output) of the named tests in root."""
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    proc = subprocess.Popen([sys.executable, "-m", "unittest", "-v", "--failfast"] + tests,
                            cwd=root, env=env, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            start_new_session=True)
    try:
        out, _ = proc.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        # the whole group: the tests start the check as a command of their own
        os.killpg(proc.pid, signal.SIGKILL)
        out, _ = proc.communicate()
        return "undecided", out
    return ("passed" if proc.returncode == 0 else "failed"), out


def test_ids(root):
    """Every test of the template check's suite in root, by its dotted name."""
    proc = subprocess.run([sys.executable, "-c", LIST], cwd=root, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))
    ids = proc.stdout.split()
    if proc.returncode != 0 or not ids:
        raise Refused(f"the unmodified copy's tests cannot be listed:\n{proc.stderr[-3000:]}")
    broken = [i for i in ids if i.startswith("unittest.loader")]
    if broken:
        raise Refused(f"the unmodified copy's tests do not load: {', '.join(broken)}\n"
                      f"{proc.stderr[-3000:]}")
    return ids


def baseline(root, timeout, jobs):
    """The whole suite on the unmodified copy in root, in parallel chunks: the names of the tests
    that passed; Refused unless every test passed."""
    ids = test_ids(root)
    workers = max(1, min(jobs, CORES, len(ids)))
    chunks = [ids[k::workers] for k in range(workers)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda c: run_tests(root, timeout, c), chunks))
    for verdict, out in results:
        if verdict != "passed":
            raise Refused(f"the unmodified copy's tests {verdict}:\n{out[-3000:]}")
    ran = set().union(*(RAN.findall(out) for _, out in results))
    missing = sorted(set(ids) - ran)
    if missing:
        raise Refused(f"the unmodified copy did not pass {', '.join(missing)}")
    return ran


def judge(job):
    """One removal in its own folder, only the tests that name its check: (index, verdict,
    seconds)."""
    index, repo, folder, source, timeout, cases = job
    start = time.monotonic()
    if not cases:
        return index, "passed", 0.0
    copy_repo(repo, folder)
    with open(os.path.join(folder, TARGET), "w") as fh:
        fh.write(source)
    verdict, _ = run_tests(folder, timeout, [CASE_TEST + c for c in cases])
    shutil.rmtree(folder, ignore_errors=True)
    return index, verdict, time.monotonic() - start


def prepare(repo, known_path):
    path = os.path.join(repo, TARGET)
    if not os.path.isfile(path):
        raise Refused(f"{path} is missing")
    with open(path) as fh:
        source = fh.read()
    try:
        checks = find_checks(source)
    except SyntaxError as err:
        raise Refused(f"{path} is not readable Python: {err}") from err
    if not checks:
        raise Refused(f"{path}: no check found (no if or statement that emits a Fault)")
    seen = {}
    for c in checks:
        if c.tag in seen:
            raise Refused(f"{path}: lines {seen[c.tag].line} and {c.line} share the tag {c.tag}; "
                          f"each check needs its own")
        seen[c.tag] = c
    known = read_known(known_path) if known_path else {}
    stray = sorted(set(known) - set(seen))
    if stray:
        raise Refused(f"{known_path}: {KNOWN} rows name no check: {', '.join(stray)}")
    return source, checks, known


def sweep(repo, source, checks, jobs, timeout, tmp, ran):
    cases = read_cases(repo)
    # a named test that does not exist would fail, and read as noticed
    absent = sorted(c for c in cases if CASE_TEST + c not in ran)
    if absent:
        raise Refused(f"cases with no passing test in the unmodified copy: {', '.join(absent)}")
    mutants = []
    for k, c in enumerate(checks):
        text = remove(source, c)
        try:
            same = ast.dump(ast.parse(text)) == ast.dump(ast.parse(source))
        except SyntaxError as err:
            raise Refused(f"removing {c} leaves no Python: {err}") from err
        if same:
            raise Refused(f"removing {c} changed nothing")
        mutants.append((k, repo, os.path.join(tmp, f"m{k:03d}"), text, timeout,
                        naming(c, cases)))
    verdicts, longest = [None] * len(checks), 0.0
    named = [len(m[-1]) for m in mutants]
    workers = max(1, min(jobs, CORES, len(mutants)))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        for k, verdict, seconds in pool.map(judge, mutants):
            verdicts[k], longest = verdict, max(longest, seconds)
    return verdicts, named, workers, longest


def main(argv=None):
    ap = argparse.ArgumentParser(description="Remove each check of checks/template.py in turn "
                                             "and see whether its tests notice.")
    ap.add_argument("--known", metavar="FILE",
                    help=f"known misses: rows '{KNOWN}TAG  reason' (e.g. signoff/pending)")
    ap.add_argument("--jobs", type=int, default=CORES,
                    help="processes (at most the cores this process may use)")
    ap.add_argument("--timeout", type=float, default=600.0,
                    help="seconds per test run; past it the removal is not decided (default 600)")
    ap.add_argument("--repo", default=REPO, help="the repository (default: this one)")
    ap.add_argument("--only", action="append", default=[], metavar="TAG",
                    help="remove only the check of this tag (repeatable)")
    what = ap.add_mutually_exclusive_group()
    what.add_argument("--list", action="store_true", help="list the checks found, run nothing")
    what.add_argument("--baseline-only", action="store_true",
                      help="run the tests on the unmodified copy only")
    args = ap.parse_args(argv)
    start = time.monotonic()
    try:
        source, checks, known = prepare(os.path.abspath(args.repo), args.known)
        unknown = sorted(set(args.only) - {c.tag for c in checks})
        if unknown:
            raise Refused(f"--only names no check: {', '.join(unknown)}")
        checks = [c for c in checks if c.tag in args.only] if args.only else checks
        if args.list:
            for c in checks:
                print(f"removal: check {c}")
            print(f"removal: {len(checks)} checks")
            return 0
        tmp = tempfile.mkdtemp(prefix="removal-")
        try:
            base = os.path.join(tmp, "unmodified")
            copy_repo(os.path.abspath(args.repo), base)
            ran = baseline(base, args.timeout, args.jobs)
            print(f"removal: unmodified copy passes its {len(ran)} tests "
                  f"({time.monotonic() - start:.0f} s)")
            if args.baseline_only:
                return 0
            verdicts, named, workers, longest = sweep(os.path.abspath(args.repo), source,
                                                      checks, args.jobs, args.timeout, tmp, ran)
        finally:
            shutil.rmtree(tmp, ignore_errors=True)
    except Refused as err:
        print(f"removal: FAIL {err}")
        return 1
    word = {"failed": "noticed", "passed": "UNNOTICED", "undecided": "UNDECIDED"}
    bad = []
    for c, v, n in zip(checks, verdicts, named):
        excused = v != "failed" and c.tag in known
        note = f"  (known miss: {known[c.tag]})" if excused else ""
        if v == "failed" and c.tag in known:
            note = "  (listed as a known miss, but noticed: the row can go)"
        tests = f"cases naming it: {n}" if n else "no case names it"
        print(f"removal: {word[v]:<10} {c}, {tests}{note}")
        if v != "failed" and not excused:
            bad.append(c)
    counts = {w: sum(1 for v in verdicts if v == k) for k, w in word.items()}
    print(f"removal: {len(checks)} checks, {counts['noticed']} noticed, "
          f"{counts['UNNOTICED']} unnoticed, {counts['UNDECIDED']} undecided, "
          f"{len(bad)} neither noticed nor known; {workers} workers, longest run "
          f"{longest:.0f} s, wall time {time.monotonic() - start:.0f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
