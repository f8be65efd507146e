Crossings
=========

The locked corners pair each process with one end of every other range: ss
and sf at 1.08 V, -20 C and worst-case resistors and capacitors, ff and fs at
1.32 V, 85 C and best-case ones. The macro also runs down to the 0.90 V floor
of the trim, and nothing ties the kit's passives to its transistors, so we ran
the shortest bench of each block once, outside CI, at the crossings that these
ranges allow.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
     - How it is set
   * - ss_cold_0v90
     - ss
     - 0.90 V
     - -20 C
     - wcs
     - corner ss, ``--at vdd=0.9 --at temp=-20``
   * - ff_hot_0v90
     - ff
     - 0.90 V
     - 85 C
     - bcs
     - corner ff, ``--at vdd=0.9 --at temp=85``
   * - ss_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs
     - corner ss_bcs of sweeps/crossings.toml
   * - ff_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - corner ff_wcs of sweeps/crossings.toml

The locked corner list has no corner with the passives of the other side, so
sweeps/crossings.toml includes signoff/maetrim.toml and adds ss_bcs and ff_wcs,
together with the core_split deck of signoff/core.toml, whose precharge and
trip cells come from the macro's library there. ``signoff validate`` accepts
it. The file stays out of signoff/, so CI never runs it. Rows that carry their
own ``at`` keep it at the passive crossings, so the wake bench ran at 0.90 and
1.32 V there, and the access bench at -20 and 85 C.

The runs were made with ``signoff sim`` on the working tree after e38e270, one
thread each and at most two at a time, on the 8-core 2.45 GHz EPYC host shared
with other simulations. The write enable path of the control (the WEN gate
through xwene and xwenx) and the sense bench's early read at 2.5 ns changed
in the tree while the runs were made. Every access, energy and sense figure
below comes from runs made after both changes. Two access runs before the WEN
change gave 5.22 ns at ss_cold_0v90 and 2.52 ns at ff_hot_0v90.

Benches
-------

Each block was run on its shortest bench that still holds it with its real
neighbours. The pattern, trim and model benches cover the same blocks, but take
10 to 45 CPU-minutes a run, and the whole-macro pattern bench is left out.

.. list-table:: Benches
   :header-rows: 1

   * - Block
     - Bench
     - Why it is the shortest
     - CPU a run
   * - Delay monitor (synthesizer, padding, gauge)
     - monitor_block
     - the monitor alone with the characterized PAD, 13.5 cycles and three launches, where trim and model run it at every supply code
     - 2.4 to 2.8 min
   * - Power header and wake synchronizer
     - wake
     - mt_powerctl alone over 23 SLEEP phases of 9 cycles, where the pattern bench gets its one wake figure after 30 minutes
     - 0.8 min a supply
   * - Read path, decoder and control
     - access
     - the whole macro with the extracted core, but only the power-up and the access reads; it also prints the bitline split at SAE
     - 4.7 to 5.5 min a temperature
   * - Sense amplifier
     - sense
     - StrongARM offset by bisection and the split on a column slice, 3 mismatch samples at each crossing against the row's 20
     - 1.2 to 1.4 min for 3 samples
   * - Drawn core
     - core_split
     - the extracted core with its precharge and trip load, 2.5 ns
     - 0.2 to 0.3 min
   * - Read energy
     - energy
     - the whole macro over repeated reads, run at the two low-supply crossings only
     - 6.6 to 7.2 min

The runs took 110 CPU-minutes in all, counting the runs that were repeated
after the tree changed and the reference runs at ss and ff.

Results
-------

Each run is in build/crossings/NAME. The command of each is ``signoff sim
CONFIG BENCH OPTIONS -j 1 --out build/crossings/NAME``, and the table gives
CONFIG, BENCH, OPTIONS and NAME, with ``...`` for the CONFIG and BENCH of the
row above. Rows are named as in signoff/maetrim.limits.toml,
signoff/maetrim.toml and signoff/core.toml. The access and sense runs at ss
and ff themselves (NAME access_ss, access_ff, sense_ss, sense_ff,
monitor_block_ss and monitor_block_ff) were made for the comparison under
Passives against transistors.

