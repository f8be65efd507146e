# Trim search bookkeeping: event trace, readings, codes, rises, step over span

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import trim_measure as measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
NS = 1e-9
GAUGE = [f"g{k}" for k in reversed(range(16))]


def test_code_volts():
    assert measure.code_volts(0) == pytest.approx(1.32)
    assert measure.code_volts(4) == pytest.approx(1.12)
    assert measure.code_volts(8) == pytest.approx(0.92)
    assert measure.code_volts(9) == pytest.approx(0.90)
    with pytest.raises(ValueError):
        measure.code_volts(16)


def test_ones_counts_scrambled_words():
    assert measure.ones("0000000000001111") == 4
    assert measure.ones("1010101010101010") == 8
    assert measure.ones(0x8001) == 2
    assert measure.ones("000000000000x111") == 3
    with pytest.raises(ValueError):
        measure.ones("0012")


def test_vcd_case_reads_in_picoseconds():
    signals = measure.parse_vcd((CASES / "trim_trace.vcd").read_text())
    assert signals["clk"][1] == (pytest.approx(2.1 * NS), "1")
    assert measure.edges(signals["trim"], "1") == [pytest.approx(7.1 * NS)]
    assert measure.value_before(signals["g0"], 30 * NS) == "1"
    word = "".join(measure.value_before(signals[name], 30 * NS) for name in ["g15", "g4", "g3", "g2", "g1", "g0"])
    assert word == "x11111" and measure.ones(word) == 5


def test_vcd_timescale_scales_times():
    text = (CASES / "trim_trace.vcd").read_text().replace("$timescale 1 ps $end", "$timescale 1 ns $end")
    assert measure.parse_vcd(text)["clk"][1][0] == pytest.approx(2100 * NS)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("$timescale 1 ps $end", ""),
    lambda text: text.replace("$enddefinitions $end", ""),
    lambda text: text + "\n#90000\n7?\n",
    lambda text: "",
])
def test_vcd_garbled_fails(damage):
    with pytest.raises(ValueError):
        measure.parse_vcd(damage((CASES / "trim_trace.vcd").read_text()))


def test_value_before_takes_the_old_value_at_an_edge():
    changes = [(0.0, "0"), (5 * NS, "1")]
    assert measure.value_before(changes, 5 * NS) == "0"
    assert measure.value_before(changes, 5.001 * NS) == "1"


def test_handshake_overlap_but_not_shared_instant():
    signals = {"trim": [(0.0, "0"), (10 * NS, "1"), (20 * NS, "0")],
               "req": [(0.0, "0"), (20 * NS, "1"), (30 * NS, "0")],
               "ack": [(0.0, "0")]}
    assert measure.handshake_violations(signals) == 0
    signals["ack"] = [(0.0, "0"), (19 * NS, "1"), (25 * NS, "0")]
    assert measure.handshake_violations(signals) == 1


# Synthetic search: a 10 ns clock, TRIM high from a falling edge for five cycles per code, the judged
# capture launched three rising edges after TRIM rose, and a falling edge that returns high a cycle later.
BRIDGE = 20e-12


def ramp(points, when, start_level, end_level):
    points += [(when - 10e-12, start_level), (when + 10e-12, end_level)]


