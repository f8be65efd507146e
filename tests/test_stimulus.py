import re

import pytest

import pattern_post
import stimulus


def test_function_sequence_reads_checkerboard_then_inverse():
    reads = stimulus.expected_reads(stimulus.function_sequence())
    assert len(reads) == 32
    assert [r[3] for r in reads[:2]] == [0xAAAA, 0x5555]
    assert [r[3] for r in reads[16:18]] == [0x5555, 0xAAAA]
    assert len(stimulus.expected_reads(stimulus.checkerboard_sequence())) == 16


GEAR = ("gear", 1e-4)
LOOSE_TRAP = ("trap", 3e-4)
TRAP = ("trap", 1e-4)


def test_pattern_solver_switches():
    # the deck's gear over the ramp and power-up sleep, gear at 1e-4 through the first wake, trapezoidal from the
    # first write, gear from the idle cycle before the sleep to the first accepted edge after the second wake,
    # trapezoidal again for the read-back, gear for the monitor
    assert stimulus.solver_switches(stimulus.pattern_sequence(), "pattern") == [
        (2, GEAR), (6, LOOSE_TRAP), (54, GEAR), (66, LOOSE_TRAP), (82, GEAR)]


def test_one_wake_sequences_switch_for_the_accesses():
    assert stimulus.solver_switches(stimulus.function_sequence(), "function") == [(2, GEAR), (6, LOOSE_TRAP),
                                                                                (70, GEAR)]
    assert stimulus.solver_switches(stimulus.checkerboard_sequence(), "checkerboard") == [(2, GEAR), (6, LOOSE_TRAP),
                                                                                        (38, GEAR)]


def test_first_access_edge_is_the_first_accepted_one():
    seq = stimulus.pattern_sequence()
    first_access = next(k for k, c in enumerate(seq) if c.ce)
    fall = stimulus.sleep_fall_times(seq, 1.0)[0]
    accepted = [k + 1 for k in range(len(seq)) if k + 1 > fall][stimulus.WAKE_EDGES - 1]
    assert stimulus.solver_switches(seq, "pattern")[1][0] == accepted == first_access + 1


def test_access_and_energy_keep_their_tolerance():
    for bench in ("access", "energy"):
        switches = stimulus.solver_switches(stimulus.SEQUENCES[bench](), bench)
        assert [solver for _, solver in switches] == [GEAR, TRAP, GEAR]


def test_control_text_switches_in_order():
    lines = stimulus.control_text("pattern", stimulus.pattern_sequence())
    assert lines[:5] == [".csparam solver_switch1={2*period_ns*1e-9}", ".csparam solver_switch2={6*period_ns*1e-9}",
                         ".csparam solver_switch3={54*period_ns*1e-9}", ".csparam solver_switch4={66*period_ns*1e-9}",
                         ".csparam solver_switch5={82*period_ns*1e-9}"]
    body = lines[lines.index(".control"):]
    # five solver switches, the quiet end and the end of the run
    assert body.count("run") == 1 and body.count("resume") == 6
    assert [line.strip() for line in body if line.strip().startswith("option")] == [
        "option method=gear reltol=0.0001", "option method=trap reltol=0.0001", "option method=trap reltol=0.0003",
        "option method=gear reltol=0.0001", "option method=trap reltol=0.0001", "option method=trap reltol=0.0003",
        "option method=gear reltol=0.0001"]
    assert body.index("run") < body.index("  option method=trap reltol=0.0003") < body.index(
        "stop when time > $&solver_switch3")


def test_loose_accesses_tighten_on_a_long_period():
    lines = stimulus.control_text("pattern", stimulus.pattern_sequence())
    assert ".csparam long_period={period_ns > 15}" in lines
    body = lines[lines.index(".control"):]
    first = body.index("if $&long_period")
    assert body[first:first + 5] == ["if $&long_period", "  option method=trap reltol=0.0001", "else",
                                     "  option method=trap reltol=0.0003", "end"]
    assert body.count("if $&long_period") == 2
    # the access and energy benches keep their own solver at every period
    access = stimulus.control_text("access", stimulus.access_sequence())
    assert "if $&long_period" not in access and "option method=trap reltol=0.0001" in access


