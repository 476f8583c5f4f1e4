"""The block decks and the core's deck copy the transformer values of the top; they must not drift."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted((ROOT / "benches" / "blocks").glob("*.sp")) + [ROOT / "layout" / "core_gain.sp"]
DECKS += sorted((ROOT / "benches" / "decks").glob("model_*.sp"))


def top_values(text):
    """{1: (lp, ls, k), ...} from the XT1 to XT3 lines of the top."""
    values = {}
    for number, lp, ls, k in re.findall(r"(?m)^XT(\d)\s.*?transformer\s+lp=(\S+)\s+ls=(\S+)\s+k=(\S+)", text):
        values[int(number)] = (lp, ls, k)
    return values


def deck_values(text):
    """{1: (lp, ls, k), ...} from the .param lines of a deck, or {} where it sets none."""
    values = {}
    for number, lp, ls, k in re.findall(r"(?m)^\.param\s+lp(\d)=(\S+)\s+ls\d=(\S+)\s+k\d=(\S+)", text):
        values[int(number)] = (lp, ls, k)
    return values


def test_top_has_three_transformers():
    assert sorted(top_values((ROOT / "circuits" / "driver28.spice").read_text())) == [1, 2, 3]


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_deck_copies_the_top(deck):
    top = top_values((ROOT / "circuits" / "driver28.spice").read_text())
    copied = deck_values(deck.read_text())
    for number, value in copied.items():
        assert value == top[number], f"{deck.name}: T{number} is {value}, the top has {top[number]}"


def test_a_stale_copy_is_seen():
    top = top_values("XT2 c1p c1n vdd b2p b2n ct2 transformer lp=500p ls=105p k=0.75  ; note\n")
    stale = deck_values(".param lp2=450p ls2=180p k2=0.75\n")
    assert stale[2] != top[2]


def test_a_garbled_top_gives_no_transformer():
    assert top_values("XT2 c1p c1n vdd b2p b2n ct2 transformer lp=500p\n") == {}
