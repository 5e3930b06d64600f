import re
from dataclasses import dataclass, field

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def one(self, kind, name=None):
        found = [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} {kind} groups{' named ' + name if name else ''}, not one")
        return found[0]

    def get(self, key, default=None):
        return self.attributes.get(key, default)

    def numbers(self, key):
        text = self.attributes.get(key)
        if text is None:
            raise LibertyError(f"{self.kind} {self.name}: no {key}")
        try:
            return [float(x) for x in re.split(r"[,\s]+", " ".join(text if isinstance(text, list) else [text])) if x]
        except ValueError:
            raise LibertyError(f"{self.kind} {self.name}: {key} holds a value that is not a number") from None


def parse(text, where="liberty"):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = TOKEN.findall(text)
    pos = 0

    def take():
        nonlocal pos
        if pos >= len(tokens):
            raise LibertyError(f"{where}: ends inside a group")
        pos += 1
        return tokens[pos - 1]

    def unquote(token):
        return token[1:-1] if token.startswith('"') else token

    def group(kind, name):
        g = Group(kind, name)
        while True:
            word = take()
            if word == "}":
                return g
            nxt = take()
            if nxt == ":":
                value = take()
                if take() != ";":
                    raise LibertyError(f"{where}: attribute {word} is not closed by ';'")
                g.attributes[word] = unquote(value)
            elif nxt == "(":
                args = []
                while (tok := take()) != ")":
                    if tok != ",":
                        args.append(unquote(tok))
                after = take()
                if after == "{":
                    g.groups.append(group(word, args[0] if len(args) == 1 else ",".join(args)))
                elif after == ";":
                    g.attributes[word] = args
                else:
                    raise LibertyError(f"{where}: '{word} (...)' is followed by '{after}'")
            else:
                raise LibertyError(f"{where}: '{word}' is followed by '{nxt}'")

    if take() != "library" or take() != "(":
        raise LibertyError(f"{where}: does not begin with library (")
    name = unquote(take())
    if take() != ")" or take() != "{":
        raise LibertyError(f"{where}: library ({name}) is not followed by a group")
    lib = group("library", name)
    if pos != len(tokens):
        raise LibertyError(f"{where}: text after the library group")
    return lib


def table(group, template_lib=None):
    """(index_1, index_2, rows) of a 2-D table, indexes from the group or its template."""
    values = group.numbers("values")
    lib = template_lib
    kind = "power_lut_template" if group.kind.endswith("_power") else "lu_table_template"
    tmpl = lib.one(kind, group.name) if lib else None
    i1 = group.numbers("index_1") if "index_1" in group.attributes else tmpl.numbers("index_1")
    i2 = group.numbers("index_2") if "index_2" in group.attributes else tmpl.numbers("index_2")
    if len(values) != len(i1) * len(i2):
        raise LibertyError(f"{group.kind}: {len(values)} values for a {len(i1)} x {len(i2)} table")
    rows = [values[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]
    return i1, i2, rows
