"""Model bench: block delays over supply on transistors, the fit, and the real-number model against the macro."""

import dataclasses
import os
import re
import resource
import string
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import characterized  # noqa: E402
import model_fit  # noqa: E402
import model_measure  # noqa: E402
import ngspice_log  # noqa: E402
import stimulus  # noqa: E402
import trim_search  # noqa: E402
from waveforms import WaveformError, load  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PERIOD_NS = 10.0
PAD_CODE = characterized.parameters()["pad_code"]

# the macro reads at its extreme supplies and at the corner's own, or at 1.08 V where that is an extreme
TOP_V = 1.32
FLOOR_V = 0.90
SPARE_V = 1.08
# the monitor adds a point near the lock
MONITOR_EXTRA_V = 1.00
# supply steps take 2 ns, starting 1 ns after the edge of an idle cycle
STEP_START_NS = 1.0
STEP_NS = 2.0

# monitor timing: the supply ramps with the monitor in reset, reset falls, TRIM rises, then launches at the 1st
# and 3rd rising edges
MONITOR_RAMP_NS = 0.3
MONITOR_RESET_NS = 1.0
MONITOR_TRIM_NS = 1.5
MONITOR_CLOCK_NS = 2.0
# The run ends this long after the second capture. At ss and 0.90 V the launched edge left the last tap 15 ns
# after its launch, 5 ns past the capture.
MONITOR_TAIL_NS = 13.0
MONITOR_STEP_PS = 40

# The read path pieces share the law's threshold and exponent. The latch delay is measured only where the edge
# reaches the gauge with the latches open, often at two supplies, so it shares the stage's.
SHARED = [model_fit.READ_PIECES, ("stage", "latch")]


def macro_supplies(corner_vdd):
    supplies = [corner_vdd] + [v for v in (TOP_V, FLOOR_V) if abs(v - corner_vdd) > 1e-6]
    if len(supplies) < 3:
        supplies.append(SPARE_V)
    return supplies


def monitor_supplies(corner_vdd):
    return sorted(set(macro_supplies(corner_vdd)) | {MONITOR_EXTRA_V})


@dataclasses.dataclass
class MacroRun:
    seq: list
    supplies: list
    # supply of each cycle
    cycle_supplies: list


def macro_sequence(supplies):
    """Power-up and wake at the first supply, the two words written, then a read pair at each supply."""
    seq = stimulus.power_up() + stimulus.wake_then()
    seq += [stimulus.Cycle(ce=1, we=1, address=15, data=stimulus.MASK, phase="write"),
            stimulus.Cycle(ce=1, we=1, address=0, data=0, phase="write")]
    cycle_supplies = [supplies[0]] * len(seq)
    for index, vdd in enumerate(supplies):
        if index:
            seq += stimulus.idle(1)
            cycle_supplies.append(vdd)
        seq += [stimulus.Cycle(ce=1, address=15, phase=f"access{index}"),
                stimulus.Cycle(ce=1, address=0, phase=f"access{index}")]
        cycle_supplies += [vdd, vdd]
    return MacroRun(seq, supplies, cycle_supplies)


def supply_points(run):
    """(seconds, volts) of the stepped supply: the ramp of the access deck, then a step in each idle cycle
    whose supply differs from the cycle before."""
    period = PERIOD_NS * 1e-9
    points = [(0.0, 0.0), (stimulus.RAMP_CYCLES * period, run.cycle_supplies[0])]
    for k in range(1, len(run.seq)):
        before, after = run.cycle_supplies[k - 1], run.cycle_supplies[k]
        if before == after:
            continue
        if run.seq[k].ce:
            raise ValueError(f"the supply steps in cycle {k}, which accesses the macro")
        start = stimulus.edge_time(k, period) + STEP_START_NS * 1e-9
        points += [(start, before), (start + STEP_NS * 1e-9, after)]
    return points


def logic_points(levels, phase):
    """(seconds, 0..1) of an input that takes levels per cycle, moving at the phase that stimulus.py gives it."""
    period = PERIOD_NS * 1e-9
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            when = (k + 1 + phase) * period
            points += [(when, levels[k - 1]), (when + stimulus.EDGE_S, levels[k])]
    return points


def clock_points(cycles):
    """(seconds, 0..1) of the bench clock: rising at every period from the first, high for half a period."""
    period = PERIOD_NS * 1e-9
    points = [(0.0, 0)]
    for k in range(1, cycles + 1):
        points += [(k * period, 0), (k * period + stimulus.EDGE_S, 1),
                   (k * period + period / 2, 1), (k * period + period / 2 + stimulus.EDGE_S, 0)]
    return points


