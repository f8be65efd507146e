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

The figures below come from `.ci/run` on a clean clone of commit 2c7139c (the
whole `signoff run` of signoff/core.toml and signoff/maetrim.toml), and, for
the rows that CI leaves out, from `make trim-skews` and `make project-rows`
on the same commit. The core is drawn and every macro bench simulates its
extracted netlist (capacitance only); the periphery is on the schematic with
estimated wire loads. The core configuration ended in SIGNOFF PASS. The macro
configuration ended in **SIGNOFF OPEN**: 33 of its 34 rows were met, and the
one missed, trim_step_over_span, is on the pending list. CI runs the trim
bench at tt, ss and ff, as the locked rows have it, and `make trim-skews`
runs it at sf and fs.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical: checkerboard and inverse at 100 MHz | 0 bits | 0 | tt | met |
| function, extracted array | 0 bits | 0 | every corner | met |
| retention at 0.7 V | 0 bits | 0 | every corner | met |
| sleep_leakage, inputs at 1 in sleep, read at the end of a 1 us sleep | 2 uA | 1.21 uA | ff, 85 C | met |
| wake, sleep release to first correct read | 50 ns | 40.1 ns | ss, -20 C | met |
| access, clock to data, extracted array, with 20 fF on each Q | 5 ns | 2.87 ns | ss, 85 C (2.86 ns at -20 C) | met |
| sense_margin, offset sigma over split (floating bitlines) | 0.1666 | 0.105 | ff (20 samples a corner) | met |
| trim_single_code | 1 | 1 | tt, ss, ff in CI; sf, fs in `make trim-skews` | met |
| trim_function at the trimmed supply | 0 bits | 0 | tt, ff at 0.90 V and ss at 1.02 V in CI; sf, fs at 0.90 V in `make trim-skews` | met |
| read_energy, extracted array, with 20 fF on each Q | 3 pJ | 2.49 pJ | tt | met |
| model_access, model against the extracted macro | 10% | 0.27% | tt (0.10 to 0.22% elsewhere) | met |
| controller_bench, failures over 30 runs around the model | 0 | 0 | logic | met |
| controller_reset, unknown outputs after reset in Icarus | 0 | 0 | logic | met |
| flow_routed, route violations | 0 | 0 | stock OpenROAD flow | met |
| flow_setup, worst setup slack, 5% derate | 0 ns | 0.51 ns | slow corner | met |
| flow_hold, worst hold slack, 5% derate | 0 ns | 0.13 ns | fast corner | met |
| low_supply (stretch): 0.9 V, 50 MHz | 0 bits | | ss | not measured: outside CI, `make lowest` of 30cf306 stopped with "timestep too small" at node vddboard at 1.714 us, in the monitor's cycles at the end of the sequence |
| trim_near_lowest (stretch) | 50 mV | 100 mV | tt, ss, ff, fs | missed at those four, not measured at sf: outside CI, `make lowest` of 30cf306 read 0 errors 100 mV below the trimmed supply at tt, ss, ff and fs; at sf the checkerboard at 0.80 V stopped with "timestep too small" at node vddboard at 86.8 ns |

sleep_leakage is read over the last 100 ns of a 1 us clock-stopped sleep at
the end of the pattern: 1.206 uA at ff, against 1.205 uA over the 100 ns that
end 400 ns earlier. The run of a3058ed read 1.09 uA 47 to 77 ns after SLEEP,
where the current from VDD was still rising (doc/failures.rst, Sleep current
read before it settled). At the other corners the current still falls at the
end of the sleep, so their figures bound it from above.

