"""Energy of one 16-bit read from the supply charge of an energy run."""

import os
import sys

import stimulus
from pattern_post import read_word, sample_time
from waveforms import WaveformError, load, print_figure

# Only Q0 and Q15 are saved in this run; they stand for the word.
SAVED_BITS = (0, 15)

# ammeters inside the macro, summed over the 16 columns where a part repeats
COLUMNS = 16
BLOCKS = {
    "timing": ["i(v.xdut.xcontrol.vcurrent)"],
    "decoder": ["i(v.xdut.xdecoder.vcurrent)"],
    "array": ["i(v.xdut.xarray.vcurrent)"],
    "restore": [f"i(v.xdut.xcol{k}.vrestore)" for k in range(COLUMNS)],
    "write": [f"i(v.xdut.xcol{k}.vwrite)" for k in range(COLUMNS)],
    "sense": [f"i(v.xdut.xcol{k}.vsense)" for k in range(COLUMNS)],
    "latch": [f"i(v.xdut.xcol{k}.vlatch)" for k in range(COLUMNS)],
    "output": [f"i(v.xdut.xcol{k}.voutput)" for k in range(COLUMNS)],
}


def measure(waves, seq):
    period = waves.at("v(periodmark)", waves.time[-1]) * 1e-9
    vdd = waves.at("v(supplymark)", waves.time[-1])
    reads = [r for r in stimulus.expected_reads(seq) if r[1] == "energy"]
    if len(reads) < 2:
        raise ValueError("the sequence has fewer than two energy reads")
    for index, _, _, expected in reads:
        levels = read_word(waves, sample_time(index, period), vdd, SAVED_BITS)
        for bit, value in zip(SAVED_BITS, levels):
            if value != (expected >> bit) & 1:
                raise ValueError(f"cycle {index}: Q{bit} did not toggle as the energy run needs")
    start = stimulus.edge_time(reads[0][0], period)
    stop = stimulus.edge_time(reads[-1][0] + 1, period)
    def energy_pj(names):
        return vdd * sum(waves.integral(name, start, stop) for name in names) / len(reads) * 1e12

    figures = {"read_pj": energy_pj(["i(vidd)"])}
    parts = {f"{block}_pj": energy_pj(names) for block, names in BLOCKS.items()}
    figures.update(parts)
    figures["columns_pj"] = sum(parts[f"{block}_pj"] for block in ("restore", "write", "sense", "latch", "output"))

    # registers, power switches, monitor and leakage
    figures["other_pj"] = figures["read_pj"] - sum(parts.values())
    return figures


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
