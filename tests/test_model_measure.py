import pytest

import model_measure
import stimulus
from waveforms import WaveformError, Waveforms

PERIOD = 10e-9
EDGE = 20e-12
NS = 1e-9


def steps(changes, end):
    """Sharp steps through (time, level) pairs, the first being the level at time 0."""
    points = [(0.0, changes[0][1])]
    for when, level in sorted(change for change in changes[1:] if change[0] < end - EDGE):
        points += [(when - EDGE / 2, points[-1][1]), (when + EDGE / 2, level)]
    return points + [(end, points[-1][1])]


def table(columns, end):
    times = sorted({t for points in columns.values() for t, _ in points} | {end})

    def value(points, when):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= when <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
        return points[-1][1]

    names = ["time", *columns]
    data = {"time": times}
    data.update({name: [value(points, t) for t in times] for name, points in columns.items()})
    return Waveforms(names, data)


# two supplies, a read pair at each
SEQUENCE = [stimulus.Cycle(ce=1, we=1, address=15, data=0xFFFF, phase="write"),
            stimulus.Cycle(ce=1, we=1, address=0, data=0, phase="write"),
            stimulus.Cycle(ce=1, address=15, phase="access0"), stimulus.Cycle(ce=1, address=0, phase="access0"),
            stimulus.Cycle(), stimulus.Cycle(ce=1, address=15, phase="access1"),
            stimulus.Cycle(ce=1, address=0, phase="access1"), stimulus.Cycle()]
SUPPLIES = [1.2, 1.2, 1.2, 1.2, 0.9, 0.9, 0.9, 0.9]


def macro_waves(timing, slow_bit=7, slow_extra=0.2, writes=None, blb_drop=None):
    """timing[phase] = [(word line, sense enable, Q) delays in ns for each read of that phase]; one Q bit of the
    first read of each phase is slow_extra later than the others. writes gives (WEN rise, word line rise, WEN fall,
    word line fall) in ns for each write, and blb_drop[phase] how far BLB falls in that phase's reads."""
    end = (len(SEQUENCE) + 1) * PERIOD
    clock = [(0.0, 0.0)]
    for k, vdd in enumerate(SUPPLIES):
        edge = stimulus.edge_time(k, PERIOD)
        clock += [(edge, vdd), (edge + PERIOD / 2, 0.0)]
    columns = {"v(clk)": steps(clock, end), "v(periodmark)": [(0.0, 10.0), (end, 10.0)],
               "v(supplymark)": [(0.0, 0.9), (end, 0.9)]}
    wordlines = {0: [(0.0, 0.0)], 15: [(0.0, 0.0)]}
    sense = [(0.0, 0.0)]
    enable = [(0.0, 0.0)]
    predecode = [(0.0, 0.0)]
    q = {bit: [(0.0, 0.0)] for bit in range(16)}
    counts = {}
    for index, phase, address, expected in stimulus.expected_reads(SEQUENCE):
        vdd = SUPPLIES[index]
        edge = stimulus.edge_time(index, PERIOD)
        number = counts.get(phase, 0)
        counts[phase] = number + 1
        wordline, enable_delay, output = timing[phase][number]
        wordlines[address] += [(edge + wordline * NS, vdd), (edge + 3 * NS, 0.0)]
        sense += [(edge + enable_delay * NS, vdd), (edge + 4 * NS, 0.0)]
        enable += [(edge + 0.4 * NS, vdd), (edge + 3 * NS, 0.0)]
        predecode += [(edge + 0.2 * NS, vdd * (address == 15))]
        for bit in range(16):
            delay = output + (slow_extra if bit == slow_bit and number == 0 else 0.0)
            q[bit] += [(edge + delay * NS, vdd * ((expected >> bit) & 1))]
    wen = [(0.0, 0.0)]
    for number, (index, cycle) in enumerate((k, c) for k, c in enumerate(SEQUENCE) if c.ce and c.we):
        if writes is None:
            break
        edge = stimulus.edge_time(index, PERIOD)
        wen_rise, line_rise, wen_fall, line_fall = writes[number]
        wen += [(edge + wen_rise * NS, 1.2), (edge + wen_fall * NS, 0.0)]
        wordlines[cycle.address] += [(edge + line_rise * NS, 1.2), (edge + line_fall * NS, 0.0)]
        wordlines[cycle.address].sort()
    if writes is not None:
        columns["v(xdut.wen)"] = steps(wen, end)
    blb = [(0.0, 1.2)]
    for index, phase, _, _ in stimulus.expected_reads(SEQUENCE):
        edge = stimulus.edge_time(index, PERIOD)
        blb += [(edge + 0.5 * NS, 1.2 - (blb_drop or {}).get(phase, 0.0)), (edge + 5 * NS, 1.2)]
    columns["v(xdut.wl0)"] = steps(wordlines[0], end)
    columns["v(xdut.wl15)"] = steps(wordlines[15], end)
    columns["v(xdut.sae)"] = steps(sense, end)
    columns["v(xdut.wlen)"] = steps(enable, end)
    for group in "ab":
        for line in range(4):
            columns[f"v(xdut.xdecoder.p{group}{line})"] = steps(predecode, end)
    for bit in range(16):
        columns[f"v(q{bit})"] = steps(q[bit], end)
        columns[f"v(xdut.bl{bit})"] = [(0.0, 1.2), (end, 1.2)]
        columns[f"v(xdut.blb{bit})"] = steps(blb, end)
    return table(columns, end)


