"""Supply-trim search on the monitor with the controller RTL in the loop, shared by the trim and lowest benches."""

import argparse
import dataclasses
import os
import re
import resource
import string
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import characterized  # noqa: E402
import ngspice_log  # noqa: E402
import trim_measure  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"

# guard of the characterized padding code, kept with it in spice/pad.sp
GUARD = characterized.parameters()["guard_count"]
# The tester acknowledges 15 ns (three time constants of its 5 ohm and 1 nF) after each request; TRIM rises
# about 65 ns later still, so the supply has settled well inside SETTLE_TOLERANCE when the monitor measures.
SETTLE_NS = 15
RESET_NS = 12
START_NS = 25
STEP_CYCLES = 20
PERIOD_NS = 10



@dataclasses.dataclass
class Monitor:
    cell: str
    includes: list
    # start state 0 or 1: .ic lines that put every gauge latch there
    latch_ic: callable
    # gauge entry and last stage, for the edge shift and the span
    edge_node: str
    span_node: str


def macro_monitor():
    def latch_ic(state):
        # Latches shut and the phase flops cleared from the first instant, so that no start state leaks away.
        lines = [".ic v(xmon.shutx)=1.32 v(xmon.open)=0 v(xmon.shut)=1.32 v(xmon.phase)=0 v(xmon.phaseb)=1.32"]
        for k in range(16):
            # G is the inverted output on even latches and the true one on odd latches
            stored = state if k % 2 == 0 else 1 - state
            lines.append(f".ic v(xmon.xlatch{k}.x)={1.32 * stored} v(xmon.xlatch{k}.xb)={1.32 * (1 - stored)} "
                         f"v(gauge{k})={1.32 * state}")
        return lines

    return Monitor(
        cell="mt_monitor",
        includes=[ROOT / "spice" / "monitor.sp", ROOT / "spice" / "pad.sp"],
        latch_ic=latch_ic,
        edge_node="xmon.arrival",
        span_node="xmon.tap15",
    )


def stub_monitor(pad_code=0):
    """Stand-in built from kit cells, for checking the bench itself."""
    pad = Path(os.environ.get("TMPDIR", "/tmp")) / f"trim_stub_pad{pad_code}.sp"
    pad.write_text(f"* stand-in padding code\n.param pad_code={pad_code}\n")

    def latch_ic(state):
        lines = [".ic v(xmon.capture)=1.32"]
        for k in range(16):
            # odd latches drive G from Q_N
            stored = state if k % 2 == 0 else 1 - state
            lines.append(f".ic v(xmon.xlatch{k}.net5)={1.32 * stored} v(xmon.xlatch{k}.net2)={1.32 * (1 - stored)} "
                         f"v(xmon.xlatch{k}.net4)={1.32 * stored} v(xmon.xlatch{k}.net6)={1.32 * (1 - stored)} "
                         f"v(xmon.xlatch{k}.net1)={1.32 * (1 - stored)} v(xmon.xlatch{k}.clkpos)=1.32")
        return lines

    return Monitor(
        cell="trim_stub_monitor",
        includes=[ROOT / "tests" / "cases" / "trim_stub_monitor.sp", pad],
        latch_ic=latch_ic,
        edge_node="xmon.stage0",
        span_node="xmon.stage16",
    )


def build_controller(folder):
    """Compile the RTL beside the deck. ngspice lowers the case of sim_args, so the name stays lower case."""
    program = folder / "trim_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl" / "trim_ctrl.sv")],
                   check=True, capture_output=True, text=True)
    return program


def spice_environment(folder):
    """Under signoff the start-up file is given. By hand, one is written beside the deck."""
    if "SPICE_USERINIT_DIR" not in os.environ:
        lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ)


