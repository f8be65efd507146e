"""Bench sequences of the MAETRIM macro and the PWL sources that play them."""

import argparse
import random
import sys
from dataclasses import dataclass, replace

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1

# Inputs change half a period before the rising edge they are sampled on.
INPUT_LEAD = 0.5
# SLEEP moves 0.3 period after the rising edge that ends its cycle.
SLEEP_PHASE = 0.3
# The clock enable moves while the bench clock is low.
ENABLE_PHASE = 0.75
# Q is read just before the next rising edge.
SAMPLE_PHASE = 0.9
EDGE_S = 50e-12
RAMP_CYCLES = 0.5
# The first access is accepted at the fourth rising edge after SLEEP falls.
WAKE_EDGES = 4
# The pattern ends in a clock-stopped sleep this long, in which the sleep current is read once it has settled. At
# ff, 85 C the current from VDD rises for about 600 ns after SLEEP, while the inputs of the output isolation stages
# come back from below VSS, and from 900 ns the sleep current stays within 0.2% of its value at 2 us.
SETTLED_SLEEP_CYCLES = 100
# Cycles of a final sleep before its step ceiling is lifted, so that VDDP and VDDA collapse under the ceiling
QUIET_AFTER = 4


@dataclass(frozen=True)
class Cycle:
    """Inputs for the rising edge that starts a cycle; phase tags reads for checking."""
    ce: int = 0
    we: int = 0
    address: int = 0
    data: int = 0
    sleep: int = 0
    clock: int = 1
    trim: int = 0
    phase: str = ""


def checkerboard(word, inverse=False):
    even = 0x5555 if word % 2 else 0xAAAA
    return (even ^ MASK) if inverse else even


def idle(count, **fields):
    return [Cycle(**fields) for _ in range(count)]


def power_up():
    """Supply ramp and power-up sleep. The bench clock stays stopped, since the flops sit in reset until SLEEP
    falls and each idle edge cost about 300 Newton iterations at the ramp's reltol."""
    return idle(2, sleep=1, clock=0)


def wake_then():
    """SLEEP falls in the first cycle returned; idle until the first accepted edge."""
    return idle(WAKE_EDGES - 1)


def write_words(inverse=False):
    return [Cycle(ce=1, we=1, address=w, data=checkerboard(w, inverse), phase="write") for w in range(WORDS)]


def read_words(phase="read"):
    return [Cycle(ce=1, address=w, phase=phase) for w in range(WORDS)]


def pattern_sequence():
    """Checkerboard written and read, inverse written, then a sleep; the inverse is read back after the wake."""
    seq = power_up()
    seq += wake_then()
    seq += write_words() + read_words() + write_words(inverse=True)
    seq += idle(1)
    # Sleep with the clock stopped for the leakage window. The data, address, write and trim pins sit at 1, so
    # that any path from a pin into the collapsed periphery shows in the sleep current and in VDDP. They fall a
    # cycle before the wake.
    high = {"we": 1, "address": WORDS - 1, "data": MASK, "trim": 1}
    seq += idle(3, sleep=1, **high) + idle(4, sleep=1, clock=0, **high) + idle(1, sleep=1)
    seq += wake_then()
    seq += read_words("retention")
    # TRIM rises half a period ahead of its first edge, so an idle cycle puts that edge under the wake solver
    seq += idle(1)
    # two monitor measurements read at the GAUGE pins, the second judged
    seq += [Cycle(trim=1, phase="trim") for _ in range(4)]
    # SLEEP rises in the idle cycle after the GAUGE pins are read. The last sleep holds the pins at 1 with the clock
    # stopped to the end of the run, so that the sleep current is read where it has settled.
    seq += idle(1)
    seq += idle(SETTLED_SLEEP_CYCLES, sleep=1, clock=0, **high)
    return seq


def function_sequence():
    """Checkerboard and inverse after a wake from power-up, for a supply that the trim search chose."""
    seq = power_up() + wake_then()
    seq += write_words() + read_words() + write_words(inverse=True) + read_words()
    return seq + idle(1)


def checkerboard_sequence():
    """Checkerboard alone after a wake from power-up, for the search of the lowest passing supply."""
    seq = power_up() + wake_then()
    return seq + write_words() + read_words() + idle(1)


def access_sequence():
    seq = power_up() + wake_then()
    seq += [Cycle(ce=1, we=1, address=15, data=MASK, phase="write"),
            Cycle(ce=1, we=1, address=0, data=0, phase="write")]
    for _ in range(2):
        seq += [Cycle(ce=1, address=15, phase="access"), Cycle(ce=1, address=0, phase="access")]
    return seq + idle(1)