def synthetic(readings, delays, spans, final=None, fail=False, direction=-1, reset_delays=None):
    period = 10 * NS
    names = ["clk", "trim", "req", "ack", "done", "fail", *measure.CODE_BITS, *GAUGE]
    signals = {name: [(0.0, "0")] for name in names}
    rest = 1.0 if direction < 0 else 0.0
    clock, arrival, last = [(0.0, 0.0)], [(0.0, rest)], [(0.0, rest)]
    cycles = 20 * (len(readings) + 1)
    for cycle in range(1, cycles):
        signals["clk"] += [(cycle * period + BRIDGE, "1"), (cycle * period + period / 2 + BRIDGE, "0")]
        ramp(clock, cycle * period, 0.0, 1.0)
        ramp(clock, cycle * period + period / 2, 1.0, 0.0)
    for index, ((code, word), delay, span) in enumerate(zip(readings, delays, spans)):
        base = 20 * period * (index + 1)
        for bit, name in zip(format(code, "04b"), measure.CODE_BITS):
            signals[name].append((base - 5 * period, bit))
        signals["trim"] += [(base + period / 2 + BRIDGE, "1"), (base + 5 * period + period / 2 + BRIDGE, "0")]
        for bit, name in zip(format(word, "016b"), GAUGE):
            signals[name].append((base + 4 * period + 100e-12, bit))
        launch = base + 3 * period
        reset = (reset_delays or delays)[index]
        for trace, lag in ((arrival, 0.0), (last, span)):
            for first in (launch - 2 * period, launch):
                ramp(trace, first + delay + lag, rest, 1.0 - rest)
                ramp(trace, first + period + reset + lag, 1.0 - rest, rest)
    end = cycles * period
    signals["done"].append((end, "1"))
    signals["fail"].append((end, "1" if fail else "0"))
    if final is not None:
        for bit, name in zip(format(final, "04b"), measure.CODE_BITS):
            signals[name].append((end - 1e-12, bit))

    def trace(points):
        points = points + [(end + period, points[-1][1])]
        return numpy.array([time for time, _ in points]), numpy.array([level for _, level in points])

    analog = {"supply": (numpy.array([0.0, end + period]), numpy.array([1.0, 1.0])),
              "clock": trace(clock), "edge": trace(arrival), "span": trace(last)}
    return signals, analog


@pytest.mark.parametrize("direction", [-1, 1])
def test_synthetic_search_readings(direction):
    readings = [(0, 0xFFFF), (1, 0xFFFF), (2, 0x001F)]
    signals, analog = synthetic(readings, [6 * NS, 7 * NS, 8.5 * NS], [0.8 * NS, 0.9 * NS, 1.0 * NS], final=1,
                                direction=direction)
    search = measure.search_from(signals, analog)
    assert [(step.code, step.count) for step in search.steps] == [(0, 16), (1, 16), (2, 5)]
    assert [step.edge for step in search.steps] == pytest.approx([6 * NS, 7 * NS, 8.5 * NS], abs=30e-12)
    assert [step.span for step in search.steps] == pytest.approx([0.8 * NS, 0.9 * NS, 1.0 * NS], abs=30e-12)
    assert (search.done, search.fail, search.code, search.handshake_violations) == (True, False, 1, 0)


# At low supply the reset edge of the previous capture reaches the gauge after the next launch, and must
# not be taken for the launched edge.
def test_late_reset_edge_is_not_the_launch():
    signals, analog = synthetic([(0, 0xFFFF), (1, 0x0003)], [6 * NS, 9.5 * NS], [0.8 * NS, 1.0 * NS],
                                reset_delays=[6 * NS, 10.8 * NS])
    search = measure.search_from(signals, analog)
    assert search.steps[1].edge == pytest.approx(9.5 * NS, abs=30e-12)
    assert not search.steps[1].edge_bound


def test_edge_after_the_capture_is_measured():
    signals, analog = synthetic([(0, 0xFFFF), (1, 0x0000)], [6 * NS, 10.6 * NS], [0.8 * NS, 1.0 * NS],
                                reset_delays=[6 * NS, 10.9 * NS])
    search = measure.search_from(signals, analog)
    assert search.steps[1].edge == pytest.approx(10.6 * NS, abs=30e-12)
    assert not search.steps[1].edge_bound


def test_edge_beyond_the_window_is_a_bound():
    signals, analog = synthetic([(0, 0xFFFF), (1, 0x0000)], [6 * NS, 19.95 * NS], [0.8 * NS, 1.0 * NS],
                                reset_delays=[6 * NS, 20 * NS])
    search = measure.search_from(signals, analog)
    assert search.steps[1].edge == pytest.approx(10 * NS, abs=30e-12)
    assert search.steps[1].edge_bound


