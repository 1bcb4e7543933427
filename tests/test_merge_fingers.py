"""Merging the extraction's parallel fingers, on a netlist written for the test."""

from pathlib import Path

import pytest

from layout import merge_fingers

CASE = Path(__file__).parent / "cases" / "merge_fingers.spice"


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("Xm"):
            found[tuple(words[1:5])] = dict(word.split("=", 1) for word in words[6:])
    return found


def test_parallel_fingers_become_one_device():
    lines, fingers, count = merge_fingers.merge(CASE.read_text().splitlines())
    assert (fingers, count) == (3, 2)
    pair = devices(lines)[("a", "g", "b", "vss")]
    # one finger twice over, so each keeps its own width
    assert pair["m"] == "2" and "ng" not in pair
    assert float(pair["w"]) == pytest.approx(2e-6)
    # the mean junction per finger; the second finger's source is on net a, the merged drain
    assert float(pair["ad"]) == pytest.approx(3e-12)
    assert float(pair["as"]) == pytest.approx(2.5e-12)
    assert float(pair["pd"]) == pytest.approx(8e-6)
    assert float(pair["ps"]) == pytest.approx(7e-6)
    alone = devices(lines)[("a", "g", "vss", "vss")]
    assert alone["m"] == "1" and float(alone["w"]) == pytest.approx(2e-6)


def test_other_elements_are_kept():
    lines, _, _ = merge_fingers.merge(CASE.read_text().splitlines())
    assert "X3 a b vss rppd l=10u w=0.5u b=0" in lines
    assert "Cw0 a vss 1f" in lines
    assert lines[0].startswith("*") and lines[1].startswith(".subckt pair")
    assert lines[-1] == ".ends pair"


def test_order_does_not_follow_the_input():
    text = CASE.read_text().splitlines()
    reordered = text[:2] + list(reversed(text[2:7])) + text[7:]
    assert merge_fingers.merge(text)[0] == merge_fingers.merge(reordered)[0]


def test_a_device_that_is_not_one_finger_stops_the_merge():
    text = CASE.read_text().replace("w=2u l=1u pre_layout=0\nX1", "w=2u l=1u ng=2 pre_layout=0\nX1")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text.splitlines())
