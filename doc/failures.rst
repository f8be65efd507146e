Design failures
===============

Each failure met while building MAETRIM, with its cause and the fix. Attempts
at a missed limit are numbered under that limit.

Simulation cost of a macro cycle
--------------------------------

The MAETRIM architecture (Verification plan) budgeted 20 CPU-seconds for a
100 MHz cycle of the whole macro. The first pattern deck at tt, with a
placeholder in place of the delay monitor, took 730 CPU-seconds at
reltol=1e-4, about 7.4 s a cycle, on another host. With the monitor in, on
an 8-core 2.45 GHz EPYC host, a profile of the
access deck at ss, -20 C (ngspice's rusage at stops every 5 ns) took about 800
Newton iterations a cycle at about 30 ms each: 28 CPU-seconds a cycle at
reltol=1e-4 and 12 at 1e-3. An idle cycle still takes about 140 time points,
some 55 after each clock edge, and an access about 250.

Time step too small at power-up
-------------------------------

The first decks stopped with "timestep too small" near 2 ns, while the supply
ramped through about 0.5 V, once at 24 ns during the wake in-rush, and at ss,
0.9 V, -20 C at 84 ns, where the reset is released. Changes of gmin, trtol,
itl4, maxord, the decoupling, the ramp and the maximum step only moved the
failure, and reltol=1e-4 cured the first cases at three times the cost but not
the last. Saving every node of the last case showed the cause: all 288 array
cells still sat near their metastable point (Q about 0.39 V, QB about 0.45 V),
because identical cells started together from 0 V drift apart only very
slowly when cold, and the solver stalled as they finally resolved at once. In
silicon their mismatch settles them at once. The stimulus now gives every
storage node pair of the array, the set-reset latches and the gauge latches a
seeded random 0.2 V start on one side, and the bench supplies gained 100 pF of
board decoupling behind their package resistance, with an ammeter at each
macro pin.

Bench drove the stimulus sources from the buffers
-------------------------------------------------

The kit's cells put their output first (sg13g2_buf_2 X A VDD VSS). The first
pattern deck wired them input first, so the buffers drove the PWL sources and
SLEEP never reached the macro. The bench now connects them output first.

Flop left reset holding a 1
---------------------------

The first mt_dff reset its master through a NOR, which left the master storing
1. Where the reset was released while CLK was high, Q went to 1 at once: the
wake synchronizer released the reset without a single clock edge, and the CE
register would have started an access nobody asked for. The master is now a
NAND on the inverted reset, so the master holds 0 under reset and Q stays 0
when it is released.

Read energy over the limit
--------------------------

The specification's limit is 3 pJ for a 16-bit read at tt, 1.2 V, 27 C.

1. 3.22 pJ (energy deck at tt, schematic, placeholder monitor). The bitlines
   swung almost to ground on every read. The cell drove them at about
   3 V/ns, and the word line was only reset through SAE, four stages after the
   replica bitline tripped. Fix: the word line enable is cut by the replica
   bitline itself, and the access device went from 0.3 to 0.2 um.
2. 3.16 pJ after that fix; a run with an ammeter on each block put 0.93 pJ in
   the timing block, mostly four 16-unit inverters. Fix: the clock, word line
   enable and precharge drivers went down to 4-unit inverters, which still
   meet their edges with margin.
3. 3.97 pJ once the sense amplifier gained two 40 fF MOS capacitors on its
   inner nodes, which it had been given for a 10 mV offset sigma at a 100 mV
   split. 2.99 pJ without them. The split at SAE is about 0.75 V at tt, so the
   capacitors were removed and the offset sigma (about 38 mV without them) is
   held against that larger split by the sense row. The access device went
   down to the minimum 0.15 um, which barely slowed the bitlines: a minimum
   lv access device in series with the pull-down still draws close to 90 uA.
4. 2.99 pJ, with 1.0 pJ in the sense amplifiers. Removing the inner reset
   devices of the StrongARM gave 2.87 pJ. Shrinking the precharge devices as
   well raised it to 3.08 pJ, so the precharge stayed as it was. A stronger
   word line kill (16-unit enable driver, 2 um driver pull-down) gave 3.03 pJ
   and was dropped too. The energy row is met at 2.87 pJ (signoff sim energy
   at tt), with little margin.
5. 2.93 pJ at tt before the read was retimed, with an ammeter on each block:
   timing 0.69, decoder 0.12, array 0.03, bitline restore 0.43, sense
   amplifiers 0.94, latches 0.16, output 0.30 and the rest (registers, power,
   monitor) 0.26 pJ.
6. 3.04 pJ once the read was retimed (low bitline near 0.55 V) and the
   missing loads were added: 20 fF on each Q took the output drivers from
   0.30 to 0.54 pJ. The restore fell from 0.43 to 0.17 pJ, but the sense
   amplifiers and the timing block were untouched. Fix: the StrongARM sized
   for the split it gets (input pair 1.5 um by 0.25 um, latch pairs of
   0.25 um2, 1 um tail, smaller reset and output devices), 0.6 um precharge
   devices, two 4-unit SAE inverters in place of one 16-unit, unit predecode
   drivers. The steps gave 2.61, 2.53 and 2.38 pJ (signoff sim energy at tt,
   schematic core with estimated wire).

Sense amplifier offset
----------------------

The set-reset latch loaded the two sense-amplifier outputs differently in
each of its states, which gave offsets of 25 mV and more that followed the
last decision. Each output now drives an inverter, so both latch nodes see the
same load. With the input common mode at the supply the input pair enters
triode before the latch takes over, so the latch pair's mismatch counts about
1.5 times at the input. The capacitors that cured this cost 1 pJ a read and
were removed (see Read energy).

Offset measured on held bitlines
--------------------------------

The sense bench first found the offset with both amplifier inputs held at
the supply through 2 kohm and 60 fF. In a read the bitlines float: they are
precharged, released, one of them falls, and SAE rises while both float on
about 20 fF. The StrongARM's kickback then pulls both lines down during the
decision, from 1.35 to 1.16 V at ff, 1.32 V and from 0.92 to 0.82 V at tt,
0.90 V. The held lines never saw that, and read the offset low. On the 20 ff samples of
the sense row the floating lines read each offset 1.32 to 1.53 times the held
figure.

The offset deck (benches/sense_offset.sp) now runs the read's sequence. The
lines are precharged by mt_precharge, released by PREB with a 130 ps edge
(they overshoot the supply by about 30 mV, as in the split deck), the line
that dv selects is pulled to dv below the other through a 250 ohm switch,
and the switch opens 30 ps before the SAE edge starts. Each line carries the
17.5 fF of extracted wire, 2.2 fF for the access devices of the 16 cells, the
precharge and an idle write driver. The 2.2 fF comes from an AC run of
mt_column with its word lines low and alternate data, which gave 2.1, 2.2
and 2.3 fF at ff, tt and ss. On five ff samples the lumped cells gave the
offsets of the full mt_column within 0.08 mV (0.29 mV on the fifth) for a
third of the CPU time (9 against 27 CPU-seconds a search). The amplifier comes
first in the deck, so that each seed still draws the same amplifier, and
the bisection keeps its 150 mV range and 13 steps. The read at 2.5 ns still
holds: on five samples each at tt, ss and ff and at tt and ff at 0.90 V,
every offset matched the search read at 4 ns only.

One tt sample at 0.90 V (seed 19) stayed undecided to 4 ns at 14.94 mV,
between calls at 14.65 mV (low) and 15.23 mV (high), and the run stopped.
Run on to 12 ns, its inner nodes sat together at 0.37 V from 0.7 to 3.5 ns,
where the latch's NMOS pair barely conducts at 0.90 V, and the call came
at about 5 ns. An input left undecided at 4 ns now ends the search as the
offset, provided the search already has calls both ways and they lie within
1 mV of each other (scripts/sense_measure.py). Anywhere else it still stops
the run.

.. list-table:: Offset sigma and offset sigma over split, 20 samples, held and floating bitlines
   :header-rows: 1

   * - Corner, supply
     - Held, mV
     - Floating, mV
     - Held, ratio
     - Floating, ratio
   * - tt, 1.20 V
     - 24.8
     - 31.9
     - 0.082
     - 0.102
   * - ff, 1.32 V
     - 30.6
     - 41.4
     - 0.091
     - 0.121
   * - tt, 0.90 V
     -
     - 26.1
     - 0.096
     - 0.115
   * - ff, 0.90 V
     -
     - 33.0
     - 0.116
     - 0.145

The floating figures come from ``signoff sim signoff/maetrim.toml sense
--corner tt`` and ``--corner ff``, which run each corner's own supply and
0.90 V, on the tree after fef7f45 with this deck. The tt figures at 0.90 V
come from ``--corner tt --at vdd=0.9`` with the end on an undecided input,
which changed only seed 19. ``--corner ff --at vdd=0.9`` repeated the ff
figures at 0.90 V exactly. The held figures are those of the CI run of
34f3af7 and of the datasheet's runs at 0.90 V. A floating sample took 27 to
32 CPU-seconds, of which the offset search took about 9 at the corner's own
supply (6.5 held) and 9 to 13 at 0.90 V. The tt and ff runs of both rows took
20.4 and 18.9 CPU-minutes. ss, sf and fs have not been rerun.

Output driver leakage
---------------------

The first mt_qiso (a NAND and an inverter) leaked 11.7 nA at ff, 85 C, mostly
through its off output PMOS, which with 32 drivers is over the always-on share
of the sleep budget. It is now a NOR stage with stacked pull-ups that are both
off in sleep, 7.0 nA.

Delay monitor
-------------

The first block bench measured from time zero and caught edges of the padding
line settling after the ``uic`` start, which gave negative delays; it now
measures the third launch. The synthesizer's word line first stayed high for
the whole measurement cycle, so its 16 load cells drew read current (330 uA at
ss, 1.02 V); the replica bitline now cuts it, as in the macro (65 uA). At ff
the step over span was only 1.03 to 1.08 with gauge stages of 0.4/0.8 um;
stages of 1/2 um behind a buffer raised it to 1.21 to 1.27. The gauge showed
thermometer bubbles in mid-range, because weak PMOS taps and a latch clock that
closed a stage before it opened let even bits sample early; the taps went
back to 2:1, the storage node carries only the keeper, and OPEN now falls a
stage before SHUT rises. A sweep of arrival time in 25 ps steps at ss, tt and
ff then showed no bubble.

Trim search
-----------

An XSPICE analog-to-digital bridge with its low threshold under its high one
passed a slow clock edge through X for 8 ps, which the controller took as two
rising edges, so it judged after two cycles; the bridges now use one 0.45 V
threshold. TRIM gates the monitor's clock, so TRIM rising during a rising edge
of CLK glitched that clock and raced the release of the monitor's clear;
TRIM now moves only on falling edges and drops a cycle before each new
supply request. With the decks' first options the search stopped on
"timestep too small"; it runs with gear, reltol=1e-4 and a 100 ps step limit,
because looser settings moved the gauge edge by 1.5 to 4%. Once TRIM moved to
the falling edge the measurement read the judged capture a cycle late, and the
polarity of the launched edge at the gauge entry changed between monitor
versions; the measurement now takes the falling edge before the controller's
deciding edge, reads the polarity from a capture that counted stages, and
ignores the reset edge.

Monitor step over span at ff
----------------------------

The project's own row asks that one 50 mV step near the lock moves the
synthesized edge by at least 1.2 times the 16-stage span, at every corner.

1. 1.03 to 1.08 at ff in the monitor block bench, with gauge stages of
   0.4/0.8 um. Fix: stages of 1/2 um behind a buffer, which gave 1.21 to 1.27
   in the block bench.
2. 1.08 at ff in the trim bench (signoff run of the whole configuration),
   which takes the step between codes 7 and 8 (0.97 and 0.92 V) because ff ends
   at the 0.90 V floor with no lock near, and divides by the larger of the two
   spans. The row stays in signoff/pending.

The third attempt is not made yet. The padding carries most of the shift:
``signoff sim signoff/maetrim.toml monitor_block --corner ff --at vdd=V`` at
0.97 and 0.92 V on addbab5, with spice/pad.sp set by hand, gave a shift of
0.772 ns over a span of 0.647 ns (1.19) with PAD 8 and 0.833 ns (1.29) with
PAD 9, against 0.700 ns (1.08) with PAD 7. PAD 8 is also the code chosen for
a trim at 27 C (doc/trim_temperature.rst).

Latches without a reset at wake
-------------------------------

The trim bench's pattern run at tt, at the trimmed 0.90 V, stopped with
"timestep too small" at 32 ns, after VDDP had powered up from 0 V and before
the reset was released. The same happened to the ss pattern at 0.90 V and
50 MHz (the stretch row) during its monitor measurement. The seeded power-up
state covers the start of a run only. At every wake the periphery powers up
from 0 V again: SAE was not held under reset, so the sense amplifiers fired on
equal bitlines while VDDP rose, and the set-reset latches behind them came up
together near their metastable point, as the array did. Fix: the replica trip
inverter became a NOR with the reset (its series pull-up matches the inverter
it replaces, in the macro and in the synthesizer), so SAE stays low and the
sense amplifiers stay precharged until the reset is released, and the column
latch gained a clear input on its reset side, driven from the wake reset, so
that Q reads 0 after every wake until the first read. The seeded start of the
column latches was dropped. The gauge latches keep their seeded start and get
no reset, because a reset would start both trim searches in the same state.
In the clean-clone CI run of 219bf23 the tt trim run at 0.90 V passed, but the
ss pattern at 0.90 V and 50 MHz (stretch) still stopped with "timestep too
small" at 1.99 us, in its monitor cycles. After later changes it stopped at
463.5 ns, in the reads, and with reltol 1e-4 in the reads and writes of the
50 MHz run it passes (CI over its CPU aim, item 7).

CI over its time limit
----------------------

The project's CI did not finish within its 7200 s: after set-up, the build and
the tests, the whole signoff run was cut off. On the 8-core EPYC host a
trim search cost 20 CPU-minutes, a pattern run about 60 and a macro cycle at
reltol=1e-4 about 28 CPU-seconds (see Simulation cost), so the whole run came
to well over 1,500 CPU-minutes. Cuts, none of which changes the design or a
figure's definition:

1. The trim bench checks the trimmed supply with checkerboard and inverse
   after the wake from power-up (the function sequence), 70 cycles in place of
   the pattern's 104; retention, sleep current and GAUGE at the pins stay in
   the pattern bench. The lowest bench runs one search and the checkerboard
   alone (38 cycles), first 100 mV below the trimmed supply and 50 mV below
   only where that fails, since a pass bounds the lowest passing supply.
2. The searches keep ngspice's trtol of 7 (``set xtrtol=7``) where the XSPICE
   devices would cut it to 1: 9.5 in place of 15.6 CPU-minutes for the ss
   search, with the same codes and counts and gauge edges within 2%. The
   tester acknowledges 15 ns after each request, not 40.
3. The reads and writes of the pattern, function and checkerboard runs use
   reltol=3e-4; the supply ramp, each sleep and wake and the monitor's cycles
   keep 1e-4. At ff and 0.85 V, 3e-4 took 71 CPU-seconds for 40 ns of writes
   where 1e-4 took 109.

Tried and dropped:

- reltol=1e-3 for the reads and writes. It took 2.3 times less CPU in the
  accesses at ss, but at ff and 0.85 V it stopped with "timestep too small" at
  65.7 ns (node vddboard, also with the board's resistor and capacitor made
  negligible and with itl4=40), and at tt and 0.90 V at 75.9 ns. A first
  version also loosened the monitor's cycles, and the tt pattern stopped at
  989 ns as TRIM rose. reltol=3e-3, trtol=20 and vntol=1e-4 gave nothing.
- reltol=1e-3 in the search stopped at 176 ns; a 1 ns step limit in place of
  100 ps saved 6%.
- A sense offset step limit of 10 ps in place of 2 ps moved the offset by
  1.4 mV of 22.

CI over its CPU aim
-------------------

The whole signoff run took 699 CPU-minutes in the clean-clone CI run of
219bf23, against an aim of 240 and a ceiling of 400, before the extracted
core adds its wire capacitance to every macro cycle. Each lever below was
kept only where every figure stayed within 1% of the run before it at tt,
ss and ff. The runs were taken on the 8-core EPYC host with four jobs of
other work beside them (load 6 to 10), so their CPU times read high.

1. Trapezoidal integration from the first accepted edge to the last access,
   gear again for every sleep, wake and monitor cycle. On the access deck the
   access moved from 2.3981 to 2.3879 ns at ss and from 1.0814 to 1.0791 ns
   at ff, and the run took 365 in place of 441 CPU-seconds at ff, although
   only half of its 12 cycles are accesses. The pattern deck with reltol
   3e-4 in its accesses gave 0 errors at tt, ss and ff with the sleep current
   (1.1306 uA at ff), wake (39.62 ns at ss), VDDP (0.63 mV) and VDDA
   (1.07 mV) figures of the run of 219bf23, in 2,070 to 2,100 CPU-seconds,
   against about 46 CPU-minutes there.
2. The lowest bench, which only the stretch row trim_near_lowest reads, left
   the CI run for ``make lowest`` (configuration sweeps/lowest.toml). That
   was about 150 to 200 CPU-minutes of the run of 219bf23.

Tried and dropped:

- Trapezoidal integration at reltol 1e-3 in the accesses stopped with
  "timestep too small" at node vddboard, at 221 ns at tt and 61.9 ns at ss,
  as gear at 1e-3 had.
- Trapezoidal integration in the trim search took 8.97 in place of
  11.28 CPU-minutes at ss with the same codes and counts, but moved
  step_over_span from 1.611 to 1.643 (2.0%). The search's cost is its length:
  at ss it took 25,072 time points over 116 cycles, about 140 in each cycle
  with TRIM low (set by the 100 ps step limit and the two clock edges) and
  290 to 430 in each measuring cycle, and one supply step takes about 12
  cycles of the controller's handshake and two captures.
- The monitor block bench at a 50 ps step limit with trapezoidal integration
  at reltol 1e-4 took 190 to 200 in place of about 410 CPU-seconds, but moved
  the step at ff from 0.2067 to 0.1956 ns (5%); a 20 ps limit at tt still
  moved step_per_span by 1.1%. The bench keeps its 10 ps step.

The clean-clone CI run of ac5adef, with the extracted core and the ramp at
reltol 3e-5, took 7,102 s of wall time, close to CI's 120 minutes, before the
model, controller and flow benches were added. A second round of levers,
with the same rule:

3. The pattern sequence reads the inverse back only after the sleep, so the
   read-back is the retention test too, and the sequence fell from 103 to 86
   cycles (87 with the idle cycle below). pattern.errors now counts every
   read, those after the sleep included. At sf and ss the bench gave 0 errors and the sleep, wake and
   VDDP figures of the run before (0.061 uA and 39.34 ns at sf, 40.01 ns at
   ss) in about 30 CPU-minutes a run on a loaded host, against 37.
4. The ramp keeps reltol 3e-5 only up to the end of the power-up sleep, where
   the sf stops were, and the first wake runs at 1e-4 as it did before. On the
   access deck that took about 5,700 in place of 7,900 iterations over the
   first six cycles, and the access stayed at 2.1767 ns at sf and 2.7946 ns
   at ss. The sf and ss decks at 0.90 and 1.02 V passed the wake too.
5. The monitor block bench lost its second monitor one supply step lower,
   whose only use was a step figure that the trim bench takes near the lock.
   Its figures at tt are unchanged to five digits, in 177 in place of about
   390 CPU-seconds. A 100 ps step limit in place of 10 ps moved the
   synthesized edge by 6%, and gear at reltol 1e-4 with that limit by 2%, so
   the 10 ps step stays.

   In the clean-clone CI run of 34f3af7 the fs pattern run then stopped with
   "timestep too small" at node vddboard at 819.3 ns. The shorter sequence had
   lost the idle cycle between the last read and the monitor's cycles, so
   TRIM rose, and the monitor's first edges ran, under the trapezoidal solver
   of the reads. tt, ss, ff and sf passed. The idle cycle is back (87
   cycles), so gear takes over before TRIM rises, as in every run before,
   and a test of the stimulus now checks that TRIM rises only under gear.

Tried and dropped in that round:

- A 400 ps or 1 ns step limit in the trim search, in place of 100 ps, took
  7% less CPU at ss. With the limit given as the fourth argument of ``tran``
  beside a 100 ps print step, the run ended at 426 ns, before the search was
  done, so the search keeps its 100 ps limit.
- A 50 ps step limit on the sense bench's split deck halved its time but
  moved the split by 1.5%. A 100 ps limit moved it by 24%.
- Looser absolute tolerances (abstol 1e-10, vntol 1e-5) in the accesses saved
  2% of the iterations.

A third round followed the clean-clone CI run of 34f3af7 (657 CPU-minutes).
There the stretch run at ss, 0.90 V and 50 MHz took its whole 45-minute bound
and measured nothing, and a look at its log showed why:

6. After "timestep too small" ngspice's ``resume`` starts the transient again
   from time 0, so a run that stops early repeats itself until its bound. The
   stimulus now has the deck compare the last time point with each solver
   switch, and with the end of the run, and quit with an error where it falls
   short. A forced stop in a small deck ended at once with exit code 1, and
   the access deck at tt ran through unchanged.
7. The stretch run itself stopped at 463.5 ns, in the reads, with the loose
   trapezoidal solver (reltol 3e-4) and singular-matrix warnings at cell
   nodes. Gear at 3e-4 got past that point and stopped at 1.637 us, at node
   vddboard. Trapezoidal at 1e-4 ran through in 37 CPU-minutes and gave
   0 errors, 0 retention errors, 16 stages of GAUGE and a 79.5 ns wake. The
   reads and writes of runs with a clock slower than 15 ns now keep 1e-4.
   The 10 ns runs are unchanged.

Tried and dropped in that round:

- The 1 ns step limit in the trim search again. At tt it took 484 in place of
  537 CPU-seconds with the same code and gauge edges within 0.05%, but at ss
  it stopped with "timestep too small" at 426 ns. That is the early end
  recorded above, which was an abort and not a clean end.
- itl4 at 5 and at 30 on the access deck gave the same iteration and time
  point counts as the default. The rejected time points there (about 28%)
  are rejected on truncation error, not on Newton iterations.

In the same run a sense sample took about 14 s in its offset deck and 30 s
in its split deck, about 60 CPU-minutes for the 100 samples of sense_margin.
The sense bench's levers were each compared with a run of the bench before
it on the same tree and the same five samples at tt, ss and ff:

8. The offset search no longer runs the two ends of its 150 mV range first.
   It takes the amplifier to call high above its offset and runs an end only
   when the search closes on it, where a call the wrong way stops the run.
   That is 13 transients in place of 15, through the same midpoints.
9. Each offset transient first runs to 2.5 ns, and a call that has not
   resolved there runs again to 4 ns. A transient to 2.6 ns took 0.55
   CPU-seconds against 0.81 to 4.1 ns. An input 0.002 mV from the offset
   resolved by 2.0 ns at tt, 1.2 V and by 2.5 ns at ss, 1.08 V. Two of the
   195 calls reran, and two or three a sample at 0.90 V.
10. The split deck halts with ``stop when`` once SAE of the read is high.
    At sf, 0.90 V the transient took 16.8 in place of 18.6 CPU-seconds with
    the same split (219.595 mV).

Every offset_mv, split_mv and offset_per_split of the 15 samples matched
the run before to six digits, in 368 in place of 446 CPU-seconds. The rest
of a split sample is the deck itself: at tt the supply ramp and reset took
5.0 CPU-seconds, the write cycle 3.7, the precharge after it 4.7, and
reading the netlist 2.3.

Tried and dropped on the sense bench:

- Row 0 set to 1 by ``.ic`` and read at the first edge, in place of a write
  and then a read. The transient took 8.0 in place of 17.7 CPU-seconds at
  ff, but the split fell by 0.03 to 0.65% at tt and ss and by 1.1 to 3.0%
  at ff. The read is then the first access after reset, so WE's register
  holds 0 instead of falling at the read's edge, and SAE came about 4 ps
  earlier at ff.
- The same start with an idle cycle ahead of the read (CE at 0, WE at 1),
  so that WE's register falls at the read's edge as after a write. The
  transient took 14.5 in place of 17.7 CPU-seconds at ff, and the split
  came within 0.96% and 0.19% on two ff samples. Dropped as too close to the
  bound for a fifth of the deck's time.

The clean-clone CI run of 3e5b2e1 took 632 CPU-minutes and 93 minutes of
wall time, with two additions: the lock bench (one search of 6 to 7
CPU-minutes at each corner) and the offset deck on floating bitlines (about
a third more CPU a search). The 50 MHz stretch run at ss stopped with
"timestep too small" at 1.714 us and gave no figure. The ceiling of 400 CPU-minutes would take fewer whole-macro
runs than the locked rows ask for, and is listed in signoff/pending
(cpu_aim).

A fourth round looked at the accesses of the whole-macro runs, with the same
rule, on the access deck and on a short deck of 4 writes and 4 reads of the
function sequence at 0.90 V (tt, ff) and 1.02 V (ss):

11. The transient of the function, checkerboard, access and energy runs
    stops at the rising edge of the idle cycle after the last access. That
    cycle only sets the levels that the inputs move to half a period ahead of
    it, and no figure reads past the edge. The access deck gave the same
    figures to six digits at tt, ss and ff in 11,273 in place of 12,071
    iterations at tt, and the energy deck at tt the same read_pj (2.43689)
    and breakdown in 16,575 in place of 17,375. The pattern run keeps its
    last cycle, which follows the monitor's.

Tried and dropped in that round:

- reltol 1e-3 in the short deck stopped with "timestep too small" at node
  vddboard at tt: at 91.2 ns with ``xmu=0.4``, and at 86.1 ns both without
  the board's 100 pF and with Sparse in place of KLU. The step had fallen to
  1.25e-21 s, where vddboard only carries the whole macro's current, so the
  node named is not the cause.
- ``xmu=0.4`` (damped trapezoidal) at reltol 1e-4 saved 2% of the access
  iterations and moved split_at_sae from 322.9 to 302.6 mV (6%). Below 0.5
  the rule is first order, which the truncation estimate does not see.
- The board without its 100 pF (0.5 ohm alone) held every access figure
  within 0.1% but took as many iterations.
- chgtol 1e-13 in the accesses halved their iterations and moved access_ns
  from 1.7545 to 1.9184 ns.
- reltol 5e-4 in the reads and writes of the short deck ran through at tt,
  ff and ss with 0 errors and 13 to 18% fewer iterations, but moved
  clock-to-Q by 1 to 6% against 3e-4.

A fifth round took the start of every whole-macro run, with the same rule.
ngspice's rusage every 2 ns on the access deck at tt (before item 11) showed
the ramp, the power-up sleep and the first wake at 5,710 of the run's 12,071
Newton iterations. The ramp took about 500 of them. Each clock edge took
about 300 in the power-up sleep at reltol 3e-5 and 350 to 470 in the idle
cycles of the first wake, whether rising or falling, and the in-rush from
SLEEP falling to the first wake edge about 1,900.

12. The bench clock is stopped through the power-up sleep and starts again
    for the first edge after SLEEP falls, as it does after the pattern's
    sleep window. The flops are held in reset until SLEEP falls, so the
    macro misses no edge it needs. Up to the first access the access deck
    took 5,072 in place of 5,710 iterations at tt, 5,059 in place of 5,601
    at ss and 4,697 in place of 5,316 at ff, and from there on the same
    count as before. Every access figure moved by under 0.03% (access time
    1.75445, 2.8138 and 1.25233 ns, unchanged). At sf the deck cut after
    the first wake took 5,241 in place of 5,793 iterations and released the
    reset at the same 40.852 ns, and at sf, 0.90 V at the same 41.463 ns in
    5,061 in place of 5,645. The cut deck also ran through at fs. The energy
    deck at tt gave the same eleven figures to six digits (2.43689 pJ a
    read) in 479 fewer iterations. The pattern deck at ss gave 0 errors,
    0 retention errors, 0.035 uA, a 40.05 ns wake and 16 stages at the
    GAUGE pins, in 62,849 iterations.

Tried and dropped in that round:

- reltol 1e-4 for the ramp and power-up sleep, on the access deck cut after
  the first wake at sf. It stopped with "timestep too small" at 18.454 ns
  (node vddboard), as recorded above, also with the clock stopped
  (18.659 ns) and with the board capacitor removed (18.454 ns again). With
  1 nF in place of 100 pF it ran through, but the stop does not come from
  the board. Saving every node showed ten of the sixteen dummy column
  cells, those started with the charge on Q, still unsettled through the
  power-up sleep (Q about 0.41 V and QB about 0.20 V at 15 ns, with VDDA at
  0.56 V), and settling together at 18.45 ns. The cells started with the
  charge on QB had settled by 15 ns. With a 0.5 V start charge on the dummy
  column in place of 0.2 V the same deck ran through. One run does not
  prove a cure, since the stop sits on the time grid, so the ramp keeps
  3e-5.
- A profile with a stop every 2 ns. It ran the sf deck at 1e-4 through,
  only because the stops moved the time grid, so such profiles can cost a
  deck but cannot clear it of a stall.
- Trapezoidal integration from 42 ns, after the reset release, to the first
  access at tt: 4,750 in place of 5,072 iterations up to the first access.
- Gear at reltol 3e-4 for the first wake, with item 12 in place. Up to
  the first access the access deck took 3,519 in place of 5,072
  iterations at tt, 3,888 in place of 5,059 at ss and 3,451 in place of
  4,697 at ff, and every access figure at ss and ff stayed within 0.08%.
  At sf it stopped with "timestep too small" at 28.40 ns (node vddboard),
  in the in-rush.

A sixth round took runs out of CI where no binding or project row loses a
corner, so that CI stays well inside its 120 minutes. A cost count of
87407da from the configuration had found 227 runs a CI, with the faults
rerun at five corners and ss at -20 C run twice.

13. The 50 MHz pattern at 0.90 V (low_supply, stretch) runs beside the
    lowest sweep in ``make lowest`` (sweeps/lowest.toml, bench stretch), and
    CI prints both stretch rows as not measured. That run took about 40
    CPU-minutes, started last among the benches, and gave no figure in the
    CI runs of 34f3af7 and 3e5b2e1.
14. fault_circuit and fault_circuit_model now fail the project rows
    monitor_gauge_bubbles_ss and monitor_gauge_full_ss, copies of the
    monitor rows at ss alone, so each fault reruns one monitor run in place
    of five. The rows they copy keep their five corners, and ss is where the
    long foot device is caught: by hand the planted copy read 0 stages at ss
    and 16 at ff. About 20 CPU-minutes.
15. The access project rows (bitline_split, write_wen_lead,
    write_wen_release) run at ss on the two points of the locked access row,
    -20 and 85 C, as rows of their own, so that ss at -20 C is one run in
    place of two, which signoff kept apart because one names its
    temperature and the other takes the corner's. ss at 85 C gains the
    three project rows at no cost.
16. The core's signoff run goes beside the macro's, which takes far longer,
    in place of before it.

Tried and dropped in that round:

- The trim search's quiet stretch around the tester's acknowledge with the
  step ceiling lifted (``set nostepsizelimit`` at a stop on the
  acknowledge, back to 100 ps 1.5 periods after it falls). The measuring
  cycles take 64% of a search's iterations and this stretch about 11%. At
  tt and ss the search ended on the same codes with step_over_span within
  0.64% and about 5% fewer iterations, but at ff it stopped with "timestep
  too small" at 875 ns. With the ceiling lifted ngspice also raises its
  smallest step, and the stop came on a step that passes under the 100 ps
  ceiling. An ``option`` between a stop and ``resume`` does reach the run:
  a small RC and diode deck with a 5 ns ceiling took 811 in place of 1,105
  iterations after ``option reltol=1e-2`` and 1,029 after ``option
  method=trap``. Under the search's 100 ps ceiling the quiet stretches are
  set by the ceiling, so reltol and the method change nothing there.

The clean-clone CI run of 953c6bb, with items 11 to 16 in, took 83 minutes
(1:22:56) of wall time and 620 CPU-minutes, against 93 minutes and 632 for
3e5b2e1, with every figure of the run before within 1% and the faults done
in 155 s in place of 416. The 75 minutes are not met. The spec check took 80
minutes, and the folders' times show why. signoff starts the runs in the
order of the rows, locked rows first: the five pattern runs (35 minutes
each), the two access runs and the 100 samples of sense_margin fill the
eight workers, so the trim bench started at 21 minutes at tt, ss and ff and
at 36 minutes at sf and fs, and took 34 to 38 minutes a run (two searches
side by side, then the function run). The lock bench's rows come last among
the project rows, so its five searches waited until 72 minutes and ended at
80, with most cores idle. The CPU fell by only 12 CPU-minutes, less than
the stretch run alone had taken, and the cause was not looked into.
A replay of the run's own durations through eight workers in the order of
the rows gives 80.1 minutes, and 77.6 with the lock bench first among the
project rows. The runs add up to 616 minutes, 77 on eight cores, so the
order gains little, and the next cuts have to come from the runs
themselves: the search's measuring cycles (64% of a search's iterations),
the pattern runs and the trim bench's function runs.

