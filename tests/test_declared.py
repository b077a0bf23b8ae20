import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from olflopwindow import digest
from olflopwindow.kit import load_kit
from olflopwindow.parts import read_record

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def package_modules(package=digest.PACKAGE):
    return sorted(path.relative_to(Path(package).parent).as_posix() for path in Path(package).rglob("*.py"))


# the two lists
def test_every_module_stands_on_exactly_one_list():
    assert digest.undeclared(package_modules()) == []
    assert not set(digest.SETS_VALUES) & set(digest.SETS_NO_VALUE)
    assert sorted(digest.SETS_VALUES + digest.SETS_NO_VALUE) == package_modules()


def test_a_module_on_neither_list_is_found():
    assert digest.undeclared(["olflopwindow/sweep.py", "olflopwindow/extra.py"]) == ["olflopwindow/extra.py"]
    assert digest.undeclared(["olflopwindow/cli.py"]) == []


def test_the_command_module_sets_no_value():
    assert "olflopwindow/cli.py" in digest.SETS_NO_VALUE
    assert "olflopwindow/cli.py" not in digest.code_inputs()


@pytest.fixture
def package(tmp_path):
    copy = tmp_path / "olflopwindow"
    shutil.copytree(digest.PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_help_text_edit_stales_no_part(package):
    before = digest.code_inputs(package=package)
    edit(package / "cli.py", '"run the simulations of cells at a use"', '"run the simulations of some cells"')
    assert digest.code_inputs(package=package) == before


def test_value_edit_stales_the_parts(package):
    before = digest.code_inputs(package=package)
    edit(package / "decks_build.py", "QLOAD_PF = 0.005", "QLOAD_PF = 0.010")
    assert digest.changed(before, digest.code_inputs(package=package)) == ["olflopwindow/decks_build.py"]


def test_a_declared_module_that_is_gone_reads_missing(package):
    (package / "summary.py").unlink()
    assert digest.code_inputs(package=package)["olflopwindow/summary.py"] == "missing"


# versions beside ngspice's
def test_versions_are_inputs_of_the_digest(monkeypatch):
    kit = load_kit()
    inputs = digest.part_inputs({"olflopwindow/sweep.py": "a"}, {"slew": [0.01, 0.1]}, "b" * 64, kit, "tt", "45")
    assert inputs["python"] == f"{sys.version_info.major}.{sys.version_info.minor}"
    for name in ("numpy", "scipy"):
        assert inputs[name] == __import__(name).__version__
    monkeypatch.setattr(digest, "versions", lambda: {"python": "3.12", "numpy": inputs["numpy"],
                                                     "scipy": inputs["scipy"]})
    other = digest.part_inputs({"olflopwindow/sweep.py": "a"}, {"slew": [0.01, 0.1]}, "b" * 64, kit, "tt", "45")
    assert digest.changed(inputs, other) == ["python"]
    assert digest.digest(inputs) != digest.digest(other)


# A small sweep, verify and liberty, each run as `python -m olflopwindow.cli` runs it, import only declared
# modules, and the parts they write carry the same code inputs as this process, which imports the package
# as the installed command does.
@pytest.fixture(scope="module")
def small_flow(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small_flow")
    done = subprocess.run([sys.executable, str(CASES / "small_flow.py"), str(folder / "build"), str(folder / "parts")],
                          cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout.strip().splitlines()[-1]), folder / "parts"


def test_small_flow_imports_only_declared_modules(small_flow):
    imported, _parts = small_flow
    assert "olflopwindow/cli.py" in imported
    assert "olflopwindow/sweep.py" in imported and "olflopwindow/verify.py" in imported
    assert digest.undeclared(imported) == []


def test_part_made_through_python_m_matches_the_installed_command(small_flow):
    _imported, parts = small_flow
    records = sorted(parts.glob("*/*.toml"))
    assert len(records) == 2
    code = digest.code_inputs()
    for path in records:
        part = read_record(path)
        recorded = {name: value for name, value in part.inputs.items() if name.startswith("olflopwindow/")}
        assert recorded == code
        assert {"python", "numpy", "scipy", "ngspice"} <= set(part.inputs)
