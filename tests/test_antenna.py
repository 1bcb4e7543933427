"""The antenna bench's reader of the kit's report database, on reports written for the test."""

from pathlib import Path

import pytest

from benches import antenna

CASES = Path(__file__).parent / "cases"


def test_each_item_is_one_violation():
    assert antenna.count_violations(CASES / "antenna_three.lyrdb") == 3


def test_a_clean_report_counts_none():
    assert antenna.count_violations(CASES / "antenna_none.lyrdb") == 0


def test_a_garbled_report_fails():
    with pytest.raises(antenna.AntennaError, match="does not parse"):
        antenna.count_violations(CASES / "antenna_garbled.lyrdb")


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no report at"):
        antenna.count_violations(tmp_path / "channel_channel_antenna.lyrdb")


def test_a_report_without_items_fails(tmp_path):
    # a report cut before its item list says nothing about violations
    text = (CASES / "antenna_none.lyrdb").read_text()
    report = tmp_path / "cut.lyrdb"
    report.write_text(text[:text.index(" <items>")] + "</report-database>\n")
    with pytest.raises(antenna.AntennaError, match="no KLayout report database"):
        antenna.count_violations(report)


def test_an_item_without_a_rule_fails(tmp_path):
    text = (CASES / "antenna_three.lyrdb").read_text()
    report = tmp_path / "blank.lyrdb"
    report.write_text(text.replace("<category>'Ant.b_Metal4'</category>", "<category></category>"))
    with pytest.raises(antenna.AntennaError, match="an item without a rule"):
        antenna.count_violations(report)


def test_a_missing_layout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(antenna, "ROOT", tmp_path)
    with pytest.raises(antenna.AntennaError, match="is missing"):
        antenna.run("core", tmp_path / "runs")