def search_deck(folder, monitor, start_state, guard=GUARD, rsource=5, cdecouple="1n", period_ns=PERIOD_NS,
                pad_code=None):
    gauge = [f"gauge{k}" for k in range(16)]
    digital = [f"g{k}" for k in reversed(range(16))]
    fields = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "stdcells": STDCELLS,
        "monitor_includes": "\n".join(f".include {path}" for path in monitor.includes),
        "monitor_cell": monitor.cell,
        "pad_override": "" if pad_code is None else f".param pad_code={pad_code}",
        "period_ns": f"{period_ns:g}",
        "high_ns": f"{period_ns / 2 - 0.05:g}",
        "rsource": rsource,
        "cdecouple": cdecouple,
        "settle_ns": SETTLE_NS,
        "reset_ns": RESET_NS,
        "start_ns": START_NS,
        "monreset_ns": RESET_NS,
        **{f"guard{bit}": 1.32 * ((guard >> bit) & 1) for bit in range(4)},
        "gauge_nodes": " ".join(gauge),
        "gauge_buffers": "\n".join(f"xgaugebuf{k} gauge_out{k} gauge{k} vddp 0 sg13g2_buf_2" for k in range(16)),
        "gauge_outputs": " ".join(f"gauge_out{k}" for k in reversed(range(16))),
        "gauge_digital": " ".join(digital),
        "start_state": "\n".join(monitor.latch_ic(start_state)),
        "analog_saves": f"v({monitor.edge_node}) v({monitor.span_node})",
        "analog_file": "analog.txt",
        "digital_file": "digital.vcd",
        # a bound only, since the run stops at done: a step takes fewer cycles at a shorter period
        "stop_ns": START_NS + 20 + 11 * STEP_CYCLES * PERIOD_NS,
    }
    text = string.Template((ROOT / "benches" / "trim_search.sp").read_text()).substitute(fields)
    deck = folder / "search.sp"
    deck.write_text(text)
    return deck


def start_search(folder, monitor, start_state, guard=GUARD, period_ns=PERIOD_NS, pad_code=None):
    folder.mkdir(parents=True, exist_ok=True)
    build_controller(folder)
    deck = search_deck(folder, monitor, start_state, guard, period_ns=period_ns, pad_code=pad_code)
    log = open(folder / "search.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env=spice_environment(folder))
    return process, log


def finish_search(folder, process, log, monitor):
    try:
        process.wait()
    finally:
        log.close()
    text = (folder / "search.log").read_text(errors="replace")
    errors = ngspice_log.failures(text)
    if process.returncode != 0 or errors or "search finished" not in text:
        raise RuntimeError(f"ngspice failed in {folder}: {errors[:2] or process.returncode}")
    return trim_measure.read_search(folder / "digital.vcd", folder / "analog.txt",
                                    ["v(vddp)", "v(clk_mon)", f"v({monitor.edge_node})", f"v({monitor.span_node})"])


def child_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def run_searches(folder, monitor, guard=GUARD, states=(0, 1), period_ns=PERIOD_NS, pad_code=None):
    """A search from each named start state of the gauge latches, as ngspice runs side by side."""
    started = {}
    try:
        for state in states:
            started[state] = start_search(folder / f"search{state}", monitor, state, guard, period_ns, pad_code)
        searches = [finish_search(folder / f"search{state}", *started[state], monitor) for state in states]
    finally:
        for process, log in started.values():
            stop_process(process, log)
    # A gauge stuck at one value also misses its start state, so this is told and the search still counts.
    for state, search in zip(states, searches):
        if search.start_count != 16 * state:
            print(f"trim: gauge latches started at {search.start_count} stages, not {16 * state}", file=sys.stderr)
    if unsettled := trim_measure.unsettled(searches):
        raise RuntimeError(f"readings with the supply off its code (code, volts): {unsettled}")
    return searches


def inline(path, parents=()):
    """A project file with its project includes written out, since ngspice would not expand $ROOT in them."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""", line)
        if not match:
            lines.append(line)
            continue
        target = Path(os.path.expandvars(match[1]))
        if ROOT in target.parents and target not in parents:
            lines += [line for line in inline(target, (*parents, path)) if not re.match(r"(?i)\s*\.end\s*$", line)]
        else:
            lines.append(f".include {target}")
    return lines


