"""Lock bench: one trim search at the corner's lock period, where the read path fails above the floor."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import characterized  # noqa: E402
import trim_measure  # noqa: E402
import trim_search  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    lock = characterized.lock(os.environ["SIGNOFF_CORNER"])
    print(f"period_ns = {lock.period_ns:g}")
    print(f"pad_code = {lock.pad_code}")
    print(f"expected_code = {lock.code}")
    sys.stdout.flush()

    searches = trim_search.run_searches(folder, trim_search.macro_monitor(), states=(0,), period_ns=lock.period_ns,
                                        pad_code=lock.pad_code)
    search = searches[0]
    for step in search.steps:
        print(f"count_c{step.code} = {step.count}")
    print(f"count_rises = {trim_measure.count_rises(searches)}")
    if not search.locked:
        raise RuntimeError(f"the search ended with done {int(search.done)} and fail {int(search.fail)}")
    print(f"code = {search.code}")
    print(f"code_error = {abs(search.code - lock.code)}")
    print(f"locks_above_floor = {trim_measure.locks_above_floor(searches)}")
    print(f"cpu_minutes = {trim_search.child_cpu_minutes():.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trim_lock: {error}", file=sys.stderr)
        sys.exit(1)
