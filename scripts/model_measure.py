"""Block delays for the real-number model: read path pieces of the macro run and the monitor's delays."""

import dataclasses

import access_post
import stimulus
from waveforms import Waveforms

GAUGE_STAGES = 16
# stage delay is averaged over this many taps at least when the last ones have not switched by the end
FEWEST_TAPS = 4
# the gauge latches count as open once OPEN is past this share of the supply
OPEN_LEVEL = 0.9
# a latch's storage node counts as back at rest within this share of the supply from its rail
REST_LEVEL = 0.1


@dataclasses.dataclass
class ReadPieces:
    access_ns: float
    wordline_ns: float
    sense_ns: float
    output_ns: float


@dataclasses.dataclass
class MonitorDelays:
    synth_ns: float
    pad_unit_ns: float
    stage_ns: float
    capture_ns: float
    # tap to latch storage node, None where no tap switched inside the open window
    latch_ns: float | None
    gauge_count: int


def with_supply(waves, vdd):
    """The same waveforms with the supply mark held at one value, for a stretch of the run at that supply."""
    columns = dict(waves.columns)
    columns["v(supplymark)"] = [vdd] * len(waves.time)
    return Waveforms(waves.names, columns)


def segment(seq, phase):
    """The sequence with only the reads of one phase tagged as access reads."""
    return [dataclasses.replace(c, phase="access" if c.phase == phase else f"other {c.phase}") for c in seq]


def write_and_read_figures(waves, seq, phase, vdd, write_supplies):
    """The access bench's read-path and write-driver figures (scripts/access_post.py) from the reads of one phase
    and every write, which must all run at that phase's supply. write_supplies gives the supply of each write."""
    if not write_supplies or any(abs(v - vdd) > 1e-9 for v in write_supplies):
        raise ValueError(f"the writes run at {write_supplies} V, not all at {vdd:g} V")
    figures = access_post.measure(with_supply(waves, vdd), segment(seq, phase), writes=True)
    if figures["access_errors"]:
        raise ValueError(f"{figures['access_errors']} read errors at {vdd:g} V")
    return {name: value for name, value in figures.items() if name not in ("access_errors", "access_ns")}


def read_pieces(waves, seq, phase, vdd):
    """Access at one supply by scripts/access_post.py, split at the word line and sense enable.

    The pieces come from the read with the later sense enable. The output piece is the rest of the access, so
    the three add up to it.
    """
    part = segment(seq, phase)
    # the model times reads only, so the write driver's figures are left to the access bench
    figures = access_post.measure(with_supply(waves, vdd), part, writes=False)
    if "access_ns" not in figures:
        raise ValueError(f"no access time at {vdd:g} V ({figures.get('access_errors')} read errors)")
    period = waves.at("v(periodmark)", waves.time[-1]) * 1e-9
    latest = None
    for index, _, address, _ in stimulus.expected_reads(part):
        if seq[index].phase != phase:
            continue
        edge = access_post.clock_edge(waves, index, period, vdd)
        wordline = waves.first_crossing(f"v(xdut.wl{address})", vdd / 2, edge, edge + period / 2, rising=True)
        sense = waves.first_crossing(access_post.SAE, vdd / 2, edge, edge + period / 2, rising=True)
        if wordline is None or sense is None:
            raise ValueError(f"word line {address} or sense enable did not rise in the read at {edge:g} s")
        if not edge < wordline < sense:
            raise ValueError(f"word line {address} rose after sense enable in the read at {edge:g} s")
        if latest is None or sense - edge > latest[2] - latest[0]:
            latest = (edge, wordline, sense)
    if latest is None:
        raise ValueError(f"no reads tagged {phase}")
    edge, wordline, sense = latest
    access = figures["access_ns"]
    output = access - (sense - edge) * 1e9
    if output <= 0:
        raise ValueError(f"Q settled before sense enable at {vdd:g} V")
    return ReadPieces(access, (wordline - edge) * 1e9, (sense - wordline) * 1e9, output)


