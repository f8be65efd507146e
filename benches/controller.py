"""Controller bench: the trim controller RTL around the real-number model, over the die and tester cases."""

import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN_LIST = CASES / "controller_runs.txt"
CONTROLLER = ROOT / "rtl" / "trim_ctrl.sv"
MODEL_FOLDER = ROOT / "rtl" / "model"
BENCH = [ROOT / "tests" / "tb_controller_tester.sv", ROOT / "tests" / "tb_controller.sv"]

TESTERS = ("normal", "early", "late", "held", "silent")
GARBLES = ("plain", "reversed", "bubble", "scattered", "stuck")
CODES = 10
FLOOR_CODE = 9


@dataclasses.dataclass(frozen=True)
class Run:
    die: str
    tester: str
    misbehave_from: int
    gauge: str
    guard: int
    pad: int
    limit: int

    def label(self):
        return f"{self.die} {self.tester} from {self.misbehave_from} {self.gauge} guard {self.guard}"


@dataclasses.dataclass(frozen=True)
class Outcome:
    requests: tuple
    code: int
    fail: bool


@dataclasses.dataclass(frozen=True)
class Observation:
    readings: tuple
    words: tuple
    requests: tuple
    done: bool
    fail: bool
    code: int
    dropped: bool
    violations: int


def parse_runs(text):
    runs = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 7:
            raise ValueError(f"run list line {number}: expected 7 fields, found {len(fields)}")
        die, tester, misbehave_from, gauge, guard, pad, limit = fields
        if not re.fullmatch(r"[a-z0-9_]+", die):
            raise ValueError(f"run list line {number}: bad die name {die!r}")
        if tester not in TESTERS:
            raise ValueError(f"run list line {number}: unknown tester {tester!r}")
        if gauge not in GARBLES:
            raise ValueError(f"run list line {number}: unknown gauge garble {gauge!r}")
        try:
            misbehave_from, guard, pad, limit = (int(value) for value in (misbehave_from, guard, pad, limit))
        except ValueError:
            raise ValueError(f"run list line {number}: from, guard, pad and limit must be integers") from None
        if misbehave_from < 1 or not 0 <= guard <= 15 or not 0 <= pad <= 15 or limit < 16:
            raise ValueError(f"run list line {number}: from, guard, pad or limit out of range")
        runs.append(Run(die, tester, misbehave_from, gauge, guard, pad, limit))
    if not runs:
        raise ValueError("the run list holds no run")
    return runs


def is_thermometer(word):
    return word & (word + 1) == 0


def expected_search(readings, guard):
    """Codes asked for, final code and fail flag of a search over gauge counts per code."""
    if len(readings) != CODES:
        raise ValueError(f"expected {CODES} readings, found {len(readings)}")
    requests = []
    for code, count in enumerate(readings):
        requests.append(code)
        if count < guard:
            if code == 0:
                return Outcome(tuple(requests), 0, True)
            requests.append(code - 1)
            return Outcome(tuple(requests), code - 1, False)
        if code == FLOOR_CODE:
            break
    return Outcome(tuple(requests), FLOOR_CODE, False)


def expected_outcome(run, readings):
    search = expected_search(readings, run.guard)
    # A tester that holds or never gives its acknowledge ends the search with fail at that request.
    if run.tester in ("held", "silent") and run.misbehave_from <= len(search.requests):
        requests = search.requests[:run.misbehave_from]
        return Outcome(requests, requests[-1], True)
    return search


def integers(fields, low, high, what):
    try:
        values = tuple(int(field) for field in fields)
    except ValueError:
        raise ValueError(f"{what} holds a value that is not an integer") from None
    if any(not low <= value <= high for value in values):
        raise ValueError(f"{what} holds a value outside {low} to {high}")
    return values


def parse_log(text):
    found = {}
    violation_lines = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0]
        if keyword == "violation":
            violation_lines += 1
            continue
        if keyword not in ("references", "words", "requests", "outcome"):
            raise ValueError(f"unexpected line in the bench log: {line!r}")
        if keyword in found:
            raise ValueError(f"the bench log has more than one {keyword} line")
        found[keyword] = fields[1:]
    missing = [keyword for keyword in ("references", "words", "requests", "outcome") if keyword not in found]
    if missing:
        raise ValueError(f"the bench log has no {', '.join(missing)} line")

    readings = integers(found["references"], 0, 16, "references")
    if len(readings) != CODES:
        raise ValueError(f"references holds {len(readings)} counts, not {CODES}")
    if len(found["words"]) != CODES or not all(re.fullmatch(r"[0-9a-f]{4}", word) for word in found["words"]):
        raise ValueError(f"words must be {CODES} four-digit hexadecimal words")
    words = tuple(int(word, 16) for word in found["words"])
    if tuple(bin(word).count("1") for word in words) != readings:
        raise ValueError("references do not count the ones of words")
    requests = integers(found["requests"], 0, 15, "requests")

    outcome = " ".join(found["outcome"])
    match = re.fullmatch(r"done ([01]) fail ([01]) code (\d+) dropped ([01]) violations (\d+)", outcome)
    if not match:
        raise ValueError(f"unreadable outcome line: {outcome!r}")
    done, fail, code, dropped, violations = (int(value) for value in match.groups())
    if code > 15:
        raise ValueError(f"outcome code {code} is not a 4-bit code")
    if violations != violation_lines:
        raise ValueError(f"outcome counts {violations} violations, the log lists {violation_lines}")
    return Observation(readings, words, requests, bool(done), bool(fail), code, bool(dropped), violations)


