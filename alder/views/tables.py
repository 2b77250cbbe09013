from __future__ import annotations

from bisect import bisect_left

from .. import liberty
from ..liberty import Group, LibertyError

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "voltage_unit": "1V"}


class DatasheetError(ValueError):
    """A figure that a datasheet needs cannot be had; the message names the cell, group or file."""


def check_units(library: Group) -> None:
    """Refuses a library whose units are not the kit's: the writer reads ns, pF, pW and V."""
    for name, unit in UNITS.items():
        given = library.attributes.get(name, "").replace(" ", "")
        if given != unit:
            raise DatasheetError(f"{library.where}: {name} is {given or 'not given'}, the writer reads {unit}")
    loads = library.complex("capacitive_load_unit")
    if len(loads) != 1 or [liberty.text(v).lower() for v in loads[0]] not in (["1", "pf"], ["1.0", "pf"]):
        raise DatasheetError(f"{library.where}: capacitive_load_unit is not 1 pF")


def voltage(library: Group) -> float:
    try:
        return float(library.attributes["nom_voltage"])
    except (KeyError, ValueError):
        raise DatasheetError(f"{library.where}: no nom_voltage") from None


def templates(library: Group) -> dict[str, tuple[str, str]]:
    """variable_1 and variable_2 of every table template of the library, by name."""
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.subgroups(kind):
            found[group.name] = (group.attributes.get("variable_1", ""), group.attributes.get("variable_2", ""))
    return found


def _span(index: list[float], value: float) -> tuple[int, float] | None:
    """The entry below `value` and the share of the step to the next one; None off the index."""
    if not index or value < index[0] - 1e-12 or value > index[-1] + 1e-12:
        return None
    if len(index) == 1:
        return 0, 0.0
    k = min(max(bisect_left(index, value) - 1, 0), len(index) - 2)
    return k, (value - index[k]) / (index[k + 1] - index[k])


def lookup(group: Group, templates: dict[str, tuple[str, str]], slew: float, load: float) -> float:
    """A table of input slew by load at one point, bilinear between its entries as OpenSTA
    reads it; a point off the table is refused, not extrapolated."""
    variables = templates.get(group.name)
    if variables is None:
        raise DatasheetError(f"{group.where}: template {group.name or '(none)'} is not in the library")
    if variables[0] not in SLEW_VARIABLES or variables[1] != LOAD_VARIABLE:
        raise DatasheetError(f"{group.where}: indexed by {variables[0]} and {variables[1]}, "
                             f"the writer reads input slew by load")
    try:
        table = liberty.table(group)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    rows = _span(table.index_1, slew)
    columns = _span(table.index_2, load)
    if rows is None or columns is None:
        raise DatasheetError(f"{group.where}: slew {slew:g} ns and load {load:g} pF lie off the table")
    (i, u), (j, v) = rows, columns
    values = table.values

    def at(a, b):
        return values[min(a, len(values) - 1)][min(b, len(values[0]) - 1)]

    return ((1 - u) * (1 - v) * at(i, j) + u * (1 - v) * at(i + 1, j)
            + (1 - u) * v * at(i, j + 1) + u * v * at(i + 1, j + 1))


def greatest(groups: list[Group], kind: str, templates: dict[str, tuple[str, str]],
             slew: float, load: float, what: str) -> float:
    """The greatest of the `kind` tables of several groups (timing or internal_power groups of
    one arc, in different states) at one point; each group must hold exactly one."""
    if not groups:
        raise DatasheetError(f"{what}: no group")
    values = []
    for group in groups:
        tables = group.subgroups(kind)
        if len(tables) != 1:
            raise DatasheetError(f"{group.where}: has {len(tables)} {kind} tables, needs one")
        values.append(lookup(tables[0], templates, slew, load))
    return max(values)


def timing_groups(pin: Group, related: str) -> list[Group]:
    """The combinational timing groups of an output pin from one input."""
    return [t.group for t in liberty.timings(pin)
            if t.related_pin == related and t.timing_type in (None, "combinational")]


def power_groups(pin: Group, related: str) -> list[Group]:
    return [group for group in pin.subgroups("internal_power")
            if related in group.attributes.get("related_pin", "").split()]
