"""Trim temperature bench: one monitor-only search from gauge state 0, with the code it ends on and each reading."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import characterized  # noqa: E402
import trim_measure  # noqa: E402
import trim_search  # noqa: E402


def padding_code(environment):
    """PAD from the run's parameters (--at pad_code=N), else the characterized code of spice/pad.sp."""
    text = environment.get("SIGNOFF_PAD_CODE", "").strip()
    if not text:
        return characterized.parameters()["pad_code"]
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"pad_code {text!r} is not a number") from None
    if not value.is_integer() or not 0 <= value <= 15:
        raise ValueError(f"pad_code {text} is not a code from 0 to 15")
    return int(value)


def last_param(lines, name):
    """The value that ngspice takes for a .param given more than once: the last one."""
    found = []
    for line in lines:
        statement = re.match(r"(?i)\s*\.param\s+(.*)", line)
        if statement:
            found += re.findall(rf"(?i)(?:^|\s){re.escape(name)}\s*=\s*(\S+)", statement[1])
    if not found:
        raise ValueError(f"no .param {name} in the deck")
    try:
        return float(found[-1])
    except ValueError:
        raise ValueError(f".param {name}={found[-1]} is not a number") from None


def report(search, pad_code, guard):
    """Print the readings and the end of one search. Non-zero unless it ended with done and without fail."""
    print(f"pad_code = {pad_code}")
    print(f"guard = {guard}")
    for step in search.steps:
        print(f"count_c{step.code} = {step.count}")
    print(f"done = {int(search.done)}")
    print(f"fail = {int(search.fail)}")
    print(f"count_rises = {trim_measure.count_rises([search])}")
    print(f"unknown_bits = {sum(step.unknown_bits for step in search.steps)}")
    if not search.locked:
        print(f"trim_temperature: the search ended with done={int(search.done)} and fail={int(search.fail)}, "
              "so it gives no code", file=sys.stderr)
        return 1
    print(f"code = {search.code}")
    print(f"code_vdd = {trim_measure.code_volts(search.code):.3f}")
    return 0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    pad_code = padding_code(os.environ)

    # spice/pad.sp comes after the corner header in the search deck, so its code would beat one from --at.
    # The search deck sets the bench's own code after it.
    monitor = trim_search.macro_monitor()

    # the code that ngspice will see, from a trial deck with its project includes written out
    trial = folder / "deck_check"
    trial.mkdir(parents=True, exist_ok=True)
    seen = last_param(trim_search.inline(trim_search.search_deck(trial, monitor, 0, pad_code=pad_code)), "pad_code")
    if seen != pad_code:
        raise RuntimeError(f"the search deck would run with pad_code={seen:g}, not {pad_code}")

    searches = trim_search.run_searches(folder, monitor, states=(0,), pad_code=pad_code)
    status = report(searches[0], pad_code, trim_search.GUARD)
    print(f"search_cpu_minutes = {trim_search.child_cpu_minutes():.2f}")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trim_temperature: {error}", file=sys.stderr)
        sys.exit(1)
