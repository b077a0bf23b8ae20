"""Liberty output for measured cell models."""

import copy
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from .kit import plain
from .model import CellModel, ConstraintArc, DelayArc, Table

GENERATOR = "olflopwindow"

CONSTRAINT_TYPES = (
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
)
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

TEMPLATE_VARIABLES = {
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
    "delay": ("input_net_transition", "total_output_net_capacitance"),
}

HEADER_COPIED = (
    "delay_model", "time_unit", "voltage_unit", "current_unit",
    "pulling_resistance_unit", "leakage_power_unit",
)
HEADER_THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


def number(value):
    """Shortest text that reads back as the same double, never in exponent form."""
    return np.format_float_positional(float(value), unique=True, trim="0")


def numbers(values):
    return EscapedString(", ".join(number(value) for value in values))


def quoted(text):
    return EscapedString(str(text))


class Templates:
    """One lu_table_template per distinct pair of indices and kind of table."""

    def __init__(self):
        self.names = {}
        self.groups = []

    def name_for(self, kind, table):
        key = (kind, tuple(map(float, table.index_1)), tuple(map(float, table.index_2)))
        if key not in self.names:
            shape = f"{len(table.index_1)}x{len(table.index_2)}"
            count = sum(1 for other in self.names if other[0] == kind
                        and (len(other[1]), len(other[2])) == (len(key[1]), len(key[2])))
            name = f"olf_{kind}_{shape}_{count + 1}"
            self.names[key] = name
            first, second = TEMPLATE_VARIABLES[kind]
            self.groups.append(Group("lu_table_template", [name], attributes=[
                Attribute("variable_1", first),
                Attribute("variable_2", second),
                Attribute("index_1", [numbers(key[1])]),
                Attribute("index_2", [numbers(key[2])]),
            ]))
        return self.names[key]


def table_group(name, template, table):
    attributes = [
        Attribute("index_1", [numbers(table.index_1)]),
        Attribute("index_2", [numbers(table.index_2)]),
        Attribute("values", [numbers(row) for row in table.values]),
    ]
    # liberty-parser drops /* */ comments, so a note travels as a comment attribute
    if table.note:
        attributes.insert(0, Attribute("comment", quoted(table.note)))
    return Group(name, [template], attributes=attributes)


def constraint_group(arc, templates):
    if arc.timing_type not in CONSTRAINT_TYPES:
        raise ValueError(f"{arc.pin}: timing_type {arc.timing_type} is not a constraint")
    tables = {"rise_constraint": arc.rise_constraint, "fall_constraint": arc.fall_constraint}
    return Group("timing", [], attributes=[
        Attribute("related_pin", quoted(arc.related_pin)),
        Attribute("timing_type", arc.timing_type),
    ], groups=[table_group(name, templates.name_for("constraint", tables[name]), tables[name])
               for name in CONSTRAINT_TABLES if tables[name] is not None])


def delay_group(arc, templates):
    unknown = set(arc.tables) - set(DELAY_TABLES)
    if unknown:
        raise ValueError(f"{arc.pin}: unknown delay tables {', '.join(sorted(unknown))}")
    return Group("timing", [], attributes=[
        Attribute("related_pin", quoted(arc.related_pin)),
        Attribute("timing_type", arc.timing_type),
        Attribute("timing_sense", arc.timing_sense),
    ], groups=[table_group(name, templates.name_for("delay", arc.tables[name]), arc.tables[name])
               for name in DELAY_TABLES if name in arc.tables])


def pin_group(name, facts, capacitance, timings):
    attributes = [Attribute("direction", facts["direction"])]
    if facts["clock"]:
        attributes.append(Attribute("clock", "true"))
    attributes += [
        Attribute("related_power_pin", quoted("VPWR")),
        Attribute("related_ground_pin", quoted("VGND")),
    ]
    if capacitance is not None:
        rise = capacitance["rise_capacitance"]
        fall = capacitance["fall_capacitance"]
        attributes += [
            Attribute("capacitance", number(max(rise, fall))),
            Attribute("rise_capacitance", number(rise)),
            Attribute("fall_capacitance", number(fall)),
        ]
    if facts["direction"] == "output" and facts["function"] is not None:
        attributes.append(Attribute("function", quoted(facts["function"])))
    return Group("pin", [quoted(name)], attributes=attributes, groups=timings)


def cell_group(model, facts, templates):
    known = set(facts.pins)
    for arc in model.constraints + model.delays:
        for pin in (arc.pin, arc.related_pin):
            if pin not in known:
                raise ValueError(f"{model.name} has no pin {pin}")
    for pin in model.capacitance:
        if pin not in known:
            raise ValueError(f"{model.name} has no pin {pin}")
    for arc in model.delays:
        if facts.pins[arc.pin]["direction"] != "output":
            raise ValueError(f"{model.name}: delay arc ends on {arc.pin}, which is no output")

    timings = {name: [] for name in facts.pins}
    for arc in model.constraints:
        timings[arc.pin].append(constraint_group(arc, templates))
    for arc in model.delays:
        timings[arc.pin].append(delay_group(arc, templates))

    attributes = [Attribute("area", number(facts.area))]
    if facts.cell_footprint is not None:
        attributes.append(Attribute("cell_footprint", quoted(facts.cell_footprint)))
    if model.comments:
        attributes.append(Attribute("comment", quoted("; ".join(model.comments))))

    groups = [copy.deepcopy(group) for group in facts.pg_pins]
    groups.append(copy.deepcopy(facts.state))
    groups += [pin_group(name, pin, model.capacitance.get(name), timings[name])
               for name, pin in facts.pins.items()]
    return Group("cell", [quoted(model.name)], attributes=attributes, groups=groups)


