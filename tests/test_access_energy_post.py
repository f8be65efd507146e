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


SAE_DELAY = 1.0e-9
PREDECODE_DELAY = 0.5e-9
BITLINE_START = 0.8e-9
BITLINE_STOP = 1.2e-9
BITLINE_RESTORE = 5.5e-9
WRITE_DIP = 1.4e-9
WEN_FALL = 5.5e-9
WORD_LINE_FALL = 5.3e-9


def bitline(reads, drops, side, bit, end, writes=(), dips=None):
    """The read's low side falls linearly from BITLINE_START, by drops[read][bit] at SAE, and stops at BITLINE_STOP.
    In a write the driven side falls to 0 from BITLINE_START and the other dips by dips[write] at WRITE_DIP."""
    cycles = []
    for number, (index, _, _, expected) in enumerate(reads):
        if ((expected >> bit) & 1) == (side == "bl"):
            continue
        edge = stimulus.edge_time(index, PERIOD)
        slope = drops[number][bit] / (SAE_DELAY - BITLINE_START)
        bottom = VDD - slope * (BITLINE_STOP - BITLINE_START)
        cycles.append([(edge + BITLINE_START, VDD), (edge + BITLINE_STOP, bottom),
                       (edge + BITLINE_RESTORE, bottom), (edge + BITLINE_RESTORE + 0.2e-9, VDD)])
    for number, (index, cycle) in enumerate(writes):
        edge = stimulus.edge_time(index, PERIOD)
        if ((cycle.data >> bit) & 1) == (side == "bl"):
            dip = (dips or [0.0] * len(writes))[number]
            cycles.append([(edge + WRITE_DIP - 0.2e-9, VDD), (edge + WRITE_DIP, VDD - dip),
                           (edge + WRITE_DIP + 0.4e-9, VDD)])
        else:
            cycles.append([(edge + BITLINE_START, VDD), (edge + BITLINE_STOP, 0.0),
                           (edge + BITLINE_RESTORE, 0.0), (edge + BITLINE_RESTORE + 0.2e-9, VDD)])
    points = [(0.0, VDD)] + sorted(point for points in cycles for point in points)
    points.append((end, VDD))
    return points


def access_writes():
    seq = stimulus.access_sequence()
    return [(index, cycle) for index, cycle in enumerate(seq) if cycle.ce and cycle.we]


def access_run(path, delays, drops=None, enable_delay=0.7e-9, wen_rise=(0.8e-9, 0.8e-9), line_rise=(1.2e-9, 1.2e-9),
               wen_fall=(WEN_FALL, WEN_FALL), dips=None, read_wen=0.0):
    """Q bits settle delays[read][bit] after the clock edge of each access read; the bitlines split by drops[read][bit]
    at SAE, and the word line enable rises enable_delay after the edge, PREDECODE_DELAY after the predecode lines.
    In each write WEN rises wen_rise[write] after the edge and falls wen_fall[write] after it, and the selected word
    line rises line_rise[write] after it and falls at WORD_LINE_FALL; WEN sits at read_wen through the reads."""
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
    drops = drops or uniform(len(reads), 0.3)
    sae = [(0.0, 0.0)]
    enable = [(0.0, 0.0)]
    for index, _, _, _ in reads:
        edge = stimulus.edge_time(index, PERIOD)
        sae += [(edge + SAE_DELAY, VDD), (edge + PERIOD / 2, 0.0)]
        enable += [(edge + enable_delay, VDD), (edge + PERIOD / 2, 0.0)]
    columns["v(xdut.sae)"] = step_points(sae, end)
    columns["v(xdut.wlen)"] = step_points(enable, end)
    for group, shift in (("a", 0), ("b", 2)):
        for line in range(4):
            levels = [(0.0, 0.0)]
            for k, cycle in enumerate(seq):
                if cycle.ce and k > 0:
                    selected = (cycle.address >> shift) & 3 == line
                    levels.append((stimulus.edge_time(k, PERIOD) + PREDECODE_DELAY, VDD * selected))
            columns[f"v(xdut.xdecoder.p{group}{line})"] = step_points(levels, end)
    writes = access_writes()
    for bit in range(16):
        for side in ("bl", "blb"):
            columns[f"v(xdut.{side}{bit})"] = bitline(reads, drops, side, bit, end, writes, dips)
    wen = [(0.0, 0.0)]
    lines = {cycle.address: [(0.0, 0.0)] for _, cycle in writes}
    for number, (index, cycle) in enumerate(writes):
        edge = stimulus.edge_time(index, PERIOD)
        wen += [(edge + wen_rise[number], VDD), (edge + wen_fall[number], 0.0)]
        lines[cycle.address] += [(edge + line_rise[number], VDD), (edge + WORD_LINE_FALL, 0.0)]
    if read_wen:
        for index, _, _, _ in reads:
            edge = stimulus.edge_time(index, PERIOD)
            wen += [(edge + 1e-9, read_wen), (edge + 2e-9, 0.0)]
    columns["v(xdut.wen)"] = step_points(sorted(wen), end)
    for address, levels in lines.items():
        columns[f"v(xdut.wl{address})"] = step_points(levels, end)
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


