"""Reset test of the trim controller in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "trim_ctrl.sv", ROOT / "tests" / "reset_test.sv"]
SUMMARY = re.compile(r"^reset test checks (\d+) unknown output bits (\d+)$", re.MULTILINE)


def unknown_outputs(log):
    summaries = SUMMARY.findall(log)
    if len(summaries) != 1:
        raise ValueError(f"expected one reset test summary, found {len(summaries)}")
    checks, unknown = (int(value) for value in summaries[0])
    if checks == 0:
        raise ValueError("the reset test made no check")
    return unknown


def run(folder, sources=SOURCES):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(program)] + [str(path) for path in sources],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    (folder / "reset_test.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"vvp ended with {done.returncode}: {(done.stdout + done.stderr).strip()}")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    log = run(folder)
    sys.stderr.write(log)
    print(f"unknown_outputs = {unknown_outputs(log)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
