# MAETRIM

MAETRIM is a 16-word by 16-bit single-port 6T SRAM hard macro on IHP SG13G2,
built from sg13_lv devices only, for a duty-cycled microcontroller. It reads and
writes in one cycle of an outside clock, keeps its contents on a 0.7 V retention
rail in sleep, and carries a delay monitor that lets a tester find, die by die,
the lowest supply at which the macro still meets its clock. The main figure is
clock-to-data read access within 5 ns at 1.08 V, slow corner.

The monitor is a critical-path replica: a delay synthesizer copies the read path
from the address register to the sense-amplifier latch, a padding line of
stacked-device inverters (length set by the static PAD pins) brings the
synthesized delay near the clock period at the lowest safe supply, and a
16-stage inverter gauge with a latch per stage captures at the next clock edge
how many stages of slack remain. A trim controller (SystemVerilog, beside the
macro) steps a tester-driven supply down from 1.32 V in 50 mV steps until the
gauge reads fewer stages than a guard count, then steps back up once.

```
   A[3:0] CE WE D[15:0]   CLK        SLEEP                 TRIM PAD[3:0]
        |                  |            |                        |
  +-----v------------------v--+  +------v----------------+  +-----v-------------+
  | input registers, timing   |  | header, array switch, |  | synthesizer,      |
  | (VDDP, gated)             |  | retention switch,     |  | padding line,     |
  +--+------------+---------+-+  | wake synchronizer,    |  | 16-stage gauge    |
     |            |         |    | isolation (VDD)       |  +-----+-------------+
  +--v--------+   |    +----v---------------+  +---------+        |
  | predecode |   |    | replica word line, |            |     GAUGE[15:0]
  | NAND3 rows|   |    | trip, SAE driver   |            |
  | WL drivers|   |    +----+---------------+            |
  +--+--------+   |         |                            |
     | WL[15:0]   |   +-----v----------------------------v-----+
     +------------|-->| core: 16 x 16 cells | dummy | replica  |
                  |   | (VDDA)                                  |
                  |   +--+--------------------------------------+
                  |      | BL/BLB[15:0]
                  |   +--v----------------------------------------+
                  +-->| precharge, write drivers, StrongARM sense |
                      | amplifiers, set-reset latches, Q drivers  |
                      +--+----------------------------------------+
                         v Q[15:0]
```

## Results

Every figure below comes from `signoff run signoff/maetrim.toml`, run whole on
the commit that carries this table. All of them are on the schematic netlists
with estimated wire loads on the core: no figure comes from an extracted layout
yet, and the real-number model is not built yet.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical: checkerboard and inverse at 100 MHz | 0 bits | 0 | tt | met |
| function: the same at every corner | 0 bits | 0 | tt, ss, ff, sf, fs | met on the schematic; the row asks for the extracted array |
| retention at 0.7 V | 0 bits | 0 | every corner | met |
| sleep_leakage | 2 uA | 1.15 uA | ff, 85 C | met |
| wake, sleep release to first correct read | 50 ns | 39.6 ns | ss, -20 C | met |
| access, clock to data | 5 ns | 2.37 ns | ss, 85 C (2.36 ns at -20 C) | met on the schematic; the row asks for extraction |
| sense_margin, offset sigma over split | 0.1666 | 0.024 | ff (20 samples a corner) | met |
| trim_single_code | 1 | 1 | ss, ff, sf, fs | voided at tt, where the pattern after the search stops (signoff/pending) |
| trim_function at the trimmed supply | 0 bits | 0 | ss (1.02 V), ff, sf, fs (0.90 V) | not measured at tt (doc/failures.rst, latches without a reset at wake) |
| read_energy | 3 pJ | 2.87 pJ | tt | met |
| model_access | 10% | | | the model is not built yet |
| controller bench, reset, flow | | | | not built yet |
| low_supply (stretch): 0.9 V, 50 MHz | 0 bits | | ss | not measured (same cause as trim_function) |
| trim_near_lowest (stretch) | 50 mV | 100 mV | every corner | missed: the pattern still passes 100 mV under the trimmed supply |

