"""Trim bench: both searches on the monitor with the controller RTL, then checkerboard and inverse at the trimmed supply."""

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
    # The checkerboard starts beside the searches at the supply on which they are characterized to end, and it runs
    # again at the searches' supply if they end anywhere else. The figure always comes from a run at the trimmed
    # supply.
    code = characterized.trim_code(os.environ["SIGNOFF_CORNER"])
    guess = None if code is None else trim_measure.code_volts(code)
    early = None
    try:
        if guess is not None:
            early_folder = trim_search.pattern_folder(folder, guess, "function")
            early = trim_search.start_pattern(early_folder, guess, "function")
        searches = trim_search.run_searches(folder, trim_search.macro_monitor())
        complete = trim_search.print_figures(searches)

        # With no locked search there is no supply to check, so the run fails without an errors figure.
        volts = trim_measure.trimmed_volts(searches)
        if volts is None:
            raise RuntimeError("no search ended with done and without fail, so there is no trimmed supply")
        print(f"trimmed_vdd = {volts:.3f}")
        sys.stdout.flush()
        # checkerboard and inverse after a wake from power-up at the trimmed supply
        if early is not None and abs(volts - guess) < 1e-9:
            errors = trim_search.finish_pattern(early_folder, guess, "function", *early)
        else:
            if early is not None:
                print(f"trim: the searches ended at {volts:.3f} V, so the run started at {guess:.3f} V is dropped",
                      file=sys.stderr)
                trim_search.stop_process(*early)
            errors = trim_search.run_pattern(folder, volts, "function")
        print(f"errors = {errors}")
        return 0 if complete else 1
    finally:
        if early is not None:
            trim_search.stop_process(*early)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
