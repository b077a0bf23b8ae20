"""The kit's device models for one process, cut down to the devices a cell netlist uses."""

import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

FOLDER = "models"
_BIN = re.compile(r"\.\d+$")
_WORD = re.compile(r"[\s=(),{}*/+\-]+")


class ModelsError(Exception):
    pass


@dataclass(frozen=True)
class Models:
    process: str
    devices: tuple
    path: Path

    @property
    def include(self):
        # relative to the run folders at build/runs/workerN, as the netlist is
        return f"../../{self.path.parent.name}/{self.path.name}"


def _code(line):
    """A physical line without its comment; ngspice ends a line's code at ';' and at '$ '."""
    if line.lstrip().startswith("*"):
        return ""
    return line.split(";")[0].split("$ ")[0]


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise ModelsError(f"model file {path} is missing")
    return [(raw, path.parent) for raw in path.read_text(errors="replace").splitlines()]


def _section(path, name):
    kept, inside, found = [], False, False
    for raw, base in _lines(path):
        words = [word.lower() for word in _code(raw).split()]
        if words[:1] == [".lib"] and len(words) == 2:
            inside = words[1] == name.lower()
            found = found or inside
            continue
        if words[:1] == [".endl"]:
            if inside:
                break
            continue
        if inside:
            kept.append((raw, base))
    if not found:
        raise ModelsError(f"{path} has no section {name}")
    return kept


def _flatten(lines):
    flat = []
    for raw, base in lines:
        words = _code(raw).split()
        keyword = words[0].lower() if words else ""
        if keyword in (".include", ".inc"):
            flat += _flatten(_lines(base / words[1].strip("\"'")))
        elif keyword == ".lib" and len(words) == 3:
            flat += _flatten(_section(base / words[1].strip("\"'"), words[2]))
        else:
            flat.append(raw)
    return flat


def _statements(lines):
    """A first line with its '+' continuation lines and the comments among them."""
    statements = []
    for raw in lines:
        code = _code(raw).strip()
        if statements and (not code or code.startswith("+")):
            statements[-1].append(raw)
        else:
            statements.append([raw])
    return statements


def _head(statement):
    return [word.lower() for word in _code(statement[0]).split()]


def _words(statements):
    words = set()
    for statement in statements:
        for raw in statement:
            for word in _WORD.split(_code(raw).lower()):
                if word:
                    words.add(_BIN.sub("", word))
    return words


def _blocks(statements):
    """Top-level .subckt blocks and .model cards by name (binned cards share the name without .N),
    and everything else, in file order."""
    blocks = []
    index = 0
    while index < len(statements):
        head = _head(statements[index])
        if head[:1] == [".subckt"]:
            end = index
            while _head(statements[end])[:1] != [".ends"]:
                end += 1
                if end == len(statements):
                    raise ModelsError(f"subcircuit {head[1]} has no .ends")
            blocks.append(("subckt", head[1], statements[index:end + 1]))
            index = end + 1
            continue
        if head[:1] == [".model"]:
            blocks.append(("model", _BIN.sub("", head[1]), [statements[index]]))
        else:
            blocks.append(("other", "", [statements[index]]))
        index += 1
    return blocks


def trim(lines, devices):
    """The model text with only the .subckt blocks and .model cards that the devices reach.

    Every .param, .option and other line stays in its place, so what is kept reads exactly as in the
    whole library.
    """
    blocks = _blocks(_statements(lines))
    named = {}
    for kind, name, statements in blocks:
        if kind != "other":
            named.setdefault(name, []).append((kind, statements))
    missing = [device for device in devices if device.lower() not in named]
    if missing:
        raise ModelsError(f"the models define no {', '.join(missing)}")
    kept, pending = set(), [device.lower() for device in devices]
    while pending:
        name = pending.pop()
        if name in kept:
            continue
        kept.add(name)
        for kind, statements in named[name]:
            body = statements[1:] if kind == "subckt" else statements
            pending += [word for word in _words(body) if word in named and word not in kept]
    text = []
    for kind, name, statements in blocks:
        if kind == "other" or name in kept:
            text += [raw for statement in statements for raw in statement]
    return text


def devices(netlist_text):
    """Subcircuits the netlist instances and does not define: the kit's devices."""
    defined, used = set(), set()
    for statement in _statements(netlist_text.splitlines()):
        words = " ".join(_code(raw).strip().lstrip("+") for raw in statement).split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            defined.add(words[1].lower())
        elif words[0][0] in "xX":
            positional = [word for word in words[1:] if "=" not in word]
            if positional:
                used.add(positional[-1].lower())
    return tuple(sorted(used - defined))


def prepare(kit, process, netlist, build):
    """Write the cut-down models of one process for one netlist under build/models."""
    wanted = devices(Path(netlist.path).read_text(errors="replace"))
    if not wanted:
        raise ModelsError(f"netlist {netlist.path} instances no device")
    text = trim(_flatten(_section(kit.models_lib, process)), wanted)
    header = [f"* generated by olflopwindow from {kit.models_lib}, section {process}",
              f"* kept: the subcircuits and models that {', '.join(wanted)} reach; every other line as is"]
    body = "\n".join(header + text) + "\n"
    tag = hashlib.sha256(" ".join(wanted).encode()).hexdigest()[:8]
    path = Path(build) / FOLDER / f"{process}_{tag}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != body:
        path.write_text(body)
    return Models(process, wanted, path)