def build_library(kit, use, method, cells, comments=(), name=None):
    header = kit.header()
    templates = Templates()
    cell_groups = [cell_group(model, kit.cell(model.name), templates) for model in cells]

    notes = [f"generated by {GENERATOR}", f"method: {method}", use.describe(), *comments]
    attributes = [Attribute("comment", quoted("; ".join(notes)))]
    attributes += [Attribute(name, quoted(getattr(header, name))) for name in HEADER_COPIED]
    load, unit = header.capacitive_load_unit
    attributes.append(Attribute("capacitive_load_unit", [number(load), unit]))
    attributes += [Attribute(name, number(getattr(header, name))) for name in HEADER_THRESHOLDS]
    attributes += [
        Attribute("nom_process", number(1.0)),
        Attribute("nom_temperature", number(use.temperature)),
        Attribute("nom_voltage", number(use.vdd)),
        Attribute("default_operating_conditions", quoted(use.name)),
    ]
    for supply, voltage in (("VPWR", use.vdd), ("VPB", use.vdd), ("VGND", 0.0), ("VNB", 0.0)):
        attributes.append(Attribute("voltage_map", [supply, number(voltage)]))

    conditions = Group("operating_conditions", [quoted(use.name)], attributes=[
        Attribute("process", number(1.0)),
        Attribute("voltage", number(use.vdd)),
        Attribute("temperature", number(use.temperature)),
    ])
    groups = [
        conditions,
        copy.deepcopy(header.driver_waveform_template),
        *templates.groups,
        copy.deepcopy(header.normalized_driver_waveform),
        *cell_groups,
    ]
    return Group("library", [name or f"{GENERATOR}_{method}_{use.name}"],
                 attributes=attributes, groups=groups)


def write_library(path, kit, use, method, cells, comments=(), name=None):
    library = build_library(kit, use, method, cells, comments, name)
    Path(path).write_text(str(library) + "\n")
    return Path(path)


def read_library(path) -> Group:
    return parse_liberty(Path(path).read_text())


def table_from_group(timing_group, name) -> Table:
    tables = timing_group.get_groups(name)
    if len(tables) != 1:
        raise ValueError(f"timing group holds {len(tables)} {name} tables, not one")
    table = tables[0]
    for key in ("index_1", "index_2", "values"):
        if key not in table:
            raise ValueError(f"{name} lacks {key}")
    note = table.get("comment")
    return Table(index_1=list(table.get_array("index_1")[0]),
                 index_2=list(table.get_array("index_2")[0]),
                 values=table.get_array("values"),
                 note="" if note is None else str(plain(note)))


def part_cell_group(model, templates):
    """A cell's measured groups alone: pins with their capacitance and timing, and no kit facts."""
    timings = {}
    for arc in model.constraints:
        timings.setdefault(arc.pin, []).append(constraint_group(arc, templates))
    for arc in model.delays:
        timings.setdefault(arc.pin, []).append(delay_group(arc, templates))
    pins = []
    for name in sorted(set(timings) | set(model.capacitance)):
        attributes = []
        if name in model.capacitance:
            attributes = [Attribute(key, number(model.capacitance[name][key]))
                          for key in ("rise_capacitance", "fall_capacitance")]
        pins.append(Group("pin", [quoted(name)], attributes=attributes, groups=timings.get(name, [])))
    attributes = [Attribute("comment", quoted("; ".join(model.comments)))] if model.comments else []
    return Group("cell", [quoted(model.name)], attributes=attributes, groups=pins)


def write_part(path, name, model, comments=()):
    templates = Templates()
    cell = part_cell_group(model, templates)
    attributes = [Attribute("comment", quoted("; ".join(comments)))] if comments else []
    library = Group("library", [name], attributes=attributes, groups=[*templates.groups, cell])
    Path(path).write_text(str(library) + "\n")
    return Path(path)


def read_part(path):
    """The one cell of a part's Liberty file as a CellModel, its arcs in file order."""
    library = read_library(path)
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise ValueError(f"{path} holds {len(cells)} cells, not one")
    return model_from_cell(cells[0])


def model_from_cell(cell):
    """A cell group's measured tables and capacitances as a CellModel, its arcs in file order."""
    note = cell.get("comment")
    model = CellModel(str(plain(cell.args[0])), comments=[] if note is None else str(plain(note)).split("; "))
    for pin in cell.get_groups("pin"):
        name = str(plain(pin.args[0]))
        if "rise_capacitance" in pin or "fall_capacitance" in pin:
            model.capacitance[name] = {key: float(pin[key]) for key in ("rise_capacitance", "fall_capacitance")}
        for timing in pin.get_groups("timing"):
            timing_type = str(plain(timing["timing_type"]))
            related = str(plain(timing["related_pin"]))
            if timing_type in CONSTRAINT_TYPES:
                tables = {table: table_from_group(timing, table) if timing.get_groups(table) else None
                          for table in CONSTRAINT_TABLES}
                model.constraints.append(ConstraintArc(name, related, timing_type, tables["rise_constraint"],
                                                       tables["fall_constraint"]))
            else:
                tables = {table: table_from_group(timing, table) for table in DELAY_TABLES
                          if timing.get_groups(table)}
                model.delays.append(DelayArc(name, related, timing_type, str(plain(timing["timing_sense"])),
                                             tables))
    return model