A seventh round went after the runs themselves, with the same rule. A profile
of the pattern run at tt (ngspice's rusage at each solver switch) gave 61,528
Newton iterations: the ramp and power-up sleep 833, the first wake 4,234, the
48 accesses 28,608 (596 a cycle), the sleep window and second wake 7,104 over
12 cycles, the 16 retention reads 10,130 and the monitor's six cycles 10,619.
The access deck at tt spent 39% of its 10,643 iterations in the first wake.

17. The sense bench's split deck runs the write cycle with no step ceiling
    (``set nostepsizelimit`` at a stop), from the end of the supply ramp at
    2 ns to half a nanosecond before the read's clock edge, and the read keeps
    its 20 ps ceiling. On tt sample 1 the deck took 8.3 in place of 16.8
    CPU-seconds with the split at 316.30 in place of 316.31 mV. Over the 20
    samples of each corner sense_margin moved by at most 0.01% (0.1210179
    against 0.1210069 at ff) and sense_margin_trimmed by at most 0.003%,
    and single splits by at most 0.21% (ff, 0.90 V). A sample took about 25 in
    place of 35 CPU-seconds.
18. The project rows bitline_split, write_wen_lead and write_wen_release at
    tt, ff, sf and fs read the model bench's whole-macro run, whose two
    writes and first read pair come at the corner's own supply before its
    supply steps, where the access bench ran the same writes and reads again.
    At tt the split came out at 322.88 against 322.82 mV, the WEN lead at
    371.76 ps in both and the release at 98.47 against 98.06 ps (0.4%); at ff
    all three agreed to five digits. That is four access runs fewer, about 20
    CPU-minutes. At ss the rows keep the access bench's two runs, which the
    locked access row needs anyway.
19. The model bench's macro run stops the bench clock through the power-up
    sleep, as the other whole-macro decks do (item 12). Every printed figure
    at tt, ss and ff was unchanged, and the macro run took 7.17 in place of
    7.41 CPU-minutes at ss and 6.72 in place of 6.93 at ff.
20. The pattern run stops at the rising edge of the idle cycle after the
    monitor's last cycle, as the other runs stop after their last access
    (item 11): the GAUGE pins are read in the monitor's last cycle, before
    that edge, and nothing after it is read.
21. The trim bench starts its checkerboard at the 0.90 V floor beside the two
    searches at tt, ff, sf and fs, where the searches have ended at the
    floor, and runs it again at the searches' supply if they end anywhere
    else. The figure always comes from a run at the trimmed supply. At ss,
    which trims to 1.02 V, the bench runs as before. This costs no CPU where
    the guess holds, and takes the searches (about 16 minutes side by side)
    off the longest chain of the run, the pattern run and then the trim bench
    at sf and fs, which started 36 minutes in.
22. Among the project rows the lock bench's come first, then the monitor,
    the wake and the sense samples at 0.90 V, longest runs first.

Tried and dropped in that round:

- The split deck with no ceiling from time 0. tt sample 2 stopped with
  "timestep too small" at 0.48 ns, in the supply ramp (node xclock.net1),
  where the lifted ceiling also lifts ngspice's smallest step to 1e-11 of
  it. The ramp keeps the ceiling (item 17).
- A 5 ps in place of 2 ps step in the offset calls moved single offsets by up
  to 0.44 mV (1.6%) at ff.
- Offset calls stopped once an output fell below a tenth of the supply, then
  resumed until one came back above nine tenths, and read 0.3 ns later. Both
  outputs fall together before the call, so the first stop is no call, and 4
  of 20 tt samples at 0.90 V failed: two with "Too many iterations without
  convergence" after a resume, two after a run paused at its last point,
  which left the next run of the session unable to start.
- Offset calls stopped, before their sample time, where a behavioural flag
  showed the outputs half a supply apart with the latch agreeing. One tt
  sample gave the same offset in 5.6 in place of 10.2 CPU-seconds, and the
  sweep of all corners ran through, but fs sample 9 moved from -32.21 to
  -25.03 mV and sf sample 9 by 1.9 mV: near the offset the outputs and the
  latch can show a call that the amplifier then reverses, so a call is read
  where the amplifier has had its time. sense_margin moved by 0.73% at fs.
- Trapezoidal integration at reltol 1e-4 for the first wake's idle cycles
  after the in-rush (from 29 ns). The access deck at tt took 9,956 in place
  of 10,643 iterations with every access figure within 0.4%, about 8
  CPU-minutes over all the wakes of a CI run, but it puts the reset release
  under the trapezoidal rule, untried at sf, where the first wake has stopped
  before.

The clean-clone CI run of a3058ed, with items 17 to 22 in, took 73 minutes
(1:12:43) of wall time and 562 CPU-minutes, against 83 and 620 for 953c6bb,
with every figure of that run within 0.4% and the faults done in 154 s. The
75 minutes are met, by 2 minutes. The spec check took 70 minutes: the 100
samples of sense_margin were done by 17 minutes in place of 22, the trim
bench's runs at sf and fs started at 37 minutes, when the pattern runs
ended, and ended by 64, and the lock searches ran from 50 to 66 minutes.
Each new row of a later issue has to find its own room, since the run is
still bound by its CPU: 562 CPU-minutes are 70 minutes on eight cores.

An eighth round followed the clean-clone CI run of 9657763 on an 8-core 2.0
GHz Xeon host, which CI's 120 minutes cut off (README). On that host a
profile of the pattern deck at tt, alone on the machine, to the first access
(60 ns, 5,143 Newton iterations) took 288 CPU-seconds, 56 ms an iteration,
of which 50 ms went into loading the matrix: the macro has 4,549 PSP
transistors, and perf put 48% of the run in the PSP model's evaluation and
14% more in its pow, log and exp. Under CI's load an iteration took about 68
ms (46 minutes for the 40,800 or so iterations that the EPYC profile of the
seventh round counts up to 660 ns). With 2 MB pages for ngspice's heap
(glibc.malloc.hugetlb=1) the same profile took 263 in place of 262 seconds
of analysis. The cost of a run is its Newton iterations. With its stopped
runs taken to their end at the same pace, the run of 9657763 comes to about
990 CPU-minutes, more than eight cores give in 120 minutes.

23. The trim bench's checkerboard starts beside the searches at the supply
    on which they are characterized to end, now at ss (1.02 V) too. In the
    run of 9657763 the ss bench waited 30 minutes for its searches and then
    ran its checkerboard for 43, the longest chain of the run.
24. The sense offset search takes ten halvings of its 300 mV range in place
    of thirteen, 0.29 mV in place of 0.04 mV. Replayed on the calls of the
    180 samples of the run of 9657763, each corner's sigma of offset over
    split moved by at most 0.11%, and the three calls dropped, those nearest
    the offset, took 29% of the offset deck's simulated time.
25. The pattern bench's bound is 80 minutes, the model bench's 40 and the
    energy bench's 45, so that a slower host does not stop them.

The clean-clone CI run of d2a1385 with items 23 to 25 in, on the same host,
took 141 minutes (2:20:48) of wall time and 1,076 CPU-minutes and ended in
SIGNOFF OPEN. The sense and read margins came within 0.11% of the run of
9657763, and access, read energy, the model's error, trim_step_over_span
and the pattern's figures were those of the datasheet. No run hit
its bound: the pattern runs took 73 to 76 minutes. The 120 minutes of
CI and the 75 it must stay within are not met on that host.

Tried and dropped in that round, each on the function sequence at the
trimmed supply (the trim bench's checkerboard) from the run of 9657763,
unless said otherwise:

- Trapezoidal accesses at 3e-4 with trtol 14 in place of 7 took 11,967 in
  place of 13,867 iterations over 24 accesses at tt (14% fewer), and 14 in
  the first wake 3,872 in place of 4,828 (20%). trtol 25 stopped with
  "timestep too small" at node vddboard at 71.2 ns.
- Trapezoidal accesses at 1e-3 stopped at 66.1 ns at tt, also with gmin
  1e-10 and with 1 aF on every node (``cshunt``), and at 71.2 ns with
  abstol 1e-9 and at 86.1 ns with 1e12 ohm from every node to ground
  (``rshunt``). Trapezoidal at 5e-4 with trtol 14 stopped at 66.1 ns too.
- Gear accesses at 5e-4 stopped at ss (1.02 V) at 90.0 ns, on a clock edge,
  also with ``rshunt``. With ``cshunt`` at 1e-18 F the same deck stopped at
  29.05 ns, in the first wake, under gear at 1e-4, and it stopped there also
  with gmin 1e-10 and with itl4 50. Gear at 1e-3 stopped at sf (0.90 V) at
  141.3 ns; with ``cshunt`` it passed that point (the run was stopped by
  hand at 168 ns). The stops move with any change of the run, as the
  power-up stop did (Power-up at sf after the retime), and none of the
  options above cures them: each stop is a Newton iteration that fails at
  every step down to 1.25e-21 s.
- Gear accesses at 1e-3 through the whole function sequence took 38,001
  iterations at tt, against about 41,800 for trapezoidal at 3e-4 (4,828 to
  the first access and 578 an access on the same deck cut at 30 cycles),
  only 9% fewer, and stopped at sf (141.3 ns) and fs (262.4 ns). A second
  run with trapezoidal at 3e-4 where the first stops would have cost more at
  those corners than it saved at the others. The pattern deck with gear at
  1e-3 was started at every corner and stopped by hand once the function
  runs showed this.
- The trim search with trtol 14 (``set xtrtol=14``) at tt ended on the same
  code in 1,030 in place of about 1,130 CPU-seconds (9%), too little for
  the risk to the monitor's step figures.

A ninth round asked where the run of d2a1385 spent its time, bench by
bench. Its folders give each ngspice process a start and an end, and each
5 s of the run was shared out among the processes running then, at most
one core each. That sums to 1,064 CPU-minutes against the 1,076 that
/usr/bin/time gave:

=========================================  =============  ===========
Runs                                       Rows           CPU-minutes
=========================================  =============  ===========
pattern, 5 runs                            locked         303
trim searches, 10                          locked         207
trim checkerboard, 5                       locked         181
sense samples at the corners' supplies     locked         71
model bench, macro and monitor runs, 5     locked         74
access, 2                                  locked         26
energy                                     locked         13
flow                                       locked         4
lock searches, 5                           project        79
sense samples at 0.90 V, 80                project        57
monitor block, 5                           project        31
wake, 10                                   project        19
=========================================  =============  ===========

The locked rows alone come to about 879 CPU-minutes, 110 minutes on eight
fully loaded cores before the build, the faults and the project rows.
With the project rows, the run is CPU-bound from start to end (1,064
CPU-minutes in 133 minutes of spec check, eight cores busy throughout), so
no order of the runs gains anything either.

Two more levers were measured on the trim bench's checkerboard deck of that
run, cut at 30 cycles, eight decks side by side on the otherwise idle host:

- Newton tolerance apart from truncation. The accesses at trapezoidal reltol
  1e-3 with trtol 2.1 (the same truncation tolerance as 3e-4 with trtol 7,
  and a Newton tolerance 3.3 times looser) took 18,356 in place of 18,695
  iterations at tt, 18,986 in place of 19,465 at ss and 18,777 in place of
  19,136 at sf (2%), with the same 4,037 time points at tt. The first wake
  at gear 3e-4 with trtol 2.33 as well took 18,270 at tt and 18,637 at sf.
  A time point takes about 4.6 Newton iterations whatever the tolerance. The
  rejected points (23%) were not looked into here; the fourth round found
  them rejected on truncation error on the access deck.
- One model card for every device. A chain of 2,000 inverters, each of two
  0.5/0.13 um devices, took 92.5 s of matrix load over 3,464 iterations with each
  device in the kit's subcircuit, whose model card is built for each
  instance, and 93.8 s with both devices on a shared card; 200 inverters
  took 6.9 us a device evaluation, 2,000 took 6.7. The per-instance cards
  cost memory (425 against 171 MB) but no time, so the cost of an
  iteration is the PSP evaluation itself.

On that host the locked rows, with the trim bench at all five corners,
needed more than CI's 120 minutes as their benches stood, and nothing in
this round or the last brought them under. CI now runs the trim bench at
tt, ss and ff, with sf and fs in ``make trim-skews``, and four groups of
project rows in ``make project-rows`` (README).

Inputs forward-biased the collapsed periphery in sleep
------------------------------------------------------

The input registers took A, D, CE and WE straight into their input pass
gates (mt_dff M5/M6), whose PMOS sits in the VDDP n-well. In sleep VDDP is
pulled to 0 V, so a pin held at 1 forward-biased that p+ diffusion into the
well. Four registers on the power block in sleep at ff, 85 C, 1.32 V drew
429 uA from the pins with every pin high, and VDDP rose to 0.44 V. CLK, TRIM
and PAD[3:0] reach only gates, and SLEEP stays on VDD. Fix: mt_dff takes its
pin through a minimum inverter (0.3/0.15 um), so that a pin meets only
gates. To keep Q in phase and at 0 after reset, the master gate became a NOR
on the reset followed by an inverter, and the reset inverter was dropped.
The same deck then drew 0.17 nA from the pins and VDDP stayed at 0.3 mV.
Clock to Q at ss, -20 C, 1.08 V moved by under 5 ps, and setup grew to 75 ps
against inputs that move 5 ns ahead of the edge. The pattern bench now holds
A, D, WE and TRIM at 1 through its sleep window.

Far bitline floated during a write
----------------------------------

The write driver is NMOS only and the precharge is off through the write,
so nothing held the bitline that is not pulled down. The word line rises
about 180 ps before WEN, so the cell reads for that time and discharges the
far bitline before the driver flips it. On a column slice with the real
timing chain the far bitline fell to 0.49 V at ss, 1.08 V, -20 C and stayed
under 90% of the supply for 5.7 ns, and to 0.37 V for 10.8 ns at sf, 0.90 V,
50 MHz. Fix: two cross-coupled 0.5 um PMOS in mt_writedrv pull the far
bitline to VDDP while the other is low. It now dips to 0.60 V (ss) and
0.47 V (sf) before the flip, as on any read, and is back above 90% of the
supply within 0.50 and 0.70 ns. WEN now leads the word line (see Word line
ahead of the write enable).

Word line ahead of the write enable
-----------------------------------

WEN was made from WLEN through a minimum NAND2, which alone drove the 14 um
input of the sixteen-unit inverter, so WEN rose 195 ps after the selected word
line (access bench, sf, 1.08 V, -20 C). Every write began as a read, and the
undriven bitline fell to 0.57 V there before the driver flipped the cell.
Fix: WEN rises with the last stage of the decoder copy (CP6), through a NAND3
with CLKI and CEQ, one delay stage ahead of DCLK. A NAND2 with the inverted
WLEN holds it until WLEN has fallen, so the driver still lets go after the word
line, and a four-unit NAND2 drives the sixteen-unit inverter. The access bench
then gave WEN 242 ps (ff, -20 C) to 601 ps (ss, 85 C) ahead of the word line,
the undriven bitline no lower than 0.98 V at ss and 0.99 V at sf, and WEN
falling 68 to 158 ps after the word line was below 10% of the supply (175 ps
before, at sf). The extra load on CLKI and CP6 delays the word line by 12 to
24 ps, so access grew by 0.01 to 0.02 ns, and the gates that switch in every
read raised the read energy at tt from 2.40 to 2.44 pJ. A variant that keeps
the new gates quiet in reads (WEN's NAND3 taking CE and WE together) gave
2.41 pJ on a copy of the energy deck, but has not been run at the corners.

Core layout
-----------

- Neighbouring bitlines coupled into the read pair. With the columns side by
  side, BLB0 and BL1 ran 0.32 um apart on Metal2 and shared 8.5 fF of about
  15 fF a line, and a neighbour's read pulled BLB0 to about 0.6 V. A grounded
  Metal2 shield now runs between every pair of columns, which widened the
  cell from 1.94 to 2.24 um and cut that coupling to 0.3 fF.
- The replica bitline carried about half a data bitline's wire capacitance
  per cell, with only static lines beside it, so RBL fell too fast (61 mV of
  split at its crossing at tt with four cells). The replica column now has
  the same shields on both sides, so the ratio follows the cell count.
- The core bench began with a false split. Started with ``uic`` on a ramping
  rail, the floating bitlines were lifted above the supply through their
  coupling (RBL reached 1.94 V) and BL0 and BLB0 began 30 mV apart. The rail
  now starts charged.

Replica trips late and the read is full swing
---------------------------------------------

The replica bitline tripped a NOR whose series pull-up turned only with RBL
near 0.1 VDD, and the word line was cut four stages after it (enable NAND3,
enable buffer, row NAND3, driver). The split at SAE was 0.75 V at ss and the
low bitline reached 50 mV on every read. RBL carried a whole precharge cell
and four cells, so its ratio to a bitline was near 1/3. Fix: the trip gate
is one skewed inverter (3 um over 0.3 um) that turns near half the supply,
with the reset moved to the SAE NAND2. The word line enable is also the
supply rail of the row drivers, and the trip pulls it down through one NOR,
so a word line falls three stages after the trip. RBL carries two cells and
one side of a precharge. The access bench then gave a split at SAE of 281 to
293 mV and a low bitline of 0.68 V at ss with the extracted core.

Two attempts failed first. A five-unit series stack in the trip NOR, to trip
higher, loaded RBL so much that the split at the trip grew to 0.2 V while the
gate still lagged RBL by 70 to 130 ps. The replica word line driver on VDD,
with the rows on the enable rail, let RWL lead the word lines by 60 ps, which
does not track the cell, so RWL moved onto the same rail.

The split cannot come down to the 100 to 150 mV that the MAETRIM
architecture aimed for with this cell: a minimum lv access device slews the
bitline at about 1.6 V/ns at ss and 2.6 V/ns at tt, and the trip, enable NOR
and word line take 100 to 150 ps after RBL crosses half the supply. A ff
sense sample then lost its offset outside the bisection range of 60 mV, so
the range is now 150 mV, half the smallest split.

Split spread from one replica cell
----------------------------------

One replica cell on a replica bitline cut after two rows set the time of
SAE, and its mismatch is one draw for all sixteen bits. The sense rows
divided each sample's offset by that sample's own split, so they never saw
the split move. The project row read_margin takes, on each sample, the split
at SAE less the offset that works against the read (the deck reads a 1, so
a positive offset counts against it), and holds its sigma over its mean to
1/6. On the sense bench's fixed 20 seeds it read, with the one cell, 0.144,
0.188, 0.127, 0.166 and 0.132 at tt, ss, ff, sf and fs, and 0.217, 0.184,
0.223 and 0.210 at 0.90 V at tt, ff, sf and fs. At ss the split was 308 mV
with a sigma of 64.5 mV.

Attempts, all on the same seeds with the replica line's extracted wire:

1. Four active cells on a replica bitline over all sixteen rows (ss only).
   SAE fired earlier, the split fell to 281 mV with a sigma of 50.7 mV, and
   the row read 0.153.
2. Three active cells on the same line. The split rose to 367 mV at ss with
   a sigma of 56.2 mV, and the row read 0.112, 0.137, 0.105, 0.127 and 0.103
   at the five corners and 0.158, 0.142, 0.164 and 0.152 at 0.90 V, all
   under 1/6, as the CI run of e2b2fd9 gave them too. This is the design now. The line's 17.6 fF and the replica
   word line's 2.6 fF come from the extracted core. Read energy rose from
   2.44 to 2.49 pJ at tt, access at ss, 85 C from 2.83 to 2.87 ns, and the
   largest split on the nominal runs from 344 to 382 mV at fs.

The margin at 0.90 V is thin. On the fixed seeds the offsets and the splits
happen to correlate (0.43), which favours the read of 1 that the deck makes.
Another draw of 20 samples at tt (``--seed 1000``) correlated by -0.08 and
read 0.150 at 1.20 V and 0.183 at 0.90 V. Most of what remains is the read
cell's own current spread, which more replica cells do not reach. Taking
the spread with one and with three cells as the cell's share plus the
replica's share over the count puts the cell's share near 0.13 of the split
at tt, 0.90 V.

Padding line stalled the wake at ss
-----------------------------------

With three replica cells the pattern run at ss stopped with "timestep too
small" at node vddboard at 28.5 ns, in the first wake. The run before the
change had gone through, and nothing in the monitor had changed. Every node
of the padding line sat near half the supply for about 2 ns after VDDP was
up and then snapped to its level at once. The units start from 0 V with
the same devices, so the line hung near its metastable point, like the
array cells before they had a start charge. Gear at reltol 3e-5 through the
first wake went through, but it took 7,400 iterations to 60 ns in place of
5,000, about 80 CPU-seconds a run. Fix: the decks start each padding unit
with its inner node at 0.2 V and its output at 0 V, a line at rest. The
run at ss then reached 60 ns in 5,100 iterations.

Decoder copy ahead of the predecode line
----------------------------------------

With no wire on the predecode lines the decoder copy arrived 40 ps before
the selected predecode line at ss. With 8 fF on each predecode line and the
enable as the drivers' rail, the enable rises 320 ps after the last
predecode line at ss, -20 C, printed by the access bench as row_guard_ps.

Core bench cells held on the schematic
--------------------------------------

The core bench loads RBL with the macro's trip gate and precharge. Listed as
cells without a layout, they held the core's row to the schematic. Their
netlists now come in through the configuration's SPICE includes, so that
only the core is a drawn cell and its row is judged extracted.

Power-up at sf after the retime
-------------------------------

In the clean-clone CI run of b4e9114 the sf pattern run (1.08 V) and the sf
function run of the trim bench (0.90 V) stopped with "timestep too small" at
node vddboard at 18.5 and 16.7 ns, in the power-up sleep, before any access.
The other corners passed. On a 40 ns deck of the 0.90 V case the stop came at
the same instant with itl4=100, gmin=1e-10, maxord=2, a looser pivot and a
50 mohm series resistance on the board capacitor, so it is no convergence
limit of one node. It went away with a 500 or 200 ps step limit, and also with
one seeded node pair dropped, so the run sits on the edge of a numerical
stall that any change of the time grid moves. A 500 ps limit then stopped the
ss function run at 1.02 V at 28.9 ns, in the first wake. The pattern deck now
runs the supply ramp, the power-up sleep and the first wake at reltol 3e-5
(gear); the accesses and every later sleep and wake keep their solvers. That
passed both 40 and 60 ns decks, with about six times the time points over the
first five cycles. The five function runs of that CI run, rerun with the ramp at 3e-5,
gave 0 errors at every trimmed supply (sf at 0.90 V included) in 20 to 23
CPU-minutes each, the five pattern runs gave 0 errors with the sleep, wake
and retention figures of that CI run (sf included), and the sf access run
gave 2.18 ns.


Clock root over its fanout limit
--------------------------------

The first flow run of the trim controller routed clean with positive slack,
but the clock root buffer drove all 16 leaf buffers, against the Liberty
fanout limit of 8. With CTS_BUF_DISTANCE at 100 um the H-tree on the 184 um
die put no buffer between the root and the leaves. At 50 um it buffers every
level (four buffers on each clock path), and no pin is over a slew,
capacitance or fanout limit at the slow or the fast corner. The hold margin
was raised from 0.05 to 0.1 ns at the same time, which gives 0.125 ns of hold
slack at fast.

Stored code one step low when cold
----------------------------------

A die is trimmed once and keeps its code from -20 to 85 C. Monitor-only
searches with PAD 7 at the three temperatures (doc/trim_temperature.rst)
ended on the same code at ss, tt, sf and ff, but fs ended at 0.90 V at 27 C
and at 0.92 V at -20 C. Below about 1.02 V the lv devices are past their
temperature inversion, so a cold die is the slow one, and the synthesized
edge at -20 C came 0.10 to 0.27 ns later than at 27 C, 2 to 4 gauge stages.
A die trimmed at room temperature within about 4 stages of the guard would
lock one code low for the cold end. Fix: trim at 27 C with PAD 8, one unit
more than the characterized code, which put every corner's 27 C search at or
above both ends. The trim bench still searches with PAD 7 at each corner's
own temperature (signoff/pending, trim_temperature).

Model bench monitor runs
------------------------

- The monitor's timing depends on its history. Measured from rest, the first
  launch was 7 to 12% slower than the second (tt, 0.90 V), because the
  stacked padding devices keep charge from the edge before, and the two
  captures differed by 12 stages. The model bench therefore measures the
  second launch, which matches the capture that the trim controller judges.
- The monitor runs first started from the operating point. At sf, 1.00 V,
  gmin and source stepping both failed and the run stopped on its first time
  point. They now start from a 0.3 ns supply ramp with the monitor in reset
  (uic), like the monitor block bench. At tt the second launch then gave the
  synthesized edge, padding unit, gauge stage and capture times of the
  operating-point start within 0.05%, and the same gauge counts, and the four
  runs at sf converged in 1.4 CPU-minutes.
- The model's gauge read about 2 stages high where the edge stops inside the
  gauge (15 against 13 stages at tt, 0.90 V), because the capture piece is
  timed from the clock to the gauge latches closing and left out the
  latch's own input delay. A stage is captured only if its tap switched a
  clocked-inverter delay before the latch closed: at tt, 0.90 V, tap 12
  switched 155 ps before OPEN fell and was held, tap 13 switched 96 ps before
  and was not. Fix: the model bench measures a latch piece, from a tap to the
  latch's storage node, on the taps that switch while the latches are open
  (109 ps at 0.90 V and 82 ps at 1.00 V at tt, the even latches about 45 ps
  slower than the odd ones), fits it with the stage's threshold and exponent,
  and the model takes it off the capture. The refit on the data of a model
  run at tt gave 13 stages at 0.90 V, as the transistors do.

Sleep current read before it settled
------------------------------------

The pattern bench read the sleep current over the four clock-stopped cycles
of the sleep before the wake, 47 to 77 ns after SLEEP rose, and gave 1.09 uA
at ff, 85 C, 1.32 V. The current from VDD was still rising there. A
sleep-only deck at ff (the ramp, the first wake and 2 us of sleep with A, D,
WE and TRIM at 1, SLEEP rising at 63 ns) read 1.12 uA from 100 to 200 ns
after SLEEP, 1.186 uA from 400 to 500 ns and 1.201 uA from 1.2 us on. From
500 ns it stays within 0.5% of the value at 2 us, and from 900 ns within
0.2%.

VDDP and VDDA are not the cause: VDDP is at 0.42 mV 240 ns after SLEEP and
0.37 mV after 1 us, and VDDA sits 1.0 mV under VRET from 40 ns on. The VDD
current rose by 62 nA from 90 to 940 ns after SLEEP. Ammeters on the supply
pins of the always-on stages placed 59 nA of it in the input inverters of the
32 output isolation stages (mt_qiso) of Q and GAUGE, whose inputs come from
the collapsed periphery. The column latch output QP is pulled below VSS as
VDDP falls (-68 mV 90 ns after SLEEP, -30 mV at 240 ns, -8 mV at 440 ns,
-1.5 mV at 640 ns), so it returns to 0 V with a time constant of about
150 ns. The leakage of each stage's input NMOS, from AB at VDD, rises with it
from about 0.2 to 2.2 nA. In the seven GAUGE stages whose
input was high at the sleep edge, the node between the stacked pull-ups is
discharged to about 0.3 V and recharges through the off PMOS to 1.27 V over
500 ns, which lowers their current by about 1 nA each. The VRET current
moves by under 3% while the floating bitlines settle over about 1.5 us.

Fix: the pattern sequence ends in a sleep of 100 clock-stopped cycles after
the monitor's cycles, with A, D, WE and TRIM at 1, and pattern.sleep_ua is the
mean over its last 10 cycles, 0.9 to 1.0 us after SLEEP at 100 MHz. The bench
also prints the mean over the 10 cycles that end 40 cycles earlier
(sleep_earlier_ua) and the drift between the two (sleep_drift_pct), which the
project row sleep_settled holds within 1% at ff. The sleep before the wake
is unchanged, because VDDP is still falling 1 us into a sleep, so
vddp_sleep_mv, vdda_retention_mv, the retention read and wake_ns stay where
they were. From the fifth cycle of the final sleep nothing moves, so the deck
lifts the step ceiling there (``set nostepsizelimit``) and holds the bench
clock source low with ``alter``. ngspice lifts the ceiling only where the
.tran line gives none, so the pattern deck takes its 1 ns ceiling from a 1 ns
print step in place of a 100 ps step and an explicit ceiling. The function
and checkerboard runs of the trim bench keep the old line.

At ff the bench now reads 1.204 uA, with 1.204 uA 400 ns earlier (a drift of
0.07%). At tt it reads 0.0185 uA, against 0.099 uA in the old window, and the
current is still falling there: 0.0206 uA 400 ns earlier, a drift of -11%.
At both corners every other figure equals the earlier run to the printed
digit. At ss, -20 C it reads 0.0031 uA, still falling by 47% over the last
400 ns, with a wake of 40.05 ns and no bit errors. The row sleep_settled is
judged at ff alone, where sleep_leakage is. The final sleep adds about 480 time points to a run, 433 of them in
the idle cycle ahead of it and its first four cycles, and 46 in the quiet
stretch. Beside other simulations
the ff run took 2,325 in place of 2,292 CPU-seconds, and the tt run 1,979 in
place of 2,181, so the host's load hides the cost, which the time points put
at 30 to 50 CPU-seconds.

Tried and dropped:

- The step ceiling lifted in the sleep with the bench clock still running.
  The gated clock still toggles the kit AND gate every half period, and the
  sleep-only deck took 6,902 time points over 2 us of sleep (steps of at most
  2.4 ns) and about 750 CPU-seconds. With the clock source held low the same
  2 us took 70 time points and 215 Newton iterations, about 7 CPU-seconds,
  and the sleep current agreed within 0.05%.