def judge(observation, expected):
    """Every wrong code, flag, hang or missing done of one run, as words."""
    missed = []
    if not observation.done:
        missed.append("no done")
    else:
        if observation.code != expected.code:
            missed.append(f"code {observation.code} for {expected.code}")
        if observation.fail != expected.fail:
            missed.append(f"fail {int(observation.fail)} for {int(expected.fail)}")
        if observation.requests != expected.requests:
            missed.append("requests " + " ".join(map(str, observation.requests)) + " for "
                          + " ".join(map(str, expected.requests)))
        if observation.dropped:
            missed.append("done, code or fail not held")
    if observation.violations:
        missed.append(f"{observation.violations} handshake violations")
    return missed


def steps_back(expected):
    return not expected.fail and len(expected.requests) > 1 and expected.requests[-1] == expected.requests[-2] - 1


def coverage_gaps(results):
    """What the runs must still exercise, so that a change of the model or of a die cannot hollow the bench."""
    gaps = []
    normal = [expected for run, _, expected in results if run.tester == "normal" and run.gauge == "plain"]
    if not any(expected.fail and expected.code == 0 for expected in normal):
        gaps.append("a die that fails at code 0")
    if not any(steps_back(expected) for expected in normal):
        gaps.append("a die that steps back once")
    if not any(not expected.fail and expected.code == FLOOR_CODE for expected in normal):
        gaps.append("a die that ends at the floor")
    if not any(observation.readings[code] == run.guard for run, observation, expected in results
               for code in expected.requests):
        gaps.append("a judged reading equal to the guard")
    for tester in ("held", "silent"):
        if not any(run.tester == tester and expected.fail for run, _, expected in results):
            gaps.append(f"a {tester} tester that ends a search")
    if not any(run.tester == "early" and steps_back(expected) for run, _, expected in results):
        gaps.append("an early tester on a die that steps back")
    if not any(run.tester == "late" for run, _, _ in results):
        gaps.append("a late tester")
    for garble in GARBLES[1:]:
        if not any(run.gauge == garble and not all(map(is_thermometer, observation.words))
                   for run, observation, _ in results):
            gaps.append(f"a {garble} gauge word that is not a thermometer code")
    return gaps


def model_sources():
    sources = sorted(MODEL_FOLDER.glob("*.sv"))
    if MODEL_FOLDER / "maetrim_model.sv" not in sources:
        raise RuntimeError(f"no real-number model in {MODEL_FOLDER}")
    return sources


def build(folder, die, limit, controller=CONTROLLER):
    parameters = CASES / f"controller_die_{die}.svh"
    if not parameters.is_file():
        raise RuntimeError(f"no die case {parameters}")
    include = folder / f"die_{die}"
    include.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(parameters, include / "model_params.svh")
    program = folder / f"controller_{die}_{limit}.vvp"
    sources = [controller] + model_sources() + BENCH
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(include), "-s", "tb_controller",
                               f"-Ptb_controller.ACK_CYCLES={limit}", "-o", str(program)]
                              + [str(path) for path in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed on die {die}: {(compiled.stdout + compiled.stderr).strip()}")
    return program


def simulate(program, run, log):
    done = subprocess.run(["vvp", "-n", str(program), f"+tester={run.tester}", f"+misbehave_from={run.misbehave_from}",
                           f"+gauge={run.gauge}", f"+guard={run.guard}", f"+pad={run.pad}"],
                          capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        raise RuntimeError(f"vvp ended with {done.returncode} on {run.label()}: {(done.stdout + done.stderr).strip()}")
    return done.stdout


def run_all(folder, runs, controller=CONTROLLER):
    folder.mkdir(parents=True, exist_ok=True)
    programs = {}
    results = []
    for index, run in enumerate(runs, 1):
        key = (run.die, run.limit)
        if key not in programs:
            programs[key] = build(folder, run.die, run.limit, controller)
        observation = parse_log(simulate(programs[key], run, folder / f"controller_run{index:02d}.log"))
        expected = expected_outcome(run, observation.readings)
        results.append((run, observation, expected))
    return results


def describe(index, run, observation, expected, missed):
    got = f"code {observation.code} fail {int(observation.fail)}" if observation.done else "no done"
    verdict = "ok" if not missed else "MISSED: " + "; ".join(missed)
    return (f"run {index:02d} {run.label()}: readings {' '.join(map(str, observation.readings))}; "
            f"expected code {expected.code} fail {int(expected.fail)}, got {got}; {verdict}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "controller"))
    results = run_all(folder, parse_runs(RUN_LIST.read_text()))
    failures = 0
    for index, (run, observation, expected) in enumerate(results, 1):
        missed = judge(observation, expected)
        failures += len(missed)
        print(describe(index, run, observation, expected, missed))
    print(f"runs = {len(results)}")
    print(f"failures = {failures}")
    gaps = coverage_gaps(results)
    if gaps:
        raise RuntimeError("the runs no longer cover " + ", ".join(gaps))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"controller: {error}", file=sys.stderr)
        sys.exit(1)