def test_read_pieces_known_answer():
    waves = macro_waves({"access0": [(0.6, 1.2, 1.8), (0.5, 1.3, 1.7)],
                         "access1": [(0.9, 1.9, 2.8), (0.8, 1.7, 2.6)]})
    fast = model_measure.read_pieces(waves, SEQUENCE, "access0", 1.2)
    # the slow bit of the first read sets the access; the second read has the later sense enable
    assert fast.access_ns == pytest.approx(2.0, abs=0.01)
    assert fast.wordline_ns == pytest.approx(0.5, abs=0.01)
    assert fast.sense_ns == pytest.approx(0.8, abs=0.01)
    assert fast.output_ns == pytest.approx(0.7, abs=0.01)
    slow = model_measure.read_pieces(waves, SEQUENCE, "access1", 0.9)
    assert slow.access_ns == pytest.approx(3.0, abs=0.01)
    assert (slow.wordline_ns, slow.sense_ns, slow.output_ns) == pytest.approx((0.9, 1.0, 1.1), abs=0.01)


def test_read_pieces_takes_later_sense_enable_in_either_order():
    waves = macro_waves({"access0": [(0.5, 1.3, 1.7), (0.6, 1.2, 1.8)],
                         "access1": [(0.9, 1.9, 2.8), (0.8, 1.7, 2.6)]}, slow_extra=0.0)
    pieces = model_measure.read_pieces(waves, SEQUENCE, "access0", 1.2)
    assert pieces.access_ns == pytest.approx(1.8, abs=0.01)
    assert (pieces.wordline_ns, pieces.sense_ns, pieces.output_ns) == pytest.approx((0.5, 0.8, 0.5), abs=0.01)


def test_read_pieces_fails_without_sense_enable_or_word_line():
    waves = macro_waves({"access0": [(0.6, 1.2, 1.8), (0.5, 1.3, 1.7)],
                         "access1": [(0.9, 1.9, 2.8), (0.8, 1.7, 2.6)]})
    flat = dict(waves.columns)
    flat["v(xdut.sae)"] = [0.0] * len(waves.time)
    with pytest.raises(ValueError):
        model_measure.read_pieces(Waveforms(waves.names, flat), SEQUENCE, "access0", 1.2)
    names = [name for name in waves.names if name != "v(xdut.wl0)"]
    with pytest.raises(WaveformError):
        model_measure.read_pieces(Waveforms(names, {n: waves.columns[n] for n in names}), SEQUENCE, "access0", 1.2)


def test_read_pieces_fails_on_a_read_error():
    waves = macro_waves({"access0": [(0.6, 1.2, 1.8), (0.5, 1.3, 9.5)],
                         "access1": [(0.9, 1.9, 2.8), (0.8, 1.7, 2.6)]})
    with pytest.raises(ValueError):
        model_measure.read_pieces(waves, SEQUENCE, "access0", 1.2)


WRITES = [(0.3, 0.5, 2.0, 1.6), (0.2, 0.6, 2.2, 1.7)]
READS = {"access0": [(0.6, 1.2, 1.8), (0.5, 1.3, 1.7)], "access1": [(0.9, 1.9, 2.8), (0.8, 1.7, 2.6)]}


@pytest.mark.parametrize("writes", [WRITES, WRITES[::-1]])
def test_write_and_read_figures_known_answer_in_either_order(writes):
    # every read word is 0xFFFF or 0, so BL is the high side of bit 15's read and BLB the high side of word 0's
    waves = macro_waves(READS, writes=writes, blb_drop={"access0": 0.0, "access1": 0.3})
    figures = model_measure.write_and_read_figures(waves, SEQUENCE, "access0", 1.2, [1.2, 1.2])
    # the lead is the smaller of 0.2 and 0.4 ns, the release the smaller of 0.4 and 0.5 ns
    assert figures["wen_lead_ps"] == pytest.approx(200, abs=15)
    assert figures["wen_release_ps"] == pytest.approx(400, abs=15)
    # the reads at the other supply, where BLB falls by 0.3 V, are left out
    assert figures["split_at_sae_mv"] == pytest.approx(0.0, abs=1)
    assert "access_ns" not in figures
    other = model_measure.write_and_read_figures(waves, SEQUENCE, "access1", 0.9, [0.9, 0.9])
    assert other["split_at_sae_mv"] == pytest.approx(300, abs=5)