.. list-table:: Figures at the crossings
   :header-rows: 1
   :widths: 11 11 30 20 10 18

   * - Bench
     - Crossing
     - Figures
     - Row, limit
     - Status
     - Command
   * - monitor_block
     - ss_cold_0v90
     - gauge 0 stages, 0 bubbles; synthesized edge 13.78 ns after CLK, read 3.48 ns, span 1.33 ns, split 91.8 mV
     - monitor_gauge_full, 16 stages at the corner's supply; monitor_gauge_bubbles, 0
     - bubbles met; 0 stages expected (1)
     - ``sweeps/crossings.toml monitor_block --corner ss --at vdd=0.9 --at temp=-20``, monitor_block_ss_cold_0v90
   * - monitor_block
     - ff_hot_0v90
     - gauge 16 stages, 0 bubbles; edge 6.91 ns, read 1.71 ns, span 0.68 ns, split 91.7 mV
     - the same
     - met
     - ``... --corner ff --at vdd=0.9 --at temp=85``, monitor_block_ff_hot_0v90
   * - monitor_block
     - ss_bcs
     - gauge 16, 0 bubbles; edge 7.231 ns, read 1.853 ns, span 0.726 ns, split 110.16 mV, 67.1 uA running
     - the same
     - met
     - ``... --corner ss_bcs``, monitor_block_ss_bcs
   * - monitor_block
     - ff_wcs
     - gauge 16, 0 bubbles; edge 3.409 ns, read 0.834 ns, span 0.334 ns, split 134.31 mV, 76.1 uA running
     - the same
     - met
     - ``... --corner ff_wcs``, monitor_block_ff_wcs
   * - wake
     - ss_cold_0v90
     - 3 release edges at most (2 at least), access margin 8.74 ns, VDDP 99.998% at the release
     - wake_release_edges, 3 edges; wake_access_margin, 2 ns; wake_vddp_ready, 95%
     - met
     - ``sweeps/crossings.toml wake --corner ss --at vdd=0.9 --at temp=-20``, wake_ss_cold_0v90
   * - wake
     - ff_hot_0v90
     - 3 edges (2 at least), margin 9.41 ns, VDDP 99.996%
     - the same
     - met
     - ``... --corner ff --at vdd=0.9 --at temp=85``, wake_ff_hot_0v90
   * - wake
     - ss_bcs
     - 3 edges at both supplies; margin 8.74 ns at 0.90 V and 9.61 ns at 1.32 V; VDDP at least 99.996%
     - the same
     - met
     - ``... --corner ss_bcs``, wake_ss_bcs
   * - wake
     - ff_wcs
     - 3 edges at both supplies; margin 9.41 and 9.71 ns; VDDP at least 99.993%
     - the same
     - met
     - ``... --corner ff_wcs``, wake_ff_wcs
   * - access
     - ss_cold_0v90
     - 0 errors; access 5.25 ns; split at SAE 236 to 244 mV; lowest bitline 573 mV; row guard 543 ps
     - access, 5 ns at 1.08 V; bitline_split, 500 mV
     - split met; access over 5 ns (2)
     - ``sweeps/crossings.toml access --corner ss --at vdd=0.9 --at temp=-20``, access_ss_cold_0v90
   * - access
     - ff_hot_0v90
     - 0 errors; access 2.54 ns; split 226 to 231 mV; lowest bitline 555 mV; row guard 327 ps
     - the same
     - met
     - ``... --corner ff --at vdd=0.9 --at temp=85``, access_ff_hot_0v90
   * - access
     - ss_bcs
     - 0 errors; access 2.814 ns at -20 C and 2.834 ns at 85 C; split 281 to 291 mV; lowest bitline 674 mV
     - the same
     - met
     - ``... --corner ss_bcs``, access_ss_bcs
   * - access
     - ff_wcs
     - 0 errors; access 1.160 ns at -20 C and 1.252 ns at 85 C; split 324 to 349 mV; lowest bitline 790 mV
     - the same
     - met
     - ``... --corner ff_wcs``, access_ff_wcs
   * - sense
     - ss_cold_0v90
     - none, since every sample stopped in the offset bisection
     - sense_margin, sigma 0.1666
     - not measured (3)
     - ``sweeps/crossings.toml sense --corner ss --at vdd=0.9 --at temp=-20 --samples 3``, sense_ss_cold_0v90
   * - sense
     - ff_hot_0v90
     - offset -17.6 to 17.0 mV (sigma 17.6 mV); split 225 to 379 mV; offset over split, sigma 0.076
     - the same
     - met, 3 samples
     - ``... --corner ff --at vdd=0.9 --at temp=85 --samples 3``, sense_ff_hot_0v90
   * - sense
     - ss_bcs
     - offset -11.7 to 13.4 mV (sigma 12.6 mV); split 280 to 484 mV; sigma 0.044
     - the same
     - met, 3 samples
     - ``... --corner ss_bcs --samples 3``, sense_ss_bcs
   * - sense
     - ff_wcs
     - offset -20.2 to 13.9 mV (sigma 18.5 mV); split 344 to 463 mV; sigma 0.051
     - the same
     - met, 3 samples
     - ``... --corner ff_wcs --samples 3``, sense_ff_wcs
   * - core_split
     - ss_cold_0v90
     - none, since the split measure failed; 113.43 mV after the fix below
     - read_split, at least 50 mV
     - not measured (4); met after the fix
     - ``signoff/core.toml core_split --corner ss --at vdd=0.9 --at temp=-20``, core_split_ss_cold_0v90
   * - core_split
     - ff_hot_0v90
     - split 135.8 mV; RBL 102 ps after the word line
     - the same
     - met
     - ``... --corner ff --at vdd=0.9 --at temp=85``, core_split_ff_hot_0v90
   * - core_split
     - ss_bcs
     - split 143.93 mV; RBL 120 ps
     - the same, read here against the printed figure
     - met
     - ``sweeps/crossings.toml core_split --corner ss_bcs``, core_split_ss_bcs
   * - core_split
     - ff_wcs
     - split 183.90 mV; RBL 68 ps
     - the same, read here against the printed figure
     - met
     - ``... --corner ff_wcs``, core_split_ff_wcs
   * - energy
     - ss_cold_0v90
     - 1.28 pJ a read (timing 0.34, sense 0.26, output 0.30 pJ)
     - read_energy, 3 pJ at tt
     - met, but the row stands at tt
     - ``sweeps/crossings.toml energy --corner ss --at vdd=0.9 --at temp=-20``, energy_ss_cold_0v90
   * - energy
     - ff_hot_0v90
     - 1.41 pJ a read (timing 0.37, sense 0.32, output 0.31 pJ)
     - the same
     - met, but the row stands at tt
     - ``... --corner ff --at vdd=0.9 --at temp=85``, energy_ff_hot_0v90

