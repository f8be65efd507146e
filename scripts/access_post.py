"""Clock-to-Q access time of the slowest bit from an access run, with the read path's split and row guard and
the write driver's timing against the word line."""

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
WEN = "v(xdut.wen)"
# the word line counts as off below this fraction of the supply
WORD_LINE_OFF = 0.1
PREDECODE = [f"v(xdut.xdecoder.p{group}{line})" for group in "ab" for line in range(4)]


def clock_edge(waves, index, period, vdd):
    nominal = stimulus.edge_time(index, period)
    edge = waves.first_crossing(CLOCK, vdd / 2, nominal - EDGE_WINDOW * period,
                                nominal + EDGE_WINDOW * period, rising=True)
    if edge is None:
        raise ValueError(f"no rising clock edge near {nominal:g} s")
    return edge


def highest(waves, name, start, stop):
    """Highest sample of a column in [start, stop]."""
    return -lowest_of(waves.time, [-v for v in waves.column(name)], name, start, stop)


def lowest_of(time, values, name, start, stop):
    first = bisect.bisect_left(time, start)
    last = bisect.bisect_right(time, stop)
    if first >= last:
        raise ValueError(f"no samples of {name} between {start:g} and {stop:g} s")
    return min(values[first:last])


def lowest(waves, name, start, stop):
    """Lowest sample of a column in [start, stop]."""
    return lowest_of(waves.time, waves.column(name), name, start, stop)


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


def write_path(waves, seq, reads, period, vdd):
    """WEN lead over the selected word line's rise and release after its fall (worst over the writes), lowest
    undriven bitline during the writes, highest WEN during the reads."""
    writes = [(index, cycle) for index, cycle in enumerate(seq) if cycle.ce and cycle.we and not cycle.sleep]
    if not writes:
        raise ValueError("the sequence has no writes")
    leads = []
    releases = []
    far = None
    for index, cycle in writes:
        edge = clock_edge(waves, index, period, vdd)
        line = f"v(xdut.wl{cycle.address})"
        enable = waves.first_crossing(WEN, vdd / 2, edge, edge + period / 2, rising=True)
        if enable is None:
            raise ValueError(f"WEN did not rise in the write at {edge:g} s")
        selected = waves.first_crossing(line, vdd / 2, edge, edge + period / 2, rising=True)
        if selected is None:
            raise ValueError(f"{line} did not rise in the write at {edge:g} s")
        leads.append(selected - enable)

        # the driver must hold its bitline until the word line is off
        released = waves.first_crossing(WEN, vdd / 2, enable, edge + period, rising=False)
        if released is None:
            raise ValueError(f"WEN did not fall in the write at {edge:g} s")
        closed = waves.first_crossing(line, WORD_LINE_OFF * vdd, selected, edge + period, rising=False)
        if closed is None:
            raise ValueError(f"{line} did not fall in the write at {edge:g} s")
        releases.append(released - closed)

        # a 1 is written by pulling BLB, so BL is the side left to the cross-coupled pull-ups
        for bit in range(stimulus.BITS):
            side = "bl" if (cycle.data >> bit) & 1 else "blb"
            level = lowest(waves, f"v(xdut.{side}{bit})", edge, edge + period)
            far = level if far is None else min(far, level)
    stray = max(highest(waves, WEN, clock_edge(waves, index, period, vdd), stimulus.edge_time(index + 1, period))
                for index, _, _, _ in reads)
    return {"wen_lead_ps": 1e12 * min(leads), "wen_release_ps": 1e12 * min(releases),
            "write_far_bitline_mv": 1e3 * far, "read_wen_mv": 1e3 * stray}


def measure(waves, seq, writes=True):
    """Read figures of the access reads of seq, and with writes the write driver's figures too."""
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
    if writes:
        figures.update(write_path(waves, seq, reads, period, vdd))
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