def energy_sequence(reads=8):
    seq = power_up() + wake_then()
    seq += [Cycle(ce=1, we=1, address=5, data=0x0000, phase="write"),
            Cycle(ce=1, we=1, address=10, data=MASK, phase="write"),
            Cycle(ce=1, address=5, phase="warm"), Cycle(ce=1, address=10, phase="warm")]
    seq += [Cycle(ce=1, address=5 if k % 2 == 0 else 10, phase="energy") for k in range(reads)]
    return seq + idle(1)


SEQUENCES = {"pattern": pattern_sequence, "function": function_sequence, "checkerboard": checkerboard_sequence,
             "access": access_sequence, "energy": energy_sequence}

# Gear carries the supply ramp and the power-up sleep (at the deck's own reltol), the first wake, every later
# sleep and wake and the monitor's cycles (at 1e-4). The accesses run trapezoidal: the access deck moved by
# under 0.5% against gear at tt, ss and ff and took 17% less CPU at ff. The reads and writes of the benches that count bits also loosen
# reltol to 3e-4, while 1e-3 stopped on 'timestep too small' at node vddboard. The access and energy benches
# time and integrate, and keep 1e-4.
WAKE_SOLVER = ("gear", 1e-4)
ACCESS_SOLVER = ("trap", 1e-4)
LOOSE_ACCESS_SOLVER = ("trap", 3e-4)
LOOSE_BENCHES = ("pattern", "function", "checkerboard")
# At 50 MHz the loose accesses stopped on 'timestep too small' at node vddboard (ss, 0.90 V, -20 C): at
# 463.5 ns trapezoidal, at 1.637 us with gear. Trapezoidal at 1e-4 ran through, so clocks slower than
# LONG_PERIOD_NS keep the tighter tolerance in those cycles.
LONG_PERIOD_NS = 15
LONG_PERIOD_ACCESS_SOLVER = ACCESS_SOLVER


def signal_levels(seq, name):
    """Level of a macro input for each cycle, 0 or 1."""
    if name == "CE":
        return [c.ce for c in seq]
    if name == "WE":
        return [c.we for c in seq]
    if name == "SLEEP":
        return [c.sleep for c in seq]
    if name == "TRIM":
        return [c.trim for c in seq]
    if name == "CLKEN":
        return [c.clock for c in seq]
    if name.startswith("A"):
        bit = int(name[1:])
        return [(c.address >> bit) & 1 for c in seq]
    if name.startswith("D"):
        bit = int(name[1:])
        return [(c.data >> bit) & 1 for c in seq]
    raise ValueError(f"no input named {name}")


def change_phase(name):
    if name == "SLEEP":
        return -1 + SLEEP_PHASE
    if name == "CLKEN":
        return -1 + ENABLE_PHASE
    return -INPUT_LEAD