def test_reading_without_an_edge_fails():
    signals, analog = synthetic([(0, 0xFFFF), (1, 0x00FF)], [6 * NS, 19.95 * NS], [0.8 * NS, 1.0 * NS],
                                reset_delays=[6 * NS, 20 * NS])
    with pytest.raises(ValueError):
        measure.search_from(signals, analog)


def step(code, count, edge=math.nan, span=0.8 * NS, bound=False):
    return measure.Step(code, count, 0, measure.code_volts(code), measure.code_volts(code), edge, bound, span)


def search(codes_counts, done=True, fail=False, code=None, edges=None, spans=None):
    steps = [step(c, n, (edges or {}).get(c, math.nan), (spans or {}).get(c, 0.8 * NS)) for c, n in codes_counts]
    return measure.Search(steps, done, fail, code if code is not None else steps[-1].code - 1, 0, 0)


def test_end_codes_counts_only_clean_locks():
    same = search([(0, 16), (1, 0)], code=0)
    other = search([(0, 16), (1, 16), (2, 0)], code=1)
    failed = search([(0, 0)], fail=True, code=0)
    hung = search([(0, 16)], done=False, code=1)
    assert measure.end_codes([same, same]) == 1
    assert measure.end_codes([same, other]) == 2
    assert measure.end_codes([same, failed]) == 1
    assert measure.end_codes([failed, failed]) == 0
    assert measure.end_codes([hung, failed]) == 0


def test_count_rises_either_search():
    falling = search([(0, 16), (1, 16), (2, 3)])
    rising = search([(0, 12), (1, 14), (2, 3)])
    assert measure.count_rises([falling, falling]) == 0
    assert measure.count_rises([falling, rising]) == 1
    assert measure.count_rises([rising, falling]) == 1


def test_locks_above_floor():
    floor = search([(code, 16) for code in range(10)], code=9)
    locked = search([(0, 16), (1, 16), (2, 3)], code=1)
    failed = search([(0, 0)], fail=True, code=0)
    assert measure.locks_above_floor([floor, floor]) == 0
    assert measure.locks_above_floor([floor, locked]) == 1
    assert measure.locks_above_floor([failed, failed]) == 0


def test_lock_pair():
    assert measure.lock_pair(search([(0, 16), (1, 16), (2, 3)]), 4) == (1, 2)
    assert measure.lock_pair(search([(0, 16), (1, 3)]), 4) == (0, 1)
    assert measure.lock_pair(search([(code, 16) for code in range(9)] + [(9, 2)]), 4) == (7, 8)
    assert measure.lock_pair(search([(code, 16) for code in range(10)], code=9), 4) == (7, 8)
    assert measure.lock_pair(search([(0, 2)], fail=True), 4) is None


def test_step_over_span_known_ratio_and_worst():
    good = search([(4, 16), (5, 0)], edges={4: 8.0 * NS, 5: 9.2 * NS}, spans={4: 0.8 * NS, 5: 1.0 * NS})
    poor = search([(4, 16), (5, 0)], edges={4: 8.0 * NS, 5: 8.9 * NS}, spans={4: 0.8 * NS, 5: 1.0 * NS})
    assert measure.step_over_span([good, good], 4) == pytest.approx(1.2)
    assert measure.step_over_span([good, poor], 4) == pytest.approx(0.9)
    assert measure.step_over_span([poor, good], 4) == pytest.approx(0.9)


def test_step_over_span_sign():
    swapped = search([(4, 16), (5, 0)], edges={4: 9.2 * NS, 5: 8.0 * NS}, spans={4: 0.8 * NS, 5: 1.0 * NS})
    assert measure.step_over_span([swapped], 4) == pytest.approx(-1.2)