The project adds rows of its own:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| vddp_collapsed, VDDP before wake | 100 mV | 0.63 mV | ff | met |
| vdda_on_vret, VDDA against VRET before wake | 20 mV | 1.09 mV | ff | met |
| gauge_at_pins, thermometer code at or above the guard | 0 | 0 (16 stages) | every corner | met |
| wake_release_edges over the SLEEP phase sweep | 3 | 3 | 0.90 and 1.32 V | met |
| wake_access_margin before the fourth edge | 2 ns | 8.75 ns | ss, 0.90 V | met |
| wake_vddp_ready at the release | 95% | 99.99% | every corner | met |
| trim_step_over_span | 1.2 | 1.08 | ff | missed, in signoff/pending; voided at tt |
| trim_count_monotonic | 0 | 0 | ss, ff, sf, fs | voided at tt |
| trim_locks_above_floor | 1 | 1 (code 6, 1.02 V) | ss | met |

The trim search costs about 8 CPU-minutes a corner, and the whole run took
53 minutes of wall time on 8 cores (.ci/run on a clean clone, set-up, build, tests and the whole signoff run).

Rows that are not met, and parts not built yet, are listed in
`signoff/pending`, which CI prints.

## Building and checking

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
ngspice 45, xschem, Icarus Verilog and `signoff`. `signoff` is the project's
sign-off tool: it runs the benches at every corner and holds each figure to the
specification's limits in `signoff/maetrim.limits.toml`. Only its last line
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list.

```
make setup    # checks the tools and the kit, installs pytest
make check    # builds everything, runs the tests and signoff run on each configuration
```

`.ci/run` runs these two commands on a fresh clone. A single bench at one
corner is run while designing with
`signoff sim signoff/maetrim.toml pattern --corner tt`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the leaf cells, each device with the reason for its size |
| spice/ | hand-written subcircuits above the leaf cells: core, array loads, decoder, timing, column, power, monitor, top level; `pad.sp` holds the characterized PAD code |
| rtl/ | the trim controller |
| benches/ | ngspice decks and command benches |
| scripts/ | stimulus generation and the measurements on bench output |
| tests/ | pytest tests of the measurement code and the controller |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design failures, datasheet |

## Notes

- Simulation cost. A 100 MHz cycle of the whole macro costs about 7 to 8
  CPU-seconds with the decks' options (KLU, gear, reltol=1e-4, a 1 ns maximum
  step, only the measured nodes saved), against the 20 s a cycle budgeted in
  the MAETRIM architecture (Verification plan). A pattern run of 104 cycles
  took 14 to 16 minutes in the whole signoff run, with every core busy, and a
  trim run (two searches side by side, then a pattern) 19 to 22 minutes. The
  tight reltol is needed to carry the wake in-rush; see doc/failures.rst.
- The first access after SLEEP falls is accepted at the fourth rising edge of
  CLK, one more than the architecture first gave, because SLEEP can fall inside the
  first synchronizer flop's window. CE must be 0 from before SLEEP rises until
  then.
- The bitline split at sense enable is about 0.75 V at tt, far above the 100 to
  150 mV that the architecture aimed for: a minimum lv access device still slews the
  bitline at close to 3 V/ns, and the path from the replica trip to SAE takes
  about 250 ps. The sense amplifier therefore does without offset-trimming
  capacitors (offset sigma about 17 mV), which keeps the read energy under its
  limit.
- The sleep current is read with the clock stopped, once VDDP has collapsed
  below 0.1 V and VDDA has settled within 20 mV of VRET.
- PAD is characterized at ss for a 100 MHz clock and kept in spice/pad.sp with
  the guard count; every bench and script reads it from there.
