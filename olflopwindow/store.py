"""Where the commands keep and find what they hand on: results, check summaries and the commit."""

import hashlib
import json
import os
import secrets
import shlex
import subprocess
from pathlib import Path

from . import netlists


# the command line's default build folder
BUILD = "build"

# Top-level options that the running command was given away from their defaults, flag -> value. The
# command line keeps them here, because a hint that names another command must carry them (a use from
# --uses is unknown without that file).
_given = {}


class SweepError(Exception):
    pass


def keep_options(options):
    _given.clear()
    _given.update(options)


def command(name, build, **options):
    """A command line that runs as printed: the top-level options before the command, only where they differ
    from their defaults, and the build folder given here."""
    top = {flag: value for flag, value in _given.items() if flag != "--build"}
    if Path(build) != Path(BUILD):
        top["--build"] = build
    words = ["olflopwindow"]
    for flag, value in top.items():
        words += [flag, str(value)]
    words.append(name)
    for key, value in options.items():
        words += [f"--{key.replace('_', '-')}", str(value)]
    return shlex.join(words)


def write_atomic(path, text):
    """Write through a temporary file in the same folder and rename it into place, so that a kill leaves
    either the old file or the new one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.parent / f".{path.name}.{os.getpid()}.{secrets.token_hex(4)}.part"
    try:
        # created as write_text would, so the umask sets its mode
        handle = os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return path


def results_path(build, use, cell, netlist=netlists.DEFAULT):
    return Path(build) / "results" / use / netlist / f"{cell}.json"


def load_results(build, use, cell, netlist=netlists.DEFAULT):
    path = results_path(build, use, cell, netlist)
    sweep = command("sweep", build, cells=cell, use=use, netlist=netlist)
    if not path.is_file():
        raise SweepError(f"no results for {cell} at {use} on the {netlist} netlist in {path.parent}; run the "
                         f"sweep first: {sweep}")
    try:
        stored = json.loads(path.read_text())
        if not isinstance(stored, dict):
            raise ValueError("it holds no results")
    except (UnicodeDecodeError, ValueError) as error:
        raise SweepError(f"{path} is empty or garbled ({error}); the sweep makes it again: {sweep}") from error
    kind = (stored.get("netlist") or {}).get("kind")
    if kind != netlist:
        raise SweepError(f"{path} holds results of the {kind} netlist, not the {netlist} one")
    return stored


def results_digest(build, use, cell, kind):
    """sha256 of one stored results file, so that a verify summary names the results it judged."""
    return hashlib.sha256(results_path(build, use, cell, kind).read_bytes()).hexdigest()


def summary_path(build, use, kind):
    return Path(build) / "verify" / f"{use}{netlists.suffix(kind)}.json"


def full_library_dir(build):
    return Path(build) / "verify" / "lib"


def commit(code_only=False):
    """The checkout's short commit; with code_only, marked -dirty when the package differs from it."""
    package = Path(__file__).resolve().parent
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        if not code_only:
            return head
        changes = subprocess.run(["git", "-C", str(package.parent), "status", "--porcelain", "--", package.name],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head}-dirty" if changes else head