def scaled_pwl(logic, supply):
    """PWL text of a logic waveform at the level of the stepped supply."""
    times = sorted({t for t, _ in logic} | {t for t, _ in supply})
    logic_times, logic_values = zip(*logic)
    supply_times, supply_values = zip(*supply)
    values = numpy.interp(times, logic_times, logic_values) * numpy.interp(times, supply_times, supply_values)
    pairs = [f"{t:.6g} {v:.5g}" for t, v in zip(times, values)]
    lines = []
    for first in range(0, len(pairs), 8):
        lines.append(("pwl(" if first == 0 else "+ ") + " ".join(pairs[first:first + 8]))
    lines[-1] += ")"
    return "\n".join(lines)


def stimulus_text(run):
    supply = supply_points(run)
    lines = ["* model stimulus, generated by benches/model.py", f".param stop_cycles={stimulus.stop_time(run.seq)}"]
    for name in stimulus.inputs():
        levels = stimulus.signal_levels(run.seq, name)
        pwl = scaled_pwl(logic_points(levels, stimulus.change_phase(name)), supply)
        lines.append(f"vs{name.lower()} s{name.lower()} 0 {pwl}")
    lines.append("* power-up state of the storage nodes")
    lines += stimulus.power_up_state()
    lines.append("* the transient, run from here so that the solver follows the sequence")
    lines += stimulus.control_text("model", run.seq)
    return "\n".join(lines) + "\n", supply


