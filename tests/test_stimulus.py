import pytest

import stimulus


def test_function_sequence_reads_checkerboard_then_inverse():
    reads = stimulus.expected_reads(stimulus.function_sequence())
    assert len(reads) == 32
    assert [r[3] for r in reads[:2]] == [0xAAAA, 0x5555]
    assert [r[3] for r in reads[16:18]] == [0x5555, 0xAAAA]
    assert len(stimulus.expected_reads(stimulus.checkerboard_sequence())) == 16


def test_pattern_tolerance_switches():
    # tight over the ramp and first wake, loose from the first write, tight from the idle cycle before the sleep
    # to the first accepted edge after the second wake, loose again to the last read, and tight for the monitor
    assert stimulus.tolerance_switches(stimulus.pattern_sequence()) == [(6, 3e-4), (38, 1e-4), (50, 3e-4),
                                                                      (98, 1e-4)]


def test_one_wake_sequences_loosen_for_the_accesses():
    assert stimulus.tolerance_switches(stimulus.function_sequence()) == [(6, 3e-4), (70, 1e-4)]
    assert stimulus.tolerance_switches(stimulus.checkerboard_sequence()) == [(6, 3e-4), (38, 1e-4)]


def test_first_loose_edge_is_the_first_accepted_one():
    seq = stimulus.pattern_sequence()
    first_access = next(k for k, c in enumerate(seq) if c.ce)
    fall = stimulus.sleep_fall_times(seq, 1.0)[0]
    accepted = [k + 1 for k in range(len(seq)) if k + 1 > fall][stimulus.WAKE_EDGES - 1]
    assert stimulus.tolerance_switches(seq)[0][0] == accepted == first_access + 1


def test_access_and_energy_stay_tight():
    for bench in ("access", "energy"):
        assert stimulus.control_text(bench, stimulus.SEQUENCES[bench]()) == [".control", "run", ".endc"]


def test_control_text_switches_in_order():
    lines = stimulus.control_text("pattern", stimulus.pattern_sequence())
    assert lines[:4] == [".csparam tol_switch1={6*period_ns*1e-9}", ".csparam tol_switch2={38*period_ns*1e-9}",
                         ".csparam tol_switch3={50*period_ns*1e-9}", ".csparam tol_switch4={98*period_ns*1e-9}"]
    body = lines[lines.index(".control"):]
    assert body.count("run") == 1 and body.count("resume") == 4
    assert [line for line in body if line.startswith("option")] == ["option reltol=0.0003", "option reltol=0.0001",
                                                                  "option reltol=0.0003", "option reltol=0.0001"]
    assert body.index("run") < body.index("option reltol=0.0003") < body.index("stop when time > $&tol_switch2")


def test_sequence_that_starts_with_an_access_is_refused():
    with pytest.raises(ValueError):
        stimulus.tolerance_switches(stimulus.read_words() + stimulus.pattern_sequence())
