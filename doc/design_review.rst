Design review
=============

The MAETRIM architecture was reviewed against the specification before any
circuit work. Each finding below is a case that fails as the architecture
stood, worked through by hand. A second reading added cases R1 to R5. Every fix
went into the design without easing a limit.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 32 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - critical
     - A trim bench that runs two whole-macro searches and two checkerboards
       at one corner needs about 240 macro cycles, well past the 30-minute
       limit of one run at the cycle cost first assumed.
     - The search runs on the synthesizer, padding line and gauge alone, with
       the controller RTL in the loop. One pattern run at the trimmed supply
       follows. The runs below the trimmed supply moved to the lowest bench,
       which stops at the first bit error.
     - trim bench; its CPU time is in the README's results.
   * - 2
     - critical
     - The whole CI was estimated at 8 CPU-hours, over the two hours that CI
       may take on 8 cores.
     - The cost of one macro cycle was measured first, with KLU, a free
       maximum time step and only the measured nodes saved. A first
       measurement gave a few CPU-seconds a cycle, but the whole macro at
       reltol=1e-4 later took about 28 on the machine that ran the profile,
       and CI was cut off at two hours. The trim and lowest benches now run
       shorter sequences and fewer searches, and the searches keep ngspice's
       usual truncation tolerance.
     - doc/failures.rst (cycle cost, CI over its time limit); the CI wall
       time in the README.
   * - 3
     - critical
     - A gauge stuck at 0 ends both searches at code 0 with fail, and a gauge
       stuck full ends both at the floor, yet each gives one end code.
     - Only searches that end with done and without fail count as an end
       code. The bench prints the gauge count at every step. Project rows:
       the count never rises as the supply falls, and the ss search locks
       above the floor.
     - trim bench rows trim_count_monotonic and trim_locks_above_floor. The
       planted stuck-latch fault is not built yet and is listed in
       signoff/pending.
   * - 4
     - major
     - The controller samples the gauge on the first clock after the tester's
       acknowledge, reads a capture taken at the old supply and stores a code
       one step too low.
     - Four-phase handshake. TRIM is low while the supply moves, and the
       controller judges the second capture after TRIM rises, on a falling
       edge.
     - trim bench with the RTL in d_cosim; the RTL's own Icarus tests. The
       controller bench with an early, late and held acknowledge comes with
       the controller rows, listed as pending.
   * - 5
     - major
     - A wake released by a fixed always-on delay can land on the first
       accepted clock edge and leave the input registers metastable.
     - The reset and the word line clamps are released by a two-flop
       synchronizer on CLK (see also R1).
     - pattern bench (wake_ns); the trim bench's run at the trimmed supply,
       which starts with a wake from sleep; wake bench, which sweeps SLEEP
       across the clock period and finely across the sampling edge at 0.90
       and 1.32 V (project rows wake_release_edges, wake_access_margin,
       wake_vddp_ready).
   * - 6
     - major
     - Without a discharge path VDDP stays near the supply through a short
       sleep, so the bench never sees a power-up from 0 V, and the header's
       leakage reads low.
     - A sleep-only NMOS pulls VDDP to VSS, break-before-make with the header.
       The pattern bench measures VDDP before it releases SLEEP and reads the
       sleep current with the clock stopped, once VDDP has collapsed.
     - pattern bench, project row vddp_collapsed (at most 100 mV).
   * - 7
     - major
     - A sense design on budget (12 mV sigma over an 80 mV split) fails the
       locked ratio about one draw in five, since a sigma from 20 samples
       spreads by 16%.
     - Offset sigma of at most 10 mV against a split of at least 100 mV: input
       pair of 4 um by 0.25 um, latch pairs of at least 0.25 um2, replica
       bitline about a quarter of a data bitline.
     - sense bench at every corner.
   * - 8
     - major
     - Gauge stages of two inverters give a span of about 1.5 ns, more than
       one 50 mV step moves the edge, so the count passes through middle
       values and a single guard no longer means one step.
     - Single-inverter stages with alternating latch polarity (about 50 ps a
       stage) and a padding line of stacked-device units, which are more
       supply-sensitive.
     - trim bench prints step_over_span at every corner; project row
       trim_step_over_span (at least 1.2).
   * - 9
     - minor
     - The VRET switch was meant to be held off by VDDA lying above VRET,
       which fails while VDDA ramps.
     - Its gate and n-well sit on VDD in operation.
     - mt_power; pattern bench retention at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 32 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - major
     - SLEEP falls just before a CLK edge, inside the first synchronizer
       flop's window. The flop takes the next edge instead, the reset is
       released one edge late, and a read presented at the third edge is
       lost.
     - The first access is accepted at the fourth rising edge after SLEEP
       falls, and CE must stay 0 until then. The worst wake is about 40 ns
       plus one access at 100 MHz.
     - pattern bench sequence (stimulus.py); wake bench: at most three edges
       to the release over the sweep, and the release at least 2 ns ahead of
       the fourth edge.
   * - R2
     - major
     - A die trimmed once at one temperature runs at the other end of the
       range with a stored code that may be one step too low.
     - Searches at -20, 27 and 85 C (doc/trim_temperature.rst) found fs at
       27 C one code below its cold search with PAD 7. Trimming at 27 C with
       PAD 8 kept every corner at or above both ends, and is the chosen
       procedure. The trim bench does not use it yet.
     - listed in signoff/pending until the trim bench runs the stored code at
       both temperature ends.
   * - R3
     - major
     - With the VRET switch never on, VDDA floats down slowly from the supply
       during a short sleep, every bit reads back, and the retention row
       passes without the array ever sitting at 0.7 V.
     - The pattern bench measures VDDA against VRET before wake and counts
       every retention bit as an error unless VDDA is within 20 mV of VRET.
     - pattern bench, retention row and project row vdda_on_vret.
   * - R4
     - major
     - A gauge that always reads full walks every search to the floor, where
       most corners are expected to end anyway, and both trim rows pass.
     - The ss search must lock above the floor (project row), and the bench
       prints the count at every step. The lock bench searches at every
       corner at a clock period where the read path fails above the floor,
       and must end on the characterized code.
     - trim bench row trim_locks_above_floor; trim_lock bench rows
       trim_lock_predicted and trim_lock_above_floor at every corner.
   * - R5
     - major
     - No bench reads GAUGE at the macro's pins with TRIM at 1, so a reversed
       bus or wrong isolation polarity at the top level passes every row.
     - The pattern bench ends with two monitor measurements and reads GAUGE
       at the pins as a thermometer code of at least the guard. A partial
       reading compared bit by bit with the stand-alone monitor is not built
       yet.
     - pattern bench, project row gauge_at_pins; the partial comparison is
       listed in signoff/pending (gauge_partial_at_pins).

