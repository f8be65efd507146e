"""Energy of one 16-bit read from the supply charge of an energy run."""

import os
import sys

import stimulus
from pattern_post import sample_time
from waveforms import WaveformError, load, print_figure


def read_word_two(waves, when, vdd):
    """Only Q0 and Q15 are saved in this run; they stand for the word."""
    result = {}
    for bit in (0, 15):
        level = waves.at(f"v(q{bit})", when)
        result[bit] = 1 if level >= 0.7 * vdd else 0 if level <= 0.3 * vdd else None
    return result


def measure(waves, seq):
    period = waves.at("v(periodmark)", waves.time[-1]) * 1e-9
    vdd = waves.at("v(supplymark)", waves.time[-1])
    reads = [r for r in stimulus.expected_reads(seq) if r[1] == "energy"]
    if len(reads) < 2:
        raise ValueError("the sequence has fewer than two energy reads")
    for index, _, _, expected in reads:
        bits = read_word_two(waves, sample_time(index, period), vdd)
        for bit, value in bits.items():
            if value != (expected >> bit) & 1:
                raise ValueError(f"cycle {index}: Q{bit} did not toggle as the energy run needs")
    start = stimulus.edge_time(reads[0][0], period)
    stop = stimulus.edge_time(reads[-1][0] + 1, period)
    charge = waves.integral("i(vidd)", start, stop)
    return {"read_pj": vdd * charge / len(reads) * 1e12}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(load(os.path.join(folder, "energy.dat")), stimulus.energy_sequence())
    except (WaveformError, ValueError) as error:
        print(f"energy_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
