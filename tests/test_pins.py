"""Tests of the pin check that make deps runs before installing."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import pins  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def test_project_list_reads():
    listed = dict(pins.read_pins((ROOT / "requirements.txt").read_text()))
    assert {"numpy", "gdstk", "matplotlib", "pytest"} <= set(listed)


def test_met_and_unmet_pins():
    versions = {"numpy": "2.4.6", "gdstk": "1.0.2"}
    listed = pins.read_pins("numpy==2.4.6\ngdstk==1.0.3  # comment\nmatplotlib==3.11.2\n")
    misses = pins.unmet(listed, versions.get)
    assert misses == [("gdstk", "1.0.3", "1.0.2"), ("matplotlib", "3.11.2", None)]
    assert pins.unmet(pins.read_pins("numpy==2.4.6"), versions.get) == []


@pytest.mark.parametrize("text", ["numpy>=2\n", "numpy\n", "# only a comment\n", "", "numpy==2.4.6 gdstk==1\n"])
def test_garbled_list_fails(text):
    with pytest.raises(pins.PinError):
        pins.read_pins(text)


def test_missing_list_fails(tmp_path, capsys):
    assert pins.main([str(tmp_path / "none.txt")]) == 2


def test_main_names_a_missing_package(tmp_path, capsys):
    listed = tmp_path / "pins.txt"
    listed.write_text("nokit-package-that-is-not-installed==1.0\n")
    assert pins.main([str(listed)]) == 1
    assert "nokit-package-that-is-not-installed 1.0 wanted, missing" in capsys.readouterr().out
