import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sense_measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


class FakeSession:
    """Answers measures from a comparator with a known offset, slow to resolve near it."""

    def __init__(self, offset_mv, vdd=1.2, slow_mv=0.0, resolved_ns=3.0):
        self.offset_mv = offset_mv
        self.vdd = vdd
        self.slow_mv = slow_mv
        self.resolved_ns = resolved_ns
        self.dv_mv = None
        self.pending = []
        self.stops = []

    def run(self, line):
        if line.startswith("alterparam dv="):
            self.dv_mv = 1e3 * float(line.split("=")[1])
        elif line.startswith("tran"):
            stop = float(line.split()[2].rstrip("n"))
            self.stops.append(stop)
            high = self.dv_mv > self.offset_mv
            if abs(self.dv_mv - self.offset_mv) < self.slow_mv and stop < self.resolved_ns:
                self.pending = [0.5 * self.vdd, 0.5 * self.vdd, 0.5 * self.vdd]
            else:
                self.pending = [self.vdd if high else 0.0, 0.0 if high else self.vdd, self.vdd if high else 0.0]
        return ""

    def measure(self, expression):
        return self.pending.pop(0)


class ListSession:
    def __init__(self, values):
        self.values = list(values)
        self.expressions = []

    def measure(self, expression):
        self.expressions.append(expression)
        return self.values.pop(0)


# parsing

def test_parse_measure_reads_values():
    text = (CASES / "sense_measure_ok.log").read_text()
    assert sense_measure.parse_measure(text, "m1") == pytest.approx(1.199997)
    assert sense_measure.parse_measure(text, "m2") == pytest.approx(-3.623304e-6)
    assert sense_measure.parse_measure(text, "m12") == pytest.approx(16.07826e-9)


def test_parse_measure_failed_raises():
    text = (CASES / "sense_measure_failed.log").read_text()
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.parse_measure(text, "m1")


def test_parse_measure_missing_raises():
    text = (CASES / "sense_measure_ok.log").read_text()
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.parse_measure(text, "m3")


@pytest.mark.parametrize("name", ["m1", "m2", "m3"])
def test_parse_measure_garbled_raises(name):
    text = (CASES / "sense_measure_garbled.log").read_text()
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.parse_measure(text, name)


