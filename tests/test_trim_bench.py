# The trim bench's head start: a checkerboard beside the searches at their characterized supply, kept only where they
# end there

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import characterized  # noqa: E402
import trim_measure  # noqa: E402
import trim_search  # noqa: E402

SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_bench)


class Search:
    def __init__(self, code):
        self.code = code
        self.locked = True


class Runs:
    """Stands in for the simulator: each pattern run reports its supply as a number of errors, in millivolts."""

    def __init__(self, monkeypatch, tmp_path, corner, codes):
        self.started = []
        self.finished = []
        self.stopped = []
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        monkeypatch.setattr(trim_search, "run_searches", lambda folder, monitor: [Search(c) for c in codes])
        monkeypatch.setattr(trim_search, "print_figures", lambda searches: True)
        monkeypatch.setattr(trim_search, "macro_monitor", lambda: None)
        monkeypatch.setattr(trim_search, "start_pattern", self.start)
        monkeypatch.setattr(trim_search, "finish_pattern", self.finish)
        monkeypatch.setattr(trim_search, "stop_process", self.stop)
        monkeypatch.setattr(trim_search, "run_pattern", self.run)

    def start(self, folder, volts, sequence):
        self.started.append(volts)
        return (f"process {volts}", f"log {volts}")

    def finish(self, folder, volts, sequence, process, log):
        assert process == f"process {volts}"
        self.finished.append(volts)
        return round(volts * 1000)

    def stop(self, process, log):
        self.stopped.append(process)

    def run(self, folder, volts, sequence):
        self.started.append(volts)
        self.finished.append(volts)
        return round(volts * 1000)


def test_head_start_is_kept_where_the_searches_end_at_the_floor(monkeypatch, tmp_path, capsys):
    runs = Runs(monkeypatch, tmp_path, "tt", [trim_measure.FLOOR_CODE, trim_measure.FLOOR_CODE])
    assert trim_bench.main() == 0
    assert runs.started == [0.90] and runs.finished == [0.90]
    assert "errors = 900" in capsys.readouterr().out


def test_head_start_is_dropped_where_the_searches_end_above_the_floor(monkeypatch, tmp_path, capsys):
    runs = Runs(monkeypatch, tmp_path, "ff", [6, 6])
    assert trim_bench.main() == 0
    # the run at the floor is stopped and the checkerboard runs again at 1.02 V, which gives the figure
    assert runs.started == [0.90, pytest.approx(1.02)]
    assert runs.finished == [pytest.approx(1.02)]
    assert runs.stopped[0] == "process 0.9"
    assert "errors = 1020" in capsys.readouterr().out


def test_head_start_at_ss_is_kept_where_the_searches_end_above_the_floor(monkeypatch, tmp_path, capsys):
    assert characterized.trim_code("ss") == 6
    runs = Runs(monkeypatch, tmp_path, "ss", [6, 6])
    assert trim_bench.main() == 0
    assert runs.started == [pytest.approx(1.02)] and runs.finished == [pytest.approx(1.02)]
    assert "errors = 1020" in capsys.readouterr().out


def test_head_start_at_ss_is_dropped_where_the_searches_end_at_the_floor(monkeypatch, tmp_path, capsys):
    runs = Runs(monkeypatch, tmp_path, "ss", [trim_measure.FLOOR_CODE, trim_measure.FLOOR_CODE])
    assert trim_bench.main() == 0
    assert runs.started == [pytest.approx(1.02), 0.90]
    assert runs.finished == [0.90]
    assert runs.stopped[0] == "process 1.02"
    assert "errors = 900" in capsys.readouterr().out


def test_no_head_start_at_a_corner_with_no_characterized_code(monkeypatch, tmp_path, capsys):
    assert characterized.trim_code("nocorner") is None
    runs = Runs(monkeypatch, tmp_path, "nocorner", [6, 6])
    assert trim_bench.main() == 0
    assert runs.started == [pytest.approx(1.02)]
    assert "errors = 1020" in capsys.readouterr().out


def test_no_lock_stops_the_head_start_and_fails(monkeypatch, tmp_path):
    runs = Runs(monkeypatch, tmp_path, "tt", [])
    with pytest.raises(RuntimeError):
        trim_bench.main()
    assert runs.stopped == ["process 0.9"]