The project adds rows of its own. Those marked outside CI come from `make
project-rows` or `make trim-skews` of 2c7139c:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| vddp_collapsed, VDDP before wake | 100 mV | 0.78 mV | ff | met |
| vdda_on_vret, VDDA against VRET before wake | 20 mV | 0.96 mV | ff | met |
| sleep_settled, sleep current drift over the last 400 ns of sleep | -1 to 1% | 0.04% | ff | met |
| gauge_at_pins | 0 | 0 (16 stages) | every corner | met |
| wake_release_edges over the SLEEP phase sweep | 3 | 3 | 0.90 and 1.32 V | met, outside CI |
| wake_access_margin before the fourth edge | 2 ns | 8.74 ns | ss, 0.90 V | met, outside CI |
| wake_vddp_ready at the release | 95% | 99.99% | every corner | met, outside CI |
| bitline_split, largest split at SAE | 500 mV | 382 mV | fs | met |
| bitline_split_ss, at -20 and 85 C | 500 mV | 330 mV | ss, -20 C | met |
| write_wen_lead, WEN ahead of the word line | 0 ps | 269 ps | ff | met |
| write_wen_lead_ss, at -20 and 85 C | 0 ps | 583 ps | ss, -20 C | met |
| write_wen_release, WEN after the word line falls | 0 ps | 70 ps | ff | met |
| write_wen_release_ss, at -20 and 85 C | 0 ps | 154 ps | ss, 85 C | met |
| sense_margin_trimmed, at 0.90 V | 0.1666 | 0.121 | ff (tt, ff, sf, fs) | met, outside CI |
| read_margin, sigma over mean of the split at SAE less the offset against the read | 0.1666 | 0.137 | ss (20 samples a corner) | met |
| read_margin_trimmed, at 0.90 V | 0.1666 | 0.164 | sf (tt, ff, sf, fs) | met, outside CI |
| monitor_gauge_full, monitor_gauge_bubbles | 16, 0 | 16, 0 | every corner | met, outside CI |
| monitor_gauge_full_ss, monitor_gauge_bubbles_ss, the faults' targets | 16, 0 | 16, 0 | ss | met |
| trim_step_over_span | 1.2 | 1.054 | ff (tt, ss, ff in CI) | missed, in signoff/pending |
| trim_count_monotonic | 0 | 0 | tt, ss, ff in CI | met |
| trim_single_code_skews, trim_function_skews, trim_step_over_span_skews, trim_count_monotonic_skews | 1, 0 bits, 1.2, 0 | 1, 0, 1.32, 0 | sf, fs (step 1.49 at sf, 1.32 at fs) | met, outside CI |
| trim_locks_above_floor | 1 | 1 (code 6, 1.02 V) | ss | met |
| trim_lock_predicted, search at the lock period against its code | 0 codes | 0 | every corner | met, outside CI |
| trim_lock_above_floor | 1 | 1 (0.97 or 1.02 V) | every corner | met, outside CI |
| model_gauge, model's gauge against the transistors' | 1 stage | 1 | sf, 0.90 V (0 elsewhere) | met |
| flow_electrical, pins over a slew, capacitance or fanout limit | 0 | 0 | both flow corners | met |
| core read_split and read_split_floor at 0.90 V (signoff/core.toml) | 50 mV | 168 mV, 131 mV | ss | met; DRC clean, LVS matched, SIGNOFF PASS |

The planted faults were all caught in the CI run: fault_layout (the replica
word line strap one row short) by LVS of the core, fault_circuit (a gauge latch wired to VSS)
by monitor_gauge_bubbles_ss, fault_circuit_model (a padding unit's foot device
drawn 1.3 um long) by monitor_gauge_full_ss, and fault_logic (the controller
judging the first capture after the supply moved) by controller_bench.
The macro's faults took 199 s after the benches.

The lock bench (`make project-rows`) searches once at each corner with PAD 0 and a clock period at
which the macro's read path fails between two codes above the floor (tt
3.0 ns, ss 3.5 ns, ff 2.2 ns, sf 3.3 ns, fs 2.6 ns). Every search ended on its
characterized code, 0.97 V at tt, ff and sf and 1.02 V at ss and fs.

The replica column has three active cells on a replica bitline over all
sixteen rows, strapped by a replica word line (doc/failures.rst, Split
spread from one replica cell). The sense bench's 20 fixed-seed samples give
the split at SAE and the read margin below (read_margin is the sigma over the
mean of the split less the offset against the read):

