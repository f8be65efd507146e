"""Trim controller through the stock OpenROAD flow: route violations, then worst slack at the slow and fast corners."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
DESIGN = "trim_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
THREADS = 2
ROUTING_LAYERS = (8, 10, 30, 50, 67, 126, 134)


def flow_folder(kind):
    return WORK / kind / PLATFORM / DESIGN / "base"


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no report {path}")
    return path.read_text(errors="replace")


def route_violations(route_log, drc_report):
    """Violations left by the last detailed-route iteration, plus nets that break the antenna rule."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?", route_log)
    if not counts:
        raise RuntimeError("the detailed-route log gives no violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != int(counts[-1]):
        raise RuntimeError(f"the route log counts {counts[-1]} violations and the DRC report lists {listed}")

    # check_antennas runs last, after any antenna repair
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log)
    if not antenna:
        raise RuntimeError("the detailed-route log gives no antenna check")
    return int(counts[-1]) + int(antenna[-1])


def flow_liberty(report_log):
    """Liberty files of each corner, as the final step of the flow read them."""
    libraries = {}
    for corner, path in re.findall(r"read_liberty -corner (\S+) (\S+)", report_log):
        libraries.setdefault(corner, []).append(path)
    missing = [corner for corner in CORNERS if corner not in libraries]
    if missing:
        raise RuntimeError(f"the flow read no Liberty for corner {', '.join(missing)}")
    return libraries


def worst_slack(sta_log):
    """Setup and hold slack (ns) from one OpenSTA run, as printed by report_worst_slack."""
    slacks = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", sta_log, re.MULTILINE):
        if kind in slacks:
            raise RuntimeError(f"two worst {kind} slacks in one OpenSTA log")
        slacks[kind] = float(value)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise RuntimeError(f"OpenSTA printed no worst {kind} slack")
        # an unconstrained design reports an infinite or huge slack
        if not math.isfinite(slacks[kind]) or abs(slacks[kind]) > 1e3:
            raise RuntimeError(f"worst {kind} slack {slacks[kind]} is no timed path")
    return slacks["max"], slacks["min"]


def electrical_violations(sta_log):
    """Pins over their slew, capacitance or fanout limit, from report_check_types -violators."""
    if not re.search(r"^check types done$", sta_log, re.MULTILINE):
        raise RuntimeError("OpenSTA did not finish the slew, capacitance and fanout report")
    return len(re.findall(r"\(VIOLATED\)\s*$", sta_log, re.MULTILINE))


def unannotated_drivers(sta_log, netlist):
    """Connected driver pins that the SPEF left without parasitics; CTS dummy loads have open outputs and are skipped."""
    match = re.search(r"^Found (\d+) unannotated drivers\.\s*$((?:\n [^\n]+)*)", sta_log, re.MULTILINE)
    if match is None:
        raise RuntimeError("OpenSTA printed no parasitic annotation report")
    drivers = match.group(2).split()
    if len(drivers) != int(match.group(1)):
        raise RuntimeError(f"OpenSTA counts {match.group(1)} unannotated drivers and lists {len(drivers)}")
    connected = []
    for driver in drivers:
        instance, pin = driver.rsplit("/", 1)
        cell = re.search(rf"^\s*\S+ {re.escape(instance)} \((.*?)\);", netlist, re.MULTILINE | re.DOTALL)
        if cell is None:
            raise RuntimeError(f"unannotated driver {driver} is not in the netlist")
        if f".{pin}(" in cell.group(1).replace(" ", ""):
            connected.append(driver)
    return connected


def worst_over_corners(by_corner):
    """Worst setup slack, hold slack and electrical count over every corner, from {corner: (setup, hold, count)}."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise RuntimeError(f"no slack at corner {', '.join(missing)}")
    setup = min(by_corner[corner][0] for corner in CORNERS)
    hold = min(by_corner[corner][1] for corner in CORNERS)
    count = max(by_corner[corner][2] for corner in CORNERS)
    return setup, hold, count


def run_flow():
    if not (FLOW_HOME / "Makefile").is_file():
        raise RuntimeError(f"no OpenROAD-flow-scripts Makefile under {FLOW_HOME}")
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / kind, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", "finish"]
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=WORK, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"the flow stopped with status {result.returncode}, see {WORK / 'flow.log'}")


def run_sta(corner, libraries):
    results = flow_folder("results")
    script = WORK / f"sta_{corner}.tcl"
    lines = [f"read_liberty {path}" for path in libraries]
    lines += [f"read_verilog {results / '6_final.v'}", f"link_design {DESIGN}",
              f"read_spef {results / '6_final.spef'}", f"read_sdc {SDC}", "set_propagated_clock [all_clocks]",
              "report_worst_slack -max -digits 4", "report_worst_slack -min -digits 4",
              "report_check_types -max_slew -max_capacitance -max_fanout -violators", "puts \"check types done\"",
              "report_parasitic_annotation -report_unannotated"]
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            cwd=WORK, capture_output=True, text=True)
    (WORK / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"OpenSTA stopped at corner {corner} with status {result.returncode}")
    bare = unannotated_drivers(result.stdout, read_report(results / "6_final.v"))
    if bare:
        raise RuntimeError(f"the SPEF left {len(bare)} connected drivers without parasitics, such as {bare[0]}")
    return (*worst_slack(result.stdout), electrical_violations(result.stdout))


def render_png(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(FLOW_HOME / "platforms" / PLATFORM / "sg13g2.lyp"))
    view.max_hier()

    # metals only, so that the routing shows through the cells
    shown = {f"{layer}/0" for layer in ROUTING_LAYERS}
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        properties.visible = properties.source.split("@")[0].strip() in shown
        view.set_layer_properties(layers, properties)
        layers.next()

    view.zoom_fit()
    view.save_image(str(png), 480, 480)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="read the last run in build/flow instead of running")
    parser.add_argument("--png", help="render the routed block from its final GDS into this PNG")
    arguments = parser.parse_args()

    if not arguments.reuse:
        start = time.monotonic()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run_flow()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"flow took {cpu:.0f} CPU-seconds and {time.monotonic() - start:.0f} s of wall time")

    logs, reports = flow_folder("logs"), flow_folder("reports")
    violations = route_violations(read_report(logs / "5_2_route.log"), read_report(reports / "5_route_drc.rpt"))
    libraries = flow_liberty(read_report(logs / "6_report.log"))
    by_corner = {corner: run_sta(corner, libraries[corner]) for corner in CORNERS}
    setup, hold, electrical = worst_over_corners(by_corner)

    for corner, (corner_setup, corner_hold, corner_count) in by_corner.items():
        print(f"{corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns, "
              f"{corner_count} pins over a slew, capacitance or fanout limit")
    print(f"route_violations = {violations}")
    print(f"electrical_violations = {electrical}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")

    if arguments.png:
        render_png(flow_folder("results") / "6_final.gds", arguments.png)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
