# Controller bench and reset test: run list, expected searches, log reading and counting

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import controller  # noqa: E402
import reset  # noqa: E402

CASES = ROOT / "tests" / "cases"
LOG = (CASES / "controller_log_partial.txt").read_text()
PARTIAL = (16, 16, 16, 9, 0, 0, 0, 0, 0, 0)


def run(tester="normal", misbehave_from=1, gauge="plain", guard=4):
    return controller.Run("partial", tester, misbehave_from, gauge, guard, 7, 64)


def mutant(tmp_path, old, new):
    text = controller.CONTROLLER.read_text()
    assert text.count(old) == 1
    path = tmp_path / "trim_ctrl.sv"
    path.write_text(text.replace(old, new))
    return path


# run list

def test_committed_run_list_reads():
    runs = controller.parse_runs(controller.RUN_LIST.read_text())
    assert len(runs) == 30
    assert runs[0] == controller.Run("slow", "normal", 1, "plain", 4, 7, 64)
    assert {run.tester for run in runs} == set(controller.TESTERS)
    assert {run.gauge for run in runs} == set(controller.GARBLES)


@pytest.mark.parametrize("line", [
    "partial normal 1 plain 4 7",
    "partial normal 1 plain 4 7 64 extra",
    "partial prompt 1 plain 4 7 64",
    "partial normal 1 twisted 4 7 64",
    "partial normal one plain 4 7 64",
    "partial normal 0 plain 4 7 64",
    "partial normal 1 plain 16 7 64",
    "partial normal 1 plain 4 7 8",
    "Partial/x normal 1 plain 4 7 64",
])
def test_garbled_run_line_fails(line):
    with pytest.raises(ValueError):
        controller.parse_runs("# die tester from gauge guard pad limit\n" + line + "\n")


def test_empty_run_list_fails():
    with pytest.raises(ValueError):
        controller.parse_runs("# nothing here\n\n")


# expected search

@pytest.mark.parametrize("readings, guard, requests, code, fail", [
    ((1, 0, 0, 0, 0, 0, 0, 0, 0, 0), 4, (0,), 0, True),
    ((10, 2, 0, 0, 0, 0, 0, 0, 0, 0), 4, (0, 1, 0), 0, False),
    (PARTIAL, 4, (0, 1, 2, 3, 4, 3), 3, False),
    (PARTIAL, 10, (0, 1, 2, 3, 2), 2, False),
    # a reading equal to the guard is not below it
    ((16, 16, 16, 16, 16, 4, 0, 0, 0, 0), 4, (0, 1, 2, 3, 4, 5, 6, 5), 5, False),
    ((16, 16, 16, 16, 16, 16, 16, 16, 10, 2), 4, (0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 8), 8, False),
    ((16, 16, 16, 16, 16, 16, 16, 16, 13, 4), 4, tuple(range(10)), 9, False),
    ((1, 0, 0, 0, 0, 0, 0, 0, 0, 0), 0, tuple(range(10)), 9, False),
])
def test_expected_search(readings, guard, requests, code, fail):
    assert controller.expected_search(readings, guard) == controller.Outcome(requests, code, fail)


def test_expected_search_needs_every_code():
    with pytest.raises(ValueError):
        controller.expected_search(PARTIAL[:9], 4)


@pytest.mark.parametrize("tester, misbehave_from, requests, code, fail", [
    ("normal", 1, (0, 1, 2, 3, 4, 3), 3, False),
    ("early", 1, (0, 1, 2, 3, 4, 3), 3, False),
    ("late", 1, (0, 1, 2, 3, 4, 3), 3, False),
    ("held", 1, (0,), 0, True),
    ("silent", 4, (0, 1, 2, 3), 3, True),
    ("held", 6, (0, 1, 2, 3, 4, 3), 3, True),
    ("silent", 7, (0, 1, 2, 3, 4, 3), 3, False),
])
def test_expected_outcome_of_each_tester(tester, misbehave_from, requests, code, fail):
    expected = controller.expected_outcome(run(tester, misbehave_from), PARTIAL)
    assert expected == controller.Outcome(requests, code, fail)


@pytest.mark.parametrize("word, thermometer", [
    (0x0000, True), (0x0001, True), (0x01FF, True), (0xFFFF, True),
    (0x0017, False), (0x8000, False), (0xF000, False), (0x8421, False),
])
def test_is_thermometer(word, thermometer):
    assert controller.is_thermometer(word) == thermometer


# bench log

def test_log_reads():
    observation = controller.parse_log(LOG)
    assert observation.readings == PARTIAL
    assert observation.words[3] == 0x01FF
    assert observation.requests == (0, 1, 2, 3, 4, 3)
    assert (observation.done, observation.fail, observation.code) == (True, False, 3)
    assert (observation.dropped, observation.violations) == (False, 0)


def test_log_of_a_hang_reads():
    observation = controller.parse_log((CASES / "controller_log_hang.txt").read_text())
    assert (observation.done, observation.code, observation.violations) == (False, 4, 1)


