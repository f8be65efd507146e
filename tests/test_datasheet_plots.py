import pytest

import datasheet_plots


def test_model_access_sums_the_read_pieces():
    values = {f"{piece}_{name}": value for piece in datasheet_plots.READ_PIECES
              for name, value in (("k_ns", 1.0), ("vt", 0.5), ("alpha", 1.0))}
    # each piece is 1.0 * 1.0 / 0.5 ns at 1.0 V
    assert datasheet_plots.model_access(values, 1.0) == pytest.approx(6.0)
    values["sense_k_ns"] = 2.0
    assert datasheet_plots.model_access(values, 1.0) == pytest.approx(8.0)


def test_access_points_sorted_by_supply(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("access_ns_1320mv = 1.5\naccess_ns_900mv = 5.0\nmodel_access_ns_900mv = 4.9\n")
    assert datasheet_plots.access_points(datasheet_plots.printed(log)) == [(0.9, 5.0), (1.32, 1.5)]


def test_log_without_figures_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: ngspice stopped\n")
    with pytest.raises(ValueError):
        datasheet_plots.printed(log)
    log.write_text("cpu_minutes = 3\n")
    with pytest.raises(ValueError):
        datasheet_plots.access_points(datasheet_plots.printed(log))