def pattern_deck(folder, vdd, sequence):
    """The whole-macro pattern deck in this corner's header, at the given supply, playing the named sequence of
    scripts/stimulus.py in place of the pattern. The last .param wins."""
    text = (ROOT / "benches" / "pattern.sp").read_text()
    stimulus = "$ROOT/build/stimulus/pattern.inc"
    if stimulus not in text:
        raise RuntimeError(f"benches/pattern.sp no longer includes {stimulus}")
    source = folder / "pattern_bench.sp"
    source.write_text(text.replace(stimulus, f"$ROOT/build/stimulus/{sequence}.inc"))
    lines = inline(source)[1:]
    lines = [line for line in lines if not re.match(r"(?i)\s*\.end\s*$", line)]
    deck = folder / "pattern.sp"
    deck.write_text("\n".join([f"* MAETRIM pattern at {vdd:.3f} V", f".include {os.environ['SIGNOFF_HEADER']}",
                               f".include {os.environ['SIGNOFF_NETLIST']}", *lines, f".param vdd={vdd:.4f}", ".end", ""]))
    return deck


def start_pattern(folder, vdd, sequence):
    folder.mkdir(parents=True, exist_ok=True)
    deck = pattern_deck(folder, vdd, sequence)
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=spice_environment(folder))
    return process, log


def finish_pattern(folder, vdd, sequence, process, log):
    """Bit errors of one pattern run. Anything but a clean run with a count raises."""
    try:
        process.wait()
    finally:
        log.close()
    text = (folder / "run.log").read_text(errors="replace")
    errors = ngspice_log.failures(text)
    if process.returncode != 0 or errors:
        raise RuntimeError(f"pattern run at {vdd:.3f} V failed: {errors[:2] or process.returncode}")
    post = subprocess.run(["python3", "scripts/pattern_post.py", str(folder), "--sequence", sequence], cwd=ROOT,
                          capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    if post.returncode != 0:
        raise RuntimeError(f"pattern post-processing at {vdd:.3f} V failed: {post.stderr.strip()[-300:]}")
    return int(trim_measure.printed_value(post.stdout, "errors"))


def pattern_folder(folder, volts, sequence):
    return folder / f"{sequence}_{round(volts * 1000)}mv"


def stop_process(process, log):
    """Kill an ngspice run that is still going and close its log; one that has ended is left as it is."""
    if process.poll() is None:
        process.kill()
        process.wait()
    log.close()


def run_pattern(folder, volts, sequence):
    """Bit errors of one run of the named sequence at the given supply."""
    run_folder = pattern_folder(folder, volts, sequence)
    process, log = start_pattern(run_folder, volts, sequence)
    try:
        return finish_pattern(run_folder, volts, sequence, process, log)
    finally:
        stop_process(process, log)


def print_figures(searches, guard=GUARD):
    """Print the search figures. False when the step-over-span ratio could not be taken."""
    values = trim_measure.figures(searches, guard) | {"search_cpu_minutes": round(child_cpu_minutes(), 2)}
    for name, value in values.items():
        print(f"{name} = {value:g}")
    sys.stdout.flush()
    if "step_over_span" not in values:
        try:
            trim_measure.step_over_span(searches, guard)
        except ValueError as error:
            print(f"trim: step_over_span is missing, because {error}", file=sys.stderr)
        return False
    return True


def main():
    parser = argparse.ArgumentParser(description="run both trim searches and print the figures")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--stub", type=int, metavar="PAD", help="use the kit-cell stand-in monitor with this padding")
    parser.add_argument("--guard", type=int, default=GUARD)
    arguments = parser.parse_args()
    monitor = stub_monitor(arguments.stub) if arguments.stub is not None else macro_monitor()
    return 0 if print_figures(run_searches(arguments.folder, monitor, arguments.guard), arguments.guard) else 1


if __name__ == "__main__":
    sys.exit(main())