| Corner | Supply | Split mean | Split sigma | Offset sigma | Margin mean | Margin sigma | read_margin |
|---|---|---|---|---|---|---|---|
| tt | 1.20 V | 390 mV | 48.0 mV | 31.9 mV | 393 mV | 43.9 mV | 0.112 |
| ss | 1.08 V | 367 mV | 56.2 mV | 24.7 mV | 369 mV | 50.5 mV | 0.137 |
| ff | 1.32 V | 402 mV | 39.7 mV | 41.4 mV | 406 mV | 42.7 mV | 0.105 |
| sf | 1.08 V | 351 mV | 50.0 mV | 26.6 mV | 353 mV | 44.8 mV | 0.127 |
| fs | 1.32 V | 422 mV | 44.9 mV | 38.5 mV | 425 mV | 43.7 mV | 0.103 |
| tt | 0.90 V | 303 mV | 53.5 mV | 26.1 mV | 305 mV | 48.2 mV | 0.158 |
| ff | 0.90 V | 290 mV | 44.0 mV | 32.9 mV | 293 mV | 41.7 mV | 0.142 |
| sf | 0.90 V | 293 mV | 54.0 mV | 23.0 mV | 295 mV | 48.5 mV | 0.164 |
| fs | 0.90 V | 305 mV | 51.3 mV | 30.3 mV | 308 mV | 46.7 mV | 0.152 |

