"""Clock-to-Q access time of the slowest bit from an access run, with the read path's split and row guard."""

import bisect
import os
import sys

import stimulus
from pattern_post import bit_errors, read_word, sample_time
from waveforms import WaveformError, load, print_figure

CLOCK = "v(clk)"
EDGE_WINDOW = 0.25
SAE = "v(xdut.sae)"
WLEN = "v(xdut.wlen)"
PREDECODE = [f"v(xdut.xdecoder.p{group}{line})" for group in "ab" for line in range(4)]


def clock_edge(waves, index, period, vdd):
    nominal = stimulus.edge_time(index, period)
    edge = waves.first_crossing(CLOCK, vdd / 2, nominal - EDGE_WINDOW * period,
                                nominal + EDGE_WINDOW * period, rising=True)
    if edge is None:
        raise ValueError(f"no rising clock edge near {nominal:g} s")
    return edge


def lowest(waves, name, start, stop):
    """Lowest sample of a column in [start, stop]."""
    time = waves.time
    values = waves.column(name)
    first = bisect.bisect_left(time, start)
    last = bisect.bisect_right(time, stop)
    if first >= last:
        raise ValueError(f"no samples of {name} between {start:g} and {stop:g} s")
    return min(values[first:last])


def read_path(waves, reads, period, vdd):
    """Bitline split at SAE (largest and smallest over bits and reads), lowest bitline, row-change guard."""
    splits = []
    low = None
    guards = []
    previous = None
    for index, _, address, expected in reads:
        edge = clock_edge(waves, index, period, vdd)
        sae = waves.first_crossing(SAE, vdd / 2, edge, edge + period / 2, rising=True)
        if sae is None:
            raise ValueError(f"SAE did not rise in the read at {edge:g} s")
        for bit in range(stimulus.BITS):
            high, other = ("bl", "blb") if (expected >> bit) & 1 else ("blb", "bl")
            splits.append(waves.at(f"v(xdut.{high}{bit})", sae) - waves.at(f"v(xdut.{other}{bit})", sae))
            for side in ("bl", "blb"):
                level = lowest(waves, f"v(xdut.{side}{bit})", edge, edge + period)
                low = level if low is None else min(low, level)

        # the enable must rise after the last predecode line has settled on the new row
        if previous is not None and address != previous:
            enable = waves.first_crossing(WLEN, vdd / 2, edge, edge + period / 2, rising=True)
            if enable is None:
                raise ValueError(f"the word line enable did not rise in the read at {edge:g} s")
            settled = [waves.last_crossing(name, vdd / 2, edge, edge + period / 2) for name in PREDECODE]
            settled = [t for t in settled if t is not None]
            if not settled:
                raise ValueError(f"no predecode line changed in the row change at {edge:g} s")
            guards.append(enable - max(settled))
        previous = address
    if not guards:
        raise ValueError("the sequence has no read that changes the row")
    return {"split_at_sae_mv": 1e3 * max(splits), "split_at_sae_min_mv": 1e3 * min(splits),
            "bitline_low_mv": 1e3 * low, "row_guard_ps": 1e12 * min(guards)}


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
    figures.update(read_path(waves, reads, period, vdd))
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
