# Lock periods and the search deck at a lock period

import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import characterized  # noqa: E402
import trim_measure  # noqa: E402
import trim_search  # noqa: E402


def test_every_corner_has_a_lock_above_the_floor():
    limits = tomllib.loads((ROOT / "signoff" / "maetrim.limits.toml").read_text())
    for corner in limits["corner"]:
        lock = characterized.lock(corner["name"])
        assert 0 < lock.period_ns < trim_search.PERIOD_NS
        assert 0 <= lock.code < trim_measure.FLOOR_CODE
        assert 0 <= lock.pad_code <= 15


def test_lock_of_an_unknown_corner_fails():
    with pytest.raises(ValueError):
        characterized.lock("xx")


@pytest.fixture
def deck_text(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))

    def make(**options):
        return trim_search.search_deck(tmp_path, trim_search.macro_monitor(), 0, **options).read_text()
    return make


def pad_params(text):
    return [int(value) for value in re.findall(r"(?m)^\.param pad_code=(\d+)\s*$", text)]


def test_search_deck_at_a_lock_period(deck_text):
    text = deck_text(period_ns=3.0, pad_code=0)
    assert "vclock clock_source 0 pulse 0 {vtop} 2n 50p 50p 1.45n 3n" in text
    # the override follows the pad file's include, so it is the last .param that ngspice reads
    include = text.index("spice/pad.sp")
    assert text.index(".param pad_code=0") > include
    assert pad_params(text) == [0]


def test_search_deck_keeps_100_mhz_and_the_pad_file_by_default(deck_text):
    text = deck_text()
    assert "vclock clock_source 0 pulse 0 {vtop} 2n 50p 50p 4.95n 10n" in text
    assert pad_params(text) == []
