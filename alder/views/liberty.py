from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    """One Liberty group: `kind (args) { ... }`, with the line of its opening brace."""

    kind: str
    args: list[str]
    source: str
    line: int
    attributes: dict[str, str] = field(default_factory=dict)
    complex_attributes: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list[Group] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def where(self) -> str:
        return f"{self.source}:{self.line}"

    def subgroups(self, kind: str) -> list[Group]:
        return [g for g in self.groups if g.kind == kind]

    def walk(self):
        yield self
        for g in self.groups:
            yield from g.walk()


@dataclass
class Timing:
    related_pin: str
    timing_sense: str | None
    timing_type: str | None
    when: str | None
    group: Group


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]


@dataclass
class _Token:
    kind: str       # "word", "string" or the punctuation character itself
    text: str
    line: int


_PUNCTUATION = "(){}:;,"
_WORD_END = set(_PUNCTUATION) | set(" \t\r\f\n\"\\")


def _tokens(text: str, source: str) -> list[_Token]:
    def fail(line, message):
        raise LibertyError(f"{source}:{line}: {message}")

    tokens = []
    i, line, n = 0, 1, len(text)
    while i < n:
        c = text[i]
        if c == "\n":
            line += 1
            i += 1
        elif c in " \t\r\f":
            i += 1
        elif c == "\\":
            j = i + 1
            while j < n and text[j] in " \t\r":
                j += 1
            if j < n and text[j] != "\n":
                fail(line, "backslash not at the end of a line")
            i = j
        elif text.startswith("/*", i):
            end = text.find("*/", i + 2)
            if end < 0:
                fail(line, "unterminated comment /*")
            line += text.count("\n", i, end)
            i = end + 2
        elif text.startswith("//", i):
            end = text.find("\n", i)
            i = n if end < 0 else end
        elif c == '"':
            start = line
            chars = []
            j = i + 1
            while True:
                if j >= n or text[j] == "\n":
                    fail(start, "unterminated string")
                d = text[j]
                if d == '"':
                    break
                if d == "\\":
                    k = j + 1
                    while k < n and text[k] in " \t\r":
                        k += 1
                    if k < n and text[k] == "\n":
                        line += 1
                        j = k + 1
                        continue
                    if k < n and text[k] == '"':
                        chars.append('"')
                        j = k + 1
                        continue
                chars.append(d)
                j += 1
            tokens.append(_Token("string", "".join(chars), start))
            i = j + 1
        elif c in _PUNCTUATION:
            tokens.append(_Token(c, c, line))
            i += 1
        else:
            j = i
            while j < n and text[j] not in _WORD_END:
                j += 1
            tokens.append(_Token("word", text[i:j], line))
            i = j
    return tokens


class _Parser:
    def __init__(self, tokens: list[_Token], source: str):
        self.tokens = tokens
        self.source = source
        self.at = 0

    def fail(self, line: int, message: str):
        raise LibertyError(f"{self.source}:{line}: {message}")

    def take(self, after: _Token) -> _Token:
        if self.at >= len(self.tokens):
            self.fail(after.line, f"file ends after {after.text!r}")
        token = self.tokens[self.at]
        self.at += 1
        return token

    def args(self, opening: _Token) -> list[str]:
        args = []
        token = self.take(opening)
        if token.kind == ")":
            return args
        while True:
            if token.kind not in ("word", "string"):
                self.fail(token.line, f"expected a value in ( ), found {token.text!r}")
            args.append(token.text)
            token = self.take(token)
            if token.kind == ")":
                return args
            if token.kind != ",":
                self.fail(token.line, f"expected ',' or ')' after {args[-1]!r}, found {token.text!r}")
            token = self.take(token)

    def body(self, group: Group, closed_by_brace: bool):
        while True:
            if self.at >= len(self.tokens):
                if closed_by_brace:
                    self.fail(group.line, f"group {group.kind} ({', '.join(group.args)}) is not closed")
                return
            token = self.tokens[self.at]
            self.at += 1
            if token.kind == "}":
                if not closed_by_brace:
                    self.fail(token.line, "'}' closes no group")
                return
            if token.kind != "word":
                self.fail(token.line, f"expected an attribute or group name, found {token.text!r}")
            separator = self.take(token)
            if separator.kind == ":":
                value = self.take(separator)
                if value.kind not in ("word", "string"):
                    self.fail(value.line, f"expected a value for {token.text}, found {value.text!r}")
                end = self.take(value)
                if end.kind != ";":
                    self.fail(end.line, f"expected ';' after {token.text} : {value.text}, found {end.text!r}")
                if token.text in group.attributes:
                    self.fail(token.line, f"{token.text} given twice in {group.kind} ({', '.join(group.args)})")
                group.attributes[token.text] = value.text
            elif separator.kind == "(":
                args = self.args(separator)
                end = self.take(self.tokens[self.at - 1])
                if end.kind == ";":
                    group.complex_attributes.setdefault(token.text, []).append(args)
                elif end.kind == "{":
                    child = Group(token.text, args, self.source, token.line)
                    group.groups.append(child)
                    self.body(child, True)
                else:
                    self.fail(end.line, f"expected ';' or '{{' after {token.text} (...), found {end.text!r}")
            else:
                self.fail(token.line, f"expected ':' or '(' after {token.text!r}, found {separator.text!r}")


