"""The transistor netlist a cell is simulated on: the extracted layout or the kit's schematic."""

import fcntl
import hashlib
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

NETLISTS = ("extracted", "plain")
DEFAULT = "extracted"
SIGNOFF_CONFIG = "signoff/olflopwindow.toml"
EXTRACT_LIMIT_S = 600

DESCRIPTION = {
    "extracted": "the kit's layout extracted with capacitance by signoff extract",
    "plain": "the kit's schematic netlist",
}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Netlist:
    """One cell's subcircuit as the decks include it."""

    kind: str
    cell: str
    path: Path
    digest: str

    @property
    def include(self):
        # run folders sit at build/runs/workerN, and a relative path keeps the deck hash the same in a copy
        return f"../../{self.path.parent.name}/{self.path.name}"

    def identity(self):
        return {"kind": self.kind, "sha256": self.digest}

    def describe(self):
        return f"netlist {self.kind} ({DESCRIPTION[self.kind]}, sha256 {self.digest[:12]})"


def check_kind(kind):
    if kind not in NETLISTS:
        raise NetlistError(f"unknown netlist '{kind}'; the netlists are {', '.join(NETLISTS)}")
    return kind


def suffix(kind):
    """What a file name carries for results of this netlist: nothing for the default."""
    check_kind(kind)
    return "" if kind == DEFAULT else f"_{kind}"


def subckt_text(text, name, where):
    """The .subckt block of one cell, from .subckt to .ends."""
    lines = []
    for line in text.splitlines(keepends=True):
        words = line.split()
        if not lines:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
                lines.append(line)
            continue
        lines.append(line)
        if words and words[0].lower() == ".ends":
            return "".join(lines)
    if lines:
        raise NetlistError(f"{where}: subckt {name} has no .ends")
    raise NetlistError(f"{where}: no subckt {name}")


def ports(text, name, where):
    """Port names of one subcircuit, continuation lines included."""
    first, *rest = subckt_text(text, name, where).splitlines()
    head = first.split()[2:]
    for line in rest:
        words = line.split()
        if not words or not words[0].startswith("+"):
            break
        head += ([words[0][1:]] if words[0] != "+" else []) + words[1:]
    return [word for word in head if "=" not in word]


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)


def _digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def plain(kit, cell, build):
    text = kit.subckt(cell) + "\n"
    path = Path(build) / "netlists" / f"{cell}.spice"
    _write(path, text)
    return Netlist("plain", cell, path, _digest(text))


def extract(cell, build, config=SIGNOFF_CONFIG):
    """Run signoff extract for one cell into build/extracted; returns the written file."""
    if shutil.which("signoff") is None:
        raise NetlistError(f"signoff is not on PATH, and it extracts {cell} for --netlist extracted; "
                           "install it or choose --netlist plain")
    if not Path(config).is_file():
        raise NetlistError(f"signoff configuration {config} is missing; signoff extract needs it to "
                           f"extract {cell}")
    folder = Path(build) / "extracted"
    path = folder / f"{cell}.spice"
    # signoff writes into a folder of its own, and the file the decks include is replaced in one step,
    # so a command running beside this one never finds it missing or half written
    fresh = Path(build) / "extracted.new"
    shutil.rmtree(fresh, ignore_errors=True)
    command = ["signoff", "extract", str(config), cell, "--to", str(fresh),
               "--out", str(Path(build) / "extract")]
    try:
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=EXTRACT_LIMIT_S)
        except subprocess.TimeoutExpired as error:
            raise NetlistError(f"{' '.join(command)} did not finish in {EXTRACT_LIMIT_S} s") from error
        said = (done.stdout + done.stderr).strip().splitlines()
        if done.returncode != 0:
            raise NetlistError(f"{' '.join(command)} failed (exit {done.returncode}): "
                               f"{' / '.join(said[-3:]) or 'no message'}")
        written = fresh / f"{cell}.spice"
        if not written.is_file():
            raise NetlistError(f"{' '.join(command)} wrote no {written}")
    except NetlistError:
        # a file left by an earlier extraction is never read in place of a failed one
        if path.exists():
            path.unlink()
        raise
    text = written.read_text()
    if not path.is_file() or path.read_text() != text:
        folder.mkdir(parents=True, exist_ok=True)
        os.replace(written, path)
    return path


def extracted(kit, cell, build, config=SIGNOFF_CONFIG):
    # commands that run side by side on one build take turns, because signoff extract refuses a work
    # folder that another run is using
    lock = Path(build) / "extract.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        path = extract(cell, build, config)
        text = path.read_text()
    check_ports(text, kit.subckt(cell), cell, path)
    return Netlist("extracted", cell, path, _digest(text))


def check_ports(text, schematic, cell, where):
    found = ports(text, cell, where)
    wanted = ports(schematic, cell, "the kit's schematic netlist")
    if found != wanted:
        raise NetlistError(f"{where}: subckt {cell} has ports {' '.join(found)}, but the schematic has "
                           f"{' '.join(wanted)}")


def prepare(kit, cell, build, kind=DEFAULT, config=SIGNOFF_CONFIG):
    """The netlist of one cell, ready to include; extraction failures stop, never fall back."""
    check_kind(kind)
    if kind == "plain":
        return plain(kit, cell, build)
    return extracted(kit, cell, build, config)