def monitor_delays(waves, number, vdd, launch_after, pad_code, period):
    """Delays of monitor instance xmonitorN from the launch at the first rising clock edge after launch_after.

    The synthesized
    delay runs from the launch edge to the gauge entry less the padding; the padding unit is taken on the
    longest segment switched in; the stage delay over the taps passed; the capture delay from the next
    rising edge to OPEN falling; the latch delay from a tap to its latch's storage node X, over the taps that
    switch while the latches are open, as the mean of the even and the odd latches, since X rises in one and
    falls in the other. The gauge count is read at the end of the run.

    At a low supply the reset edge of the cycle before may still be in the padding line at the launch, so
    every crossing is taken in the direction of the launched edge: the padding segments' ends fall, the gauge
    entry rises, and the taps fall and rise in turn from tap 0.
    """
    prefix = f"xmonitor{number}"
    clock = f"v(clk{number})"
    half = vdd / 2
    stop = waves.time[-1]
    launch = waves.first_crossing(clock, half, launch_after, stop, rising=True)
    if launch is None:
        raise ValueError(f"{prefix}: no launch edge after {launch_after:g} s")
    capture = waves.first_crossing(clock, half, launch + period / 2, stop, rising=True)
    if capture is None:
        raise ValueError(f"{prefix}: no capture edge")

    arrival = waves.first_crossing(f"v({prefix}.arrival)", half, launch, stop, rising=True)
    if arrival is None:
        raise ValueError(f"{prefix}: the launched edge never reached the gauge")
    if pad_code:
        segment_bit = pad_code.bit_length() - 1
        enter = waves.first_crossing(f"v({prefix}.enter{segment_bit})", half, launch, arrival, rising=False)
        leave = None
        if enter is not None:
            leave = waves.first_crossing(f"v({prefix}.leave{segment_bit})", half, enter, arrival, rising=False)
        if enter is None or leave is None:
            raise ValueError(f"{prefix}: no edge through padding segment {segment_bit}")
        unit = (leave - enter) / (1 << segment_bit)
    else:
        raise ValueError("a padding code of 0 gives no padding unit delay")
    synth = arrival - launch - pad_code * unit
    if synth <= 0:
        raise ValueError(f"{prefix}: the padding accounts for more than the whole synthesized delay")

    taps = []
    for tap in range(GAUGE_STAGES):
        crossing = waves.first_crossing(f"v({prefix}.tap{tap})", half, arrival, stop, rising=tap % 2 == 1)
        if crossing is None:
            break
        taps.append(crossing)
    if len(taps) < FEWEST_TAPS:
        raise ValueError(f"{prefix}: the edge passed {len(taps)} gauge stages by the end of the run")
    stage = (taps[-1] - arrival) / len(taps)

    shut = waves.first_crossing(f"v({prefix}.open)", half, capture, stop, rising=False)
    if shut is None:
        raise ValueError(f"{prefix}: the gauge latches did not close at the capture")
    opened = waves.first_crossing(f"v({prefix}.open)", OPEN_LEVEL * vdd, launch, capture, rising=True)
    latch = None
    if opened is not None:
        latch = latch_delay(waves, prefix, vdd, [(tap, when) for tap, when in enumerate(taps) if opened <= when],
                            shut)
    count = 0
    for bit in range(GAUGE_STAGES):
        count += waves.at(f"v(g{bit}_{number})", stop) > half
    latch_ns = None if latch is None else latch * 1e9
    return MonitorDelays(synth * 1e9, unit * 1e9, stage * 1e9, (shut - capture) * 1e9, latch_ns, count)


def latch_delay(waves, prefix, vdd, taps, shut):
    """Mean tap-to-X delay of the even and the odd latches over (tap, crossing) pairs, or None without both.

    X is the inverted tap, so it rises on even taps and falls on odd ones. X still holds the last capture when
    the latches open, so a tap that switches before X has settled back to rest would be timed from the wrong
    start, and is left out.
    """
    delays = {0: [], 1: []}
    for tap, when in taps:
        node = f"v({prefix}.xlatch{tap}.x)"
        at_rest = waves.at(node, when)
        if (at_rest > REST_LEVEL * vdd) if tap % 2 == 0 else (at_rest < (1 - REST_LEVEL) * vdd):
            continue
        stored = waves.first_crossing(node, vdd / 2, when, shut, rising=tap % 2 == 0)
        if stored is not None:
            delays[tap % 2].append(stored - when)
    if not delays[0] or not delays[1]:
        return None
    return (sum(delays[0]) / len(delays[0]) + sum(delays[1]) / len(delays[1])) / 2