(1) At ss, -20 C and 0.90 V the synthesized edge leaves the padding line
13.8 ns after the launching edge, past the capture edge 10 ns later, so the
gauge reads 0. That is the monitor doing its job. PAD is characterized so that
ss locks at 1.02 V, and a count under the guard is what stops the search above
the floor. ``signoff sim`` holds the count to monitor_gauge_full and prints it
as missed, but that row is stated at the corner's own supply, where ss reads
16 stages.

(2) The 5 ns access limit is stated at 1.08 V. At 0.90 V the slow, cold macro
reads in 5.25 ns with no error inside the 10 ns cycle, close to the 5.22 ns that
the datasheet gives for ss at 0.90 V. An ss die is never trimmed to 0.90 V (it
locks at 1.02 V), so this is no miss of the specification.

Notes (3) and (4) are the two sections below.

Sense bisection unresolved at ss, -20 C, 0.90 V
-----------------------------------------------

All three samples stopped with the same kind of log line, for sample 1::

    sense: sense amplifier unresolved: OUTP 0.934 V, OUTN 0.900 V

The offset search bisects 13 times over plus and minus 150 mV, so it ends at a
resolution of 37 uV, and calls the StrongARM at 2.5 ns and, failing that, at
4 ns, about 3.8 ns after SAE rises. At this crossing the latch no longer
resolves in that time once the input lies close to its offset. The logs show
where each sample stopped:

.. list-table::
   :header-rows: 1

   * - Sample
     - Offset bracket when it stopped
     - Input at the unresolved call
   * - 1
     - 12.89 to 14.06 mV
     - 13.48 mV
   * - 2
     - 2.93 to 3.22 mV
     - 3.08 mV
   * - 3
     - -10.55 to -10.25 mV
     - -10.40 mV

