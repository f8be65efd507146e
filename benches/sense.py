"""Sense margin of one sample: StrongARM offset and bitline split at SAE."""

import os
import string
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sense_measure  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OFFSET_SAMPLE_NS = 4.0

# Most calls have resolved by 2.5 ns. On five samples each at tt, ss and ff, and at tt and ff at 0.90 V,
# the offsets on floating bitlines matched those read at 4 ns on every call.
OFFSET_EARLY_NS = 2.5
PERIOD_NS = 10.0
# The deck's supply ramps up in its first nanosecond; the read's clock edge comes at 1.5 periods.
RAMP_END_NS = 2.0
READ_FROM_NS = 1.5 * PERIOD_NS - 0.5


def write_deck(template, folder):
    text = string.Template((ROOT / "benches" / template).read_text()).substitute(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        stdcells=STDCELLS, root=ROOT)
    deck = folder / template
    deck.write_text(text)
    return deck


def measure_offset(folder, vdd):
    session = sense_measure.Session(write_deck("sense_offset.sp", folder), folder / "sense_offset.log")
    try:
        return sense_measure.offset_mv(session, vdd, OFFSET_SAMPLE_NS, OFFSET_EARLY_NS)
    finally:
        session.close()


def measure_split(folder, vdd):
    session = sense_measure.Session(write_deck("sense_split.sp", folder), folder / "sense_split.log")
    try:
        # The write cycle only sets up the read, so it runs with no step ceiling, from the end of the supply ramp
        # (where one sample stalled without the ceiling) to half a nanosecond before the read's clock edge.
        session.run(f"stop when time > {RAMP_END_NS:.6g}n")
        session.run(f"tran 20p {2 * PERIOD_NS - 1:.6g}n uic")
        session.run("delete all")
        session.run("set nostepsizelimit")
        session.run(f"stop when time > {READ_FROM_NS:.6g}n")
        session.run("resume")
        session.run("delete all")
        session.run("unset nostepsizelimit")
        # Nothing after the read's SAE is measured, so the run halts once SAE is high.
        session.run(f"stop when time > {1.5 * PERIOD_NS:.6g}n when v(sae) > {0.9 * vdd:.6g}")
        session.run("resume")
        return sense_measure.split_mv(session, vdd, 1.5 * PERIOD_NS)
    finally:
        session.close()


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    offset = measure_offset(folder, vdd)
    split = measure_split(folder, vdd)
    sense_measure.print_figures(sense_measure.figures(offset, split))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sense_measure.SimulationError, sense_measure.MeasurementError, KeyError, OSError) as error:
        print(f"sense: {error}", file=sys.stderr)
        sys.exit(1)
