"""A Liberty function or `when` expression, parsed into a tree and evaluated."""

from __future__ import annotations

import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(\d+)|(\S))")


class LogicError(ValueError):
    pass


def _tokens(text: str) -> list[str]:
    tokens = []
    for match in _TOKEN.finditer(text):
        name, constant, operator = match.groups()
        token = name or constant or operator
        if token is None:
            continue
        if constant is not None and constant not in ("0", "1"):
            raise LogicError(f"{text!r}: constant {constant} is neither 0 nor 1")
        if operator is not None and operator not in "!&*|+^()'":
            raise LogicError(f"{text!r}: unknown token {operator!r}")
        tokens.append(token)
    return tokens


class Expr:
    """A boolean expression in Liberty's syntax (! ' & * | + ^); an AND must be written."""

    def __init__(self, text: str):
        self.text = text
        self._tokens = _tokens(text)
        if not self._tokens:
            raise LogicError("empty expression")
        self._position = 0
        self.tree = self._or()
        if self._position != len(self._tokens):
            raise LogicError(f"{text!r}: unexpected {self._tokens[self._position]!r}")

    def _peek(self) -> str | None:
        return self._tokens[self._position] if self._position < len(self._tokens) else None

    def _take(self) -> str:
        token = self._peek()
        if token is None:
            raise LogicError(f"{self.text!r}: ends too soon")
        self._position += 1
        return token

    # Liberty's precedence: inversion, then ^, then AND, then OR
    def _or(self):
        node = self._and()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("|", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while self._peek() in ("&", "*"):
            self._take()
            node = ("&", node, self._xor())
        return node

    def _xor(self):
        node = self._not()
        while self._peek() == "^":
            self._take()
            node = ("^", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("!", self._not())
        node = self._atom()
        while self._peek() == "'":
            self._take()
            node = ("!", node)
        return node

    def _atom(self):
        token = self._take()
        if token == "(":
            node = self._or()
            if self._peek() != ")":
                raise LogicError(f"{self.text!r}: '(' is not closed")
            self._take()
            return node
        if token in ("0", "1"):
            return ("const", token == "1")
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            return ("pin", token)
        raise LogicError(f"{self.text!r}: unexpected {token!r}")

    @property
    def pins(self) -> set[str]:
        found = set()

        def walk(node):
            if node[0] == "pin":
                found.add(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)

        walk(self.tree)
        return found

    def __call__(self, values: dict[str, bool]) -> bool:
        def evaluate(node):
            kind = node[0]
            if kind == "pin":
                if node[1] not in values:
                    raise LogicError(f"{self.text!r}: no value for {node[1]}")
                return bool(values[node[1]])
            if kind == "const":
                return node[1]
            if kind == "!":
                return not evaluate(node[1])
            left, right = evaluate(node[1]), evaluate(node[2])
            return {"&": left and right, "|": left or right, "^": left != right}[kind]

        return evaluate(self.tree)
