"""Process kit files: models, cell netlist and the shipped Liberty header and cells."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString, Group


class KitError(Exception):
    pass


KNOWN_KITS = ("sky130",)
DEFAULT_KIT = KNOWN_KITS[0]

LIBRARY = "sky130_fd_sc_hd"

HEADER_NAMES = (
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature",
    "nom_process", "delay_model",
)


@dataclass
class Header:
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    delay_model: str
    normalized_driver_waveform: Group
    driver_waveform_template: Group
    driver_waveform_name: str


@dataclass
class CellFacts:
    name: str
    area: float
    state: Group
    pg_pins: list
    pins: dict
    cell_footprint: str = None


def plain(value):
    """Liberty value without the quotes liberty-parser keeps as EscapedString."""
    if isinstance(value, EscapedString):
        return value.value
    return value


def parse_text(text, what):
    try:
        return parse_liberty(text)
    except (LibertyParserError, AssertionError) as error:
        raise KitError(f"{what} is not readable Liberty: {error}") from error


def number(value):
    value = plain(value)
    if isinstance(value, bool):
        raise ValueError(value)
    return float(value)


def parse_header(text) -> Header:
    library = parse_text(text, "library header")
    if library.group_name != "library":
        raise KitError(f"library header starts with group '{library.group_name}', not 'library'")

    values = {}
    missing = []
    for name in HEADER_NAMES:
        found = library.get_attributes(name)
        if len(found) != 1:
            missing.append(name)
            continue
        values[name] = found[0]

    waveforms = library.get_groups("normalized_driver_waveform")
    if len(waveforms) != 1:
        missing.append("normalized_driver_waveform")
    if missing:
        raise KitError("library header lacks " + ", ".join(missing))

    waveform = waveforms[0]
    if not waveform.args:
        raise KitError("normalized_driver_waveform names no template")
    template_name = plain(waveform.args[0])
    templates = [group for group in library.get_groups("lu_table_template")
                 if group.args and plain(group.args[0]) == template_name]
    if len(templates) != 1:
        raise KitError(f"library header lacks lu_table_template {template_name}")
    waveform_name = waveform.get_attributes("driver_waveform_name")
    if len(waveform_name) != 1:
        raise KitError("normalized_driver_waveform lacks driver_waveform_name")

    load = values["capacitive_load_unit"]
    if not isinstance(load, list) or len(load) != 2:
        raise KitError(f"capacitive_load_unit {load} is not (number, unit)")
    try:
        values["capacitive_load_unit"] = (number(load[0]), str(plain(load[1])))
    except ValueError as error:
        raise KitError(f"capacitive_load_unit {load} is not (number, unit)") from error

    for name in HEADER_NAMES:
        if name.startswith(("input_", "output_", "slew_", "nom_")):
            try:
                values[name] = number(values[name])
            except (TypeError, ValueError) as error:
                raise KitError(f"{name} is {values[name]}, not a number") from error
        elif name != "capacitive_load_unit":
            values[name] = str(plain(values[name]))
    if not values["nom_voltage"] > 0:
        raise KitError(f"nom_voltage is {values['nom_voltage']}, not a positive number")

    return Header(normalized_driver_waveform=waveform,
                  driver_waveform_template=templates[0],
                  driver_waveform_name=str(plain(waveform_name[0])),
                  **values)


def truth(value):
    value = plain(value)
    if isinstance(value, bool):
        return value
    text = str(value).lower()
    if text not in ("true", "false"):
        raise KitError(f"'{value}' is neither true nor false")
    return text == "true"


def parse_cell(text) -> CellFacts:
    cell = parse_text(text, "cell group")
    if cell.group_name != "cell" or not cell.args:
        raise KitError(f"text holds group '{cell.group_name}', not a named cell")
    name = plain(cell.args[0])

    states = cell.get_groups("ff") + cell.get_groups("latch")
    if len(states) != 1:
        raise KitError(f"cell {name} holds {len(states)} ff/latch groups, not one")
    if "area" not in cell:
        raise KitError(f"cell {name} has no area")

    pins = {}
    for pin in cell.get_groups("pin"):
        pin_name = plain(pin.args[0])
        if "direction" not in pin:
            raise KitError(f"pin {pin_name} of {name} has no direction")
        function = pin.get("function")
        pins[pin_name] = {
            "direction": str(plain(pin["direction"])),
            "function": None if function is None else str(plain(function)),
            "clock": truth(pin.get("clock", "false")),
        }
    if not pins:
        raise KitError(f"cell {name} has no pins")

    footprint = cell.get("cell_footprint")
    return CellFacts(name=name,
                     area=number(cell["area"]),
                     state=states[0],
                     pg_pins=cell.get_groups("pg_pin"),
                     pins=pins,
                     cell_footprint=None if footprint is None else str(plain(footprint)))


def strip_strings(line):
    return re.sub(r'"[^"]*"', '""', line)


def cut_liberty(path, cell=None):
    """Header text (before the first cell) or the text of one cell group."""
    start = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)')
    lines = []
    depth = 0
    with open(path) as stream:
        for line in stream:
            if cell is None:
                if start.match(line):
                    lines.append("}\n")
                    return "".join(lines)
                lines.append(line)
                continue
            if not lines:
                found = start.match(line)
                if not found or found.group(1) != cell:
                    continue
            lines.append(line)
            bare = strip_strings(line)
            depth += bare.count("{") - bare.count("}")
            if depth == 0 and "}" in bare:
                return "".join(lines)
    if cell is None:
        raise KitError(f"{path} holds no cell group after its header")
    if lines:
        raise KitError(f"cell {cell} in {path} is not closed")
    raise KitError(f"cell {cell} is not in {path}")


def temperature_tag(temperature):
    if temperature != int(temperature):
        return None
    degrees = int(temperature)
    if degrees < 0:
        return f"n{-degrees:02d}C"
    return f"{degrees:03d}C"


def voltage_tag(vdd):
    if abs(round(vdd, 2) - vdd) > 1e-9:
        return None
    return f"{vdd:.2f}".replace(".", "v")


@dataclass
class Kit:
    name: str
    pdk_root: Path
    models_lib: Path
    netlist: Path
    typical_lib: Path
    header_facts: Header = field(default=None, init=False, repr=False)
    cells: dict = field(default_factory=dict, init=False, repr=False)
    subckts: dict = field(default_factory=dict, init=False, repr=False)

    def header(self) -> Header:
        if self.header_facts is None:
            try:
                self.header_facts = parse_header(cut_liberty(self.typical_lib))
            except KitError as error:
                raise KitError(f"{self.typical_lib}: {error}") from error
        return self.header_facts

    def cell(self, name) -> CellFacts:
        if name not in self.cells:
            try:
                self.cells[name] = parse_cell(cut_liberty(self.typical_lib, name))
            except KitError as error:
                raise KitError(f"{self.typical_lib}: {error}") from error
        return self.cells[name]

    def subckt(self, name) -> str:
        from .netlists import NetlistError, subckt_text
        if name not in self.subckts:
            try:
                self.subckts[name] = subckt_text(self.netlist.read_text(), name, self.netlist)
            except NetlistError as error:
                raise KitError(str(error)) from error
        return self.subckts[name]

    def lib_for(self, process, temperature, vdd):
        temperature_part = temperature_tag(temperature)
        voltage_part = voltage_tag(vdd)
        if temperature_part is None or voltage_part is None:
            return None
        path = self.typical_lib.parent / f"{LIBRARY}__{process}_{temperature_part}_{voltage_part}.lib"
        return path if path.is_file() else None


def load_kit(name=DEFAULT_KIT, pdk_root=None) -> Kit:
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit '{name}', known kits: {', '.join(KNOWN_KITS)}")
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root)
    kit_dir = root / "sky130A"
    kit = Kit(name=name,
              pdk_root=root,
              models_lib=kit_dir / "libs.tech" / "combined" / "sky130.lib.spice",
              netlist=kit_dir / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice",
              typical_lib=kit_dir / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__tt_025C_1v80.lib")
    for path in (kit.models_lib, kit.netlist, kit.typical_lib):
        if not path.is_file():
            raise KitError(f"kit file {path} is missing")
    return kit
