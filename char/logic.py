# ----------------------------------------------------------------------------
#  logic.py    Liberty functions, arcs and side states
# ----------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    if not isinstance(text, str):
        raise FunctionError(f"a function must be a string, not {text!r}")
    position, tokens = 0, []
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise FunctionError(f"can't read function {text!r} at {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    return tokens


def parse(text):
    """Parse a Liberty function of ! & | ^ and parentheses into a nested tuple."""
    tokens = _tokens(text)
    if not tokens:
        raise FunctionError("empty function")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    # precedence: | lowest, then ^, then &, then !
    def level_or():
        node = level_xor()
        while peek() == "|":
            take()
            node = ("|", node, level_xor())
        return node

    def level_xor():
        node = level_and()
        while peek() == "^":
            take()
            node = ("^", node, level_and())
        return node

    def level_and():
        node = level_not()
        while peek() == "&":
            take()
            node = ("&", node, level_not())
        return node

    def level_not():
        token = take()
        if token == "!":
            return ("!", level_not())
        if token == "(":
            node = level_or()
            if take() != ")":
                raise FunctionError(f"unbalanced parentheses in {text!r}")
            return node
        if token is None or token in "&|^)":
            raise FunctionError(f"operand missing in {text!r}")
        return ("pin", token)

    tree = level_or()
    if position != len(tokens):
        raise FunctionError(f"trailing {tokens[position:]} in {text!r}")
    return tree


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins_of(node) for node in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"pin {tree[1]} has no value")
        return values[tree[1]]
    if kind == "!":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


@dataclass(frozen=True)
class Arc:
    related: str             # switching input
    output: str
    sense: str               # positive_unate or negative_unate
    side: tuple              # ((pin, value), ...) held by the other inputs

    @property
    def when(self):
        return " & ".join(pin if value else f"!{pin}" for pin, value in self.side)


def arcs(inputs, output, function):
    """One arc for each input and each side state that lets it switch the output."""
    tree = parse(function)
    unknown = pins_of(tree) - set(inputs)
    if unknown:
        raise FunctionError(f"{output} = {function} names pins {sorted(unknown)} that are no inputs")
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            low = evaluate(tree, {**side, pin: 0})
            high = evaluate(tree, {**side, pin: 1})
            if low == high:
                continue
            sense = "positive_unate" if high else "negative_unate"
            found.append(Arc(pin, output, sense, tuple(sorted(side.items()))))
    return found


def states(inputs):
    """Every input vector, as dicts, in a fixed order."""
    return [dict(zip(inputs, values)) for values in itertools.product((0, 1), repeat=len(inputs))]


def condition(state):
    return " & ".join(pin if value else f"!{pin}" for pin, value in sorted(state.items()))
