"""A small Liberty reader for the bench (read-only, written for the bench alone).

It reads any Liberty text into nested groups: comments (/* */ and //), line continuations
(backslash-newline), quoted strings, simple attributes (`name : value ;`), complex attributes
(`name (a, b) ;`) and groups (`name (args) { ... }`).  Nothing here knows how our own
characterizer writes its files.
"""
import re

from ondivra.common import fail

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


class Group:
    def __init__(self, kind, args):
        self.kind = kind            # e.g. "cell", "pin", "timing", "cell_rise"
        self.args = args            # e.g. ["ondivra__inv_1"]
        self.simple = []            # [(name, value)]
        self.complex = []           # [(name, [values])]
        self.groups = []            # [Group]

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def attr(self, name, default=None):
        for k, v in self.simple:
            if k == name:
                return v
        return default

    def complex_attr(self, name):
        for k, v in self.complex:
            if k == name:
                return v
        return None

    def subgroups(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def subgroup(self, kind, name=None, where=""):
        found = self.subgroups(kind, name)
        if len(found) != 1:
            what = f"{kind}({name})" if name is not None else kind
            fail(f"{where}: expected one {what} in {self.kind}({self.name}), found {len(found)}")
        return found[0]

    def __repr__(self):
        return f"Group({self.kind}, {self.args})"


def _unquote(tok):
    if len(tok) >= 2 and tok[0] == '"' and tok[-1] == '"':
        return tok[1:-1]
    return tok


def _strip(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\r?\n", " ", text)
    # '//' comments, but not inside quoted strings
    out = []
    for line in text.split("\n"):
        i, q = 0, False
        while i < len(line):
            c = line[i]
            if c == '"':
                q = not q
            elif not q and line.startswith("//", i):
                line = line[:i]
                break
            i += 1
        out.append(line)
    return "\n".join(out)


def parse_text(text, where="<liberty>"):
    toks = _TOKEN.findall(_strip(text))
    pos = 0

    def err(msg):
        fail(f"{where}: Liberty syntax: {msg} (near token {pos}: {' '.join(toks[max(0, pos - 5):pos + 5])})")

    def args_until_close():
        nonlocal pos
        vals = []
        while True:
            if pos >= len(toks):
                err("unclosed '('")
            t = toks[pos]
            pos += 1
            if t == ")":
                return vals
            if t == ",":
                continue
            if t in "(){};:":
                err(f"unexpected '{t}' in an argument list")
            vals.append(_unquote(t))

    def body(group):
        nonlocal pos
        while True:
            if pos >= len(toks):
                err(f"group {group.kind}({group.name}) not closed")
            t = toks[pos]
            if t == "}":
                pos += 1
                return
            if t == ";":
                pos += 1
                continue
            name = t
            pos += 1
            if pos >= len(toks):
                err("file ends inside a statement")
            t = toks[pos]
            if t == ":":
                pos += 1
                vals = []
                while pos < len(toks) and toks[pos] not in (";", "}"):
                    vals.append(_unquote(toks[pos]))
                    pos += 1
                if pos < len(toks) and toks[pos] == ";":
                    pos += 1
                group.simple.append((name, " ".join(vals)))
            elif t == "(":
                pos += 1
                vals = args_until_close()
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = Group(name, vals)
                    body(sub)
                    group.groups.append(sub)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    group.complex.append((name, vals))
            else:
                err(f"expected ':' or '(' after '{name}'")

    top = Group("<file>", [])
    while pos < len(toks):
        name = toks[pos]
        pos += 1
        if pos >= len(toks) or toks[pos] != "(":
            err("a Liberty file starts with library (name) {")
        pos += 1
        vals = args_until_close()
        if pos >= len(toks) or toks[pos] != "{":
            err("expected '{' after library (...)")
        pos += 1
        g = Group(name, vals)
        body(g)
        top.groups.append(g)
    libs = top.subgroups("library")
    if len(libs) != 1:
        fail(f"{where}: expected one library group, found {len(libs)}")
    return libs[0]


def _one_cell(text, cell, where):
    """Cut a large library down to its header and one cell (the kit's libraries are big)."""
    m = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    first = re.search(r'\bcell\s*\(', text)
    if not m or not first:
        fail(f"{where}: no cell {cell}")
    depth, i = 0, m.end() - 1
    while i < len(text):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                break
        i += 1
    return text[:first.start()] + text[m.start():i + 1] + "\n}\n"


def parse_file(path, cell=None):
    """Read a Liberty file; with `cell`, keep only the library header and that cell."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        fail(f"Liberty file missing or unreadable: {path} ({e.strerror})")
    if cell:
        text = _one_cell(text, cell, path)
    return parse_text(text, where=path)


def numbers(values, where):
    """A Liberty list like ["0.1, 0.2", "0.3"] -> [0.1, 0.2, 0.3]."""
    out = []
    for v in values:
        for part in v.replace(",", " ").split():
            try:
                out.append(float(part))
            except ValueError:
                fail(f"{where}: '{part}' is not a number")
    return out


def table(group, where):
    """A lookup table group -> (index_1, index_2, rows) with rows[i][j] at index_1[i], index_2[j]."""
    i1 = group.complex_attr("index_1")
    i2 = group.complex_attr("index_2")
    vals = group.complex_attr("values")
    if vals is None:
        fail(f"{where}: {group.kind} has no values")
    rows = [numbers([v], where) for v in vals]
    return (numbers(i1, where) if i1 is not None else None,
            numbers(i2, where) if i2 is not None else None,
            rows)
