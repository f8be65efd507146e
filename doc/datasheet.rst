MAETRIM datasheet
=================

MAETRIM is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2
(sg13_lv devices). Every access starts on a rising edge of CLK and finishes in
that cycle. In sleep the periphery is powered off and the array holds its data
on the 0.7 V retention rail. A delay monitor and an external trim controller
find, for each die, the lowest supply code at which the macro still meets a
100 MHz clock.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - clock; inputs are sampled on its rising edge
   * - CE
     - in
     - access enable
   * - WE
     - in
     - 1 writes D to word A, 0 reads word A
   * - A[3:0]
     - in
     - word address
   * - D[15:0]
     - in
     - write data
   * - Q[15:0]
     - out
     - read data, held until the next read; 0 in sleep, and 0 after wake
       until the first read, since the reset clears the output latches
   * - SLEEP
     - in
     - asynchronous; 1 powers the periphery off and moves the array to VRET;
       also the power-on reset, held at 1 while VDD ramps
   * - TRIM
     - in
     - runs the delay monitor; change it only while CLK is low
   * - PAD[3:0]
     - in
     - static padding length of the monitor, tied to the characterized code 7
   * - GAUGE[15:0]
     - out
     - monitor reading as a thermometer code, bit k set when the synthesized
       edge passed stage k; 0 in sleep
   * - VDD
     - supply
     - 1.08 to 1.32 V in operation, trimmed down to 0.90 V
   * - VRET
     - supply
     - 0.70 V retention rail
   * - VSS
     - ground
     -

Operation
---------

A read of word A returns its data on Q within the access time after the
rising edge; Q then holds until the next read, through writes and idle cycles.
A write stores D during the high half of CLK. Both need CE at 1, and A, D, WE
and CE stable around the rising edge.

SLEEP may change at any time, but CE must be 0 from the edge before SLEEP rises
until the first accepted access after it falls. When SLEEP falls the
periphery powers up in two steps and the reset is released by a two-flop
synchronizer on CLK. The first access is accepted at the fourth rising edge of
CLK after SLEEP falls, at any supply from 0.90 to 1.32 V. CLK may stop during
sleep. The other inputs may sit at either level in sleep, since every pin
enters the powered-off periphery through a gate.

Timing
------

The figures below are those the benches drive and measure. Inputs were never
moved closer to the clock edge than the benches move them, so the setup and
hold columns are what was run, not characterized limits.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Parameter
     - Value
     - Condition
   * - Clock period
     - 10 ns
     - 100 MHz at 0.90 to 1.32 V, every corner; 20 ns in the stretch run at
       0.90 V
   * - Clock to Q, read
     - 2.87 ns
     - ss, 1.08 V, 85 C, with 20 fF on each Q, the worst of every corner at
       its own supply; 5.35 ns at ss, 0.90 V, -20 C
   * - A, D, CE, WE setup to CLK rising
     - 5 ns
     - as driven; the input register needs 75 ps at ss, -20 C, 1.08 V
   * - A, D, CE, WE hold after CLK rising
     - 5 ns
     - as driven
   * - SLEEP falling to first accepted access
     - 4th rising edge
     - 0.90 to 1.32 V, any phase of SLEEP against CLK
   * - SLEEP falling to first correct read
     - 40.0 ns
     - ss, -20 C, 1.08 V, at 100 MHz
   * - TRIM change
     - CLK low
     - TRIM gates the monitor's clock
   * - GAUGE valid
     - falling edge after the second capture
     - counted from TRIM rising

Trim procedure
--------------

The trim controller (rtl/trim_ctrl.sv) runs beside the macro on the same
clock, with PAD tied to 7 and a guard of 4 stages. The tester applies the
supply that the controller asks for:

1. Start the search. The controller asks for code 0 (1.32 V) by holding
   vdd_code and raising vdd_req.
2. Settle the supply at that code, then raise vdd_ack. The controller drops
   vdd_req, and the tester drops vdd_ack.
3. The controller raises TRIM and judges the second monitor capture, four
   clock edges later. If the gauge reads at least 4 stages it asks for the next
   code (50 mV lower) and the tester repeats step 2.