Third review
------------

The third review read the landed netlists, failure notes and waveforms, and
ran the netlists on decks and sequences of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 10 32 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - critical
     - A pin held at 1 in sleep forward-biases the input pass gate of mt_dff
       into the collapsed VDDP well: four registers drew 429 uA from the pins
       at ff, 85 C, 1.32 V, and VDDP rose to 0.44 V. The pattern bench held
       every input at 0 in sleep, so no row saw it.
     - Each register takes its pin through a minimum inverter, so a pin meets
       only gates. CLK, TRIM and PAD already did.
     - pattern bench with A, D, WE and TRIM at 1 through the sleep window
       (rows sleep_leakage and vddp_collapsed).
   * - T2
     - major
     - The replica trips with RBL near 0.1 VDD and the word line falls four
       stages later, so the split at SAE is 0.75 V at ss, the low bitline
       reaches 50 mV on every read, and restoring it costs about 0.4 pJ.
     - A skewed trip inverter, the word line cut through the enable rail of
       the drivers, and two cells on RBL. The split at SAE is now 280 to
       415 mV, and the sense amplifier is sized for it.
     - split_at_sae_mv and bitline_low_mv through the project row
       bitline_split, from the model bench's whole-macro run at tt, ff, sf
       and fs and the access bench at ss; sense rows.
   * - T3
     - major
     - Read energy sat at 2.91 pJ against 3 pJ before the wire of the drawn
       core and the missing loads were in.
     - Resized sense amplifier, precharge and SAE driver, unit predecode
       drivers. 2.38 pJ on the schematic with every load in.
     - energy bench at tt with the breakdown per block.
   * - T4
     - major
     - No wire load on SAE, PREB, WEN, the predecode lines or the clock, and
       Q loaded by one kit inverter. The decoder copy arrived 40 ps before the
       selected predecode line at ss.
     - Estimated loads added, 20 fF on each Q, and the enable is the
       drivers' rail. The row-change guard is 320 ps at ss, -20 C.
     - access bench (row_guard_ps).
   * - T5
     - major
     - The undriven bitline floated at 0.49 V through a write at ss, 1.08 V,
       and at 0.37 V at sf, 0.90 V, with the cell's 1 held by its minimum
       pull-up.
     - Cross-coupled PMOS in the write driver hold it at VDDP, and WEN now
       rises from the decoder copy, at least 242 ps ahead of the word line.
     - function rows at every corner; project rows write_wen_lead and
       write_wen_release (model bench's whole-macro run at tt, ff, sf and
       fs, access bench at ss).
   * - T6
     - major
     - With another power-up seed the whole macro at sf stopped with
       "timestep too small" during the wake in-rush, because the monitor's
       sixteen word line load cells and its output latch had no start charge.
     - Every storage node of the monitor now gets its seeded start charge.
     - pattern and trim benches; the pattern bench at sf and ss with seeds 2
       and 3, outside CI (doc/runs.rst, Power-up seeds), gave 0 errors.
   * - T7
     - major
     - The synthesizer no longer copies the retimed read path (trip gate,
       word line cut, replica bitline, SAE load, split reference), and never
       copied the enable path, so its supply and corner tracking is not
       shown.
     - Open.
     - listed in signoff/pending (synthesizer_copy).
   * - T8
     - major
     - The trim locks where the padding says, not where the read path fails:
       at ss 74% of the synthesized edge is padding, and PAD was chosen to
       make the ss search lock above the floor.
     - The lock bench (benches/trim_lock.py) runs one search at each corner
       with no padding and a clock period at which the read path fails
       between two codes above the floor (2.2 ns at ff to 3.5 ns at ss). At
       every corner the search ends on the code where the macro's access
       still fits the period, and a gauge stuck full would end at the floor.
       PAD at 100 MHz is still the code that makes ss lock at 1.02 V, and the
       trim temperature is not chosen yet.
     - trim_lock bench, rows trim_lock_predicted and trim_lock_above_floor;
       trim_temperature listed in signoff/pending.
   * - T9
     - minor
     - The sense rows run at each corner's own supply, while four corners run
       at 0.90 V after trim.
     - The project row sense_margin_trimmed runs the sense bench at 0.90 V at
       tt, ff, sf and fs (ss trims to 1.02 V). The offset sigma is given at
       each corner's own supply and at 0.90 V in the datasheet.
     - sense bench, row sense_margin_trimmed.
   * - T10
     - major
     - The whole signoff run took 699 CPU-minutes, against an aim of 240.
     - Trapezoidal accesses and the lowest sweep as a make target; see
       doc/failures.rst (CI over its CPU aim).
     - the CPU time of each clean-clone CI run in the README; cpu_aim in
       signoff/pending while it is over.
   * - T11
     - critical
     - The last three landings took 118, 106 and 91 of CI's 120 minutes.
       The 50 MHz stretch run, the longest single run, started last and
       measured nothing; ss at -20 C ran the access deck twice; each planted
       monitor fault reran its row at five corners.
     - The stretch run moved to ``make lowest`` beside the lowest sweep, the
       faults fail copies of the monitor rows at ss alone, the access
       project rows take the locked row's points at ss, the core is signed
       off beside the macro, and the whole-macro runs lost their last idle
       cycle and their clocked power-up sleep. Then the sense split deck's
       write cycle lost its step ceiling, the access project rows at tt, ff,
       sf and fs read the model bench's whole-macro run, the trim bench
       starts its checkerboard beside its searches where they end at the
       floor, and the longest project rows run first. doc/failures.rst (CI
       over its CPU aim, fourth to seventh rounds) has each lever with its
       figures.
     - the clean-clone CI run of a3058ed in the README: 73 minutes and 562
       CPU-minutes, against 83 and 620 for 953c6bb and 93 and 632 for
       3e5b2e1. The 75-minute bar is met; the CPU aim is not (cpu_aim in
       signoff/pending).
   * - T12
     - critical
     - On an 8-core 2.0 GHz Xeon host CI took 136 of its 120 minutes.
     - The trim bench's sf and fs runs moved to ``make trim-skews``; the
       lock, monitor, wake and 0.90 V sense rows to ``make project-rows``.
     - README, CI run of 2c7139c.