def test_check_output_flags_errors():
    with pytest.raises(sense_measure.SimulationError):
        sense_measure.check_output((CASES / "sense_measure_failed.log").read_text())
    with pytest.raises(sense_measure.SimulationError):
        sense_measure.check_output("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    sense_measure.check_output((CASES / "sense_measure_ok.log").read_text())


# decision and bisection

def test_check_output_recovered_singular_matrix_passes():
    recovered = ("Warning: singular matrix:  check node n.x1\n\nNote: Starting dynamic gmin stepping\n"
                 "Note: Dynamic gmin stepping completed\n")
    sense_measure.check_output(recovered)
    with pytest.raises(sense_measure.SimulationError):
        sense_measure.check_output(recovered.replace("completed", "failed").replace("Dynamic gmin stepping failed",
                                                                                     "gmin stepping failed"))


def test_decision_both_ways():
    assert sense_measure.decision(1.2, 0.0, 1.2, 1.2) is True
    assert sense_measure.decision(0.0, 1.2, 0.0, 1.2) is False


def test_decision_unresolved_raises():
    with pytest.raises(sense_measure.Unresolved):
        sense_measure.decision(0.7, 0.5, 1.2, 1.2)
    with pytest.raises(sense_measure.Unresolved):
        sense_measure.decision(0.0, -0.015, 0.9, 0.9)


def test_decision_latch_disagreeing_raises():
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.decision(1.2, 0.0, 0.0, 1.2)
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.decision(0.0, 1.2, 0.6, 1.2)


class CountingDecision:
    def __init__(self, threshold):
        self.threshold = threshold
        self.inputs = []

    def __call__(self, value):
        self.inputs.append(value)
        return value > self.threshold


@pytest.mark.parametrize("threshold", [3.7, -2.1, 0.0, 41.3, 59.99, -59.99])
def test_threshold_found(threshold):
    decide = CountingDecision(threshold)
    found = sense_measure.threshold(decide, -60.0, 60.0, 14)
    assert found == pytest.approx(threshold, abs=0.01)


def test_threshold_tries_ends_only_when_closed_on():
    decide = CountingDecision(3.7)
    sense_measure.threshold(decide, -60.0, 60.0, 14)
    assert len(decide.inputs) == 14
    assert -60.0 not in decide.inputs and 60.0 not in decide.inputs
    decide = CountingDecision(59.999)
    sense_measure.threshold(decide, -60.0, 60.0, 14)
    assert decide.inputs[-1] == 60.0 and len(decide.inputs) == 15


@pytest.mark.parametrize("threshold", [75.0, -75.0])
def test_threshold_outside_range_raises(threshold):
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.threshold(CountingDecision(threshold), -60.0, 60.0, 14)


@pytest.mark.parametrize("threshold", [5.5, -20.0])
def test_threshold_falling_decision_raises(threshold):
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.threshold(lambda x: x < threshold, -60.0, 60.0, 14)


def undecided_near(threshold, band):
    return lambda value: None if abs(value - threshold) < band else value > threshold


def test_threshold_undecided_inside_settle_ends_search():
    assert sense_measure.threshold(undecided_near(3.3, 0.1), -60.0, 60.0, 14, settle=1.0) == 3.28125


def test_threshold_undecided_outside_settle_raises():
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.threshold(undecided_near(3.3, 0.1), -60.0, 60.0, 14, settle=0.5)
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.threshold(undecided_near(3.3, 0.1), -60.0, 60.0, 14)
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.threshold(lambda value: None, -60.0, 60.0, 14, settle=1.0)


def test_threshold_undecided_before_calls_both_ways_raises():
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.threshold(undecided_near(59.99, 0.5), -60.0, 60.0, 14, settle=1.0)
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.threshold(undecided_near(-59.99, 0.5), -60.0, 60.0, 14, settle=1.0)


def test_threshold_undecided_at_end_raises():
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.threshold(lambda value: None if value == 60.0 else False, -60.0, 60.0, 14, settle=1.0)
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.threshold(lambda value: None if value == -60.0 else True, -60.0, 60.0, 14, settle=1.0)


def test_threshold_bad_range_raises():
    with pytest.raises(ValueError):
        sense_measure.threshold(lambda x: x > 0, 60.0, -60.0, 10)
    with pytest.raises(ValueError):
        sense_measure.threshold(lambda x: x > 0, -60.0, 60.0, 0)


@pytest.mark.parametrize("offset", [4.2, -7.9, 72.5, -131.0])
def test_offset_from_session(offset):
    found = sense_measure.offset_mv(FakeSession(offset), 1.2, 4.0)
    # ten halvings of the 300 mV range
    assert found == pytest.approx(offset, abs=0.15)


def test_offset_swapped_outputs_raise():
    class Swapped(FakeSession):
        def run(self, line):
            output = super().run(line)
            if line.startswith("tran"):
                self.pending = [self.pending[1], self.pending[0], self.vdd - self.pending[2]]
            return output

    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.offset_mv(Swapped(4.2), 1.2, 4.0)


def test_offset_early_sample_falls_back_near_offset():
    session = FakeSession(-7.9, slow_mv=1.0)
    found = sense_measure.offset_mv(session, 1.2, 4.0, 2.5)
    assert found == pytest.approx(-7.9, abs=0.15)
    late = session.stops.count(4.1)
    assert 1 <= late < 10
    assert session.stops.count(2.6) == 10


def test_offset_unresolved_at_last_sample_raises():
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.offset_mv(FakeSession(12.0, slow_mv=1.0, resolved_ns=5.0), 1.2, 4.0, 2.5)


def test_offset_undecided_at_last_sample_near_offset_ends_search():
    session = FakeSession(14.9, slow_mv=0.2, resolved_ns=5.0)
    found = sense_measure.offset_mv(session, 0.9, 4.0, 2.5)
    assert found == pytest.approx(14.9, abs=0.1)
    assert session.stops[-2:] == [2.6, 4.1]


def test_offset_latch_disagreeing_near_offset_raises():
    class Disagreeing(FakeSession):
        def run(self, line):
            output = super().run(line)
            if line.startswith("tran") and abs(self.dv_mv - self.offset_mv) < 0.2:
                self.pending = [self.vdd, 0.0, 0.0]
            return output

    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.offset_mv(Disagreeing(14.9), 0.9, 4.0, 2.5)


def test_offset_early_sample_after_last_raises():
    with pytest.raises(ValueError):
        sense_measure.offset_mv(FakeSession(3.0), 1.2, 4.0, 4.0)


@pytest.mark.parametrize("offset", [175.0, -175.0])
def test_offset_out_of_range_raises(offset):
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.offset_mv(FakeSession(offset), 1.2, 4.0)


# split and figures

def test_split_sign_and_unit():
    session = ListSession([16.1e-9, 1.10, 0.95])
    assert sense_measure.split_mv(session, 1.2, 15.0) == pytest.approx(150.0)
    assert "from=15n" in session.expressions[0] and "rise=1" in session.expressions[0]
    assert "at=1.610000e-08" in session.expressions[1]
    assert sense_measure.split_mv(ListSession([16.1e-9, 0.95, 1.10]), 1.2, 15.0) == pytest.approx(-150.0)


def test_figures_ratio():
    values = sense_measure.figures(-6.0, 120.0)
    assert values == {"offset_mv": -6.0, "split_mv": 120.0, "offset_per_split": pytest.approx(-0.05),
                      "read_margin_mv": pytest.approx(126.0)}
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.figures(5.0, -120.0)


@pytest.mark.parametrize("offset, split, margin", [
    (20.0, 300.0, 280.0),      # read of 1 against a positive offset
    (-20.0, 300.0, 320.0),     # read of 1 helped by a negative one
    (20.0, -300.0, 320.0),     # read of 0 helped by a positive one
    (-20.0, -300.0, 280.0),    # read of 0 against a negative one
])
def test_read_margin_both_signs(offset, split, margin):
    assert sense_measure.read_margin_mv(offset, split) == pytest.approx(margin)


def test_read_margin_can_go_negative():
    assert sense_measure.read_margin_mv(90.0, 60.0) == pytest.approx(-30.0)


@pytest.mark.parametrize("offset, split", [(5.0, 0.0), (float("nan"), 300.0), (5.0, float("inf"))])
def test_read_margin_garbled_raises(offset, split):
    with pytest.raises(sense_measure.MeasurementError):
        sense_measure.read_margin_mv(offset, split)


def test_print_figures(capsys):
    sense_measure.print_figures({"offset_mv": -6.25, "split_mv": 120.0})
    assert capsys.readouterr().out == "offset_mv = -6.25\nsplit_mv = 120\n"


# ngspice session

def test_session_keeps_state_across_alterparam(tmp_path):
    session = sense_measure.Session(str(CASES / "sense_rc.sp"), tmp_path / "session.log")
    try:
        session.run("tran 1p 2n")
        first = session.measure("find v(output) at=1n")
        session.run("alterparam resistance=2k")
        session.run("reset")
        session.run("tran 1p 2n")
        second = session.measure("find v(output) at=1n")
    finally:
        session.close()
    assert first == pytest.approx(1 - 2.718281828 ** -1, abs=0.01)
    assert second == pytest.approx(1 - 2.718281828 ** -0.5, abs=0.01)


def test_session_missing_deck_raises(tmp_path):
    with pytest.raises(sense_measure.SimulationError):
        sense_measure.Session(str(tmp_path / "missing.sp"), tmp_path / "session.log")


def test_session_failed_measure_raises(tmp_path):
    session = sense_measure.Session(str(CASES / "sense_rc.sp"), tmp_path / "session.log")
    try:
        session.run("tran 1p 2n")
        with pytest.raises((sense_measure.MeasurementError, sense_measure.SimulationError)):
            session.measure("find v(output) at=5n")
    finally:
        session.close()