def test_write_and_read_figures_refuse_a_write_at_another_supply():
    waves = macro_waves(READS, writes=WRITES)
    with pytest.raises(ValueError):
        model_measure.write_and_read_figures(waves, SEQUENCE, "access0", 1.2, [1.2, 0.9])
    with pytest.raises(ValueError):
        model_measure.write_and_read_figures(waves, SEQUENCE, "access0", 1.2, [])


def test_write_and_read_figures_fail_on_a_read_error_or_without_wen():
    broken = dict(READS, access0=[(0.6, 1.2, 1.8), (0.5, 1.3, 9.5)])
    with pytest.raises(ValueError):
        model_measure.write_and_read_figures(macro_waves(broken, writes=WRITES), SEQUENCE, "access0", 1.2, [1.2, 1.2])
    with pytest.raises(WaveformError):
        model_measure.write_and_read_figures(macro_waves(READS), SEQUENCE, "access0", 1.2, [1.2, 1.2])


VDD = 1.0


def monitor_waves(arrival=6.0, unit=0.5, stage=0.05, capture=0.3, count=11, taps=16, first_arrival=7.0,
                  first_reset=10.6, latch_even=0.08, latch_odd=0.06, rest=0.03):
    """Launches at 2 and 22 ns, captures at 12 and 32 ns; delays in ns after each launch. The reset edge of the
    first cycle leaves the padding segment first_reset ns after the first launch. The latches are open from 5 ns
    after a launch to the capture, and X follows its tap by latch_even or latch_odd ns while open. X goes back to
    rest rest ns after the latches open."""
    end = 35.5 * NS
    clock = [(0.0, 0.0)]
    for rise in (2, 12, 22, 32):
        clock += [(rise * NS, VDD), ((rise + 5) * NS, 0.0)]
    columns = {"v(clk0)": steps(clock, end)}
    arrivals = [(0.0, 0.0)]
    enter = [(0.0, VDD)]
    leave = [(0.0, VDD)]
    open_line = [(0.0, 0.0)]
    tap_lines = {tap: [(0.0, VDD * (tap % 2 == 0))] for tap in range(16)}
    stored_lines = {tap: [(0.0, VDD * (tap % 2 == 1))] for tap in range(16)}
    for launch, delay in ((2.0, first_arrival), (22.0, arrival)):
        arrivals += [((launch + delay) * NS, VDD), ((launch + delay + 3) * NS, 0.0)]
        enter += [((launch + 1.0) * NS, 0.0), ((launch + 10.5) * NS, VDD)]
        leave += [((launch + 1.0 + 4 * unit) * NS, 0.0), ((launch + (first_reset if launch < 20 else 10.6)) * NS, VDD)]
        open_line += [((launch + 5) * NS, VDD), ((launch + 10 + capture) * NS, 0.0)]
        for tap in range(taps):
            when = launch + delay + (tap + 1) * stage
            tap_lines[tap] += [(when * NS, VDD * (tap % 2 == 1))]
            # the previous capture left X passed; an open latch whose tap is back at rest follows it
            if launch > 20 and when > launch + 5:
                stored_lines[tap] += [((launch + 5 + rest) * NS, VDD * (tap % 2 == 1))]
            stored = max(when, launch + 5 + rest) + (latch_odd if tap % 2 else latch_even)
            if stored < launch + 10 + capture:
                stored_lines[tap] += [(stored * NS, VDD * (tap % 2 == 0))]
            if launch < 20:
                tap_lines[tap] += [((launch + 12 + 0.01 * tap) * NS, VDD * (tap % 2 == 0))]
    columns["v(xmonitor0.arrival)"] = steps(arrivals, end)
    columns["v(xmonitor0.enter2)"] = steps(enter, end)
    columns["v(xmonitor0.leave2)"] = steps(leave, end)
    columns["v(xmonitor0.open)"] = steps(open_line, end)
    for tap in range(16):
        columns[f"v(xmonitor0.tap{tap})"] = steps(tap_lines[tap], end)
        columns[f"v(xmonitor0.xlatch{tap}.x)"] = steps(stored_lines[tap], end)
        columns[f"v(g{tap}_0)"] = [(0.0, VDD * (tap < count)), (end, VDD * (tap < count))]
    return table(columns, end)