def pwl(levels, phase):
    """PWL points in units of the period; cycle k (from 1) starts at the rising edge k."""
    def t(m):
        return f"{{{m:g}*period_ns*1e-9}}"

    def tr(m):
        return f"{{{m:g}*period_ns*1e-9+{EDGE_S:g}}}"

    def v(level):
        return "{vdd}" if level else "0"

    points = [f"0 {v(levels[0])}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            m = k + 1 + phase
            points.append(f"{t(m)} {v(levels[k - 1])} {tr(m)} {v(levels[k])}")
    return " ".join(points)


def inputs():
    return ["CE", "WE", "SLEEP", "TRIM", "CLKEN"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(BITS)]


def stop_time(seq):
    return len(seq) + 1


# Charge left on one node of each storage pair at power-up, in volts
POWER_UP_KICK = 0.2
POWER_UP_SEED = 1
# padding units in each segment of the monitor's padding line
PAD_SEGMENT_UNITS = (1, 2, 4, 8)


def cell_node(column, row, side, extracted=True):
    """A storage node of the core, as the extracted core names it (flat) or as the schematic does."""
    separator = "_" if extracted else "."
    return f"xdut.xarray.xcore.x{column}{separator}x{row}{separator}{side}"


def power_up_state(seed=POWER_UP_SEED, extracted=True):
    """Initial charge on the storage nodes, one random side of each pair, and the padding line at rest.

    Real cells settle at power-up by their own mismatch; the schematic cells are
    identical and start together from 0 V, so without this they hang near the
    metastable point and later resolve all at once, which stalls the solver.
    The column latches need no charge: the wake reset clears them. The monitor's output latch has no clear, and
    its word line load cells are cells like the array's.
    """
    draw = random.Random(seed)
    pairs = []
    for column in [f"c{bit}" for bit in range(BITS)] + ["dummy"]:
        pairs += [(cell_node(column, row, "q", extracted), cell_node(column, row, "qb", extracted))
                  for row in range(WORDS)]
    monitor = "xdut.xmonitor"
    pairs += [(f"{monitor}.xlatch{stage}.x", f"{monitor}.xlatch{stage}.xb") for stage in range(BITS)]
    # added after the array and gauge so that their draws stay as they were
    pairs += [(f"{monitor}.xwordload{cell}.q", f"{monitor}.xwordload{cell}.qb") for cell in range(1, WORDS + 1)]
    pairs += [(f"{monitor}.read", f"{monitor}.xoutput.qb")]
    lines = []
    for first, second in pairs:
        high, low = (first, second) if draw.random() < 0.5 else (second, first)
        lines.append(f".ic v({high})={POWER_UP_KICK} v({low})=0")

    # The padding units start as a chain at rest, each inner node high and each output low. From 0 V every node
    # of the line sat near half the supply for 2 ns after the wake and then snapped at once, which stalled ss.
    for segment, units in enumerate(PAD_SEGMENT_UNITS):
        for unit in range(1, units + 1):
            output = f"{monitor}.leave{segment}" if unit == units else f"{monitor}.unit{segment}_{unit}"
            lines.append(f".ic v({monitor}.xpadunit{segment}_{unit}.x)={POWER_UP_KICK} v({output})=0")
    return lines


def first_awake(seq):
    """Index of the first cycle after the power-up sleep."""
    return next(k for k, c in enumerate(seq) if not c.sleep)


def tight_cycles(seq):
    """True for each cycle run with the wake solver: every cycle but the reads and writes."""
    return [not c.ce for c in seq]


def solver_switches(seq, bench):
    """(cycle count from time 0, (method, reltol)) at each change of solver after the start, which is the ramp's."""
    tight = tight_cycles(seq)
    if not tight or not tight[0] or not seq[0].sleep:
        raise ValueError("a sequence starts with a sleep cycle, for the supply ramp")
    access = LOOSE_ACCESS_SOLVER if bench in LOOSE_BENCHES else ACCESS_SOLVER
    # The ramp's tolerance ends with the power-up sleep, 0.3 period before SLEEP falls.
    switches = [(first_awake(seq), WAKE_SOLVER)]
    for k in range(1, len(seq)):
        if tight[k] != tight[k - 1]:
            # cycle k starts at the rising edge k + 1
            switches.append((k + 1, WAKE_SOLVER if tight[k] else access))
    return switches


def quiet_start(seq):
    """Cycle count from time 0 from which nothing moves to the end of the run, or None.

    That is a clock-stopped sleep that lasts to the end with its inputs unchanged, from its cycle QUIET_AFTER on.
    """
    first = len(seq)
    while first > 0 and seq[first - 1] == seq[-1] and seq[-1].sleep and not seq[-1].clock:
        first -= 1
    if first == 0 or len(seq) - first <= QUIET_AFTER:
        return None
    # cycle k starts at the rising edge k + 1
    return first + QUIET_AFTER + 1


def quiet_lines():
    """Lift the step ceiling and hold the bench clock low past the end of the run.

    The gated bench clock still toggles the kit AND gate, and its edges every half period would keep the step short.
    The macro's CLK is low either way.
    """
    return ["set nostepsizelimit",
            "alter @vclock[pulse] = [ 0 $&clock_high $&clock_hold 50p 50p $&clock_width $&clock_period ]"]


def control_text(bench, seq):
    """The .control lines that run the transient, changing the solver where solver_switches says and lifting the
    step ceiling where quiet_start says."""
    events = [(cycles, f"solver_switch{n}", solver_lines(solver))
              for n, (cycles, solver) in enumerate(solver_switches(seq, bench), 1)]
    quiet = quiet_start(seq)
    if quiet is not None:
        events.append((quiet, "quiet_start", quiet_lines()))
    events.sort(key=lambda event: event[0])
    lines = [f".csparam {mark}={{{cycles}*period_ns*1e-9}}" for cycles, mark, _ in events]
    lines += [".csparam run_end={stop_cycles*period_ns*1e-9-1e-12}",
              f".csparam long_period={{period_ns > {LONG_PERIOD_NS}}}"]
    if quiet is not None:
        lines += [".csparam clock_high={vdd}", ".csparam clock_width={0.5*period_ns*1e-9-50p}",
                  ".csparam clock_period={period_ns*1e-9}", ".csparam clock_hold={2*stop_cycles*period_ns*1e-9}"]
    lines.append(".control")
    for n, (_, mark, actions) in enumerate(events, 1):
        lines += [f"stop when time > $&{mark}", "run" if n == 1 else "resume",
                  *reached_or_quit(mark), "delete all", *actions]
    lines += ["resume" if events else "run", *reached_or_quit("run_end"), ".endc"]
    return lines


def transient_step(seq):
    """(print step, step ceiling) for the deck's .tran line.

    ngspice lifts the ceiling only where the .tran line gives none, so a run with a quiet end takes its 1 ns
    ceiling from the print step.
    """
    return ("1n", "0") if quiet_start(seq) is not None else ("100p", "1n")


def option_line(solver):
    method, reltol = solver
    return f"option method={method} reltol={reltol:g}"


def solver_lines(solver):
    if solver != LOOSE_ACCESS_SOLVER:
        return [option_line(solver)]
    return ["if $&long_period", f"  {option_line(LONG_PERIOD_ACCESS_SOLVER)}", "else", f"  {option_line(solver)}",
            "end"]


def reached_or_quit(mark):
    """After an aborted transient a later resume would start the run again from time 0, so the deck quits."""
    return ["let reached = time[length(time)-1]", f"if reached < $&{mark}",
            f'  echo "error: the transient ended at $&reached s, short of {mark}"', "  quit 1", "end"]


def simulated_cycles(seq):
    """The cycles that the transient runs.

    An idle cycle right after the last access, or after the monitor's last cycle, only sets the levels that the
    inputs move to in that cycle, and no figure reads past its rising edge (the GAUGE pins are read in the monitor's
    last cycle), so the transient stops at that edge and saves the cycle.
    """
    if len(seq) > 1 and not seq[-1].ce and not seq[-1].sleep and not seq[-1].trim and (seq[-2].ce or seq[-2].trim):
        return seq[:-1]
    return seq


def include_text(bench, extracted=True, seed=POWER_UP_SEED):
    seq = SEQUENCES[bench]()
    simulated = simulated_cycles(seq)
    step, ceiling = transient_step(simulated)
    lines = [f"* {bench} stimulus, generated by scripts/stimulus.py; edit that file, not this one",
             f".param stop_cycles={stop_time(simulated)}", f".param tran_step={step} tran_ceiling={ceiling}"]
    for name in inputs():
        lines.append(f"vs{name.lower()} s{name.lower()} 0 pwl({pwl(signal_levels(seq, name), change_phase(name))})")
    lines.append("* power-up state of the storage nodes")
    lines += power_up_state(seed, extracted=extracted)
    lines.append("* the transient, run from here so that the solver follows the sequence")
    lines += control_text(bench, simulated)
    return "\n".join(lines) + "\n"


def edge_time(cycle_index, period_s):
    """Rising edge that starts cycle index (0-based in the sequence list)."""
    return (cycle_index + 1) * period_s


def sleep_fall_times(seq, period_s):
    times = []
    for k in range(1, len(seq)):
        if seq[k - 1].sleep and not seq[k].sleep:
            times.append((k + SLEEP_PHASE) * period_s)
    return times


def expected_reads(seq):
    """(cycle index, phase, address, expected word or None) for each read cycle."""
    memory = [None] * WORDS
    reads = []
    for k, c in enumerate(seq):
        if not c.ce or c.sleep:
            continue
        if c.we:
            memory[c.address] = c.data & MASK
        else:
            reads.append((k, c.phase, c.address, memory[c.address]))
    return reads


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(SEQUENCES))
    parser.add_argument("output")
    parser.add_argument("--schematic-core", action="store_true",
                        help="name the core's storage nodes as the schematic does, for signoff sim --schematic")
    parser.add_argument("--seed", type=int, default=POWER_UP_SEED,
                        help="draw of the power-up state, for runs outside CI with other start charges")
    args = parser.parse_args(argv)
    with open(args.output, "w") as handle:
        handle.write(include_text(args.bench, extracted=not args.schematic_core, seed=args.seed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
