"""Reset release against CLK edges over a sweep of SLEEP phase."""

import math
import os
import sys

from waveforms import print_figure

FIELDS = ("phase", "sleep", "release", "edge3", "period", "vddp", "half")
EXPECTED_RUNS = 23
# The first access is accepted at the fourth rising edge after SLEEP falls.
ACCESS_EDGE = 4


def parse(text):
    runs = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        tokens = line.split()
        if len(tokens) != 2 * len(FIELDS) or tokens[0::2] != list(FIELDS):
            raise ValueError(f"line {number}: not a wake record: {line!r}")
        try:
            values = [float(token) for token in tokens[1::2]]
        except ValueError as error:
            raise ValueError(f"line {number}: {error}") from error
        if any(not math.isfinite(v) for v in values):
            raise ValueError(f"line {number}: not a number")
        run = dict(zip(FIELDS, values))
        for name in ("sleep", "release", "edge3", "period", "vddp"):
            if run[name] <= 0:
                raise ValueError(f"line {number}: {name} was not measured")
        runs.append(run)
    return runs


def edges_between(run, start, stop):
    """Rising CLK edges in (start, stop], from the measured third edge and the period."""
    first = math.floor((start - run["edge3"]) / run["period"]) + 1
    last = math.floor((stop - run["edge3"]) / run["period"])
    return max(0, last - first + 1)


def access_edge_time(run):
    first = math.floor((run["sleep"] - run["edge3"]) / run["period"]) + 1
    return run["edge3"] + (first + ACCESS_EDGE - 1) * run["period"]


def measure(runs):
    if len(runs) != EXPECTED_RUNS:
        raise ValueError(f"{len(runs)} wake runs, expected {EXPECTED_RUNS}")
    edges = [edges_between(run, run["sleep"], run["release"]) for run in runs]
    margins = [access_edge_time(run) - run["release"] for run in runs]
    vddp = [run["vddp"] / (2 * run["half"]) * 100 for run in runs]
    return {
        "release_edges_max": max(edges),
        "release_edges_min": min(edges),
        "access_margin_ns": min(margins) * 1e9,
        "vddp_at_release_pct": min(vddp),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "wake.txt")) as handle:
            figures = measure(parse(handle.read()))
    except (OSError, ValueError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
