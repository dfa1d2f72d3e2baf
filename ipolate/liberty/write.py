import math
import numbers
from pathlib import Path

from ipolate.liberty.read import Group, LibertyError, Quoted, header_from_group
from ipolate.model import CellModel, InputPin, OutputPin, Table, TimingGroup

TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")

_HEADER_ATTRIBUTES = {
    "technology", "delay_model",
    "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process", "nom_temperature", "nom_voltage",
    "default_operating_conditions", "in_place_swap_mode", "voltage_map", "library_features",
}


def _header_attribute(name: str, value) -> bool:
    if name in _HEADER_ATTRIBUTES:
        return True
    # The wire load groups are left out, so their defaults go with them.
    return name.startswith("default_") and not name.startswith("default_wire_load") and isinstance(value, str)


def _number(value: float) -> str:
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value} into Liberty")
    text = f"{value:.10g}"
    return "0" if text == "-0" else text


def _numbers(values: list[float]) -> Quoted:
    return Quoted(", ".join(_number(value) for value in values))


def _limit(value, name: str, where: str) -> str:
    if value is None:
        raise ValueError(f"{where}: {name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{where}: {name} {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{where}: {name} is {value}, not finite")
    if value <= 0.0:
        raise ValueError(f"{where}: {name} is {value}, not positive")
    return _number(float(value))


def _template_name(table: Table) -> str:
    return f"ipolate_del_{len(table.index_1)}x{len(table.index_2)}"


def _check_table(table: Table, where: str):
    for name, axis in (("index_1", table.index_1), ("index_2", table.index_2)):
        if not axis:
            raise ValueError(f"{where}: {name} is empty")
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise ValueError(f"{where}: {name} is not increasing")
    if len(table.values) != len(table.index_1) or any(len(row) != len(table.index_2) for row in table.values):
        raise ValueError(
            f"{where}: values do not fit an index of {len(table.index_1)} by {len(table.index_2)}")


# CELL

def _table_group(kind: str, table: Table) -> Group:
    return Group(kind, [Quoted(_template_name(table))], [
        ("index_1", [_numbers(table.index_1)]),
        ("index_2", [_numbers(table.index_2)]),
        ("values", [_numbers(row) for row in table.values]),
    ])


def _timing_group(cell: str, pin: str, timing: TimingGroup) -> Group:
    where = f"{cell} {timing.related_pin} to {pin}"
    if timing.timing_sense not in TIMING_SENSES:
        raise ValueError(f"{where}: timing sense {timing.timing_sense!r} is not one of {', '.join(TIMING_SENSES)}")
    attributes = [
        ("related_pin", Quoted(timing.related_pin)),
        ("timing_sense", Quoted(timing.timing_sense)),
        ("timing_type", Quoted("combinational")),
    ]
    if timing.when:
        attributes.append(("when", Quoted(timing.when)))
        attributes.append(("sdf_cond", Quoted(timing.when)))

    groups = []
    for kind in TABLE_ORDER:
        table = timing.tables.get(kind)
        if table is None:
            raise ValueError(f"{where}: no {kind} table")
        _check_table(table, f"{where} {kind}")
        groups.append(_table_group(kind, table))
    return Group("timing", [], attributes, groups)


def _kit_pin(kit_cell: Group, name: str) -> Group:
    for pin in kit_cell.groups_of("pin"):
        if name in pin.args:
            return pin
    raise LibertyError(f"{kit_cell.where()}: kit cell {kit_cell.title()} has no pin {name}")


def _copied(kit_group: Group, names: tuple[str, ...]) -> list[tuple[str, object]]:
    return [(name, value) for name, value in kit_group.attributes if name in names]


def _input_pin(kit_cell: Group, cell: str, pin: InputPin) -> Group:
    kit_pin = _kit_pin(kit_cell, pin.name)
    attributes = [
        ("direction", Quoted("input")),
        ("capacitance", _number(pin.capacitance)),
        ("rise_capacitance", _number(pin.rise_capacitance)),
        ("fall_capacitance", _number(pin.fall_capacitance)),
        ("max_transition", _limit(pin.max_transition, "max_transition", f"{cell} pin {pin.name}")),
    ]
    attributes += _copied(kit_pin, ("related_ground_pin", "related_power_pin"))
    return Group("pin", [Quoted(pin.name)], attributes)


def _output_pin(kit_cell: Group, cell: str, pin: OutputPin) -> Group:
    kit_pin = _kit_pin(kit_cell, pin.name)
    where = f"{cell} pin {pin.name}"
    attributes = [
        ("direction", Quoted("output")),
        ("function", Quoted(pin.function)),
        ("max_capacitance", _limit(pin.max_capacitance, "max_capacitance", where)),
        ("max_transition", _limit(pin.max_transition, "max_transition", where)),
    ]
    attributes += _copied(kit_pin, ("power_down_function", "related_ground_pin", "related_power_pin"))
    timing = [_timing_group(cell, pin.name, group) for group in pin.timing]
    return Group("pin", [Quoted(pin.name)], attributes, timing)


def _cell_group(cell: CellModel, kit_cell: Group) -> Group:
    attributes = [("area", _number(cell.area))]
    if cell.footprint:
        attributes.append(("cell_footprint", Quoted(cell.footprint)))
    attributes += _copied(kit_cell, ("driver_waveform_fall", "driver_waveform_rise"))

    groups = list(kit_cell.groups_of("pg_pin"))
    groups += [_input_pin(kit_cell, cell.name, pin) for pin in cell.inputs]
    groups += [_output_pin(kit_cell, cell.name, pin) for pin in cell.outputs]
    return Group("cell", [Quoted(cell.name)], attributes, groups)