def parse_liberty(text: str, source: str = "<text>") -> Group:
    parser = _Parser(_tokens(text, source), source)
    top = Group("", [], source, 1)
    parser.body(top, False)
    if top.attributes or top.complex_attributes or len(top.groups) != 1 or top.groups[0].kind != "library":
        raise LibertyError(f"{source}: expected exactly one library group and nothing outside it")
    return top.groups[0]


def read_liberty(path: Path | str) -> Group:
    path = Path(path)
    return parse_liberty(path.read_text(), path.name)


def cells(library: Group) -> dict[str, Group]:
    found = {}
    for cell in library.subgroups("cell"):
        if cell.name in found:
            raise LibertyError(f"{cell.where()}: cell {cell.name} given twice")
        found[cell.name] = cell
    return found


def pins(cell: Group) -> dict[str, Group]:
    """Pins of a cell in Liberty order; a group `pin (A, B)` gives both names."""
    found = {}
    for pin in cell.subgroups("pin"):
        if not pin.args:
            raise LibertyError(f"{pin.where()}: pin group without a name")
        for name in pin.args:
            if name in found:
                raise LibertyError(f"{pin.where()}: pin {name} given twice in {cell.name}")
            found[name] = pin
    return found


def direction(pin: Group) -> str:
    if "direction" not in pin.attributes:
        raise LibertyError(f"{pin.where()}: pin {pin.name} has no direction")
    return pin.attributes["direction"]


def function(pin: Group) -> str | None:
    return pin.attributes.get("function")


def timings(pin: Group) -> list[Timing]:
    """Timing groups of a pin; a related_pin naming several pins gives one Timing each."""
    found = []
    for group in pin.subgroups("timing"):
        related = group.attributes.get("related_pin", "").split()
        if not related:
            raise LibertyError(f"{group.where()}: timing group of pin {pin.name} has no related_pin")
        for name in related:
            found.append(Timing(name, group.attributes.get("timing_sense"),
                                group.attributes.get("timing_type"),
                                group.attributes.get("when"), group))
    return found


def _numbers(group: Group, attribute: str, text: str) -> list[float]:
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{group.where()}: {group.kind} {attribute} holds a word "
                           f"that is not a number: {text!r}") from None


def _index(group: Group, name: str) -> list[float]:
    given = group.complex_attributes.get(name, [])
    if len(given) > 1:
        raise LibertyError(f"{group.where()}: {group.kind} has {name} twice")
    if not given:
        return []
    return _numbers(group, name, ",".join(given[0]))


def table(group: Group) -> Table:
    """Indices and values of a table group, as written in the group itself (the template
    is not read, so a table that leaves its indices to its template is refused)."""
    index_1 = _index(group, "index_1")
    index_2 = _index(group, "index_2")
    given = group.complex_attributes.get("values", [])
    if len(given) != 1:
        raise LibertyError(f"{group.where()}: {group.kind} needs one values attribute, has {len(given)}")
    rows = [_numbers(group, "values", row) for row in given[0]]
    if index_2 and not index_1:
        raise LibertyError(f"{group.where()}: {group.kind} has index_2 but no index_1")

    if not index_1:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{group.where()}: {group.kind} has no index_1 but more than one value")
    elif not index_2:
        if len(rows) != 1 or len(rows[0]) != len(index_1):
            raise LibertyError(f"{group.where()}: {group.kind} values are {len(rows)} rows of "
                               f"{[len(r) for r in rows]} entries; index_1 needs one row of {len(index_1)}")
    else:
        if len(rows) != len(index_1):
            raise LibertyError(f"{group.where()}: {group.kind} values have {len(rows)} rows, "
                               f"index_1 has {len(index_1)} entries")
        for number, row in enumerate(rows):
            if len(row) != len(index_2):
                raise LibertyError(f"{group.where()}: {group.kind} values row {number} has "
                                   f"{len(row)} entries, index_2 has {len(index_2)}")
    return Table(index_1, index_2, rows)