Fourth review
-------------

The fourth review ran the read path with the kit's mismatch on every device
of the sense path, the replica cell included, compared the delay
synthesizer with the macro's read path piece by piece at ss, tt and ff, and
ran the extracted macro's sleep for longer than the pattern bench does.

.. list-table::
   :header-rows: 1
   :widths: 4 10 32 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - major
     - One replica cell set SAE for all sixteen bits. At ss, -20 C the split
       at SAE spread with a sigma of 53 mV about 311 mV over 20 samples,
       and with the offset's 24.7 mV the read held 4.8 of its sigmas, not
       six. sense_margin divides each sample's offset by its own split, so
       it never saw the split move.
     - Rows read_margin and read_margin_trimmed hold the sigma over the
       mean of the split less the offset against the read to 1/6. The
       replica column now has three active cells on a bitline over all
       sixteen rows, strapped by a replica word line in the core's layout.
       Four cells left a smaller split and a wider relative spread.
     - sense bench, rows read_margin (every corner) and read_margin_trimmed
       (0.90 V); core DRC and LVS, with fault_layout (the replica word line
       strap one row short); doc/failures.rst, Split spread from one
       replica cell.
   * - F2
     - major
     - The synthesizer ran at 0.71 to 0.74 of the read path's delay. It
       lacks the enable path (about -795 ps at ss, 1.08 V), the clock entry
       and CLKI's insertion, and the read-0 side of the latch, while its
       trip, SAE load and fixed split make it slower in other places. PAD
       carries the difference, and the ratio falls as the supply falls.
     - Open. The synthesizer still copies the read path as it was before
       the retime, and PAD is set for it.
     - synthesizer_copy in signoff/pending.
   * - F3
     - minor
     - A held-out sleep of the extracted macro at ff, 85 C, 1.32 V drew
       1.12 uA over the last 100 ns of 320 ns and 1.21 uA, flat to 0.1%,
       after 1 us, while sleep_leakage read 1.09 uA 47 to 77 ns after
       SLEEP. The inputs of the always-on output isolation stages come back
       from below VSS with a time constant of about 150 ns, and their
       leakage rises as they do.
     - The pattern ends in a clock-stopped sleep of 100 cycles with A, D,
       WE and TRIM at 1, and reads the current over its last 10 cycles. The
       bench also prints the current over the 10 cycles that end 40 earlier
       and the drift between the two. The step ceiling is lifted and the
       bench clock held low from the fifth cycle of that sleep.
     - pattern bench, rows sleep_leakage and sleep_settled (drift within
       1% at ff); doc/failures.rst, Sleep current read before it settled.
