"""Trim bench: both searches on the monitor with the controller RTL, then checkerboard and inverse at the trimmed supply."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import trim_measure  # noqa: E402
import trim_search  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    searches = trim_search.run_searches(folder, trim_search.macro_monitor())
    complete = trim_search.print_figures(searches)

    # With no locked search there is no supply to check, so the run fails without an errors figure.
    volts = trim_measure.trimmed_volts(searches)
    if volts is None:
        raise RuntimeError("no search ended with done and without fail, so there is no trimmed supply")
    print(f"trimmed_vdd = {volts:.3f}")
    sys.stdout.flush()
    # checkerboard and inverse after a wake from power-up at the trimmed supply
    print(f"errors = {trim_search.run_pattern(folder, volts, 'function')}")
    return 0 if complete else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