# LIBRARY

def _attribute_names(group: Group, found: set[tuple[str, str]]):
    for name, _ in group.attributes:
        found.add((group.kind, name))
    for child in group.groups:
        _attribute_names(child, found)


def _tables(cell: CellModel) -> list[Table]:
    return [table for pin in cell.outputs for timing in pin.timing for table in timing.tables.values()]


def _header_attributes(header_group: Group) -> list[tuple[str, object]]:
    return [(name, value) for name, value in header_group.attributes
            if name != "define" and _header_attribute(name, value)]


def _check_limits(cell: CellModel, default: float):
    """Every output's slew limit within the library default, and every input allowing at least that much, so
    that no load an output allows gives a slew that a receiving pin refuses."""
    for pin in cell.outputs:
        if pin.max_transition > default * (1 + 1e-9):
            raise ValueError(f"{cell.name} pin {pin.name}: max_transition {_number(pin.max_transition)} exceeds "
                             f"default_max_transition {_number(default)}")
    for pin in cell.inputs:
        if pin.max_transition < default * (1 - 1e-9):
            raise ValueError(f"{cell.name} pin {pin.name}: max_transition {_number(pin.max_transition)} is under "
                             f"default_max_transition {_number(default)}, which an output may drive")


def _check_shared_index(cell: CellModel):
    """One index for every group and table of an output and related pin.

    ABC's Liberty reader merges the groups of one related pin only where their indexes are equal, and skips a
    group whose index differs with no message."""
    for pin in cell.outputs:
        seen: dict[str, tuple[list[float], list[float]]] = {}
        for timing in pin.timing:
            for kind, table in timing.tables.items():
                index = (list(table.index_1), list(table.index_2))
                first = seen.setdefault(timing.related_pin, index)
                if index != first:
                    when = f" when {timing.when}" if timing.when else ""
                    raise ValueError(f"{cell.name} {timing.related_pin} to {pin.name}: {kind} of the "
                                     f"{timing.timing_sense} group{when} has an index of its own")


def library_group(header_group: Group, cell: CellModel, kit_cell_group: Group) -> Group:
    header = header_from_group(header_group)
    if not cell.outputs or not any(pin.timing for pin in cell.outputs):
        raise ValueError(f"{cell.name}: cell model has no timing group to write")
    cell_group = _cell_group(cell, kit_cell_group)
    _check_limits(cell, header_group.number("default_max_transition"))
    _check_shared_index(cell)

    attributes = _header_attributes(header_group)
    groups = [header_group.group("operating_conditions", header.default_operating_conditions)]
    for waveform in header_group.groups_of("normalized_driver_waveform"):
        if waveform.args:
            groups.append(header_group.group("lu_table_template", waveform.args[0]))
        groups.append(waveform)

    shapes = sorted({(len(table.index_1), len(table.index_2)) for table in _tables(cell)})
    for rows, columns in shapes:
        groups.append(Group("lu_table_template", [Quoted(f"ipolate_del_{rows}x{columns}")], [
            ("variable_1", Quoted("input_net_transition")),
            ("variable_2", Quoted("total_output_net_capacitance")),
            ("index_1", [_numbers(range(1, rows + 1))]),
            ("index_2", [_numbers(range(1, columns + 1))]),
        ]))
    groups.append(cell_group)

    name = f"ipolate_{cell.name}_{header.default_operating_conditions}"
    library = Group("library", [Quoted(name)], attributes, groups)

    # Defines go first, and only those whose attribute is written somewhere.
    used: set[tuple[str, str]] = set()
    _attribute_names(library, used)
    defines = [("define", args) for name, args in header_group.attributes
               if name == "define" and len(args) == 3 and (args[1], args[0]) in used]
    library.attributes = defines + library.attributes
    return library


# TEXT

def _value(value) -> str:
    if isinstance(value, Quoted):
        return f'"{value}"'
    return str(value)


def _lines(group: Group, depth: int, lines: list[str]):
    pad = "    " * depth
    inner = pad + "    "
    lines.append(f"{pad}{group.kind} ({', '.join(_value(arg) for arg in group.args)}) {{")
    for name, value in group.attributes:
        if not isinstance(value, list):
            lines.append(f"{inner}{name} : {_value(value)};")
        elif name == "values" and len(value) > 1:
            rows = [_value(row) for row in value]
            lines.append(f"{inner}values({rows[0]}, \\")
            lines += [f"{inner}    {row}, \\" for row in rows[1:-1]]
            lines.append(f"{inner}    {rows[-1]});")
        else:
            lines.append(f"{inner}{name}({', '.join(_value(arg) for arg in value)});")
    for child in group.groups:
        _lines(child, depth + 1, lines)
    lines.append(f"{pad}}}")


def library_text(library: Group, generator: str) -> str:
    lines = [f"/* Generated by ipolate ({generator}). */"]
    _lines(library, 0, lines)
    return "\n".join(lines) + "\n"


def write_library(path, header_group: Group, cell: CellModel, kit_cell_group: Group, generator: str):
    if "*/" in generator or "\n" in generator:
        raise ValueError(f"generator {generator!r} cannot stand in a one-line comment")
    text = library_text(library_group(header_group, cell, kit_cell_group), generator)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text, encoding="ascii")
    return path
