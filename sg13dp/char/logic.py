# ------------------------------------------------------------------------
# logic.py  cell functions and the timing arcs they give
# ------------------------------------------------------------------------
"""Reads `assign OUT = expr;` from a cell's Verilog function and lists,
for every input and every state of the other inputs, whether the output
follows, inverts or ignores it."""

import itertools
import re
from dataclasses import dataclass

from sg13dp.abstract import read_ports, AbstractError
from sg13dp.char import CharError

_TOKEN = re.compile(r"\s*(?:(1'b[01])|([A-Za-z_]\w*)|([~!&|^()]))")


def parse_expression(text):
    """Syntax tree of a Verilog bit expression of ~ ! & ^ | and brackets."""
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None or match.end() == position:
            raise CharError(f"cannot read {text[position:]!r} in {text!r}")
        tokens.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1

    def binary(level):
        operator = "|^&"[level]
        left = unary() if level == 2 else binary(level + 1)
        while tokens and tokens[0] == operator:
            tokens.pop(0)
            right = unary() if level == 2 else binary(level + 1)
            left = (operator, left, right)
        return left

    def unary():
        if not tokens:
            raise CharError(f"{text!r} ends too early")
        token = tokens.pop(0)
        if token in ("~", "!"):
            return ("!", unary())
        if token == "(":
            inner = binary(0)
            if not tokens or tokens.pop(0) != ")":
                raise CharError(f"unbalanced brackets in {text!r}")
            return inner
        if token in ("1'b0", "1'b1"):
            return ("const", int(token[-1]))
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return ("pin", token)
        raise CharError(f"unexpected {token!r} in {text!r}")

    tree = binary(0)
    if tokens:
        raise CharError(f"unexpected {tokens[0]!r} in {text!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "!":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def liberty_function(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return str(tree[1])
    if kind == "!":
        return "!" + liberty_function(tree[1])
    return f"({liberty_function(tree[1])}{kind}{liberty_function(tree[2])})"


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(branch) for branch in tree[1:]))


@dataclass
class Function:
    cell: str
    ports: list          # signal ports in schematic order
    inputs: list
    outputs: dict        # output name -> syntax tree

    def value(self, output, state):
        return evaluate(self.outputs[output], state)


def read_function(path, cell):
    try:
        module, ports = read_ports(path)
    except AbstractError as error:
        raise CharError(str(error)) from None
    if module != cell:
        raise CharError(f"{path} defines {module}, not {cell}")
    with open(path) as handle:
        text = handle.read()
    inputs = [name for name, direction in ports if direction == "INPUT"]
    outputs = {}
    for name, expression in re.findall(r"\bassign\s+(\w+)\s*=\s*([^;]+);", text):
        outputs[name] = parse_expression(expression)
    declared = [name for name, direction in ports if direction == "OUTPUT"]
    if sorted(outputs) != sorted(declared):
        raise CharError(f"{path}: outputs {declared} need one assign each, found {sorted(outputs)}")
    for name, tree in outputs.items():
        unknown = pins_of(tree) - set(inputs)
        if unknown:
            raise CharError(f"{path}: {name} reads {', '.join(sorted(unknown))}, which is no input")
    return Function(cell, [name for name, _ in ports], inputs, outputs)


def condition(state):
    """Liberty `when` of a side state, such as A&!B."""
    return "&".join(name if value else f"!{name}" for name, value in state)


@dataclass
class Arc:
    output: str
    pin: str
    sense: str           # positive_unate or negative_unate
    states: list         # side states, each a tuple of (input, value)

    @property
    def when(self):
        terms = [condition(state) for state in self.states]
        if len(terms) == 1:
            return terms[0]
        return "|".join(f"({term})" for term in terms)


def side_states(function, pin):
    """Every state of the inputs other than pin, in input order."""
    others = [name for name in function.inputs if name != pin]
    return [tuple(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others))]


def switching(function, pin, state):
    """{output: sense} of the outputs that follow pin under a side state."""
    found = {}
    for output in function.outputs:
        low = function.value(output, dict(state, **{pin: 0}))
        high = function.value(output, dict(state, **{pin: 1}))
        if low != high:
            found[output] = "positive_unate" if high else "negative_unate"
    return found


def full_state(function, pin, value, state):
    """The whole input state, in input order, with pin at value."""
    values = dict(state, **{pin: value})
    return tuple((name, values[name]) for name in function.inputs)


def arcs(function):
    """One arc per output, input and sense, holding the side states of that sense."""
    found = []
    for output in function.outputs:
        for pin in function.inputs:
            by_sense = {"positive_unate": [], "negative_unate": []}
            for state in side_states(function, pin):
                sense = switching(function, pin, state).get(output)
                if sense:
                    by_sense[sense].append(state)
            for sense, states in by_sense.items():
                if states:
                    found.append(Arc(output, pin, sense, states))
    return found


def states(function):
    """Every input state, as a tuple of (input, value) in input order."""
    return [tuple(zip(function.inputs, values))
            for values in itertools.product((0, 1), repeat=len(function.inputs))]
