from __future__ import annotations

from pathlib import Path

from . import constraint
from .bench import DELAY_TABLES, KIT_GRID, ArcResult, CellView, Grid, PinEnergy, StaticResult, middle
from .logic import when
from .spice import CharError, Corner

# the side state that was slowest at the middle point of each delay and slew table, which
# `make libcheck` re-runs: a clean clone has no fragments to read it from
SLOWEST = {table: f"alder_slowest_{table}" for table in DELAY_TABLES}

MAX_TRANSITION = 2.5074


def templates(grid: Grid) -> tuple[str, str, str]:
    """Table template names: the kit's own for its grid, else named by the grid's size."""
    n, m = len(grid.slews_ns), len(grid.loads_pf)
    suffix = "ds1" if grid == KIT_GRID else ""
    return (f"TIMING_DELAY_{n}x{m}{suffix}", f"POWER_{n}x{m}{suffix}", f"passive_POWER_{n}x1{suffix}")


def _num(x: float) -> str:
    return f"{x:.6g}"


def _index(values) -> str:
    return '"' + ", ".join(_num(v) for v in values) + '"'


def _table(kind: str, template: str, grid: Grid, rows, indent: str) -> list[str]:
    flat = [v for r in rows for v in r] if isinstance(rows[0], list) else rows
    if None in flat:
        raise CharError(f"{kind}: the table has points that were not run")
    out = [f"{indent}{kind} ({template}) {{",
           f"{indent}  index_1 ({_index(grid.slews_ns)});"]
    if isinstance(rows[0], list):
        out.append(f"{indent}  index_2 ({_index(grid.loads_pf)});")
        body = [_index(r) for r in rows]
    else:
        body = [_index(rows)]
    out.append(f"{indent}  values ( \\")
    for k, line in enumerate(body):
        out.append(f"{indent}    {line}{', ' if k < len(body) - 1 else ' '}\\")
    out.append(f"{indent}  );")
    out.append(f"{indent}}}")
    return out


def cell_group(cell: CellView, grid: Grid, static: StaticResult,
               arcs: list[ArcResult], pin_energy: list[PinEnergy],
               constraints: constraint.ConstraintResult | None = None) -> str:
    delay_template, power_template, passive_template = templates(grid)
    out = [f"  cell ({cell.name}) {{", f"    area : {_num(cell.area_um2)};"]
    leak = [v for _, v in static.leakage_pw]
    out.append(f"    cell_leakage_power : {_num(sum(leak) / len(leak))};")
    for state, value in static.leakage_pw:
        out += ["    leakage_power () {", f"      value : {_num(value)};",
                f'      when : "{when(state)}";', "    }"]
    for name, f in cell.outputs.items():
        out += [f"    pin ({name}) {{", '      direction : "output";',
                f'      function : "{f.text}";', f"      max_capacitance : {_num(grid.loads_pf[-1])};"]
        for a in (a for a in arcs if a.output == name):
            out += ["      timing () {", f'        related_pin : "{a.pin}";',
                    f"        timing_sense : {a.sense};", "        timing_type : combinational;"]
            for kind, attribute in SLOWEST.items():
                out.append(f'        {attribute} : "{a.slowest(kind, middle(grid))}";')
            for kind in SLOWEST:
                out += _table(kind, delay_template, grid, a.tables[kind], "        ")
            out.append("      }")
        for a in (a for a in arcs if a.output == name):
            out += ["      internal_power () {", f'        related_pin : "{a.pin}";']
            out += _table("rise_power", power_template, grid, a.tables["rise_power"], "        ")
            out += _table("fall_power", power_template, grid, a.tables["fall_power"], "        ")
            out.append("      }")
        out.append("    }")
    energies = {e.pin: e for e in pin_energy}
    for pin in cell.inputs:
        rise, fall = static.rise_cap_pf[pin], static.fall_cap_pf[pin]
        out += [f"    pin ({pin}) {{", '      direction : "input";',
                f"      max_transition : {_num(MAX_TRANSITION)};",
                f"      capacitance : {_num((rise + fall) / 2)};",
                f"      rise_capacitance : {_num(rise)};",
                f"      fall_capacitance : {_num(fall)};"]
        if constraints is not None and pin == constraint.PIN:
            out += constraint.groups(constraints)
        if pin in energies:
            out.append("      internal_power () {")
            out += _table("rise_power", passive_template, grid, energies[pin].rise, "        ")
            out += _table("fall_power", passive_template, grid, energies[pin].fall, "        ")
            out.append("      }")
        out.append("    }")
    out.append("  }")
    return "\n".join(out) + "\n"


def header(library: str, corner: Corner, grid: Grid, note: str) -> str:
    delay_template, power_template, passive_template = templates(grid)
    lines = [
        f"/* {note} */",
        f"library ({library}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {_num(MAX_TRANSITION)};",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {_num(corner.temp)};",
        f"  nom_voltage : {_num(corner.vdd)};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {_num(corner.temp)};",
        f"    voltage : {_num(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        *[f"  define ({attribute}, timing, string);" for attribute in SLOWEST.values()],
        f"  lu_table_template ({delay_template}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(grid.slews_ns)});",
        f"    index_2 ({_index(grid.loads_pf)});",
        "  }",
        *constraint.template(),
        f"  power_lut_template ({power_template}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(grid.slews_ns)});",
        f"    index_2 ({_index(grid.loads_pf)});",
        "  }",
        f"  power_lut_template ({passive_template}) {{",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({_index(grid.slews_ns)});",
        "  }",
    ]
    return "\n".join(lines) + "\n"


def merge(path: Path, library: str, corner: Corner, grid: Grid, fragments: list[Path], note: str) -> None:
    text = header(library, corner, grid, note)
    for fragment in fragments:
        text += fragment.read_text()
    text += "}\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
