import pytest

import wake_post

PERIOD = 10e-9
EDGE3 = 30.1e-9


def record(phase, sleep, release, vddp=1.2, half=0.6):
    return (f"phase {phase} sleep {sleep:.6e} release {release:.6e} edge3 {EDGE3:.6e} "
            f"period {PERIOD:.6e} vddp {vddp} half {half}")


def sweep(releases):
    lines = []
    for k, (sleep, release) in enumerate(releases):
        lines.append(record(k, sleep, release))
    return "\n".join(lines) + "\n"


def regular(count=wake_post.EXPECTED_RUNS, late=None):
    """Sleep between edges 3 and 4, release 0.8 ns after edge 5; one run a cycle late."""
    runs = []
    for k in range(count):
        sleep = EDGE3 + 0.2e-9 + k * 0.4e-9
        release = EDGE3 + 2 * PERIOD + 0.8e-9
        if late == k:
            release += PERIOD
        runs.append((sleep, release))
    return runs


def test_two_edges_and_margin():
    figures = wake_post.measure(wake_post.parse(sweep(regular())))
    assert figures["release_edges_max"] == 2
    assert figures["release_edges_min"] == 2
    # the fourth edge after SLEEP is edge 7, 40 ns after edge 3
    assert figures["access_margin_ns"] == pytest.approx(40 - 20.8, abs=1e-6)
    assert figures["vddp_at_release_pct"] == pytest.approx(100)


@pytest.mark.parametrize("late", [0, wake_post.EXPECTED_RUNS - 1])
def test_worst_run_found_in_either_order(late):
    figures = wake_post.measure(wake_post.parse(sweep(regular(late=late))))
    assert figures["release_edges_max"] == 3
    assert figures["release_edges_min"] == 2
    assert figures["access_margin_ns"] == pytest.approx(40 - 30.8, abs=1e-6)


def test_sleep_just_before_an_edge_counts_that_edge():
    runs = regular()
    runs[0] = (EDGE3 - 5e-12, EDGE3 + 2 * PERIOD + 0.8e-9)
    figures = wake_post.measure(wake_post.parse(sweep(runs)))
    assert figures["release_edges_max"] == 3


def test_unmeasured_release_fails():
    runs = regular()
    lines = sweep(runs).splitlines()
    lines[3] = record(3, runs[3][0], -1)
    with pytest.raises(ValueError):
        wake_post.parse("\n".join(lines))


def test_missing_runs_fail():
    with pytest.raises(ValueError):
        wake_post.measure(wake_post.parse(sweep(regular(count=5))))


def test_garbled_and_missing_file_fail(tmp_path):
    (tmp_path / "wake.txt").write_text("phase 0 sleep x\n")
    assert wake_post.main([str(tmp_path)]) == 1
    assert wake_post.main([str(tmp_path / "none")]) == 1
