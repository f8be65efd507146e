"""Datasheet plots from the folders of a whole signoff run: access and gauge count against supply."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import trim_measure  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
READ_PIECES = ["wordline", "sense", "output"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(path):
    """name = value lines of a bench log; a log without them raises."""
    text = Path(path).read_text()
    values = {name: float(value) for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", text, re.MULTILINE)}
    if not values:
        raise ValueError(f"{path} prints no figures")
    return values


def delay_ns(k_ns, vt, alpha, vdd):
    return k_ns * vdd / (vdd - vt) ** alpha


def model_access(values, vdd):
    return sum(delay_ns(values[f"{piece}_k_ns"], values[f"{piece}_vt"], values[f"{piece}_alpha"], vdd)
               for piece in READ_PIECES)


def access_points(values):
    """(supply in V, transistor access in ns) for each supply the model bench simulated."""
    points = [(int(match[1]) / 1000, value) for name, value in values.items()
              if (match := re.fullmatch(r"access_ns_(\d+)mv", name))]
    if not points:
        raise ValueError("no transistor access in the model bench log")
    return sorted(points)


def plot_access(spec, output):
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for corner in CORNERS:
        values = printed(spec / "model" / corner / "command.log")
        points = access_points(values)
        supplies = [0.88 + 0.01 * step for step in range(46)]
        line, = axes.plot(supplies, [model_access(values, vdd) for vdd in supplies], linewidth=1, label=corner)
        axes.plot(*zip(*points), "o", color=line.get_color(), markersize=4)
    axes.axhline(5.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("clock to Q (ns)")
    axes.set_title("Read access: transistors (dots) and model (lines)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def plot_gauge(spec, output):
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for corner in CORNERS:
        folder = spec / "trim" / corner / "search0"
        search = trim_measure.read_search(folder / "digital.vcd", folder / "analog.txt",
                                          ["v(vddp)", "v(clk_mon)", "v(xmon.arrival)", "v(xmon.tap15)"])
        if not search.steps:
            raise ValueError(f"the search at {corner} judged no reading")
        axes.plot([step.supply for step in search.steps], [step.count for step in search.steps], "o-",
                  markersize=3, linewidth=1, label=corner)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("gauge count (stages)")
    axes.set_title("Gauge reading at each supply code of the trim search", fontsize=9)
    axes.invert_xaxis()
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, nargs="?", default=ROOT / "build" / "signoff" / "maetrim" / "spec",
                        help="the spec folder of a whole signoff run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    try:
        plot_access(args.spec, args.out / "access_vs_supply.png")
        plot_gauge(args.spec, args.out / "gauge_vs_supply.png")
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