def test_split_lowest_bitline_and_guard_known_answer(tmp_path):
    drops = uniform(4, 0.3)
    drops[2][9] = 0.5
    access_run(tmp_path / "access.dat", uniform(4, 1.5e-9), drops)
    figures = access_post.measure(load(str(tmp_path / "access.dat")), stimulus.access_sequence())
    assert figures["split_at_sae_mv"] == pytest.approx(500, abs=5)
    assert figures["split_at_sae_min_mv"] == pytest.approx(300, abs=5)
    # the largest drop goes on to twice its value at SAE by BITLINE_STOP
    assert figures["bitline_low_mv"] == pytest.approx(1e3 * (VDD - 1.0), abs=5)
    assert figures["row_guard_ps"] == pytest.approx(200, abs=5)


def test_enable_before_predecode_gives_a_negative_guard(tmp_path):
    access_run(tmp_path / "access.dat", uniform(4, 1.5e-9), enable_delay=0.4e-9)
    figures = access_post.measure(load(str(tmp_path / "access.dat")), stimulus.access_sequence())
    assert figures["row_guard_ps"] == pytest.approx(-100, abs=5)


def test_split_of_the_wrong_sign_is_negative(tmp_path):
    drops = uniform(4, 0.3)
    access_run(tmp_path / "access.dat", uniform(4, 1.5e-9), drops)
    waves = load(str(tmp_path / "access.dat"))
    # swap the bitlines of bit 3: the split then points against the stored bit
    waves.columns["v(xdut.bl3)"], waves.columns["v(xdut.blb3)"] = waves.columns["v(xdut.blb3)"], waves.columns["v(xdut.bl3)"]
    figures = access_post.measure(waves, stimulus.access_sequence())
    assert figures["split_at_sae_min_mv"] == pytest.approx(-300, abs=5)


def test_access_without_sense_enable_fails(tmp_path):
    access_run(tmp_path / "access.dat", uniform(4, 1.5e-9))
    lines = (tmp_path / "access.dat").read_text().split("\n")
    names = lines[0].split()
    keep = [k for k, name in enumerate(names) if name != "v(xdut.sae)"]
    (tmp_path / "access.dat").write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in lines if line.strip()) + "\n")
    assert access_post.main([str(tmp_path)]) == 1


def test_write_timing_known_answer(tmp_path):
    access_run(tmp_path / "access.dat", uniform(4, 1.5e-9), dips=[0.2, 0.2])
    figures = access_post.measure(load(str(tmp_path / "access.dat")), stimulus.access_sequence())
    assert figures["wen_lead_ps"] == pytest.approx(400, abs=3)
    # the word line is off at 10% of the supply, 0.4 of a step past its midpoint
    assert figures["wen_release_ps"] == pytest.approx(200 - 0.4 * EDGE * 1e12, abs=3)
    assert figures["write_far_bitline_mv"] == pytest.approx(1e3 * (VDD - 0.2), abs=3)
    assert figures["read_wen_mv"] == pytest.approx(0, abs=1)


@pytest.mark.parametrize("late_write", [0, 1])
def test_write_timing_takes_the_worst_in_either_order(tmp_path, late_write):
    wen_rise = [0.8e-9, 0.8e-9]
    wen_rise[late_write] = 1.5e-9
    wen_fall = [WEN_FALL, WEN_FALL]
    wen_fall[1 - late_write] = WORD_LINE_FALL - 0.1e-9
    dips = [0.1, 0.1]
    dips[late_write] = 0.5
    access_run(tmp_path / "access.dat", uniform(4, 1.5e-9), wen_rise=wen_rise, wen_fall=wen_fall, dips=dips)
    figures = access_post.measure(load(str(tmp_path / "access.dat")), stimulus.access_sequence())
    # WEN after the word line gives a negative lead, and a release ahead of it a negative release
    assert figures["wen_lead_ps"] == pytest.approx(-300, abs=3)
    assert figures["wen_release_ps"] == pytest.approx(-100 - 0.4 * EDGE * 1e12, abs=3)
    assert figures["write_far_bitline_mv"] == pytest.approx(1e3 * (VDD - 0.5), abs=3)


