import math

import pytest

import pattern_post
import stimulus
from waveforms import WaveformError, load

PERIOD = 10e-9
VDD = 1.2
ACCESS = 2e-9
COLUMNS = ([f"v(q{b})" for b in range(16)]
           + ["v(xdut.vddp)", "v(xdut.vdda)", "v(vret)", "i(vidd)", "i(viret)", "v(periodmark)", "v(supplymark)"]
           + [f"v(g{b})" for b in range(16)])


def synthetic_run(path, flip=None, late_bit=None, vdda_sleep=0.7, vddp_sleep=0.0,
                  idd=1.0e-6, iret=0.5e-6, wrong_retention=False, gauge=0xFFFF, sequence="pattern"):
    """A run where each read's Q settles ACCESS after its edge, with one bit optionally wrong."""
    seq = stimulus.SEQUENCES[sequence]()
    words = {}
    for index, phase, address, expected in stimulus.expected_reads(seq):
        value = expected
        if flip is not None and flip[0] == index:
            value ^= 1 << flip[1]
        if wrong_retention and phase == "retention":
            value ^= 0xFFFF
        words[index] = value
    end = stimulus.stop_time(seq) * PERIOD
    times = sorted({0.0, end}
                   | {stimulus.edge_time(k, PERIOD) + d for k in words for d in (ACCESS - 0.1e-9, ACCESS + 0.1e-9)}
                   | {t for k in range(len(seq) + 1) for t in (k * PERIOD + 0.01e-9, (k + 1) * PERIOD - 0.01e-9)}
                   | {(k + stimulus.SLEEP_PHASE) * PERIOD + d for k in range(len(seq)) for d in (-1e-12, 1e-12)})
    falls = stimulus.sleep_fall_times(seq, PERIOD)
    rows = []
    # Q follows each read, and the isolation holds it at 0 from each sleep entry
    events = [(stimulus.edge_time(index, PERIOD) + ACCESS
               + (1e-9 if late_bit is not None and index == late_bit[0] else 0), value)
              for index, value in words.items()]
    events += [((k + stimulus.SLEEP_PHASE) * PERIOD, 0) for k in range(1, len(seq))
               if seq[k].sleep and not seq[k - 1].sleep]
    events.sort()
    for t in times:
        current = 0
        for when, value in events:
            if t >= when:
                current = value
        changes = [k for k in range(len(seq)) if (k + stimulus.SLEEP_PHASE) * PERIOD <= t]
        asleep = seq[changes[-1] if changes else 0].sleep
        q = [VDD * ((current >> b) & 1) for b in range(16)]
        g = [VDD * ((gauge >> b) & 1) for b in range(16)]
        rows.append([t] + q + [vddp_sleep if asleep else VDD, vdda_sleep if asleep else VDD, 0.7,
                               idd(t) if callable(idd) else idd, iret, 10.0, VDD] + g)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return seq, falls


def measure(path):
    return pattern_post.measure(load(str(path)), stimulus.pattern_sequence())


def test_clean_run(tmp_path):
    path = tmp_path / "pattern.dat"
    _, falls = synthetic_run(path)
    figures = measure(path)
    assert figures["errors"] == 0
    assert figures["retention_errors"] == 0
    assert figures["sleep_ua"] == pytest.approx(1.5, rel=1e-3)
    first = next(r for r in stimulus.expected_reads(stimulus.pattern_sequence()) if r[1] == "retention")
    expected_wake = (stimulus.edge_time(first[0], PERIOD) + ACCESS - falls[-1]) * 1e9
    assert figures["wake_ns"] == pytest.approx(expected_wake, abs=0.15)


@pytest.mark.parametrize("gauge, count, errors", [(0xFFFF, 16, 0), (0x001F, 5, 0), (0x0007, 3, 1),
                                                  (0xF800, -1, 1), (0x0000, 0, 1), (0x00F7, -1, 1)])
def test_gauge_at_the_pins(tmp_path, gauge, count, errors):
    path = tmp_path / "pattern.dat"
    synthetic_run(path, gauge=gauge)
    figures = measure(path)
    assert figures["gauge_count"] == count
    assert figures["gauge_errors"] == errors


def test_one_flipped_bit_is_one_error(tmp_path):
    path = tmp_path / "pattern.dat"
    reads = [r for r in stimulus.expected_reads(stimulus.pattern_sequence()) if r[1] == "read"]
    synthetic_run(path, flip=(reads[3][0], 7))
    figures = measure(path)
    assert figures["errors"] == 1
    assert figures["retention_errors"] == 0


def test_retention_errors_count_as_errors_too(tmp_path):
    path = tmp_path / "pattern.dat"
    synthetic_run(path, wrong_retention=True)
    figures = measure(path)
    # the inverse is read back only after the sleep, so a lost word is a function error as well
    assert figures["errors"] == 16 * 16
    assert figures["retention_errors"] == 16 * 16
    assert "wake_ns" not in figures


