# ----------------------------------------------------------------------------
#  libread.py    minimal Liberty reader
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

from pcells.textfile import read_text

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or name in g.names)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.names}: {len(found)} groups {kind} {name or ''}")
        return found[0]


def _tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            raise LibertyError(f"can't read Liberty at {text[position:position + 40]!r}")
        position = match.end()
        if match.group(1) or match.group(4):
            continue
        yield match.group(2) or match.group(3) or match.group(5)


def _value(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    tokens = list(_tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError("Liberty ends inside a group")
        token = tokens[position]
        position += 1
        if expected and token != expected:
            raise LibertyError(f"expected {expected!r}, found {token!r}")
        return token

    def group_body(group):
        while True:
            token = take()
            if token == "}":
                return group
            name = token
            token = take()
            if token == ":":
                value = take()
                group.attributes[name] = _value(value)
                if tokens[position:position + 1] == [";"]:
                    take()
            elif token == "(":
                args = []
                while (token := take()) != ")":
                    if token != ",":
                        args.append(_value(token))
                following = take()
                if following == "{":
                    group.groups.append(group_body(Group(name, args)))
                elif following == ";":
                    group.attributes.setdefault(name, []).append(args)
                else:
                    raise LibertyError(f"unexpected {following!r} after {name}(...)")
            else:
                raise LibertyError(f"unexpected {token!r} after {name}")

    kind = take()
    take("(")
    names = []
    while (token := take()) != ")":
        if token != ",":
            names.append(_value(token))
    take("{")
    library = group_body(Group(kind, names))
    if position != len(tokens):
        raise LibertyError("text after the library group")
    return library


def read(path):
    """The library group of a Liberty file."""
    text = read_text(path, LibertyError, "Liberty file")
    try:
        return parse(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def table(group):
    """Values of a table group as rows of floats."""
    values = group.attributes.get("values")
    if not values:
        raise LibertyError(f"table {group.kind} has no values")
    return [[float(v) for v in row.split(",")] for row in values[0]]


def index(group, number):
    entry = group.attributes.get(f"index_{number}")
    if not entry:
        raise LibertyError(f"table {group.kind} has no index_{number}")
    return [float(v) for v in entry[0][0].split(",")]