def test_monitor_delays_known_answer():
    delays = model_measure.monitor_delays(monitor_waves(), 0, VDD, 17 * NS, 7, PERIOD)
    assert delays.synth_ns == pytest.approx(6.0 - 7 * 0.5, abs=0.01)
    assert delays.pad_unit_ns == pytest.approx(0.5, abs=0.005)
    assert delays.stage_ns == pytest.approx(0.05, abs=0.001)
    assert delays.capture_ns == pytest.approx(0.3, abs=0.01)
    assert delays.latch_ns == pytest.approx(0.07, abs=0.002)
    assert delays.gauge_count == 11


def test_monitor_latch_delay_is_the_mean_of_even_and_odd_in_either_order():
    slower_even = model_measure.monitor_delays(monitor_waves(latch_even=0.1, latch_odd=0.04), 0, VDD, 17 * NS, 7,
                                               PERIOD)
    slower_odd = model_measure.monitor_delays(monitor_waves(latch_even=0.04, latch_odd=0.1), 0, VDD, 17 * NS, 7,
                                              PERIOD)
    assert slower_even.latch_ns == pytest.approx(0.07, abs=0.002)
    assert slower_odd.latch_ns == pytest.approx(0.07, abs=0.002)


def test_monitor_latch_delay_only_from_taps_that_switch_while_open():
    # the edge leaves the gauge before the latches open, so X moves with OPEN and gives no latch delay
    early = model_measure.monitor_delays(monitor_waves(arrival=3.5, unit=0.3), 0, VDD, 17 * NS, 7, PERIOD)
    assert early.latch_ns is None
    # half the taps switch before the latches open; the others still give the delay
    straddling = model_measure.monitor_delays(monitor_waves(arrival=4.6), 0, VDD, 17 * NS, 7, PERIOD)
    assert straddling.latch_ns == pytest.approx(0.07, abs=0.002)


def test_monitor_latch_delay_leaves_out_taps_that_beat_the_latch_back_to_rest():
    # taps 0 to 5 switch before X is back at rest 0.4 ns after the latches open, which would read long
    delays = model_measure.monitor_delays(monitor_waves(arrival=5.1, rest=0.4), 0, VDD, 17 * NS, 7, PERIOD)
    assert delays.latch_ns == pytest.approx(0.07, abs=0.002)


def test_monitor_latch_delay_needs_the_storage_nodes():
    waves = monitor_waves()
    names = [name for name in waves.names if name != "v(xmonitor0.xlatch3.x)"]
    with pytest.raises(WaveformError):
        model_measure.monitor_delays(Waveforms(names, {n: waves.columns[n] for n in names}), 0, VDD, 17 * NS, 7,
                                     PERIOD)


def test_monitor_delays_measure_the_launch_asked_for():
    first = model_measure.monitor_delays(monitor_waves(first_arrival=7.0), 0, VDD, 1 * NS, 7, PERIOD)
    second = model_measure.monitor_delays(monitor_waves(first_arrival=7.0), 0, VDD, 17 * NS, 7, PERIOD)
    assert first.synth_ns == pytest.approx(7.0 - 3.5, abs=0.01)
    assert second.synth_ns == pytest.approx(6.0 - 3.5, abs=0.01)


def test_monitor_delays_skip_the_reset_edge_still_in_the_padding():
    delays = model_measure.monitor_delays(monitor_waves(first_reset=21.5), 0, VDD, 17 * NS, 7, PERIOD)
    assert delays.pad_unit_ns == pytest.approx(0.5, abs=0.005)
    assert delays.synth_ns == pytest.approx(2.5, abs=0.01)


def test_monitor_stage_over_the_taps_passed():
    delays = model_measure.monitor_delays(monitor_waves(taps=6), 0, VDD, 17 * NS, 7, PERIOD)
    assert delays.stage_ns == pytest.approx(0.05, abs=0.001)


@pytest.mark.parametrize("change", [{"taps": 3}, {"arrival": 13.3}, {"arrival": 14.0}])
def test_monitor_delays_fail_when_the_edge_does_not_pass(change):
    with pytest.raises(ValueError):
        model_measure.monitor_delays(monitor_waves(**change), 0, VDD, 17 * NS, 7, PERIOD)


def test_monitor_delays_refuse_no_padding_and_missing_column():
    with pytest.raises(ValueError):
        model_measure.monitor_delays(monitor_waves(), 0, VDD, 17 * NS, 0, PERIOD)
    waves = monitor_waves()
    names = [name for name in waves.names if name != "v(xmonitor0.open)"]
    with pytest.raises(WaveformError):
        model_measure.monitor_delays(Waveforms(names, {n: waves.columns[n] for n in names}), 0, VDD, 17 * NS, 7,
                                     PERIOD)