The rows at the corners' supplies come from CI and those at 0.90 V from `make
project-rows`; the read margin rows add no run to the offset rows. The margin at 0.90 V
is thin. On the fixed seeds the offsets and splits correlate by 0.43, which
favours the read of 1 that the deck makes; another draw of 20 samples at tt
(`signoff sim ... sense --seed 1000`, outside CI) correlated by -0.08 and read
0.150 at 1.20 V and 0.183 at 0.90 V. With one replica cell the run of a3058ed
gave 0.127 to 0.188 at the corners' supplies and 0.184 to 0.223 at 0.90 V.

The drawn core is 43.3 by 54.4 um (2,357 um2). Extraction gives each bitline
and the replica bitline about 17.5 fF, and the replica word line 2.6 fF.
Read energy by block at tt: timing 0.67, decoder 0.09, array 0.01, bitline
restore 0.13, write drivers 0.06, sense amplifiers 0.55, latches 0.16, output
drivers 0.54, and the rest 0.27 pJ, 2.49 pJ in all against 3 pJ. The
datasheet (doc/datasheet.rst) gives every figure at each corner.

That `.ci/run` took **55 minutes (54:56) of wall time and 398 CPU-minutes**
(23,783 s user and 82 s system, /usr/bin/time) on an 8-core 2.6 GHz AMD EPYC
host, with the host otherwise idle and an empty HOME. That is within the 100
minutes that CI must stay within on the machine at hand and just under the
ceiling of 400 CPU-minutes, and over the aim of 240 (cpu_aim in
signoff/pending). pytest passed 353 tests. The macro's spec check took 3,088 s
and its faults 199 s; the core's configuration ran beside it. After 2c7139c
only the documents and two reasons in signoff/pending changed.

`make trim-skews` and `make project-rows` of 2c7139c ran side by side on the
same host before that CI run. The trim skews took 32 minutes (31:53) and 93
CPU-minutes (5,549 s user), the project rows 23 minutes (23:21) and 107
CPU-minutes (6,381 s user). Both ended with every row met.

Whole CI runs on record, on clean clones:

| Commit | Host, 8 cores | Wall | CPU-minutes | Ended |
|---|---|---|---|---|
| 2c7139c | 2.6 GHz EPYC | 55 min | 398 | SIGNOFF OPEN, trim skews and four groups of project rows outside CI |
| 21e5716 | 2.0 GHz Xeon | 136 min | 1,043 | SIGNOFF OPEN, past CI's 120 minutes |
| d2a1385 | 2.0 GHz Xeon | 141 min | 1,076 | SIGNOFF OPEN, past CI's 120 minutes |
| 9657763 | 2.0 GHz Xeon | 117 min | 877 | SIGNOFF FAIL, pattern and model runs stopped at signoff's time-outs |
| e2b2fd9 | 2.45 GHz EPYC | 66 min | 511 | SIGNOFF OPEN |
| a3058ed | not recorded | 73 min | 562 | SIGNOFF OPEN |
| 953c6bb | not recorded | 83 min | 620 | SIGNOFF OPEN |
| 3e5b2e1 | not recorded | 93 min | 632 | SIGNOFF OPEN |
| b4e9114 | not recorded | 105 min | 595 | SIGNOFF FAIL, sf runs stopped in the power-up sleep |
| 34f3af7 | not recorded | 113 min | 657 | SIGNOFF FAIL, the fs pattern run stopped |
| e38e270 | not recorded | 106 min (6,356 s) | not recorded | passed CI |
| 87407da | not recorded | 91 min (5,459 s) | not recorded | passed CI |

Every run before 2c7139c ran the trim bench at all five corners and every
project row in CI. The CPU time of the run of d2a1385 on the Xeon host is
shared out by bench in doc/failures.rst (CI over its CPU aim, ninth round).

Rows that are not met, and parts not built yet, are listed in
`signoff/pending`, which CI prints.

## Building and checking

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
ngspice 45, xschem, Icarus Verilog, KLayout with its Python module, OpenROAD-flow-scripts
(`$FLOW_HOME`) with OpenROAD, Yosys and OpenSTA, and `signoff`. `signoff` is the project's
sign-off tool: it runs the benches at every corner and holds each figure to the
specification's limits in `signoff/maetrim.limits.toml`. Only its last line
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list.

```
make setup    # checks the tools and the kit, installs pytest and matplotlib
make check    # builds everything, runs the tests and signoff run on each configuration
```

`.ci/run` runs these two commands on a fresh clone. A single bench at one
corner is run while designing with
`signoff sim signoff/maetrim.toml pattern --corner tt`. `make trim-skews`
runs the trim bench at sf and fs (sweeps/trim_skews.toml, about 95
CPU-minutes), and `make project-rows` runs the project rows that CI leaves
out: the lock searches, the monitor block at every corner, the wake
synchronizer and the sense samples at 0.90 V (sweeps/project_rows.toml, about
110 CPU-minutes; both figures from the EPYC host). Their results, failures too, go into the tables above.
Three longer targets also stay outside CI. `make lowest` measures both stretch rows
(sweeps/lowest.toml): the lowest-supply sweep of trim_near_lowest at every
corner (about 30 to 45 CPU-minutes a corner) and, beside it, the pattern at
0.90 V and 50 MHz at ss for low_supply. CI prints both rows as not measured.
Its run of 30cf306 took 44 minutes of wall time and 134 CPU-minutes, beside
other simulations on the same host, and ended with the failures given in the
results table.
`make crossings` runs each block's shortest bench at slow, cold and
0.90 V, at fast, hot and 0.90 V, and with the passives of the other side
(about 110 CPU-minutes; doc/crossings.rst), and `make trim-temperature` runs
the monitor-only trim search at every corner at -20, 27 and 85 C (about 140
CPU-minutes; doc/trim_temperature.rst). `make layout-png` renders
doc/core_layout.png from the drawn core. `make flow`
takes the trim controller through the stock OpenROAD flow alone (the flow
bench of CI does the same), `make flow-png` draws doc/controller_routed.png
from its GDS, and `make datasheet-plots` draws the access and gauge plots of
the datasheet from the folders of the last whole signoff run.

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the leaf cells, each device with the reason for its size |
| spice/ | hand-written subcircuits above the leaf cells: core and its columns, array, decoder, timing, column, power, monitor, top level; `pad.sp` holds the characterized PAD code |
| layout/ | the KLayout script that draws the core, and the one that renders its picture |
| rtl/ | the trim controller, and the real-number model of the macro (rtl/model) |
| flow/ | the controller's design configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks and command benches |
| scripts/ | stimulus generation and the measurements on bench output |
| tests/ | pytest tests of the measurement code, the model and the controller; the controller's self-checking bench and reset test; planted faults |
| signoff/ | the macro's configuration, the core's, the locked limits and the pending list |
| sweeps/ | the configurations of `make trim-skews`, `make project-rows`, `make lowest`, `make crossings` and `make trim-temperature` |
| doc/ | datasheet, design review, design failures, runs outside CI, crossings, trim temperature |

## Notes

- Simulation cost. On an 8-core 2.45 GHz EPYC host a 100 MHz cycle of the
  whole macro took about 28 CPU-seconds at reltol=1e-4 (KLU, gear, a 1 ns
  maximum step, only the measured nodes saved), against the 20 s budgeted in
  the MAETRIM architecture (Verification plan). On an 8-core 2.0 GHz Xeon
  host an iteration of the whole macro takes 56 ms alone and about 68 ms
  under CI's load. The accesses now run trapezoidal (reltol 3e-4 where bits
  are counted, 1e-4 in the access and energy benches), and gear carries the
  ramp and the power-up sleep at 3e-5 and the first wake and every later
  sleep, wake and monitor cycle at 1e-4. With a clock slower than 15 ns (the
  50 MHz stretch run) the reads and writes keep 1e-4 too. The pattern's
  final sleep runs without a step ceiling from its fifth cycle, with the
  bench clock source held low. A deck
  quits with an error where its transient stops short, since ngspice would
  otherwise start it again from time 0. See
  doc/failures.rst (simulation cost, CI over its time limit, CI over its CPU
  aim).
- The first access after SLEEP falls is accepted at the fourth rising edge of
  CLK, one more than the architecture first gave, because SLEEP can fall inside the
  first synchronizer flop's window. CE must be 0 from before SLEEP rises until
  then.
- The bitline split at sense enable is 310 to 390 mV on the nominal runs, above the 100 to 150 mV
  that the architecture aimed for: a minimum lv access device slews the bitline
  at 1.6 to 2.6 V/ns, and the trip, enable and word line take 100 to 150 ps
  after RBL crosses half the supply. The sense amplifier is sized for that
  split, which keeps the read energy at 2.5 pJ. Its input offset is found by
  bisection on floating bitlines, as a read uses them: both are precharged
  and released, one is pulled down by the test split, and SAE rises with
  about 20 fF on each line, so that the amplifier's kickback moves them. Over
  the 20 samples of the sense row the offset sigma is 24.7 mV (ss) to 41.4 mV
  (ff) at each corner's own supply and 23.0 to 32.9 mV at 0.90 V, which gives
  offset sigma over split of 0.072 to 0.105, and 0.086 to 0.121 at 0.90 V (CI
  run and `make project-rows` of 2c7139c). With the bitlines held at the supply through 2 kohm, as
  the deck first did, the offset read 1.32 to 1.53 times lower on each ff
  sample. See doc/failures.rst (Offset measured on held bitlines).
- The sleep current is read at the end of the pattern, over the last 10
  cycles of a sleep of 100 cycles with the clock stopped and A, D, WE and TRIM
  at 1 (0.9 to 1.0 us after SLEEP at 100 MHz). The current from VDD rises for
  about 600 ns after SLEEP at ff, while the inputs of the always-on output
  isolation stages come back from below VSS. VDDP and VDDA are judged in the
  shorter sleep before the wake, where VDDP has collapsed below 0.1 V and VDDA
  has settled within 20 mV of VRET. Every pin enters the powered-off
  periphery through a gate.
- PAD is characterized at ss for a 100 MHz clock and kept in spice/pad.sp with
  the guard count; every bench and script reads it from there.
