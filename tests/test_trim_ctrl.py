# Trim controller RTL in Icarus against a scripted monitor and tester

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def build(folder, sample_rise=4):
    program = folder / f"tb_{sample_rise}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Ptb_trim_ctrl.SAMPLE_RISE={sample_rise}", "-o", str(program),
                    str(ROOT / "rtl" / "trim_ctrl.sv"), str(ROOT / "tests" / "tb_trim_ctrl.sv")],
                   check=True, capture_output=True, text=True)
    return program


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return build(tmp_path_factory.mktemp("trim_ctrl"))


def run(program, case, guard=4, ack="normal", start_state=0):
    done = subprocess.run(["vvp", "-n", str(program), f"+words={CASES / f'trim_{case}.hex'}", f"+guard={guard}",
                           f"+ack={ack}", f"+start_state={start_state}"],
                          capture_output=True, text=True, timeout=60, check=True)
    assert "error" not in done.stdout.lower() + done.stderr.lower(), done.stdout + done.stderr
    result = re.search(r"result done=(\d) fail=(\d) code=(\d+) steps=(\d+) violations=(\d+)", done.stdout)
    assert result, done.stdout
    steps = [(int(code), int(stages)) for code, stages in re.findall(r"step code=(\d+) stages=(\d+)", done.stdout)]
    return tuple(map(int, result.groups())), steps


# case, guard, done, fail, code, judged readings
SEARCHES = [
    ("fail0", 4, 1, 1, 0, 1),
    ("lock1", 4, 1, 0, 0, 2),
    ("lock5", 4, 1, 0, 4, 6),
    ("lock9", 4, 1, 0, 8, 10),
    ("floor", 4, 1, 0, 9, 10),
    ("floor", 15, 1, 0, 6, 8),
    ("scrambled", 4, 1, 0, 4, 6),
    ("scrambled", 9, 1, 0, 2, 4),
]


@pytest.mark.parametrize("start_state", [0, 1])
@pytest.mark.parametrize("case, guard, done, fail, code, steps", SEARCHES)
def test_search_ends(program, case, guard, done, fail, code, steps, start_state):
    (got_done, got_fail, got_code, got_steps, violations), _ = run(program, case, guard, start_state=start_state)
    assert (got_done, got_fail, got_code, got_steps, violations) == (done, fail, code, steps, 0)


def test_scrambled_word_counts_ones(program):
    _, steps = run(program, "scrambled", 9)
    assert steps == [(0, 16), (1, 16), (2, 16), (3, 8)]


@pytest.mark.parametrize("ack", ["none", "held"])
def test_broken_tester_fails(program, ack):
    (done, fail, code, steps, violations), _ = run(program, "lock5", ack=ack)
    assert (done, fail, violations) == (1, 1, 0)


# A controller that reads the first capture, or one a cycle late, sees the inverse and ends elsewhere.
@pytest.mark.parametrize("sample_rise", [2, 3, 5])
def test_wrong_sample_edge_is_caught(tmp_path, sample_rise):
    (done, fail, code, steps, violations), _ = run(build(tmp_path, sample_rise), "lock5")
    assert (done, fail, code) != (1, 0, 4)


def test_missing_case_fails(program):
    with pytest.raises(subprocess.CalledProcessError):
        subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60, check=True)
