"""cell functions and their timing arcs"""

import itertools
import re
from dataclasses import dataclass

# output functions in Liberty syntax, empty for a cell without logic
FUNCTIONS = {
    "hv_inv": {"Y": "!A"},
    "hv_tap": {},
    "hv_fill": {},
}


@dataclass(frozen=True)
class Stage:
    """pins of a power-clocked stage"""
    # Liberty models the stage as a latch enabled by gate with data data[0], whose
    # outputs are clock & IQ and clock & IQN
    clock: str          # powers the stage and loads its state as it rises
    gate: str           # the complement that gates the inputs
    data: tuple         # the complementary input pair, true first
    outputs: tuple      # the true output, then its complement


# power-clocked stages, characterised by andorcheck.clocked
CLOCKED = {
    "ierl_hv_buf": Stage("PC", "PCN", ("A", "A_N"), ("X", "X_N")),
}

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(ValueError):
    pass


def _tokens(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!&|^()":
            raise LogicError(f"unexpected {symbol!r} in {text!r}")
        tokens.append(name or constant or symbol)
        position = match.end()
    return tokens


class _Parser:
    """precedence, loosest first: | ^ & !"""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected and token != expected):
            raise LogicError(f"{self.text!r}: expected {expected or 'a term'}")
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise LogicError("empty function")
        tree = self.either()
        if self.peek() is not None:
            raise LogicError(f"{self.text!r}: unexpected {self.peek()!r}")
        return tree

    def _chain(self, symbol, operator, inner):
        tree = inner()
        while self.peek() == symbol:
            self.take()
            tree = (operator, tree, inner())
        return tree

    def either(self):
        return self._chain("|", "or", self.exclusive)

    def exclusive(self):
        return self._chain("^", "xor", self.both)

    def both(self):
        return self._chain("&", "and", self.unary)

    def unary(self):
        token = self.take()
        if token == "!":
            return ("not", self.unary())
        if token == "(":
            tree = self.either()
            self.take(")")
            return tree
        if token in "01":
            return ("const", int(token))
        if token in "&|^)":
            raise LogicError(f"{self.text!r}: unexpected {token!r}")
        return ("pin", token)


def parse(text):
    return _Parser(text).parse()


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise LogicError(f"no value for pin {tree[1]}")
        return int(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins(branch) for branch in tree[1:]))


def verilog(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{verilog(tree[1])}"
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({verilog(tree[1])} {symbol} {verilog(tree[2])})"


@dataclass(frozen=True)
class Arc:
    output: str
    pin: str
    sense: str                 # positive_unate or negative_unate
    side_states: tuple         # each a tuple of (pin, value) for the other inputs


def arcs(function, inputs):
    """arcs of one output, with every side state that lets the pin through"""
    output, text = function
    tree = parse(text)
    unknown = pins(tree) - set(inputs)
    if unknown:
        raise LogicError(f"{output} = {text}: {sorted(unknown)} are not inputs")
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        states, senses = [], set()
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            low = evaluate(tree, {**side, pin: 0})
            high = evaluate(tree, {**side, pin: 1})
            if low != high:
                states.append(tuple(sorted(side.items())))
                senses.add("positive_unate" if high else "negative_unate")
        if not states:
            continue
        if len(senses) > 1:
            raise LogicError(f"{output} = {text}: {pin} is not unate, which the characteriser "
                             "does not handle yet")
        found.append(Arc(output, pin, senses.pop(), tuple(states)))
    return found
