"""A small LEF reader: SITE and MACRO sections with the statements the own checks compare.

The project's LEF files are short and written by its own writer, so a token walk is enough; what
it cannot place is reported as a problem, never skipped.
"""
import re

# top-level blocks that end with "END NAME" and hold nothing the checks read
_SKIP_NAMED = {"LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "UNITS", "PROPERTYDEFINITIONS",
               "SPACING", "BEGINEXT"}


class Section:
    def __init__(self, kind, name):
        self.kind, self.name = kind, name
        self.size = None        # (width, height) as strings, as written
        self.site = None
        self.symmetry = None    # list of tokens
        self.cls = None         # list of tokens
        self.problems = []


def _tokens(text):
    text = re.sub(r"#[^\n]*", " ", text)
    return text.replace(";", " ; ").split()


def _statement(toks, i):
    """Tokens of the statement starting at i, and the index after its ';'."""
    j = i
    while j < len(toks) and toks[j] != ";":
        j += 1
    return toks[i:j], j + 1, j < len(toks)


def _skip_to_end(toks, i, name):
    """Index after 'END name' (name None: after a bare END), or None when the file ends first."""
    while i < len(toks):
        if toks[i] == "END":
            if name is None:
                return i + 1
            if i + 1 < len(toks) and toks[i + 1] == name:
                return i + 2
        i += 1
    return None


def _section(toks, i, sec):
    """Read statements of a SITE or MACRO until 'END name'; returns the index after it."""
    while i < len(toks):
        tok = toks[i]
        if tok == "END" and i + 1 < len(toks) and toks[i + 1] == sec.name:
            return i + 2
        if sec.kind == "MACRO" and tok == "PIN" and i + 1 < len(toks):
            nxt = _skip_to_end(toks, i + 2, toks[i + 1])
        elif sec.kind == "MACRO" and tok == "OBS":
            nxt = _skip_to_end(toks, i + 1, None)
        elif sec.kind == "MACRO" and tok == "DENSITY":
            nxt = _skip_to_end(toks, i + 1, None)
        else:
            stmt, nxt, closed = _statement(toks, i)
            if not closed:
                nxt = None
            else:
                _take(stmt, sec)
        if nxt is None:
            break
        i = nxt
    sec.problems.append(f"{sec.kind} {sec.name} is not closed by END {sec.name}")
    return None


def _take(stmt, sec):
    if not stmt:
        sec.problems.append(f"{sec.kind} {sec.name} holds an empty statement (a stray ';')")
        return
    key = stmt[0]
    if key == "SIZE":
        if len(stmt) == 4 and stmt[2] == "BY" and all(_number(v) for v in (stmt[1], stmt[3])):
            if sec.size is not None:
                sec.problems.append(f"{sec.kind} {sec.name} has two SIZE statements")
            sec.size = (stmt[1], stmt[3])
        else:
            sec.problems.append(f"{sec.kind} {sec.name}: unparsed SIZE statement: {' '.join(stmt)}")
    elif key == "SITE" and sec.kind == "MACRO":
        if len(stmt) >= 2:
            sec.site = stmt[1]
        else:
            sec.problems.append(f"MACRO {sec.name}: SITE statement without a name")
    elif key == "SYMMETRY":
        sec.symmetry = stmt[1:]
    elif key == "CLASS":
        sec.cls = stmt[1:]


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def parse(text):
    """(sites, macros, problems): sections by name, and what could not be read."""
    toks = _tokens(text)
    sites, macros, problems = {}, {}, []
    i = 0
    while i < len(toks):
        tok = toks[i]
        if tok in ("SITE", "MACRO"):
            if i + 1 >= len(toks):
                problems.append(f"{tok} without a name at the end of the file")
                break
            sec = Section(tok, toks[i + 1])
            table = sites if tok == "SITE" else macros
            if sec.name in table:
                problems.append(f"{tok} {sec.name} is defined twice")
            table[sec.name] = sec
            nxt = _section(toks, i + 2, sec)
            problems.extend(sec.problems)
            if nxt is None:
                break
            i = nxt
        elif tok in _SKIP_NAMED:
            name = tok if tok in ("UNITS", "PROPERTYDEFINITIONS", "SPACING", "BEGINEXT") else (
                toks[i + 1] if i + 1 < len(toks) else None)
            nxt = _skip_to_end(toks, i + 1, name)
            if nxt is None:
                problems.append(f"{tok} {name or ''} is not closed by END")
                break
            i = nxt
        elif tok == "END":
            i += 2          # END LIBRARY
        else:
            _, i, closed = _statement(toks, i)
            if not closed:
                problems.append(f"unparsed text at the end of the file: {' '.join(toks[-5:])}")
                break
    return sites, macros, problems
