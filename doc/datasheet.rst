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
measurement and the judgement, counted from the controller's state machine). A die that locks at code 6, as the slow
corner does, needs 8 settings (codes 0 to 7, then 6 again); a die that ends at
the floor needs 10. With a tester that settles in 1 ms, trim therefore takes
8 to 10 ms a die, and the clock cycles add about 1 us. The controller
gives up with fail if an acknowledge does not arrive within 2^20 cycles
(about 10 ms at 100 MHz).

Figures
-------

The figures come from the clean-clone CI run of b4e9114 (``signoff run`` of
signoff/maetrim.toml). The core is simulated from its extracted layout
(capacitance only), the periphery from the schematic with estimated wire
loads. None comes from the real-number model yet. In that run the sf pattern,
access and function runs stopped in the power-up before any access, so sf is
missing below.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 28

   * - Figure
     - Limit
     - Worst
     - Corner
   * - Read access, clock to Q
     - 5 ns
     - 2.81 ns
     - ss, 1.08 V, 85 C
   * - Read energy, 16 bits, gauge off
     - 3 pJ
     - 2.40 pJ
     - tt, 1.2 V, 27 C
   * - Sleep current, VDD and VRET, inputs at 1
     - 2 uA
     - 1.09 uA
     - ff, 1.32 V, 85 C
   * - Wake, SLEEP falling to first correct read
     - 50 ns
     - 40.0 ns
     - ss, 1.08 V, -20 C
   * - Sense offset sigma over split
     - 0.1666
     - about 0.089
     - ff, 20 samples
   * - Bitline split at sense enable
     -
     - 276 to 336 mV
     - ss to fs
   * - Trimmed supply
     -
     - code 6 (1.02 V)
     - ss; tt, ff and fs end at code 9 (0.90 V)

The checkerboard and its inverse, the retention after sleep and the gauge
reading at the pins give no error at tt, ss, ff and fs.

Layout
------

The core (16 rows of 16 data columns, a dummy and a replica column) measures
43.3 by 54.4 um. The picture is generated by ``make layout-png``.

.. image:: core_layout.png