@pytest.mark.parametrize("damage", [
    lambda text: "",
    lambda text: text.replace("outcome", "result"),
    lambda text: text + "VVP ERROR: something\n",
    lambda text: text + "outcome done 1 fail 0 code 3 dropped 0 violations 0\n",
    lambda text: text.replace("references 16 16 16 9 0", "references 16 16 9 0"),
    lambda text: text.replace("references 16 16 16 9", "references 16 16 17 9"),
    lambda text: text.replace("01ff", "00ff"),
    lambda text: text.replace("01ff", "1ff"),
    lambda text: text.replace("requests 0 1 2 3 4 3", "requests 0 1 2 3 4 x"),
    lambda text: text.replace("violations 0", "violations 1"),
    lambda text: text.replace("code 3 dropped", "code 16 dropped"),
    lambda text: text.replace("fail 0 code", "fail 2 code"),
])
def test_garbled_log_fails(damage):
    with pytest.raises(ValueError):
        controller.parse_log(damage(LOG))


# counting

def observation(**changes):
    fields = dict(readings=PARTIAL, words=(), requests=(0, 1, 2, 3, 4, 3), done=True, fail=False, code=3,
                  dropped=False, violations=0)
    fields.update(changes)
    return controller.Observation(**fields)


EXPECTED = controller.Outcome((0, 1, 2, 3, 4, 3), 3, False)


def test_right_search_counts_nothing():
    assert controller.judge(observation(), EXPECTED) == []


@pytest.mark.parametrize("changes, count", [
    (dict(code=2, requests=(0, 1, 2, 3, 4, 2)), 2),
    (dict(code=4, requests=(0, 1, 2, 3, 4, 5, 4)), 2),
    (dict(fail=True), 1),
    (dict(code=2, fail=True, requests=(0, 1, 2)), 3),
    (dict(requests=(0, 1, 2, 3, 4, 5, 3)), 1),
    (dict(dropped=True), 1),
    (dict(violations=3), 1),
    (dict(done=False, code=4, requests=(0, 1, 2, 3, 4)), 1),
    (dict(done=False, violations=1), 2),
])
def test_each_wrong_code_flag_hang_and_done_counts(changes, count):
    assert len(controller.judge(observation(**changes), EXPECTED)) == count


def test_coverage_gaps_name_what_is_missing():
    results = [(run(), observation(), EXPECTED)]
    gaps = controller.coverage_gaps(results)
    assert "a die that fails at code 0" in gaps
    assert "a die that ends at the floor" in gaps
    assert "a late tester" in gaps
    assert "a die that steps back once" not in gaps


# whole bench, one run

def test_bench_runs_a_die(tmp_path):
    results = controller.run_all(tmp_path, [controller.Run("guard", "early", 1, "scattered", 4, 7, 64)])
    (_, observed, expected), = results
    assert observed.readings == (16, 16, 16, 16, 16, 4, 0, 0, 0, 0)
    assert expected.code == 5
    assert controller.judge(observed, expected) == []


# A controller that judges the first capture reads the old supply of an early tester, and goes one code too far.
def test_bench_catches_the_first_capture(tmp_path):
    slip = mutant(tmp_path, "parameter int SAMPLE_RISE = 4,", "parameter int SAMPLE_RISE = 2,")
    (_, observed, expected), = controller.run_all(tmp_path, [controller.Run("guard", "early", 1, "plain", 4, 7, 64)],
                                                  slip)
    assert (expected.code, observed.code) == (5, 6)
    assert "code 6 for 5" in controller.judge(observed, expected)


def test_bench_without_its_die_fails(tmp_path):
    with pytest.raises(RuntimeError):
        controller.run_all(tmp_path, [controller.Run("missing", "normal", 1, "plain", 4, 7, 64)])


# reset test

def test_reset_log_reads():
    assert reset.unknown_outputs((CASES / "controller_reset_log.txt").read_text()) == 2
    assert reset.unknown_outputs("reset test checks 40 unknown output bits 0\n") == 0


@pytest.mark.parametrize("log", [
    "",
    "reset test checks 40 unknown output bits\n",
    "reset test checks 0 unknown output bits 0\n",
    "reset test checks 40 unknown output bits 0\nreset test checks 40 unknown output bits 0\n",
])
def test_garbled_reset_log_fails(log):
    with pytest.raises(ValueError):
        reset.unknown_outputs(log)


def test_reset_test_passes_the_controller(tmp_path):
    assert reset.unknown_outputs(reset.run(tmp_path)) == 0


def test_reset_test_catches_a_flag_left_out_of_reset(tmp_path):
    slip = mutant(tmp_path, "            fail <= 1'b0;\n        end else begin\n            case",
                  "        end else begin\n            case")
    assert reset.unknown_outputs(reset.run(tmp_path / "run", [slip, ROOT / "tests" / "reset_test.sv"])) == 1