def test_write_lead_follows_the_selected_row(tmp_path):
    # only the second write (row 0) has its word line late; row 15's column must not stand in for it
    access_run(tmp_path / "access.dat", uniform(4, 1.5e-9), line_rise=(1.2e-9, 0.9e-9))
    figures = access_post.measure(load(str(tmp_path / "access.dat")), stimulus.access_sequence())
    assert figures["wen_lead_ps"] == pytest.approx(100, abs=3)


def test_write_enable_in_a_read_shows(tmp_path):
    access_run(tmp_path / "access.dat", uniform(4, 1.5e-9), read_wen=0.6)
    figures = access_post.measure(load(str(tmp_path / "access.dat")), stimulus.access_sequence())
    assert figures["read_wen_mv"] == pytest.approx(600, abs=3)


def test_write_enable_that_never_falls_fails(tmp_path):
    # the second write's WEN falls only after the first read's edge
    access_run(tmp_path / "access.dat", uniform(4, 1.5e-9), wen_fall=(WEN_FALL, PERIOD + 2e-9))
    with pytest.raises(ValueError, match="WEN did not fall"):
        access_post.measure(load(str(tmp_path / "access.dat")), stimulus.access_sequence())


@pytest.mark.parametrize("column", ["v(xdut.wen)", "v(xdut.wl0)"])
def test_access_without_write_signals_fails(tmp_path, column):
    access_run(tmp_path / "access.dat", uniform(4, 1.5e-9))
    lines = (tmp_path / "access.dat").read_text().split("\n")
    names = lines[0].split()
    keep = [k for k, name in enumerate(names) if name != column]
    (tmp_path / "access.dat").write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in lines if line.strip()) + "\n")
    assert access_post.main([str(tmp_path)]) == 1


def test_access_missing_file_fails(tmp_path):
    assert access_post.main([str(tmp_path)]) == 1


def energy_run(path, charge_per_read, toggles=True, block_charges=None):
    seq = stimulus.energy_sequence()
    end = stimulus.stop_time(seq) * PERIOD
    reads = [r for r in stimulus.expected_reads(seq) if r[1] == "energy"]
    # a constant current that draws the given charge each period
    current = charge_per_read / PERIOD
    columns = {"i(vidd)": [(0.0, current), (end, current)]}

    # each ammeter of a block carries its share of the block's charge
    for block, names in energy_post.BLOCKS.items():
        share = (block_charges or {}).get(block, 0.0) / len(names) / PERIOD
        for name in names:
            columns[name] = [(0.0, share), (end, share)]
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


def test_energy_breakdown_known_answer(tmp_path):
    charges = {"timing": 0.4e-12, "sense": 0.3e-12, "restore": 0.1e-12, "output": 0.2e-12}
    energy_run(tmp_path / "energy.dat", 2e-12, block_charges=charges)
    figures = energy_post.measure(load(str(tmp_path / "energy.dat")), stimulus.energy_sequence())
    assert figures["timing_pj"] == pytest.approx(0.4 * VDD, rel=1e-3)
    assert figures["sense_pj"] == pytest.approx(0.3 * VDD, rel=1e-3)
    assert figures["decoder_pj"] == pytest.approx(0, abs=1e-6)
    assert figures["columns_pj"] == pytest.approx(0.6 * VDD, rel=1e-3)
    assert figures["other_pj"] == pytest.approx(1.0 * VDD, rel=1e-3)


def test_energy_without_a_block_ammeter_fails(tmp_path):
    energy_run(tmp_path / "energy.dat", 2e-12)
    lines = (tmp_path / "energy.dat").read_text().split("\n")
    names = lines[0].split()
    keep = [k for k, name in enumerate(names) if name != "i(v.xdut.xcol7.vsense)"]
    (tmp_path / "energy.dat").write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in lines if line.strip()) + "\n")
    assert energy_post.main([str(tmp_path)]) == 1


def test_energy_needs_toggling_outputs(tmp_path):
    energy_run(tmp_path / "energy.dat", 2e-12, toggles=False)
    assert energy_post.main([str(tmp_path)]) == 1


def test_energy_garbled_file_fails(tmp_path):
    (tmp_path / "energy.dat").write_text("time i(vidd)\n0 1\n1e-9 abc\n")
    assert energy_post.main([str(tmp_path)]) == 1
