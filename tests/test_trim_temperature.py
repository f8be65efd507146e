# Trim temperature bench: padding code, the deck's last .param, the printed end of a search

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import characterized  # noqa: E402
import trim_measure  # noqa: E402
import trim_search  # noqa: E402
import trim_temperature  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_padding_code_from_the_run():
    assert trim_temperature.padding_code({"SIGNOFF_PAD_CODE": "9.0"}) == 9
    assert trim_temperature.padding_code({"SIGNOFF_PAD_CODE": "0"}) == 0


def test_padding_code_defaults_to_the_characterized_code():
    assert trim_temperature.padding_code({}) == characterized.parameters()["pad_code"]
    assert trim_temperature.padding_code({"SIGNOFF_PAD_CODE": ""}) == characterized.parameters()["pad_code"]


@pytest.mark.parametrize("text", ["7.5", "16", "-1", "seven", "nan"])
def test_padding_code_garbled_fails(text):
    with pytest.raises(ValueError):
        trim_temperature.padding_code({"SIGNOFF_PAD_CODE": text})


def test_last_param_wins_in_either_order():
    assert trim_temperature.last_param([".param pad_code=7", ".param pad_code=9"], "pad_code") == 9
    assert trim_temperature.last_param([".param pad_code=9", ".PARAM pad_code = 7"], "pad_code") == 7
    assert trim_temperature.last_param([".param guard_count=4 pad_code=8", ".param old_pad_code=3"], "pad_code") == 8


def test_last_param_ignores_uses_outside_param():
    lines = [".param pad_code=6", "vpad0 pad_source0 0 {vtop*(floor(pad_code) - 2*floor(pad_code/2))}",
             "* .param pad_code=12"]
    assert trim_temperature.last_param(lines, "pad_code") == 6


def test_override_after_the_pad_file_reaches_the_deck():
    lines = trim_search.inline(CASES / "trim_pad_override.sp")
    assert any("guard_count=4" in line for line in lines)
    assert trim_temperature.last_param(lines, "pad_code") == 11
    # without the last line, spice/pad.sp beats the header's code
    before = lines[:next(k for k, line in enumerate(lines) if "pad_code=11" in line)]
    assert trim_temperature.last_param(before, "pad_code") == characterized.parameters()["pad_code"]


@pytest.mark.parametrize("lines", [[], [".param pad_code={7+1}"], ["pad_code=9"]])
def test_last_param_missing_or_garbled_fails(lines):
    with pytest.raises(ValueError):
        trim_temperature.last_param(lines, "pad_code")


def search(counts, done=True, fail=False):
    steps = [trim_measure.Step(code, count, 0, trim_measure.code_volts(code), trim_measure.code_volts(code),
                               1e-9, False, 1e-9) for code, count in enumerate(counts)]
    end = len(counts) - 2 if counts[-1] < 4 else len(counts) - 1
    return trim_measure.Search(steps, done, fail, end, 0, 0)


def printed(output, name):
    return trim_measure.printed_value(output, name)


def test_report_prints_the_lock_and_each_reading(capsys):
    assert trim_temperature.report(search([16, 16, 16, 16, 16, 14, 9, 3]), 7, 4) == 0
    output = capsys.readouterr().out
    assert printed(output, "code") == 6
    assert printed(output, "code_vdd") == pytest.approx(1.02)
    assert printed(output, "count_c6") == 9
    assert printed(output, "count_c7") == 3
    assert printed(output, "count_rises") == 0


def test_report_at_the_floor(capsys):
    assert trim_temperature.report(search([16] * 9 + [12]), 7, 4) == 0
    output = capsys.readouterr().out
    assert printed(output, "code") == 9
    assert printed(output, "code_vdd") == pytest.approx(0.90)


def test_report_shows_a_rise(capsys):
    trim_temperature.report(search([16, 16, 12, 14, 2]), 7, 4)
    assert printed(capsys.readouterr().out, "count_rises") == 1


@pytest.mark.parametrize("done, fail", [(False, False), (True, True), (False, True)])
def test_report_fails_without_a_clean_done(capsys, done, fail):
    assert trim_temperature.report(search([16, 16, 3], done, fail), 7, 4) == 1
    output = capsys.readouterr()
    with pytest.raises(ValueError):
        printed(output.out, "code")
    assert "no code" in output.err
