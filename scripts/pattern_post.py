"""Bit errors, retention, wake time and sleep current from a pattern run."""

import argparse
import os
import sys

import characterized
import stimulus
from waveforms import WaveformError, load, print_figure

# Q above 0.7 VDD reads 1 and below 0.3 VDD reads 0; anything between is an error.
HIGH = 0.7
LOW = 0.3
# VDDP must have collapsed, and VDDA settled on VRET, before SLEEP is released.
VDDP_COLLAPSED_V = 0.1
VDDA_SETTLED_V = 0.020
CHECK_BEFORE_WAKE = 0.1
# The sleep current is averaged over the last cycles of the final sleep, and again over as many cycles that end
# earlier, so that the drift between the two shows whether it has settled.
SLEEP_WINDOW_CYCLES = 10
SLEEP_DRIFT_CYCLES = 40


def q_name(bit):
    return f"v(q{bit})"


def logic_level(level, vdd):
    """1, 0, or None where the level is undecided."""
    if level >= HIGH * vdd:
        return 1
    if level <= LOW * vdd:
        return 0
    return None


def read_word(waves, when, vdd, bits=range(stimulus.BITS), node="q"):
    """Levels of the named output bits at a time, as logic_level gives them."""
    return [logic_level(waves.at(f"v({node}{bit})", when), vdd) for bit in bits]


def gauge_reading(waves, when, vdd):
    """GAUGE at the pins as a stage count, or None unless it is a thermometer code."""
    bits = read_word(waves, when, vdd, node="g")
    if None in bits:
        return None
    count = sum(bits)
    return count if bits == [1] * count + [0] * (stimulus.BITS - count) else None


def bit_errors(bits, expected):
    return sum(1 for bit, value in enumerate(bits) if value != (expected >> bit) & 1)


def sample_time(cycle_index, period):
    return stimulus.edge_time(cycle_index, period) + stimulus.SAMPLE_PHASE * period


def stopped_sleep(seq):
    """Clock-stopped sleep cycles after the first wake. The power-up sleep stops the clock as well."""
    return [k for k, c in enumerate(seq) if k > stimulus.first_awake(seq) and c.sleep and not c.clock]


def final_sleep(seq):
    """The clock-stopped sleep cycles that end the sequence."""
    first = len(seq)
    while first > 0 and seq[first - 1].sleep and not seq[first - 1].clock:
        first -= 1
    # the power-up sleep is not one
    return list(range(first, len(seq))) if any(not c.sleep for c in seq[:first]) else []


def leakage_windows(seq, period):
    """(start, stop) of the settled window at the end of the final sleep, then of the earlier one."""
    cycles = final_sleep(seq)
    if len(cycles) < SLEEP_WINDOW_CYCLES + SLEEP_DRIFT_CYCLES + 1:
        raise ValueError(f"the sequence does not end in a clock-stopped sleep of more than "
                         f"{SLEEP_WINDOW_CYCLES + SLEEP_DRIFT_CYCLES} cycles")
    end = stimulus.edge_time(cycles[-1] + 1, period)
    settled = (end - SLEEP_WINDOW_CYCLES * period, end)
    earlier = (settled[0] - SLEEP_DRIFT_CYCLES * period, settled[1] - SLEEP_DRIFT_CYCLES * period)
    return settled, earlier


def sleep_current(waves, start, stop):
    """Mean current into the macro from VDD and VRET; the ammeters read positive into the macro."""
    return waves.mean("i(vidd)", start, stop) + waves.mean("i(viret)", start, stop)


def settle_time(waves, expected, start, stop, vdd):
    """Last time a Q bit crossed half supply on its way to its expected level."""
    latest = start
    for bit in range(stimulus.BITS):
        crossing = waves.last_crossing(q_name(bit), vdd / 2, start, stop)
        if crossing is not None:
            latest = max(latest, crossing)
    return latest


def has_sleep(seq):
    """True where the sequence sleeps with the clock stopped, beyond its power-up wake."""
    return bool(stopped_sleep(seq))


def measure(waves, seq):
    period = waves.at("v(periodmark)", waves.time[-1]) * 1e-9
    vdd = waves.at("v(supplymark)", waves.time[-1])
    if not 1e-9 <= period <= 1e-6 or not 0.5 <= vdd <= 2.0:
        raise ValueError(f"period {period:g} s or supply {vdd:g} V out of range")

    figures = {}
    errors = {"read": 0, "retention": 0}
    first_retention = None
    for index, phase, address, expected in stimulus.expected_reads(seq):
        if expected is None:
            raise ValueError(f"cycle {index} reads word {address} before it is written")
        bits = read_word(waves, sample_time(index, period), vdd)
        wrong = bit_errors(bits, expected)
        if phase in errors:
            errors[phase] += wrong
        if phase == "retention" and first_retention is None:
            first_retention = (index, expected, wrong)

    # Every read counts, those after the sleep too: there the inverse is read back for the first time.
    figures["errors"] = errors["read"] + errors["retention"]
    if not has_sleep(seq):
        # a function or checkerboard run has its power-up wake alone, and no sleep to judge
        return figures

    wake = stimulus.sleep_fall_times(seq, period)[-1]
    check = wake - CHECK_BEFORE_WAKE * period
    vddp = waves.at("v(xdut.vddp)", check)
    vdda_offset = abs(waves.at("v(xdut.vdda)", check) - waves.at("v(vret)", check))
    figures["vddp_sleep_mv"] = vddp * 1e3
    figures["vdda_retention_mv"] = vdda_offset * 1e3
    retention_reads = sum(1 for r in stimulus.expected_reads(seq) if r[1] == "retention")
    if vdda_offset > VDDA_SETTLED_V:
        # the array never sat on VRET, so what came back proves nothing about retention
        errors["retention"] = retention_reads * stimulus.BITS

    figures["retention_errors"] = errors["retention"]

    settled, earlier = leakage_windows(seq, period)
    current = sleep_current(waves, *settled)
    earlier_current = sleep_current(waves, *earlier)
    if current <= 0:
        raise ValueError(f"sleep current {current:g} A is not into the macro")
    figures["sleep_ua"] = current * 1e6
    figures["sleep_earlier_ua"] = earlier_current * 1e6
    figures["sleep_drift_pct"] = (current - earlier_current) / current * 100

    # the supply stays at or above the trimmed one here, so the gauge must read at least the guard
    trim_cycles = [k for k, c in enumerate(seq) if c.phase == "trim"]
    if trim_cycles:
        count = gauge_reading(waves, sample_time(trim_cycles[-1], period), vdd)
        guard = characterized.parameters()["guard_count"]
        figures["gauge_count"] = -1 if count is None else count
        figures["gauge_errors"] = 0 if count is not None and count >= guard else 1

    if first_retention is not None and first_retention[2] == 0 and vddp <= VDDP_COLLAPSED_V:
        index, expected, _ = first_retention
        edge = stimulus.edge_time(index, period)
        settled = settle_time(waves, expected, edge, sample_time(index, period), vdd)
        figures["wake_ns"] = (settled - wake) * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--sequence", choices=("pattern", "function", "checkerboard"), default="pattern")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    path = os.path.join(args.folder, "pattern.dat")
    seq = stimulus.SEQUENCES[args.sequence]()
    try:
        figures = measure(load(path), seq)
    except (WaveformError, ValueError) as error:
        print(f"pattern_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print_figure(name, value)
    if has_sleep(seq) and "wake_ns" not in figures:
        print("pattern_post: no wake time, because the first read after wake failed "
              "or VDDP had not collapsed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
