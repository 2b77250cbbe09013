"""Liberty read with liberty-parser, with errors that name the file and the group."""

from __future__ import annotations

import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from liberty import parser, types
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken


class LibertyError(ValueError):
    pass


def text(value) -> str:
    """An attribute's or argument's value as written; a string without its quotes, its
    escaped quotes and the backslashes that continue it on the next line."""
    if isinstance(value, (types.EscapedString, types.ArithExpression)):
        return re.sub(r"\\[ \t\r]*\n", "", value.value).replace('\\"', '"')
    return str(value)


def _label(group: types.Group) -> str:
    """How a group is named in errors: `pin Y`, `timing from A`."""
    label = group.group_name
    if group.args:
        label += " " + ",".join(text(arg) for arg in group.args)
    related = group.get_attributes("related_pin")
    if related:
        label += f" from {text(related[0])}"
    return label


@dataclass
class Group:
    """A group that liberty-parser read, with the file it came from and the groups around
    it inside the library (`cell X, pin Y`), which errors name."""

    group: types.Group
    source: str
    path: str = ""

    @property
    def where(self) -> str:
        return f"{self.source}: {self.path}" if self.path else self.source

    @property
    def kind(self) -> str:
        return self.group.group_name

    @property
    def args(self) -> list[str]:
        return [text(arg) for arg in self.group.args]

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    @cached_property
    def attributes(self) -> dict[str, str]:
        """The simple attributes, each as text; one given twice is refused."""
        found = {}
        for attribute in self.group.attributes:
            if isinstance(attribute.value, list):
                continue
            if attribute.name in found:
                raise LibertyError(f"{self.where}: {attribute.name} given twice")
            found[attribute.name] = text(attribute.value)
        return found

    def complex(self, name: str) -> list[list]:
        """The arguments of each complex attribute `name (...)` of the group."""
        return [a.value for a in self.group.attributes if a.name == name and isinstance(a.value, list)]

    def _inside(self, group: types.Group) -> Group:
        return Group(group, self.source, f"{self.path}, {_label(group)}" if self.path else _label(group))

    def subgroups(self, kind: str) -> list[Group]:
        return [self._inside(group) for group in self.group.get_groups(kind)]

    def walk(self):
        yield self
        for group in self.group.groups:
            yield from self._inside(group).walk()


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


def _why(error: parser.ExceptionWithLineNum) -> tuple[int | None, str]:
    """The line where liberty-parser stopped (None at the end of the file), and why."""
    cause = error.e
    if isinstance(cause, UnexpectedEndOfFile) or (isinstance(cause, UnexpectedToken) and not cause.actual):
        return None, ("the file ends too early: a '{' or a '\"' is not closed, a '}' closes no group, "
                      "or there is no library group")
    if isinstance(cause, UnexpectedToken):
        expected = cause.expected if isinstance(cause.expected, str) else repr("".join(cause.expected))
        return error.line_num + 1, f"expected {expected}, found {''.join(cause.actual)!r}"
    return error.line_num + 1, f"{type(cause).__name__} {cause}"


def parse_liberty(content: str, source: str) -> Group:
    """The library group of a Liberty text; `source` names it in errors."""
    try:
        library = parser.parse_liberty(content)
    except parser.ExceptionWithLineNum as error:
        line, why = _why(error)
        raise LibertyError(f"{source}: {why}" if line is None else f"{source}:{line}: {why}") from None
    except parser.LibertyParserError as error:
        raise LibertyError(f"{source}: {error}") from None
    if library.group_name != "library":
        raise LibertyError(f"{source}: holds a {library.group_name} group, not a library")
    return Group(library, source)


def read_liberty(path: Path | str) -> Group:
    path = Path(path)
    try:
        content = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot be read: {error.strerror}") from None
    return parse_liberty(content, path.name)


def cells(library: Group) -> dict[str, Group]:
    found = {}
    for cell in library.subgroups("cell"):
        if cell.name in found:
            raise LibertyError(f"{cell.where}: given twice")
        found[cell.name] = cell
    return found


def pins(cell: Group) -> dict[str, Group]:
    """Pins of a cell in Liberty order; a group `pin (A, B)` gives both names."""
    found = {}
    for pin in cell.subgroups("pin"):
        if not pin.args:
            raise LibertyError(f"{pin.where}: pin group without a name")
        for name in pin.args:
            if name in found:
                raise LibertyError(f"{pin.where}: pin {name} given twice")
            found[name] = pin
    return found


def direction(pin: Group) -> str:
    if "direction" not in pin.attributes:
        raise LibertyError(f"{pin.where}: no direction")
    return pin.attributes["direction"]


def function(pin: Group) -> str | None:
    return pin.attributes.get("function")


def timings(pin: Group) -> list[Timing]:
    """Timing groups of a pin; a related_pin naming several pins gives one Timing each."""
    found = []
    for group in pin.subgroups("timing"):
        related = group.attributes.get("related_pin", "").split()
        if not related:
            raise LibertyError(f"{group.where}: no related_pin")
        for name in related:
            found.append(Timing(name, group.attributes.get("timing_sense"),
                                group.attributes.get("timing_type"),
                                group.attributes.get("when"), group))
    return found


def numbers(group: Group, attribute: str, values: list) -> list[float]:
    """The numbers of one or more arguments of a complex attribute: `"0.1, 0.2", 0.3`."""
    words = ", ".join(text(value) for value in values)
    try:
        return [float(word) for word in words.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{group.where}: {attribute} holds a word that is not a number: "
                           f"{words!r}") from None


def _index(group: Group, name: str) -> list[float]:
    given = group.complex(name)
    if len(given) > 1:
        raise LibertyError(f"{group.where}: {name} given twice")
    return numbers(group, name, given[0]) if given else []


def table(group: Group) -> Table:
    """Indices and values of a table group, as written in the group itself (the template
    is not read, so a table that leaves its indices to its template is refused)."""
    index_1 = _index(group, "index_1")
    index_2 = _index(group, "index_2")
    given = group.complex("values")
    if len(given) != 1:
        raise LibertyError(f"{group.where}: needs one values attribute, has {len(given)}")
    rows = [numbers(group, "values", [row]) for row in given[0]]
    if index_2 and not index_1:
        raise LibertyError(f"{group.where}: has index_2 but no index_1")

    if not index_1:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{group.where}: has no index_1 but more than one value")
    elif not index_2:
        if len(rows) != 1 or len(rows[0]) != len(index_1):
            raise LibertyError(f"{group.where}: values are {len(rows)} rows of {[len(r) for r in rows]} "
                               f"entries; index_1 needs one row of {len(index_1)}")
    else:
        if len(rows) != len(index_1):
            raise LibertyError(f"{group.where}: values have {len(rows)} rows, index_1 has {len(index_1)} entries")
        for number, row in enumerate(rows):
            if len(row) != len(index_2):
                raise LibertyError(f"{group.where}: values row {number} has {len(row)} entries, "
                                   f"index_2 has {len(index_2)}")
    return Table(index_1, index_2, rows)