The amplifier itself works at this crossing. Each sample had resolved inputs
on both sides of its offset, 1.2 mV apart in sample 1 and 0.3 mV apart in the
others, and the read hands it a split of 236 to 244 mV (access run above). The
brackets put the three offsets near 13, 3 and -10 mV, but no sigma is printed
and none is claimed from them. The fault is in the measurement. Ending the
bisection at an unresolved call, and taking the middle of the bracket as the
offset, would measure this crossing. That change to scripts/sense_measure.py,
with its test, has not been made, so the sense row at 0.90 V stays pending.

Core read split not measured at ss, -20 C, 0.90 V
-------------------------------------------------

The run printed no split. Its log says::

    Error: measure  split  find(AT) : out of interval
     .meas tran split find v(pa_00) when v(rbl)=    4.500000000000000e-01     fall=1 failed!

A copy of the run's deck in build/crossings/diag_core_split_ss_cold_0v90, with
RBL, BL0 and BLB0 written out, shows why. At the first time point after the
``uic`` start (0.1 ps) RBL is already down at 0.456 V, and it passes VDD/2 =
0.45 V in the next step, before the precharge restores it to 0.90 V by
0.32 ns. The measure takes that first crossing at the very start. At 1.08 V,
and at ff and 0.90 V, the start stays above VDD/2, and the split of 144 mV at
ss in the last run of signoff/core.toml here comes from the real crossing at
0.770 ns. With ``td={t_word}`` on both measures the same copy gave a split of
113 mV and an RBL delay of 186 ps, so the core reads well at this crossing.
Both measures of benches/core_split.sp now wait for the word line
(``td={t_word}``). ``signoff sim signoff/core.toml core_split --corner
tt,ss,ff,sf,fs --at vdd=0.9`` then gave 113.43 mV at ss (-20 C), 116.08 at
tt, 135.79 at ff, 115.81 at sf and 117.62 at fs, and the same deck at each
corner's own supply gave the figures of the run before (143.93 mV at ss).
The project row read_split_floor of signoff/core.toml holds the split at
0.90 V to the 50 mV of read_split at every corner.

Passives against transistors
----------------------------

The kit's resistor and capacitor corners move only the kit's own passive
devices. Its res corner sets the sheet resistance of rsil, rppd and rhigh
(rhigh 1020, 1360 and 1700 ohm per square at bcs, typical and wcs), and its
cap corner scales the MIM capacitors' area and parasitic capacitance by 0.9
and 1.1. MAETRIM holds two such devices, the rhigh divider of mt_splitref that
sets the synthesizer's fixed split while TRIM is 1, and no MIM capacitor.

The wire loads are estimates placed as plain capacitors (for example 8 fF on
each predecode line and on WLEN in the decoder, 12 fF on CLKI in the control
and 7 fF on the synthesizer's word line), and the drawn core carries the fixed
capacitances of one extraction (979 fF of wire in all, about 17.5 fF a
bitline). Neither follows the kit's res or cap corner. At every corner, locked
or crossed, the wire loads therefore stand at their nominal estimate, and a
crossing of the passives moves only mt_splitref. The runs bear that out.
core_split, access and sense give the same split, access time and offset at
ss_bcs as at ss and at ff_wcs as at ff, to the last printed digit or within
one unit of it, and so does wake at 0.90 V. The monitor moves by a few tenths
of a millivolt in its split and a few microamperes in its running current:

.. list-table::
   :header-rows: 1

   * - Corner
     - Synthesized edge
     - Split
     - Running current
   * - ss (wcs), 1.08 V, -20 C
     - 7.2312 ns
     - 109.94 mV
     - 64.8 uA
   * - ss_bcs
     - 7.2305 ns
     - 110.16 mV
     - 67.1 uA
   * - ff (bcs), 1.32 V, 85 C
     - 3.4092 ns
     - 134.76 mV
     - 79.7 uA
   * - ff_wcs
     - 3.4094 ns
     - 134.31 mV
     - 76.1 uA

The spread of the wires themselves is not in these runs. No kit corner
represents it, and a run with every estimated load and the extracted
capacitance scaled, by 0.9 and 1.1 as the MIM corner does, was not made.

Not run
-------

- The pattern, trim, model and lowest benches, which are not shortest benches.
- Energy at ss_bcs and ff_wcs, because its row stands at tt and its path holds
  no kit passive that conducts while TRIM is 0.
- The sf and fs skews at 0.90 V, which lie outside the three crossings above.