def test_control_text_quits_when_a_segment_ends_short():
    lines = stimulus.control_text("access", stimulus.access_sequence())
    body = lines[lines.index(".control"):]
    # one check after each run or resume, the last against the end of the transient
    assert body.count("  quit 1") == body.count("run") + body.count("resume") == 4
    assert [line for line in body if line.startswith("if reached")] == [
        "if reached < $&solver_switch1", "if reached < $&solver_switch2", "if reached < $&solver_switch3",
        "if reached < $&run_end"]
    check = body.index("if reached < $&solver_switch2")
    assert body.index("resume") < check < body.index("delete all", check) < body.index("option method=trap reltol=0.0001")


def test_power_up_state_seeds_the_monitor_and_keeps_the_array_draws():
    lines = stimulus.power_up_state()
    assert len(lines) == 16 * 16 + 16 + 16 + 16 + 1 + 15
    # the padding line starts at rest: every unit's inner node high and its output low
    assert ".ic v(xdut.xmonitor.xpadunit3_8.x)=0.2 v(xdut.xmonitor.leave3)=0" in lines
    assert ".ic v(xdut.xmonitor.xpadunit2_1.x)=0.2 v(xdut.xmonitor.unit2_1)=0" in lines
    assert sum("xdut.xmonitor.xwordload" in line for line in lines) == 16
    assert any("xdut.xmonitor.xoutput.qb" in line for line in lines)
    # each pair has one side at the kick and the other at 0
    assert all(line.count("=0.2") == 1 and line.endswith("=0") for line in lines)


def test_sequence_that_starts_with_an_access_is_refused():
    with pytest.raises(ValueError):
        stimulus.solver_switches(stimulus.read_words() + stimulus.pattern_sequence(), "pattern")


def test_clock_is_stopped_through_the_power_up_sleep():
    for bench, sequence in stimulus.SEQUENCES.items():
        seq = sequence()
        awake = stimulus.first_awake(seq)
        clock = stimulus.signal_levels(seq, "CLKEN")
        # the enable rises 0.25 period ahead of the first edge after SLEEP falls
        assert not any(clock[:awake]) and clock[awake] == 1, bench


def test_pattern_holds_the_pins_high_through_the_sleep_window():
    seq = stimulus.pattern_sequence()
    window = pattern_post.stopped_sleep(seq)
    for name in ["WE", "TRIM", "A0", "A3", "D0", "D15"]:
        levels = stimulus.signal_levels(seq, name)
        assert all(levels[k] == 1 for k in window), name
    # low again for the cycle before the wake, and CE low throughout the sleep
    wake = next(k for k in range(1, len(seq)) if seq[k - 1].sleep and not seq[k].sleep and k > 2)
    assert stimulus.signal_levels(seq, "D5")[wake - 1] == 0
    assert all(stimulus.signal_levels(seq, "D5")[k] == 1 for k in pattern_post.final_sleep(seq))
    assert not any(c.ce for c in seq if c.sleep)
    # no read is expected in the sleep cycles
    assert all(not seq[k].sleep for k, *_ in stimulus.expected_reads(seq))


def test_core_nodes_follow_the_extracted_or_schematic_names():
    assert stimulus.cell_node("c3", 12, "qb") == "xdut.xarray.xcore.xc3_x12_qb"
    assert stimulus.cell_node("c3", 12, "qb", extracted=False) == "xdut.xarray.xcore.xc3.x12.qb"
    assert stimulus.cell_node("dummy", 0, "q") == "xdut.xarray.xcore.xdummy_x0_q"
    extracted = stimulus.power_up_state()
    schematic = stimulus.power_up_state(extracted=False)
    # same draws, other names
    def high_side(line):
        return re.split(r"[._]", re.search(r"v\(([^)]*)\)=0\.2", line).group(1))[-1]
    assert [high_side(line) for line in extracted] == [high_side(line) for line in schematic]
    assert {high_side(line) for line in extracted[:272]} == {"q", "qb"}
    assert "v(xdut.xarray.xcore.xc0_x0_q)" in "".join(extracted)
    assert "v(xdut.xarray.xcore.xc0.x0.q)" in "".join(schematic)


