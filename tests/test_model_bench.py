# Stimulus and supply steps of the model bench

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
import stimulus  # noqa: E402


@pytest.mark.parametrize("corner_vdd, supplies", [
    (1.2, [1.2, 1.32, 0.9]),
    (1.08, [1.08, 1.32, 0.9]),
    (1.32, [1.32, 0.9, 1.08]),
])
def test_macro_supplies(corner_vdd, supplies):
    assert model.macro_supplies(corner_vdd) == supplies
    assert model.monitor_supplies(corner_vdd) == sorted(set(supplies) | {1.0})


def test_sequence_reads_a_pair_at_each_supply():
    run = model.macro_sequence([1.08, 1.32, 0.9])
    reads = stimulus.expected_reads(run.seq)
    assert [(phase, address, word) for _, phase, address, word in reads] == [
        ("access0", 15, 0xFFFF), ("access0", 0, 0), ("access1", 15, 0xFFFF), ("access1", 0, 0),
        ("access2", 15, 0xFFFF), ("access2", 0, 0)]
    for index, phase, _, _ in reads:
        assert run.cycle_supplies[index] == [1.08, 1.32, 0.9][int(phase[-1])]
    assert len(run.cycle_supplies) == len(run.seq)


def test_supply_steps_in_the_idle_cycle():
    run = model.macro_sequence([1.08, 1.32, 0.9])
    points = model.supply_points(run)
    assert points[:2] == [(0.0, 0.0), (pytest.approx(5e-9), 1.08)]
    # first step in cycle 9, whose edge is at 100 ns
    assert points[2] == (pytest.approx(101e-9), 1.08)
    assert points[3] == (pytest.approx(103e-9), 1.32)
    assert points[-1] == (pytest.approx(133e-9), 0.9)


def test_supply_never_steps_under_an_access():
    run = model.macro_sequence([1.08, 1.32, 0.9])
    run.cycle_supplies[7] = 1.2
    with pytest.raises(ValueError):
        model.supply_points(run)


def test_scaled_pwl_follows_the_supply():
    logic = [(0.0, 0), (10e-9, 0), (10.05e-9, 1)]
    supply = [(0.0, 0.0), (5e-9, 1.2), (20e-9, 1.2), (22e-9, 0.9)]
    text = model.scaled_pwl(logic, supply).replace("\n+ ", " ")
    values = text.removeprefix("pwl(").removesuffix(")").split()
    pairs = list(zip(map(float, values[::2]), map(float, values[1::2])))
    assert pairs[0] == (0.0, 0.0)
    assert (10.05e-9, 1.2) in [(pytest.approx(t), v) for t, v in pairs]
    assert pairs[-1] == (pytest.approx(22e-9), pytest.approx(0.9))
    assert all(v == 0 for t, v in pairs if t <= 10e-9)


def test_logic_moves_half_a_period_before_its_edge():
    points = model.logic_points([0, 0, 1, 1, 0], stimulus.change_phase("CE"))
    assert points == [(0.0, 0), (pytest.approx(25e-9), 0), (pytest.approx(25.05e-9), 1),
                      (pytest.approx(45e-9), 1), (pytest.approx(45.05e-9), 0)]