def test_array_off_vret_fails_retention(tmp_path):
    path = tmp_path / "pattern.dat"
    synthetic_run(path, vdda_sleep=1.1)
    figures = measure(path)
    assert figures["retention_errors"] == 16 * 16
    assert figures["vdda_retention_mv"] == pytest.approx(400, rel=1e-3)


def test_vddp_not_collapsed_gives_no_wake(tmp_path):
    path = tmp_path / "pattern.dat"
    synthetic_run(path, vddp_sleep=0.5)
    figures = measure(path)
    assert figures["vddp_sleep_mv"] == pytest.approx(500, rel=1e-3)
    assert "wake_ns" not in figures


def test_sleep_current_sign_and_sum(tmp_path):
    path = tmp_path / "pattern.dat"
    synthetic_run(path, idd=3e-6, iret=0.25e-6)
    assert measure(path)["sleep_ua"] == pytest.approx(3.25, rel=1e-3)


def test_sleep_current_is_read_where_it_has_settled(tmp_path):
    # VDD current rising to 1 uA with a 200 ns time constant from the start of the final sleep
    seq = stimulus.pattern_sequence()
    start = stimulus.edge_time(pattern_post.final_sleep(seq)[0], PERIOD)
    tau = 200e-9

    def idd(t):
        return 1e-6 * (1 - 0.2 * math.exp(-(t - start) / tau)) if t > start else 0.8e-6

    path = tmp_path / "pattern.dat"
    synthetic_run(path, idd=idd, iret=0.25e-6)
    figures = measure(path)
    end = stimulus.stop_time(seq) * PERIOD

    def mean(stop):
        first = stop - pattern_post.SLEEP_WINDOW_CYCLES * PERIOD
        decay = 0.2 * tau * (math.exp(-(first - start) / tau) - math.exp(-(stop - start) / tau))
        return 1.25 - decay / (stop - first)

    settled = mean(end)
    earlier = mean(end - pattern_post.SLEEP_DRIFT_CYCLES * PERIOD)
    assert figures["sleep_ua"] == pytest.approx(settled, rel=2e-4)
    assert figures["sleep_earlier_ua"] == pytest.approx(earlier, rel=2e-4)
    assert figures["sleep_drift_pct"] == pytest.approx((settled - earlier) / settled * 100, rel=1e-2)
    assert 0.5 < figures["sleep_drift_pct"] < 1.5


def test_run_cut_short_in_the_final_sleep_fails(tmp_path):
    path = tmp_path / "pattern.dat"
    synthetic_run(path)
    seq = stimulus.pattern_sequence()
    cut = stimulus.edge_time(pattern_post.final_sleep(seq)[-5], PERIOD)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < cut]) + "\n")
    with pytest.raises(WaveformError):
        measure(path)
    assert pattern_post.main([str(tmp_path)]) == 1


def test_sequence_without_a_long_final_sleep_has_no_sleep_current(tmp_path):
    seq = stimulus.pattern_sequence()
    final = pattern_post.final_sleep(seq)
    short = seq[:final[0] + pattern_post.SLEEP_WINDOW_CYCLES + pattern_post.SLEEP_DRIFT_CYCLES]
    with pytest.raises(ValueError):
        pattern_post.leakage_windows(short, PERIOD)
    with pytest.raises(ValueError):
        pattern_post.leakage_windows(seq[:final[0]], PERIOD)
    assert pattern_post.final_sleep(stimulus.power_up()) == []


def test_missing_file_fails(tmp_path):
    assert pattern_post.main([str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "pattern.dat"
    synthetic_run(path)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    keep = [i for i, name in enumerate(header) if name != "i(viret)"]
    path.write_text("\n".join(" ".join(line.split()[i] for i in keep) for line in lines) + "\n")
    assert pattern_post.main([str(tmp_path)]) == 1


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "pattern.dat"
    synthetic_run(path)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        load(str(path))
    assert pattern_post.main([str(tmp_path)]) == 1


def test_function_sequence_counts_errors_alone(tmp_path):
    path = tmp_path / "pattern.dat"
    seq, _ = synthetic_run(path, sequence="function")
    assert pattern_post.measure(load(str(path)), seq) == {"errors": 0}
    reads = [r for r in stimulus.expected_reads(seq)]
    synthetic_run(path, flip=(reads[-1][0], 3), sequence="function")
    assert pattern_post.measure(load(str(path)), seq) == {"errors": 1}
    assert pattern_post.main([str(tmp_path), "--sequence", "function"]) == 0


def test_checkerboard_sequence_on_the_wrong_run_fails(tmp_path):
    # a checkerboard run read as the function sequence ends before its inverse words
    path = tmp_path / "pattern.dat"
    synthetic_run(path, sequence="checkerboard")
    assert pattern_post.main([str(tmp_path), "--sequence", "checkerboard"]) == 0
    with pytest.raises(WaveformError):
        pattern_post.measure(load(str(path)), stimulus.function_sequence())
    assert pattern_post.main([str(tmp_path), "--sequence", "function"]) == 1
