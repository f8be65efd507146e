"""Clock-to-Q access time of the slowest bit from an access run."""

import os
import sys

import stimulus
from pattern_post import bit_errors, read_word, sample_time
from waveforms import WaveformError, load, print_figure

CLOCK = "v(clk)"
EDGE_WINDOW = 0.25


def clock_edge(waves, index, period, vdd):
    nominal = stimulus.edge_time(index, period)
    edge = waves.first_crossing(CLOCK, vdd / 2, nominal - EDGE_WINDOW * period,
                                nominal + EDGE_WINDOW * period, rising=True)
    if edge is None:
        raise ValueError(f"no rising clock edge near {nominal:g} s")
    return edge


def measure(waves, seq):
    period = waves.at("v(periodmark)", waves.time[-1]) * 1e-9
    vdd = waves.at("v(supplymark)", waves.time[-1])
    reads = [r for r in stimulus.expected_reads(seq) if r[1] == "access"]
    if not reads:
        raise ValueError("the sequence has no access reads")
    worst = None
    errors = 0
    previous = None
    toggled = set()
    for index, _, _, expected in reads:
        edge = clock_edge(waves, index, period, vdd)
        sample = sample_time(index, period)
        errors += bit_errors(read_word(waves, sample, vdd), expected)
        for bit in range(stimulus.BITS):
            value = (expected >> bit) & 1
            if previous is not None and (previous >> bit) & 1 == value:
                continue
            crossing = waves.first_crossing(f"v(q{bit})", vdd / 2, edge, sample, rising=bool(value))
            if crossing is None:
                if previous is not None:
                    errors += 1
                continue
            toggled.add(bit)
            delay = crossing - edge
            worst = delay if worst is None else max(worst, delay)
        previous = expected
    figures = {"access_errors": errors}
    if errors == 0 and len(toggled) == stimulus.BITS:
        figures["access_ns"] = worst * 1e9
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(load(os.path.join(folder, "access.dat")), stimulus.access_sequence())
    except (WaveformError, ValueError) as error:
        print(f"access_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print_figure(name, value)
    if "access_ns" not in figures:
        print("access_post: no access time, because a read failed or a bit never toggled", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
