"""Deck edits of the equivalence runner"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import equivalence  # noqa: E402

DECK = """* bench
X1 a b c sub
.save v(a) v(q0)
.tran 0.5n 10n
.control
run
wrdata waves.txt v(a) v(q0)
.endc
.end
"""


def test_option_goes_before_the_saves_and_saves_go_to_both_lists():
    text = equivalence.variant_deck(DECK, "bypass=1", ["v(xsram.rd)", "v(a)"])
    lines = text.splitlines()
    assert lines[2] == ".options bypass=1"
    assert lines[3] == ".save v(a) v(q0) v(xsram.rd)"
    assert lines[7] == "wrdata waves.txt v(a) v(q0) v(xsram.rd)"


def test_default_run_gains_only_the_saves():
    text = equivalence.variant_deck(DECK, None, ["v(b)"])
    assert ".options" not in text
    assert ".save v(a) v(q0) v(b)" in text


@pytest.mark.parametrize("deck", [DECK.replace(".save v(a) v(q0)\n", ""), DECK.replace("wrdata", "print"),
                                  DECK + ".save v(c)\n"])
def test_deck_without_one_save_and_one_wrdata_fails(deck):
    with pytest.raises(ValueError):
        equivalence.variant_deck(deck, "bypass=1")


@pytest.mark.parametrize("option", ["bypass", "bypass=1 reltol=1", "reltol=x"])
def test_garbled_option_fails(option):
    with pytest.raises(ValueError):
        equivalence.variant_deck(DECK, option)
