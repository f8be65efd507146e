"""Sense-amplifier offset and bitline split from an ngspice session."""

import math
import re
import subprocess
import sys

import ngspice_log

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MARKER = "@@sense_measure_done"


class SimulationError(RuntimeError):
    pass


class MeasurementError(RuntimeError):
    pass


class Unresolved(MeasurementError):
    pass


def check_output(text):
    found = ngspice_log.failures(text)
    if found:
        raise SimulationError(f"ngspice reported: {found[0]}")


def parse_measure(text, name):
    """Value of one .meas or meas result; a failed or missing measure raises."""
    if re.search(rf"^\s*{re.escape(name)}\s.*failed", text, re.IGNORECASE | re.MULTILINE):
        raise MeasurementError(f"measure {name} failed")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", text, re.MULTILINE)
    if not found:
        raise MeasurementError(f"measure {name} not found")
    if len(found) > 1:
        raise MeasurementError(f"measure {name} printed {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        raise MeasurementError(f"measure {name} is {value}")
    return value


def decision(outp, outn, q, vdd):
    """True when the latch called INP above INN; an unresolved or inconsistent read raises."""
    if abs(outp - outn) < 0.5 * vdd:
        raise Unresolved(f"sense amplifier unresolved: OUTP {outp:.3f} V, OUTN {outn:.3f} V")
    called_high = outp > outn
    if called_high and q < 0.8 * vdd or not called_high and q > 0.2 * vdd:
        raise MeasurementError(f"latch output {q:.3f} V disagrees with the sense amplifier")
    return called_high


def threshold(decide, low, high, steps, settle=0.0):
    """Input above which decide() answers True, found by bisection between low and high.

    The ends are tried only when the search closes on one of them, so a search inside the range
    costs exactly steps runs. A decision that falls as the input rises drives the search to an end,
    where it raises.

    decide() may answer None where it cannot call an input. That input is taken as the threshold
    once the search has had answers both ways and has closed to within settle around it; anywhere
    else, and at the ends, it raises.
    """
    if not low < high or steps < 1:
        raise ValueError("bisection needs low < high and at least one step")

    def called(value, at_end=False):
        answer = decide(value)
        if answer is None and (at_end or bottom == low or top == high or top - bottom > settle):
            raise MeasurementError(f"no decision at {value:.6g}, with the search {top - bottom:.3g} wide")
        return answer

    bottom, top = low, high
    for _ in range(steps):
        middle = 0.5 * (bottom + top)
        answer = called(middle)
        if answer is None:
            return middle
        if answer:
            top = middle
        else:
            bottom = middle
    if bottom == low and called(low, at_end=True):
        raise MeasurementError(f"decision already high at {low}")
    if top == high and not called(high, at_end=True):
        raise MeasurementError(f"decision still low at {high}")
    return 0.5 * (bottom + top)


class Session:
    """One interactive ngspice process, so that a sample keeps its mismatch."""

    def __init__(self, deck, log_path, program="ngspice"):
        self.log = open(log_path, "w")
        self.count = 0
        self.process = subprocess.Popen(
            [program, "-p", deck], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        startup = self.command("echo loaded")
        check_output(startup)
        if "Circuit:" not in startup:
            raise SimulationError(f"ngspice loaded no circuit from {deck}")

    def command(self, line):
        self.process.stdin.write(f"{line}\necho {MARKER}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                self.log.write("".join(lines))
                raise SimulationError(f"ngspice ended during: {line}")
            if text.strip() == MARKER:
                break
            lines.append(text)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        return output

    def run(self, line):
        output = self.command(line)
        check_output(output)
        return output

    def measure(self, expression):
        self.count += 1
        name = f"m{self.count}"
        return parse_measure(self.run(f"meas tran {name} {expression}"), name)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


def offset_mv(session, vdd, sample_ns, early_ns=None, low_mv=-150.0, high_mv=150.0, steps=10, settle_mv=1.0):
    """Differential input (INP minus INN) at which the StrongARM changes its call.

    The range is half the smallest split at SAE, where an offset already fails the sense row. A
    narrower one lost samples at ff, where the small amplifier's offset passed 60 mV. Ten halvings
    leave 0.29 mV of it. Replayed on the 180 samples of the CI run of 9657763, which took thirteen
    (0.04 mV), they moved each corner's sigma of offset over split by at most 0.11%, and they save
    the three calls nearest the offset, which are the slowest to resolve (29% of the simulated time).

    With early_ns, each input first runs only that far, and one that has not resolved there (as
    near the offset) runs again to sample_ns. An input still unresolved at sample_ns ends the
    search there if the calls around it are at most settle_mv apart, since on floating bitlines
    the amplifier can stay undecided for 4 ns within a fraction of a millivolt of its offset.
    """
    if early_ns is not None and not 0 < early_ns < sample_ns:
        raise ValueError("the early sample must come before the last one")

    def call(at_ns):
        session.run("reset")
        session.run(f"tran 2p {at_ns + 0.1:.6g}n")
        outp = session.measure(f"find v(outp) at={at_ns}n")
        outn = session.measure(f"find v(outn) at={at_ns}n")
        q = session.measure(f"find v(q) at={at_ns}n")
        return decision(outp, outn, q, vdd)

    def decide(dv_mv):
        session.run(f"alterparam dv={dv_mv * 1e-3:.9g}")
        if early_ns is not None:
            try:
                return call(early_ns)
            except MeasurementError:
                pass
        try:
            return call(sample_ns)
        except Unresolved:
            return None

    return threshold(decide, low_mv, high_mv, steps, settle_mv)


def split_mv(session, vdd, start_ns):
    """BL minus BLB where SAE first rises through half the supply after start_ns."""
    time = session.measure(f"when v(sae)={0.5 * vdd:.6g} rise=1 from={start_ns:.6g}n")
    bl = session.measure(f"find v(bl) at={time:.6e}")
    blb = session.measure(f"find v(blb) at={time:.6e}")
    return 1e3 * (bl - blb)


def read_margin_mv(offset, split):
    """Split at SAE less the offset that works against the read, both as INP (BL) minus INN (BLB).

    A read of 1 (BL above BLB) needs the input above a positive offset, a read of 0 below a negative one.
    """
    if not all(math.isfinite(value) for value in (offset, split)) or split == 0:
        raise MeasurementError(f"no read to judge: split {split} mV, offset {offset} mV")
    return abs(split) - math.copysign(1.0, split) * offset


def figures(offset, split):
    if split <= 0:
        raise MeasurementError(f"bitline split {split:.2f} mV is not positive")
    return {"offset_mv": offset, "split_mv": split, "offset_per_split": offset / split,
            "read_margin_mv": read_margin_mv(offset, split)}


def print_figures(values, stream=None):
    for name, value in values.items():
        print(f"{name} = {value:.6g}", file=stream or sys.stdout)
