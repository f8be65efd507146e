import math
from pathlib import Path

import pytest

import model_fit

CASES = Path(__file__).resolve().parent / "cases"
SUPPLIES = [0.90, 1.00, 1.08, 1.20, 1.32]


def points(k_ns, vt, alpha, supplies=SUPPLIES):
    return [(vdd, k_ns * vdd / (vdd - vt) ** alpha) for vdd in supplies]


def test_law_known_answer():
    assert model_fit.law(1.0, 0.4, 1.5, 1.0) == pytest.approx(1 / 0.6 ** 1.5, rel=1e-12)
    assert model_fit.law(0.5, 0.3, 1.0, 1.2) == pytest.approx(0.5 * 1.2 / 0.9, rel=1e-12)


def test_law_refuses_supply_below_threshold():
    with pytest.raises(model_fit.FitError):
        model_fit.law(1.0, 0.5, 1.3, 0.5)


def test_fit_recovers_one_piece():
    ks, vt, alpha = model_fit.fit_group([points(0.42, 0.38, 1.45)])
    assert vt == pytest.approx(0.38, abs=0.01)
    assert alpha == pytest.approx(1.45, abs=0.02)
    for vdd in SUPPLIES:
        assert model_fit.law(ks[0], vt, alpha, vdd) == pytest.approx(model_fit.law(0.42, 0.38, 1.45, vdd), rel=1e-3)


def test_fit_shares_threshold_and_keeps_each_scale():
    ks, vt, alpha = model_fit.fit_group([points(0.3, 0.35, 1.3), points(0.6, 0.35, 1.3), points(0.15, 0.35, 1.3)])
    assert ks == pytest.approx([0.3, 0.6, 0.15], rel=0.01)
    assert (vt, alpha) == pytest.approx((0.35, 1.3), abs=0.02)


def test_fit_shared_piece_on_one_point_takes_the_group_shape():
    ks, vt, alpha = model_fit.fit_group([points(0.023, 0.4, 1.4), points(0.05, 0.4, 1.4, [0.9])])
    assert (vt, alpha) == pytest.approx((0.4, 1.4), abs=0.02)
    assert ks[1] == pytest.approx(0.05, rel=0.01)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_group([points(0.05, 0.4, 1.4, [0.9])])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_group([points(0.023, 0.4, 1.4), []])


def test_fit_pieces_groups_and_singles():
    data = {"wordline": points(0.3, 0.35, 1.3, SUPPLIES[:3]), "sense": points(0.5, 0.35, 1.3, SUPPLIES[:3]),
            "stage": points(0.02, 0.45, 1.8, SUPPLIES[1:])}
    fitted = model_fit.fit_pieces(data, [("wordline", "sense")])
    assert fitted["wordline"][1:] == fitted["sense"][1:]
    assert fitted["sense"][0] == pytest.approx(0.5, rel=0.01)
    assert fitted["stage"][1] == pytest.approx(0.45, abs=0.01)


def test_fit_needs_more_points_than_parameters():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_group([points(0.3, 0.35, 1.3, SUPPLIES[:3])])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_pieces({"wordline": points(0.3, 0.35, 1.3)}, [("wordline", "sense")])


@pytest.mark.parametrize("bad", [
    [(0.9, 1.0), (1.0, -0.5), (1.1, 0.8), (1.2, 0.7)],
    [(0.9, 1.0), (1.0, math.nan), (1.1, 0.8), (1.2, 0.7)],
    [(0.9, 1.0), (0.9, 0.9), (1.1, 0.8), (1.2, 0.7)],
])
def test_fit_refuses_garbled_points(bad):
    with pytest.raises(model_fit.FitError):
        model_fit.fit_group([bad])


def test_largest_error_known_answer_and_sign():
    assert model_fit.largest_error_pct([(2.0, 2.1)]) == pytest.approx(5.0)
    assert model_fit.largest_error_pct([(2.0, 1.9)]) == pytest.approx(5.0)


def test_largest_error_picks_worst_in_both_orders():
    pairs = [(1.0, 1.2), (2.0, 2.1)]
    assert model_fit.largest_error_pct(pairs) == pytest.approx(20.0)
    assert model_fit.largest_error_pct(pairs[::-1]) == pytest.approx(20.0)


@pytest.mark.parametrize("bad", [[], [(0.0, 1.0)], [(1.0, math.nan)], [(1.0, -1.0)]])
def test_largest_error_refuses_garbled_pairs(bad):
    with pytest.raises(model_fit.FitError):
        model_fit.largest_error_pct(bad)


def every_piece():
    return {piece: (0.1 * (number + 1), 0.4, 1.3) for number, piece in enumerate(model_fit.PIECES)}


def test_params_text_names_every_piece():
    text = model_fit.params_text(every_piece(), "ss")
    assert 'localparam string CORNER = "ss";' in text
    assert "localparam real SENSE_K_NS = 0.2;" in text
    for piece in model_fit.PIECES:
        for suffix in ("K_NS", "VT", "ALPHA"):
            assert f"localparam real {piece.upper()}_{suffix} = " in text


def test_params_text_refuses_missing_piece_or_odd_corner():
    parameters = every_piece()
    del parameters["capture"]
    with pytest.raises(model_fit.FitError):
        model_fit.params_text(parameters, "tt")
    with pytest.raises(model_fit.FitError):
        model_fit.params_text(every_piece(), 'tt"; evil')


def test_read_model_run():
    text = (CASES / "model_run_ok.log").read_text()
    errors, results = model_fit.read_model_run(text, [0.9, 1.2, 1.32])
    assert errors == 3
    assert results[0.9] == (3.614, 2)
    assert results[1.32] == (2.25, 16)


@pytest.mark.parametrize("case, supplies", [
    ("model_run_ok.log", [0.9, 1.08]),
    ("model_run_truncated.log", [0.9, 1.2, 1.32]),
    ("model_run_no_access.log", [0.9, 1.2, 1.32]),
])
def test_read_model_run_refuses_missing_lines(case, supplies):
    with pytest.raises(model_fit.FitError):
        model_fit.read_model_run((CASES / case).read_text(), supplies)
