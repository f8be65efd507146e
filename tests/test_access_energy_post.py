import pytest

import access_post
import energy_post
import stimulus
from waveforms import load

PERIOD = 10e-9
VDD = 1.08
EDGE = 20e-12


def step_points(times_levels, end):
    """A waveform of sharp steps: (time, level) pairs, each step EDGE long."""
    points = [(0.0, times_levels[0][1])]
    for when, level in times_levels[1:]:
        points.append((when - EDGE / 2, points[-1][1]))
        points.append((when + EDGE / 2, level))
    points.append((end, points[-1][1]))
    return points


def write_table(path, columns, end):
    times = sorted({t for points in columns.values() for t, _ in points})
    def value(points, t):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for t in times:
            handle.write(" ".join([f"{t:.12e}"] + [f"{value(columns[n], t):.9e}" for n in names]) + "\n")


def access_run(path, delays):
    """Q bits settle delays[read][bit] after the clock edge of each access read."""
    seq = stimulus.access_sequence()
    end = stimulus.stop_time(seq) * PERIOD
    clock = [(0.0, 0.0)]
    for k in range(len(seq)):
        edge = stimulus.edge_time(k, PERIOD)
        clock += [(edge, VDD), (edge + PERIOD / 2, 0.0)]
    columns = {"v(clk)": step_points(clock, end)}
    reads = [r for r in stimulus.expected_reads(seq) if r[1] == "access"]
    for bit in range(16):
        levels = [(0.0, 0.0)]
        for number, (index, _, _, expected) in enumerate(reads):
            when = stimulus.edge_time(index, PERIOD) + delays[number][bit]
            levels.append((when, VDD * ((expected >> bit) & 1)))
        columns[f"v(q{bit})"] = step_points(levels, end)
    columns["v(periodmark)"] = [(0.0, 10.0), (end, 10.0)]
    columns["v(supplymark)"] = [(0.0, VDD), (end, VDD)]
    write_table(path, columns, end)


def uniform(count, value):
    return [[value] * 16 for _ in range(count)]


def test_access_known_answer(tmp_path):
    delays = uniform(4, 1.5e-9)
    access_run(tmp_path / "access.dat", delays)
    figures = access_post.measure(load(str(tmp_path / "access.dat")), stimulus.access_sequence())
    assert figures["access_errors"] == 0
    assert figures["access_ns"] == pytest.approx(1.5, abs=0.02)


@pytest.mark.parametrize("slow_read", [1, 3])
def test_access_takes_the_worst_in_either_order(tmp_path, slow_read):
    delays = uniform(4, 1.2e-9)
    delays[slow_read][9] = 2.7e-9
    access_run(tmp_path / "access.dat", delays)
    figures = access_post.measure(load(str(tmp_path / "access.dat")), stimulus.access_sequence())
    assert figures["access_ns"] == pytest.approx(2.7, abs=0.02)


def test_access_bit_too_late_is_an_error(tmp_path):
    delays = uniform(4, 1.2e-9)
    delays[2][4] = 9.5e-9
    access_run(tmp_path / "access.dat", delays)
    figures = access_post.measure(load(str(tmp_path / "access.dat")), stimulus.access_sequence())
    assert figures["access_errors"] > 0
    assert "access_ns" not in figures


def test_access_missing_file_fails(tmp_path):
    assert access_post.main([str(tmp_path)]) == 1


def energy_run(path, charge_per_read, toggles=True):
    seq = stimulus.energy_sequence()
    end = stimulus.stop_time(seq) * PERIOD
    reads = [r for r in stimulus.expected_reads(seq) if r[1] == "energy"]
    # a constant current that draws the given charge each period
    current = charge_per_read / PERIOD
    columns = {"i(vidd)": [(0.0, current), (end, current)]}
    for bit in (0, 15):
        levels = [(0.0, 0.0)]
        for index, _, _, expected in reads:
            level = (expected >> bit) & 1 if toggles else 0
            levels.append((stimulus.edge_time(index, PERIOD) + 2e-9, VDD * level))
        columns[f"v(q{bit})"] = step_points(levels, end)
    columns["v(periodmark)"] = [(0.0, 10.0), (end, 10.0)]
    columns["v(supplymark)"] = [(0.0, VDD), (end, VDD)]
    write_table(path, columns, end)


def test_energy_known_answer(tmp_path):
    energy_run(tmp_path / "energy.dat", 2e-12)
    figures = energy_post.measure(load(str(tmp_path / "energy.dat")), stimulus.energy_sequence())
    assert figures["read_pj"] == pytest.approx(2e-12 * VDD * 1e12, rel=1e-3)


def test_energy_needs_toggling_outputs(tmp_path):
    energy_run(tmp_path / "energy.dat", 2e-12, toggles=False)
    assert energy_post.main([str(tmp_path)]) == 1


def test_energy_garbled_file_fails(tmp_path):
    (tmp_path / "energy.dat").write_text("time i(vidd)\n0 1\n1e-9 abc\n")
    assert energy_post.main([str(tmp_path)]) == 1
