"""Operating points (uses) the cells are characterised for."""

import tomllib
from dataclasses import dataclass, field


class UseError(Exception):
    pass


PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# A use outside this range is marked extrapolated
TEMPERATURE_RANGE = (-40.0, 125.0)


@dataclass
class Use:
    name: str
    process: str
    temperature: float
    vdd: float
    grid: str = None        # the built use whose grid a user use is characterised on
    extrapolated: bool = field(init=False)

    def __post_init__(self):
        low, high = TEMPERATURE_RANGE
        self.extrapolated = not low <= self.temperature <= high

    def describe(self):
        text = f"{self.name}: {self.process}, {self.temperature:g} C, {self.vdd:g} V"
        if self.extrapolated:
            low, high = TEMPERATURE_RANGE
            text += f", extrapolated: temperature outside {low:g} to {high:g} C"
        return text


# the built uses and their processes; each has its own grids in grids.toml
BUILT = {"cabin": "tt", "underhood": "ss"}
DEFAULT = "cabin"


def builtin_uses(kit):
    nominal = kit.header().nom_voltage
    return {
        "cabin": Use("cabin", "tt", 25.0, nominal),
        # Under the hood we take the slow corner at the hot end with 10% droop
        "underhood": Use("underhood", "ss", 125.0, round(nominal * 0.9, 3)),
    }


def number(entry, key, where):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise UseError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def read_uses(path):
    try:
        with open(path, "rb") as stream:
            document = tomllib.load(stream)
    except OSError as error:
        raise UseError(f"cannot read uses file {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise UseError(f"uses file {path} is malformed: {error}") from error
    except UnicodeDecodeError as error:
        raise UseError(f"uses file {path} is not UTF-8 text: {error}") from error

    unknown = set(document) - {"use"}
    if unknown:
        raise UseError(f"uses file {path} holds unknown tables: {', '.join(sorted(unknown))}")
    entries = document.get("use", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise UseError(f"uses file {path} must hold [[use]] tables")

    uses = []
    keys = {"name", "process", "temperature", "vdd"}
    for position, entry in enumerate(entries, 1):
        where = f"{path}, use {position}"
        missing = keys - set(entry)
        if missing:
            raise UseError(f"{where} lacks {', '.join(sorted(missing))}")
        extra = set(entry) - keys - {"grid"}
        if extra:
            raise UseError(f"{where} holds unknown keys {', '.join(sorted(extra))}")
        name = entry["name"]
        if not isinstance(name, str) or not name.isidentifier():
            raise UseError(f"{where}: name {name!r} must be a plain identifier")
        if entry["process"] not in PROCESSES:
            raise UseError(f"{where}: process {entry['process']!r} is not one of {' '.join(PROCESSES)}")
        vdd = number(entry, "vdd", where)
        if not vdd > 0:
            raise UseError(f"{where}: vdd {vdd} must be positive")
        grid = entry.get("grid")
        if grid is not None and grid not in BUILT:
            raise UseError(f"{where}: grid {grid!r} must name a built use: {', '.join(BUILT)}")
        uses.append(Use(name, entry["process"], number(entry, "temperature", where), vdd, grid))
    return uses


def load_uses(kit, path=None) -> dict:
    uses = builtin_uses(kit)
    if path is None:
        return uses
    for use in read_uses(path):
        if use.name in uses:
            raise UseError(f"use {use.name} in {path} is defined twice")
        uses[use.name] = use
    return uses


def get_use(kit, name, path=None) -> Use:
    uses = load_uses(kit, path)
    if name not in uses:
        raise UseError(f"unknown use '{name}', known uses: {', '.join(uses)}")
    return uses[name]


def grid_of(use, path=None):
    """The built use whose grid this use is characterised on: its own for a built use, else the one its
    grid key names, else the built use of the same process."""
    if use.name in BUILT:
        return use.name
    if use.grid is not None:
        return use.grid
    same = [name for name, process in BUILT.items() if process == use.process]
    if not same:
        raise UseError(f"use {use.name} has process {use.process}, which no built use has, so it needs the key "
                       f"grid = \"cabin\" or \"underhood\" in {path or 'its uses file'}")
    return same[0]
