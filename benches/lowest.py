"""Lowest bench: the trim search, then the pattern 50 and 100 mV below the trimmed supply."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import trim_measure  # noqa: E402
import trim_search  # noqa: E402

STEPS_MV = (50, 100)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    searches = trim_search.run_searches(folder, trim_search.macro_monitor())
    volts = trim_measure.trimmed_volts(searches)
    if volts is None:
        raise RuntimeError("no search ended with done and without fail, so there is no trimmed supply")
    print(f"trimmed_vdd = {volts:.3f}")
    sys.stdout.flush()

    # Both runs go side by side to stay inside the bench's time limit. The deeper one counts only if the
    # shallower one passes.
    supplies = [round(volts - step / 1000, 4) for step in STEPS_MV]
    errors = trim_search.run_patterns(folder, supplies)
    for step, supply in zip(STEPS_MV, supplies):
        print(f"errors_{step}mv_below = {errors[supply]}")
    print(f"above_lowest_mv = {trim_measure.passing_depth_mv(STEPS_MV, [errors[supply] for supply in supplies])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"lowest: {error}", file=sys.stderr)
        sys.exit(1)
