from pathlib import Path

import pytest

from olflopwindow.kit import load_kit, parse_header
from olflopwindow.uses import Use, UseError, get_use, load_uses

CASES = Path(__file__).parent / "cases"


class CaseKit:
    def __init__(self, name):
        self.facts = parse_header((CASES / name).read_text())

    def header(self):
        return self.facts


def test_builtin_from_shipped_header():
    uses = load_uses(load_kit())
    assert (uses["cabin"].process, uses["cabin"].temperature, uses["cabin"].vdd) == ("tt", 25.0, 1.8)
    assert (uses["underhood"].process, uses["underhood"].temperature, uses["underhood"].vdd) == ("ss", 125.0, 1.62)


def test_builtin_follow_header():
    uses = load_uses(CaseKit("header_1v50.lib"))
    assert uses["cabin"].vdd == 1.5
    assert uses["underhood"].vdd == 1.35


def test_extrapolation_limits():
    assert not Use("hot", "ss", 125.0, 1.62).extrapolated
    assert not Use("cold", "ff", -40.0, 1.95).extrapolated
    assert Use("hotter", "ss", 125.1, 1.62).extrapolated
    assert Use("colder", "ff", -40.1, 1.95).extrapolated


def test_describe():
    assert Use("cabin", "tt", 25.0, 1.8).describe() == "cabin: tt, 25 C, 1.8 V"
    assert Use("hotter", "ss", 125.1, 1.62).describe().endswith(
        ", extrapolated: temperature outside -40 to 125 C")


def test_user_file():
    uses = load_uses(CaseKit("header_good.lib"), CASES / "uses_good.toml")
    assert set(uses) == {"cabin", "underhood", "desert", "arctic"}
    assert uses["desert"].extrapolated and uses["arctic"].extrapolated


@pytest.mark.parametrize("name, message", [
    ("uses_malformed.toml", "malformed"),
    ("uses_missing_key.toml", "lacks vdd"),
    ("uses_unknown_process.toml", "process"),
    ("uses_duplicate.toml", "twice"),
])
def test_bad_file(name, message):
    with pytest.raises(UseError, match=message):
        load_uses(CaseKit("header_good.lib"), CASES / name)


def test_unknown_use():
    with pytest.raises(UseError, match="cabin, underhood"):
        get_use(CaseKit("header_good.lib"), "moon")


# a uses file saved as UTF-16, as some editors do, starts with the bytes FF FE
@pytest.mark.parametrize("start", [b"\xff\xfe", b"\xfe\xff", b"\x80"])
def test_file_that_is_not_utf8(tmp_path, start):
    path = tmp_path / "uses.toml"
    path.write_bytes(start + '[[use]]\nname = "hot"\n'.encode("utf-16-le"))
    with pytest.raises(UseError, match=f"uses file {path} is not UTF-8 text"):
        load_uses(CaseKit("header_good.lib"), path)


def test_file_that_is_not_utf8_stops_the_command_with_one_line(tmp_path, capsys):
    from olflopwindow.cli import main
    path = tmp_path / "uses.toml"
    path.write_bytes(b"\xff\xfe" + '[[use]]\nname = "hot"\n'.encode("utf-16-le"))
    assert main(["--build", str(tmp_path / "build"), "--uses", str(path), "sweep", "--use", "hot"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and str(path) in error and "Traceback" not in error
    assert not (tmp_path / "build").exists()