4. At the first code that reads fewer than 4 stages, the controller asks once
   more for the code before it and raises done. At code 9 (0.90 V) with the
   gauge still at or above 4 it stops there with done.
5. Store vdd_code. If fail is raised with done, the die reads below the guard
   at 1.32 V, or the tester never acknowledged, and it is rejected.

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
   * - Supply (V)
     - 1.32
     - 1.27
     - 1.22
     - 1.17
     - 1.12
     - 1.07
     - 1.02
     - 0.97
     - 0.92
     - 0.90

Each supply setting costs the tester's settling time plus about ten clock
cycles (two synchronizer cycles for each edge of vdd_ack, four edges of
measurement and the judgement, counted from the controller's state machine).
A die that locks at code 6, as the slow corner does, needs 8 settings (codes 0
to 7, then 6 again), and a die that ends at the floor needs 10. The
controller gives up with fail if an acknowledge does not arrive within 2^20
cycles (about 10 ms at 100 MHz).

6. At the stored code, write the checkerboard to every word, read it back,
   write the inverse and read it back at 100 MHz. A die with any bit error is
   rejected.

.. list-table:: Test time per die, with a tester that settles in 1 ms
   :header-rows: 1
   :widths: 50 25 25

   * - Step
     - Clock cycles
     - Time
   * - Search, 8 to 10 supply settings
     - 80 to 100
     - 8 to 10 ms (settling)
   * - Checkerboard and inverse at the stored supply, after a wake
     - 70
     - 0.7 us
   * - Total
     - 150 to 170
     - 8 to 10 ms

The tester's settling dominates. The benches use a 5 ohm source with 1 nF of
decoupling, which settles within 15 ns, so one search takes about 1 us of
simulated time there.

At 100 MHz the read path fits the period down to the 0.90 V floor at every
corner, so a die at tt, ff, sf or fs ends at the floor, and a gauge stuck
full would do the same. The lock bench therefore runs one search at each
corner with PAD 0 and a shorter clock, chosen so that the macro's access
fits the period at one code and misses it at the next code down. Each search
must end on that code. The access times are the model's, fitted by
``signoff sim`` runs of the model bench on fef7f45 at each corner, and the
codes come from the clean-clone CI run of 3e5b2e1, where each search ended on
its code (6 to 7 CPU-minutes a search). The lock searches now run outside CI
in ``make project-rows``, whose run of 2c7139c ended every search on its code
again.

.. list-table:: Lock searches with PAD 0
   :header-rows: 1

   * - Corner
     - Clock period
     - Access at the lock
     - Access one code lower
     - Gauge at the lock and one code lower
     - Lock
   * - tt
     - 3.0 ns
     - 2.88 ns (0.97 V)
     - 3.35 ns
     - 8, 0
     - code 7, 0.97 V
   * - ss
     - 3.5 ns
     - 3.35 ns (1.02 V)
     - 3.96 ns
     - 9, 0
     - code 6, 1.02 V
   * - ff
     - 2.2 ns
     - 2.16 ns (0.97 V)
     - 2.42 ns
     - 7, 1
     - code 7, 0.97 V
   * - sf
     - 3.3 ns
     - 2.95 ns (0.97 V)
     - 3.49 ns
     - 13, 2
     - code 7, 0.97 V
   * - fs
     - 2.6 ns
     - 2.55 ns (1.02 V)
     - 2.86 ns
     - 7, 0
     - code 6, 1.02 V

With no padding the monitor locks close to where the read fails (15 to
310 ps of access margin with three replica cells), so these searches show that the monitor tracks the
read path at every corner; they are not a production setting. The PAD code
for 100 MHz is still the one that makes ss lock at 1.02 V.

Figures
-------

The figures come from the clean-clone CI run of e2b2fd9 (``signoff run`` of
signoff/maetrim.toml). CI now runs the trim bench at tt, ss and ff, and
``make trim-skews`` runs it at sf and fs; the sense bench at 0.90 V and the
lock search run in ``make project-rows``. Both targets, run on 2c7139c, gave
the sf and fs trim figures, the 0.90 V sense figures and the locks shown
here. The clock-to-Q, bitline split and WEN figures at tt,
ff, sf and fs come from the model bench's whole-macro run, whose two writes and first read
pair at the corner's own supply are the access bench's (doc/failures.rst, CI
over its CPU aim, item 19). Each figure says where it comes from:

- extracted: the whole macro with the core from its extracted layout
  (capacitance only) and the periphery from the schematic with estimated wire
  loads;
- schematic: a block bench on the schematic (the sense column slice carries
  the extracted wire of a bitline);
- model: the real-number model, fitted in the same run.

.. list-table:: Figures at each corner (tt 1.20 V, 27 C; ss and sf 1.08 V, -20 C; ff and fs 1.32 V, 85 C)
   :header-rows: 1
   :widths: 30 10 12 12 12 12 12

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Checkerboard and inverse, bit errors (extracted)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Retention errors after sleep (extracted)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Sleep current, inputs at 1 (extracted)
     - 2 uA
     - 0.019 uA
     - 0.0032 uA
     - 1.21 uA
     - 0.0060 uA
     - 0.21 uA
   * - Wake to first correct read (extracted)
     - 50 ns
     - 38.9 ns
     - 40.1 ns
     - 38.4 ns
     - 39.4 ns
     - 38.7 ns
   * - Clock to Q (extracted)
     - 5 ns at ss
     - 1.77 ns
     - 2.86 ns (2.87 ns at 85 C)
     - 1.27 ns
     - 2.22 ns
     - 1.56 ns
   * - Bitline split at sense enable (extracted)
     - 500 mV
     - 354 mV
     - 330 mV
     - 368 mV
     - 313 mV
     - 382 mV
   * - WEN ahead of the selected word line (extracted)
     - 0 ps
     - 372 ps
     - 583 ps
     - 269 ps
     - 426 ps
     - 344 ps
   * - Sense offset sigma, floating bitlines, 20 samples (schematic)
     -
     - 31.9 mV
     - 24.7 mV
     - 41.4 mV
     - 26.5 mV
     - 38.6 mV
   * - Sense offset sigma over split, 20 samples (schematic)
     - 0.1666
     - 0.086
     - 0.072
     - 0.105
     - 0.080
     - 0.094
   * - Sense offset sigma at 0.90 V, 20 samples (schematic)
     -
     - 26.1 mV
     - not run
     - 32.9 mV
     - 23.0 mV
     - 30.3 mV
   * - Sense offset sigma over split at 0.90 V, 20 samples (schematic)
     - 0.1666
     - 0.094
     - not run (trims to 1.02 V)
     - 0.121
     - 0.086
     - 0.107
   * - Read margin, sigma over mean of split less offset, 20 samples (schematic)
     - 0.1666
     - 0.112
     - 0.137
     - 0.105
     - 0.127
     - 0.103
   * - Read margin at 0.90 V, 20 samples (schematic)
     - 0.1666
     - 0.158
     - not run (trims to 1.02 V)
     - 0.142
     - 0.164
     - 0.152
   * - Trimmed supply, PAD 7 at 100 MHz (search on the schematic monitor with the controller RTL)
     -
     - 0.90 V
     - 1.02 V
     - 0.90 V
     - 0.90 V
     - 0.90 V
   * - Checkerboard at the trimmed supply (extracted)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Step of the synthesized edge over the gauge span near the lock (schematic)
     - 1.2
     - 1.40
     - 1.58
     - 1.05
     - 1.49
     - 1.32
   * - Lock search with PAD 0: clock period and lock (schematic monitor)
     -
     - 3.0 ns, 0.97 V
     - 3.5 ns, 1.02 V
     - 2.2 ns, 0.97 V
     - 3.3 ns, 0.97 V
     - 2.6 ns, 1.02 V
   * - Clock to Q at 0.90, 1.08 or 1.20, and 1.32 V (extracted)
     -
     - 3.63, 1.77, 1.48 ns
     - 5.35, 2.85, 1.73 ns
     - 2.57, 1.77, 1.27 ns
     - 3.81, 2.22, 1.42 ns
     - 3.51, 2.27, 1.56 ns
   * - Model access error, largest over those supplies (model)
     - 10%
     - 0.27%
     - 0.13%
     - 0.14%
     - 0.22%
     - 0.10%
   * - Model gauge count against the transistors' at 0.90 V (model)
     - 1 stage
     - 13, 13
     - 0, 0
     - 16, 16
     - 10, 9
     - 13, 13

The sleep current is read over the last 100 ns of a 1 us clock-stopped
sleep at the end of the pattern. At ff it has settled there (0.04% of drift
over the last 400 ns). At the other corners it is still falling, by 6 to 47%
over those 400 ns, so the figures there bound the settled current from above.

The sense offset is the sigma of the input offset over the sense row's 20
fixed-seed samples. The offset deck precharges both bitlines to the supply,
releases them, pulls one down by the test split and then raises SAE, so that
the amplifier's kickback moves the floating lines as in a read. Held at the
supply through 2 kohm, as the deck first did, the lines gave offsets 1.32 to
1.53 times lower on the 20 ff samples (doc/failures.rst, Offset measured on
held bitlines). At 0.90 V the sense bench runs only at the four corners that
trim there.

Read energy is 2.49 pJ at tt with 20 fF on each Q (extracted, limit 3 pJ):
timing 0.67, decoder 0.09, array 0.01, bitline restore 0.13, write drivers
0.06, sense amplifiers 0.55, latches 0.16, output drivers 0.54 and the rest
0.27 pJ. The trimmed supply at ss is code 6, the lowest code at which the
gauge still reads 16 stages; every other corner reads at least the guard at
the 0.90 V floor. The step ratio at ff misses its limit of 1.2 and is listed
in signoff/pending. At ss and 0.90 V the access exceeds 5 ns, which is why the
ss search stops at 1.02 V. The lock search, described under Trim procedure,
ended on its characterized code at every corner. The model's gauge count is
given as model and transistors.

Access and gauge against supply
-------------------------------

Both plots are drawn by ``make datasheet-plots`` (scripts/datasheet_plots.py)
from the folders of the CI run of 3e5b2e1.

.. image:: access_vs_supply.png

The dots are the extracted macro's access (worst word and data, all 16 bits)
from the model bench, and the lines the fitted model. The model takes the
read path as three pieces (clock to word line, word line to sense enable,
sense enable to Q), each ``k * V / (V - Vt)^alpha`` with one threshold and
exponent shared by the three, fitted at each corner on that corner's own
runs.

.. image:: gauge_vs_supply.png

The gauge count at each supply code of the trim search (start state 0, PAD
7). The count stays at 16 until one 50 mV step moves the synthesized edge
past the whole gauge, so a single guard count is enough.

Real-number model
-----------------

rtl/model/maetrim_model.sv has the macro's pins and a real supply input. It
holds the array as storage, returns a read on Q at the modelled access time
(unknown before it), follows the wake synchronizer, and models the monitor's
synthesizer, padding and gauge, so that GAUGE comes out as a thermometer code.
The model bench fits its parameters at each corner from the extracted macro
at three supplies and from the monitor at four, writes them to
model_params.svh, and runs a full march C- at the corner's supply. The march
gave no error at any corner. A gauge stage counts only where its tap
switched a latch input delay before the latches closed. The model bench
measures that delay from each tap to its latch's storage node, on the taps
that switch while the latches are open, and fits it with the stage's
threshold and exponent. In the clean-clone CI run of 3e5b2e1 the model's
gauge matched the transistors' at every monitor supply at tt, ss, ff and fs,
and read 10 against 9 stages at sf, 0.90 V (project row model_gauge, at most
one stage apart). Before the latch piece it read 15 against 13 at tt, 0.90 V.

Trim controller
---------------

The controller passes its self-checking bench around the model (30 runs over
seven dies and five tester behaviours, no failure) and the Icarus reset test
(no unknown output). Through the stock OpenROAD flow it routes with no
violation, with 0.51 ns of setup slack at the slow corner and 0.13 ns of hold
slack at the fast corner, with a 5% derate. It has 529 cells on a 184 by
184 um block.

.. image:: controller_routed.png

Layout
------

The core (16 rows of 16 data columns, a dummy and a replica column) measures
43.3 by 54.4 um. The picture is generated by ``make layout-png``.

.. image:: core_layout.png
