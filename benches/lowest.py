"""Lowest bench: a trim search, then the checkerboard 100 mV, and where that fails 50 mV, below the trimmed supply."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import trim_measure  # noqa: E402
import trim_search  # noqa: E402

STEPS_MV = (100, 50)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    # one search gives the trimmed supply; the trim bench checks that both start states agree on it
    searches = trim_search.run_searches(folder, trim_search.macro_monitor(), states=(0,))
    volts = trim_measure.trimmed_volts(searches)
    if volts is None:
        raise RuntimeError("no search ended with done and without fail, so there is no trimmed supply")
    print(f"trimmed_vdd = {volts:.3f}")
    sys.stdout.flush()

    # The checkerboard 100 mV below, and 50 mV below only where that fails: a pass bounds the lowest passing
    # supply, so the runs stop at the first.
    errors = []
    for step in STEPS_MV:
        errors.append(trim_search.run_pattern(folder, round(volts - step / 1000, 4), "checkerboard"))
        print(f"errors_{step}mv_below = {errors[-1]}")
        if not errors[-1]:
            break
    print(f"above_lowest_mv = {trim_measure.passing_depth_mv(STEPS_MV[:len(errors)], errors)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"lowest: {error}", file=sys.stderr)
        sys.exit(1)
