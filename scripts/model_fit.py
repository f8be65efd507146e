"""Delay laws of the real-number model: fit, parameter file, and the model's agreement with the transistors."""

import math
import re

import numpy

# pieces of the model, as model_params.svh names them
READ_PIECES = ("wordline", "sense", "output")
MONITOR_PIECES = ("synth", "pad_unit", "stage", "capture", "latch")
PIECES = READ_PIECES + MONITOR_PIECES

# search range of the law's threshold and exponent
VT_FLOOR = 0.0
VT_MARGIN = 0.05
ALPHA_RANGE = (0.5, 3.0)
COARSE_POINTS = 241
FINE_POINTS = 81


class FitError(Exception):
    pass


def law(k_ns, vt, alpha, vdd):
    """t = k * v / (v - vt) ** alpha in ns, as the model computes it."""
    if vdd <= vt:
        raise FitError(f"supply {vdd:g} V at or below the threshold {vt:g} V")
    return k_ns * vdd / (vdd - vt) ** alpha


def _check(points, fewest):
    if len(points) < fewest:
        raise FitError(f"a piece needs {fewest} points at least")
    for vdd, delay in points:
        if not (math.isfinite(vdd) and math.isfinite(delay)) or vdd <= 0 or delay <= 0:
            raise FitError(f"point ({vdd!r} V, {delay!r} ns) is not a positive delay at a positive supply")
    if len({vdd for vdd, _ in points}) != len(points):
        raise FitError("a supply appears twice in one piece")


def _scan(groups, vt_grid, alpha_grid):
    """Sum of squared log residuals over (vt, alpha), each piece with its own best k."""
    vts, alphas = numpy.meshgrid(vt_grid, alpha_grid, indexing="ij")
    total = numpy.zeros_like(vts)
    for points in groups:
        volts = numpy.array([vdd for vdd, _ in points])
        logs = numpy.log([delay for _, delay in points]) - numpy.log(volts)
        shape = numpy.log(numpy.maximum(volts[None, None, :] - vts[..., None], 1e-12)) * alphas[..., None]
        residual = logs[None, None, :] + shape
        residual -= residual.mean(axis=2, keepdims=True)
        total += (residual ** 2).sum(axis=2)
    return vts, alphas, total


def fit_group(groups):
    """Fit pieces that share vt and alpha, each with its own k.

    groups is a list of point lists [(vdd, ns), ...]. Returns (ks, vt, alpha). The residual is taken on the log
    of the delay, so every point weighs by its relative error.
    """
    # a piece that shares its threshold and exponent may rest on one point
    for points in groups:
        _check(points, 1 if len(groups) > 1 else 2)
    count = sum(len(points) for points in groups)
    if count <= len(groups) + 2:
        raise FitError(f"{count} points cannot check {len(groups) + 2} parameters")
    lowest = min(vdd for points in groups for vdd, _ in points)
    vt_grid = numpy.linspace(VT_FLOOR, lowest - VT_MARGIN, COARSE_POINTS)
    alpha_grid = numpy.linspace(*ALPHA_RANGE, COARSE_POINTS)
    vts, alphas, total = _scan(groups, vt_grid, alpha_grid)
    best = numpy.unravel_index(numpy.argmin(total), total.shape)
    vt, alpha = vts[best], alphas[best]

    # one finer scan around the coarse best
    vt_step = vt_grid[1] - vt_grid[0]
    alpha_step = alpha_grid[1] - alpha_grid[0]
    vt_grid = numpy.linspace(max(VT_FLOOR, vt - vt_step), min(lowest - VT_MARGIN, vt + vt_step), FINE_POINTS)
    alpha_grid = numpy.linspace(max(ALPHA_RANGE[0], alpha - alpha_step), min(ALPHA_RANGE[1], alpha + alpha_step),
                                FINE_POINTS)
    vts, alphas, total = _scan(groups, vt_grid, alpha_grid)
    best = numpy.unravel_index(numpy.argmin(total), total.shape)
    vt, alpha = float(vts[best]), float(alphas[best])

    ks = []
    for points in groups:
        logs = [math.log(delay) - math.log(vdd) + alpha * math.log(vdd - vt) for vdd, delay in points]
        ks.append(math.exp(sum(logs) / len(logs)))
    return ks, vt, alpha


def fit_pieces(points, shared):
    """Parameters {piece: (k_ns, vt, alpha)} for every piece in points ({piece: [(vdd, ns), ...]}).

    shared lists groups of pieces that take one vt and alpha; any other piece is fitted alone.
    """
    parameters = {}
    grouped = [tuple(group) for group in shared]
    grouped += [(piece,) for piece in points if not any(piece in group for group in shared)]
    for group in grouped:
        missing = [piece for piece in group if piece not in points]
        if missing:
            raise FitError(f"no points for {', '.join(missing)}")
        ks, vt, alpha = fit_group([points[piece] for piece in group])
        for piece, k_ns in zip(group, ks):
            parameters[piece] = (k_ns, vt, alpha)
    return parameters


def largest_error_pct(points):
    """Largest |model - reference| / reference in %, over (reference, model) pairs."""
    if not points:
        raise FitError("no points to compare")
    worst = None
    for reference, model in points:
        if not (math.isfinite(reference) and math.isfinite(model)) or reference <= 0 or model <= 0:
            raise FitError(f"cannot compare model {model!r} with reference {reference!r}")
        error = abs(model - reference) / reference * 100
        worst = error if worst is None else max(worst, error)
    return worst


def params_text(parameters, corner):
    missing = [piece for piece in PIECES if piece not in parameters]
    if missing:
        raise FitError(f"no parameters for {', '.join(missing)}")
    if not re.fullmatch(r"\w+", corner):
        raise FitError(f"corner name {corner!r} is not a plain word")
    lines = [f"// MAETRIM model parameters at {corner}, fitted by benches/model.py",
             f'localparam string CORNER = "{corner}";']
    for piece in PIECES:
        k_ns, vt, alpha = parameters[piece]
        name = piece.upper()
        lines += [f"localparam real {name}_K_NS = {k_ns:.6g};", f"localparam real {name}_VT = {vt:.6g};",
                  f"localparam real {name}_ALPHA = {alpha:.6g};"]
    return "\n".join(lines) + "\n"


MARCH = re.compile(r"^march vdd=(\S+) period_ns=(\S+) reads=(\d+) errors=(\d+)$", re.MULTILINE)
SUPPLY = re.compile(r"^supply vdd=(\S+) access_ns=(\S+) gauge=(-?\d+)$", re.MULTILINE)


def read_model_run(text, supplies):
    """March C- errors and {supply: (access ns, gauge count)} from the output of tests/model_march.sv.

    Every supply asked for must be there, with an access time; a gauge of -1 is an unreadable code.
    """
    marches = MARCH.findall(text)
    if len(marches) != 1:
        raise FitError(f"expected one march line in the model run, found {len(marches)}")
    _, _, reads, errors = marches[0]
    if int(reads) != 80:
        raise FitError(f"the march read {reads} words, not 80")
    results = {}
    for vdd, access, gauge in SUPPLY.findall(text):
        results[round(float(vdd), 4)] = (float(access), int(gauge))
    for vdd in supplies:
        if round(vdd, 4) not in results:
            raise FitError(f"the model run has no line for {vdd:g} V")
        access, _ = results[round(vdd, 4)]
        if access <= 0:
            raise FitError(f"the model gave no access at {vdd:g} V")
    return int(errors), {vdd: results[round(vdd, 4)] for vdd in supplies}