# A gauge stuck full runs every search to the floor, and the figures must still come out.
def test_stuck_full_gauge_shows_no_lock_above_floor():
    stuck = search([(code, 16) for code in range(10)], code=9,
                   edges={7: 10.6 * NS, 8: 13.0 * NS}, spans={7: 1.0 * NS, 8: 1.2 * NS})
    values = measure.figures([stuck, stuck], 4)
    assert values["locks_above_floor"] == 0 and values["end_codes"] == 1
    assert values["step_over_span"] == pytest.approx(2.0)


def test_step_over_span_needs_a_lock():
    failed = search([(0, 2)], fail=True, code=0)
    with pytest.raises(measure.NoLock):
        measure.step_over_span([failed, failed], 4)
    assert "step_over_span" not in measure.figures([failed, failed], 4)


def test_figures_names():
    locked = search([(0, 16), (1, 16), (2, 3)], code=1, edges={1: 8 * NS, 2: 9.2 * NS})
    values = measure.figures([locked, locked], 4)
    assert values["count_s0_c2"] == 3 and values["count_s1_c0"] == 16
    assert values["code_s0"] == 1 and values["end_codes"] == 1
    assert values["step_over_span"] == pytest.approx(1.2 / 0.8)


def test_trimmed_volts_takes_the_lowest_lock():
    high = search([(0, 16), (1, 0)], code=0)
    low = search([(0, 16), (1, 16), (2, 16), (3, 0)], code=2)
    failed = search([(0, 0)], fail=True, code=0)
    assert measure.trimmed_volts([high, low]) == pytest.approx(1.22)
    assert measure.trimmed_volts([low, high]) == pytest.approx(1.22)
    assert measure.trimmed_volts([failed, failed]) is None


def test_unsettled_supply_is_found():
    late = measure.Step(3, 16, 0, 1.17, 1.20, 5 * NS, False, 0.8 * NS)
    assert measure.unsettled([measure.Search([late], True, False, 3, 0, 0)]) == [(3, 1.20)]


def test_passing_depth():
    # deepest first, stopping at the first pass
    assert measure.passing_depth_mv((100, 50), [0]) == 100
    assert measure.passing_depth_mv((100, 50), [7, 0]) == 50
    assert measure.passing_depth_mv((100, 50), [2, 3]) == 0
    assert measure.passing_depth_mv((100, 50), [2]) == 0
    with pytest.raises(ValueError):
        measure.passing_depth_mv((50, 100), [1, 0])
    with pytest.raises(ValueError):
        measure.passing_depth_mv((100, 50), [0, 0])
    with pytest.raises(ValueError):
        measure.passing_depth_mv((100, 50), [])
    with pytest.raises(ValueError):
        measure.passing_depth_mv((100, 50), [-1])


def test_printed_value():
    assert measure.printed_value("errors = 3\nretention_errors = 0\nerrors = 0\n", "errors") == 0
    with pytest.raises(ValueError):
        measure.printed_value("retention_errors = 0\n", "errors")
    with pytest.raises(ValueError):
        measure.printed_value("errors = nan\n", "errors")


def test_wrdata_columns(tmp_path):
    path = tmp_path / "analog.txt"
    path.write_text("0 1.0 0 0.0\n1e-9 1.1 1e-9 0.5\n")
    traces = measure.read_wrdata(path, ["supply", "clock"])
    assert measure.level_at(traces["clock"], 0.5e-9) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["supply", "clock", "edge"])
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "missing.txt", ["supply"])


def test_crossing_direction_and_interpolation():
    trace = (numpy.array([0.0, 1.0, 2.0, 3.0]), numpy.array([0.0, 1.0, 1.0, 0.0]))
    assert measure.crossing(trace, 0.5, 0.0, 3.0) == pytest.approx(0.5)
    assert measure.crossing(trace, 0.5, 0.0, 3.0, -1) == pytest.approx(2.5)
    assert measure.crossing(trace, 0.25, 1.0, 3.0, +1) is None
