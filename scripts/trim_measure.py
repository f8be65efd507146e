"""Trim search figures from ngspice's event trace (VCD) and analog data."""

import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy

TOP_VOLTS = 1.32
STEP_VOLTS = 0.05
FLOOR_CODE = 9
FLOOR_VOLTS = 0.90
SETTLE_TOLERANCE = 0.020
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def code_volts(code):
    if not 0 <= code <= 15:
        raise ValueError(f"supply code {code} out of range")
    return max(TOP_VOLTS - STEP_VOLTS * code, FLOOR_VOLTS)


def ones(word):
    """Stages of a gauge word. A word that is not a thermometer code counts by its ones, as the controller does."""
    if isinstance(word, str):
        if not re.fullmatch(r"[01xXzZ]+", word):
            raise ValueError(f"gauge word {word!r} is not a bit string")
        return word.count("1")
    if word < 0:
        raise ValueError("negative gauge word")
    return bin(word).count("1")


def parse_vcd(text):
    """{signal: [(seconds, value)]} of the one-bit wires in an ngspice event trace."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not scale or scale[2] not in UNITS:
        raise ValueError("event trace has no readable timescale")
    unit = int(scale[1]) * UNITS[scale[2]]
    names = dict(re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    if not names or "$enddefinitions" not in text:
        raise ValueError("event trace declares no signals")
    signals = {name: [] for name in names.values()}
    time = 0.0
    for token in text.split("$enddefinitions", 1)[1].split("$end", 1)[1].split():
        if token.startswith("#"):
            time = int(token[1:]) * unit
        elif token in ("$dumpvars", "$end"):
            continue
        elif token[0] in "01xXzZ" and token[1:] in names:
            signals[names[token[1:]]].append((time, token[0].lower()))
        else:
            raise ValueError(f"event trace token {token!r} not understood")
    return signals


def value_before(changes, time):
    """The value held just before a time: a sample taken at an edge sees the old value."""
    value = "x"
    for when, new in changes:
        if when >= time:
            break
        value = new
    return value


def final_value(changes):
    return changes[-1][1] if changes else "x"


def edges(changes, value):
    """Times at which a signal changes to the value."""
    return [when for (when, new), (_, old) in zip(changes[1:], changes[:-1]) if new == value and old != value]


def bus_value(signals, names, time=None):
    bits = "".join(value_before(signals[name], time) if time is not None else final_value(signals[name]) for name in names)
    return int(bits, 2) if re.fullmatch("[01]+", bits) else None


def read_wrdata(path, names):
    """{name: (times, volts)} from ngspice wrdata, which writes a time column before each vector."""
    table = numpy.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise ValueError(f"{path} holds {table.shape[1]} columns, not {2 * len(names)}")
    return {name: (table[:, 2 * k], table[:, 2 * k + 1]) for k, name in enumerate(names)}


def level_at(trace, time):
    times, volts = trace
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"time {time:g} outside the analog data")
    return float(numpy.interp(time, times, volts))


def crossing(trace, level, start, stop, direction=0):
    """First time in [start, stop] at which the trace crosses the level (direction +1 up, -1 down, 0 either)."""
    times, volts = trace
    first = max(int(numpy.searchsorted(times, start)) - 1, 0)
    last = min(int(numpy.searchsorted(times, stop)) + 1, len(times))
    above = volts[first:last] > level
    for k in numpy.flatnonzero(above[1:] != above[:-1]):
        index = first + k
        rising = above[k + 1]
        if direction and rising != (direction > 0):
            continue
        t0, t1, v0, v1 = times[index], times[index + 1], volts[index], volts[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= when <= stop:
            return float(when)
    return None


@dataclasses.dataclass
class Step:
    code: int
    count: int
    unknown_bits: int
    supply: float  # at the reading
    supply_on: float  # as TRIM rose
    edge: float  # launch clock edge to the gauge entry, seconds
    edge_bound: bool  # True when no edge reached the gauge before the next launch, so edge is the capture, a lower bound
    span: float  # gauge entry to its last stage, seconds; nan where the edge never got there


@dataclasses.dataclass
class Search:
    steps: list
    done: bool
    fail: bool
    code: int
    handshake_violations: int
    start_count: int  # gauge stages before TRIM first rose, from the latches' start state

    @property
    def locked(self):
        return self.done and not self.fail


GAUGE_BITS = [f"g{k}" for k in reversed(range(16))]
CODE_BITS = ["code3", "code2", "code1", "code0"]


def high_spans(changes, end):
    """(start, stop) of each stretch where a signal is 1, the last one closed at the end."""
    spans, start = [], None
    for when, value in changes:
        if value == "1" and start is None:
            start = when
        elif value != "1" and start is not None:
            spans.append((start, when))
            start = None
    if start is not None:
        spans.append((start, end))
    return spans


def handshake_violations(signals):
    """Stretches of TRIM high that overlap an open supply handshake. Edges at one instant do not overlap."""
    end = max(changes[-1][0] for changes in signals.values() if changes)
    handshake = high_spans(signals["req"], end) + high_spans(signals["ack"], end)
    return sum(1 for on, off in high_spans(signals["trim"], end) for start, stop in handshake if start < off and stop > on)


def read_search(vcd_path, analog_path, analog_names):
    signals = parse_vcd(Path(vcd_path).read_text())
    missing = [name for name in ["clk", "trim", "req", "ack", "done", "fail", *CODE_BITS, *GAUGE_BITS] if name not in signals]
    if missing:
        raise ValueError(f"event trace lacks {missing}")
    analog = read_wrdata(analog_path, analog_names)
    return search_from(signals, dict(zip(("supply", "clock", "edge", "span"), (analog[name] for name in analog_names))))


@dataclasses.dataclass
class Reading:
    code: int
    bits: str
    start: float
    launch: float
    capture: float
    supply: float
    supply_on: float


def readings(signals, analog):
    """One reading per TRIM window: the gauge word at the judged falling edge and the clock edges around it."""
    trim_on, trim_off = edges(signals["trim"], "1"), edges(signals["trim"], "0")
    rises, falls = edges(signals["clk"], "1"), edges(signals["clk"], "0")
    finished = edges(signals["done"], "1")
    found = []
    for start in trim_on:
        # The run stops at done, which can come before TRIM falls after the last reading.
        stop = min((when for when in trim_off + finished if when > start), default=None)
        if stop is None:
            continue
        # The controller decides at the last rising edge of the window, on the falling edge before it.
        decided = [when for when in rises if start < when < stop]
        judged = [when for when in falls if start < when < (decided[-1] if decided else start)]
        if not judged:
            raise ValueError(f"no falling clock edge while TRIM was high at {start:g} s")
        sample = judged[-1]
        before = [when for when in rises if when < sample]
        if len(before) < 2:
            raise ValueError(f"no launch edge before the reading at {sample:g} s")
        code = bus_value(signals, CODE_BITS, sample)
        if code is None:
            raise ValueError(f"supply code unknown at {sample:g} s")
        supply = level_at(analog["supply"], sample)
        launch, capture = (crossing(analog["clock"], supply / 2, when - 1e-9, when, +1) for when in before[-2:])
        if launch is None or capture is None:
            raise ValueError(f"no analog clock edge near {before[-2]:g} s")
        found.append(Reading(code, "".join(value_before(signals[name], sample) for name in GAUGE_BITS), start, launch,
                             capture, supply, level_at(analog["supply"], start)))
    return found


def launched_direction(readings, trace, least):
    """Direction of the launched edge at a node: the side it sits on at a capture that counted at least
    that many stages. The reset edge runs the other way, and at low supply it can reach the node first."""
    for reading in readings:
        if ones(reading.bits) >= least:
            return 1 if level_at(trace, reading.capture) > reading.supply / 2 else -1
    return None


def search_from(signals, analog):
    """The judged readings and the end of one search."""
    found = readings(signals, analog)
    entry_direction = launched_direction(found, analog["edge"], 1)
    # Sixteen inverting stages keep the polarity when no reading went the whole way.
    last_direction = launched_direction(found, analog["span"], 16) or entry_direction
    steps = []
    for reading in found:
        count = ones(reading.bits)
        window = reading.launch + 2 * (reading.capture - reading.launch) - 100e-12
        half = reading.supply / 2
        entry = last = None
        if entry_direction is not None:
            entry = crossing(analog["edge"], half, reading.launch, window, entry_direction)
        bound = entry is None
        if entry is None:
            if count > 0 and entry_direction is not None:
                raise ValueError(f"gauge read {count} stages at code {reading.code}, yet no edge entered it")
            entry = reading.capture if entry_direction is not None else math.nan
        else:
            last = crossing(analog["span"], half, entry, window, last_direction)
        steps.append(Step(reading.code, count, sum(bit not in "01" for bit in reading.bits), reading.supply,
                          reading.supply_on, entry - reading.launch, bound, last - entry if last is not None else math.nan))
    done = final_value(signals["done"]) == "1"
    fail = final_value(signals["fail"]) == "1"
    code = bus_value(signals, CODE_BITS)
    trim_on = edges(signals["trim"], "1")
    start_count = ones("".join(value_before(signals[name], trim_on[0]) for name in GAUGE_BITS)) if trim_on else -1
    return Search(steps, done, fail, -1 if code is None else code, handshake_violations(signals), start_count)


def end_codes(searches):
    """Distinct codes on which searches end with done and without fail."""
    return len({search.code for search in searches if search.locked})


def count_rises(searches):
    """1 if any gauge count rises from one code to the next lower supply."""
    for search in searches:
        for first, second in zip(search.steps, search.steps[1:]):
            if second.code == first.code + 1 and second.count > first.count:
                return 1
    return 0


def locks_above_floor(searches):
    return int(any(search.locked and search.code < FLOOR_CODE for search in searches))


class NoLock(ValueError):
    """No search read a step near a lock, as when both end with fail at code 0."""


def lock_pair(search, guard):
    """The two codes one 50 mV step apart nearest the first reading below guard. Code 8 to 9 is only 20 mV."""
    below = next((step.code for step in search.steps if step.count < guard), None)
    if below == 0:
        return None
    upper = FLOOR_CODE - 1 if below is None or below >= FLOOR_CODE else below
    return upper - 1, upper


def step_over_span(searches, guard):
    """Edge shift over one 50 mV step near the lock, over the span of the 16 stages. Worst search."""
    ratios = []
    for search in searches:
        pair = lock_pair(search, guard)
        if pair is None:
            continue
        steps = {step.code: step for step in search.steps}
        if pair[0] not in steps or pair[1] not in steps:
            raise ValueError(f"codes {pair} were not both read in a search")
        high, low = steps[pair[0]], steps[pair[1]]
        if high.edge_bound or math.isnan(high.edge) or math.isnan(low.edge):
            raise ValueError(f"no launched edge was found at codes {pair}")
        spans = [step.span for step in (high, low) if not math.isnan(step.span)]
        if not spans:
            raise ValueError(f"the edge never crossed the gauge at codes {pair}")
        ratios.append((low.edge - high.edge) / max(spans))
    if not ratios:
        raise NoLock("no search gives a step near a lock")
    return min(ratios)


def figures(searches, guard):
    values = {"end_codes": end_codes(searches)}
    for index, search in enumerate(searches):
        for step in search.steps:
            values[f"count_s{index}_c{step.code}"] = step.count
        values[f"code_s{index}"] = search.code
        values[f"start_count_s{index}"] = search.start_count
        values[f"done_s{index}"] = int(search.done)
        values[f"fail_s{index}"] = int(search.fail)
    values["count_rises"] = count_rises(searches)
    values["locks_above_floor"] = locks_above_floor(searches)
    values["handshake_violations"] = sum(search.handshake_violations for search in searches)
    values["unknown_bits"] = sum(step.unknown_bits for search in searches for step in search.steps)
    # Left out when it cannot be taken; the caller says why.
    try:
        values["step_over_span"] = step_over_span(searches, guard)
    except ValueError:
        pass
    return values


def unsettled(searches):
    """Readings taken with the supply more than the tolerance away from its code."""
    return [(step.code, volts) for search in searches for step in search.steps for volts in (step.supply_on, step.supply)
            if abs(volts - code_volts(step.code)) > SETTLE_TOLERANCE]


def trimmed_volts(searches):
    """The supply to check the pattern at: the lowest supply that a search locked on, or None."""
    codes = [search.code for search in searches if search.locked]
    return code_volts(max(codes)) if codes else None


def passing_depth_mv(steps_mv, errors):
    """How far below the trimmed supply the checkerboard passes. The steps come deepest first, and the runs
    stop at the first that passes, since a pass there bounds the lowest passing supply; 0 where none passed."""
    if not errors or len(errors) > len(steps_mv) or list(steps_mv) != sorted(steps_mv, reverse=True):
        raise ValueError("steps must come in falling order, with an error count for each one run")
    if any(count < 0 for count in errors):
        raise ValueError(f"negative error count in {errors}")
    if any(count == 0 for count in errors[:-1]):
        raise ValueError("the runs go on past a step that passed")
    return steps_mv[len(errors) - 1] if errors[-1] == 0 else 0


def printed_value(text, name):
    """The last 'name = number' line of a script's output."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise ValueError(f"no {name} printed")
    value = float(found[-1])
    if math.isnan(value):
        raise ValueError(f"{name} printed as {found[-1]}")
    return value


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: trim_measure.py TRACE.vcd")
    signals = parse_vcd(Path(sys.argv[1]).read_text())
    for when in edges(signals["trim"], "0"):
        print(f"reading at {when * 1e9:.2f} ns: code {bus_value(signals, CODE_BITS, when)}, "
              f"{ones(''.join(value_before(signals[name], when) for name in GAUGE_BITS))} stages")


if __name__ == "__main__":
    main()
