# ------------------------------------------------------------------------
# libread.py  small reader of Liberty files
# ------------------------------------------------------------------------
"""Reads a Liberty file into nested groups.

A group keeps its simple attributes (name : value ;), its complex
attributes (name (args) ;) and its subgroups in file order.  Anything
the grammar does not expect raises LibertyError with the line number.
"""

import math
import re


class LibertyError(ValueError):
    """The text is not Liberty this reader understands."""


_TOKEN = re.compile(r'''
      (?P<space>[ \t\r\n]+|\\\r?\n)
    | (?P<comment>/\*.*?\*/|//[^\n]*)
    | (?P<string>"(?:[^"\\]|\\.)*")
    | (?P<punct>[{}():;,])
    | (?P<word>[^\s{}():;,"]+)
''', re.S | re.X)


class Group:
    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.attrs = []
        self.complex = []
        self.groups = []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def get(self, key, default=None):
        for name, value in self.attrs:
            if name == key:
                return value
        return default

    def number(self, key):
        value = self.get(key)
        if value is None:
            raise LibertyError(f"{self.kind} {self.name} (line {self.line}) has no {key}")
        try:
            return float(value)
        except ValueError:
            raise LibertyError(f"{self.kind} {self.name}: {key} is {value!r}, not a number") from None

    def complex_args(self, key):
        for name, args in self.complex:
            if name == key:
                return args
        return None

    def each(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind, name=None):
        found = self.each(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} {self.name} has {len(found)} groups {label}, not one")
        return found[0]


def _tokens(text):
    line = 1
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind not in ("space", "comment"):
            if kind == "string":
                value = value[1:-1]
            yield kind, value, line
        line += value.count("\n") if kind != "string" else match.group().count("\n")
        position = match.end()


def parse(text):
    """The top group of a Liberty text (normally library)."""
    tokens = list(_tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError("the file ends inside a group")
        token = tokens[position]
        if expected is not None and token[1] != expected:
            raise LibertyError(f"line {token[2]}: expected {expected!r}, found {token[1]!r}")
        position += 1
        return token

    def peek():
        if position >= len(tokens):
            raise LibertyError("the file ends inside a group")
        return tokens[position][1]

    def arguments():
        take("(")
        args = []
        while peek() != ")":
            kind, value, _ = take()
            if kind not in ("word", "string"):
                raise LibertyError(f"line {tokens[position - 1][2]}: unexpected {value!r} in arguments")
            args.append(value)
            if peek() == ",":
                take(",")
        take(")")
        return args

    def body(group):
        take("{")
        while True:
            kind, value, line = take()
            if value == "}":
                return
            if kind not in ("word", "string"):
                raise LibertyError(f"line {line}: unexpected {value!r}")
            following = take()[1]
            if following == ":":
                attr = take()
                if attr[0] not in ("word", "string"):
                    raise LibertyError(f"line {line}: {value} has no value")
                group.attrs.append((value, attr[1]))
                take(";")
            elif following == "(":
                position_back()
                args = arguments()
                if peek() == "{":
                    child = Group(value, args, line)
                    body(child)
                    group.groups.append(child)
                else:
                    take(";")
                    group.complex.append((value, args))
            else:
                raise LibertyError(f"line {line}: {value} is followed by {following!r}")

    def position_back():
        nonlocal position
        position -= 1

    if not tokens:
        raise LibertyError("the file is empty")
    kind, value, line = take()
    args = arguments()
    top = Group(value, args, line)
    body(top)
    if position != len(tokens):
        raise LibertyError(f"line {tokens[position][2]}: text after the library group")
    return top


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    return parse(text)


def floats(text):
    """The numbers of one index or values string."""
    try:
        values = [float(v) for v in text.replace("\\", " ").split(",") if v.strip()]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text[:40]!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise LibertyError(f"not a list of finite numbers: {text[:40]!r}")
    return values


def table(group):
    """(index_1, index_2, rows) of a 2-D table group such as cell_rise."""
    index_1 = group.complex_args("index_1")
    index_2 = group.complex_args("index_2")
    values = group.complex_args("values")
    if index_1 is None or index_2 is None or values is None:
        raise LibertyError(f"table {group.kind} (line {group.line}) lacks its indexes or values")
    slews = floats(index_1[0])
    loads = floats(index_2[0])
    rows = [floats(row) for row in values]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"table {group.kind} (line {group.line}) is not "
                           f"{len(slews)} x {len(loads)}")
    return slews, loads, rows


def lookup(group, slew, load):
    """The table value at a grid point, which must be on the indexes."""
    slews, loads, rows = table(group)
    for index, value in enumerate(slews):
        if abs(value - slew) <= 1e-9:
            break
    else:
        raise LibertyError(f"slew {slew} is not a grid point of {group.kind}")
    for column, value in enumerate(loads):
        if abs(value - load) <= 1e-9:
            return rows[index][column]
    raise LibertyError(f"load {load} is not a grid point of {group.kind}")


def _segment(index, value):
    """Lower end of the index segment that holds value, or the end one."""
    if len(index) < 2:
        raise LibertyError("an index of one point cannot be interpolated")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"index {index} does not rise strictly")
    for position in range(len(index) - 2):
        if value < index[position + 1]:
            return position
    return len(index) - 2


def interpolate(group, slew, load):
    """Bilinear value of a table at any point, extrapolated linearly from
    the end segments outside the indexes as timing tools do."""
    slews, loads, rows = table(group)
    i, j = _segment(slews, slew), _segment(loads, load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    low = rows[i][j] + v * (rows[i][j + 1] - rows[i][j])
    high = rows[i + 1][j] + v * (rows[i + 1][j + 1] - rows[i + 1][j])
    return low + u * (high - low)

