from __future__ import annotations

import itertools
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from .. import liberty, sta
from ..function import Expr, LogicError
from ..liberty import Group
from .tables import DatasheetError, greatest, power_groups, templates, voltage

SLEW_NS = 0.0966
LOAD_PF = 0.0234
OUTPUT = "OUT"
EDGES = ("rise", "fall")
_SIGN = {"^": "rise", "v": "fall"}
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict[str, str]
    # a cell that a whole word shares (the kit's inverter for !GC): on its paths, but not
    # in the area or leakage of a bit
    shared: bool = False


@dataclass(frozen=True)
class Kit:
    """Kit cells in series, as a netlist whose ports carry the names of the alder cell's pins;
    the output is OUT."""
    instances: tuple[Instance, ...]
    gated: str = "GC"

    @property
    def name(self) -> str:
        return " + ".join(i.cell for i in self.instances if not i.shared)

    @property
    def cells(self) -> list[str]:
        return list(dict.fromkeys(i.cell for i in self.instances))


@dataclass(frozen=True)
class Hop:
    instance: str
    cell: str
    input: str
    slew: float
    output: str
    load: float
    edge: str


@dataclass(frozen=True)
class TimedPath:
    delay: float
    transition: float
    hops: tuple[Hop, ...]

    def describe(self) -> str:
        return ", ".join(f"{h.cell} {h.input} → {h.output}" for h in self.hops)


@dataclass
class KitFigures:
    """The kit's cells in series at one corner: OpenSTA's path from each port to OUT for
    either edge of OUT, each path's energy, and the leakage of a bit by state."""
    paths: dict[tuple[str, str], TimedPath] = field(default_factory=dict)
    energy: dict[tuple[str, str], float] = field(default_factory=dict)
    leakage: dict[bool, float] = field(default_factory=dict)


def kit_cells(kit: Kit, library: Group) -> dict[str, Group]:
    """The kit cells of `kit` from the kit's Liberty; one missing stops the writer naming it."""
    found = liberty.cells(library)
    for cell in kit.cells:
        if cell not in found:
            raise DatasheetError(f"{cell} is not a cell of {library.source}")
    return {cell: found[cell] for cell in kit.cells}


def _directions(kit: Kit, cells: dict[str, Group]) -> dict[str, dict[str, str]]:
    out = {}
    for instance in kit.instances:
        pins = liberty.pins(cells[instance.cell])
        for pin in instance.pins:
            if pin not in pins:
                raise DatasheetError(f"{instance.name}: {instance.cell} has no pin {pin} in "
                                     f"{cells[instance.cell].source}")
        out[instance.name] = {pin: liberty.direction(pins[pin]) for pin in instance.pins}
    return out


def ports(kit: Kit, cells: dict[str, Group]) -> list[str]:
    """The kit netlist's inputs: the nets that no instance drives, in order of use."""
    directions = _directions(kit, cells)
    driven = {net for i in kit.instances for pin, net in i.pins.items() if directions[i.name][pin] == "output"}
    if OUTPUT not in driven:
        raise DatasheetError(f"{kit.name}: no instance drives {OUTPUT}")
    return list(dict.fromkeys(net for i in kit.instances for net in i.pins.values() if net not in driven))