def replace_source(lines, name, text):
    """Swap the one element line that starts with name for text."""
    found = [i for i, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise RuntimeError(f"the macro bench has {len(found)} lines for {name}, not one")
    lines[found[0]] = text
    return lines


def macro_deck(folder, run):
    """The access deck, with its stimulus swapped for the stepped supply and the word lines saved too."""
    text = (ROOT / "benches" / "access.sp").read_text()
    stimulus_include = "$ROOT/build/stimulus/access.inc"
    if text.count(stimulus_include) != 1:
        raise RuntimeError(f"benches/access.sp no longer holds {stimulus_include!r} once")
    text = text.replace(stimulus_include, "model_stimulus.inc")
    # the read pieces need the word lines of both rows that the reads use
    written = re.search(r"(?m)^wrdata access\.dat (.*)$", text)
    if written is None or not {"v(xdut.wl0)", "v(xdut.wl15)"} <= set(written[1].split()):
        raise RuntimeError("benches/access.sp no longer writes v(xdut.wl0) and v(xdut.wl15) to access.dat")
    text = re.sub(r"(?m)^\.end\s*$", "", text)
    source = folder / "macro_bench.sp"
    source.write_text(text + ".control\necho macro run finished\n.endc\n.end\n")

    stimulus_lines, supply = stimulus_text(run)
    (folder / "model_stimulus.inc").write_text(stimulus_lines)
    period = PERIOD_NS * 1e-9
    clock = clock_points(stimulus.stop_time(run.seq))
    supply_pwl = scaled_pwl([(0.0, 1), (clock[-1][0], 1)], supply)
    lines = trim_search.inline(source)[1:]
    lines = replace_source(lines, "vvdd", f"vvdd vddsrc 0 {supply_pwl}")
    lines = replace_source(lines, "vbench", f"vbench vbench 0 {supply_pwl}")
    lines = replace_source(lines, "vclock", f"vclock sclock 0 {scaled_pwl(clock, supply)}")
    if abs(period - 1e-9 * float(re.search(r"(?m)^\.param period_ns=(\S+)", text)[1])) > 1e-15:
        raise RuntimeError("benches/access.sp runs at another period")
    deck = folder / "macro.sp"
    supplies = ", ".join(f"{v:.2f}" for v in run.supplies)
    deck.write_text("\n".join([f"* MAETRIM read access at {supplies} V", f".include {os.environ['SIGNOFF_HEADER']}",
                               f".include {os.environ['SIGNOFF_NETLIST']}", *lines, ""]))
    return deck


MONITOR_BLOCK = """* monitor at ${vdd} V, inputs through kit buffers and a kit load on every bit
vsupply supply 0 pwl(0 0 ${ramp_ns}n ${vdd})
vreset reset_source 0 pwl(0 0 ${ramp_ns}n ${vdd} ${reset_ns}n ${vdd} ${reset_end_ns}n 0)
vtrim trim_source 0 pwl(0 0 ${trim_ns}n 0 ${trim_end_ns}n ${vdd})
vclock clock_source 0 pulse(0 ${vdd} ${clock_ns}n 50p 50p {period/2-50p} {period})
xclock clk0 clock_source supply 0 sg13g2_buf_2
xtrim trim trim_source supply 0 sg13g2_buf_2
xreset rst reset_source supply 0 sg13g2_buf_2
${pads}
xmonitor0 clk0 trim rst pad0 pad1 pad2 pad3 ${gauge} supply 0 mt_monitor
${loads}"""


def monitor_deck(folder, vdd):
    pads = []
    for bit in range(4):
        level = vdd * ((PAD_CODE >> bit) & 1)
        pads += [f"vpad{bit} pad_source{bit} 0 {level:.4f}", f"xpad{bit} pad{bit} pad_source{bit} supply 0 sg13g2_buf_2"]
    block = string.Template(MONITOR_BLOCK).substitute(
        vdd=f"{vdd:.4f}", ramp_ns=MONITOR_RAMP_NS, reset_ns=MONITOR_RESET_NS, reset_end_ns=MONITOR_RESET_NS + 0.05, trim_ns=MONITOR_TRIM_NS,
        trim_end_ns=MONITOR_TRIM_NS + 0.05, clock_ns=MONITOR_CLOCK_NS, pads="\n".join(pads),
        gauge=" ".join(f"g{bit}_0" for bit in range(16)),
        loads="\n".join(f"xload{bit} load{bit} g{bit}_0 supply 0 sg13g2_inv_1" for bit in range(16)))
    segment = PAD_CODE.bit_length() - 1
    saves = ["v(clk0)", "v(xmonitor0.arrival)", f"v(xmonitor0.enter{segment})", f"v(xmonitor0.leave{segment})",
             "v(xmonitor0.open)"]
    saves += [f"v(xmonitor0.tap{tap})" for tap in range(16)] + [f"v(g{bit}_0)" for bit in range(16)]
    saves += [f"v(xmonitor0.xlatch{tap}.x)" for tap in range(16)]
    text = string.Template((ROOT / "benches" / "model_monitor.sp").read_text()).substitute(
        supplies=f"{vdd:.2f}", header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        stdcells=STDCELLS, monitor=ROOT / "spice" / "monitor.sp", pad=ROOT / "spice" / "pad.sp",
        period_ns=f"{PERIOD_NS:g}", monitors=block, saves=" ".join(saves), stop_ns=f"{monitor_stop_ns():g}",
        max_step_ps=MONITOR_STEP_PS, table="monitor.dat")
    deck = folder / "monitor.sp"
    deck.write_text(text)
    return deck


def monitor_stop_ns():
    return MONITOR_CLOCK_NS + 3 * PERIOD_NS + MONITOR_TAIL_NS


def start(deck, log_name):
    log = open(deck.parent / log_name, "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT,
                               env=trim_search.spice_environment(deck.parent))
    return process, log


def finish(process, log, marker):
    """Wait for a run and check its log. Returns the CPU minutes of that run."""
    try:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    finally:
        log.close()
    text = Path(log.name).read_text(errors="replace")
    errors = ngspice_log.failures(text)
    if process.returncode != 0 or errors or marker not in text:
        raise RuntimeError(f"ngspice failed in {log.name}: {errors[:2] or process.returncode}")
    return (usage.ru_utime + usage.ru_stime) / 60


def stop(process, log):
    if process.poll() is None:
        process.kill()
        process.wait()
    log.close()


def run_monitors(folder, supplies):
    """One monitor run a supply, one after the other. Returns the delays and the CPU minutes."""
    delays = {}
    minutes = 0.0
    for vdd in supplies:
        run_folder = folder / f"monitor_{round(vdd * 1000)}mv"
        run_folder.mkdir(parents=True, exist_ok=True)
        process, log = start(monitor_deck(run_folder, vdd), "monitor.log")
        try:
            minutes += finish(process, log, "monitor run finished")
        finally:
            stop(process, log)
        waves = load(run_folder / "monitor.dat")
        second_launch = (MONITOR_CLOCK_NS + 1.5 * PERIOD_NS) * 1e-9
        delays[vdd] = model_measure.monitor_delays(waves, 0, vdd, second_launch, PAD_CODE, PERIOD_NS * 1e-9)
    return delays, minutes


def run_model(folder, parameters, corner_vdd, supplies):
    """Compile the model with its fitted parameters and run march C- and the access and gauge points."""
    (folder / "model_params.svh").write_text(model_fit.params_text(parameters, os.environ["SIGNOFF_CORNER"]))
    program = folder / "model_march.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(program),
                    str(ROOT / "rtl" / "model" / "maetrim_model.sv"), str(ROOT / "tests" / "model_march.sv")],
                   check=True, capture_output=True, text=True)
    arguments = [f"+vdd={corner_vdd:.4f}", f"+period_ns={PERIOD_NS:g}", f"+pad={PAD_CODE}"]
    arguments += [f"+access{index}={vdd:.4f}" for index, vdd in enumerate(supplies)]
    done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, timeout=600)
    (folder / "model_march.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"the model run failed: {done.stderr.strip()[-300:]}")
    return model_fit.read_model_run(done.stdout, supplies)


def millivolts(vdd):
    return round(vdd * 1000)


def main():
    # the decks name the kit by $PDK_ROOT, as the Makefile does
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    run = macro_sequence(macro_supplies(corner_vdd))

    # the macro run and the monitor runs side by side
    macro_folder = folder / "macro"
    macro_folder.mkdir(parents=True, exist_ok=True)
    process, log = start(macro_deck(macro_folder, run), "run.log")
    try:
        monitors, monitor_minutes = run_monitors(folder, monitor_supplies(corner_vdd))
        macro_minutes = finish(process, log, "macro run finished")
    finally:
        stop(process, log)

    waves = load(macro_folder / "access.dat")
    reads = {vdd: model_measure.read_pieces(waves, run.seq, f"access{index}", vdd)
             for index, vdd in enumerate(run.supplies)}

    # The project rows on the read path and the write driver at tt, ff, sf and fs read the writes and the first
    # read pair of this run, which come at the corner's own supply, in place of an access run of their own.
    writes = [vdd for cycle, vdd in zip(run.seq, run.cycle_supplies) if cycle.ce and cycle.we]
    corner = model_measure.write_and_read_figures(waves, run.seq, "access0", run.supplies[0], writes)

    points = {piece: [] for piece in model_fit.PIECES}
    for vdd, read in sorted(reads.items()):
        points["wordline"].append((vdd, read.wordline_ns))
        points["sense"].append((vdd, read.sense_ns))
        points["output"].append((vdd, read.output_ns))
    for vdd, delays in sorted(monitors.items()):
        points["synth"].append((vdd, delays.synth_ns))
        points["pad_unit"].append((vdd, delays.pad_unit_ns))
        points["stage"].append((vdd, delays.stage_ns))
        points["capture"].append((vdd, delays.capture_ns))
        if delays.latch_ns is not None:
            points["latch"].append((vdd, delays.latch_ns))
    parameters = model_fit.fit_pieces(points, SHARED)

    march_errors, model = run_model(folder, parameters, corner_vdd, sorted(set(run.supplies) | set(monitors)))
    error = model_fit.largest_error_pct([(reads[vdd].access_ns, model[vdd][0]) for vdd in run.supplies])

    gauge_error = max(abs(model[vdd][1] - monitors[vdd].gauge_count) for vdd in monitors)

    print(f"access_error_pct = {error:.4g}")
    print(f"gauge_error_stages = {gauge_error}")
    print(f"march_errors = {march_errors}")
    for name, value in corner.items():
        print(f"{name} = {value:.6g}")
    for vdd in sorted(run.supplies):
        print(f"access_ns_{millivolts(vdd)}mv = {reads[vdd].access_ns:.5g}")
        print(f"model_access_ns_{millivolts(vdd)}mv = {model[vdd][0]:.5g}")
    for vdd in sorted(monitors):
        print(f"gauge_count_{millivolts(vdd)}mv = {monitors[vdd].gauge_count}")
        print(f"model_gauge_count_{millivolts(vdd)}mv = {model[vdd][1]}")
    for piece in model_fit.PIECES:
        k_ns, vt, alpha = parameters[piece]
        fitted = [model_fit.law(k_ns, vt, alpha, vdd) for vdd, _ in points[piece]]
        piece_error = model_fit.largest_error_pct([(delay, value) for (_, delay), value in zip(points[piece], fitted)])
        print(f"{piece}_k_ns = {k_ns:.5g}")
        print(f"{piece}_vt = {vt:.4g}")
        print(f"{piece}_alpha = {alpha:.4g}")
        print(f"{piece}_fit_error_pct = {piece_error:.3g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"macro_cpu_minutes = {macro_minutes:.3g}")
    print(f"monitor_cpu_minutes = {monitor_minutes:.3g}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, WaveformError, model_fit.FitError,
            subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
