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

Every figure below comes from `.ci/run` on a clean clone of commit 219bf23
(the whole `signoff run signoff/maetrim.toml`, SIGNOFF OPEN). The figures are
on the schematic netlists with estimated wire loads on the core: no figure
comes from an extracted layout yet, and the real-number model is not built yet.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical: checkerboard and inverse at 100 MHz | 0 bits | 0 | tt | met |
| function: the same at every corner | 0 bits | 0 | tt, ss, ff, sf, fs | met on the schematic; the row asks for the extracted array |
| retention at 0.7 V | 0 bits | 0 | every corner | met |
| sleep_leakage | 2 uA | 1.13 uA | ff, 85 C | met |
| wake, sleep release to first correct read | 50 ns | 39.6 ns | ss, -20 C | met |
| access, clock to data | 5 ns | 2.41 ns | ss, 85 C (2.40 ns at -20 C) | met on the schematic; the row asks for extraction |
| sense_margin, offset sigma over split | 0.1666 | 0.023 | ff (20 samples a corner) | met |
| trim_single_code | 1 | 1 | every corner | met |
| trim_function at the trimmed supply | 0 bits | 0 | every corner (ss 1.02 V, the others 0.90 V) | met |
| read_energy | 3 pJ | 2.91 pJ | tt | met |
| model_access | 10% | | | the model is not built yet |
| controller bench, reset, flow | | | | not built yet |
| low_supply (stretch): 0.9 V, 50 MHz | 0 bits | | ss | not measured: "timestep too small" at 1.99 us, in the monitor cycles |
| trim_near_lowest (stretch) | 50 mV | 100 mV | every corner | missed: the checkerboard still passes 100 mV under the trimmed supply |

The project adds rows of its own:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| vddp_collapsed, VDDP before wake | 100 mV | 0.63 mV | ff | met |
| vdda_on_vret, VDDA against VRET before wake | 20 mV | 1.07 mV | ff | met |
| gauge_at_pins, thermometer code at or above the guard | 0 | 0 (16 stages) | every corner | met |
| wake_release_edges over the SLEEP phase sweep | 3 | 3 | 0.90 and 1.32 V | met |
| wake_access_margin before the fourth edge | 2 ns | 8.75 ns | ss, 0.90 V | met |
| wake_vddp_ready at the release | 95% | 99.99% | every corner | met |
| trim_step_over_span | 1.2 | 1.05 | ff | missed, in signoff/pending |
| trim_count_monotonic | 0 | 0 | every corner | met |
| trim_locks_above_floor | 1 | 1 (code 6, 1.02 V) | ss | met |

That `.ci/run` took 92 minutes of wall time and 699 CPU-minutes on an 8-core
2.45 GHz EPYC host, against CI's limit of 120 minutes. Each pattern run took
about 46 CPU-minutes and each trim search 10 to 12; doc/failures.rst (CI over
its time limit) keeps the cuts that brought the whole run down from well over
1,500 CPU-minutes.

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

- Simulation cost. On an 8-core 2.45 GHz EPYC host a 100 MHz cycle of the
  whole macro took about 28 CPU-seconds at reltol=1e-4 (KLU, gear, a 1 ns
  maximum step, only the measured nodes saved), against the 20 s budgeted in
  the MAETRIM architecture (Verification plan). The reads and writes of the
  bench runs that count bits use reltol=3e-4, and the supply ramp, each sleep
  and wake and the monitor's cycles keep 1e-4, which the wake in-rush needs.
  See doc/failures.rst (simulation cost, CI over its time limit).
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