def test_trim_rises_under_the_wake_solver():
    # the monitor's first edges stopped a trapezoidal run at fs, so TRIM must move while gear is on
    for bench in ("pattern",):
        seq = stimulus.SEQUENCES[bench]()
        switches = stimulus.solver_switches(seq, bench)
        levels = stimulus.signal_levels(seq, "TRIM")
        for k in range(1, len(seq)):
            if levels[k] and not levels[k - 1] and not seq[k].sleep:
                when = k + 1 + stimulus.change_phase("TRIM")
                solver = [s for cycles, s in switches if cycles <= when][-1]
                assert solver == GEAR, (k, when, solver)


def test_transient_stops_at_the_idle_edge_after_the_last_access():
    for bench in ("function", "checkerboard", "access", "energy"):
        seq = stimulus.SEQUENCES[bench]()
        text = stimulus.include_text(bench)
        assert f".param stop_cycles={len(seq)}" in text
        assert f"solver_switch{len(stimulus.solver_switches(seq, bench))}=" not in text


def test_pattern_ends_in_a_clock_stopped_sleep_after_the_gauge_is_read():
    seq = stimulus.pattern_sequence()
    final = pattern_post.final_sleep(seq)
    assert len(final) == stimulus.SETTLED_SLEEP_CYCLES and final[-1] == len(seq) - 1
    monitor = max(k for k, c in enumerate(seq) if c.phase == "trim")
    assert final[0] == monitor + 2
    assert f".param stop_cycles={len(seq) + 1}" in stimulus.include_text("pattern")
    # SLEEP rises after the GAUGE pins are read in the monitor's last cycle
    period = 10e-9
    rise = stimulus.edge_time(final[0], period) + stimulus.change_phase("SLEEP") * period
    assert pattern_post.sample_time(monitor, period) < rise


def test_quiet_end_lifts_the_ceiling_in_the_pattern_alone():
    seq = stimulus.pattern_sequence()
    assert stimulus.quiet_start(seq) == len(seq) - stimulus.SETTLED_SLEEP_CYCLES + stimulus.QUIET_AFTER + 1
    assert stimulus.transient_step(seq) == ("1n", "0")
    lines = stimulus.control_text("pattern", seq)
    assert ".csparam quiet_start={92*period_ns*1e-9}" in lines
    body = lines[lines.index(".control"):]
    quiet = body.index("stop when time > $&quiet_start")
    assert body.index("stop when time > $&solver_switch5") < quiet < body.index("set nostepsizelimit")
    assert body.index("set nostepsizelimit") + 1 == body.index(
        "alter @vclock[pulse] = [ 0 $&clock_high $&clock_hold 50p 50p $&clock_width $&clock_period ]")
    assert ".param tran_step=1n tran_ceiling=0" in stimulus.include_text("pattern")
    for bench in ("function", "checkerboard", "access", "energy"):
        other = stimulus.SEQUENCES[bench]()
        assert stimulus.quiet_start(other) is None, bench
        assert ".param tran_step=100p tran_ceiling=1n" in stimulus.include_text(bench)
        assert "nostepsizelimit" not in "".join(stimulus.control_text(bench, other))


def test_short_or_clocked_final_sleep_is_not_quiet():
    awake = stimulus.power_up() + stimulus.wake_then()
    assert stimulus.quiet_start(awake + stimulus.idle(stimulus.QUIET_AFTER, sleep=1, clock=0)) is None
    assert stimulus.quiet_start(awake + stimulus.idle(20, sleep=1)) is None
    assert stimulus.quiet_start(awake + stimulus.idle(20, sleep=1, clock=0)) == len(awake) + stimulus.QUIET_AFTER + 1
    assert stimulus.quiet_start(stimulus.power_up()) is None
    # a pin that moves late in the sleep starts the quiet end after it
    moved = awake + stimulus.idle(20, sleep=1, clock=0) + stimulus.idle(10, sleep=1, clock=0, we=1)
    assert stimulus.quiet_start(moved) == len(awake) + 20 + stimulus.QUIET_AFTER + 1


def test_a_trailing_idle_cycle_stays_after_a_sleep_or_an_idle_cycle():
    for seq in ([stimulus.Cycle(sleep=1), stimulus.Cycle()], [stimulus.Cycle(), stimulus.Cycle()],
                [stimulus.Cycle(ce=1), stimulus.Cycle(trim=1)]):
        assert stimulus.simulated_cycles(seq) == seq