def verilog(kit: Kit, cells: dict[str, Group]) -> str:
    inputs = ports(kit, cells)
    nets = sorted({net for i in kit.instances for net in i.pins.values()} - set(inputs) - {OUTPUT})
    lines = [f"module pair ({', '.join(inputs + [OUTPUT])});",
             f"  input {', '.join(inputs)};",
             f"  output {OUTPUT};"]
    if nets:
        lines.append(f"  wire {', '.join(nets)};")
    for i in kit.instances:
        lines.append(f"  {i.cell} {i.name} ({', '.join(f'.{pin}({net})' for pin, net in i.pins.items())});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def script(library: Path, netlist: Path, inputs: list[str]) -> str:
    lines = ["set_cmd_units -time ns -capacitance pF",
             f"read_liberty {{{library}}}",
             f"read_verilog {{{netlist}}}",
             "link_design pair",
             f"set_input_transition {SLEW_NS} [all_inputs]",
             f"set_load {LOAD_PF} [get_ports {OUTPUT}]"]
    for port in inputs:
        for edge in EDGES:
            lines += [f'puts "path {port} {edge}"',
                      f"report_checks -from [get_ports {port}] -{edge}_to [get_ports {OUTPUT}] "
                      f"-unconstrained -fields {{slew cap input_pins}} -digits 6"]
    lines.append('puts "end of paths"')
    return "\n".join(lines) + "\n"


def run_sta(kit: Kit, cells: dict[str, Group], library: Path, folder: Path) -> str:
    """OpenSTA on the kit's netlist in `folder`; its report."""
    if shutil.which("sta") is None:
        raise DatasheetError("OpenSTA (sta) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "pair.v"
    netlist.write_text(verilog(kit, cells))
    (folder / "pair.tcl").write_text(script(library.resolve(), netlist.resolve(), ports(kit, cells)))
    return sta.run(folder, "pair.tcl", kit.name, DatasheetError)


def _sections(text: str) -> dict[tuple[str, str], list[str]]:
    found, twice, ended = sta.sections(text, "path", "end of paths")
    keyed = {tuple(key.split(" ", 1)): lines for key, lines in found.items()}
    if twice:
        port, edge = twice[0].split(" ", 1)
        raise DatasheetError(f"{port} to {OUTPUT} {edge}: OpenSTA report printed twice")
    if keyed and not ended:
        port, edge = list(keyed)[-1]
        raise DatasheetError(f"{port} to {OUTPUT} {edge}: OpenSTA report ends inside this path")
    return keyed


def _path(port: str, edge: str, lines: list[str], kit: Kit, directions: dict[str, dict[str, str]]) -> TimedPath:
    what = f"{port} to {OUTPUT} {edge}"
    why = sta.not_one_path(lines, port, OUTPUT)
    if why:
        raise DatasheetError(f"{what}: OpenSTA {why}")
    cells = {i.name: i.cell for i in kit.instances}
    hops, pending, transition, arrival = [], None, None, None
    for line in lines:
        words = line.split()
        if line.strip().endswith("data arrival time"):
            if arrival is not None:
                raise DatasheetError(f"{what}: two data arrival times in the OpenSTA report")
            arrival = float(words[0])
            continue
        if len(words) < 6 or words[-3] not in _SIGN or not re.fullmatch(r"\(\S+\)", words[-1]):
            continue
        numbers = words[:-3]
        if not all(re.fullmatch(_NUMBER, n) for n in numbers) or len(numbers) not in (3, 4):
            continue
        sign, pin, owner = words[-3], words[-2], words[-1][1:-1]
        if owner == "out" and pin == OUTPUT:
            transition = float(numbers[-3])
            continue
        if "/" not in pin:
            continue
        instance, name = pin.split("/", 1)
        if cells.get(instance) != owner or name not in directions.get(instance, {}):
            raise DatasheetError(f"{what}: OpenSTA path passes {pin} ({owner}), not a pin of the netlist")
        if directions[instance][name] == "input":
            pending = (instance, name, float(numbers[-3]))
            continue
        if len(numbers) != 4 or pending is None or pending[0] != instance:
            raise DatasheetError(f"{what}: OpenSTA path reaches {pin} without its input or load")
        hops.append(Hop(instance, owner, pending[1], pending[2], name, float(numbers[0]), _SIGN[sign]))
        pending = None
    if not hops or hops[-1].edge != edge:
        raise DatasheetError(f"{what}: OpenSTA path does not end on {OUTPUT} {edge}")
    if transition is None or arrival is None:
        raise DatasheetError(f"{what}: OpenSTA report lacks {OUTPUT}'s slew or the arrival time")
    if not arrival > 0:
        raise DatasheetError(f"{what}: OpenSTA arrival {arrival} ns is not positive")
    return TimedPath(arrival, transition, tuple(hops))


def parse_sta(text: str, kit: Kit, cells: dict[str, Group]) -> dict[tuple[str, str], TimedPath]:
    """OpenSTA's path for every port of the kit netlist and edge of OUT."""
    sections = _sections(text)
    directions = _directions(kit, cells)
    found = {}
    for port in ports(kit, cells):
        for edge in EDGES:
            if (port, edge) not in sections:
                raise DatasheetError(f"{port} to {OUTPUT} {edge}: no OpenSTA report")
            found[port, edge] = _path(port, edge, sections[port, edge], kit, directions)
    return found


def path_energy(path: TimedPath, library: Group, cells: dict[str, Group]) -> float:
    """Internal energy in pJ of the cells along a path, each at its own input slew and load
    (the greatest of the cell's states), and C·V² of every net between them that rises; the
    last cell's load is left out, as a cell's own energy leaves it out."""
    kinds = {"rise": "rise_power", "fall": "fall_power"}
    found = templates(library)
    energy = 0.0
    for number, hop in enumerate(path.hops):
        pin = liberty.pins(cells[hop.cell])[hop.output]
        groups = power_groups(pin, hop.input)
        energy += greatest(groups, kinds[hop.edge], found, hop.slew, hop.load,
                           f"{hop.cell}, pin {hop.output}, internal_power from {hop.input}")
        if number < len(path.hops) - 1 and hop.edge == "rise":
            energy += hop.load * voltage(library) ** 2
    return energy


def _leakage(cell: Group, values: dict[str, bool]) -> float:
    matches = []
    for group in cell.subgroups("leakage_power"):
        condition = group.attributes.get("when")
        if condition is None:
            continue
        try:
            if Expr(condition)(values):
                matches.append(group)
        except LogicError as error:
            raise DatasheetError(f"{group.where}: {error}") from None
    if len(matches) != 1:
        state = "&".join(("" if v else "!") + p for p, v in values.items())
        raise DatasheetError(f"{cell.where}: {len(matches)} leakage_power groups hold in {state}, needs one")
    try:
        return float(matches[0].attributes["value"])
    except (KeyError, ValueError):
        raise DatasheetError(f"{matches[0].where}: no value") from None


def leakage(kit: Kit, cells: dict[str, Group]) -> dict[bool, float]:
    """Leakage in pW of one bit's cells (not the shared ones), the mean over every state of the
    netlist's inputs, apart for the gated state (True) and the active one (False)."""
    inputs = ports(kit, cells)
    directions = _directions(kit, cells)
    gated = Expr(kit.gated)
    sums: dict[bool, list[float]] = {True: [], False: []}
    for levels in itertools.product((False, True), repeat=len(inputs)):
        nets = dict(zip(inputs, levels))
        total = 0.0
        for instance in kit.instances:
            cell = cells[instance.cell]
            pins = liberty.pins(cell)
            values = {}
            for pin, net in instance.pins.items():
                if directions[instance.name][pin] == "input":
                    if net not in nets:
                        raise DatasheetError(f"{instance.name}: its input {net} is driven by a later instance")
                    values[pin] = nets[net]
            for pin, net in instance.pins.items():
                if directions[instance.name][pin] == "output":
                    function = liberty.function(pins[pin])
                    if function is None:
                        raise DatasheetError(f"{pins[pin].where}: no function")
                    nets[net] = values[pin] = Expr(function)(values)
            if not instance.shared:
                total += _leakage(cell, values)
        sums[gated(nets)].append(total)
    return {state: sum(values) / len(values) for state, values in sums.items()}


def figures(kit: Kit, library: Group, path: Path, folder: Path) -> KitFigures:
    """`library` is the kit's Liberty as read from `path`, which OpenSTA reads again."""
    cells = kit_cells(kit, library)
    paths = parse_sta(run_sta(kit, cells, path, folder), kit, cells)
    return KitFigures(paths, {key: path_energy(path, library, cells) for key, path in paths.items()},
                      leakage(kit, cells))
